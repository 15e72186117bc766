* Test case: a resistive extraction, which splits son into two nodes
.subckt kimira__mfa_1 A B CIN VGND VNB VPB VPWR COUT SUM
Cw0 con VGND 1.0e-15
Cw1 son VGND 5e-16
Cw2 son.n1 VGND 5e-16
R0 son son.n1 120
.ends kimira__mfa_1
