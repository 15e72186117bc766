Ring of 15 full adders closed by an enable NAND, tt, 1.80 V, 25 C

* kimira.study.ringsweep fills in the adder's subcircuit name and the include
* lines of its netlist and of the kit's extracted nand2_1 for each ring.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
@INCLUDES@
.temp 25
.options klu
.param supply=1.8

* separate supplies for the adders and the NAND
Vadders vadders 0 {supply}
Vnand vnand 0 {supply}

* enable after a short start
Ven en 0 pwl(0 0 1n 0 1.05n {supply})

* adders with A = 1 and B = 0, so COUT follows CIN
X1 vadders 0 c0 0 0 vadders vadders c1 s1 @ADDER@
X2 vadders 0 c1 0 0 vadders vadders c2 s2 @ADDER@
X3 vadders 0 c2 0 0 vadders vadders c3 s3 @ADDER@
X4 vadders 0 c3 0 0 vadders vadders c4 s4 @ADDER@
X5 vadders 0 c4 0 0 vadders vadders c5 s5 @ADDER@
X6 vadders 0 c5 0 0 vadders vadders c6 s6 @ADDER@
X7 vadders 0 c6 0 0 vadders vadders c7 s7 @ADDER@
X8 vadders 0 c7 0 0 vadders vadders c8 s8 @ADDER@
X9 vadders 0 c8 0 0 vadders vadders c9 s9 @ADDER@
X10 vadders 0 c9 0 0 vadders vadders c10 s10 @ADDER@
X11 vadders 0 c10 0 0 vadders vadders c11 s11 @ADDER@
X12 vadders 0 c11 0 0 vadders vadders c12 s12 @ADDER@
X13 vadders 0 c12 0 0 vadders vadders c13 s13 @ADDER@
X14 vadders 0 c13 0 0 vadders vadders c14 s14 @ADDER@
X15 vadders 0 c14 0 0 vadders vadders c15 s15 @ADDER@

* enable NAND from the last COUT back to the first CIN
Xnand c15 en 0 0 vnand vnand c0 sky130_fd_sc_hd__nand2_1

* Count rising swings of c15 as one volt each, so that the run ends after a
* cycle count at any speed. The resistor only gives the node a DC path.
Bcount 0 count I = max(ddt(v(c15)), 0) / {supply}
Ccount count 0 1
Rcount count 0 1e12

.control
set num_threads=1
* 20 ps steps move the period by about 0.3% against 10 ps
stop when v(count) > 7.5
tran 20p 400n

* four cycles after two settling cycles
meas tran tstart when v(c15)=0.9 rise=3
meas tran tstop when v(c15)=0.9 rise=7
meas tran iadders avg i(vadders) from=$&tstart to=$&tstop
meas tran vhigh max v(c15) from=$&tstart to=$&tstop
meas tran vlow min v(c15) from=$&tstart to=$&tstop
.endc
.end
