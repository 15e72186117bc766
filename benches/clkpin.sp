Clock-pin charge of kimira__rdfxtp_1 and sky130_fd_sc_hd__dfxtp_1
.options klu reltol=1e-4 trtol=0.2

* Each CLK source feeds one load, and a charge meter mirrors its current into
* 1 F, because meas integ over sparse timepoints misread the pin charge at ss.
* The 2 fF capacitor calibrates the meters within the same run.
Vdd vdd 0 {vdd}

* First edge captures D = 0, so both measured edges find the same state
Vclk_r clk_r 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0)
Vclk_k clk_k 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0)
Vclk_c clk_c 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0)

* CLK D SAVE KAPWR VGND VNB VPB VPWR Q, with SAVE low and KAPWR at the supply
Xr clk_r 0 0 vdd 0 0 vdd vdd q_r kimira__rdfxtp_1
* CLK D VGND VNB VPB VPWR Q
Xk clk_k 0 0 0 vdd vdd q_k sky130_fd_sc_hd__dfxtp_1
Ccal clk_c 0 2f

Fmeter_r 0 meter_r Vclk_r 1
Cmeter_r meter_r 0 1
Rmeter_r meter_r 0 1e12
Fmeter_k 0 meter_k Vclk_k 1
Cmeter_k meter_k 0 1
Rmeter_k meter_k 0 1e12
Fmeter_c 0 meter_c Vclk_c 1
Cmeter_c meter_c 0 1
Rmeter_c meter_c 0 1e12

.control
set num_threads=1
tran 2p 8.9n

* meter and CLK before the rising edge, after it, and after the falling edge
meas tran qa_r find v(meter_r) at=4.9n
meas tran qb_r find v(meter_r) at=6.9n
meas tran qc_r find v(meter_r) at=8.8n
meas tran qa_k find v(meter_k) at=4.9n
meas tran qb_k find v(meter_k) at=6.9n
meas tran qc_k find v(meter_k) at=8.8n
meas tran qa_c find v(meter_c) at=4.9n
meas tran qb_c find v(meter_c) at=6.9n
meas tran qc_c find v(meter_c) at=8.8n
meas tran va find v(clk_r) at=4.9n
meas tran vb find v(clk_r) at=6.9n
meas tran vc find v(clk_r) at=8.8n
.endc
.end
