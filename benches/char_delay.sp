Plain delay deck for one Liberty entry, CIN to COUT of @CELL@

* kimira.char.check fills in the corner, the netlist, the instances, the edge times and the load.
.lib @MODELS@ @PROCESS@
.include @NETLIST@
.temp @TEMP@
.param supply=@VDD@

Vdd vdd 0 {supply}

* CIN rises, then falls, with the table's input slew as a straight ramp
Vcin cin 0 pwl(0 0 1n 0 @RAMP_END@n {supply} 8n {supply} @FALL_END@n 0)

* both side states that let COUT follow CIN, with COUT loaded
Vhigh high 0 {supply}
@INSTANCES@
Cab cout_ab 0 @LOAD@p
Cba cout_ba 0 @LOAD@p

.control
set num_threads=1
tran 0.5p 16n 0 0.5p
meas tran rise_ab trig v(cin) val=@HALF@ rise=1 targ v(cout_ab) val=@HALF@ rise=1
meas tran rise_ba trig v(cin) val=@HALF@ rise=1 targ v(cout_ba) val=@HALF@ rise=1
meas tran fall_ab trig v(cin) val=@HALF@ fall=1 targ v(cout_ab) val=@HALF@ fall=1
meas tran fall_ba trig v(cin) val=@HALF@ fall=1 targ v(cout_ba) val=@HALF@ fall=1
meas tran slew_rise_ab trig v(cout_ab) val=@LOW@ rise=1 targ v(cout_ab) val=@HIGH@ rise=1
meas tran slew_rise_ba trig v(cout_ba) val=@LOW@ rise=1 targ v(cout_ba) val=@HIGH@ rise=1
meas tran slew_fall_ab trig v(cout_ab) val=@HIGH@ fall=1 targ v(cout_ab) val=@LOW@ fall=1
meas tran slew_fall_ba trig v(cout_ba) val=@HIGH@ fall=1 targ v(cout_ba) val=@LOW@ fall=1
quit
.endc
.end
