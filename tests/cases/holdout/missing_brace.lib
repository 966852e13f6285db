/* Library whose pin A lacks its closing brace, for the holdout tests */
library ("holdout_tt") {
    voltage_unit : "1V";
    default_operating_conditions : "tt_025C_1v80";
    input_voltage ("inv_svt_r2__A") {
        vil : 0.600144;
        vih : 0.999856;
        vimin : 0;
        vimax : 1.8;
    }
    output_voltage ("inv_svt_r2__Y") {
        vol : 0.000002;
        voh : 1.799998;
        vomin : 0;
        vomax : 1.8;
    }
    cell ("inv_svt_r2") {
        pin ("A") {
            direction : "input";
            input_voltage : "inv_svt_r2__A";
        pin ("Y") {
            direction : "output";
            function : "!A";
            output_voltage : "inv_svt_r2__Y";
        }
    }
}
