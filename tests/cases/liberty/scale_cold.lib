/* Made-up slow library at -40 C with other grids, the second of the derating pair */
library ("unit_ss_n40C_1v60") {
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
    nom_temperature : -40.0;
    default_operating_conditions : "ss_n40C_1v60";
    operating_conditions ("ss_n40C_1v60") {
        voltage : 1.6;
        process : 1.0;
        temperature : -40.0;
        tree_type : "balanced_tree";
    }
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.19, 1.0");
        index_2 ("0.001, 0.019, 0.2");
    }
    power_lut_template ("power_3") {
        variable_1 : "input_transition_time";
        index_1 ("1, 2, 3");
    }
    input_voltage ("GENERAL") {
        vil : 0.4;
        vih : 1.2;
        vimin : -0.3;
        vimax : 1.9;
    }
    cell ("INV") {
        area : 1.25;
        cell_leakage_power : 0.4;
        leakage_power () {
            value : 0.5;
            when : "A";
        }
        leakage_power () {
            value : 0.3;
            when : "!A";
        }
        pin ("A") {
            direction : "input";
            input_voltage : "GENERAL";
            capacitance : 0.0018;
            rise_capacitance : 0.0019;
            fall_capacitance : 0.0017;
            max_transition : 1.5;
            internal_power () {
                rise_power ("power_3") {
                    index_1 ("0.01, 0.19, 1.0");
                    values ("0.0008, 0.0018, 0.0030");
                }
                fall_power ("scalar") {
                    values ("0.0004");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.2;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.19, 1.0");
                    index_2 ("0.001, 0.019, 0.2");
                    values ("0.020, 0.040, 0.300", \
                            "0.030, 0.062, 0.350", \
                            "0.100, 0.140, 0.450");
                }
                cell_fall ("delay_3x3") {
                    values ("0.018, 0.034, 0.260", \
                            "0.026, 0.050, 0.300", \
                            "0.090, 0.120, 0.400");
                }
            }
        }
    }
}
