Stack finger widths of the adder stages against their reference nfets, tt, 1.80 V, 25 C

* kimira.study.widths fills in one circuit for every stack height, finger count
* and stage strength that it searches, each finger width a parameter, and one
* reference nfet for every strength. It then sends the sweeps itself.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param supply=1.8

* supply and swept outputs: pull-downs see VDD to VDD/2, pull-ups 0 to VDD/2
Vdd vdd 0 {supply}
Vnout nout 0 {supply}
Vpout pout 0 0

@CIRCUITS@
.end
