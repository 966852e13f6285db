/* Library of one made-up cell with each quantity that unit conversion rewrites */
library ("unit_scale") {
    define (unit_flag, library, string);
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    revision : 1.0;
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0015;
    default_input_pin_cap : 0.0025;
    default_output_pin_cap : 0.0035;
    default_max_capacitance : 0.45;
    default_max_transition : 1.5000000000;
    default_leakage_power_density : 0.0;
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
        capacitance : 1.42e-05;
        resistance : 0.0745;
        slope : 8.3631;
        fanout_length (1, 23.2746);
    }
    voltage_map ("VPWR", 1.8);
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("constraint_2x2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("waveform_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("output_load_2") {
        variable_1 : "time";
        variable_2 : "related_out_total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    power_lut_template ("power_2") {
        variable_1 : "input_transition_time";
        index_1 ("1, 2");
    }
    power_lut_template ("power_2x2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("waveform_2x2") {
        index_1 ("0.0100000000, 1.5000000000");
        index_2 ("0.0000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values ("0.0000000000, 0.0166666670", \
                "0.0000000000, 2.5000000000");
    }
    input_voltage ("CELL__A") {
        vil : 0.70;
        vih : 1.10;
        vimin : 0;
        vimax : 1.8;
    }
    cell ("DFF") {
        area : 12.5;
        cell_leakage_power : 0.0021;
        leakage_power () {
            value : 0.0017;
            when : "D";
        }
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0018;
            min_pulse_width_high : 0.25;
            min_pulse_width_low : 0.30;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0017;
            rise_capacitance : 0.0016;
            fall_capacitance : 0.0018;
            rise_capacitance_range (0.0015, 0.0017);
            fall_capacitance_range (0.0017, 0.0019);
            max_transition : 1.5;
            input_voltage : "CELL__A";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.02, 0.6");
                    values ("0.125, 0.25", \
                            "-0.0625, 5.");
                }
                fall_constraint ("scalar") {
                    values ("0.075");
                }
            }
            internal_power () {
                rise_power ("power_2") {
                    index_1 ("0.01, 1.5");
                    values ("0.0030, 0.0045");
                }
                fall_power ("scalar") {
                    values ("2.5e-3");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.3;
            min_capacitance : 0.0005;
            min_transition : 0.005;
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.3");
                    values ("0.2, 0.75", \
                            "0.35, 1.25");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.3");
                    values ("0.18, 0.7", \
                            "0.33, 1.2");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.3");
                    values ("0.02, 1.1e+00", \
                            "0.04, 1.15");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.3");
                    values ("0.015, 0.9", \
                            "0.035, 0.95");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.3");
                    values ("0.0040, 0.0050", \
                            "0.0060, 0.0070");
                }
                fall_power ("power_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.3");
                    values ("0.0041, 0.0051", \
                            "0.0061, 0.0071");
                }
            }
        }
    }
}
