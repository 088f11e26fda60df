* fingers, extracted by Magic
.subckt fingers a b g vdd vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.5
X3 b g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X4 b g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X5 a g vss vss sky130_fd_pr__nfet_01v8 ad=290m pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X6 a b sky130_fd_pr__res_high_po_0p35 l=28
X7 b g vdd vdd sky130_fd_pr__pfet_01v8
+ ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X8 a g vss vdd sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X9 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X10 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.03 pd=14.29 as=1.09404k ps=1.09404k w=14 l=3
X11 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.03 pd=14.29 as=1.09404k ps=1.09404k w=14 l=3
Cw0 a b 1.5e-15
Cw1 a vss 2e-15
.ends
