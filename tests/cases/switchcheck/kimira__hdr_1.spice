* kimira__hdr_1, stand-in for the extracted netlist
.subckt kimira__hdr_1 SLEEP KAPWR VGND VPWR
X0 VPWR SLEEP KAPWR KAPWR sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
Cw0 VPWR VGND 1e-15
Cw1 KAPWR VGND 3e-15
.ends kimira__hdr_1
