* Test case: both switched nets of the larger adder well within the limit
.subckt kimira__mfa_2 A B CIN VGND VNB VPB VPWR COUT SUM
Cw0 con VGND 2e-15
Cw1 son VGND 2.5e-15
.ends kimira__mfa_2
