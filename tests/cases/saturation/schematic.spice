* a small block for the saturation tests: its schematic
.subckt blk vdd vss in out bias
* mirror, the first one diode-connected
xm1 bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 mid bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascode, drawn as two fingers
xm3 out in mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 ; a trailing comment
* top source and its diode
xp1 out bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* start-up, which the tests' rule leaves out
xs1 bias start vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1 bias_p start vss sky130_fd_pr__res_high_po w=0.35 l=10
c1 out vss 1f
.ends blk

.subckt other a b
xm1 a b a a sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
