/* Two switch cells whose SLEEP capacitance lies between the stand-in netlists' hand bounds */
library ("switchcheck_case") {
    capacitive_load_unit (1, "pf");
    cell ("kimira__hdr_1") {
        area : 13.7632;
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.001;
            rise_capacitance : 0.001;
            fall_capacitance : 0.001;
        }
    }
    cell ("kimira__hdr_2") {
        area : 25.024;
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.0011;
            rise_capacitance : 0.0011;
            fall_capacitance : 0.0011;
        }
    }
}
