.subckt input_pairs vdd vss inp inn top_p top_m bot_p bot_m ib_pair

* tail
* 2 uA in, lvt keeps ib_pair within 0.7 V of vdd
xpr ib_pair ib_pair vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 26 times xpr, wide for headroom at ss_cold
xpt psource ib_pair vdd vdd sky130_fd_pr__pfet_01v8_lvt w=208 l=1 ad=60.32 as=60.32 pd=416.6 ps=416.6

* p pair
* 105 um2 each for 1.5 mV, body at vdd lifts vsg at low input
xpp bot_p inp psource vdd sky130_fd_pr__pfet_01v8_lvt w=210 l=0.5 ad=60.9 as=60.9 pd=420.6 ps=420.6
xpm bot_m inn psource vdd sky130_fd_pr__pfet_01v8_lvt w=210 l=0.5 ad=60.9 as=60.9 pd=420.6 ps=420.6

* n pair
* 30 um2 each for 1.4 mV
xnp top_p inp nsource vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xnm top_m inn nsource vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6

* current switch
* same as a pair device so that the handover tracks it
xps mirror switch_gate psource vdd sky130_fd_pr__pfet_01v8_lvt w=210 l=0.5 ad=60.9 as=60.9 pd=420.6 ps=420.6
* mirror input
xnd mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
* 0.84 of the diverted current gives equal gm on both sides
xnt nsource mirror vss vss sky130_fd_pr__nfet_01v8 w=84 l=1 ad=24.36 as=24.36 pd=168.6 ps=168.6

* switch level
* 2 uA copy of xpr
xpv switch_gate ib_pair vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lifts the handover about 0.15 V above the diode
xrv switch_gate switch_diode vss sky130_fd_pr__res_high_po w=0.35 l=60
* lvt diode tracks the n pair threshold
xnv switch_diode switch_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends input_pairs
