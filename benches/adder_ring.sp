Adder ring of kimira__mfa_1 against sky130_fd_sc_hd__fa_1
.options klu

* separate supplies for the mirror adders, the fa_1 adders and both NANDs
Vmfa vmfa 0 {vdd}
Vfa vfa 0 {vdd}
Vnand vnand 0 {vdd}

* The .control block cannot read .param values, so the measures take their
* threshold from this node.
Vhalf half 0 {vdd/2}

* enable after a short start
Ven en 0 pwl(0 0 1n 0 1.05n {vdd})

* mirror ring, A = 1 and B = 0, so COUT follows CIN
Xm1 vmfa 0 m0 0 0 vmfa vmfa m1 sm1 kimira__mfa_1
Xm2 vmfa 0 m1 0 0 vmfa vmfa m2 sm2 kimira__mfa_1
Xm3 vmfa 0 m2 0 0 vmfa vmfa m3 sm3 kimira__mfa_1
Xm4 vmfa 0 m3 0 0 vmfa vmfa m4 sm4 kimira__mfa_1
Xm5 vmfa 0 m4 0 0 vmfa vmfa m5 sm5 kimira__mfa_1
Xm6 vmfa 0 m5 0 0 vmfa vmfa m6 sm6 kimira__mfa_1
Xm7 vmfa 0 m6 0 0 vmfa vmfa m7 sm7 kimira__mfa_1
Xm8 vmfa 0 m7 0 0 vmfa vmfa m8 sm8 kimira__mfa_1
Xm9 vmfa 0 m8 0 0 vmfa vmfa m9 sm9 kimira__mfa_1
Xm10 vmfa 0 m9 0 0 vmfa vmfa m10 sm10 kimira__mfa_1
Xm11 vmfa 0 m10 0 0 vmfa vmfa m11 sm11 kimira__mfa_1
Xm12 vmfa 0 m11 0 0 vmfa vmfa m12 sm12 kimira__mfa_1
Xm13 vmfa 0 m12 0 0 vmfa vmfa m13 sm13 kimira__mfa_1
Xm14 vmfa 0 m13 0 0 vmfa vmfa m14 sm14 kimira__mfa_1
Xm15 vmfa 0 m14 0 0 vmfa vmfa m15 sm15 kimira__mfa_1
Xnand_m m15 en 0 0 vnand vnand m0 sky130_fd_sc_hd__nand2_1

* twin ring, A = 1 and B = 0, so COUT follows CIN
Xf1 vfa 0 f0 0 0 vfa vfa f1 sf1 sky130_fd_sc_hd__fa_1
Xf2 vfa 0 f1 0 0 vfa vfa f2 sf2 sky130_fd_sc_hd__fa_1
Xf3 vfa 0 f2 0 0 vfa vfa f3 sf3 sky130_fd_sc_hd__fa_1
Xf4 vfa 0 f3 0 0 vfa vfa f4 sf4 sky130_fd_sc_hd__fa_1
Xf5 vfa 0 f4 0 0 vfa vfa f5 sf5 sky130_fd_sc_hd__fa_1
Xf6 vfa 0 f5 0 0 vfa vfa f6 sf6 sky130_fd_sc_hd__fa_1
Xf7 vfa 0 f6 0 0 vfa vfa f7 sf7 sky130_fd_sc_hd__fa_1
Xf8 vfa 0 f7 0 0 vfa vfa f8 sf8 sky130_fd_sc_hd__fa_1
Xf9 vfa 0 f8 0 0 vfa vfa f9 sf9 sky130_fd_sc_hd__fa_1
Xf10 vfa 0 f9 0 0 vfa vfa f10 sf10 sky130_fd_sc_hd__fa_1
Xf11 vfa 0 f10 0 0 vfa vfa f11 sf11 sky130_fd_sc_hd__fa_1
Xf12 vfa 0 f11 0 0 vfa vfa f12 sf12 sky130_fd_sc_hd__fa_1
Xf13 vfa 0 f12 0 0 vfa vfa f13 sf13 sky130_fd_sc_hd__fa_1
Xf14 vfa 0 f13 0 0 vfa vfa f14 sf14 sky130_fd_sc_hd__fa_1
Xf15 vfa 0 f14 0 0 vfa vfa f15 sf15 sky130_fd_sc_hd__fa_1
Xnand_f f15 en 0 0 vnand vnand f0 sky130_fd_sc_hd__nand2_1

* Count the rising swings of each ring's last COUT, one volt each, so that
* the run stops after a cycle count at any corner. The resistors only give
* the counters a DC path.
Bcount_m 0 count_m I = max(ddt(v(m15)), 0) / {vdd}
Ccount_m count_m 0 1
Rcount_m count_m 0 1e12
Bcount_f 0 count_f I = max(ddt(v(f15)), 0) / {vdd}
Ccount_f count_f 0 1
Rcount_f count_f 0 1e12
Bdone done 0 V = min(v(count_m), v(count_f))

.control
set num_threads=1
* ngspice reports the stop as an interrupted run with a stale convergence
* message. A run to a fixed 66 ns at tt gave the same measures. The end
* time only bounds a ring that stalls, at 2.2 times the slowest window.
stop when v(done) > 7.5
tran 20p 250n
let half = v(half)[0]

* four cycles of each ring after two settling cycles
meas tran tstart_mfa when v(m15)=$&half rise=3
meas tran tstop_mfa when v(m15)=$&half rise=7
meas tran iadders_mfa avg i(vmfa) from=$&tstart_mfa to=$&tstop_mfa
meas tran vhigh_mfa max v(m15) from=$&tstart_mfa to=$&tstop_mfa
meas tran vlow_mfa min v(m15) from=$&tstart_mfa to=$&tstop_mfa
meas tran tstart_fa when v(f15)=$&half rise=3
meas tran tstop_fa when v(f15)=$&half rise=7
meas tran iadders_fa avg i(vfa) from=$&tstart_fa to=$&tstop_fa
meas tran vhigh_fa max v(f15) from=$&tstart_fa to=$&tstop_fa
meas tran vlow_fa min v(f15) from=$&tstart_fa to=$&tstop_fa
.endc
.end
