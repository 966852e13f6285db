/* Made-up slow library at 100 C, the first of the derating pair */
library ("unit_ss_100C_1v60") {
    define (unit_flag, library, string);
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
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
    nom_voltage : 1.6;
    nom_temperature : 100.0;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6;
        process : 1.0;
        temperature : 100.0;
        tree_type : "balanced_tree";
    }
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.1, 1.0");
        index_2 ("0.001, 0.01, 0.3");
    }
    power_lut_template ("power_3") {
        variable_1 : "input_transition_time";
        index_1 ("1, 2, 3");
    }
    cell ("INV") {
        area : 1.25;
        cell_leakage_power : 2.0;
        leakage_power () {
            value : 3.0;
            when : "A";
        }
        leakage_power () {
            value : 1.0;
            when : "!A";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0020;
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
            max_transition : 1.5;
            internal_power () {
                rise_power ("power_3") {
                    index_1 ("0.01, 0.1, 1.0");
                    values ("0.0010, 0.0020, 0.0040");
                }
                fall_power ("scalar") {
                    values ("0.0006");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.3;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.3");
                    values ("0.030, 0.045, 0.600", \
                            "0.035, 0.050, 0.640", \
                            "0.120, 0.150, 0.800");
                }
                cell_fall ("delay_3x3") {
                    values ("0.025, 0.040, 0.500", \
                            "0.032, 0.046, 0.540", \
                            "0.110, 0.135, 0.700");
                }
            }
        }
    }
}
