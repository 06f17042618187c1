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
                        "0.0412686, 0.0437447, 0.0528238, 0.0841879, 0.2971668, 0.6735031, 2.4761145", \
                        "0.0625000, 0.0662500, 0.0800000, 0.1275000, 0.4500500, 1.0200000, 3.7500000");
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
    cell ("worst_rise") {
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
                    values("0.0252500, 0.0267650, 0.0444400, 0.0515100, 0.1242300, 0.2248260, 1.5150000", \
                        "0.0255763, 0.0271108, 0.0450142, 0.0521756, 0.1258352, 0.2277311, 1.5345759", \
                        "0.0263283, 0.0279080, 0.0463378, 0.0537098, 0.1295353, 0.2344274, 1.5796994", \
                        "0.0250000, 0.0265000, 0.0440000, 0.0510000, 0.1230000, 0.2226000, 1.5000000", \
                        "0.0320578, 0.0339812, 0.0564217, 0.0653979, 0.1577243, 0.2854424, 1.9234665", \
                        "0.0412686, 0.0437447, 0.0726327, 0.0841879, 0.2030414, 0.3674554, 2.4761145", \
                        "0.0625000, 0.0662500, 0.1100000, 0.1275000, 0.3075000, 0.5565000, 3.7500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0019055, 0.0072617, 0.0276739, 0.1054640, 0.4019170, 1.5316900");
                    values("0.0123725, 0.0131300, 0.0252500, 0.0252500, 0.0611050, 0.0945865, 0.7423500", \
                        "0.0125324, 0.0132997, 0.0255763, 0.0255763, 0.0618946, 0.0958087, 0.7519422", \
                        "0.0129009, 0.0136907, 0.0263283, 0.0263283, 0.0637145, 0.0986259, 0.7740527", \
                        "0.0245000, 0.0260000, 0.0500000, 0.0500000, 0.1210000, 0.1873000, 1.4700000", \
                        "0.0157083, 0.0166700, 0.0320578, 0.0320578, 0.0775798, 0.1200884, 0.9424986", \
                        "0.0202216, 0.0214597, 0.0412686, 0.0412686, 0.0998700, 0.1545921, 1.2132961", \
                        "0.0306250, 0.0325000, 0.0625000, 0.0625000, 0.1512500, 0.2341250, 1.8375000");
                }
                timing_type : "combinational";
            }
        }
    }
    cell ("worst_fall") {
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
                    values("0.0252500, 0.0333300, 0.0323200, 0.0515100, 0.1242300, 0.4120800, 1.0100000", \
                        "0.0255763, 0.0337607, 0.0327376, 0.0521756, 0.1258352, 0.4174046, 1.0230506", \
                        "0.0263283, 0.0347534, 0.0337003, 0.0537098, 0.1295353, 0.4296782, 1.0531329", \
                        "0.0250000, 0.0330000, 0.0320000, 0.0510000, 0.1230000, 0.4080000, 1.0000000", \
                        "0.0320578, 0.0423163, 0.0410340, 0.0653979, 0.1577243, 0.5231829, 1.2823110", \
                        "0.0412686, 0.0544745, 0.0528238, 0.0841879, 0.2030414, 0.6735031, 1.6507430", \
                        "0.0625000, 0.0825000, 0.0800000, 0.1275000, 0.3075000, 1.0200000, 2.5000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0019055, 0.0072617, 0.0276739, 0.1054640, 0.4019170, 1.5316900");
                    values("0.0123725, 0.0202000, 0.0157560, 0.0252500, 0.0611050, 0.2020000, 0.4337950", \
                        "0.0125324, 0.0204610, 0.0159596, 0.0255763, 0.0618946, 0.2046101, 0.4394002", \
                        "0.0129009, 0.0210627, 0.0164289, 0.0263283, 0.0637145, 0.2106266, 0.4523206", \
                        "0.0245000, 0.0400000, 0.0312000, 0.0500000, 0.1210000, 0.4000000, 0.8590000", \
                        "0.0157083, 0.0256462, 0.0200041, 0.0320578, 0.0775798, 0.2564622, 0.5507526", \
                        "0.0202216, 0.0330149, 0.0257516, 0.0412686, 0.0998700, 0.3301486, 0.7089941", \
                        "0.0306250, 0.0500000, 0.0390000, 0.0625000, 0.1512500, 0.5000000, 1.0737500");
                }
                timing_type : "combinational";
            }
        }
    }
    cell ("even") {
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
        }
    }
}
