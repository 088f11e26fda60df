.subckt bias vdd vss ib_pair ib_dac ib_sump ib_sumn

* beta multiplier
* moderate inversion at 2 uA, long for low dibl
xn1 ngate ngate source1 vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* eight times xn1 as one device
xn2 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=128 l=4 ad=37.12 as=37.12 pd=256.58 ps=256.58
* long for mirror accuracy
xp1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* degeneration
* The current is set by the difference of 132 kohm of ndiff under xn2 and
* 96 kohm of pdiff under xn1. Pdiff moves about twice as far as ndiff over
* the resistor corners, so the difference falls by 9 % at the high corner and
* rises at the low one. Its temperature coefficient leaves the current at
* about T^0.5, which is what holds the pairs' transconductance.
xra0 degen ra_1 vss sky130_fd_pr__res_generic_nd w=1 l=280
xra1 ra_1 ra_2 vss sky130_fd_pr__res_generic_nd w=1 l=280
xra2 ra_2 ra_3 vss sky130_fd_pr__res_generic_nd w=1 l=280
xra3 ra_3 vss vss sky130_fd_pr__res_generic_nd w=1 l=280
* the hv pdiff because the 1.8 V one loses 6 % of its current in ngspice
xrb0 source1 rb_1 vdd sky130_fd_pr__res_generic_pd__hv w=1 l=252
xrb1 rb_1 vss vdd sky130_fd_pr__res_generic_pd__hv w=1 l=252

* sink reference
* xn1 sits on its resistor, so the sinks copy this undegenerated diode
xp3 nbias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* start-up
* weak, about 20 uA at full gate drive. It only has to lift the core off zero,
* and at w=1 l=1 its 0.3 mA swings kept Newton's method from converging.
xs1 pgate sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy of xn3, four times the pull-up at any supply
xs2 sense nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* weak pull-up, three in series stay under 0.6 uA. Width 1 because w=0.42 at l=20 has no valid ss model.
xs3 sense vss pullup_a vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 pullup_a vss pullup_b vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5 pullup_b vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sinks
* no cascodes: the cascoded sinks with their diode loads kept Newton's method
* from converging. W=30 instead of 32 takes out the dibl gain at the pair and
* summing drains, which sit 0.3 to 1.2 V above nbias.
xn10 ib_pair nbias vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn30 ib_sump nbias vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
* 3 uA for the DAC's 60 reference units, so that its gate line settles before
* a calibration. Three times a hair under half of xn3, because ib_dac sits
* within 0.3 V of nbias.
xn20 ib_dac nbias vss vss sky130_fd_pr__nfet_01v8 w=47.25 l=4 ad=13.7 as=13.7 pd=95.08 ps=95.08

* source
* 2 uA copy of xp1 at the same length, because the threshold moves with length
xp40 ib_sumn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* wire loads
cw_ngate ngate vss 10f
cw_pgate pgate vss 10f
cw_nbias nbias vss 10f
cw_degen degen vss 4f
cw_source1 source1 vss 4f
cw_sense sense vss 2f
cw_ib_pair ib_pair vss 5f
cw_ib_dac ib_dac vss 5f
cw_ib_sump ib_sump vss 5f
cw_ib_sumn ib_sumn vss 5f
.ends bias
