library ("median_ours") {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    lu_table_template ("delay_2_2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("case_1") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.006");
                    values ("1.1, 1.5", \
                            "2, 3");
                }
                cell_fall ("delay_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.006");
                    values ("0.7, 2.1", \
                            "1, 4");
                }
                rise_transition ("delay_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.006");
                    values ("1.06, 1.605", \
                            "1.84, 2.725");
                }
                fall_transition ("delay_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.006");
                    values ("1.01, 1.53", \
                            "2.06, 2.4");
                }
            }
        }
    }
}
