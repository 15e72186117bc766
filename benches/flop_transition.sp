Plain deck of one Liberty CLK-to-Q output transition of @CELL@ on a settled flop

* kimira.char.flopslew fills in the corner, the netlist, the instance, the load and the transients.
.lib @MODELS@ @PROCESS@
.include @NETLIST@
.temp @TEMP@
.options reltol=1e-4 trtol=0.2
.param supply=@VDD@

* VPWR, and the always-on supply of KAPWR and VPB
Vdd vdd 0 {supply}
Vkeep keep 0 {supply}

* inputs: CLK and D are reshaped by alter before every transient, SAVE stays low
Vclk clk 0 pwl(0 0 1n 0)
Vd d 0 pwl(0 0 1n 0)
Vsave save 0 0

@INSTANCE@
Cq q 0 @LOAD@p

.control
set num_threads=1
save v(clk) v(d) v(q)
@TRANSIENTS@
quit
.endc
.end
