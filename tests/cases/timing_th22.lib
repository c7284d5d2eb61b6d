/* TH22 timing case */

/* Every entry differs, so that a swapped edge, table or index shows. At slew entry 1 and load entry 2,
   A's rise of 0.1235 tells rounding half up from binary rounding, and B's rise of 0.2225 from rounding
   half to even */
library ("timing_th22") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    lu_table_template ("delay_2_3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }

    cell ("otter_ncl__fill_1") {
        area : 1.0948;
        dont_use : true;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
    }

    cell ("otter_ncl__tap_1") {
        area : 2.1896;
        dont_use : true;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
    }

    cell ("otter_ncl__th22_1") {
        area : 8.7584;
        pin ("A") {
            direction : "input";
            capacitance : 0.0025;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0031;
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("delay_2_3") {
                    index_1 ("0.01, 0.0531329");
                    index_2 ("0.0005, 0.00130547, 0.00340849");
                    values ("0.3111, 0.3122, 0.3133", \
                        "0.3211, 0.3222, 0.32349");
                }
                cell_rise ("delay_2_3") {
                    index_1 ("0.01, 0.0531329");
                    index_2 ("0.0005, 0.00130547, 0.00340849");
                    values ("0.1111, 0.1122, 0.1133", \
                        "0.1211, 0.1222, 0.1235");
                }
                fall_transition ("delay_2_3") {
                    index_1 ("0.01, 0.0531329");
                    index_2 ("0.0005, 0.00130547, 0.00340849");
                    values ("0.9111, 0.9122, 0.9133", \
                        "0.9211, 0.9222, 0.9233");
                }
                rise_transition ("delay_2_3") {
                    index_1 ("0.01, 0.0531329");
                    index_2 ("0.0005, 0.00130547, 0.00340849");
                    values ("0.9411, 0.9422, 0.9433", \
                        "0.9511, 0.9522, 0.9533");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("delay_2_3") {
                    index_1 ("0.01, 0.0531329");
                    index_2 ("0.0005, 0.00130547, 0.00340849");
                    values ("0.4111, 0.4122, 0.4133", \
                        "0.4211, 0.4222, 0.4233");
                }
                cell_rise ("delay_2_3") {
                    index_1 ("0.01, 0.0531329");
                    index_2 ("0.0005, 0.00130547, 0.00340849");
                    values ("0.2111, 0.2122, 0.2133", \
                        "0.2211, 0.2222, 0.2225");
                }
                fall_transition ("delay_2_3") {
                    index_1 ("0.01, 0.0531329");
                    index_2 ("0.0005, 0.00130547, 0.00340849");
                    values ("0.9611, 0.9622, 0.9633", \
                        "0.9711, 0.9722, 0.9733");
                }
                rise_transition ("delay_2_3") {
                    index_1 ("0.01, 0.0531329");
                    index_2 ("0.0005, 0.00130547, 0.00340849");
                    values ("0.9811, 0.9822, 0.9833", \
                        "0.9911, 0.9922, 0.9933");
                }
            }
        }
    }
}
