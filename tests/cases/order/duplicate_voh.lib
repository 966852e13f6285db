/* Library of one inverter, whose output_voltage group gives voh twice, for the pin-order tests */
library ("order_tt") {
    voltage_unit : "1V";
    default_operating_conditions : "tt_025C_1v80";
    input_voltage ("inv_test__A") {
        vil : 0.600000;
        vih : 1.000000;
        vimin : 0;
        vimax : 1.8;
    }
    output_voltage ("inv_test__Y") {
        vol : 0.002000;
        voh : 1.798000;
        voh : 1.790000;
        vomin : 0;
        vomax : 1.8;
    }
    cell ("inv_test") {
        pin ("A") {
            direction : "input";
            input_voltage : "inv_test__A";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            output_voltage : "inv_test__Y";
        }
    }
}
