.subckt bias vdd vss ib_pair ib_dac ib_sump ib_sumn

* beta multiplier
* weak inversion at 2 uA, long for low dibl
xn1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* eight times xn1 as one device
xn2 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=256 l=4 ad=74.24 as=74.24 pd=512.6 ps=512.6
* two halves of 35 kohm, which sets 2 uA
xr1 degen degen_mid vss sky130_fd_pr__res_high_po w=1 l=53
xr2 degen_mid vss vss sky130_fd_pr__res_high_po w=1 l=53
* long for mirror accuracy
xp1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* start-up
* weak, about 20 uA at full gate drive. It only has to lift the core off zero,
* and at w=1 l=1 its 0.3 mA swings kept Newton's method from converging.
xs1 pgate sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy of xn1, four times the pull-up at any supply
xs2 sense ngate vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* weak pull-up, three in series stay under 0.6 uA. Width 1 because w=0.42 at l=20 has no valid ss model.
xs3 sense vss pullup_a vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 pullup_a vss pullup_b vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5 pullup_b vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sinks
* no cascodes: the cascoded sinks with their diode loads kept Newton's method
* from converging. W=30 instead of 32 takes out the dibl gain at the pair and
* summing drains, which sit 0.3 to 1.2 V above ngate.
xn10 ib_pair ngate vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn30 ib_sump ngate vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
* 1 uA, a hair under half of xn1 for the same ratio to ib_pair as with the
* cascodes, because ib_dac sits within 0.3 V of ngate
xn20 ib_dac ngate vss vss sky130_fd_pr__nfet_01v8 w=15.75 l=4 ad=4.5675 as=4.5675 pd=32.08 ps=32.08

* source
* 2 uA copy of xp1 at the same length, because the threshold moves with length
xp40 ib_sumn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* wire loads
cw_ngate ngate vss 10f
cw_pgate pgate vss 10f
cw_degen degen vss 4f
cw_sense sense vss 2f
cw_ib_pair ib_pair vss 5f
cw_ib_dac ib_dac vss 5f
cw_ib_sump ib_sump vss 5f
cw_ib_sumn ib_sumn vss 5f
.ends bias
