/* Written by tests/cases/clock_balance/make_cases.py: made-up 7 by 7 tables for the tests of tools/clock_balance.py; do not edit. */
library ("balance_tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("rise_past") {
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
                    values("0.0252500, 0.0267650, 0.0323200, 0.0515100, 0.2020000, 0.4120800, 1.5150000", \
                        "0.0255763, 0.0271108, 0.0327376, 0.0521756, 0.2046101, 0.4174046, 1.5345759", \
                        "0.0263283, 0.0279080, 0.0337003, 0.0537098, 0.2106266, 0.4296782, 1.5796994", \
                        "0.0250000, 0.0265000, 0.0320000, 0.0510000, 0.2000000, 0.4080000, 1.5000000", \
                        "0.0320578, 0.0339812, 0.0410340, 0.0653979, 0.2564622, 0.5231829, 1.9234665", \
                        "0.0412686, 0.0437447, 0.0528238, 0.0841879, 0.3301486, 0.6735031, 2.4761145", \
                        "0.0625000, 0.0662500, 0.0800000, 0.1275000, 0.5000000, 1.0200000, 3.7500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0019055, 0.0072617, 0.0276739, 0.1054640, 0.4019170, 1.5316900");
                    values("0.0123725, 0.0131300, 0.0157560, 0.0252500, 0.0908899, 0.2020000, 0.7423500", \
                        "0.0125324, 0.0132997, 0.0159596, 0.0255763, 0.0920643, 0.2046101, 0.7519422", \
                        "0.0129009, 0.0136907, 0.0164289, 0.0263283, 0.0947714, 0.2106266, 0.7740527", \
                        "0.0245000, 0.0260000, 0.0312000, 0.0500000, 0.1799800, 0.4000000, 1.4700000", \
                        "0.0157083, 0.0166700, 0.0200041, 0.0320578, 0.1153952, 0.2564622, 0.9424986", \
                        "0.0202216, 0.0214597, 0.0257516, 0.0412686, 0.1485504, 0.3301486, 1.2132961", \
                        "0.0306250, 0.0325000, 0.0390000, 0.0625000, 0.2249750, 0.5000000, 1.8375000");
                }
                timing_type : "combinational";
            }
        }
    }
    cell ("rise_inside") {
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
                    values("0.0252500, 0.0267650, 0.0323200, 0.0515100, 0.2020000, 0.4120800, 1.5150000", \
                        "0.0255763, 0.0271108, 0.0327376, 0.0521756, 0.2046101, 0.4174046, 1.5345759", \
                        "0.0263283, 0.0279080, 0.0337003, 0.0537098, 0.2106266, 0.4296782, 1.5796994", \
                        "0.0250000, 0.0265000, 0.0320000, 0.0510000, 0.2000000, 0.4080000, 1.5000000", \
                        "0.0320578, 0.0339812, 0.0410340, 0.0653979, 0.2564622, 0.5231829, 1.9234665", \
                        "0.0412686, 0.0437447, 0.0528238, 0.0841879, 0.3301486, 0.6735031, 2.4761145", \
                        "0.0625000, 0.0662500, 0.0800000, 0.1275000, 0.5000000, 1.0200000, 3.7500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0019055, 0.0072617, 0.0276739, 0.1054640, 0.4019170, 1.5316900");
                    values("0.0123725, 0.0131300, 0.0157560, 0.0252500, 0.0909101, 0.2020000, 0.7423500", \
                        "0.0125324, 0.0132997, 0.0159596, 0.0255763, 0.0920848, 0.2046101, 0.7519422", \
                        "0.0129009, 0.0136907, 0.0164289, 0.0263283, 0.0947925, 0.2106266, 0.7740527", \
                        "0.0245000, 0.0260000, 0.0312000, 0.0500000, 0.1800200, 0.4000000, 1.4700000", \
                        "0.0157083, 0.0166700, 0.0200041, 0.0320578, 0.1154208, 0.2564622, 0.9424986", \
                        "0.0202216, 0.0214597, 0.0257516, 0.0412686, 0.1485834, 0.3301486, 1.2132961", \
                        "0.0306250, 0.0325000, 0.0390000, 0.0625000, 0.2250250, 0.5000000, 1.8375000");
                }
                timing_type : "combinational";
            }
        }
    }
    cell ("fall_past") {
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
                    values("0.0252500, 0.0267650, 0.0323200, 0.0515100, 0.1817798, 0.4120800, 1.5150000", \
                        "0.0255763, 0.0271108, 0.0327376, 0.0521756, 0.1841286, 0.4174046, 1.5345759", \
                        "0.0263283, 0.0279080, 0.0337003, 0.0537098, 0.1895429, 0.4296782, 1.5796994", \
                        "0.0250000, 0.0265000, 0.0320000, 0.0510000, 0.1799800, 0.4080000, 1.5000000", \
                        "0.0320578, 0.0339812, 0.0410340, 0.0653979, 0.2307903, 0.5231829, 1.9234665", \
                        "0.0412686, 0.0437447, 0.0528238, 0.0841879, 0.2971007, 0.6735031, 2.4761145", \
                        "0.0625000, 0.0662500, 0.0800000, 0.1275000, 0.4499500, 1.0200000, 3.7500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0019055, 0.0072617, 0.0276739, 0.1054640, 0.4019170, 1.5316900");
                    values("0.0123725, 0.0131300, 0.0157560, 0.0252500, 0.1010000, 0.2020000, 0.7423500", \
                        "0.0125324, 0.0132997, 0.0159596, 0.0255763, 0.1023051, 0.2046101, 0.7519422", \
                        "0.0129009, 0.0136907, 0.0164289, 0.0263283, 0.1053133, 0.2106266, 0.7740527", \
                        "0.0245000, 0.0260000, 0.0312000, 0.0500000, 0.2000000, 0.4000000, 1.4700000", \
                        "0.0157083, 0.0166700, 0.0200041, 0.0320578, 0.1282311, 0.2564622, 0.9424986", \
                        "0.0202216, 0.0214597, 0.0257516, 0.0412686, 0.1650743, 0.3301486, 1.2132961", \
                        "0.0306250, 0.0325000, 0.0390000, 0.0625000, 0.2500000, 0.5000000, 1.8375000");
                }
                timing_type : "combinational";
            }
        }
    }
    cell ("fall_inside") {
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
                    values("0.0252500, 0.0267650, 0.0323200, 0.0515100, 0.1818202, 0.4120800, 1.5150000", \
                        "0.0255763, 0.0271108, 0.0327376, 0.0521756, 0.1841696, 0.4174046, 1.5345759", \
                        "0.0263283, 0.0279080, 0.0337003, 0.0537098, 0.1895850, 0.4296782, 1.5796994", \
                        "0.0250000, 0.0265000, 0.0320000, 0.0510000, 0.1800200, 0.4080000, 1.5000000", \
                        "0.0320578, 0.0339812, 0.0410340, 0.0653979, 0.2308416, 0.5231829, 1.9234665", \
                
