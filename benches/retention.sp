Retention of kimira__rdfxtp_1 through a power-down of VPWR below 0.1 V
.options reltol=1e-4

* KAPWR and the n-well stay on. VPWR is the island's rail, held by 10 pF and fed
* from a source that steps between the supply and 0 V through 100 ohm, which
* stands in for a header and a pull-down with a 1 ns time constant. Without the
* pull-down the island would take about 1 ms to leak away.
Vkapwr kapwr 0 {vdd}
Visland switch 0 pwl(0 {vdd} 8n {vdd} 8.1n 0 40n 0 40.1n {vdd})
Rswitch switch vpwr 100
Cisland vpwr 0 10p

* CLK stores both values at 2 ns and captures the new D at 52 ns
Vclk clk 0 pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 52n 0 52.1n {vdd} 54n {vdd} 54.1n 0)

* SAVE is asserted and released while CLK is low
Vsave save 0 pwl(0 0 6n 0 6.1n {vdd} 48n {vdd} 48.1n 0)

* D of each copy changes to the other value during sleep
Vdone d_one 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Vdzero d_zero 0 pwl(0 0 10n 0 10.1n {vdd})

* CLK D SAVE KAPWR VGND VNB VPB VPWR Q
Xone clk d_one save kapwr 0 0 kapwr vpwr q_one kimira__rdfxtp_1
Xzero clk d_zero save kapwr 0 0 kapwr vpwr q_zero kimira__rdfxtp_1
Cone q_one 0 5f
Czero q_zero 0 5f

.control
set num_threads=1
tran 10p 56n

* Q stored before sleep
meas tran q_one_before find v(q_one) at=5.5n
meas tran q_zero_before find v(q_zero) at=5.5n

* The island's lowest VPWR and the time it spends below 0.1 V
meas tran vpwr_min min v(vpwr) from=8n to=40n
meas tran t_below when v(vpwr)=0.1 fall=1
meas tran t_above when v(vpwr)=0.1 rise=1

* Both slave nodes at the end of sleep
meas tran slave_one find v(xone.sb) at=39.9n
meas tran slave_zero find v(xzero.sb) at=39.9n
meas tran slave_one_inverse find v(xone.sa) at=39.9n
meas tran slave_zero_inverse find v(xzero.sa) at=39.9n

* Q after SAVE falls and before the next CLK edge, then after that edge
meas tran q_one_after find v(q_one) at=50n
meas tran q_zero_after find v(q_zero) at=50n
meas tran q_one_next find v(q_one) at=55.5n
meas tran q_zero_next find v(q_zero) at=55.5n
.endc
.end
