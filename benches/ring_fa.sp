Ring oscillator kimira__ring_fa behind its header switches
.options klu
* Give every node of the rc netlist a path to ground. Without it the first
* transient of ring_mfa at ss had reached only 1.2 ns after 10 minutes, and
* with it the whole transient took 3 min 54 s on 2 cores. The 1 Tohm shunts
* draw about 14 nA over the structure's nodes, against 79 uA of ring current.
.options rshunt=1e12

* Every supply and input rises from 0 V over the first nanosecond. The
* operating point with the island at 0 V and the output row's flops powered
* does not converge, even by gmin and source stepping, while one with every
* node at 0 V is trivial.
Vramp ramp 0 pwl(0 0 1n 1)

* always-on supply through its ammeter, and the output row's supply
Bkapwr supply 0 V = {vdd} * v(ramp)
Vmeter supply kapwr 0
Bvout vout 0 V = {vdd} * v(ramp)

* adders at A = 1 and B = 0, so COUT follows CIN
Bpa pa 0 V = v(kapwr)
Vpb pb 0 0

* The .control block cannot read .param values, so the measures take their
* thresholds from these nodes.
Vhalf half 0 {vdd/2}
Vtop top 0 {0.9*vdd}

* SLEEP drivers at the always-on buffers' inputs. Both follow one edge, and
* each wake source chooses whether its switch sees it, so the later
* transients need only a DC alter.
Vedge edge 0 pwl(0 0 2.5n 0 2.6n 1)
Vwake1 wake1 0 1
Vwake2 wake2 0 1
Bsleep1 sleep1 0 V = v(kapwr) * (1 - v(edge) * v(wake1))
Bsleep2 sleep2 0 V = v(kapwr) * (1 - v(edge) * v(wake2))

* Hold VVDD at 0 V through 1 kohm until 2.4 ns, a time constant near 1 ns on
* the island. Without it a sleeping island leaks away only over milliseconds.
Vpull pull 0 pwl(0 1 2.4n 1 2.42n 0)
Bpull vvdd 0 I = v(pull) * v(vvdd) / 1k

* Release ISO once VVDD first reaches 90% of VDD. The awake node charges
* toward 1 V with a 1 ns time constant while VVDD is above 90% and holds its
* charge below it, so a dip of VVDD during the chain's first switching does
* not clamp OUT again.
Bawake 0 awake I = 0.5m * (1 + tanh((v(vvdd) - v(top)) / 0.01)) * (1 - v(awake))
Cawake awake 0 1p
Rawake awake 0 1g
Biso iso 0 V = v(vout) * 0.5 * (1 - tanh((v(awake) - 0.5) / 0.05))

* EN stays low through the wake-up, so the chain comes to rest at all ones,
* and rises once every carry c0 to c15 is above 90% of VDD. It then starts
* the ring with one edge. With EN high from the start, the folded mirror ring
* woke with three edges running (2.5 ns at tt against 8 ns with one), a mode
* that a ring of like stages keeps. The ready node latches as awake does.
Bchain chain 0 V = min(v(xring.c0), min(v(xring.c1), min(v(xring.c2), min(v(xring.c3), min(v(xring.c4), min(v(xring.c5), min(v(xring.c6), min(v(xring.c7), min(v(xring.c8), min(v(xring.c9), min(v(xring.c10), min(v(xring.c11), min(v(xring.c12), min(v(xring.c13), min(v(xring.c14), v(xring.c15))))))))))))))))
Bready 0 ready I = 5m * (1 + tanh((v(chain) - v(top)) / 0.01)) * (1 - v(ready))
Cready ready 0 1p
Rready ready 0 1g
Ben en 0 V = v(kapwr) * 0.5 * (1 + tanh((v(ready) - 0.5) / 0.05))

* Output loads. OUT16 carries a pad route. OUT carries a probe's 0.25 pF,
* within buf_2's max_capacitance of 0.316 pF, because buf_2 swings a 2 pF pad
* only from 0.06 to 0.52 V at the mirror ring's period.
Cload_out out 0 0.25p
Cload_out16 out16 0 2p

* structure under test
* PA PB EN SLEEP1 SLEEP2 ISO KAPWR VVDD VGND VOUT OUT OUT16
Xring pa pb en sleep1 sleep2 iso kapwr vvdd 0 vout out out16 kimira__ring_fa

* Count falling crossings of half supply on OUT once EN has risen, one each,
* whatever the swing.
* The 1 pF and 20 ohm differentiate with a time constant no shorter than the
* step, so the trapezoidal rule does not ring into the rectifier; ddt() in a B
* source kept its history from one transient into the next. The counter's
* 1 Gohm pins it to 0 V in the operating point.
Bshape shape 0 V = tanh((v(out) - v(half)) / 0.1)
Cshape shape slope 1p
Rshape slope sense 20
Vsense sense 0 0
Bcount 0 count I = max(-i(vsense), 0) / 2p * 0.5 * (1 + tanh((v(ready) - 0.5) / 0.05))
Ccount count 0 1
Rcount count 0 1g

.control
set num_threads=1

* Keep only the vectors that the measures read. Every node of the rc netlist
* would otherwise be stored at every step.
save v(out) v(vvdd) v(sleep1) v(sleep2) v(kapwr) v(xring.c15) v(en) v(count) v(half) v(top) i(vmeter)

* Stop just after OUT's second falling crossing, which closes OUT's first full
* cycle. ngspice reports the stop as an interrupted run. The end time only
* bounds a ring that stalls, at 2.1 times the slowest stop (42.7 ns, ring_fa
* at ss behind kimira__hdr_1).
stop when v(count) > 1.9

* The window is OUT's first full cycle after EN rises, from its first fall to
* its second. While the chain comes to rest, OUT may fall as a zero leaves the
* last adder, so falls before EN do not count: on the folded ring_fa at ss such
* a fall opened a 16.1 ns cycle, where the ring runs at 18.8 ns. The window's
* cycle came within 0.03% of the next one in period and 0.4% in current on
* both folded rings at tt and ss.
*
* Steps are at most 50 ps: on the first, unfolded ring_mfa at ss the period
* moved by 0.17% and the current by 0.12% from 20 ps steps, and by 0.9% and
* 0.8% at 100 ps.

* Both switches: frequency and power. The ring's swing is read on its last
* COUT, net c15 of the structure's schematic.
tran 50p 90n
let half = v(half)[0]
let top = v(top)[0]
meas tran asleep_both when v(sleep1)=$&half fall=1
meas tran kapwr_both find v(kapwr) at=$&asleep_both
meas tran vvdd_asleep_both find v(vvdd) at=$&asleep_both
meas tran enabled_both when v(en)=$&half rise=1
meas tran tstart_both when v(out)=$&half fall=1 td=$&enabled_both
meas tran tstop_both when v(out)=$&half fall=2 td=$&enabled_both
meas tran awake_both when v(vvdd)=$&top rise=last from=$&asleep_both to=$&tstart_both
meas tran current_both avg i(vmeter) from=$&tstart_both to=$&tstop_both
meas tran vvdd_both avg v(vvdd) from=$&tstart_both to=$&tstop_both
meas tran ring_high_both max v(xring.c15) from=$&tstart_both to=$&tstop_both
meas tran ring_low_both min v(xring.c15) from=$&tstart_both to=$&tstop_both
meas tran out_high_both max v(out) from=$&tstart_both to=$&tstop_both
meas tran out_low_both min v(out) from=$&tstart_both to=$&tstop_both

* kimira__hdr_1 alone: wake-up, start of oscillation and droop
alter vwake2 dc=0
tran 50p 90n
let half = v(half)[0]
let top = v(top)[0]
meas tran asleep_1 when v(sleep1)=$&half fall=1
meas tran kapwr_1 find v(kapwr) at=$&asleep_1
meas tran vvdd_asleep_1 find v(vvdd) at=$&asleep_1
meas tran enabled_1 when v(en)=$&half rise=1
meas tran tstart_1 when v(out)=$&half fall=1 td=$&enabled_1
meas tran tstop_1 when v(out)=$&half fall=2 td=$&enabled_1
meas tran awake_1 when v(vvdd)=$&top rise=last from=$&asleep_1 to=$&tstart_1
meas tran current_1 avg i(vmeter) from=$&tstart_1 to=$&tstop_1
meas tran vvdd_1 avg v(vvdd) from=$&tstart_1 to=$&tstop_1
meas tran ring_high_1 max v(xring.c15) from=$&tstart_1 to=$&tstop_1
meas tran ring_low_1 min v(xring.c15) from=$&tstart_1 to=$&tstop_1
meas tran out_high_1 max v(out) from=$&tstart_1 to=$&tstop_1
meas tran out_low_1 min v(out) from=$&tstart_1 to=$&tstop_1

* kimira__hdr_2 alone: wake-up and droop
alter vwake1 dc=0
alter vwake2 dc=1
tran 50p 90n
let half = v(half)[0]
let top = v(top)[0]
meas tran asleep_2 when v(sleep2)=$&half fall=1
meas tran kapwr_2 find v(kapwr) at=$&asleep_2
meas tran vvdd_asleep_2 find v(vvdd) at=$&asleep_2
meas tran enabled_2 when v(en)=$&half rise=1
meas tran tstart_2 when v(out)=$&half fall=1 td=$&enabled_2
meas tran tstop_2 when v(out)=$&half fall=2 td=$&enabled_2
meas tran awake_2 when v(vvdd)=$&top rise=last from=$&asleep_2 to=$&tstart_2
meas tran current_2 avg i(vmeter) from=$&tstart_2 to=$&tstop_2
meas tran vvdd_2 avg v(vvdd) from=$&tstart_2 to=$&tstop_2
meas tran ring_high_2 max v(xring.c15) from=$&tstart_2 to=$&tstop_2
meas tran ring_low_2 min v(xring.c15) from=$&tstart_2 to=$&tstop_2
meas tran out_high_2 max v(out) from=$&tstart_2 to=$&tstop_2
meas tran out_low_2 min v(out) from=$&tstart_2 to=$&tstop_2
.endc
.end
