/* Tables of one made-up cell, for the table lookup tests */
library ("unit_tables") {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("delay_3x4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3, 4");
    }
    power_lut_template ("power_4") {
        variable_1 : "input_transition_time";
        index_1 ("1, 2, 3, 4");
    }
    cell ("TABLES") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x4") {
                    index_1 ("0.1, 0.2, 0.4");
                    index_2 ("0.01, 0.02, 0.04, 0.08");
                    values ("1.0, 2.0, 4.0, 8.0", \
                            "3.0, 5.0, 9.0, 17.5", \
                            "6.0, 9.5, 16.0, 30.0");
                }
                cell_fall ("delay_3x4") {
                    values ("11, 12, 13, 14", \
                            "21, 22, 23, 24", \
                            "31, 32, 33, 35");
                }
                rise_transition ("delay_3x4") {
                    index_1 ("0.2");
                    index_2 ("0.005, 0.02, 0.04, 0.08");
                    values ("0.1, 0.2, 0.4, 0.6");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_4") {
                    index_1 ("0.1, 0.2, 0.4, 0.8");
                    values ("0.5, 0.7, 1.3, 2.0");
                }
                fall_power ("scalar") {
                    values ("0.25");
                }
            }
        }
    }
}
