.subckt output_stage vdd vss gp gn out mp mn cal calb

* output devices
* 13 units of xsp1's size; l=0.5 for output resistance, as many units as the
* output pole allows for gain with vdd-0.15 V on out at ff_hot
xop out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=13 mult=13
* 10 units of xsn1's size, sinks the 95 uA of the load at 0.15 V and ff_hot
xon out gn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10

* miller capacitors
* 2.6 pF, with xccn about 13.6 MHz unity gain
xccp out plate_p sky130_fd_pr__cap_mim_m3_1 w=36 l=36
* same as xccp
xccn out plate_n sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* calibration switches
* the open plates are parked at vss, so the off pfet switch stays reverse biased.
* an lvt pfet leaks microamperes at zero vgs at ff_hot, which would swamp the residue current.
* 0.8 kohm at ss_cold with gp near 0.85 V
xswp plate_p cal mp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 0.4 kohm at ss_cold
xswn plate_n calb mn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
* small, parks the plate only
xclp plate_p cal vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as xclp
xcln plate_n cal vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cw_gp gp vss 10f
cw_gn gn vss 10f
cw_out out vss 20f
cw_plate_p plate_p vss 15f
cw_plate_n plate_n vss 15f
cw_mp mp vss 6f
cw_mn mn vss 6f
cw_cal cal vss 10f
cw_calb calb vss 10f
.ends output_stage
