library ("shipped") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    lu_table_template ("delay_3_3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    power_lut_template ("power_3_3") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }

    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536;
        pin ("A") { direction : "input"; }
    }

    cell ("sky130_fd_sc_hd__and2_1") {
        area : 6.256;
        /* a brace } in a comment, which the cutter must skip */
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.095, 0.145", \
                            "0.295, 0.345");
                }
                cell_fall ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.14, 0.19", \
                            "0.34, 0.39");
                }
                rise_transition ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.028, 0.078", \
                            "0.228, 0.278");
                }
                fall_transition ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.019, 0.069", \
                            "0.219, 0.269");
                }
            }
            timing () {
                related_pin : "B";
                timing_type : "combinational";
                cell_rise ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.1, 0.15", \
                            "0.3, 0.35");
                }
                cell_fall ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.13, 0.18", \
                            "0.33, 0.38");
                }
                rise_transition ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.029, 0.079", \
                            "0.229, 0.279");
                }
                fall_transition ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.021, 0.071", \
                            "0.221, 0.271");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__and3_1") {
        area : 6.256;
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("C") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.11, 0.16", \
                            "0.31, 0.36");
                }
                cell_fall ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.19, 0.24", \
                            "0.39, 0.44");
                }
                rise_transition ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.03, 0.08", \
                            "0.23, 0.28");
                }
                fall_transition ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.03, 0.08", \
                            "0.23, 0.28");
                }
            }
            timing () {
                related_pin : "B";
                timing_type : "combinational";
                cell_rise ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.11, 0.16", \
                            "0.31, 0.36");
                }
                cell_fall ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.19, 0.24", \
                            "0.39, 0.44");
                }
                rise_transition ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.03, 0.08", \
                            "0.23, 0.28");
                }
                fall_transition ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.03, 0.08", \
                            "0.23, 0.28");
                }
            }
            timing () {
                related_pin : "C";
                timing_type : "combinational";
                cell_rise ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.11, 0.16", \
                            "0.31, 0.36");
                }
                cell_fall ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.19, 0.24", \
                            "0.39, 0.44");
                }
                rise_transition ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.03, 0.08", \
                            "0.23, 0.28");
                }
                fall_transition ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.03, 0.08", \
                            "0.23, 0.28");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__maj3_1") {
        area : 10.0096;
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("C") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.12, 0.17", \
                            "0.32, 0.37");
                }
                cell_fall ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.3, 0.35", \
                            "0.5, 0.55");
                }
                rise_transition ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.035, 0.085", \
                            "0.235, 0.285");
                }
                fall_transition ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.045, 0.095", \
                            "0.245, 0.295");
                }
            }
            timing () {
                related_pin : "B";
                timing_type : "combinational";
                cell_rise ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.12, 0.17", \
                            "0.32, 0.37");
                }
                cell_fall ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.3, 0.35", \
                            "0.5, 0.55");
                }
                rise_transition ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.035, 0.085", \
                            "0.235, 0.285");
                }
                fall_transition ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.045, 0.095", \
                            "0.245, 0.295");
                }
            }
            timing () {
                related_pin : "C";
                timing_type : "combinational";
                cell_rise ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.12, 0.17", \
                            "0.32, 0.37");
                }
                cell_fall ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.3, 0.35", \
                            "0.5, 0.55");
                }
                rise_transition ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.035, 0.085", \
                            "0.235, 0.285");
                }
                fall_transition ("delay_3_3") {
                    index_1 ("0.005, 0.5");
                    index_2 ("0.0004, 0.05");
                    values ("0.045, 0.095", \
                            "0.245, 0.295");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__or2_1") {
        area : 6.256;
    }
}
