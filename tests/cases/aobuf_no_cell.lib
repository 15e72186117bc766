/* Test input for kimira.benches.aobuf, written for tests/test_aobuf.py */
library ("aobuf_no_cell") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("del_2_2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.1, 0.2");
        index_2("0.005, 0.01");
    }
    cell ("kimira__hdr_1") {
        area : 6.256;
        pin ("A") {
            direction : input;
            capacitance : 0.0017;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "A";
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_2_2") {
                    index_1("0.1, 0.2");
                    index_2("0.005, 0.01");
                    values("0.145, 0.17", \
"0.165, 0.19");
                }
                cell_fall ("del_2_2") {
                    index_1("0.1, 0.2");
                    index_2("0.005, 0.01");
                    values("0.145, 0.175", \
"0.17, 0.2");
                }
            }
        }
    }
}
