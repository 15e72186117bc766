* Test case: values with SPICE scale suffixes, where a bare F is femto
.subckt kimira__mfa_1 A B CIN VGND VNB VPB VPWR COUT SUM
C0 con VGND 1.2f
c1 con A 0.5fF
C2 con B 1e-3p
C3 son VGND 2.5E-16
C4 son A .3F
.ends kimira__mfa_1
