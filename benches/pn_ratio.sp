P/n ratio study of the reference inverter, tt, 1.80 V, 25 C

* Eleven copies of the reference inverter share one ideal input ramp, so
* the input is never loaded. Copy k has the ratio rlo + k rstep, and
* kimira.study.pnratio rewrites the rlo/rstep line for its second, finer round.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param supply=1.8 wn=0.42 lgate=0.15 cload=10f
.param rlo=2.0 rstep=0.3

.subckt refinv in out vdd vss ratio=3
Xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lgate}
Xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w={ratio*wn} l={lgate}
.ends

* supply and 20 ps ramps
Vdd vdd 0 {supply}
Vin in 0 pwl(0 0 100p 0 120p {supply} 1100p {supply} 1120p 0)

* inverter copies
X0 in out0 vdd 0 refinv ratio={rlo+0*rstep}
C0 out0 0 {cload}
X1 in out1 vdd 0 refinv ratio={rlo+1*rstep}
C1 out1 0 {cload}
X2 in out2 vdd 0 refinv ratio={rlo+2*rstep}
C2 out2 0 {cload}
X3 in out3 vdd 0 refinv ratio={rlo+3*rstep}
C3 out3 0 {cload}
X4 in out4 vdd 0 refinv ratio={rlo+4*rstep}
C4 out4 0 {cload}
X5 in out5 vdd 0 refinv ratio={rlo+5*rstep}
C5 out5 0 {cload}
X6 in out6 vdd 0 refinv ratio={rlo+6*rstep}
C6 out6 0 {cload}
X7 in out7 vdd 0 refinv ratio={rlo+7*rstep}
C7 out7 0 {cload}
X8 in out8 vdd 0 refinv ratio={rlo+8*rstep}
C8 out8 0 {cload}
X9 in out9 vdd 0 refinv ratio={rlo+9*rstep}
C9 out9 0 {cload}
X10 in out10 vdd 0 refinv ratio={rlo+10*rstep}
C10 out10 0 {cload}

* drain currents at |VGS| = 1.8 V, W = 0.42 um, |VDS| = 1.8 V and 0.9 V
Vnsat nsat 0 {supply}
Xnsat nsat vdd 0 0 sky130_fd_pr__nfet_01v8 w={wn} l={lgate}
Vnmid nmid 0 {supply/2}
Xnmid nmid vdd 0 0 sky130_fd_pr__nfet_01v8 w={wn} l={lgate}
Vpsat psat 0 0
Xpsat psat 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wn} l={lgate}
Vpmid pmid 0 {supply/2}
Xpmid pmid 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wn} l={lgate}

* 50% delays, fall on the rising input and rise on the falling input
.meas tran fall0 trig v(in) val=0.9 rise=1 targ v(out0) val=0.9 fall=1
.meas tran rise0 trig v(in) val=0.9 fall=1 targ v(out0) val=0.9 rise=1
.meas tran fall1 trig v(in) val=0.9 rise=1 targ v(out1) val=0.9 fall=1
.meas tran rise1 trig v(in) val=0.9 fall=1 targ v(out1) val=0.9 rise=1
.meas tran fall2 trig v(in) val=0.9 rise=1 targ v(out2) val=0.9 fall=1
.meas tran rise2 trig v(in) val=0.9 fall=1 targ v(out2) val=0.9 rise=1
.meas tran fall3 trig v(in) val=0.9 rise=1 targ v(out3) val=0.9 fall=1
.meas tran rise3 trig v(in) val=0.9 fall=1 targ v(out3) val=0.9 rise=1
.meas tran fall4 trig v(in) val=0.9 rise=1 targ v(out4) val=0.9 fall=1
.meas tran rise4 trig v(in) val=0.9 fall=1 targ v(out4) val=0.9 rise=1
.meas tran fall5 trig v(in) val=0.9 rise=1 targ v(out5) val=0.9 fall=1
.meas tran rise5 trig v(in) val=0.9 fall=1 targ v(out5) val=0.9 rise=1
.meas tran fall6 trig v(in) val=0.9 rise=1 targ v(out6) val=0.9 fall=1
.meas tran rise6 trig v(in) val=0.9 fall=1 targ v(out6) val=0.9 rise=1
.meas tran fall7 trig v(in) val=0.9 rise=1 targ v(out7) val=0.9 fall=1
.meas tran rise7 trig v(in) val=0.9 fall=1 targ v(out7) val=0.9 rise=1
.meas tran fall8 trig v(in) val=0.9 rise=1 targ v(out8) val=0.9 fall=1
.meas tran rise8 trig v(in) val=0.9 fall=1 targ v(out8) val=0.9 rise=1
.meas tran fall9 trig v(in) val=0.9 rise=1 targ v(out9) val=0.9 fall=1
.meas tran rise9 trig v(in) val=0.9 fall=1 targ v(out9) val=0.9 rise=1
.meas tran fall10 trig v(in) val=0.9 rise=1 targ v(out10) val=0.9 fall=1
.meas tran rise10 trig v(in) val=0.9 fall=1 targ v(out10) val=0.9 rise=1

.control
set num_threads=1
op
let idsat_n = -i(vnsat)
let idmid_n = -i(vnmid)
let idsat_p = i(vpsat)
let idmid_p = i(vpmid)
print idsat_n
print idmid_n
print idsat_p
print idmid_p
tran 0.5p 2.2n
.endc
.end
