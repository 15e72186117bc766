* stand-in of sky130_fd_sc_hd__nand2_1
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
Cw0 Y VGND 1e-15
.ends sky130_fd_sc_hd__nand2_1
