/* Two-input cell whose four tables end their slew index at 1.5, for the slew limit tests */
library ("slew_limits") {
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    capacitive_load_unit (1, "pf");
    default_max_transition : 1.5 ;
    lu_table_template ("delay_3_2") {
        variable_1 : "input_net_transition" ;
        variable_2 : "total_output_net_capacitance" ;
        index_1 ("0.01, 0.2, 1.5");
        index_2 ("0.001, 0.01");
    }
    lu_table_template ("load_then_slew") {
        variable_1 : "total_output_net_capacitance" ;
        variable_2 : "input_net_transition" ;
        index_1 ("0.001, 0.01");
        index_2 ("0.01, 0.2, 1.5");
    }
    lu_table_template ("load_only") {
        variable_1 : "total_output_net_capacitance" ;
        index_1 ("0.001, 0.01");
    }
    cell ("nand2") {
        pin ("A") {
            direction : "input" ;
        }
        pin ("B") {
            direction : "input" ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "!(A&B)" ;
            timing () {
                related_pin : "A" ;
                cell_rise ("delay_3_2") {
                    index_1 ("0.01, 0.2, 1.5");
                    index_2 ("0.001, 0.01");
                    values ("0.01, 0.02", "0.03, 0.04", "0.05, 0.06");
                }
                cell_fall ("delay_3_2") {
                    index_1 ("0.01, 0.2, 1.5");
                    index_2 ("0.001, 0.01");
                    values ("0.01, 0.02", "0.03, 0.04", "0.05, 0.06");
                }
            }
            timing () {
                related_pin : "B" ;
                cell_rise ("delay_3_2") {
                    values ("0.01, 0.02", "0.03, 0.04", "0.05, 0.06");
                }
                cell_fall ("load_then_slew") {
                    values ("0.01, 0.03, 0.05", "0.02, 0.04, 0.06");
                }
            }
        }
    }
}
