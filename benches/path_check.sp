Worst-case path currents of the adder stages against their reference inverters, tt, 1.80 V, 25 C

* kimira.study.pathcheck fills in one circuit for every pull-down and pull-up path
* of each stage at its drawn finger widths, and each stage's reference
* inverter, all fed from the two swept output sources.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param supply=1.8

* supply and swept outputs: pull-downs see VDD to VDD/2, pull-ups 0 to VDD/2
Vdd vdd 0 {supply}
Vnout nout 0 {supply}
Vpout pout 0 0

@CIRCUITS@

.control
set num_threads=1
dc Vnout 0.9 1.8 0.01
@NMEASURES@
dc Vpout 0 0.9 0.01
@PMEASURES@
.endc
.end
