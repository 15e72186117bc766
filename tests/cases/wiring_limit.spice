* Test case: con just under the 3 fF limit and son just past it
.subckt kimira__mfa_1 A B CIN VGND VNB VPB VPWR COUT SUM
X0 SUM son VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1653 pd=1.73 as=0.1653 ps=1.73 w=0.58 l=0.15
Cw0 con VGND 1.999e-15
Cw1 con VPWR 1e-15
Cw2 son VGND 3.001e-15
.ends kimira__mfa_1
