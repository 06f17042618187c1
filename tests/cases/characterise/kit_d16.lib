/* written by no tool, a test case of the characteriser's kit grids: the kit's tt file in form, inv_16 and clkbuf_16 on 3 by 3 grids of the kit's points, the transition tables print the grid to fewer digits than the delay tables, as the kit does in places; run: made-up figures, no simulation */
library ("kit_d16_tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    cell ("sky130_fd_sc_hd__inv_16") {
        pin ("A") {
            capacitance : 0.0449;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0289985600, 1.6818330000");
                    values("0.004, 0.015, 0.450", \
                        "0.030, 0.045, 0.500", \
                        "0.180, 0.230, 0.750");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0289985600, 1.6818330000");
                    values("0.005, 0.020, 0.600", \
                        "0.030, 0.050, 0.640", \
                        "0.200, 0.260, 0.900");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    index_2("0.0005000000, 0.0289986000, 1.6818300000");
                    values("0.008, 0.040, 1.540", \
                        "0.030, 0.060, 1.550", \
                        "0.200, 0.240, 1.620");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    index_2("0.0005000000, 0.0289986000, 1.6818300000");
                    values("0.010, 0.050, 1.850", \
                        "0.040, 0.070, 1.860", \
                        "0.250, 0.300, 1.950");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__clkbuf_16") {
        pin ("A") {
            capacitance : 0.0024;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0276738800, 1.5316870000");
                    values("0.070, 0.090, 0.520", \
                        "0.100, 0.120, 0.550", \
                        "0.300, 0.320, 0.740");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224745000, 1.5000000000");
                    index_2("0.0005000000, 0.0276738800, 1.5316870000");
                    values("0.060, 0.080, 0.550", \
                        "0.090, 0.110, 0.580", \
                        "0.250, 0.280, 0.760");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    index_2("0.0005000000, 0.0276739000, 1.5316900000");
                    values("0.010, 0.040, 1.350", \
                        "0.011, 0.041, 1.350", \
                        "0.018, 0.046, 1.360");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    index_2("0.0005000000, 0.0276739000, 1.5316900000");
                    values("0.012, 0.045, 1.300", \
                        "0.013, 0.046, 1.300", \
                        "0.020, 0.050, 1.310");
                }
            }
        }
    }
}
