.subckt summing vdd vss top_p top_m bot_p bot_m gp gn mp mn ib_sump ib_sumn

* bias inputs
* 2 uA, one unit for every p copy below
xbp0 ib_sump ib_sump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 14 uA, the n stack at the output nfet's density
xbp1 ab_gate_n ib_sump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=7 mult=7
* 6 uA into the bottom cascode bias, 4 uA for the shift and 2 uA for xcn
xbp2 shift_n ib_sump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=3 mult=3
* 4 uA through the top shift resistor
xbp3 cascode_p ib_sump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2 mult=2
* 2 uA, one unit for every n copy below
xbn0 ib_sumn ib_sumn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 12 uA, the p stack at the output pfet's density
xbn1 ab_gate_p ib_sumn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=6 mult=6
* 6 uA out of the top cascode bias
xbn2 shift_p ib_sumn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3
* 4 uA through the bottom shift resistor
xbn3 cascode_n ib_sumn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2

* cascode bias
* The cascode gates follow the stack nodes, which copy the output gates at
* quiescence, so top_p sits a fixed shift above gp and bot_p below gn at
* every corner. The shift is a bias current in res_high_po, and every bias
* current is a voltage over that sheet, so the shift has no resistor corner.
* 2 uA at xmp4's density, in a well of its own on stack_p. With the body on
* vdd the two gate voltages above its sink left xbn2 in triode at ss_cold.
xcp shift_p shift_p stack_p stack_p sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 36 kohm in two halves; with xcp free of body effect, 0.14 V at 27 C sets
* xmp2 and xmp4 equally far above their saturation voltages at 0.15 V input
xrp1 cascode_p shift_mid_p vss sky130_fd_pr__res_high_po w=0.35 l=19.4
xrp2 shift_mid_p shift_p vss sky130_fd_pr__res_high_po w=0.35 l=19.4
* 2 uA at xmn4's density
xcn shift_n shift_n stack_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 76 kohm in two halves, 0.30 V at 27 C, which splits the headroom between
* xmn1 with the p pair's whole tail at 0.15 V and xmn3 at VDD-0.15 V
xrn1 shift_n shift_mid_n vss sky130_fd_pr__res_high_po w=0.35 l=40.8
xrn2 shift_mid_n cascode_n vss sky130_fd_pr__res_high_po w=0.35 l=40.8

* class-ab stacks
* one output pfet unit at the output pfet's density
xsp1 stack_p stack_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* control pfet units at xabp's density
xsp2 ab_gate_p ab_gate_p stack_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=29 mult=29
* one output nfet unit at the output nfet's density
xsn1 stack_n stack_n vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* control nfet units at xabn's density
xsn2 ab_gate_n ab_gate_n stack_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=33 mult=33

* top current sources
* 42 uA, long for a low gm per current; l=2.5 with the bias units above
* lowers its vdsat at fs_hot, where gp sits closest to vdd
xmp1 top_m ib_sump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=336 l=2.5 ad=97.44 as=97.44 pd=672.6 ps=672.6
* same as xmp1
xmp2 top_p ib_sump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=336 l=2.5 ad=97.44 as=97.44 pd=672.6 ps=672.6
* weak inversion for headroom, l=1 for gain; w=180 for vdsat at the hot
* corners, wider lowers the top_p pole
xmp3 float_top cascode_p top_m vdd sky130_fd_pr__pfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.6 ps=360.6
* same as xmp3
xmp4 gp cascode_p top_p vdd sky130_fd_pr__pfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.6 ps=360.6

* bottom mirror
* The float_bot pole sets the tail of a step from the top of the range, so
* the mirror is no wider than saturation needs. w/l=22 keeps 50 mV above
* vdsat with the p pair's whole tail at 0.15 V at sf_hot; a wider mirror also
* lowers float_bot and takes the same room from xmn3 at VDD-0.15 V.
xmn1 bot_m float_bot vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=1.25 ad=8.12 as=8.12 pd=56.58 ps=56.58
* same as xmn1
xmn2 bot_p float_bot vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=1.25 ad=8.12 as=8.12 pd=56.58 ps=56.58
* weak inversion for headroom, l=1 for gain; w=32 keeps the float_bot pole up
xmn3 float_bot cascode_n bot_m vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* same as xmn3
xmn4 gn cascode_n bot_p vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* floating current source
* The pfet half carries nearly all of the branch current so that float_top stays a
* low-impedance node when the n pair takes most of the tail current.
* twice xabp's units, so float_top sits at gp's level
xfsp float_bot ab_gate_p float_top vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=48 mult=48
* two control nfet units, so the pfet half stays on
xfsn float_top ab_gate_n float_bot vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2

* class-ab control
* weak inversion, so the quiescent current moves little with the branch current
xabp gn ab_gate_p gp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24 mult=24
* same density as xabp
xabn gp ab_gate_n gn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=24 mult=24

* miller return
* The output stage's capacitors return to gp and gn through these resistors.
* Together with the switch on-resistance they move the zero into the left half-plane.
* about 1.4 kohm; l=3 puts the zero near the crossover, which rises by 40 %
* at the hot corners with low resistors and capacitors
xrmp gp mp vss sky130_fd_pr__res_high_po w=1.41 l=3
* same as xrmp
xrmn gn mn vss sky130_fd_pr__res_high_po w=1.41 l=3

.ends summing
