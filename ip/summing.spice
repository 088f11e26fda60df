.subckt summing vdd vss top_p top_m bot_p bot_m gp gn mp mn ib_sump ib_sumn

* bias inputs
* 2 uA, a slice of the top sources
xbp0 ib_sump ib_sump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 4 uA into the n stack
xbp1 ab_gate_n ib_sump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
* 2 uA into the bottom cascode bias
xbp2 cascode_n ib_sump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 2 uA, wide for a low vdsat in the copies
xbn0 ib_sumn ib_sumn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 4 uA out of the p stack, ab_gate_p is 0.23 V at ss_cold
xbn1 ab_gate_p ib_sumn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
* 2 uA out of the top cascode bias
xbn2 cascode_p ib_sumn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode bias
* strong inversion; l=2 holds the top sources out of triode when the p pair
* sends the whole branch current through the cascodes at 1.62 V and 105 C
xcp cascode_p cascode_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* strong inversion, bottom nodes near 0.35 V
xcn cascode_n cascode_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* class-ab stacks
* one output pfet unit
xsp1 stack_p stack_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one control pfet unit
xsp2 ab_gate_p ab_gate_p stack_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one output nfet unit
xsn1 stack_n stack_n vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one control nfet unit
xsn2 ab_gate_n ab_gate_n stack_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* top current sources
* 42 uA, long and wide for a low gm per current
xmp1 top_m ib_sump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=168 l=3 ad=48.72 as=48.72 pd=336.58 ps=336.58
* same as xmp1
xmp2 top_p ib_sump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=168 l=3 ad=48.72 as=48.72 pd=336.58 ps=336.58
* weak inversion for headroom, l=1 for gain; wider lowers the top_p pole
xmp3 float_top cascode_p top_m vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* same as xmp3
xmp4 gp cascode_p top_p vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* bottom mirror
* input side. w/l=12 keeps it saturated at 0.39 V while the p pair adds
* its tail (about 100 uA at ff 105 C); l=2 trades offset against the float_bot pole
xmn1 bot_m float_bot vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* same as xmn1
xmn2 bot_p float_bot vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* weak inversion for headroom, l=1 for gain
xmn3 float_bot cascode_n bot_m vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* same as xmn3
xmn4 gn cascode_n bot_p vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* floating current source
* the pfet half carries nearly all of the branch current so that float_top stays a
* low-impedance node when the n pair takes most of the tail current.
* 16 control pfet units
xfsp float_bot ab_gate_p float_top vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
* two control nfet units, so the pfet half stays on
xfsn float_top ab_gate_n float_bot vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2

* class-ab control
* with xsp1 and xsp2 sets the output pfet current
xabp gn ab_gate_p gp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=18
* with xsn1 and xsn2 sets the output nfet current
xabn gp ab_gate_n gn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=18

* miller return
* the output stage's capacitors return to gp and gn through these resistors.
* together with the switch on-resistance they move the zero into the left half-plane.
* about 1 kohm; l=2 buys 3 degrees at ff_hot for a few ns of settling
xrmp gp mp vss sky130_fd_pr__res_high_po w=1.41 l=2
* same as xrmp
xrmn gn mn vss sky130_fd_pr__res_high_po w=1.41 l=2

.ends summing
