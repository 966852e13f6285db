/* Made-up cell for the kit_grid tests, in ps and fF */
library ("grid_ps") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "ff");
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
    /* The grid of grid_inv in cells.lib, in ps and fF */
    cell ("grid_inv") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                cell_rise ("delay_3x2") {
                    index_1 ("10.000000, 50.000000, 200.000000");
                    index_2 ("0.5000000, 4.0000000");
                    values ("0.021, 0.045", "0.030, 0.056", "0.052, 0.081");
                }
                cell_fall ("delay_3x2") {
                    index_1 ("10.000000, 50.000000, 200.000000");
                    index_2 ("0.5000000, 4.0000000");
                    values ("0.021, 0.045", "0.030, 0.056", "0.052, 0.081");
                }
                rise_transition ("delay_3x2") {
                    index_1 ("10.000000, 50.000000, 200.000000");
                    index_2 ("0.5000000, 4.0000000");
                    values ("0.021, 0.045", "0.030, 0.056", "0.052, 0.081");
                }
                fall_transition ("delay_3x2") {
                    index_1 ("10.000000, 50.000000, 200.000000");
                    index_2 ("0.5000000, 4.0000000");
                    values ("0.021, 0.045", "0.030, 0.056", "0.052, 0.081");
                }
                related_pin : "A";
                timing_type : "combinational";
            }
        }
    }
}
