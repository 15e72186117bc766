/* Test input for kimira.char.flopslew, written for tests/test_flopslew.py */
library ("flopslew_small") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_operating_conditions : "ss";
    lu_table_template ("del_1_2_2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.5");
        index_2("0.0005, 0.01");
    }
    cell ("kimira__rdfxtp_1") {
        area : 30.0;
        pin ("CLK") {
            direction : input;
            clock : true;
        }
        pin ("Q") {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                rise_transition ("del_1_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.0005, 0.01");
                    values("0.0612, 0.08", \
"0.07, 0.09");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.0005, 0.01");
                    values("0.09, 0.1", \
"0.095, 0.11");
                }
            }
        }
    }
}
