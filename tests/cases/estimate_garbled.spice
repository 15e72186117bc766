* Test case: the second capacitor's value is garbled
.subckt small A Y VGND VPWR
C0 A Y 1.0e-15
C1 A VGND 0.5x-15
.ends
