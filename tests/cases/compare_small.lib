/* Test input for kimira.char.compare, written for tests/test_charcompare.py */
library ("compare_small") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("kimira__mfa_1") {
        area : 50.0;
        cell_leakage_power : 0.01;
        pin ("A") {
            direction : input;
            capacitance : 0.018;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.017;
        }
        pin ("CIN") {
            direction : input;
            capacitance : 0.011;
        }
        pin ("COUT") {
            direction : output;
            function : "(A&B) | (A&CIN) | (B&CIN)";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.2", \
"0.3, 0.4");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.2", \
"0.3, 0.4");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.2", \
"0.3, 0.4");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.2", \
"0.3, 0.4");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.01, 0.02", \
"0.03, 0.04");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.01, 0.02", \
"0.03, 0.04");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.2", \
"0.3, 0.4");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.2", \
"0.3, 0.4");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.2", \
"0.3, 0.4");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.2", \
"0.3, 0.4");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.01, 0.02", \
"0.03, 0.04");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.01, 0.02", \
"0.03, 0.04");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.2", \
"0.3, 0.4");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.2", \
"0.3, 0.4");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.2", \
"0.3, 0.4");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.2", \
"0.3, 0.4");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.01, 0.02", \
"0.03, 0.04");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.01, 0.02", \
"0.03, 0.04");
                }
            }
        }
        pin ("SUM") {
            direction : output;
            function : "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.5, 0.1", \
"0.1, 0.1");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.5, 0.1", \
"0.1, 0.1");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.5, 0.1", \
"0.1, 0.1");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.5, 0.1", \
"0.1, 0.1");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.2, 0.6", \
"0.1, 0.1");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.2, 0.6", \
"0.1, 0.1");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.2, 0.6", \
"0.1, 0.1");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.2, 0.6", \
"0.1, 0.1");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.01, 0.02", \
"0.03, 0.04");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.01, 0.02", \
"0.03, 0.04");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.5, 0.1", \
"0.1, 0.1");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.5, 0.1", \
"0.1, 0.1");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.5, 0.1", \
"0.1, 0.1");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.5, 0.1", \
"0.1, 0.1");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.2, 0.6", \
"0.1, 0.1");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.2, 0.6", \
"0.1, 0.1");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.2, 0.6", \
"0.1, 0.1");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.2, 0.6", \
"0.1, 0.1");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.01, 0.02", \
"0.03, 0.04");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.01, 0.02", \
"0.03, 0.04");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.5, 0.1", \
"0.1, 0.1");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.5, 0.1", \
"0.1, 0.1");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.5, 0.1", \
"0.1, 0.1");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.5, 0.1", \
"0.1, 0.1");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.2, 0.6", \
"0.1, 0.1");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.2, 0.6", \
"0.1, 0.1");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.2, 0.6", \
"0.1, 0.1");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.2, 0.6", \
"0.1, 0.1");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.01, 0.02", \
"0.03, 0.04");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.01, 0.02", \
"0.03, 0.04");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__fa_1") {
        area : 20.0;
        cell_leakage_power : 0.01;
        pin ("A") {
            direction : input;
            capacitance : 0.006;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.006;
        }
        pin ("CIN") {
            direction : input;
            capacitance : 0.0045;
        }
        pin ("COUT") {
            direction : output;
            function : "(A&B) | (A&CIN) | (B&CIN)";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.2, 0.2", \
"0.3, 0.8");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.2, 0.2", \
"0.3, 0.8");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.2, 0.2", \
"0.3, 0.8");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.2, 0.2", \
"0.3, 0.8");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.001, 0.002", \
"0.003, 0.004");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.001, 0.002", \
"0.003, 0.004");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.2, 0.2", \
"0.3, 0.8");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.2, 0.2", \
"0.3, 0.8");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.2, 0.2", \
"0.3, 0.8");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.2, 0.2", \
"0.3, 0.8");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.001, 0.002", \
"0.003, 0.004");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.001, 0.002", \
"0.003, 0.004");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.2, 0.2", \
"0.3, 0.8");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.2, 0.2", \
"0.3, 0.8");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.2, 0.2", \
"0.3, 0.8");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.2, 0.2", \
"0.3, 0.8");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.001, 0.002", \
"0.003, 0.004");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.001, 0.002", \
"0.003, 0.004");
                }
            }
        }
        pin ("SUM") {
            direction : output;
            function : "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.25, 0.1", \
"0.1, 0.1");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.25, 0.1", \
"0.1, 0.1");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.25, 0.1", \
"0.1, 0.1");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.25, 0.1", \
"0.1, 0.1");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.3", \
"0.1, 0.1");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.3", \
"0.1, 0.1");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.3", \
"0.1, 0.1");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.3", \
"0.1, 0.1");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.001, 0.002", \
"0.003, 0.004");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.001, 0.002", \
"0.003, 0.004");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.25, 0.1", \
"0.1, 0.1");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.25, 0.1", \
"0.1, 0.1");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.25, 0.1", \
"0.1, 0.1");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.25, 0.1", \
"0.1, 0.1");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.3", \
"0.1, 0.1");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.3", \
"0.1, 0.1");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.3", \
"0.1, 0.1");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.3", \
"0.1, 0.1");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.001, 0.002", \
"0.003, 0.004");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.001, 0.002", \
"0.003, 0.004");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.25, 0.1", \
"0.1, 0.1");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.25, 0.1", \
"0.1, 0.1");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.25, 0.1", \
"0.1, 0.1");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.25, 0.1", \
"0.1, 0.1");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.3", \
"0.1, 0.1");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.3", \
"0.1, 0.1");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.3", \
"0.1, 0.1");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.3", \
"0.1, 0.1");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.001, 0.002", \
"0.003, 0.004");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.001, 0.002", \
"0.003, 0.004");
                }
            }
        }
    }
}
