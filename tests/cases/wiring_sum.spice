* Test case: several capacitors on each switched net, one of them between con and son
.subckt kimira__mfa_1 A B CIN VGND VNB VPB VPWR COUT SUM
X21 COUT con VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1653 pd=1.73 as=0.1653 ps=1.73 w=0.58 l=0.15
Cw0 A con 4.6428e-16
Cw1 B con 2.8149e-16
Cw2 VGND con 2.6325e-16
Cw3 con son 8.507e-17
Cw4 A son 6.3553e-16
Cw5 son VPWR 1.725e-16
Cw6 A B 1.02869e-15
.ends kimira__mfa_1
