Carry stage and enable NAND delays and charge, tt, 1.80 V, 25 C

* kimira.study.stagecheck fills in the adder's subcircuit name and the include
* lines of its netlist and of the kit's extracted nand2_1.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
@INCLUDES@
.temp 25
.options klu
.param supply=1.8

* separate supplies for the measured adder, the NAND and the rest
Vmid vmid 0 {supply}
Vnand vnand 0 {supply}
Vrest vrest 0 {supply}

* one CIN pulse with 100 ps ramps
Vin in 0 pwl(0 0 1n 0 1.1n {supply} 4n {supply} 4.1n 0)

* adder chain with A = 1 and B = 0, so COUT follows CIN
* X1 shapes the ramp, X2 is measured, X3 loads it and X4 loads X3 as in the ring.
X1 vrest 0 in 0 0 vrest vrest c1 s1 @ADDER@
X2 vmid 0 c1 0 0 vmid vmid c2 s2 @ADDER@
X3 vrest 0 c2 0 0 vrest vrest c3 s3 @ADDER@
X4 vrest 0 c3 0 0 vrest vrest c4 s4 @ADDER@

* enabled NAND from X5's COUT to X6's CIN, with X7 loading X6
X5 vrest 0 in 0 0 vrest vrest n1 s5 @ADDER@
Xnand n1 vrest 0 0 vnand vnand n2 sky130_fd_sc_hd__nand2_1
X6 vrest 0 n2 0 0 vrest vrest n3 s6 @ADDER@
X7 vrest 0 n3 0 0 vrest vrest n4 s7 @ADDER@

.control
set num_threads=1
tran 5p 7n

* 50% delays of the measured adder and of the NAND
meas tran adder_rise trig v(c1) val=0.9 rise=1 targ v(c2) val=0.9 rise=1
meas tran adder_fall trig v(c1) val=0.9 fall=1 targ v(c2) val=0.9 fall=1
meas tran nand_rise trig v(n1) val=0.9 fall=1 targ v(n2) val=0.9 rise=1
meas tran nand_fall trig v(n1) val=0.9 rise=1 targ v(n2) val=0.9 fall=1

* charge of the measured adder over one rise and one fall of CIN
meas tran qmid integ i(vmid) from=0.5n to=7n

* settled COUT at the window's ends and between the edges
meas tran vstart find v(c2) at=0.5n
meas tran vhigh find v(c2) at=3.9n
meas tran vend find v(c2) at=7n
.endc
.end
