* Test case: the second capacitor's value is garbled
.subckt kimira__mfa_1 A B CIN VGND VNB VPB VPWR COUT SUM
Cw0 con VGND 1.0e-15
Cw1 son VGND 0.5x-15
.ends kimira__mfa_1
