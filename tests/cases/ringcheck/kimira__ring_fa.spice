* stand-in of kimira__ring_fa: the carries' wiring, one adder's nfet, the clamp's input and output-row devices
.subckt kimira__ring_fa PA PB EN SLEEP1 SLEEP2 ISO KAPWR VVDD VGND VOUT OUT OUT16
Cw0 c1__a_10_20n0 VGND 3e-15
Cw1 c1 VGND 21e-15
Cw2 c2 VGND 24e-15
Cw3 c3 VGND 24e-15
Cw4 c4 VGND 24e-15
Cw5 c5 VGND 24e-15
Cw6 c6 VGND 24e-15
Cw7 c7 VGND 24e-15
Cw8 c8 VGND 24e-15
Cw9 c9 VGND 24e-15
Cw10 c10 VGND 24e-15
Cw11 c11 VGND 24e-15
Cw12 c12 VGND 24e-15
Cw13 c13 VGND 24e-15
Cw14 c14 VGND 24e-15
Cw15 c15 VGND 24e-15
Cw16 c0__a_1_2t0 VGND 25e-15
Cw17 VGND VOUT 7e-15
Cw18 q1 VGND 3e-15
X0 xadder6_con__a_5_6t0 c5__a_7_8t1 VGND__label1xt3 VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.5 l=0.15
X1 xclamp_inner c15 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X2 q2 q1 VOUT VOUT sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X3 xtoggle1_a_1 q1 VGND VGND sky130_fd_pr__special_nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
.ends kimira__ring_fa
