/* Written by widedrive characterise from signoff/widedrive.toml and the netlists in build/extracted; do not edit. */
library ("widedrive__ff_n40C_1v95") {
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
    default_operating_conditions : "ff_n40C_1v95";
    operating_conditions ("ff_n40C_1v95") {
        voltage : 1.9500000000;
        process : 1.0000000000;
        temperature : -40.0000000000;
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
    voltage_map("VPB", 1.9500000000);
    voltage_map("VPWR", 1.9500000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : -40.0000000000;
    nom_voltage : 1.9500000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;

    cell ("widedrive__inv_8") {
        leakage_power () {
            value : 0.8688020000;
            when : "A";
        }
        leakage_power () {
            value : 0.0390499000;
            when : "!A";
        }
        area : 15.0144000000;
        cell_leakage_power : 0.4539259500;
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
            capacitance : 0.0189141795;
            direction : "input";
            fall_capacitance : 0.0188493846;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0189789744;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0018661000, 0.0069646700, 0.0259935000, 0.0970131000, 0.3620730000, 1.3513300000");
                    values("-0.0168983954, -0.0164565059, -0.0151906829, -0.0132107891, -0.0120034897, -0.0113837024, -0.0108630896", \
                        "-0.0183184148, -0.0180171788, -0.0169869743, -0.0146878070, -0.0125470621, -0.0115801162, -0.0113702359", \
                        "-0.0177613810, -0.0178866098, -0.0178106183, -0.0162662183, -0.0135621378, -0.0118588915, -0.0114223432", \
                        "-0.0092409862, -0.0100473502, -0.0123077943, -0.0152111298, -0.0142130498, -0.0121819225, -0.0113413147", \
                        "0.0175821528, 0.0160912218, 0.0113797408, 0.0003239369, -0.0102396167, -0.0111155299, -0.0102012901", \
                        "0.0861195886, 0.0839385136, 0.0766694986, 0.0567630869, 0.0199322669, -0.0021884707, -0.0067195513", \
                        "0.2497887363, 0.2470548363, 0.2374861863, 0.2083453863, 0.1402866813, 0.0461601813, 0.0109080987");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0018661000, 0.0069646700, 0.0259935000, 0.0970131000, 0.3620730000, 1.3513300000");
                    values("0.0560752963, 0.0564717586, 0.0578084641, 0.0607199704, 0.0634137743, 0.0639417166, 0.0633917599", \
                        "0.0568747630, 0.0569603212, 0.0573856942, 0.0591297355, 0.0621501644, 0.0645345068, 0.0648347501", \
                        "0.0608347925, 0.0606639142, 0.0602445277, 0.0599385727, 0.0613954917, 0.0637135340, 0.0649907273", \
                        "0.0723093651, 0.0718461758, 0.0705202692, 0.0677571192, 0.0647864032, 0.0646377815, 0.0658291748", \
                        "0.1014857798, 0.1006298058, 0.0980289073, 0.0921135823, 0.0822114823, 0.0728569106, 0.0695340539", \
                        "0.1716594059, 0.1704173866, 0.1663186036, 0.1556865869, 0.1360327319, 0.1081394288, 0.0863037752", \
                        "0.3360971637, 0.3345388563, 0.3291315063, 0.3129371463, 0.2779837863, 0.2214786363, 0.1533051327");
                }
            }
            max_capacitance : 1.4129300437;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0018661000, 0.0069646700, 0.0259935000, 0.0970131000, 0.3620730000, 1.3513300000");
                    values("0.0097926700, 0.0104022000, 0.0124504000, 0.0191228000, 0.0423334000, 0.1276640000, 0.4465920000", \
                        "0.0111310000, 0.0120586000, 0.0149697000, 0.0225972000, 0.0459340000, 0.1314920000, 0.4504140000", \
                        "0.0103269000, 0.0116693000, 0.0160245000, 0.0277490000, 0.0544456000, 0.1401090000, 0.4590030000", \
                        "0.0047290200, 0.0066254100, 0.0127710000, 0.0298414000, 0.0696380000, 0.1601100000, 0.4791760000", \
                        "-0.0133378000, -0.0106519000, -0.0018792600, 0.0225488000, 0.0806496000, 0.2045130000, 0.5251130000", \
                        "-0.0618053000, -0.0581109000, -0.0458315000, -0.0110323000, 0.0724161000, 0.2549440000, 0.6322090000", \
                        "-0.1810870000, -0.1763590000, -0.1601680000, -0.1119680000, 0.0073929200, 0.2702830000, 0.8240850000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0018661000, 0.0069646700, 0.0259935000, 0.0970131000, 0.3620730000, 1.3513300000");
                    values("0.0142578000, 0.0153806000, 0.0194025000, 0.0333904000, 0.0823600000, 0.2618690000, 0.9309010000", \
                        "0.0190162000, 0.0202021000, 0.0239900000, 0.0374716000, 0.0865108000, 0.2660880000, 0.9353060000", \
                        "0.0258105000, 0.0275608000, 0.0332315000, 0.0486250000, 0.0968875000, 0.2766840000, 0.9455760000", \
                        "0.0388336000, 0.0409877000, 0.0482950000, 0.0698380000, 0.1227850000, 0.3014650000, 0.9697810000", \
                        "0.0661427000, 0.0688676000, 0.0779789000, 0.1054800000, 0.1785320000, 0.3608330000, 1.0273300000", \
                        "0.1236400000, 0.1272150000, 0.1392560000, 0.1746780000, 0.2702680000, 0.5028120000, 1.1632300000", \
                        "0.2490840000, 0.2535880000, 0.2690730000, 0.3162410000, 0.4394440000, 0.7544390000, 1.4875600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0018661000, 0.0069646700, 0.0259935000, 0.0970131000, 0.3620730000, 1.3513300000");
                    values("0.0042914700, 0.0047949000, 0.0069236400, 0.0154307000, 0.0475945000, 0.1678630000, 0.6173740000", \
                        "0.0068065900, 0.0074270500, 0.0095228000, 0.0164668000, 0.0475942000, 0.1678360000, 0.6175890000", \
                        "0.0107946000, 0.0117266000, 0.0147285000, 0.0232547000, 0.0497589000, 0.1678570000, 0.6169570000", \
                        "0.0185811000, 0.0198241000, 0.0239075000, 0.0356010000, 0.0653980000, 0.1693780000, 0.6175480000", \
                        "0.0341567000, 0.0358472000, 0.0415913000, 0.0574215000, 0.0973519000, 0.1972200000, 0.6167640000", \
                        "0.0670464000, 0.0692227000, 0.0767378000, 0.0989559000, 0.1528070000, 0.2823130000, 0.6500620000", \
                        "0.1419250000, 0.1438530000, 0.1521130000, 0.1805540000, 0.2557180000, 0.4284100000, 0.8431780000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0018661000, 0.0069646700, 0.0259935000, 0.0970131000, 0.3620730000, 1.3513300000");
                    values("0.0087544500, 0.0100973000, 0.0152350000, 0.0346410000, 0.1068180000, 0.3758940000, 1.3802200000", \
                        "0.0113081000, 0.0122609000, 0.0163344000, 0.0346585000, 0.1068160000, 0.3758760000, 1.3802600000", \
                        "0.0173665000, 0.0189417000, 0.0239313000, 0.0384065000, 0.1068140000, 0.3758750000, 1.3803800000", \
                        "0.0249558000, 0.0269861000, 0.0339816000, 0.0538801000, 0.1123630000, 0.3759130000, 1.3802600000", \
                        "0.0407627000, 0.0429855000, 0.0511736000, 0.0775380000, 0.1447510000, 0.3791550000, 1.3800200000", \
                        "0.0752110000, 0.0777685000, 0.0869779000, 0.1180080000, 0.2095540000, 0.4349080000, 1.3804400000", \
                        "0.1523190000, 0.1549530000, 0.1651380000, 0.2007230000, 0.3114100000, 0.6092410000, 1.4438100000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("widedrive__buf_8") {
        leakage_power () {
            value : 0.3310620000;
            when : "A";
        }
        leakage_power () {
            value : 0.8844420000;
            when : "!A";
        }
        area : 22.5216000000;
        cell_leakage_power : 0.6077520000;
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
            capacitance : 0.0067166410;
            direction : "input";
            fall_capacitance : 0.0065305128;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0069027692;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0792511916, 0.0784945916, 0.0770492516, 0.0793778481, 0.0818665714, 0.0828174068, 0.0828682857", \
                        "0.0788377732, 0.0780645982, 0.0765434032, 0.0786506747, 0.0811926160, 0.0827514784, 0.0829644023", \
                        "0.0796988414, 0.0790064979, 0.0772518879, 0.0786476362, 0.0815685241, 0.0847733815, 0.0850904354", \
                        "0.0911023968, 0.0898403568, 0.0861203418, 0.0846258001, 0.0872046580, 0.0889255654, 0.1016984393", \
                        "0.1247887585, 0.1230737335, 0.1170312685, 0.1088420485, 0.1094923564, 0.1131219238, 0.1250681927", \
                        "0.2164143768, 0.2143142268, 0.2061983268, 0.1877387568, 0.1818520968, 0.1831111392, 0.1832053081", \
                        "0.4822638799, 0.4797639799, 0.4694445799, 0.4376556799, 0.4042385299, 0.3994008973, 0.3985448312");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0517563106, 0.0519061466, 0.0529012316, 0.0563181231, 0.0590102314, 0.0601352018, 0.0603399357", \
                        "0.0514009593, 0.0515423752, 0.0524064982, 0.0554985197, 0.0584544460, 0.0594721834, 0.0597159173", \
                        "0.0526516472, 0.0525871959, 0.0526699929, 0.0544151812, 0.0576685441, 0.0592771315, 0.0596183654", \
                        "0.0590033434, 0.0586635618, 0.0578242818, 0.0574613251, 0.0597022480, 0.0619094854, 0.0622117193", \
                        "0.0864291073, 0.0855783730, 0.0833573035, 0.0799855585, 0.0789912364, 0.0796150738, 0.0815748077", \
                        "0.1775339879, 0.1757681088, 0.1705655868, 0.1622766318, 0.1536316968, 0.1520564142, 0.1504866481", \
                        "0.4470187707, 0.4445209474, 0.4348350049, 0.4151801749, 0.3917312299, 0.3738461473, 0.3710478812");
                }
            }
            max_capacitance : 1.4212784917;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0650149000, 0.0668024000, 0.0737572000, 0.0954954000, 0.1615990000, 0.4348430000, 1.6987100000", \
                        "0.0707357000, 0.0725191000, 0.0794332000, 0.1011340000, 0.1672600000, 0.4407580000, 1.7040300000", \
                        "0.0897065000, 0.0914856000, 0.0983586000, 0.1199930000, 0.1862150000, 0.4605620000, 1.7246300000", \
                        "0.1369530000, 0.1389370000, 0.1465870000, 0.1703110000, 0.2381810000, 0.5126080000, 1.7741000000", \
                        "0.2299580000, 0.2322820000, 0.2413610000, 0.2700840000, 0.3454330000, 0.6217630000, 1.8928500000", \
                        "0.4484620000, 0.4512070000, 0.4621670000, 0.4973020000, 0.5887650000, 0.8692720000, 2.1429000000", \
                        "0.9946320000, 0.9979960000, 1.0119500000, 1.0586900000, 1.1854200000, 1.5066600000, 2.7843700000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0392092000, 0.0411126000, 0.0487414000, 0.0778610000, 0.2022130000, 0.7743090000, 3.4285300000", \
                        "0.0442427000, 0.0461403000, 0.0537280000, 0.0827436000, 0.2071690000, 0.7795300000, 3.4337900000", \
                        "0.0550230000, 0.0569582000, 0.0645607000, 0.0933748000, 0.2178060000, 0.7906780000, 3.4450600000", \
                        "0.0612542000, 0.0634829000, 0.0719486000, 0.1012160000, 0.2256070000, 0.7994280000, 3.4526000000", \
                        "0.0404508000, 0.0428929000, 0.0530097000, 0.0859617000, 0.2109020000, 0.7847390000, 3.4393600000", \
                        "-0.0784590000, -0.0757374000, -0.0643216000, -0.0228431000, 0.1100990000, 0.6901130000, 3.3471300000", \
                        "-0.5040590000, -0.5008060000, -0.4870790000, -0.4361020000, -0.2735470000, 0.3359030000, 3.0167700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0142190000, 0.0153625000, 0.0201357000, 0.0382154000, 0.1159070000, 0.4958200000, 2.2750800000", \
                        "0.0142159000, 0.0153660000, 0.0201354000, 0.0382248000, 0.1159330000, 0.4960760000, 2.2756900000", \
                        "0.0142514000, 0.0153947000, 0.0202178000, 0.0383206000, 0.1159350000, 0.4962690000, 2.2782500000", \
                        "0.0190450000, 0.0201951000, 0.0249398000, 0.0424483000, 0.1172090000, 0.4964920000, 2.2790800000", \
                        "0.0272634000, 0.0285570000, 0.0340371000, 0.0534712000, 0.1242900000, 0.4970380000, 2.2778700000", \
                        "0.0415086000, 0.0429481000, 0.0491229000, 0.0714941000, 0.1424320000, 0.5007750000, 2.2783000000", \
                        "0.0755927000, 0.0769451000, 0.0839668000, 0.1117040000, 0.1979080000, 0.5304070000, 2.2828600000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0128115000, 0.0145780000, 0.0226612000, 0.0610061000, 0.2452530000, 1.1036400000, 5.0874500000", \
                        "0.0127847000, 0.0145393000, 0.0226556000, 0.0610123000, 0.2452490000, 1.1037700000, 5.0879100000", \
                        "0.0141788000, 0.0159164000, 0.0237858000, 0.0613691000, 0.2452560000, 1.1038300000, 5.0886200000", \
                        "0.0181450000, 0.0200233000, 0.0276443000, 0.0632450000, 0.2456760000, 1.1036500000, 5.0870700000", \
                        "0.0249162000, 0.0272088000, 0.0363945000, 0.0704408000, 0.2476430000, 1.1040400000, 5.0883400000", \
                        "0.0396200000, 0.0416523000, 0.0519053000, 0.0913508000, 0.2607560000, 1.1095500000, 5.0867200000", \
                        "0.0743276000, 0.0764448000, 0.0861313000, 0.1337120000, 0.3056160000, 1.1548100000, 5.0962900000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("widedrive__clkbuf_16") {
        leakage_power () {
            value : 0.4253240000;
            when : "A";
        }
        leakage_power () {
            value : 1.8465100000;
            when : "!A";
        }
        area : 30.0288000000;
        cell_leakage_power : 1.1359170000;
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
            capacitance : 0.0060893846;
            direction : "input";
            fall_capacitance : 0.0058640513;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0063147179;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019843600, 0.0078753400, 0.0312550000, 0.1240420000, 0.4922870000, 1.9537400000");
                    values("0.1235145003, 0.1224784653, 0.1193789403, 0.1172192558, 0.1217252369, 0.1267646789, 0.1285506622", \
                        "0.1234758656, 0.1224402206, 0.1193543456, 0.1169737261, 0.1214164545, 0.1263260106, 0.1284578175", \
                        "0.1236698337, 0.1229428141, 0.1198493341, 0.1169080703, 0.1209444975, 0.1260149287, 0.1288709655", \
                        "0.1258327778, 0.1247409728, 0.1214794028, 0.1178166390, 0.1208026012, 0.1264005074, 0.1315195192", \
                        "0.1445986114, 0.1430785864, 0.1380027364, 0.1284845914, 0.1270684286, 0.1317831798, 0.1338865166", \
                        "0.1882349411, 0.1862950811, 0.1794359561, 0.1618082808, 0.1495069008, 0.1510293723, 0.1590012341", \
                        "0.2785237280, 0.2762636780, 0.2680385780, 0.2435426780, 0.2109346895, 0.2048253395, 0.2095984213");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019843600, 0.0078753400, 0.0312550000, 0.1240420000, 0.4922870000, 1.9537400000");
                    values("0.1119987851, 0.1115888268, 0.1104783603, 0.1095128558, 0.1113658619, 0.1148240489, 0.1163892922", \
                        "0.1117442483, 0.1113360431, 0.1102273706, 0.1092088261, 0.1111103145, 0.1142077356, 0.1158822675", \
                        "0.1113688086, 0.1110813541, 0.1099772641, 0.1086942803, 0.1102347075, 0.1136558287, 0.1153362105", \
                        "0.1159743286, 0.1154575298, 0.1139541578, 0.1113833940, 0.1106245762, 0.1136322974, 0.1152970792", \
                        "0.1306842694, 0.1298195224, 0.1272005164, 0.1220474464, 0.1167901736, 0.1165862448, 0.1182412766", \
                        "0.1635790358, 0.1622857841, 0.1581390311, 0.1494595158, 0.1382208858, 0.1317662973, 0.1288485791", \
                        "0.2490650488, 0.2473768850, 0.2414097680, 0.2267835980, 0.2064828395, 0.1879168895, 0.1813799713");
                }
            }
            max_capacitance : 3.2453742450;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019843600, 0.0078753400, 0.0312550000, 0.1240420000, 0.4922870000, 1.9537400000");
                    values("0.0792869000, 0.0803557000, 0.0841731000, 0.0964017000, 0.1281010000, 0.2165870000, 0.5418430000", \
                        "0.0836683000, 0.0847367000, 0.0885584000, 0.1007060000, 0.1323740000, 0.2207700000, 0.5459240000", \
                        "0.0943588000, 0.0954434000, 0.0992693000, 0.1113100000, 0.1429400000, 0.2315390000, 0.5569580000", \
                        "0.1202610000, 0.1213170000, 0.1251210000, 0.1370760000, 0.1686280000, 0.2573750000, 0.5775350000", \
                        "0.1693920000, 0.1705700000, 0.1748330000, 0.1880930000, 0.2223730000, 0.3124760000, 0.6344010000", \
                        "0.2467890000, 0.2481490000, 0.2530400000, 0.2684340000, 0.3092090000, 0.4057660000, 0.7344240000", \
                        "0.3852770000, 0.3867900000, 0.3923720000, 0.4102150000, 0.4582160000, 0.5688560000, 0.8983230000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019843600, 0.0078753400, 0.0312550000, 0.1240420000, 0.4922870000, 1.9537400000");
                    values("0.0667754000, 0.0677771000, 0.0714598000, 0.0833191000, 0.1176510000, 0.2310840000, 0.6720150000", \
                        "0.0702709000, 0.0712719000, 0.0749532000, 0.0868147000, 0.1211400000, 0.2344990000, 0.6757370000", \
                        "0.0787202000, 0.0797209000, 0.0834017000, 0.0952564000, 0.1295600000, 0.2431110000, 0.6845400000", \
                        "0.0973829000, 0.0983860000, 0.1020830000, 0.1139450000, 0.1481070000, 0.2615720000, 0.7031310000", \
                        "0.1185320000, 0.1196030000, 0.1235470000, 0.1365380000, 0.1725030000, 0.2863860000, 0.7290390000", \
                        "0.1294410000, 0.1306270000, 0.1349770000, 0.1493410000, 0.1896480000, 0.3052810000, 0.7480500000", \
                        "0.1064200000, 0.1077640000, 0.1127460000, 0.1291040000, 0.1767460000, 0.3017730000, 0.7469970000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019843600, 0.0078753400, 0.0312550000, 0.1240420000, 0.4922870000, 1.9537400000");
                    values("0.0160875000, 0.0167941000, 0.0194675000, 0.0285290000, 0.0568515000, 0.1664720000, 0.6253240000", \
                        "0.0160856000, 0.0167918000, 0.0194699000, 0.0285286000, 0.0568614000, 0.1666060000, 0.6247330000", \
                        "0.0160571000, 0.0167860000, 0.0194707000, 0.0285638000, 0.0569305000, 0.1665560000, 0.6261280000", \
                        "0.0161864000, 0.0169302000, 0.0196219000, 0.0287303000, 0.0570692000, 0.1665560000, 0.6261980000", \
                        "0.0219112000, 0.0226048000, 0.0252766000, 0.0342748000, 0.0616060000, 0.1677070000, 0.6268330000", \
                        "0.0309102000, 0.0316712000, 0.0345516000, 0.0445688000, 0.0738811000, 0.1741980000, 0.6245300000", \
                        "0.0446262000, 0.0452993000, 0.0483157000, 0.0590783000, 0.0926388000, 0.1887740000, 0.6275460000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019843600, 0.0078753400, 0.0312550000, 0.1240420000, 0.4922870000, 1.9537400000");
                    values("0.0162790000, 0.0171553000, 0.0204482000, 0.0317009000, 0.0712506000, 0.2352640000, 0.9052550000", \
                        "0.0163078000, 0.0171883000, 0.0204846000, 0.0317038000, 0.0712729000, 0.2352820000, 0.9056730000", \
                        "0.0163216000, 0.0171956000, 0.0204781000, 0.0317400000, 0.0712969000, 0.2353100000, 0.9061000000", \
                        "0.0174488000, 0.0183335000, 0.0215751000, 0.0326955000, 0.0717683000, 0.2353860000, 0.9056600000", \
                        "0.0222724000, 0.0231616000, 0.0264697000, 0.0380608000, 0.0758231000, 0.2362300000, 0.9062800000", \
                        "0.0302609000, 0.0310359000, 0.0344136000, 0.0470344000, 0.0851882000, 0.2391750000, 0.9069880000", \
                        "0.0450406000, 0.0458049000, 0.0490705000, 0.0622136000, 0.1055610000, 0.2524240000, 0.9083250000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("widedrive__clkinv_16") {
        leakage_power () {
            value : 1.8348600000;
            when : "A";
        }
        leakage_power () {
            value : 0.0621340000;
            when : "!A";
        }
        area : 22.5216000000;
        cell_leakage_power : 0.9484970000;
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
            capacitance : 0.0346003846;
            direction : "input";
            fall_capacitance : 0.0345047179;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0346960513;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0021289100, 0.0090644900, 0.0385949000, 0.1643300000, 0.6996870000, 2.9791300000");
                    values("-0.0403005912, -0.0396742512, -0.0373414662, -0.0325726036, -0.0292905480, -0.0278527080, -0.0266235887", \
                        "-0.0429081518, -0.0425312168, -0.0409491818, -0.0361294242, -0.0306214436, -0.0278897786, -0.0274644493", \
                        "-0.0419554294, -0.0421460018, -0.0421323518, -0.0394688468, -0.0329607194, -0.0280953648, -0.0279395168", \
                        "-0.0261839964, -0.0274162014, -0.0315166508, -0.0373908308, -0.0349080990, -0.0294448745, -0.0273401965", \
                        "0.0237999165, 0.0216110415, 0.0134752320, -0.0086652127, -0.0286059517, -0.0281942021, -0.0255653641", \
                        "0.1515635209, 0.1484959759, 0.1364722759, 0.0977711291, 0.0209302091, -0.0144207061, -0.0166115466", \
                        "0.4560487466, 0.4523690966, 0.4373248466, 0.3829245179, 0.2379108179, 0.0567620579, 0.0083391744");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0021289100, 0.0090644900, 0.0385949000, 0.1643300000, 0.6996870000, 2.9791300000");
                    values("0.1055811981, 0.1061054478, 0.1081630488, 0.1133113814, 0.1177815720, 0.1186172520, 0.1186908013", \
                        "0.1076390066, 0.1077236542, 0.1082798332, 0.1111694808, 0.1162722514, 0.1191827314, 0.1201922807", \
                        "0.1159542563, 0.1156488367, 0.1147566532, 0.1138070032, 0.1163480506, 0.1195325052, 0.1210502332", \
                        "0.1385883458, 0.1378657206, 0.1353918442, 0.1296820492, 0.1235531910, 0.1229838955, 0.1249111235", \
                        "0.1942791345, 0.1931559345, 0.1889475615, 0.1772459933, 0.1566619883, 0.1389151429, 0.1335493709", \
                        "0.3256745905, 0.3242275579, 0.3185195959, 0.2999169041, 0.2589226391, 0.2022505604, 0.1624672884", \
                        "0.6315954744, 0.6298815551, 0.6229024466, 0.5976643679, 0.5295762179, 0.4084227179, 0.2774964459");
                }
            }
            max_capacitance : 3.1149406448;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0021289100, 0.0090644900, 0.0385949000, 0.1643300000, 0.6996870000, 2.9791300000");
                    values("0.0110729000, 0.0115889000, 0.0135946000, 0.0209182000, 0.0492737000, 0.1677310000, 0.6727280000", \
                        "0.0128771000, 0.0135933000, 0.0162313000, 0.0242378000, 0.0527984000, 0.1715500000, 0.6770010000", \
                        "0.0127829000, 0.0138211000, 0.0177405000, 0.0298710000, 0.0612463000, 0.1798960000, 0.6860550000", \
                        "0.0089987700, 0.0104182000, 0.0157919000, 0.0331221000, 0.0784488000, 0.2003180000, 0.7053800000", \
                        "-0.0043974400, -0.0024415100, 0.0050463100, 0.0291496000, 0.0944401000, 0.2470810000, 0.7528020000", \
                        "-0.0414235000, -0.0388302000, -0.0286576000, 0.0048651100, 0.0961576000, 0.3197940000, 0.8603710000", \
                        "-0.1329620000, -0.1298100000, -0.1170360000, -0.0719552000, 0.0557244000, 0.3715570000, 1.1024900000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0021289100, 0.0090644900, 0.0385949000, 0.1643300000, 0.6996870000, 2.9791300000");
                    values("0.0125340000, 0.0131776000, 0.0157222000, 0.0254257000, 0.0640360000, 0.2258000000, 0.9132040000", \
                        "0.0163768000, 0.0172156000, 0.0202418000, 0.0298012000, 0.0684219000, 0.2300590000, 0.9178290000", \
                        "0.0217988000, 0.0229165000, 0.0271488000, 0.0403570000, 0.0791038000, 0.2404910000, 0.9282470000", \
                        "0.0325091000, 0.0338823000, 0.0391759000, 0.0570330000, 0.1052280000, 0.2657790000, 0.9531580000", \
                        "0.0539516000, 0.0557664000, 0.0627044000, 0.0856777000, 0.1526430000, 0.3251490000, 1.0106500000", \
                        "0.0980449000, 0.1004070000, 0.1096260000, 0.1404940000, 0.2285970000, 0.4607060000, 1.1447900000", \
                        "0.1936690000, 0.1965020000, 0.2080310000, 0.2490890000, 0.3672040000, 0.6826510000, 1.4649600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0021289100, 0.0090644900, 0.0385949000, 0.1643300000, 0.6996870000, 2.9791300000");
                    values("0.0045939500, 0.0050475700, 0.0070822100, 0.0162335000, 0.0559849000, 0.2251170000, 0.9466450000", \
                        "0.0069809900, 0.0074884400, 0.0093088100, 0.0169701000, 0.0559761000, 0.2250530000, 0.9459580000", \
                        "0.0109291000, 0.0117190000, 0.0144897000, 0.0235488000, 0.0573517000, 0.2253250000, 0.9485660000", \
                        "0.0187050000, 0.0196522000, 0.0233886000, 0.0357106000, 0.0712712000, 0.2252280000, 0.9479330000", \
                        "0.0348591000, 0.0360963000, 0.0409359000, 0.0571650000, 0.1041710000, 0.2442260000, 0.9465560000", \
                        "0.0702984000, 0.0717847000, 0.0775187000, 0.0991119000, 0.1598190000, 0.3284500000, 0.9577500000", \
                        "0.1532630000, 0.1543380000, 0.1591950000, 0.1841390000, 0.2650960000, 0.4843240000, 1.0996400000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0021289100, 0.0090644900, 0.0385949000, 0.1643300000, 0.6996870000, 2.9791300000");
                    values("0.0061931600, 0.0068598600, 0.0098325200, 0.0234124000, 0.0817067000, 0.3276410000, 1.3759700000", \
                        "0.0098225500, 0.0102526000, 0.0123147000, 0.0238869000, 0.0817192000, 0.3277010000, 1.3741800000", \
                        "0.0148036000, 0.0158168000, 0.0193946000, 0.0302077000, 0.0818532000, 0.3277890000, 1.3763500000", \
                        "0.0233150000, 0.0244347000, 0.0291721000, 0.0449804000, 0.0915331000, 0.3278500000, 1.3744900000", \
                        "0.0414523000, 0.0427697000, 0.0480593000, 0.0681437000, 0.1276340000, 0.3344510000, 1.3743600000", \
                        "0.0803224000, 0.0818355000, 0.0882797000, 0.1123000000, 0.1903630000, 0.4008790000, 1.3765400000", \
                        "0.1670840000, 0.1687140000, 0.1756840000, 0.2043600000, 0.3002040000, 0.5816180000, 1.4456800000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
