/* Library whose time unit is the kilosecond */
library ("grid_ks") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ks";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    default_operating_conditions : "grid_tt";
    operating_conditions ("grid_tt") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    lu_table_template ("delay_3x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2");
    }
    /* Inverter whose tables share one grid, with a power table on another grid */
    cell ("grid_inv") {
        /* A closing brace } in a comment or a string does not end the cell */
        cell_footprint : "grid_inv }";
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            internal_power () {
                related_pin : "A";
                rise_power ("power_3x2") {
                    index_1 ("0.0100000000, 0.0200000000, 0.4000000000");
                    index_2 ("0.0005000000, 0.0080000000");
                    values ("0.001, 0.002", "0.003, 0.004", "0.005, 0.006");
                }
            }
            timing () {
                cell_rise ("delay_3x2") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000");
                    index_2 ("0.0005000000, 0.0040000000");
                    values ("0.021, 0.045", "0.030, 0.056", "0.052, 0.081");
                }
                cell_fall ("delay_3x2") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000");
                    index_2 ("0.0005000000, 0.0040000000");
                    values ("0.021, 0.045", "0.030, 0.056", "0.052, 0.081");
                }
                rise_transition ("delay_3x2") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000");
                    index_2 ("0.0005000000, 0.0040000000");
                    values ("0.021, 0.045", "0.030, 0.056", "0.052, 0.081");
                }
                fall_transition ("delay_3x2") {
                    index_1 ("0.0100000000, 0.0500000000, 0.2000000000");
                    index_2 ("0.0005000000, 0.0040000000");
                    values ("0.021, 0.045", "0.030, 0.056", "0.052, 0.081");
                }
                related_pin : "A";
                timing_type : "combinational";
            }
        }
    }
}
