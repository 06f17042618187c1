/* Written by widedrive characterise from signoff/widedrive.toml and the netlists in build/extracted; do not edit. */
library ("widedrive__ss_100C_1v60") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 100.0000000000;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.6000000000);
    voltage_map("VPWR", 1.6000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 100.0000000000;
    nom_voltage : 1.6000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;

    cell ("widedrive__inv_8") {
        leakage_power () {
            value : 14.8433000000;
            when : "A";
        }
        leakage_power () {
            value : 0.1390320000;
            when : "!A";
        }
        area : 15.0144000000;
        cell_leakage_power : 7.4911660000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0180501875;
            direction : "input";
            fall_capacitance : 0.0180030625;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0180973125;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0020284800, 0.0082294500, 0.0333865000, 0.1354480000, 0.5495050000, 2.2293200000");
                    values("-0.0088554318, -0.0084575918, -0.0074103118, -0.0061994882, -0.0055411525, -0.0051862156, -0.0050638201", \
                        "-0.0106965547, -0.0103613227, -0.0092583947, -0.0072743871, -0.0059487234, -0.0054981225, -0.0052880950", \
                        "-0.0118018499, -0.0116452023, -0.0110058423, -0.0091061943, -0.0067828270, -0.0057920257, -0.0055069102", \
                        "-0.0103370671, -0.0104373871, -0.0105994194, -0.0101775314, -0.0081016358, -0.0062042265, -0.0057088711", \
                        "-0.0009840560, -0.0014913600, -0.0030593888, -0.0059109972, -0.0074868212, -0.0064299400, -0.0054935285", \
                        "0.0318641975, 0.0308230775, 0.0272438775, 0.0182441988, 0.0056977188, -0.0016545770, -0.0033344938", \
                        "0.1312494271, 0.1296607871, 0.1238507071, 0.1064604671, 0.0708855871, 0.0320164671, 0.0107008863");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0020284800, 0.0082294500, 0.0333865000, 0.1354480000, 0.5495050000, 2.2293200000");
                    values("0.0398774050, 0.0403062162, 0.0414510962, 0.0428156478, 0.0434787675, 0.0433991924, 0.0433190599", \
                        "0.0389955445, 0.0392356053, 0.0400585493, 0.0417555809, 0.0430897406, 0.0436661655, 0.0436708330", \
                        "0.0391562989, 0.0392061257, 0.0394618217, 0.0405031017, 0.0423196050, 0.0436863263, 0.0437821938", \
                        "0.0418562481, 0.0417311409, 0.0413818606, 0.0409757806, 0.0415914042, 0.0429485255, 0.0434923929", \
                        "0.0523218656, 0.0519195712, 0.0506675072, 0.0479932108, 0.0447367308, 0.0434618520, 0.0442233195", \
                        "0.0859409175, 0.0851180375, 0.0823453175, 0.0755291588, 0.0644875588, 0.0529048950, 0.0472170262", \
                        "0.1855954591, 0.1843269311, 0.1797150271, 0.1662907071, 0.1398934271, 0.1037750271, 0.0706967583");
                }
            }
            max_capacitance : 1.0533532246;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0020284800, 0.0082294500, 0.0333865000, 0.1354480000, 0.5495050000, 2.2293200000");
                    values("0.0172762000, 0.0186047000, 0.0235559000, 0.0414941000, 0.1108860000, 0.3912650000, 1.5301200000", \
                        "0.0234180000, 0.0247744000, 0.0297073000, 0.0479528000, 0.1178340000, 0.3984480000, 1.5372400000", \
                        "0.0333895000, 0.0358151000, 0.0441490000, 0.0671187000, 0.1372850000, 0.4181310000, 1.5563200000", \
                        "0.0464889000, 0.0504991000, 0.0643502000, 0.1034960000, 0.1932680000, 0.4742250000, 1.6125900000", \
                        "0.0604717000, 0.0670529000, 0.0899525000, 0.1550250000, 0.3074700000, 0.6333260000, 1.7698000000", \
                        "0.0648572000, 0.0754888000, 0.1125430000, 0.2193960000, 0.4734360000, 1.0114700000, 2.2188500000", \
                        "0.0289199000, 0.0447212000, 0.1015200000, 0.2725750000, 0.6894650000, 1.5888300000, 3.4251500000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0020284800, 0.0082294500, 0.0333865000, 0.1354480000, 0.5495050000, 2.2293200000");
                    values("0.0201211000, 0.0219588000, 0.0288717000, 0.0539418000, 0.1508920000, 0.5423780000, 2.1305700000", \
                        "0.0271681000, 0.0288487000, 0.0354349000, 0.0606134000, 0.1580850000, 0.5492820000, 2.1376500000", \
                        "0.0408347000, 0.0438192000, 0.0538362000, 0.0809715000, 0.1783740000, 0.5695590000, 2.1582600000", \
                        "0.0587052000, 0.0638006000, 0.0812920000, 0.1290790000, 0.2375930000, 0.6292170000, 2.2160100000", \
                        "0.0843593000, 0.0920799000, 0.1195220000, 0.2002000000, 0.3848850000, 0.7970540000, 2.3801600000", \
                        "0.1259290000, 0.1372200000, 0.1777380000, 0.3012010000, 0.6131510000, 1.2560900000, 2.8543800000", \
                        "0.2011940000, 0.2168180000, 0.2746800000, 0.4567020000, 0.9382310000, 2.0444600000, 4.2028200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0020284800, 0.0082294500, 0.0333865000, 0.1354480000, 0.5495050000, 2.2293200000");
                    values("0.0089441300, 0.0103457000, 0.0161558000, 0.0398552000, 0.1360400000, 0.5265660000, 2.1157500000", \
                        "0.0102982000, 0.0114123000, 0.0164302000, 0.0398337000, 0.1360200000, 0.5263810000, 2.1153500000", \
                        "0.0189848000, 0.0206486000, 0.0263039000, 0.0444605000, 0.1362170000, 0.5264800000, 2.1124900000", \
                        "0.0357053000, 0.0383423000, 0.0476815000, 0.0739286000, 0.1494380000, 0.5264530000, 2.1108800000", \
                        "0.0722546000, 0.0764515000, 0.0909982000, 0.1331710000, 0.2351830000, 0.5474270000, 2.1148200000", \
                        "0.1565540000, 0.1632620000, 0.1865450000, 0.2543910000, 0.4146480000, 0.7811660000, 2.1352000000", \
                        "0.3708300000, 0.3791320000, 0.4118510000, 0.5174380000, 0.7756620000, 1.3497400000, 2.6636100000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0020284800, 0.0082294500, 0.0333865000, 0.1354480000, 0.5495050000, 2.2293200000");
                    values("0.0137159000, 0.0158664000, 0.0246510000, 0.0602473000, 0.2043320000, 0.7886270000, 3.1609300000", \
                        "0.0147602000, 0.0165126000, 0.0246651000, 0.0602356000, 0.2043330000, 0.7887720000, 3.1606700000", \
                        "0.0274179000, 0.0294654000, 0.0358059000, 0.0630258000, 0.2044240000, 0.7888340000, 3.1620600000", \
                        "0.0497049000, 0.0532969000, 0.0654657000, 0.0978811000, 0.2111050000, 0.7887890000, 3.1624800000", \
                        "0.0906938000, 0.0966792000, 0.1178200000, 0.1769520000, 0.3026130000, 0.7940790000, 3.1624900000", \
                        "0.1795500000, 0.1879260000, 0.2195530000, 0.3177300000, 0.5443210000, 1.0004400000, 3.1612400000", \
                        "0.4026200000, 0.4133260000, 0.4544010000, 0.5947530000, 0.9740680000, 1.7595100000, 3.5431700000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("widedrive__buf_8") {
        leakage_power () {
            value : 5.8538100000;
            when : "A";
        }
        leakage_power () {
            value : 14.8981000000;
            when : "!A";
        }
        area : 22.5216000000;
        cell_leakage_power : 10.3759550000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0062959063;
            direction : "input";
            fall_capacitance : 0.0060466875;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0065451250;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0493270222, 0.0494606222, 0.0502865422, 0.0527820328, 0.0547636566, 0.0552298508, 0.0554534481", \
                        "0.0490486279, 0.0491908679, 0.0500132385, 0.0524733985, 0.0543459023, 0.0551266565, 0.0553673738", \
                        "0.0486704626, 0.0487938226, 0.0495486732, 0.0518269355, 0.0538710969, 0.0547553711, 0.0550248885", \
                        "0.0487557788, 0.0487789788, 0.0491576988, 0.0509306811, 0.0533991626, 0.0553437568, 0.0560625541", \
                        "0.0527049340, 0.0524618940, 0.0520151740, 0.0526151740, 0.0549615273, 0.0580111296, 0.0631979270", \
                        "0.0667470565, 0.0661497780, 0.0643806580, 0.0627888180, 0.0639175698, 0.0657646122, 0.0804626095", \
                        "0.1080376350, 0.1070697950, 0.1037043550, 0.0980563550, 0.0961664350, 0.0977128374, 0.1026479547");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0357729614, 0.0359755182, 0.0368657422, 0.0389295528, 0.0401935766, 0.0406140108, 0.0405296081", \
                        "0.0355084887, 0.0357103399, 0.0365820385, 0.0386388385, 0.0399052623, 0.0402136965, 0.0401292938", \
                        "0.0350569074, 0.0352227826, 0.0359257932, 0.0377362155, 0.0392451769, 0.0397008111, 0.0396484085", \
                        "0.0350967724, 0.0351481148, 0.0354559388, 0.0367281211, 0.0385610826, 0.0394903168, 0.0393899141", \
                        "0.0377879788, 0.0376984220, 0.0375498940, 0.0379426940, 0.0394970473, 0.0418672896, 0.0408708870", \
                        "0.0495555797, 0.0492301940, 0.0483779380, 0.0473921780, 0.0477476498, 0.0479434922, 0.0496190895", \
                        "0.0897205070, 0.0889177470, 0.0865773150, 0.0830833950, 0.0804918750, 0.0807997174, 0.0770673147");
                }
            }
            max_capacitance : 1.0498105139;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.1079600000, 0.1111010000, 0.1232660000, 0.1621680000, 0.2933930000, 0.8672410000, 3.5257400000", \
                        "0.1145750000, 0.1177150000, 0.1298660000, 0.1687720000, 0.3000280000, 0.8739210000, 3.5323600000", \
                        "0.1347160000, 0.1378450000, 0.1499390000, 0.1887670000, 0.3201900000, 0.8924680000, 3.5501500000", \
                        "0.1921260000, 0.1952880000, 0.2074160000, 0.2463590000, 0.3782120000, 0.9469790000, 3.6004000000", \
                        "0.2956050000, 0.2995290000, 0.3144860000, 0.3598620000, 0.4977420000, 1.0777600000, 3.7497600000", \
                        "0.4476760000, 0.4527240000, 0.4722270000, 0.5309830000, 0.6842030000, 1.2638700000, 3.9748900000", \
                        "0.6905840000, 0.6969490000, 0.7221510000, 0.7999690000, 0.9913070000, 1.5837900000, 4.2871800000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0738092000, 0.0769558000, 0.0892096000, 0.1321540000, 0.3061580000, 1.1059400000, 4.8175700000", \
                        "0.0804079000, 0.0835537000, 0.0957945000, 0.1387280000, 0.3128740000, 1.1127000000, 4.8245500000", \
                        "0.0998011000, 0.1029180000, 0.1150360000, 0.1578310000, 0.3322000000, 1.1322400000, 4.8439400000", \
                        "0.1431990000, 0.1466040000, 0.1595330000, 0.2033740000, 0.3780180000, 1.1802900000, 4.8897000000", \
                        "0.2066640000, 0.2110810000, 0.2272220000, 0.2758430000, 0.4523570000, 1.2553400000, 4.9667900000", \
                        "0.2859680000, 0.2917820000, 0.3139600000, 0.3767010000, 0.5603220000, 1.3633800000, 5.0690000000", \
                        "0.3512050000, 0.3585670000, 0.3880040000, 0.4789120000, 0.6976230000, 1.5147000000, 5.2181100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0242427000, 0.0264206000, 0.0354791000, 0.0716247000, 0.2357580000, 1.0300800000, 4.7326600000", \
                        "0.0242482000, 0.0263884000, 0.0355138000, 0.0716440000, 0.2357730000, 1.0325200000, 4.7322900000", \
                        "0.0242283000, 0.0264615000, 0.0355570000, 0.0716996000, 0.2357800000, 1.0323400000, 4.7358200000", \
                        "0.0258297000, 0.0279085000, 0.0368068000, 0.0724075000, 0.2358860000, 1.0303900000, 4.7347500000", \
                        "0.0381133000, 0.0404655000, 0.0498443000, 0.0845153000, 0.2414220000, 1.0320000000, 4.7359600000", \
                        "0.0601193000, 0.0630458000, 0.0745157000, 0.1121310000, 0.2579010000, 1.0362300000, 4.7423200000", \
                        "0.0970199000, 0.1001630000, 0.1141320000, 0.1611610000, 0.3037130000, 1.0463700000, 4.7482000000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0232816000, 0.0258957000, 0.0372457000, 0.0897264000, 0.3442310000, 1.5390900000, 7.0813900000", \
                        "0.0233286000, 0.0257985000, 0.0372567000, 0.0897395000, 0.3442310000, 1.5388500000, 7.0813000000", \
                        "0.0233146000, 0.0258166000, 0.0373486000, 0.0898061000, 0.3442270000, 1.5383200000, 7.0806300000", \
                        "0.0278999000, 0.0303030000, 0.0411349000, 0.0916034000, 0.3442810000, 1.5388900000, 7.0775400000", \
                        "0.0397600000, 0.0424224000, 0.0530305000, 0.0995182000, 0.3462470000, 1.5375600000, 7.0807700000", \
                        "0.0601225000, 0.0642749000, 0.0785233000, 0.1231880000, 0.3534100000, 1.5395800000, 7.0818800000", \
                        "0.0974942000, 0.1025440000, 0.1231780000, 0.1832810000, 0.3904140000, 1.5559000000, 7.0804500000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("widedrive__clkbuf_16") {
        leakage_power () {
            value : 6.4331600000;
            when : "A";
        }
        leakage_power () {
            value : 26.7146000000;
            when : "!A";
        }
        area : 30.0288000000;
        cell_leakage_power : 16.5738800000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0071458125;
            direction : "input";
            fall_capacitance : 0.0069164375;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0073751875;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0021823400, 0.0095252200, 0.0415746000, 0.1814600000, 0.7920140000, 3.4568900000");
                    values("0.0751415260, 0.0751869660, 0.0756581660, 0.0784203515, 0.0840813003, 0.0874038070, 0.0883050781", \
                        "0.0749413440, 0.0750050240, 0.0754905695, 0.0782147295, 0.0838602533, 0.0872698650, 0.0883533761", \
                        "0.0746260098, 0.0746832898, 0.0751446753, 0.0777275440, 0.0832221991, 0.0867572508, 0.0880638019", \
                        "0.0744750910, 0.0744850110, 0.0747032510, 0.0764693198, 0.0813182148, 0.0853422265, 0.0896191776", \
                        "0.0790747350, 0.0788126550, 0.0781590550, 0.0780638550, 0.0811124157, 0.0868503617, 0.0895669929", \
                        "0.0968793668, 0.0962155268, 0.0940280068, 0.0905873668, 0.0901670325, 0.0942564985, 0.1025556897", \
                        "0.1486296216, 0.1475550616, 0.1436285016, 0.1345601816, 0.1274267416, 0.1275902876, 0.1359696387");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0021823400, 0.0095252200, 0.0415746000, 0.1814600000, 0.7920140000, 3.4568900000");
                    values("0.0695142492, 0.0695507740, 0.0698578460, 0.0716419515, 0.0744921803, 0.0760342070, 0.0762903581", \
                        "0.0691780512, 0.0692165920, 0.0695452895, 0.0713025695, 0.0741565733, 0.0755857050, 0.0758098561", \
                        "0.0685072162, 0.0685485058, 0.0688598753, 0.0704464240, 0.0733407591, 0.0747362908, 0.0750244419", \
                        "0.0688626926, 0.0688172830, 0.0687918910, 0.0695227598, 0.0719735748, 0.0742043065, 0.0745724576", \
                        "0.0734325430, 0.0731839830, 0.0724796950, 0.0717016150, 0.0726552957, 0.0739370817, 0.0751372329", \
                        "0.0892298244, 0.0886693508, 0.0868736068, 0.0837124868, 0.0816668725, 0.0829774585, 0.0878416097", \
                        "0.1396504120, 0.1386617656, 0.1351177816, 0.1274683416, 0.1196113816, 0.1162323676, 0.1206805187");
                }
            }
            max_capacitance : 1.9386888469;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0021823400, 0.0095252200, 0.0415746000, 0.1814600000, 0.7920140000, 3.4568900000");
                    values("0.1290460000, 0.1312560000, 0.1398530000, 0.1683200000, 0.2567200000, 0.5948260000, 2.0558400000", \
                        "0.1359950000, 0.1381940000, 0.1468090000, 0.1752470000, 0.2635670000, 0.6019510000, 2.0625900000", \
                        "0.1565180000, 0.1587330000, 0.1673120000, 0.1956820000, 0.2840610000, 0.6207370000, 2.0813700000", \
                        "0.2155180000, 0.2177020000, 0.2262040000, 0.2543110000, 0.3426000000, 0.6792050000, 2.1335600000", \
                        "0.3334760000, 0.3360560000, 0.3460880000, 0.3782490000, 0.4714750000, 0.8124000000, 2.2410100000", \
                        "0.4989590000, 0.5022240000, 0.5150880000, 0.5570450000, 0.6664960000, 1.0129000000, 2.4939600000", \
                        "0.7154000000, 0.7195280000, 0.7357350000, 0.7903530000, 0.9348260000, 1.3045600000, 2.7730500000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0021823400, 0.0095252200, 0.0415746000, 0.1814600000, 0.7920140000, 3.4568900000");
                    values("0.1038700000, 0.1059460000, 0.1137900000, 0.1382760000, 0.2092610000, 0.4723940000, 1.6063600000", \
                        "0.1102450000, 0.1123150000, 0.1201480000, 0.1446350000, 0.2155510000, 0.4784230000, 1.6124600000", \
                        "0.1294370000, 0.1315100000, 0.1393360000, 0.1637460000, 0.2347510000, 0.4985090000, 1.6311100000", \
                        "0.1835430000, 0.1856710000, 0.1936700000, 0.2181930000, 0.2893270000, 0.5526400000, 1.6874600000", \
                        "0.2776030000, 0.2803160000, 0.2906030000, 0.3215030000, 0.4000630000, 0.6664500000, 1.8005300000", \
                        "0.4161390000, 0.4194450000, 0.4325270000, 0.4740270000, 0.5721600000, 0.8467850000, 1.9773100000", \
                        "0.6120260000, 0.6160400000, 0.6323030000, 0.6874900000, 0.8261460000, 1.1377500000, 2.2874000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0021823400, 0.0095252200, 0.0415746000, 0.1814600000, 0.7920140000, 3.4568900000");
                    values("0.0289026000, 0.0305573000, 0.0369438000, 0.0612879000, 0.1618790000, 0.6243950000, 2.6678700000", \
                        "0.0289243000, 0.0305779000, 0.0369941000, 0.0612861000, 0.1619170000, 0.6227290000, 2.6684200000", \
                        "0.0288792000, 0.0305239000, 0.0369846000, 0.0613516000, 0.1619620000, 0.6228380000, 2.6621900000", \
                        "0.0291957000, 0.0308683000, 0.0372928000, 0.0617166000, 0.1621550000, 0.6244770000, 2.6644200000", \
                        "0.0412800000, 0.0428145000, 0.0495023000, 0.0733957000, 0.1691700000, 0.6236420000, 2.6688100000", \
                        "0.0656782000, 0.0675716000, 0.0754173000, 0.1030390000, 0.1926570000, 0.6319760000, 2.6630900000", \
                        "0.1068200000, 0.1090410000, 0.1181560000, 0.1525460000, 0.2513710000, 0.6544870000, 2.6672900000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0021823400, 0.0095252200, 0.0415746000, 0.1814600000, 0.7920140000, 3.4568900000");
                    values("0.0292476000, 0.0304644000, 0.0356439000, 0.0558330000, 0.1393890000, 0.5247260000, 2.2259700000", \
                        "0.0291771000, 0.0304435000, 0.0356354000, 0.0558557000, 0.1394750000, 0.5240580000, 2.2255600000", \
                        "0.0291827000, 0.0303801000, 0.0356293000, 0.0558397000, 0.1394110000, 0.5249110000, 2.2259100000", \
                        "0.0318743000, 0.0330734000, 0.0379354000, 0.0572218000, 0.1397580000, 0.5232370000, 2.2268500000", \
                        "0.0467542000, 0.0481807000, 0.0540640000, 0.0733003000, 0.1496800000, 0.5257030000, 2.2346500000", \
                        "0.0709690000, 0.0728453000, 0.0808502000, 0.1054460000, 0.1771800000, 0.5345040000, 2.2297000000", \
                        "0.1152070000, 0.1175830000, 0.1275210000, 0.1622590000, 0.2470100000, 0.5719250000, 2.2360500000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("widedrive__clkinv_16") {
        leakage_power () {
            value : 33.3353000000;
            when : "A";
        }
        leakage_power () {
            value : 0.1639110000;
            when : "!A";
        }
        area : 27.5264000000;
        cell_leakage_power : 16.7496055000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0388559063;
            direction : "input";
            fall_capacitance : 0.0387660625;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0389457500;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023118200, 0.0106890000, 0.0494222000, 0.2285110000, 1.0565500000, 4.8851100000");
                    values("-0.0286397147, -0.0279408347, -0.0254566747, -0.0212773492, -0.0186537127, -0.0177447462, -0.0174598221", \
                        "-0.0329880620, -0.0325099820, -0.0305248620, -0.0251359365, -0.0201790200, -0.0184510135, -0.0178984094", \
                        "-0.0352786112, -0.0351140058, -0.0341621658, -0.0303576858, -0.0231169807, -0.0194868428, -0.0182905586", \
                        "-0.0327597923, -0.0328687523, -0.0330841557, -0.0324761557, -0.0275323672, -0.0209782450, -0.0187710651", \
                        "-0.0161338995, -0.0167686195, -0.0190977395, -0.0239605110, -0.0269598710, -0.0229692688, -0.0197097689", \
                        "0.0438409705, 0.0424739305, 0.0369369705, 0.0209079084, -0.0021999796, -0.0155597553, -0.0170226874", \
                        "0.2276204329, 0.2255356329, 0.2166682572, 0.1851434572, 0.1157788172, 0.0445850572, 0.0074833410");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023118200, 0.0106890000, 0.0494222000, 0.2285110000, 1.0565500000, 4.8851100000");
                    values("0.0884166357, 0.0890363653, 0.0910113253, 0.0935778508, 0.0947082073, 0.0943965338, 0.0934673779", \
                        "0.0870089508, 0.0873658100, 0.0887772180, 0.0918973435, 0.0942069000, 0.0951000265, 0.0949708706", \
                        "0.0875737072, 0.0876448102, 0.0880867942, 0.0900717542, 0.0933022193, 0.0941545972, 0.0946334414", \
                        "0.0929163517, 0.0927300797, 0.0921155243, 0.0913112043, 0.0926069928, 0.0942719950, 0.0955574149", \
                        "0.1128428061, 0.1122997645, 0.1102197005, 0.1049390090, 0.0984244490, 0.0961646512, 0.0970500711", \
                        "0.1758612169, 0.1748811305, 0.1708238505, 0.1582682284, 0.1348928684, 0.1123726927, 0.1024421126", \
                        "0.3612665481, 0.3598486889, 0.3536610572, 0.3315815372, 0.2777418572, 0.2007466572, 0.1415840770");
                }
            }
            max_capacitance : 1.9463805163;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023118200, 0.0106890000, 0.0494222000, 0.2285110000, 1.0565500000, 4.8851100000");
                    values("0.0245743000, 0.0259278000, 0.0317624000, 0.0551540000, 0.1544520000, 0.6084860000, 2.7076800000", \
                        "0.0299052000, 0.0311604000, 0.0367605000, 0.0605130000, 0.1609150000, 0.6153530000, 2.7147600000", \
                        "0.0438604000, 0.0457413000, 0.0533909000, 0.0786376000, 0.1795760000, 0.6348610000, 2.7346400000", \
                        "0.0647346000, 0.0677695000, 0.0802253000, 0.1219850000, 0.2347980000, 0.6903070000, 2.7894900000", \
                        "0.0986146000, 0.1033420000, 0.1229470000, 0.1899740000, 0.3718580000, 0.8498200000, 2.9487200000", \
                        "0.1578310000, 0.1651640000, 0.1954590000, 0.3005640000, 0.5939580000, 1.2916500000, 3.3974300000", \
                        "0.2753470000, 0.2858030000, 0.3303830000, 0.4916300000, 0.9523210000, 2.0913200000, 4.6781800000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023118200, 0.0106890000, 0.0494222000, 0.2285110000, 1.0565500000, 4.8851100000");
                    values("0.0164293000, 0.0172761000, 0.0207626000, 0.0347344000, 0.0962851000, 0.3796910000, 1.6898800000", \
                        "0.0231595000, 0.0241210000, 0.0277385000, 0.0418514000, 0.1037820000, 0.3869110000, 1.6965100000", \
                        "0.0326153000, 0.0343702000, 0.0412972000, 0.0622766000, 0.1247280000, 0.4076860000, 1.7182500000", \
                        "0.0430679000, 0.0460220000, 0.0579305000, 0.0957374000, 0.1845750000, 0.4674470000, 1.7756200000", \
                        "0.0497083000, 0.0542451000, 0.0730241000, 0.1363710000, 0.2969180000, 0.6363030000, 1.9447800000", \
                        "0.0368646000, 0.0435867000, 0.0719769000, 0.1709740000, 0.4435890000, 1.0395100000, 2.4175100000", \
                        "-0.0424511000, -0.0330088000, 0.0077430400, 0.1566580000, 0.5879070000, 1.6275200000, 3.7323400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023118200, 0.0106890000, 0.0494222000, 0.2285110000, 1.0565500000, 4.8851100000");
                    values("0.0128991000, 0.0142415000, 0.0206472000, 0.0503507000, 0.1873040000, 0.8202110000, 3.7584500000", \
                        "0.0129024000, 0.0142370000, 0.0205639000, 0.0503045000, 0.1873030000, 0.8201020000, 3.7580500000", \
                        "0.0222145000, 0.0235588000, 0.0289164000, 0.0523254000, 0.1873540000, 0.8200870000, 3.7558900000", \
                        "0.0402304000, 0.0423731000, 0.0514135000, 0.0812262000, 0.1927060000, 0.8203850000, 3.7532500000", \
                        "0.0773228000, 0.0805536000, 0.0942828000, 0.1423560000, 0.2722280000, 0.8227940000, 3.7556100000", \
                        "0.1629330000, 0.1677930000, 0.1881050000, 0.2609800000, 0.4652160000, 0.9885590000, 3.7579200000", \
                        "0.3852390000, 0.3899290000, 0.4165350000, 0.5189370000, 0.8312860000, 1.6280000000, 3.9861400000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023118200, 0.0106890000, 0.0494222000, 0.2285110000, 1.0565500000, 4.8851100000");
                    values("0.0085710900, 0.0094608200, 0.0137298000, 0.0340875000, 0.1278690000, 0.5562520000, 2.5362900000", \
                        "0.0117783000, 0.0123180000, 0.0153965000, 0.0343468000, 0.1279160000, 0.5560050000, 2.5351900000", \
                        "0.0236922000, 0.0247564000, 0.0289084000, 0.0429846000, 0.1280910000, 0.5562770000, 2.5426800000", \
                        "0.0459357000, 0.0477906000, 0.0552637000, 0.0784515000, 0.1468710000, 0.5562700000, 2.5438000000", \
                        "0.0900205000, 0.0931384000, 0.1059350000, 0.1488410000, 0.2492370000, 0.5807290000, 2.5480300000", \
                        "0.1880660000, 0.1924710000, 0.2123360000, 0.2840260000, 0.4660120000, 0.8475430000, 2.5482700000", \
                        "0.4318880000, 0.4378230000, 0.4658090000, 0.5713500000, 0.8805650000, 1.5592700000, 3.0837400000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
