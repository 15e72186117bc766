Header switches kimira__hdr_1 and kimira__hdr_2 behind a ring of kimira__mfa_1
.options klu

* always-on supply and the island's n-well
Vkapwr kapwr 0 {vdd}

* The .control block cannot read .param values, so the measures take their
* thresholds from these nodes.
Vhalf half 0 {vdd/2}
Vtop top 0 {0.9*vdd}

* switches, each fed through its own ammeter
* SLEEP KAPWR VGND VPWR
Vsupply1 kapwr supply1 0
Xhdr1 sleep1 supply1 0 vvdd kimira__hdr_1
Vsupply2 kapwr supply2 0
Xhdr2 sleep2 supply2 0 vvdd kimira__hdr_2

* SLEEP drivers. Both follow one edge, and each wake source chooses whether
* its switch sees it, so the second transient needs only a DC alter. A charge
* meter mirrors each driver's current into 1 F.
Vedge edge 0 pwl(0 0 0.5n 0 0.6n 1)
Vwake1 wake1 0 1
Vwake2 wake2 0 0
Bsleep1 drive1 0 V = v(kapwr) * (1 - v(edge) * v(wake1))
Vgate1 sleep1 drive1 0
Fgate1 0 charge1 Vgate1 1
Cgate1 charge1 0 1
Rgate1 charge1 0 1e12
Bsleep2 drive2 0 V = v(kapwr) * (1 - v(edge) * v(wake2))
Vgate2 sleep2 drive2 0
Fgate2 0 charge2 Vgate2 1
Cgate2 charge2 0 1
Rgate2 charge2 0 1e12

* Hold VVDD at 0 V through 1 kohm until 0.4 ns, a time constant near 1 ns on
* the island. Without it a sleeping island leaks away only over milliseconds.
Vpull pull 0 pwl(0 1 0.4n 1 0.42n 0)
Bpull vvdd 0 I = v(pull) * v(vvdd) / 1k

* Enable from the start. The NAND's one ripples down the chain as VVDD rises,
* and the ring oscillates only once it reaches the last COUT, half a cycle
* after the wake-up.
Ven en 0 {vdd}

* ring on the island, A = 1 and B = 0, so COUT follows CIN
Xm1 vvdd 0 m0 0 0 kapwr vvdd m1 sm1 kimira__mfa_1
Xm2 vvdd 0 m1 0 0 kapwr vvdd m2 sm2 kimira__mfa_1
Xm3 vvdd 0 m2 0 0 kapwr vvdd m3 sm3 kimira__mfa_1
Xm4 vvdd 0 m3 0 0 kapwr vvdd m4 sm4 kimira__mfa_1
Xm5 vvdd 0 m4 0 0 kapwr vvdd m5 sm5 kimira__mfa_1
Xm6 vvdd 0 m5 0 0 kapwr vvdd m6 sm6 kimira__mfa_1
Xm7 vvdd 0 m6 0 0 kapwr vvdd m7 sm7 kimira__mfa_1
Xm8 vvdd 0 m7 0 0 kapwr vvdd m8 sm8 kimira__mfa_1
Xm9 vvdd 0 m8 0 0 kapwr vvdd m9 sm9 kimira__mfa_1
Xm10 vvdd 0 m9 0 0 kapwr vvdd m10 sm10 kimira__mfa_1
Xm11 vvdd 0 m10 0 0 kapwr vvdd m11 sm11 kimira__mfa_1
Xm12 vvdd 0 m11 0 0 kapwr vvdd m12 sm12 kimira__mfa_1
Xm13 vvdd 0 m12 0 0 kapwr vvdd m13 sm13 kimira__mfa_1
Xm14 vvdd 0 m13 0 0 kapwr vvdd m14 sm14 kimira__mfa_1
Xm15 vvdd 0 m14 0 0 kapwr vvdd m15 sm15 kimira__mfa_1
Xnand m15 en 0 0 kapwr vvdd m0 sky130_fd_sc_hd__nand2_1

* on-resistance copies, fully on with VPWR 50 mV below KAPWR
Vron1 kapwr ron_supply1 0
Xron1 0 ron_supply1 0 ron_vpwr kimira__hdr_1
Vron2 kapwr ron_supply2 0
Xron2 0 ron_supply2 0 ron_vpwr kimira__hdr_2
Vron_vpwr ron_vpwr 0 {vdd - 0.05}

* Count rising crossings of half supply on the last COUT, one each, whatever
* the swing. The 1 pF and 20 ohm differentiate with a time constant no shorter
* than the step, so the trapezoidal rule does not ring into the rectifier;
* ddt() in a B source kept its history from one transient into the next. The
* resistor on the counter only gives it a DC path.
Bshape shape 0 V = tanh((v(m15) - v(half)) / 0.1)
Cshape shape slope 1p
Rshape slope sense 20
Vsense sense 0 0
Bcount 0 count I = max(i(vsense), 0) / 2p
Ccount count 0 1
Rcount count 0 1e12

.control
set num_threads=1

* Read the supply and the fully-on copies' currents
op
let kapwr_v = v(kapwr)
let ron_drop = v(kapwr) - v(ron_vpwr)
let ron_current_1 = i(vron1)
let ron_current_2 = i(vron2)
print kapwr_v ron_drop ron_current_1 ron_current_2

* Stop just after the third rising crossing, which closes the window.
* ngspice reports the stop as an interrupted run. The end time only bounds a
* ring that stalls, at 2.4 times the slowest stop (33 ns at ss behind
* kimira__hdr_1).
stop when v(count) > 2.9

* Wake the island through kimira__hdr_1
tran 20p 80n
let half = v(half)[0]
let top = v(top)[0]

* leakage while the island is held at 0 V
meas tran leak_1 avg i(vsupply1) from=0.1n to=0.4n

* The first rising crossing is the ripple's, so one settling cycle follows
* before the window of one cycle. The chain's first switching pulls VVDD back
* below 90% at ss behind kimira__hdr_2, so the wake-up ends at the last rise
* through 90% before the window.
meas tran asleep_1 when v(sleep1)=$&half fall=1
meas tran tstart_1 when v(m15)=$&half rise=2
meas tran tstop_1 when v(m15)=$&half rise=3
meas tran awake_1 when v(vvdd)=$&top rise=last from=$&asleep_1 to=$&tstart_1

* in-rush, and SLEEP's charge from before its edge to the window
meas tran inrush_1 max i(vsupply1) from=0.4n to=$&awake_1
meas tran charge_start_1 find v(charge1) at=0.4n
meas tran charge_stop_1 find v(charge1) at=$&tstart_1

* VVDD, the switch's current and the ring's swing over the window
meas tran vvdd_1 avg v(vvdd) from=$&tstart_1 to=$&tstop_1
meas tran current_1 avg i(vsupply1) from=$&tstart_1 to=$&tstop_1
meas tran vvdd_high_1 max v(vvdd) from=$&tstart_1 to=$&tstop_1
meas tran vvdd_low_1 min v(vvdd) from=$&tstart_1 to=$&tstop_1
meas tran ring_high_1 max v(m15) from=$&tstart_1 to=$&tstop_1
meas tran ring_low_1 min v(m15) from=$&tstart_1 to=$&tstop_1

* Wake it again through kimira__hdr_2, with kimira__hdr_1 held off
alter vwake1 dc=0
alter vwake2 dc=1
tran 20p 80n
let half = v(half)[0]
let top = v(top)[0]

* the same measures
meas tran leak_2 avg i(vsupply2) from=0.1n to=0.4n
meas tran asleep_2 when v(sleep2)=$&half fall=1
meas tran tstart_2 when v(m15)=$&half rise=2
meas tran tstop_2 when v(m15)=$&half rise=3
meas tran awake_2 when v(vvdd)=$&top rise=last from=$&asleep_2 to=$&tstart_2
meas tran inrush_2 max i(vsupply2) from=0.4n to=$&awake_2
meas tran charge_start_2 find v(charge2) at=0.4n
meas tran charge_stop_2 find v(charge2) at=$&tstart_2
meas tran vvdd_2 avg v(vvdd) from=$&tstart_2 to=$&tstop_2
meas tran current_2 avg i(vsupply2) from=$&tstart_2 to=$&tstop_2
meas tran vvdd_high_2 max v(vvdd) from=$&tstart_2 to=$&tstop_2
meas tran vvdd_low_2 min v(vvdd) from=$&tstart_2 to=$&tstop_2
meas tran ring_high_2 max v(m15) from=$&tstart_2 to=$&tstop_2
meas tran ring_low_2 min v(m15) from=$&tstart_2 to=$&tstop_2
.endc
.end
