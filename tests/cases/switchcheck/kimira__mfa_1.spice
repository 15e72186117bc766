* kimira__mfa_1, stand-in for the extracted netlist
.subckt kimira__mfa_1 A B CIN VGND VNB VPB VPWR COUT SUM
X0 COUT CIN VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.5 l=0.15
X1 VGND B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.15
Cw0 CIN VGND 1e-13
Cw1 VGND VNB 5e-15
Cw2 VPWR VPB 2e-15
.ends kimira__mfa_1
