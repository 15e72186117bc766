Always-on buffer kimira__aobuf_1 with VPWR held at 0 V
.options reltol=1e-4

* Input slew and output load are the middle entries of the tt tables of
* sky130_fd_sc_hd__lpflow_clkbufkapwr_1, whose index the buffer's Liberty
* takes. Both corners use this point, so one deck serves them, and at ss it
* lies between table entries.
.param slew=0.122474n
.param ramp={slew/0.6}
.param load=8.09106f

* Hold KAPWR and the n-well at the supply and VPWR at 0 V
Vkapwr kapwr 0 {vdd}
Vvpwr vpwr 0 0

* The .control block cannot read .param values, so the measures take their
* thresholds from these nodes and the post reads the load from one.
Vhalf half 0 {vdd/2}
Vlow low 0 {0.2*vdd}
Vhigh high 0 {0.8*vdd}
Vload_mark load_mark 0 {load*1e15}

* A rises at 1 ns and falls at 4 ns. X is read 0.1 ns before each edge and
* 2.9 ns after it, which is over five times the kit's buf_1 delay plus output
* slew at this point at ss.
Va a 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)

* A KAPWR VGND VNB VPB VPWR X
Xbuf a kapwr 0 0 kapwr vpwr x kimira__aobuf_1
Cload x 0 {load}

.control
set num_threads=1
tran 1p 7n 0 2p
let half = v(half)[0]
let low = v(low)[0]
let high = v(high)[0]

* Read the supplies as simulated, and the load
meas tran kapwr find v(kapwr) at=0.5n
meas tran vpwr find v(vpwr) at=0.5n
meas tran load_ff find v(load_mark) at=0.5n

* Measure A's slew on each edge, 20% to 80%
meas tran slew_rise trig v(a) val=$&low rise=1 targ v(a) val=$&high rise=1
meas tran slew_fall trig v(a) val=$&high fall=1 targ v(a) val=$&low fall=1

* Read X before the rising edge, and once settled after each edge
meas tran x_start find v(x) at=0.9n
meas tran x_high find v(x) at=3.9n
meas tran x_low find v(x) at=6.9n

* Measure a delay only where the levels show that X crossed half supply.
* A failed measure prints an ngspice error, which would void the run of a
* buffer that never switches instead of letting the post judge its levels.
if x_start < half & x_high > half
  meas tran delay_rise trig v(a) val=$&half rise=1 targ v(x) val=$&half rise=1 td=0.9n
else
  echo "delay_rise not measured, X did not rise through half supply"
end
if x_high > half & x_low < half
  meas tran delay_fall trig v(a) val=$&half fall=1 targ v(x) val=$&half fall=1 td=3.9n
else
  echo "delay_fall not measured, X did not fall through half supply"
end
.endc
.end
