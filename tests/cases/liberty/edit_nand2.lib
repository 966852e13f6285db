/* Library of one made-up two-input cell, for the Liberty edit tests */
library ("unit_edit") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    nom_voltage : 1.8;
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("NAND2") {
        area : 2.5;
        cell_footprint : "nand2";
        leakage_power () {
            value : 0.004;
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.011, 0.022", \
                            "0.033, 0.044");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.012, 0.023", \
                            "0.034, 0.045");
                }
            }
        }
    }
}
