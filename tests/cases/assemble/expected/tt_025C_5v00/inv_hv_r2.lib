library ("unfurl_hv__tt_025C_5v00") {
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
    default_max_transition : 1.5000000000 ;
    nom_process : 1.0000000000 ;
    nom_voltage : 5 ;
    nom_temperature : 25 ;
    default_operating_conditions : "tt_025C_5v00" ;
    operating_conditions ("tt_025C_5v00") {
        voltage : 5 ;
        process : 1.0000000000 ;
        temperature : 25 ;
        tree_type : "balanced_tree" ;
    }
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 5);
    voltage_map ("VPWR", 5);
    input_voltage ("inv_hv_r2__A") {
        vil : 1.982615 ;
        vih : 2.620841 ;
        vimin : 0 ;
        vimax : 5 ;
    }
    output_voltage ("inv_hv_r2__Y") {
        vol : 0.000027 ;
        voh : 4.999968 ;
        vomin : 0 ;
        vomax : 5 ;
    }
    cell ("inv_hv_r2") {
        area : 9.8901 ;
        pg_pin ("VGND") {
            pg_type : "primary_ground" ;
            related_bias_pin : "VNB" ;
            voltage_name : "VGND" ;
        }
        pg_pin ("VNB") {
            pg_type : "pwell" ;
            physical_connection : "device_layer" ;
            voltage_name : "VNB" ;
        }
        pg_pin ("VPB") {
            pg_type : "nwell" ;
            physical_connection : "device_layer" ;
            voltage_name : "VPB" ;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power" ;
            related_bias_pin : "VPB" ;
            voltage_name : "VPWR" ;
        }
        pin ("A") {
            direction : "input" ;
            input_voltage : "inv_hv_r2__A" ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "!A" ;
            output_voltage : "inv_hv_r2__Y" ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
        }
    }
}
