* Test case: the second capacitor has lost a node
.subckt kimira__mfa_1 A B CIN VGND VNB VPB VPWR COUT SUM
Cw0 con VGND 1.0e-15
Cw1 son 5e-16
.ends kimira__mfa_1
