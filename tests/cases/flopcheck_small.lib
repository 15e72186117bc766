/* Test input for kimira.char.flopcheck, written for tests/test_flopcheck.py */
library ("flopcheck_small") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    default_operating_conditions : "tt";
    cell ("kimira__rdfxtp_1") {
        area : 30.0;
        pin ("CLK") {
            direction : input;
            clock : true;
        }
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.1, 0.2, 0.3", \
"0.11, 0.177, 0.33", \
"0.12, 0.23, 0.36");
                }
                fall_constraint ("constraint_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.1, 0.2, 0.3", \
"0.11, 0.21, 0.33", \
"0.12, 0.23, 0.36");
                }
            }
        }
        pin ("SAVE") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.1, -0.2, -0.3", \
"-0.11, -0.21, -0.33", \
"-0.12, -0.23, -0.36");
                }
                fall_constraint ("constraint_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.1, 0.2, 0.3", \
"0.11, 0.184, 0.33", \
"0.12, 0.23, 0.36");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
        }
    }
}
