/* deliberate test case: a small Liberty in the form of the kit's tt file, with made-up tables */
library ("small_tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    cell ("test_inv_1") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0023;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.01, 0.02, 0.10", \
                        "0.02, 0.03, 0.11", \
                        "0.05, 0.06, 0.14");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0200000000, 0.2000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0500000000");
                    values("0.02, 0.04, 0.20", \
                        "0.04, 0.06, 0.22", \
                        "0.09, 0.11, 0.27");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0200000000, 0.2000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0500000000");
                    values("0.01, 0.03, 0.20", \
                        "0.02, 0.04, 0.21", \
                        "0.08, 0.10, 0.30");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.0200000000, 0.2000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0500000000");
                    values("0.02, 0.05, 0.40", \
                        "0.03, 0.06, 0.42", \
                        "0.10, 0.13, 0.50");
                }
            }
        }
    }
    cell ("test_inv_even") {
        pin ("Y") {
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.0200000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000");
                    values("0.02, 0.04", \
                        "0.04, 0.06");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0200000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000");
                    values("0.01, 0.03", \
                        "0.02, 0.04");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.0200000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000");
                    values("0.02, 0.05", \
                        "0.03, 0.06");
                }
            }
        }
    }
}
