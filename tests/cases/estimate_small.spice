* Test case: a small extracted netlist with three capacitors on two signal nets
.subckt small A Y VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
C0 A Y 1.0e-15
C1 A VGND 0.5e-15
C2 Y VPWR 2.0e-16
.ends
