* Test case: the kit's adder, with its own net names
.subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM
Cw0 A a_76_199 7.3471e-16
Cw1 SUM a_995_47 1.4808e-16
.ends sky130_fd_sc_hd__fa_1
