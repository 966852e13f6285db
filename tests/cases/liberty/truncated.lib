/* Library of one made-up cell, for the Liberty toolkit tests */
library ("unit_tt") {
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
    default_wire_load_mode : top;
    operating_conditions ("unit_tt") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0.0);
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    input_voltage ("CELL__A") {
        vil : 0.70;
        vih : 1.10;
        vimin : 0;
        vimax : 1.8;
    }
    output_voltage ("CELL__Y") {
        vol : 0.01;
        voh : 1.79;
        vomin : 0;
        vomax : 1.8;
    }
    cell ("CELL") {
        area : 1.25;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            input_voltage : "CELL__A";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            output_voltage : "CELL__Y";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
