library ("ringcheck_cells") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 1.0");
        index_2("0.001, 0.1");
    }
    cell ("kimira__mfa_1") {
        area : 10.0;
        pin ("CIN") {
            direction : input;
            capacitance : 0.01;
            rise_capacitance : 0.0095;
            fall_capacitance : 0.0105;
        }
        pin ("COUT") {
            direction : output;
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_2_2") {
                    index_1("0.01, 1.0");
                    index_2("0.001, 0.1");
                    values("0.30, 0.30", \
                        "0.30, 0.30");
                }
                cell_fall ("del_2_2") {
                    index_1("0.01, 1.0");
                    index_2("0.001, 0.1");
                    values("0.32, 0.32", \
                        "0.32, 0.32");
                }
                rise_transition ("del_2_2") {
                    index_1("0.01, 1.0");
                    index_2("0.001, 0.1");
                    values("0.1, 0.1", \
                        "0.1, 0.1");
                }
                fall_transition ("del_2_2") {
                    index_1("0.01, 1.0");
                    index_2("0.001, 0.1");
                    values("0.1, 0.1", \
                        "0.1, 0.1");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__fa_1") {
        area : 10.0;
        pin ("CIN") {
            direction : input;
            capacitance : 0.005;
            rise_capacitance : 0.0045000000000000005;
            fall_capacitance : 0.0055;
        }
        pin ("COUT") {
            direction : output;
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_2_2") {
                    index_1("0.01, 1.0");
                    index_2("0.001, 0.1");
                    values("0.35, 0.35", \
                        "0.35, 0.35");
                }
                cell_fall ("del_2_2") {
                    index_1("0.01, 1.0");
                    index_2("0.001, 0.1");
                    values("0.37, 0.37", \
                        "0.37, 0.37");
                }
                rise_transition ("del_2_2") {
                    index_1("0.01, 1.0");
                    index_2("0.001, 0.1");
                    values("0.1, 0.1", \
                        "0.1, 0.1");
                }
                fall_transition ("del_2_2") {
                    index_1("0.01, 1.0");
                    index_2("0.001, 0.1");
                    values("0.1, 0.1", \
                        "0.1, 0.1");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 10.0;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
            rise_capacitance : 0.0015;
            fall_capacitance : 0.0025;
        }
        pin ("Y") {
            direction : output;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_2_2") {
                    index_1("0.01, 1.0");
                    index_2("0.001, 0.1");
                    values("0.09, 0.09", \
                        "0.09, 0.09");
                }
                cell_fall ("del_2_2") {
                    index_1("0.01, 1.0");
                    index_2("0.001, 0.1");
                    values("0.11, 0.11", \
                        "0.11, 0.11");
                }
                rise_transition ("del_2_2") {
                    index_1("0.01, 1.0");
                    index_2("0.001, 0.1");
                    values("0.1, 0.1", \
                        "0.1, 0.1");
                }
                fall_transition ("del_2_2") {
                    index_1("0.01, 1.0");
                    index_2("0.001, 0.1");
                    values("0.1, 0.1", \
                        "0.1, 0.1");
                }
            }
        }
    }
}
