.subckt bias vdd vss ib_pair ib_dac ib_sump ib_sumn

* beta multiplier
* moderate inversion at 2 uA, long for low dibl
xn1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* eight times xn1 as one device
xn2 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=128 l=4 ad=37.12 as=37.12 pd=256.58 ps=256.58
* long for mirror accuracy
xp1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* degeneration
* 36 kohm sets about 2 uA, ln 8 thermal voltages over res_high_po
xra0 degen ra_1 vss sky130_fd_pr__res_high_po w=1 l=55
xra1 ra_1 vss vss sky130_fd_pr__res_high_po w=1 l=55

* sink reference
* Every sink copies nbias, which carries 0.86 uA from the core and about 1.2 uA
* of a gate-source voltage over res_high_po. The second share falls with
* temperature and rises at slow process, so the sum stays within 3 % over
* temperature once the sheet is taken out. Both shares are voltages over one
* sheet, so the res corners cover their spread and the summing stage's shifts
* carry no resistor corner.
xp3 nbias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=4 ad=1.86 as=1.86 pd=13.38 ps=13.38
xn3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* gate-voltage share
* two diodes at xn3's density lift vstack two gate voltages above vss, so
* the 480 kohm string to nbias carries about one over its length
xp5 vstack pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xd1 vstack vstack vmid vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xd2 vmid vmid vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrc0 vstack rc_1 vss sky130_fd_pr__res_high_po w=0.35 l=65
xrc1 rc_1 rc_2 vss sky130_fd_pr__res_high_po w=0.35 l=65
xrc2 rc_2 rc_3 vss sky130_fd_pr__res_high_po w=0.35 l=65
xrc3 rc_3 rc_4 vss sky130_fd_pr__res_high_po w=0.35 l=65
xrc4 rc_4 rc_5 vss sky130_fd_pr__res_high_po w=0.35 l=65
xrc5 rc_5 rc_6 vss sky130_fd_pr__res_high_po w=0.35 l=65
xrc6 rc_6 rc_7 vss sky130_fd_pr__res_high_po w=0.35 l=65
xrc7 rc_7 nbias vss sky130_fd_pr__res_high_po w=0.35 l=65

* start-up
* weak, about 20 uA at full gate drive. It only has to lift the core off zero,
* and at w=1 l=1 its 0.3 mA swings kept Newton's method from converging.
xs1 pgate sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy of xn3, four times the pull-up at any supply; the core alone feeds
* nbias through xp3 and xp5, so a dead core reads as a low sense current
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
* ib_sumn through a pfet copy of nbias, so that both summing references carry
* the same mix
xn40 pmix nbias vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp41 pmix pmix vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp40 ib_sumn pmix vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* wire loads
cw_ngate ngate vss 10f
cw_pgate pgate vss 10f
cw_nbias nbias vss 10f
cw_degen degen vss 4f
cw_sense sense vss 2f
cw_vstack vstack vss 4f
cw_vmid vmid vss 4f
cw_pmix pmix vss 4f
cw_ib_pair ib_pair vss 5f
cw_ib_dac ib_dac vss 5f
cw_ib_sump ib_sump vss 5f
cw_ib_sumn ib_sumn vss 5f
.ends bias
