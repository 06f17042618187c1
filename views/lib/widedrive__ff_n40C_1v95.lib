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
            capacitance : 0.0191460256;
            direction : "input";
            fall_capacitance : 0.0191457436;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0191463077;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0018661000, 0.0069646700, 0.0259935000, 0.0970131000, 0.3620730000, 1.3513300000");
                    values("-0.0168983650, -0.0164564755, -0.0151906525, -0.0131925460, -0.0120034897, -0.0115892504, -0.0108630896", \
                        "-0.0183183843, -0.0180171288, -0.0169868658, -0.0146878070, -0.0125470621, -0.0116685487, -0.0113702359", \
                        "-0.0177617123, -0.0178897688, -0.0178089413, -0.0162670958, -0.0135621378, -0.0118648975, -0.0114223432", \
                        "-0.0092405962, -0.0100475452, -0.0123077943, -0.0152111298, -0.0142150495, -0.0121784320, -0.0113413147", \
                        "0.0175821528, 0.0160912218, 0.0113843321, 0.0003258236, -0.0102397834, -0.0111194299, -0.0102012901", \
                        "0.0861200068, 0.0839389318, 0.0766749269, 0.0567467069, 0.0199252469, -0.0021884707, -0.0067195513", \
                        "0.2497887363, 0.2470548363, 0.2374861863, 0.2083453863, 0.1402866813, 0.0461601813, 0.0109080987");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0018661000, 0.0069646700, 0.0259935000, 0.0970131000, 0.3620730000, 1.3513300000");
                    values("0.0560750771, 0.0564717500, 0.0578086310, 0.0607178360, 0.0634137743, 0.0646437766, 0.0633917599", \
                        "0.0568730814, 0.0569584992, 0.0573753312, 0.0591270055, 0.0621501644, 0.0641893568, 0.0648347501", \
                        "0.0608335018, 0.0606643042, 0.0602453077, 0.0599387677, 0.0613954917, 0.0636998840, 0.0649907273", \
                        "0.0723095777, 0.0718464293, 0.0705202692, 0.0677571192, 0.0647879915, 0.0646436315, 0.0658291748", \
                        "0.1014857798, 0.1006298058, 0.0980299106, 0.0921143906, 0.0822111206, 0.0728510606, 0.0695340539", \
                        "0.1716595219, 0.1704176878, 0.1663267619, 0.1556793719, 0.1360229819, 0.1081394288, 0.0863037752", \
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
                    values("0.0097926700, 0.0104022000, 0.0124504000, 0.0191235000, 0.0423334000, 0.1278060000, 0.4465920000", \
                        "0.0111310000, 0.0120586000, 0.0149697000, 0.0225965000, 0.0459340000, 0.1313810000, 0.4504140000", \
                        "0.0103237000, 0.0116739000, 0.0160282000, 0.0277516000, 0.0544456000, 0.1401020000, 0.4590030000", \
                        "0.0047280200, 0.0066247900, 0.0127710000, 0.0298414000, 0.0696432000, 0.1601140000, 0.4791760000", \
                        "-0.0133378000, -0.0106519000, -0.0018794100, 0.0225487000, 0.0806495000, 0.2045130000, 0.5251130000", \
                        "-0.0618053000, -0.0581109000, -0.0458386000, -0.0110056000, 0.0724356000, 0.2549440000, 0.6322090000", \
                        "-0.1810870000, -0.1763590000, -0.1601680000, -0.1119680000, 0.0073929200, 0.2702830000, 0.8240850000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0018661000, 0.0069646700, 0.0259935000, 0.0970131000, 0.3620730000, 1.3513300000");
                    values("0.0142578000, 0.0153806000, 0.0194025000, 0.0333935000, 0.0823600000, 0.2619380000, 0.9309010000", \
                        "0.0190162000, 0.0202021000, 0.0239900000, 0.0374729000, 0.0865108000, 0.2662350000, 0.9353060000", \
                        "0.0258111000, 0.0275610000, 0.0332313000, 0.0486248000, 0.0968875000, 0.2767360000, 0.9455760000", \
                        "0.0388335000, 0.0409876000, 0.0482950000, 0.0698380000, 0.1227910000, 0.3014820000, 0.9697810000", \
                        "0.0661427000, 0.0688676000, 0.0779789000, 0.1054800000, 0.1785320000, 0.3608240000, 1.0273300000", \
                        "0.1236400000, 0.1272150000, 0.1392610000, 0.1746910000, 0.2702650000, 0.5028120000, 1.1632300000", \
                        "0.2490840000, 0.2535880000, 0.2690730000, 0.3162410000, 0.4394440000, 0.7544390000, 1.4875600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0018661000, 0.0069646700, 0.0259935000, 0.0970131000, 0.3620730000, 1.3513300000");
                    values("0.0042914700, 0.0047949000, 0.0069236400, 0.0154167000, 0.0475945000, 0.1677530000, 0.6173740000", \
                        "0.0068065900, 0.0074270500, 0.0095228000, 0.0164651000, 0.0475942000, 0.1677960000, 0.6175890000", \
                        "0.0108291000, 0.0117068000, 0.0147307000, 0.0232561000, 0.0497589000, 0.1677760000, 0.6169570000", \
                        "0.0185688000, 0.0198133000, 0.0239075000, 0.0356010000, 0.0654149000, 0.1692840000, 0.6175480000", \
                        "0.0341567000, 0.0358472000, 0.0415916000, 0.0574216000, 0.0973519000, 0.1971180000, 0.6167640000", \
                        "0.0670464000, 0.0692227000, 0.0768201000, 0.0987870000, 0.1526720000, 0.2823130000, 0.6500620000", \
                        "0.1419250000, 0.1438530000, 0.1521130000, 0.1805540000, 0.2557180000, 0.4284100000, 0.8431780000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0018661000, 0.0069646700, 0.0259935000, 0.0970131000, 0.3620730000, 1.3513300000");
                    values("0.0087544500, 0.0100973000, 0.0152350000, 0.0346373000, 0.1068180000, 0.3758700000, 1.3802200000", \
                        "0.0113081000, 0.0122609000, 0.0163346000, 0.0346567000, 0.1068160000, 0.3758910000, 1.3802600000", \
                        "0.0173928000, 0.0189285000, 0.0239296000, 0.0384088000, 0.1068140000, 0.3758900000, 1.3803800000", \
                        "0.0249550000, 0.0269789000, 0.0339816000, 0.0538801000, 0.1123630000, 0.3758760000, 1.3802600000", \
                        "0.0407627000, 0.0429855000, 0.0511736000, 0.0775380000, 0.1447510000, 0.3791170000, 1.3800200000", \
                        "0.0752110000, 0.0777685000, 0.0871919000, 0.1178280000, 0.2093900000, 0.4349080000, 1.3804400000", \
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
            capacitance : 0.0069345385;
            direction : "input";
            fall_capacitance : 0.0069343590;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0069347179;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0792511916, 0.0784945916, 0.0770492516, 0.0793663353, 0.0818585660, 0.0827370668, 0.0828682857", \
                        "0.0788377732, 0.0780645982, 0.0765434032, 0.0786473519, 0.0812101726, 0.0820740484, 0.0829644023", \
                        "0.0796988414, 0.0790068800, 0.0772520750, 0.0786426200, 0.0815724308, 0.0829513015, 0.0850904354", \
                        "0.0911023889, 0.0898403489, 0.0861270947, 0.0846261797, 0.0872038780, 0.0893771854, 0.1016984393", \
                        "0.1247858231, 0.1230746981, 0.1170345664, 0.1088486614, 0.1094915764, 0.1118602738, 0.1250681927", \
                        "0.2164143768, 0.2143161768, 0.2062002768, 0.1877396592, 0.1818529992, 0.1829719901, 0.1832053081", \
                        "0.4822623282, 0.4797741282, 0.4694410782, 0.4376599782, 0.4042389282, 0.3993132282, 0.3985448312");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0517563106, 0.0519061466, 0.0529012316, 0.0563202603, 0.0590277710, 0.0602132018, 0.0603399357", \
                        "0.0514009593, 0.0515423752, 0.0524064982, 0.0554983169, 0.0584739526, 0.0590236834, 0.0597159173", \
                        "0.0526516472, 0.0525871880, 0.0526699850, 0.0543933950, 0.0576295508, 0.0594136315, 0.0596183654", \
                        "0.0590031406, 0.0586633589, 0.0578390297, 0.0574632647, 0.0596983480, 0.0616949854, 0.0622117193", \
                        "0.0864279464, 0.0855781871, 0.0833645014, 0.0799956814, 0.0789892864, 0.0805705738, 0.0815748077", \
                        "0.1775384417, 0.1757723208, 0.1705731918, 0.1622796792, 0.1536281142, 0.1511789951, 0.1504866481", \
                        "0.4470136524, 0.4445216772, 0.4348342332, 0.4151792082, 0.3917316282, 0.3736707282, 0.3710478812");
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
                    values("0.0650149000, 0.0668024000, 0.0737572000, 0.0954956000, 0.1616120000, 0.4346530000, 1.6987100000", \
                        "0.0707357000, 0.0725191000, 0.0794332000, 0.1011340000, 0.1672730000, 0.4404740000, 1.7040300000", \
                        "0.0897065000, 0.0914856000, 0.0983586000, 0.1199920000, 0.1862040000, 0.4595880000, 1.7246300000", \
                        "0.1369530000, 0.1389370000, 0.1465850000, 0.1703110000, 0.2381750000, 0.5116830000, 1.7741000000", \
                        "0.2299530000, 0.2322730000, 0.2413560000, 0.2700770000, 0.3454310000, 0.6205470000, 1.8928500000", \
                        "0.4484670000, 0.4512150000, 0.4621640000, 0.4973020000, 0.5887650000, 0.8684400000, 2.1429000000", \
                        "0.9946440000, 0.9979880000, 1.0119400000, 1.0586800000, 1.1854200000, 1.5062000000, 2.7843700000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0392092000, 0.0411126000, 0.0487414000, 0.0778610000, 0.2022150000, 0.7741460000, 3.4285300000", \
                        "0.0442427000, 0.0461403000, 0.0537280000, 0.0827436000, 0.2071790000, 0.7794140000, 3.4337900000", \
                        "0.0550230000, 0.0569582000, 0.0645607000, 0.0933622000, 0.2177950000, 0.7901550000, 3.4450600000", \
                        "0.0612542000, 0.0634829000, 0.0719582000, 0.1012110000, 0.2256030000, 0.7979360000, 3.4526000000", \
                        "0.0404488000, 0.0428909000, 0.0530126000, 0.0859736000, 0.2108980000, 0.7832960000, 3.4393600000", \
                        "-0.0784522000, -0.0757392000, -0.0643255000, -0.0228258000, 0.1101090000, 0.6890050000, 3.3471300000", \
                        "-0.5040480000, -0.5008100000, -0.4870620000, -0.4361010000, -0.2735480000, 0.3353460000, 3.0167700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0142190000, 0.0153625000, 0.0201357000, 0.0382153000, 0.1159060000, 0.4952530000, 2.2750800000", \
                        "0.0142159000, 0.0153660000, 0.0201354000, 0.0382248000, 0.1159070000, 0.4952570000, 2.2756900000", \
                        "0.0142514000, 0.0153947000, 0.0202178000, 0.0383047000, 0.1159150000, 0.4952510000, 2.2782500000", \
                        "0.0190450000, 0.0201951000, 0.0250123000, 0.0424592000, 0.1172010000, 0.4952550000, 2.2790800000", \
                        "0.0272911000, 0.0285540000, 0.0340824000, 0.0535047000, 0.1243060000, 0.4963360000, 2.2778700000", \
                        "0.0415046000, 0.0429387000, 0.0490953000, 0.0714941000, 0.1424320000, 0.4991690000, 2.2783000000", \
                        "0.0755405000, 0.0768911000, 0.0840989000, 0.1117150000, 0.1978910000, 0.5285940000, 2.2828600000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0128115000, 0.0145780000, 0.0226612000, 0.0610061000, 0.2452500000, 1.1034300000, 5.0874500000", \
                        "0.0127847000, 0.0145393000, 0.0226556000, 0.0610123000, 0.2452500000, 1.1034300000, 5.0879100000", \
                        "0.0141788000, 0.0159164000, 0.0237858000, 0.0613685000, 0.2452560000, 1.1034300000, 5.0886200000", \
                        "0.0181450000, 0.0200233000, 0.0277117000, 0.0632370000, 0.2456740000, 1.1034300000, 5.0870700000", \
                        "0.0249639000, 0.0271731000, 0.0364465000, 0.0704636000, 0.2476470000, 1.1037900000, 5.0883400000", \
                        "0.0395529000, 0.0416378000, 0.0518661000, 0.0912848000, 0.2607410000, 1.1094600000, 5.0867200000", \
                        "0.0745245000, 0.0762783000, 0.0860499000, 0.1337300000, 0.3055760000, 1.1543500000, 5.0962900000");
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
            capacitance : 0.0066650769;
            direction : "input";
            fall_capacitance : 0.0066643077;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0066658462;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019843600, 0.0078753400, 0.0312550000, 0.1240420000, 0.4922870000, 1.9537400000");
                    values("0.1242170302, 0.1231714402, 0.1200845902, 0.1171937152, 0.1217394326, 0.1267533640, 0.1285506622", \
                        "0.1239997755, 0.1229543805, 0.1198659705, 0.1170113499, 0.1214264329, 0.1264651293, 0.1284578175", \
                        "0.1240117929, 0.1229628879, 0.1198686279, 0.1168330629, 0.1209191809, 0.1261300007, 0.1288709655", \
                        "0.1258409566, 0.1247540266, 0.1215370047, 0.1178029497, 0.1207866447, 0.1264319244, 0.1315195192", \
                        "0.1446026671, 0.1430848785, 0.1380133185, 0.1284916635, 0.1270556835, 0.1317830068, 0.1338865166", \
                        "0.1882434510, 0.1862984593, 0.1794539593, 0.1617889093, 0.1494849943, 0.1510028523, 0.1590012341", \
                        "0.2785236395, 0.2762635895, 0.2680384895, 0.2435425895, 0.2108371895, 0.2047921895, 0.2095984213");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019843600, 0.0078753400, 0.0312550000, 0.1240420000, 0.4922870000, 1.9537400000");
                    values("0.1122700159, 0.1118610697, 0.1107690502, 0.1095019402, 0.1114067726, 0.1146660940, 0.1163892922", \
                        "0.1119628584, 0.1115526135, 0.1104566355, 0.1092175899, 0.1110830479, 0.1144067193, 0.1158822675", \
                        "0.1114995204, 0.1110910929, 0.1099850529, 0.1086635379, 0.1102308409, 0.1136305007, 0.1153362105", \
                        "0.1159706241, 0.1154543986, 0.1139659347, 0.1113837447, 0.1105992597, 0.1133398194, 0.1152970792", \
                        "0.1306891636, 0.1298132760, 0.1272034935, 0.1220463285, 0.1167735285, 0.1164556168, 0.1182412766", \
                        "0.1635790573, 0.1623002578, 0.1581470893, 0.1494411193, 0.1382013193, 0.1316200473, 0.1288485791", \
                        "0.2490628328, 0.2473741445, 0.2414075345, 0.2267807795, 0.2063580395, 0.1878583895, 0.1813799713");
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
                    values("0.0794532000, 0.0805166000, 0.0843527000, 0.0963914000, 0.1281020000, 0.2166980000, 0.5418430000", \
                        "0.0837606000, 0.0848220000, 0.0886566000, 0.1007140000, 0.1323890000, 0.2209940000, 0.5459240000", \
                        "0.0943769000, 0.0954431000, 0.0992700000, 0.1113080000, 0.1429410000, 0.2315620000, 0.5569580000", \
                        "0.1202620000, 0.1213160000, 0.1251280000, 0.1370750000, 0.1686240000, 0.2573240000, 0.5775350000", \
                        "0.1693870000, 0.1705700000, 0.1748300000, 0.1880910000, 0.2223720000, 0.3123910000, 0.6344010000", \
                        "0.2467920000, 0.2481460000, 0.2530430000, 0.2684520000, 0.3092110000, 0.4057080000, 0.7344240000", \
                        "0.3852770000, 0.3867900000, 0.3923720000, 0.4102150000, 0.4582680000, 0.5688250000, 0.8983230000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019843600, 0.0078753400, 0.0312550000, 0.1240420000, 0.4922870000, 1.9537400000");
                    values("0.0667754000, 0.0677769000, 0.0714596000, 0.0833197000, 0.1176540000, 0.2311400000, 0.6720150000", \
                        "0.0702717000, 0.0712741000, 0.0749555000, 0.0868131000, 0.1211530000, 0.2346470000, 0.6757370000", \
                        "0.0787201000, 0.0797207000, 0.0834018000, 0.0952527000, 0.1295540000, 0.2430620000, 0.6845400000", \
                        "0.0973810000, 0.0983877000, 0.1020870000, 0.1139430000, 0.1480940000, 0.2615180000, 0.7031310000", \
                        "0.1185340000, 0.1196030000, 0.1235520000, 0.1365360000, 0.1724940000, 0.2862870000, 0.7290390000", \
                        "0.1294430000, 0.1306270000, 0.1349690000, 0.1493330000, 0.1896410000, 0.3052200000, 0.7480500000", \
                        "0.1064270000, 0.1077640000, 0.1127450000, 0.1291010000, 0.1767470000, 0.3017060000, 0.7469970000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019843600, 0.0078753400, 0.0312550000, 0.1240420000, 0.4922870000, 1.9537400000");
                    values("0.0160903000, 0.0167969000, 0.0194305000, 0.0285223000, 0.0568463000, 0.1664460000, 0.6253240000", \
                        "0.0160866000, 0.0167926000, 0.0194327000, 0.0285243000, 0.0568390000, 0.1664420000, 0.6247330000", \
                        "0.0160646000, 0.0167858000, 0.0194726000, 0.0285258000, 0.0568654000, 0.1664610000, 0.6261280000", \
                        "0.0161939000, 0.0169231000, 0.0196057000, 0.0287415000, 0.0570323000, 0.1664880000, 0.6261980000", \
                        "0.0219140000, 0.0226271000, 0.0252825000, 0.0342618000, 0.0615503000, 0.1676420000, 0.6268330000", \
                        "0.0308768000, 0.0317123000, 0.0345571000, 0.0444009000, 0.0738398000, 0.1739720000, 0.6245300000", \
                        "0.0446262000, 0.0452993000, 0.0483157000, 0.0590783000, 0.0920705000, 0.1886120000, 0.6275460000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019843600, 0.0078753400, 0.0312550000, 0.1240420000, 0.4922870000, 1.9537400000");
                    values("0.0162858000, 0.0171574000, 0.0204626000, 0.0316819000, 0.0712417000, 0.2352530000, 0.9052550000", \
                        "0.0162793000, 0.0171498000, 0.0204507000, 0.0317013000, 0.0712538000, 0.2352530000, 0.9056730000", \
                        "0.0163216000, 0.0171943000, 0.0204722000, 0.0317096000, 0.0712704000, 0.2352580000, 0.9061000000", \
                        "0.0174708000, 0.0183260000, 0.0216124000, 0.0326920000, 0.0717386000, 0.2353150000, 0.9056600000", \
                        "0.0222955000, 0.0231134000, 0.0264864000, 0.0380615000, 0.0757937000, 0.2361600000, 0.9062800000", \
                        "0.0302289000, 0.0311611000, 0.0344181000, 0.0470113000, 0.0850962000, 0.2391020000, 0.9069880000", \
                        "0.0450040000, 0.0458131000, 0.0490493000, 0.0622496000, 0.1050750000, 0.2523630000, 0.9083250000");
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
            capacitance : 0.0351909487;
            direction : "input";
            fall_capacitance : 0.0351894359;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0351924615;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0021289100, 0.0090644900, 0.0385949000, 0.1643300000, 0.6996870000, 2.9791300000");
                    values("-0.0403004272, -0.0396740872, -0.0373411072, -0.0325070572, -0.0292898234, -0.0282360926, -0.0266235887", \
                        "-0.0429081829, -0.0425310529, -0.0409490179, -0.0361309842, -0.0306213040, -0.0282376732, -0.0274644493", \
                        "-0.0419623118, -0.0421499018, -0.0421387868, -0.0394698218, -0.0330789366, -0.0289397207, -0.0279395168", \
                        "-0.0261836064, -0.0274187364, -0.0315034462, -0.0373934212, -0.0349953112, -0.0295972772, -0.0273401965", \
                        "0.0237979111, 0.0216240020, 0.0134846630, -0.0086529655, -0.0286300330, -0.0282875199, -0.0255653641", \
                        "0.1515611777, 0.1484936327, 0.1364697377, 0.0977164127, 0.0208858277, -0.0144531151, -0.0166115466", \
                        "0.4560475679, 0.4523659679, 0.4373217179, 0.3829264679, 0.2378893679, 0.0567339779, 0.0083391744");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0021289100, 0.0090644900, 0.0385949000, 0.1643300000, 0.6996870000, 2.9791300000");
                    values("0.1055799873, 0.1061039933, 0.1081608728, 0.1132267778, 0.1178497666, 0.1197287374, 0.1186908013", \
                        "0.1076395157, 0.1077226481, 0.1082723921, 0.1111802058, 0.1162799960, 0.1191827168, 0.1201922807", \
                        "0.1159520071, 0.1156495972, 0.1147568482, 0.1138044682, 0.1161317484, 0.1194946693, 0.1210502332", \
                        "0.1385889951, 0.1378662081, 0.1353931538, 0.1296862838, 0.1234558388, 0.1227704578, 0.1249111235", \
                        "0.1942792176, 0.1931550305, 0.1889439470, 0.1772511620, 0.1566515570, 0.1387992051, 0.1335493709", \
                        "0.3256738073, 0.3242267747, 0.3185188127, 0.2998557527, 0.2588815727, 0.2021920604, 0.1624672884", \
                        "0.6315953429, 0.6298780169, 0.6229129679, 0.5976852329, 0.5295586679, 0.4083837179, 0.2774964459");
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
                    values("0.0110729000, 0.0115889000, 0.0135946000, 0.0209221000, 0.0492737000, 0.1679420000, 0.6727280000", \
                        "0.0128771000, 0.0135933000, 0.0162313000, 0.0242383000, 0.0527984000, 0.1716200000, 0.6770010000", \
                        "0.0127821000, 0.0138174000, 0.0177415000, 0.0298715000, 0.0612666000, 0.1802600000, 0.6860550000", \
                        "0.0089980900, 0.0104181000, 0.0157867000, 0.0331216000, 0.0784707000, 0.2003920000, 0.7053800000", \
                        "-0.0043974700, -0.0024460000, 0.0050324400, 0.0291352000, 0.0944438000, 0.2470950000, 0.7528020000", \
                        "-0.0414235000, -0.0388302000, -0.0286576000, 0.0049217200, 0.0961908000, 0.3198160000, 0.8603710000", \
                        "-0.1329540000, -0.1298050000, -0.1170390000, -0.0719116000, 0.0557782000, 0.3715710000, 1.1024900000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0021289100, 0.0090644900, 0.0385949000, 0.1643300000, 0.6996870000, 2.9791300000");
                    values("0.0125340000, 0.0131776000, 0.0157222000, 0.0254277000, 0.0640540000, 0.2257940000, 0.9132040000", \
                        "0.0163768000, 0.0172156000, 0.0202418000, 0.0297980000, 0.0684219000, 0.2303220000, 0.9178290000", \
                        "0.0218015000, 0.0229160000, 0.0271480000, 0.0403554000, 0.0791129000, 0.2409750000, 0.9282470000", \
                        "0.0325069000, 0.0338811000, 0.0391759000, 0.0570330000, 0.1052250000, 0.2659020000, 0.9531580000", \
                        "0.0539516000, 0.0557543000, 0.0627069000, 0.0856859000, 0.1526500000, 0.3251020000, 1.0106500000", \
                        "0.0980449000, 0.1004070000, 0.1096260000, 0.1405230000, 0.2285990000, 0.4607130000, 1.1447900000", \
                        "0.1936520000, 0.1964980000, 0.2080260000, 0.2490930000, 0.3672460000, 0.6826490000, 1.4649600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0021289100, 0.0090644900, 0.0385949000, 0.1643300000, 0.6996870000, 2.9791300000");
                    values("0.0045939500, 0.0050475700, 0.0070822100, 0.0162299000, 0.0559623000, 0.2249880000, 0.9466450000", \
                        "0.0069809900, 0.0074884400, 0.0093088100, 0.0169673000, 0.0559686000, 0.2249960000, 0.9459580000", \
                        "0.0109877000, 0.0117010000, 0.0144921000, 0.0235413000, 0.0571755000, 0.2249980000, 0.9485660000", \
                        "0.0186969000, 0.0196324000, 0.0234209000, 0.0357175000, 0.0710207000, 0.2250180000, 0.9479330000", \
                        "0.0348592000, 0.0361465000, 0.0410024000, 0.0570461000, 0.1040880000, 0.2436800000, 0.9465560000", \
                        "0.0703104000, 0.0716966000, 0.0775186000, 0.0987196000, 0.1596430000, 0.3280550000, 0.9577500000", \
                        "0.1532630000, 0.1542530000, 0.1594540000, 0.1839240000, 0.2648190000, 0.4841640000, 1.0996400000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0021289100, 0.0090644900, 0.0385949000, 0.1643300000, 0.6996870000, 2.9791300000");
                    values("0.0061931600, 0.0068598600, 0.0098325200, 0.0234107000, 0.0817071000, 0.3276480000, 1.3759700000", \
                        "0.0098225500, 0.0102526000, 0.0123147000, 0.0238797000, 0.0817205000, 0.3276480000, 1.3741800000", \
                        "0.0148786000, 0.0157985000, 0.0193725000, 0.0302180000, 0.0818391000, 0.3276470000, 1.3763500000", \
                        "0.0233005000, 0.0244337000, 0.0291721000, 0.0449804000, 0.0913914000, 0.3276400000, 1.3744900000", \
                        "0.0414523000, 0.0428366000, 0.0481520000, 0.0679835000, 0.1275080000, 0.3342500000, 1.3743600000", \
                        "0.0803224000, 0.0818355000, 0.0882797000, 0.1121560000, 0.1901270000, 0.4008050000, 1.3765400000", \
                        "0.1673890000, 0.1689310000, 0.1755400000, 0.2043020000, 0.2999190000, 0.5815150000, 1.4456800000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
