Plain charge deck for the input capacitance of @CELL@

* kimira.char.check fills in the corner, the netlist, the copies, the edge times and the load.
.lib @MODELS@ @PROCESS@
.include @NETLIST@
.temp @TEMP@
.options klu
.param supply=@VDD@

Vdd vdd 0 {supply}

* each input rises, then falls, with the first slew of the Liberty index as a straight ramp
Vdrive_a drive_a 0 pwl(0 0 1n 0 @RAMP_END@n {supply} 11n {supply} @FALL_END@n 0)
Vdrive_b drive_b 0 pwl(0 0 1n 0 @RAMP_END@n {supply} 11n {supply} @FALL_END@n 0)
Vdrive_cin drive_cin 0 pwl(0 0 1n 0 @RAMP_END@n {supply} 11n {supply} @FALL_END@n 0)

* one copy for each input and side state, each with a charge meter: the current through its
* sense source charges a 1 F capacitor, so the step control keeps the charge accurate
@COPIES@

.control
set num_threads=1
tran 5p 21n 0 300p
@MEASURES@
quit
.endc
.end
