/* Written by tests/cases/clock_balance/make_cases.py: made-up 7 by 7 tables for the tests of tools/clock_balance.py; do not edit. */
library ("faults_tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("different_index") {
        area : 30.03;
        pin ("A") {
            capacitance : 0.007;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0019055, 0.0072617, 0.0276739, 0.1054640, 0.4019170, 1.5316900");
                    values("0.0252500, 0.0267650, 0.0323200, 0.0515100, 0.1242300, 0.4120800, 1.5150000", \
                        "0.0255763, 0.0271108, 0.0327376, 0.0521756, 0.1258352, 0.4174046, 1.5345759", \
                        "0.0263283, 0.0279080, 0.0337003, 0.0537098, 0.1295353, 0.4296782, 1.5796994", \
                        "0.0250000, 0.0265000, 0.0320000, 0.0510000, 0.1230000, 0.4080000, 1.5000000", \
                        "0.0320578, 0.0339812, 0.0410340, 0.0653979, 0.1577243, 0.5231829, 1.9234665", \
                        "0.0412686, 0.0437447, 0.0528238, 0.0841879, 0.2030414, 0.6735031, 2.4761145", \
                        "0.0625000, 0.0662500, 0.0800000, 0.1275000, 0.3075000, 1.0200000, 3.7500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0019055, 0.0072617, 0.0276739, 0.1054640, 0.4019170, 1.6000000");
                    values("0.0123725, 0.0131300, 0.0157560, 0.0252500, 0.0611050, 0.2020000, 0.7423500", \
                        "0.0125324, 0.0132997, 0.0159596, 0.0255763, 0.0618946, 0.2046101, 0.7519422", \
                        "0.0129009, 0.0136907, 0.0164289, 0.0263283, 0.0637145, 0.2106266, 0.7740527", \
                        "0.0245000, 0.0260000, 0.0312000, 0.0500000, 0.1210000, 0.4000000, 1.4700000", \
                        "0.0157083, 0.0166700, 0.0200041, 0.0320578, 0.0775798, 0.2564622, 0.9424986", \
                        "0.0202216, 0.0214597, 0.0257516, 0.0412686, 0.0998700, 0.3301486, 1.2132961", \
                        "0.0306250, 0.0325000, 0.0390000, 0.0625000, 0.1512500, 0.5000000, 1.8375000");
                }
                timing_type : "combinational";
            }
        }
    }
    cell ("no_fall") {
        area : 30.03;
        pin ("A") {
            capacitance : 0.007;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0019055, 0.0072617, 0.0276739, 0.1054640, 0.4019170, 1.5316900");
                    values("0.0252500, 0.0267650, 0.0323200, 0.0515100, 0.1242300, 0.4120800, 1.5150000", \
                        "0.0255763, 0.0271108, 0.0327376, 0.0521756, 0.1258352, 0.4174046, 1.5345759", \
                        "0.0263283, 0.0279080, 0.0337003, 0.0537098, 0.1295353, 0.4296782, 1.5796994", \
                        "0.0250000, 0.0265000, 0.0320000, 0.0510000, 0.1230000, 0.4080000, 1.5000000", \
                        "0.0320578, 0.0339812, 0.0410340, 0.0653979, 0.1577243, 0.5231829, 1.9234665", \
                        "0.0412686, 0.0437447, 0.0528238, 0.0841879, 0.2030414, 0.6735031, 2.4761145", \
                        "0.0625000, 0.0662500, 0.0800000, 0.1275000, 0.3075000, 1.0200000, 3.7500000");
                }
                timing_type : "combinational";
            }
        }
    }
    cell ("two_arcs") {
        area : 30.03;
        pin ("A") {
            capacitance : 0.007;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0019055, 0.0072617, 0.0276739, 0.1054640, 0.4019170, 1.5316900");
                    values("0.0252500, 0.0267650, 0.0323200, 0.0515100, 0.1242300, 0.4120800, 1.5150000", \
                        "0.0255763, 0.0271108, 0.0327376, 0.0521756, 0.1258352, 0.4174046, 1.5345759", \
                        "0.0263283, 0.0279080, 0.0337003, 0.0537098, 0.1295353, 0.4296782, 1.5796994", \
                        "0.0250000, 0.0265000, 0.0320000, 0.0510000, 0.1230000, 0.4080000, 1.5000000", \
                        "0.0320578, 0.0339812, 0.0410340, 0.0653979, 0.1577243, 0.5231829, 1.9234665", \
                        "0.0412686, 0.0437447, 0.0528238, 0.0841879, 0.2030414, 0.6735031, 2.4761145", \
                        "0.0625000, 0.0662500, 0.0800000, 0.1275000, 0.3075000, 1.0200000, 3.7500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0019055, 0.0072617, 0.0276739, 0.1054640, 0.4019170, 1.5316900");
                    values("0.0123725, 0.0131300, 0.0157560, 0.0252500, 0.0611050, 0.2020000, 0.7423500", \
                        "0.0125324, 0.0132997, 0.0159596, 0.0255763, 0.0618946, 0.2046101, 0.7519422", \
                        "0.0129009, 0.0136907, 0.0164289, 0.0263283, 0.0637145, 0.2106266, 0.7740527", \
                        "0.0245000, 0.0260000, 0.0312000, 0.0500000, 0.1210000, 0.4000000, 1.4700000", \
                        "0.0157083, 0.0166700, 0.0200041, 0.0320578, 0.0775798, 0.2564622, 0.9424986", \
                        "0.0202216, 0.0214597, 0.0257516, 0.0412686, 0.0998700, 0.3301486, 1.2132961", \
                        "0.0306250, 0.0325000, 0.0390000, 0.0625000, 0.1512500, 0.5000000, 1.8375000");
                }
                timing_type : "combinational";
            }
            timing () {
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0019055, 0.0072617, 0.0276739, 0.1054640, 0.4019170, 1.5316900");
                    values("0.0252500, 0.0267650, 0.0323200, 0.0515100, 0.1242300, 0.4120800, 1.5150000", \
                        "0.0255763, 0.0271108, 0.0327376, 0.0521756, 0.1258352, 0.4174046, 1.5345759", \
                        "0.0263283, 0.0279080, 0.0337003, 0.0537098, 0.1295353, 0.4296782, 1.5796994", \
                        "0.0250000, 0.0265000, 0.0320000, 0.0510000, 0.1230000, 0.4080000, 1.5000000", \
                        "0.0320578, 0.0339812, 0.0410340, 0.0653979, 0.1577243, 0.5231829, 1.9234665", \
                        "0.0412686, 0.0437447, 0.0528238, 0.0841879, 0.2030414, 0.6735031, 2.4761145", \
                        "0.0625000, 0.0662500, 0.0800000, 0.1275000, 0.3075000, 1.0200000, 3.7500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0019055, 0.0072617, 0.0276739, 0.1054640, 0.4019170, 1.5316900");
                    values("0.0123725, 0.0131300, 0.0157560, 0.0252500, 0.0611050, 0.2020000, 0.7423500", \
                        "0.0125324, 0.0132997, 0.0159596, 0.0255763, 0.0618946, 0.2046101, 0.7519422", \
                        "0.0129009, 0.0136907, 0.0164289, 0.0263283, 0.0637145, 0.2106266, 0.7740527", \
                        "0.0245000, 0.0260000, 0.0312000, 0.0500000, 0.1210000, 0.4000000, 1.4700000", \
                        "0.0157083, 0.0166700, 0.0200041, 0.0320578, 0.0775798, 0.2564622, 0.9424986", \
                        "0.0202216, 0.0214597, 0.0257516, 0.0412686, 0.0998700, 0.3301486, 1.2132961", \
                        "0.0306250, 0.0325000, 0.0390000, 0.0625000, 0.1512500, 0.5000000, 1.8375000");
                }
                timing_type : "combinational";
            }
        }
    }
    cell ("five_transitions") {
        area : 30.03;
        pin ("A") {
            capacitance : 0.007;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430");
                    index_2("0.0005000, 0.0019055, 0.0072617, 0.0276739, 0.1054640, 0.4019170, 1.5316900");
                    values("0.0255763, 0.0271108, 0.0327376, 0.0521756, 0.1258352, 0.4174046, 1.5345759", \
                        "0.0263283, 0.0279080, 0.0337003, 0.0537098, 0.1295353, 0.4296782, 1.5796994", \
                        "0.0250000, 0.0265000, 0.0320000, 0.0510000, 0.1230000, 0.4080000, 1.5000000", \
                        "0.0320578, 0.0339812, 0.0410340, 0.0653979, 0.1577243, 0.5231829, 1.9234665", \
                        "0.0412686, 0.0437447, 0.0528238, 0.0841879, 0.2030414, 0.6735031, 2.4761145");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430");
                    index_2("0.0005000, 0.0019055, 0.0072617, 0.0276739, 0.1054640, 0.4019170, 1.5316900");
                    values("0.0125324, 0.0132997, 0.0159596, 0.0255763, 0.0618946, 0.2046101, 0.7519422", \
                        "0.0129009, 0.0136907, 0.0164289, 0.0263283, 0.0637145, 0.2106266, 0.7740527", \
                        "0.0245000, 0.0260000, 0.0312000, 0.0500000, 0.1210000, 0.4000000, 1.4700000", \
                        "0.0157083, 0.0166700, 0.0200041, 0.0320578, 0.0775798, 0.2564622, 0.9424986", \
                        "0.0202216, 0.0214597, 0.0257516, 0.0412686, 0.0998700, 0.3301486, 1.2132961");
                }
                timing_type : "combinational";
            }
        }
    }
    cell ("not_a_number") {
        area : 30.03;
        pin ("A") {
            capacitance : 0.007;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0019055, 0.0072617, 0.0276739, 0.1054640, 0.4019170, 1.5316900");
                    values("0.0252500, 0.0267650, 0.0323200, 0.0515100, 0.1242300, 0.4120800, 1.5150000", \
                        "0.0255763, 0.0271108, 0.0327376, 0.0521756, 0.1258352, 0.4174046, 1.5345759", \
                        "0.0263283, 0.0279080, 0.0337003, 0.0537098, 0.1295353, 0.4296782, 1.5796994", \
                        "0.0250000, 0.0265000, 0.0320000, 0.05l0000, 0.1230000, 0.4080000, 1.5000000", \
                        "0.0320578, 0.0339812, 0.0410340, 0.0653979, 0.1577243, 0.5231829, 1.9234665", \
                        "0.0412686, 0.0437447, 0.0528238, 0.0841879, 0.2030414, 0.6735031, 2.4761145", \
                        "0.0625000, 0.0662500, 0.0800000, 0.1275000, 0.3075000, 1.0200000, 3.7500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0019055, 0.0072617, 0.0276739, 0.1054640, 0.4019170, 1.5316900");
                    values("0.0123725, 0.0131300, 0.0157560, 0.0252500, 0.0611050, 0.2020000, 0.7423500", \
                        "0.0125324, 0.0132997, 0.0159596, 0.0255763, 0.0618946, 0.2046101, 0.7519422", \
                        "0.0129009, 0.0136907, 0.0164289, 0.0263283, 0.0637145, 0.2106266, 0.7740527", \
                        "0.0245000, 0.0260000, 0.0312000, 0.0500000, 0.1210000, 0.4000000, 1.4700000", \
                        "0.0157083, 0.0166700, 0.0200041, 0.0320578, 0.0775798, 0.2564622, 0.9424986", \
                        "0.0202216, 0.0214597, 0.0257516, 0.0412686, 0.0998700, 0.3301486, 1.2132961", \
                        "0.0306250, 0.0325000, 0.0390000, 0.0625000, 0.1512500, 0.5000000, 1.8375000");
                }
                timing_type : "combinational";
            }
        }
    }
    cell ("zero_fall") {
        area : 30.03;
        pin ("A") {
            capacitance : 0.007;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0019055, 0.0072617, 0.0276739, 0.1054640, 0.4019170, 1.5316900");
                    values("0.0252500, 0.0267650, 0.0323200, 0.0515100, 0.1242300, 0.4120800, 1.5150000", \
                        "0.0255763, 0.0271108, 0.0327376, 0.0521756, 0.1258352, 0.4174046, 1.5345759", \
                        "0.0263283, 0.0279080, 0.0337003, 0.0537098, 0.1295353, 0.4296782, 1.5796994", \
                        "0.0250000, 0.0265000, 0.0320000, 0.0510000, 0.1230000, 0.4080000, 1.5000000", \
                        "0.0320578, 0.0339812, 0.0410340, 0.0653979, 0.1577243, 0.5231829, 1.9234665", \
                        "0.0412686, 0.0437447, 0.0528238, 0.0841879, 0.2030414, 0.6735031, 2.4761145", \
                        "0.0625000, 0.0662500, 0.0800000, 0.1275000, 0.3075000, 1.0200000, 3.7500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0019055, 0.0072617, 0.0276739, 0.1054640, 0.4019170, 1.5316900");
                    values("0.0123725, 0.0131300, 0.0000000, 0.0252500, 0.0611050, 0.2020000, 0.7423500", \
                        "0.0125324, 0.0132997, 0.0000000, 0.0255763, 0.0618946, 0.2046101, 0.7519422", \
                        "0.0129009, 0.0136907, 0.0000000, 0.0263283, 0.0637145, 0.2106266, 0.7740527", \
                        "0.0245000, 0.0260000, 0.0000000, 0.0500000, 0.1210000, 0.4000000, 1.4700000", \
                        "0.0157083, 0.0166700, 0.0000000, 0.0320578, 0.0775798, 0.2564622, 0.9424986", \
                        "0.0202216, 0.0214597, 0.0000000, 0.0412686, 0.0998700, 0.3301486, 1.2132961", \
                        "0.0306250, 0.0325000, 0.0000000, 0.0625000, 0.1512500, 0.5000000, 1.8375000");
                }
                timing_type : "combinational";
            }
        }
    }
}
