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
            value : 0.1390380000;
            when : "!A";
        }
        area : 15.0144000000;
        cell_leakage_power : 7.4911690000;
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
            capacitance : 0.0185742187;
            direction : "input";
            fall_capacitance : 0.0185737500;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0185746875;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0020284800, 0.0082294500, 0.0333865000, 0.1354480000, 0.5495050000, 2.2293200000");
                    values("-0.0091610158, -0.0087643598, -0.0077054958, -0.0064796482, -0.0058112052, -0.0054597676, -0.0053364762", \
                        "-0.0110214667, -0.0106799467, -0.0095682987, -0.0075690431, -0.0062216881, -0.0057700585, -0.0055586391", \
                        "-0.0121441859, -0.0119864823, -0.0113386583, -0.0094187063, -0.0070954473, -0.0060626657, -0.0057796463", \
                        "-0.0106963471, -0.0107947631, -0.0109506722, -0.0105139362, -0.0084116198, -0.0064833146, -0.0059866791", \
                        "-0.0013647824, -0.0018687696, -0.0034280053, -0.0062680853, -0.0078245173, -0.0067271400, -0.0057746326", \
                        "0.0314536375, 0.0304118775, 0.0268440375, 0.0178704387, 0.0053437027, -0.0019797130, -0.0036246058", \
                        "0.1308060671, 0.1292215871, 0.1234244671, 0.1060606271, 0.0705143871, 0.0316675071, 0.0103855423");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0020284800, 0.0082294500, 0.0333865000, 0.1354480000, 0.5495050000, 2.2293200000");
                    values("0.0405000258, 0.0409350322, 0.0420934962, 0.0434673278, 0.0441281388, 0.0440631924, 0.0439750598", \
                        "0.0395907125, 0.0398328373, 0.0406695893, 0.0423907809, 0.0437263119, 0.0443173655, 0.0443268329", \
                        "0.0397347517, 0.0397856937, 0.0400487017, 0.0411088617, 0.0429096727, 0.0443247263, 0.0443901937", \
                        "0.0424218465, 0.0422981809, 0.0419549118, 0.0415581118, 0.0421962042, 0.0435821254, 0.0441003929", \
                        "0.0528719680, 0.0524724144, 0.0512220107, 0.0485644107, 0.0453239307, 0.0440810520, 0.0447993194", \
                        "0.0864664647, 0.0856473655, 0.0828843575, 0.0760849987, 0.0650587587, 0.0534968950, 0.0478410262", \
                        "0.1860979295, 0.1848326911, 0.1802321471, 0.1668284671, 0.1404518271, 0.1043494271, 0.0713047583");
                }
            }
            max_capacitance : 0.3772695669;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0020284800, 0.0082294500, 0.0333865000, 0.1354480000, 0.5495050000, 2.2293200000");
                    values("0.0174785000, 0.0188069000, 0.0237714000, 0.0417244000, 0.1111240000, 0.3915120000, 1.5303700000", \
                        "0.0236128000, 0.0249611000, 0.0299057000, 0.0481681000, 0.1180630000, 0.3986800000, 1.5374700000", \
                        "0.0336531000, 0.0360722000, 0.0443828000, 0.0673224000, 0.1376210000, 0.4183590000, 1.5565500000", \
                        "0.0468543000, 0.0508499000, 0.0646459000, 0.1037470000, 0.1934840000, 0.4744480000, 1.6128000000", \
                        "0.0609943000, 0.0675543000, 0.0903164000, 0.1553890000, 0.3077300000, 0.6335410000, 1.7700100000", \
                        "0.0656680000, 0.0762122000, 0.1132020000, 0.2198510000, 0.4737470000, 1.0117100000, 2.2190700000", \
                        "0.0300320000, 0.0457676000, 0.1024380000, 0.2732330000, 0.6899000000, 1.5891300000, 3.4253700000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0020284800, 0.0082294500, 0.0333865000, 0.1354480000, 0.5495050000, 2.2293200000");
                    values("0.0203983000, 0.0222408000, 0.0291694000, 0.0542509000, 0.1512060000, 0.5427010000, 2.1308900000", \
                        "0.0274010000, 0.0290901000, 0.0356938000, 0.0608979000, 0.1583830000, 0.5495760000, 2.1379500000", \
                        "0.0411748000, 0.0441460000, 0.0541260000, 0.0812305000, 0.1788600000, 0.5698600000, 2.1586500000", \
                        "0.0591679000, 0.0642464000, 0.0816830000, 0.1293860000, 0.2378840000, 0.6295040000, 2.2165600000", \
                        "0.0849724000, 0.0926702000, 0.1200510000, 0.2006290000, 0.3851770000, 0.7973260000, 2.3799100000", \
                        "0.1267780000, 0.1380240000, 0.1784280000, 0.3017430000, 0.6135360000, 1.2563700000, 2.8546600000", \
                        "0.2022930000, 0.2178860000, 0.2756130000, 0.4574140000, 0.9387400000, 2.0448100000, 4.2030800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0020284800, 0.0082294500, 0.0333865000, 0.1354480000, 0.5495050000, 2.2293200000");
                    values("0.0089943400, 0.0104195000, 0.0162142000, 0.0399017000, 0.1360850000, 0.5266200000, 2.1157900000", \
                        "0.0103399000, 0.0114470000, 0.0164810000, 0.0398903000, 0.1360860000, 0.5264400000, 2.1153800000", \
                        "0.0190548000, 0.0206868000, 0.0263331000, 0.0444771000, 0.1360820000, 0.5265370000, 2.1125600000", \
                        "0.0358543000, 0.0384543000, 0.0477089000, 0.0739662000, 0.1491090000, 0.5265100000, 2.1109100000", \
                        "0.0724848000, 0.0766756000, 0.0915163000, 0.1329300000, 0.2349600000, 0.5474640000, 2.1148600000", \
                        "0.1567870000, 0.1634350000, 0.1866550000, 0.2545920000, 0.4147460000, 0.7811860000, 2.1352300000", \
                        "0.3713720000, 0.3795970000, 0.4122970000, 0.5177530000, 0.7758220000, 1.3498000000, 2.6636200000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0020284800, 0.0082294500, 0.0333865000, 0.1354480000, 0.5495050000, 2.2293200000");
                    values("0.0139144000, 0.0160600000, 0.0248240000, 0.0604043000, 0.2044660000, 0.7887870000, 3.1610400000", \
                        "0.0148925000, 0.0166636000, 0.0248296000, 0.0603878000, 0.2044670000, 0.7889250000, 3.1608700000", \
                        "0.0275904000, 0.0296199000, 0.0358909000, 0.0631491000, 0.2044840000, 0.7889860000, 3.1621900000", \
                        "0.0499760000, 0.0535193000, 0.0656342000, 0.0980020000, 0.2111260000, 0.7889360000, 3.1627300000", \
                        "0.0910903000, 0.0970475000, 0.1184530000, 0.1768710000, 0.3025790000, 0.7942070000, 3.1626300000", \
                        "0.1799080000, 0.1883750000, 0.2199100000, 0.3180350000, 0.5444970000, 1.0005300000, 3.1613800000", \
                        "0.4033470000, 0.4139730000, 0.4550200000, 0.5952480000, 0.9743640000, 1.7596500000, 3.5432700000");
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
            capacitance : 0.0067153437;
            direction : "input";
            fall_capacitance : 0.0067151250;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0067155625;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0506744537, 0.0508192537, 0.0516704537, 0.0542166518, 0.0561872451, 0.0566914569, 0.0569824081", \
                        "0.0503643794, 0.0505098194, 0.0513194194, 0.0538660976, 0.0558135542, 0.0563540227, 0.0568632138", \
                        "0.0499206140, 0.0500660122, 0.0508098522, 0.0531570522, 0.0552629089, 0.0559521773, 0.0564618485", \
                        "0.0499508779, 0.0499827179, 0.0503800311, 0.0521918711, 0.0547255346, 0.0558700030, 0.0574742341", \
                        "0.0539277239, 0.0536773239, 0.0532123639, 0.0538197239, 0.0562122674, 0.0579330496, 0.0645721670", \
                        "0.0680943899, 0.0674763099, 0.0656455899, 0.0640049383, 0.0651372583, 0.0670601322, 0.0818462895", \
                        "0.1095997236, 0.1086115574, 0.1051582774, 0.0992782774, 0.0972989174, 0.0985494774, 0.1039215547");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0368340249, 0.0370433337, 0.0379560537, 0.0400952118, 0.0413530051, 0.0416464969, 0.0417776081", \
                        "0.0365521202, 0.0367588274, 0.0376605394, 0.0397896176, 0.0410652342, 0.0415181827, 0.0413612938", \
                        "0.0360634204, 0.0362368282, 0.0369677722, 0.0388466522, 0.0404275489, 0.0407172973, 0.0408164085", \
                        "0.0360534555, 0.0361084619, 0.0364286711, 0.0377448311, 0.0396618546, 0.0405068030, 0.0405739141", \
                        "0.0386912711, 0.0386034519, 0.0384614839, 0.0388814839, 0.0405012274, 0.0417072896, 0.0419588870", \
                        "0.0504089211, 0.0500775099, 0.0492148699, 0.0482114983, 0.0486031783, 0.0499114922, 0.0507710895", \
                        "0.0905651876, 0.0897360694, 0.0873333174, 0.0837819574, 0.0811965174, 0.0812477174, 0.0800753147");
                }
            }
            max_capacitance : 1.0374782327;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.1093550000, 0.1124780000, 0.1245840000, 0.1634110000, 0.2946100000, 0.8673390000, 3.5268600000", \
                        "0.1159110000, 0.1190300000, 0.1311190000, 0.1699500000, 0.3011080000, 0.8741110000, 3.5335000000", \
                        "0.1359810000, 0.1390940000, 0.1511310000, 0.1898740000, 0.3211790000, 0.8944590000, 3.5511300000", \
                        "0.1938300000, 0.1969500000, 0.2089720000, 0.2477790000, 0.3794840000, 0.9530580000, 3.6005400000", \
                        "0.2991040000, 0.3030050000, 0.3179320000, 0.3632670000, 0.5008990000, 1.0747500000, 3.7488900000", \
                        "0.4537030000, 0.4587520000, 0.4782200000, 0.5370490000, 0.6905220000, 1.2672700000, 3.9855500000", \
                        "0.6999980000, 0.7063420000, 0.7313940000, 0.8092450000, 1.0013400000, 1.5913800000, 4.2932600000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0743829000, 0.0774554000, 0.0894644000, 0.1319710000, 0.3059750000, 1.1052100000, 4.8156900000", \
                        "0.0809835000, 0.0840541000, 0.0960512000, 0.1385490000, 0.3125220000, 1.1121100000, 4.8229900000", \
                        "0.1004250000, 0.1034700000, 0.1153460000, 0.1576890000, 0.3319320000, 1.1315900000, 4.8433300000", \
                        "0.1447710000, 0.1481090000, 0.1608090000, 0.2041220000, 0.3785440000, 1.1784300000, 4.8935600000", \
                        "0.2095210000, 0.2139120000, 0.2300060000, 0.2782520000, 0.4542980000, 1.2541900000, 4.9685200000", \
                        "0.2907730000, 0.2965700000, 0.3187220000, 0.3814280000, 0.5644700000, 1.3650400000, 5.0737200000", \
                        "0.3594250000, 0.3666790000, 0.3960300000, 0.4868520000, 0.7053690000, 1.5196200000, 5.2356700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0245965000, 0.0267765000, 0.0358051000, 0.0717763000, 0.2358200000, 1.0294600000, 4.7328000000", \
                        "0.0246127000, 0.0267931000, 0.0357998000, 0.0717684000, 0.2358330000, 1.0294700000, 4.7324100000", \
                        "0.0246222000, 0.0267434000, 0.0358328000, 0.0718232000, 0.2358700000, 1.0294500000, 4.7360100000", \
                        "0.0261318000, 0.0282285000, 0.0370690000, 0.0725343000, 0.2359670000, 1.0294700000, 4.7349100000", \
                        "0.0390152000, 0.0413573000, 0.0506506000, 0.0849935000, 0.2414630000, 1.0295100000, 4.7360600000", \
                        "0.0621581000, 0.0649093000, 0.0760903000, 0.1140580000, 0.2586820000, 1.0335100000, 4.7425100000", \
                        "0.1004310000, 0.1037140000, 0.1172110000, 0.1640710000, 0.3060800000, 1.0448300000, 4.7485400000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0231042000, 0.0257055000, 0.0369065000, 0.0893495000, 0.3441610000, 1.5371700000, 7.0815000000", \
                        "0.0232165000, 0.0256336000, 0.0369026000, 0.0893553000, 0.3441640000, 1.5371800000, 7.0814100000", \
                        "0.0232020000, 0.0256194000, 0.0370058000, 0.0893981000, 0.3441670000, 1.5371700000, 7.0807500000", \
                        "0.0280195000, 0.0303667000, 0.0409100000, 0.0911545000, 0.3442000000, 1.5371800000, 7.0777500000", \
                        "0.0404877000, 0.0430832000, 0.0535598000, 0.0993577000, 0.3460900000, 1.5371900000, 7.0807100000", \
                        "0.0615341000, 0.0652918000, 0.0795892000, 0.1242510000, 0.3533370000, 1.5390200000, 7.0818700000", \
                        "0.0999558000, 0.1051520000, 0.1256050000, 0.1852800000, 0.3908410000, 1.5537600000, 7.0802000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("widedrive__clkbuf_16") {
        leakage_power () {
            value : 6.3550900000;
            when : "A";
        }
        leakage_power () {
            value : 26.7042000000;
            when : "!A";
        }
        area : 30.0288000000;
        cell_leakage_power : 16.5296450000;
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
            capacitance : 0.0064919375;
            direction : "input";
            fall_capacitance : 0.0064915000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0064923750;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0021823400, 0.0095252200, 0.0415746000, 0.1814600000, 0.7920140000, 3.4568900000");
                    values("0.0758138860, 0.0758554860, 0.0762222060, 0.0786815498, 0.0841871144, 0.0876337523, 0.0887212859", \
                        "0.0757401054, 0.0757788254, 0.0761649054, 0.0785536891, 0.0840480537, 0.0874857316, 0.0888395053", \
                        "0.0755526149, 0.0755513187, 0.0759317987, 0.0782290787, 0.0835570433, 0.0871926412, 0.0886656148", \
                        "0.0753239850, 0.0753319850, 0.0755554696, 0.0771493896, 0.0818167496, 0.0863209875, 0.0902083612", \
                        "0.0795831548, 0.0793398533, 0.0786849733, 0.0784220933, 0.0811524933, 0.0862037127, 0.0909357263", \
                        "0.0969788745, 0.0962726345, 0.0939084745, 0.0899020939, 0.0886924939, 0.0921915989, 0.1003405075", \
                        "0.1465438658, 0.1453885058, 0.1410997058, 0.1305078658, 0.1210984258, 0.1198152258, 0.1277422144");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0021823400, 0.0095252200, 0.0415746000, 0.1814600000, 0.7920140000, 3.4568900000");
                    values("0.0731059052, 0.0730619980, 0.0730727660, 0.0743089098, 0.0770808744, 0.0790262323, 0.0794752059", \
                        "0.0729234718, 0.0728827774, 0.0728972254, 0.0741036091, 0.0769587737, 0.0787377316, 0.0791547053", \
                        "0.0724171221, 0.0724900227, 0.0725146787, 0.0734975587, 0.0762917633, 0.0781603212, 0.0784812948", \
                        "0.0725063610, 0.0724347210, 0.0722914696, 0.0727183496, 0.0749773896, 0.0771803475, 0.0781093212", \
                        "0.0773918844, 0.0770952933, 0.0762270533, 0.0750075333, 0.0753886533, 0.0774731527, 0.0785781263", \
                        "0.0930812281, 0.0924254665, 0.0902953545, 0.0863502539, 0.0832176139, 0.0834258389, 0.0848825875", \
                        "0.1404163858, 0.1392830498, 0.1352024258, 0.1261081858, 0.1163625858, 0.1111449858, 0.1102017344");
                }
            }
            max_capacitance : 2.1979045781;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0021823400, 0.0095252200, 0.0415746000, 0.1814600000, 0.7920140000, 3.4568900000");
                    values("0.1350170000, 0.1371160000, 0.1453130000, 0.1728170000, 0.2540870000, 0.5502870000, 1.8289300000", \
                        "0.1422670000, 0.1443710000, 0.1525750000, 0.1799780000, 0.2612650000, 0.5576170000, 1.8350300000", \
                        "0.1631900000, 0.1653770000, 0.1735940000, 0.2007120000, 0.2819700000, 0.5786430000, 1.8532800000", \
                        "0.2228350000, 0.2249180000, 0.2330720000, 0.2599860000, 0.3411080000, 0.6382110000, 1.9078200000", \
                        "0.3469390000, 0.3494460000, 0.3591830000, 0.3902850000, 0.4768840000, 0.7754250000, 2.0203000000", \
                        "0.5194710000, 0.5227300000, 0.5354810000, 0.5766180000, 0.6821170000, 0.9894780000, 2.2760800000", \
                        "0.7291660000, 0.7332870000, 0.7494500000, 0.8033170000, 0.9447610000, 1.2847900000, 2.5678800000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0021823400, 0.0095252200, 0.0415746000, 0.1814600000, 0.7920140000, 3.4568900000");
                    values("0.1321020000, 0.1343980000, 0.1431850000, 0.1706040000, 0.2469040000, 0.5113720000, 1.6463100000", \
                        "0.1385760000, 0.1408720000, 0.1496540000, 0.1770790000, 0.2534280000, 0.5182800000, 1.6531200000", \
                        "0.1576360000, 0.1599340000, 0.1687050000, 0.1961140000, 0.2724570000, 0.5373740000, 1.6723000000", \
                        "0.2131870000, 0.2154810000, 0.2242060000, 0.2514830000, 0.3277780000, 0.5928710000, 1.7282300000", \
                        "0.3258100000, 0.3286280000, 0.3395020000, 0.3727110000, 0.4561330000, 0.7230930000, 1.8572000000", \
                        "0.4979040000, 0.5013370000, 0.5149130000, 0.5587360000, 0.6638790000, 0.9423520000, 2.0811800000", \
                        "0.7620290000, 0.7661440000, 0.7827560000, 0.8395620000, 0.9852560000, 1.3056700000, 2.4585700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0021823400, 0.0095252200, 0.0415746000, 0.1814600000, 0.7920140000, 3.4568900000");
                    values("0.0285381000, 0.0300654000, 0.0363061000, 0.0588367000, 0.1466960000, 0.5475020000, 2.3337200000", \
                        "0.0285430000, 0.0300233000, 0.0362784000, 0.0588426000, 0.1466970000, 0.5474680000, 2.3345400000", \
                        "0.0285230000, 0.0300329000, 0.0362803000, 0.0588305000, 0.1467310000, 0.5475060000, 2.3383600000", \
                        "0.0286844000, 0.0303038000, 0.0365570000, 0.0591819000, 0.1468890000, 0.5474730000, 2.3332000000", \
                        "0.0406643000, 0.0423347000, 0.0488411000, 0.0712030000, 0.1546180000, 0.5482040000, 2.3416600000", \
                        "0.0666721000, 0.0686073000, 0.0763239000, 0.1030280000, 0.1832620000, 0.5570040000, 2.3383100000", \
                        "0.1124450000, 0.1144740000, 0.1232920000, 0.1560180000, 0.2492920000, 0.5873590000, 2.3467300000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0021823400, 0.0095252200, 0.0415746000, 0.1814600000, 0.7920140000, 3.4568900000");
                    values("0.0342994000, 0.0357043000, 0.0415431000, 0.0626097000, 0.1452670000, 0.5240270000, 2.2251000000", \
                        "0.0342277000, 0.0356488000, 0.0414291000, 0.0626392000, 0.1452620000, 0.5240390000, 2.2251100000", \
                        "0.0343007000, 0.0357222000, 0.0415075000, 0.0626238000, 0.1452640000, 0.5240680000, 2.2254600000", \
                        "0.0346961000, 0.0362165000, 0.0419929000, 0.0631271000, 0.1454830000, 0.5240880000, 2.2273300000", \
                        "0.0494660000, 0.0512127000, 0.0577930000, 0.0788612000, 0.1549820000, 0.5252820000, 2.2319000000", \
                        "0.0744066000, 0.0765724000, 0.0851811000, 0.1130340000, 0.1871130000, 0.5353630000, 2.2307400000", \
                        "0.1206110000, 0.1227160000, 0.1333530000, 0.1705510000, 0.2612730000, 0.5762560000, 2.2435900000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("widedrive__clkinv_16") {
        leakage_power () {
            value : 26.6683000000;
            when : "A";
        }
        leakage_power () {
            value : 0.1851420000;
            when : "!A";
        }
        area : 22.5216000000;
        cell_leakage_power : 13.4267210000;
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
            capacitance : 0.0342530625;
            direction : "input";
            fall_capacitance : 0.0342515625;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0342545625;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023118200, 0.0106890000, 0.0494222000, 0.2285110000, 1.0565500000, 4.8851100000");
                    values("-0.0226761612, -0.0220510412, -0.0199057612, -0.0166039693, -0.0147142786, -0.0142147063, -0.0137797835", \
                        "-0.0263480879, -0.0259013679, -0.0240301679, -0.0194562160, -0.0157705572, -0.0144217749, -0.0141498541", \
                        "-0.0281924336, -0.0280029617, -0.0271224817, -0.0236128817, -0.0179409349, -0.0149764726, -0.0144461838", \
                        "-0.0255311494, -0.0256698694, -0.0259681626, -0.0254707226, -0.0211304026, -0.0162670923, -0.0147556515", \
                        "-0.0093472720, -0.0099677157, -0.0123754757, -0.0174284997, -0.0203948997, -0.0173389056, -0.0152699289", \
                        "0.0478023619, 0.0464417219, 0.0410146760, 0.0252113160, 0.0024218280, -0.0101831242, -0.0122946833", \
                        "0.2212048780, 0.2191696780, 0.2104512780, 0.1802032780, 0.1135864780, 0.0446314380, 0.0104203270");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023118200, 0.0106890000, 0.0494222000, 0.2285110000, 1.0565500000, 4.8851100000");
                    values("0.0749315684, 0.0755387668, 0.0774772788, 0.0800640307, 0.0811886174, 0.0811468137, 0.0801909525", \
                        "0.0737120993, 0.0740413041, 0.0753415121, 0.0783751440, 0.0807402108, 0.0805662411, 0.0815025459", \
                        "0.0743345216, 0.0743956463, 0.0747690383, 0.0765546383, 0.0796414651, 0.0812370954, 0.0814374002", \
                        "0.0793647962, 0.0791771386, 0.0785545574, 0.0777295974, 0.0788286374, 0.0808498677, 0.0810181725", \
                        "0.0981507568, 0.0975673403, 0.0955113403, 0.0904665403, 0.0842865403, 0.0823127744, 0.0832970791", \
                        "0.1574327219, 0.1564130499, 0.1523002760, 0.1401117960, 0.1184583560, 0.0973058518, 0.0881834607", \
                        "0.3318665548, 0.3303804780, 0.3240527180, 0.3019319180, 0.2510960780, 0.1800656780, 0.1243512870");
                }
            }
            max_capacitance : 0.8018779689;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023118200, 0.0106890000, 0.0494222000, 0.2285110000, 1.0565500000, 4.8851100000");
                    values("0.0201748000, 0.0213356000, 0.0263362000, 0.0464207000, 0.1328360000, 0.5290230000, 2.3647100000", \
                        "0.0260000000, 0.0271142000, 0.0319604000, 0.0523787000, 0.1395870000, 0.5350620000, 2.3718200000", \
                        "0.0376904000, 0.0395814000, 0.0471476000, 0.0711843000, 0.1589270000, 0.5559790000, 2.3915100000", \
                        "0.0543886000, 0.0574472000, 0.0698239000, 0.1103080000, 0.2146120000, 0.6122730000, 2.4452600000", \
                        "0.0782364000, 0.0830646000, 0.1029770000, 0.1690210000, 0.3423400000, 0.7717670000, 2.6031000000", \
                        "0.1110640000, 0.1186770000, 0.1500090000, 0.2558230000, 0.5394470000, 1.1983300000, 3.0517800000", \
                        "0.1569970000, 0.1679860000, 0.2147750000, 0.3796150000, 0.8343540000, 1.9226800000, 4.3310400000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023118200, 0.0106890000, 0.0494222000, 0.2285110000, 1.0565500000, 4.8851100000");
                    values("0.0172336000, 0.0182326000, 0.0225425000, 0.0400753000, 0.1166920000, 0.4685770000, 2.0948700000", \
                        "0.0242544000, 0.0252968000, 0.0295307000, 0.0470735000, 0.1240660000, 0.4758090000, 2.1020900000", \
                        "0.0348900000, 0.0368934000, 0.0447131000, 0.0680208000, 0.1450030000, 0.4966090000, 2.1228000000", \
                        "0.0477854000, 0.0511439000, 0.0645698000, 0.1064700000, 0.2046740000, 0.5564140000, 2.1824700000", \
                        "0.0619555000, 0.0670257000, 0.0879769000, 0.1579970000, 0.3336280000, 0.7250130000, 2.3478400000", \
                        "0.0722751000, 0.0797796000, 0.1109820000, 0.2190820000, 0.5161060000, 1.1653600000, 2.8213100000", \
                        "0.0611734000, 0.0714662000, 0.1158240000, 0.2767070000, 0.7415150000, 1.8703200000, 4.1696500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023118200, 0.0106890000, 0.0494222000, 0.2285110000, 1.0565500000, 4.8851100000");
                    values("0.0101611000, 0.0113394000, 0.0168724000, 0.0429287000, 0.1629480000, 0.7173310000, 3.2920200000", \
                        "0.0108675000, 0.0118633000, 0.0169243000, 0.0428919000, 0.1629450000, 0.7174660000, 3.2931100000", \
                        "0.0198789000, 0.0212441000, 0.0264394000, 0.0464290000, 0.1629360000, 0.7174770000, 3.2949600000", \
                        "0.0367071000, 0.0388188000, 0.0475960000, 0.0756387000, 0.1713460000, 0.7174240000, 3.2901900000", \
                        "0.0727063000, 0.0761199000, 0.0894386000, 0.1340940000, 0.2548040000, 0.7234510000, 3.2876600000", \
                        "0.1561970000, 0.1609630000, 0.1821540000, 0.2514440000, 0.4411630000, 0.9150200000, 3.2855800000", \
                        "0.3730670000, 0.3789480000, 0.4044780000, 0.5075390000, 0.8036420000, 1.5382500000, 3.5901300000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023118200, 0.0106890000, 0.0494222000, 0.2285110000, 1.0565500000, 4.8851100000");
                    values("0.0094884700, 0.0106382000, 0.0160455000, 0.0413671000, 0.1564540000, 0.6852710000, 3.1351500000", \
                        "0.0121733000, 0.0129259000, 0.0171177000, 0.0414299000, 0.1564840000, 0.6854270000, 3.1316300000", \
                        "0.0242273000, 0.0254561000, 0.0304566000, 0.0478124000, 0.1564040000, 0.6853340000, 3.1379300000", \
                        "0.0458002000, 0.0480243000, 0.0569924000, 0.0837425000, 0.1693840000, 0.6853990000, 3.1401800000", \
                        "0.0875094000, 0.0912077000, 0.1064200000, 0.1551160000, 0.2695960000, 0.6968030000, 3.1328200000", \
                        "0.1797370000, 0.1850290000, 0.2082710000, 0.2888930000, 0.4955110000, 0.9297680000, 3.1387200000", \
                        "0.4134110000, 0.4202850000, 0.4493750000, 0.5678960000, 0.9151370000, 1.6769400000, 3.5349600000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
