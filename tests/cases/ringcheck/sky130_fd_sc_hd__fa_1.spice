* stand-in of sky130_fd_sc_hd__fa_1
.subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM
X0 COUT CIN VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.5 l=0.15
Cw0 CIN VGND 20e-15
Cw1 A VGND 9e-15
X1 SUM A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=3 as=0.3 ps=3 w=1 l=0.15
.ends sky130_fd_sc_hd__fa_1
