* the same block as Magic would extract it: own names, fingers, dummies
.subckt blk vdd vss in out bias
X0 bias bias vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X1 vss bias mid vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=4 l=2 m=2 mult=2
X2 mid in out vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X3 out in mid vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X4 out bias_p vdd vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2
X5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0 ps=0 w=2 l=2
X6 vss bias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0 ps=0 w=2 l=2
X7 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2
X8 vss start bias vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
X9 bias_p net_7 vss sky130_fd_pr__res_high_po_0p35 l=10
X10 net_7 start vss sky130_fd_pr__res_high_po_0p35 l=10
Cw0 out vss 1.2e-15
.ends blk
