/* NULL leakage case: the leakage_power groups of the gates, copied from the tt_025C_1v80 Liberty, and nothing else */

library ("dc_null_leakage") {
    leakage_power_unit : "1nW";

    cell ("otter_ncl__th22_1") {
        leakage_power () {
            value : 2.035841e-05;
            when : "!A&!B";
        }
        leakage_power () {
            value : 2.948802e-05;
            when : "!A&B&!IQ";
        }
        leakage_power () {
            value : 0.0001044178;
            when : "!A&B&IQ";
        }
        leakage_power () {
            value : 2.900813e-05;
            when : "A&!B&!IQ";
        }
        leakage_power () {
            value : 0.0001067516;
            when : "A&!B&IQ";
        }
        leakage_power () {
            value : 8.509148e-05;
            when : "A&B";
        }
    }

    cell ("otter_ncl__th23_1") {
        leakage_power () {
            value : 2.202523e-05;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 3.519862e-05;
            when : "!A&!B&C&!IQ";
        }
        leakage_power () {
            value : 0.0001068322;
            when : "!A&!B&C&IQ";
        }
        leakage_power () {
            value : 3.677711e-05;
            when : "!A&B&!C&!IQ";
        }
        leakage_power () {
            value : 0.0001036018;
            when : "!A&B&!C&IQ";
        }
        leakage_power () {
            value : 8.227186e-05;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 3.68576e-05;
            when : "A&!B&!C&!IQ";
        }
        leakage_power () {
            value : 0.000103037;
            when : "A&!B&!C&IQ";
        }
        leakage_power () {
            value : 8.179298e-05;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 8.383971e-05;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 7.972603e-05;
            when : "A&B&C";
        }
    }

    cell ("otter_ncl__th34w2_1") {
        leakage_power () {
            value : 2.280935e-05;
            when : "!A&!B&!C&!D";
        }
        leakage_power () {
            value : 3.188436e-05;
            when : "!A&!B&!C&D&!IQ";
        }
        leakage_power () {
            value : 0.0001029866;
            when : "!A&!B&!C&D&IQ";
        }
        leakage_power () {
            value : 3.282592e-05;
            when : "!A&!B&C&!D&!IQ";
        }
        leakage_power () {
            value : 0.0001017153;
            when : "!A&!B&C&!D&IQ";
        }
        leakage_power () {
            value : 3.65581e-05;
            when : "!A&!B&C&D&!IQ";
        }
        leakage_power () {
            value : 9.28958e-05;
            when : "!A&!B&C&D&IQ";
        }
        leakage_power () {
            value : 3.296077e-05;
            when : "!A&B&!C&!D&!IQ";
        }
        leakage_power () {
            value : 0.0001041116;
            when : "!A&B&!C&!D&IQ";
        }
        leakage_power () {
            value : 3.567843e-05;
            when : "!A&B&!C&D&!IQ";
        }
        leakage_power () {
            value : 9.268896e-05;
            when : "!A&B&!C&D&IQ";
        }
        leakage_power () {
            value : 4.781478e-05;
            when : "!A&B&C&!D&!IQ";
        }
        leakage_power () {
            value : 9.196821e-05;
            when : "!A&B&C&!D&IQ";
        }
        leakage_power () {
            value : 8.485133e-05;
            when : "!A&B&C&D";
        }
        leakage_power () {
            value : 4.108124e-05;
            when : "A&!B&!C&!D&!IQ";
        }
        leakage_power () {
            value : 0.0001048842;
            when : "A&!B&!C&!D&IQ";
        }
        leakage_power () {
            value : 8.382948e-05;
            when : "A&!B&!C&D";
        }
        leakage_power () {
            value : 8.319511e-05;
            when : "A&!B&C&!D";
        }
        leakage_power () {
            value : 8.093145e-05;
            when : "A&!B&C&D";
        }
        leakage_power () {
            value : 8.312687e-05;
            when : "A&B&!C&!D";
        }
        leakage_power () {
            value : 8.043275e-05;
            when : "A&B&!C&D";
        }
        leakage_power () {
            value : 7.949097e-05;
            when : "A&B&C&!D";
        }
        leakage_power () {
            value : 7.922525e-05;
            when : "A&B&C&D";
        }
    }
}
