/* Library of three made-up cells, for the Liberty subset tests */
library ("unit_subset") {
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
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    default_operating_conditions : "unit_tt";
    operating_conditions ("unit_tt") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    wire_load ("Small") {
        capacitance : 1.4e-05;
        resistance : 0.07;
        slope : 8.4;
        fanout_length (1, 23.3);
    }
    default_wire_load : "Small";
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    power_lut_template ("power_2") {
        variable_1 : "input_transition_time";
        index_1 ("1, 2");
    }
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("waveform_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("waveform_2x2") {
        index_1 ("0.01, 1.5");
        index_2 ("0.0, 1.0");
        driver_waveform_name : "ramp";
        values ("0.0, 0.01", \
                "0.0, 1.5");
    }
    input_voltage ("INV__A") {
        vil : 0.70;
        vih : 1.10;
        vimin : 0;
        vimax : 1.8;
    }
    output_voltage ("INV__Y") {
        vol : 0.01;
        voh : 1.79;
        vomin : 0;
        vomax : 1.8;
    }
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0.0);
    cell ("INV") {
        area : 1.25;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            input_voltage : "INV__A";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            output_voltage : "INV__Y";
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
        }
    }
    cell ("BUF") {
        area : 2.5;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            internal_power () {
                rise_power ("power_2") {
                    index_1 ("0.01, 0.1");
                    values ("0.0011, 0.0012");
                }
                fall_power ("scalar") {
                    values ("0.0");
                }
            }
        }
        pin ("X") {
            direction : "output";
            function : "A";
        }
    }
    cell ("TIEHI") {
        area : 1.0;
        pin ("HI") {
            direction : "output";
            function : "1";
        }
    }
}
