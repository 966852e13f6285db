library ("hand_check_tables") {
    technology ("cmos");
    capacitive_load_unit (1.0000000000, "pf");
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    leakage_power_unit : "1nW" ;
    current_unit : "1mA" ;
    pulling_resistance_unit : "1kohm" ;
    input_threshold_pct_fall : 50.000000000 ;
    input_threshold_pct_rise : 50.000000000 ;
    output_threshold_pct_fall : 50.000000000 ;
    output_threshold_pct_rise : 50.000000000 ;
    slew_derate_from_library : 1.0000000000 ;
    slew_lower_threshold_pct_fall : 20.000000000 ;
    slew_lower_threshold_pct_rise : 20.000000000 ;
    slew_upper_threshold_pct_fall : 80.00000000 ;
    slew_upper_threshold_pct_rise : 80.00000000 ;
    nom_process : 1.0000000000 ;
    nom_voltage : 1.8000000000 ;
    nom_temperature : 25.000000000 ;
    default_operating_conditions : "tt_025C_1v80" ;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000 ;
        process : 1.0000000000 ;
        temperature : 25.000000000 ;
        tree_type : "balanced_tree" ;
    }
    lu_table_template ("unfurl_delay_3_3") {
        variable_1 : "input_net_transition" ;
        variable_2 : "total_output_net_capacitance" ;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__a21oi_2") {
        pin ("A1") {
            direction : "input" ;
        }
        pin ("B1") {
            direction : "input" ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "(!A1&!B1) | (!A2&!B1)" ;
            timing () {
                related_pin : "A1" ;
                timing_sense : "negative_unate" ;
                timing_type : "combinational" ;
                cell_rise ("unfurl_delay_3_3") {
                    index_1 ("0.01, 0.0531329, 0.122474");
                    index_2 ("0.0005, 0.00317632, 0.00800574");
                    values ("0.911, 0.912, 0.913", \
                        "0.921, 0.922, 0.923", \
                        "0.931, 0.932, 0.933");
                }
                cell_fall ("unfurl_delay_3_3") {
                    index_1 ("0.01, 0.0531329, 0.122474");
                    index_2 ("0.0005, 0.00317632, 0.00800574");
                    values ("0.811, 0.812, 0.813", \
                        "0.821, 0.822, 0.823", \
                        "0.831, 0.832, 0.833");
                }
            }
            timing () {
                related_pin : "B1" ;
                timing_sense : "negative_unate" ;
                timing_type : "combinational" ;
                cell_rise ("unfurl_delay_3_3") {
                    index_1 ("0.01, 0.0531329, 0.122474");
                    index_2 ("0.0005, 0.00317632, 0.00800574");
                    values ("0.011, 0.012, 0.013", \
                        "0.021, 0.022, 0.023", \
                        "0.031, 0.032, 0.033");
                }
                cell_fall ("unfurl_delay_3_3") {
                    index_1 ("0.01, 0.0531329, 0.122474");
                    index_2 ("0.0005, 0.00317632, 0.00800574");
                    values ("0.111, 0.112, 0.113", \
                        "0.121, 0.122, 0.123", \
                        "0.131, 0.132, 0.133");
                }
            }
        }
    }
}
