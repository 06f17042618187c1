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
            capacitance : 0.0178612812;
            direction : "input";
            fall_capacitance : 0.0178149375;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0179076250;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0020284800, 0.0082294500, 0.0333865000, 0.1354480000, 0.5495050000, 2.2293200000");
                    values("-0.0088069678, -0.0084137838, -0.0073776078, -0.0061832322, -0.0055329605, -0.0051796396, -0.0050578201", \
                        "-0.0106275147, -0.0102997547, -0.0092067467, -0.0072430271, -0.0059356674, -0.0054909065, -0.0052822390", \
                        "-0.0117164259, -0.0115612823, -0.0109308183, -0.0090537143, -0.0067586670, -0.0057807617, -0.0055006542", \
                        "-0.0102333391, -0.0103362031, -0.0105053714, -0.0101001874, -0.0080558918, -0.0061850105, -0.0057006311", \
                        "-0.0008567664, -0.0013676448, -0.0029451968, -0.0058132052, -0.0074140212, -0.0063928680, -0.0054788085", \
                        "0.0320200375, 0.0309745975, 0.0273837175, 0.0183625988, 0.0057927748, -0.0015900666, -0.0033050698", \
                        "0.1314331071, 0.1298406271, 0.1240191871, 0.1066046271, 0.0710007871, 0.0321057471, 0.0107555903");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0020284800, 0.0082294500, 0.0333865000, 0.1354480000, 0.5495050000, 2.2293200000");
                    values("0.0395498914, 0.0399723762, 0.0411000562, 0.0424423678, 0.0430931675, 0.0430135924, 0.0429350599", \
                        "0.0386837925, 0.0389206453, 0.0397299093, 0.0413979809, 0.0427121406, 0.0432757655, 0.0432868330", \
                        "0.0388559997, 0.0389040777, 0.0391522217, 0.0401728617, 0.0419580050, 0.0433039263, 0.0431901938", \
                        "0.0415666545, 0.0414398129, 0.0410857006, 0.0406669806, 0.0412538042, 0.0425789255, 0.0426763929", \
                        "0.0520466720, 0.0516419552, 0.0503833472, 0.0476986508, 0.0444247308, 0.0431162520, 0.0438713195", \
                        "0.0856859431, 0.0848592695, 0.0820779575, 0.0752470788, 0.0641915588, 0.0525848950, 0.0468650262", \
                        "0.1853618015, 0.1840899871, 0.1794699071, 0.1660249471, 0.1396086271, 0.1034742271, 0.0703767583");
                }
            }
            max_capacitance : 0.3774494524;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0020284800, 0.0082294500, 0.0333865000, 0.1354480000, 0.5495050000, 2.2293200000");
                    values("0.0171286000, 0.0184573000, 0.0234020000, 0.0413290000, 0.1107150000, 0.3910900000, 1.5299500000", \
                        "0.0232632000, 0.0246357000, 0.0295634000, 0.0477942000, 0.1176660000, 0.3982760000, 1.5370700000", \
                        "0.0331820000, 0.0356153000, 0.0439673000, 0.0669696000, 0.1371230000, 0.4179620000, 1.5561500000", \
                        "0.0461973000, 0.0502210000, 0.0641136000, 0.1033050000, 0.1931160000, 0.4740590000, 1.6124200000", \
                        "0.0600376000, 0.0666514000, 0.0896147000, 0.1547760000, 0.3072810000, 0.6331690000, 1.7696400000", \
                        "0.0642270000, 0.0748955000, 0.1120370000, 0.2190400000, 0.4731980000, 1.0113000000, 2.2186900000", \
                        "0.0280151000, 0.0438706000, 0.1007780000, 0.2720510000, 0.6891250000, 1.5886100000, 3.4249900000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0020284800, 0.0082294500, 0.0333865000, 0.1354480000, 0.5495050000, 2.2293200000");
                    values("0.0199435000, 0.0217799000, 0.0286808000, 0.0537293000, 0.1506690000, 0.5421480000, 2.1303500000", \
                        "0.0270067000, 0.0286832000, 0.0352584000, 0.0604136000, 0.1578680000, 0.5490550000, 2.1374300000", \
                        "0.0405752000, 0.0435721000, 0.0536193000, 0.0807890000, 0.1781690000, 0.5693370000, 2.1580100000", \
                        "0.0583393000, 0.0634509000, 0.0809916000, 0.1288510000, 0.2374010000, 0.6290040000, 2.2163100000", \
                        "0.0838642000, 0.0916117000, 0.1191150000, 0.1998830000, 0.3846650000, 0.7968570000, 2.3788900000", \
                        "0.1252590000, 0.1365860000, 0.1771920000, 0.3007780000, 0.6128580000, 1.2558900000, 2.8541900000", \
                        "0.2003080000, 0.2159570000, 0.2739310000, 0.4561370000, 0.9378340000, 2.0441900000, 4.2026400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0020284800, 0.0082294500, 0.0333865000, 0.1354480000, 0.5495050000, 2.2293200000");
                    values("0.0088698400, 0.0102766000, 0.0160860000, 0.0397875000, 0.1359710000, 0.5264940000, 2.1156800000", \
                        "0.0102702000, 0.0113592000, 0.0163730000, 0.0397573000, 0.1359460000, 0.5263040000, 2.1152800000", \
                        "0.0188979000, 0.0205875000, 0.0262518000, 0.0444229000, 0.1361590000, 0.5264050000, 2.1124500000", \
                        "0.0355689000, 0.0382297000, 0.0475966000, 0.0738781000, 0.1493980000, 0.5263780000, 2.1108000000", \
                        "0.0720414000, 0.0762426000, 0.0908408000, 0.1330780000, 0.2351430000, 0.5473720000, 2.1147600000", \
                        "0.1561480000, 0.1629340000, 0.1862670000, 0.2542080000, 0.4145510000, 0.7811280000, 2.1351500000", \
                        "0.3703680000, 0.3787350000, 0.4114680000, 0.5171630000, 0.7755150000, 1.3496700000, 2.6635800000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0020284800, 0.0082294500, 0.0333865000, 0.1354480000, 0.5495050000, 2.2293200000");
                    values("0.0136038000, 0.0157498000, 0.0245402000, 0.0601407000, 0.2042290000, 0.7885200000, 3.1607900000", \
                        "0.0147023000, 0.0164545000, 0.0245629000, 0.0601325000, 0.2042300000, 0.7886670000, 3.1606400000", \
                        "0.0273101000, 0.0293627000, 0.0357657000, 0.0629532000, 0.2043120000, 0.7887300000, 3.1620300000", \
                        "0.0495108000, 0.0531282000, 0.0653479000, 0.0978053000, 0.2110370000, 0.7886900000, 3.1624000000", \
                        "0.0903795000, 0.0963896000, 0.1175790000, 0.1768070000, 0.3025630000, 0.7939960000, 3.1623700000", \
                        "0.1790820000, 0.1875070000, 0.2191810000, 0.3174930000, 0.5441950000, 1.0003900000, 3.1611500000", \
                        "0.4020310000, 0.4128060000, 0.4539050000, 0.5943720000, 0.9738400000, 1.7594200000, 3.5431100000");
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
            max_capacitance : 1.0371950889;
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
            max_capacitance : 1.9268785624;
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
            capacitance : 0.0386678750;
            direction : "input";
            fall_capacitance : 0.0385788125;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0387569375;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023118200, 0.0106890000, 0.0494222000, 0.2285110000, 1.0565500000, 4.8851100000");
                    values("-0.0285781147, -0.0278819547, -0.0254081947, -0.0212499892, -0.0186388327, -0.0177314662, -0.0174468621", \
                        "-0.0329098220, -0.0324333420, -0.0304544620, -0.0250901765, -0.0201569400, -0.0184364535, -0.0178857694", \
                        "-0.0351845312, -0.0350216858, -0.0340740058, -0.0302869658, -0.0230806607, -0.0194681228, -0.0182767986", \
                        "-0.0326497123, -0.0327601123, -0.0329811157, -0.0323846357, -0.0274702872, -0.0209491250, -0.0187550651", \
                        "-0.0160003955, -0.0166377395, -0.0189751795, -0.0238534710, -0.0268733110, -0.0229196688, -0.0196852889", \
                        "0.0440065705, 0.0426369705, 0.0370891305, 0.0210352684, -0.0020962036, -0.0154828753, -0.0169842874", \
                        "0.2278172329, 0.2257308329, 0.2168538572, 0.1853002572, 0.1159010572, 0.0446824972, 0.0075477410");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023118200, 0.0106890000, 0.0494222000, 0.2285110000, 1.0565500000, 4.8851100000");
                    values("0.0880748645, 0.0886917093, 0.0906543653, 0.0931996108, 0.0943194073, 0.0940125338, 0.0930673779", \
                        "0.0866838340, 0.0870358580, 0.0884407380, 0.0915352635, 0.0938261000, 0.0947160265, 0.0945868706", \
                        "0.0872640992, 0.0873335622, 0.0877690342, 0.0897341542, 0.0929326193, 0.0937865972, 0.0941054414", \
                        "0.0926201853, 0.0924323357, 0.0918128043, 0.0909947243, 0.0922581928, 0.0938879950, 0.0940374149", \
                        "0.1125615229, 0.1120166765, 0.1099310605, 0.1046393290, 0.0981012490, 0.0958126512, 0.0964740711", \
                        "0.1755971545, 0.1746154665, 0.1705513705, 0.1579576684, 0.1345680684, 0.1120526927, 0.1020741126", \
                        "0.3610217273, 0.3596022089, 0.3534076172, 0.3313120972, 0.2774522572, 0.2004426572, 0.1412480770");
                }
            }
            max_capacitance : 0.8897822921;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023118200, 0.0106890000, 0.0494222000, 0.2285110000, 1.0565500000, 4.8851100000");
                    values("0.0244661000, 0.0258173000, 0.0316473000, 0.0550272000, 0.1543170000, 0.6083490000, 2.7075400000", \
                        "0.0298023000, 0.0310597000, 0.0366542000, 0.0603941000, 0.1607850000, 0.6152190000, 2.7146300000", \
                        "0.0437256000, 0.0456070000, 0.0532693000, 0.0785298000, 0.1794530000, 0.6347290000, 2.7345100000", \
                        "0.0645498000, 0.0675887000, 0.0800604000, 0.1218540000, 0.2346840000, 0.6901800000, 2.7893500000", \
                        "0.0983543000, 0.1030920000, 0.1227270000, 0.1898010000, 0.3717300000, 0.8497000000, 2.9485900000", \
                        "0.1574590000, 0.1647960000, 0.1951430000, 0.3003240000, 0.5937990000, 1.2915300000, 3.3973100000", \
                        "0.2748290000, 0.2853090000, 0.3299380000, 0.4912920000, 0.9521020000, 2.0911700000, 4.6780700000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023118200, 0.0106890000, 0.0494222000, 0.2285110000, 1.0565500000, 4.8851100000");
                    values("0.0163581000, 0.0172101000, 0.0206908000, 0.0346494000, 0.0961948000, 0.3796040000, 1.6895400000", \
                        "0.0230749000, 0.0240469000, 0.0276705000, 0.0417734000, 0.1036940000, 0.3868200000, 1.6966900000", \
                        "0.0324909000, 0.0342502000, 0.0411910000, 0.0621921000, 0.1246420000, 0.4075960000, 1.7177300000", \
                        "0.0428870000, 0.0458491000, 0.0577788000, 0.0956235000, 0.1844930000, 0.4673620000, 1.7753700000", \
                        "0.0494578000, 0.0540014000, 0.0728119000, 0.1362120000, 0.2968110000, 0.6362230000, 1.9444500000", \
                        "0.0365182000, 0.0432476000, 0.0716797000, 0.1707500000, 0.4434430000, 1.0394200000, 2.4174300000", \
                        "-0.0429200000, -0.0334697000, 0.0073336400, 0.1563470000, 0.5877020000, 1.6273900000, 3.7322500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023118200, 0.0106890000, 0.0494222000, 0.2285110000, 1.0565500000, 4.8851100000");
                    values("0.0128435000, 0.0141901000, 0.0205770000, 0.0502921000, 0.1872510000, 0.8201550000, 3.7584000000", \
                        "0.0128335000, 0.0141710000, 0.0205024000, 0.0502494000, 0.1872490000, 0.8200420000, 3.7580000000", \
                        "0.0221456000, 0.0235109000, 0.0288811000, 0.0522784000, 0.1873060000, 0.8200270000, 3.7558500000", \
                        "0.0401321000, 0.0422738000, 0.0513237000, 0.0811780000, 0.1926730000, 0.8203320000, 3.7531800000", \
                        "0.0771879000, 0.0804198000, 0.0941671000, 0.1422880000, 0.2721940000, 0.8227440000, 3.7555500000", \
                        "0.1627340000, 0.1675890000, 0.1879320000, 0.2608490000, 0.4651590000, 0.9885300000, 3.7578600000", \
                        "0.3850190000, 0.3897420000, 0.4162840000, 0.5187570000, 0.8311850000, 1.6279500000, 3.9860900000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023118200, 0.0106890000, 0.0494222000, 0.2285110000, 1.0565500000, 4.8851100000");
                    values("0.0085241200, 0.0094194700, 0.0136859000, 0.0340391000, 0.1278280000, 0.5562060000, 2.5362100000", \
                        "0.0117752000, 0.0122980000, 0.0153806000, 0.0343062000, 0.1278730000, 0.5559810000, 2.5350000000", \
                        "0.0236567000, 0.0247221000, 0.0288819000, 0.0429679000, 0.1280440000, 0.5562470000, 2.5427000000", \
                        "0.0458638000, 0.0477157000, 0.0552231000, 0.0784300000, 0.1468420000, 0.5562270000, 2.5441600000", \
                        "0.0898861000, 0.0930039000, 0.1058290000, 0.1487740000, 0.2492170000, 0.5806980000, 2.5483800000", \
                        "0.1878570000, 0.1922890000, 0.2121560000, 0.2839110000, 0.4659680000, 0.8475300000, 2.5482100000", \
                        "0.4316510000, 0.4375300000, 0.4655570000, 0.5711550000, 0.8804610000, 1.5592300000, 3.0837300000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
