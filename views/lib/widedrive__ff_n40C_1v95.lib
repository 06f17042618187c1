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
            capacitance : 0.0191461795;
            direction : "input";
            fall_capacitance : 0.0191456410;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0191467179;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0018661000, 0.0069646700, 0.0259935000, 0.0970131000, 0.3620730000, 1.3513300000");
                    values("-0.0168983650, -0.0164564755, -0.0151906525, -0.0131925460, -0.0120033337, -0.0115892504, -0.0108630896", \
                        "-0.0183183843, -0.0180171288, -0.0169868658, -0.0146878070, -0.0125467306, -0.0116684707, -0.0113702359", \
                        "-0.0177616538, -0.0178897103, -0.0178089023, -0.0162669983, -0.0135620598, -0.0118645465, -0.0114223432", \
                        "-0.0092396407, -0.0100465507, -0.0123076968, -0.0152110323, -0.0142150105, -0.0121783345, -0.0113413147", \
                        "0.0175833813, 0.0160923918, 0.0113844881, 0.0003259464, -0.0102397639, -0.0111194104, -0.0102012901", \
                        "0.0861211768, 0.0839401018, 0.0766760969, 0.0567472919, 0.0199256369, -0.0021884707, -0.0067195513", \
                        "0.2497906863, 0.2470567863, 0.2374881363, 0.2083473363, 0.1402878513, 0.0461611563, 0.0109080987");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0018661000, 0.0069646700, 0.0259935000, 0.0970131000, 0.3620730000, 1.3513300000");
                    values("0.0560752761, 0.0564721111, 0.0578086196, 0.0607168932, 0.0631851583, 0.0640310517, 0.0640771814", \
                        "0.0568732063, 0.0569586262, 0.0573755147, 0.0591261418, 0.0620974570, 0.0633225173, 0.0647138287", \
                        "0.0608338177, 0.0606651526, 0.0602482209, 0.0599374751, 0.0613786418, 0.0634283638, 0.0647849543", \
                        "0.0723099053, 0.0718469852, 0.0705233778, 0.0677627301, 0.0647576960, 0.0645369901, 0.0656739762", \
                        "0.1014867331, 0.1006308876, 0.0980320441, 0.0921157114, 0.0822100751, 0.0728138033, 0.0661592456", \
                        "0.1716604619, 0.1704187119, 0.1663168046, 0.1556783514, 0.1360258349, 0.1080978586, 0.0850112472", \
                        "0.3360976864, 0.3345417914, 0.3291262298, 0.3129388571, 0.2779846908, 0.2214799683, 0.1527472736");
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
                    values("0.0097926700, 0.0104022000, 0.0124504000, 0.0191235000, 0.0423335000, 0.1278060000, 0.4465920000", \
                        "0.0111310000, 0.0120586000, 0.0149697000, 0.0225965000, 0.0459340000, 0.1313810000, 0.4504140000", \
                        "0.0103237000, 0.0116739000, 0.0160282000, 0.0277516000, 0.0544456000, 0.1401020000, 0.4590030000", \
                        "0.0047294300, 0.0066258400, 0.0127713000, 0.0298414000, 0.0696432000, 0.1601140000, 0.4791760000", \
                        "-0.0133364000, -0.0106506000, -0.0018785800, 0.0225494000, 0.0806496000, 0.2045130000, 0.5251130000", \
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
                        "0.0185672000, 0.0198121000, 0.0239072000, 0.0356010000, 0.0654149000, 0.1692840000, 0.6175480000", \
                        "0.0341574000, 0.0358468000, 0.0415903000, 0.0574209000, 0.0973519000, 0.1971180000, 0.6167640000", \
                        "0.0670464000, 0.0692227000, 0.0768201000, 0.0987870000, 0.1526720000, 0.2823130000, 0.6500620000", \
                        "0.1419250000, 0.1438530000, 0.1521120000, 0.1805540000, 0.2557180000, 0.4284100000, 0.8431780000");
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
            capacitance : 0.0069344615;
            direction : "input";
            fall_capacitance : 0.0069341026;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0069348205;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0792511916, 0.0784945916, 0.0770492516, 0.0793663353, 0.0818585660, 0.0827370668, 0.0828682857", \
                        "0.0788377732, 0.0780645982, 0.0765434032, 0.0786473519, 0.0812101726, 0.0820711234, 0.0829644023", \
                        "0.0797005964, 0.0790080500, 0.0772534400, 0.0786434000, 0.0815724308, 0.0829513015, 0.0850904354", \
                        "0.0911035589, 0.0898417139, 0.0861276797, 0.0846257897, 0.0872040730, 0.0893771854, 0.1016984393", \
                        "0.1247815331, 0.1230709931, 0.1170285214, 0.1088449564, 0.1094880664, 0.1118602738, 0.1250681927", \
                        "0.2164085268, 0.2143103268, 0.2061963768, 0.1877314692, 0.1818461742, 0.1829659451, 0.1832053081", \
                        "0.4822525782, 0.4797643782, 0.4694313282, 0.4376541282, 0.4042330782, 0.3993054282, 0.3985448312");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0517569717, 0.0519097731, 0.0529001433, 0.0563245592, 0.0590502729, 0.0600104057, 0.0604188283", \
                        "0.0514012733, 0.0515417897, 0.0524083048, 0.0555104158, 0.0585323268, 0.0599878758, 0.0598533098", \
                        "0.0526509764, 0.0525905415, 0.0526674715, 0.0543939890, 0.0576245674, 0.0591012892, 0.0596777580", \
                        "0.0590034390, 0.0586632804, 0.0578349561, 0.0574636636, 0.0597037751, 0.0617080446, 0.0623686119", \
                        "0.0864263981, 0.0855786545, 0.0833641329, 0.0799935454, 0.0789898559, 0.0805879246, 0.0815757003", \
                        "0.1775311819, 0.1757690833, 0.1705702883, 0.1622919732, 0.1536280582, 0.1511706721, 0.1523400407", \
                        "0.4470063283, 0.4445112246, 0.4348211896, 0.4151725871, 0.3917237721, 0.3736533705, 0.3714192738");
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
                    values("0.0650149000, 0.0668024000, 0.0737572000, 0.0954957000, 0.1616120000, 0.4346530000, 1.6987100000", \
                        "0.0707357000, 0.0725191000, 0.0794332000, 0.1011340000, 0.1672730000, 0.4404740000, 1.7040300000", \
                        "0.0897069000, 0.0914856000, 0.0983586000, 0.1199920000, 0.1862040000, 0.4595880000, 1.7246300000", \
                        "0.1369550000, 0.1389390000, 0.1465850000, 0.1703110000, 0.2381750000, 0.5116830000, 1.7741000000", \
                        "0.2299560000, 0.2322760000, 0.2413580000, 0.2700790000, 0.3454330000, 0.6205470000, 1.8928500000", \
                        "0.4484690000, 0.4512170000, 0.4621660000, 0.4973030000, 0.5887650000, 0.8684420000, 2.1429000000", \
                        "0.9946450000, 0.9979880000, 1.0119400000, 1.0586800000, 1.1854200000, 1.5062100000, 2.7843700000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0392092000, 0.0411126000, 0.0487414000, 0.0778609000, 0.2022150000, 0.7741460000, 3.4285300000", \
                        "0.0442427000, 0.0461403000, 0.0537280000, 0.0827436000, 0.2071790000, 0.7794140000, 3.4337900000", \
                        "0.0550230000, 0.0569582000, 0.0645607000, 0.0933622000, 0.2177950000, 0.7901550000, 3.4450600000", \
                        "0.0612542000, 0.0634829000, 0.0719582000, 0.1012110000, 0.2256030000, 0.7979360000, 3.4526000000", \
                        "0.0404488000, 0.0428909000, 0.0530127000, 0.0859737000, 0.2108980000, 0.7832960000, 3.4393600000", \
                        "-0.0784512000, -0.0757381000, -0.0643245000, -0.0228258000, 0.1101090000, 0.6889930000, 3.3471300000", \
                        "-0.5040480000, -0.5008090000, -0.4870620000, -0.4361010000, -0.2735480000, 0.3353430000, 3.0167700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0142190000, 0.0153625000, 0.0201357000, 0.0382153000, 0.1159060000, 0.4952530000, 2.2750800000", \
                        "0.0142159000, 0.0153660000, 0.0201354000, 0.0382248000, 0.1159070000, 0.4952570000, 2.2756900000", \
                        "0.0142513000, 0.0153947000, 0.0202178000, 0.0383047000, 0.1159150000, 0.4952510000, 2.2782500000", \
                        "0.0190447000, 0.0201949000, 0.0250123000, 0.0424583000, 0.1172010000, 0.4952550000, 2.2790800000", \
                        "0.0272906000, 0.0285535000, 0.0340821000, 0.0535043000, 0.1243060000, 0.4963360000, 2.2778700000", \
                        "0.0415041000, 0.0429382000, 0.0490951000, 0.0714934000, 0.1424320000, 0.4991690000, 2.2783000000", \
                        "0.0755403000, 0.0768907000, 0.0840985000, 0.1117150000, 0.1978910000, 0.5285490000, 2.2828600000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0128115000, 0.0145780000, 0.0226612000, 0.0610061000, 0.2452500000, 1.1034300000, 5.0874500000", \
                        "0.0127847000, 0.0145393000, 0.0226556000, 0.0610123000, 0.2452500000, 1.1034300000, 5.0879100000", \
                        "0.0141788000, 0.0159164000, 0.0237858000, 0.0613685000, 0.2452560000, 1.1034300000, 5.0886200000", \
                        "0.0181450000, 0.0200233000, 0.0277117000, 0.0632370000, 0.2456740000, 1.1034300000, 5.0870700000", \
                        "0.0249633000, 0.0271727000, 0.0364465000, 0.0704636000, 0.2476470000, 1.1037900000, 5.0883400000", \
                        "0.0395528000, 0.0416374000, 0.0518659000, 0.0912848000, 0.2607410000, 1.1094500000, 5.0867200000", \
                        "0.0745245000, 0.0762782000, 0.0860499000, 0.1337300000, 0.3055760000, 1.1543300000, 5.0962900000");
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
            capacitance : 0.0066649744;
            direction : "input";
            fall_capacitance : 0.0066641026;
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
                    values("0.1242191752, 0.1231735852, 0.1200873202, 0.1171939102, 0.1217394326, 0.1267533640, 0.1285506622", \
                        "0.1240036755, 0.1229582805, 0.1198702605, 0.1170113499, 0.1214264329, 0.1264651293, 0.1284578175", \
                        "0.1240127679, 0.1229623029, 0.1198697979, 0.1168330629, 0.1209191809, 0.1261300007, 0.1288709655", \
                        "0.1258507066, 0.1247624116, 0.1215360297, 0.1178031447, 0.1207868397, 0.1264319244, 0.1315195192", \
                        "0.1445979871, 0.1430825385, 0.1380125385, 0.1284924435, 0.1270558785, 0.1317835918, 0.1338865166", \
                        "0.1882407210, 0.1862889043, 0.1794461593, 0.1617861793, 0.1494830443, 0.1509973923, 0.1590012341", \
                        "0.2785119395, 0.2762518895, 0.2680306895, 0.2435386895, 0.2108332895, 0.2047902395, 0.2096023213");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019843600, 0.0078753400, 0.0312550000, 0.1240420000, 0.4922870000, 1.9537400000");
                    values("0.1122605468, 0.1118535936, 0.1107710940, 0.1095165760, 0.1114406184, 0.1147269022, 0.1152493376", \
                        "0.1119539529, 0.1115457428, 0.1104643050, 0.1092116030, 0.1110837437, 0.1144052779, 0.1146847150", \
                        "0.1114899070, 0.1110844193, 0.1099924689, 0.1086677393, 0.1102408179, 0.1136740597, 0.1143531580", \
                        "0.1159605115, 0.1154474919, 0.1139596713, 0.1113748802, 0.1105936366, 0.1133229284, 0.1138655268", \
                        "0.1306857122, 0.1298071301, 0.1272060052, 0.1220477990, 0.1167776555, 0.1164525262, 0.1161086262", \
                        "0.1635753661, 0.1623035109, 0.1581295160, 0.1494445399, 0.1382034963, 0.1316228067, 0.1393138308", \
                        "0.2490337896, 0.2473421611, 0.2414114112, 0.2267721100, 0.2063563165, 0.1878396989, 0.1992171250");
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
                    values("0.0794564000, 0.0805193000, 0.0843541000, 0.0963916000, 0.1281020000, 0.2166980000, 0.5418430000", \
                        "0.0837639000, 0.0848247000, 0.0886580000, 0.1007140000, 0.1323890000, 0.2209940000, 0.5459240000", \
                        "0.0943789000, 0.0954447000, 0.0992706000, 0.1113080000, 0.1429410000, 0.2315620000, 0.5569580000", \
                        "0.1202700000, 0.1213230000, 0.1251280000, 0.1370750000, 0.1686240000, 0.2573240000, 0.5775350000", \
                        "0.1693880000, 0.1705700000, 0.1748310000, 0.1880910000, 0.2223720000, 0.3123910000, 0.6344010000", \
                        "0.2467960000, 0.2481520000, 0.2530490000, 0.2684580000, 0.3092160000, 0.4057090000, 0.7344240000", \
                        "0.3852850000, 0.3867980000, 0.3923780000, 0.4102190000, 0.4582720000, 0.5688290000, 0.8983260000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019843600, 0.0078753400, 0.0312550000, 0.1240420000, 0.4922870000, 1.9537400000");
                    values("0.0667755000, 0.0677770000, 0.0714598000, 0.0833198000, 0.1176540000, 0.2311400000, 0.6720150000", \
                        "0.0702723000, 0.0712748000, 0.0749562000, 0.0868129000, 0.1211530000, 0.2346470000, 0.6757370000", \
                        "0.0787202000, 0.0797207000, 0.0834018000, 0.0952527000, 0.1295540000, 0.2430620000, 0.6845400000", \
                        "0.0973810000, 0.0983877000, 0.1020870000, 0.1139430000, 0.1480940000, 0.2615180000, 0.7031310000", \
                        "0.1185340000, 0.1196030000, 0.1235520000, 0.1365360000, 0.1724940000, 0.2862870000, 0.7290390000", \
                        "0.1294440000, 0.1306270000, 0.1349690000, 0.1493330000, 0.1896410000, 0.3052200000, 0.7480500000", \
                        "0.1064270000, 0.1077640000, 0.1127450000, 0.1291010000, 0.1767470000, 0.3017060000, 0.7469970000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019843600, 0.0078753400, 0.0312550000, 0.1240420000, 0.4922870000, 1.9537400000");
                    values("0.0160893000, 0.0167961000, 0.0194305000, 0.0285222000, 0.0568463000, 0.1664460000, 0.6253240000", \
                        "0.0160856000, 0.0167918000, 0.0194325000, 0.0285243000, 0.0568390000, 0.1664420000, 0.6247330000", \
                        "0.0160641000, 0.0167851000, 0.0194725000, 0.0285258000, 0.0568654000, 0.1664610000, 0.6261280000", \
                        "0.0161928000, 0.0169216000, 0.0196057000, 0.0287415000, 0.0570321000, 0.1664880000, 0.6261980000", \
                        "0.0219136000, 0.0226271000, 0.0252824000, 0.0342618000, 0.0615502000, 0.1676420000, 0.6268330000", \
                        "0.0308766000, 0.0317118000, 0.0345564000, 0.0443998000, 0.0738389000, 0.1739720000, 0.6245300000", \
                        "0.0446245000, 0.0452974000, 0.0483143000, 0.0590773000, 0.0920698000, 0.1886120000, 0.6275460000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019843600, 0.0078753400, 0.0312550000, 0.1240420000, 0.4922870000, 1.9537400000");
                    values("0.0162846000, 0.0171560000, 0.0204624000, 0.0316818000, 0.0712417000, 0.2352530000, 0.9052550000", \
                        "0.0162778000, 0.0171484000, 0.0204506000, 0.0317013000, 0.0712538000, 0.2352530000, 0.9056730000", \
                        "0.0163203000, 0.0171929000, 0.0204720000, 0.0317096000, 0.0712704000, 0.2352580000, 0.9061000000", \
                        "0.0174697000, 0.0183247000, 0.0216124000, 0.0326920000, 0.0717386000, 0.2353150000, 0.9056600000", \
                        "0.0222946000, 0.0231134000, 0.0264853000, 0.0380615000, 0.0757937000, 0.2361600000, 0.9062800000", \
                        "0.0302289000, 0.0311598000, 0.0344181000, 0.0470113000, 0.0850962000, 0.2391020000, 0.9069890000", \
                        "0.0450040000, 0.0458131000, 0.0490487000, 0.0622496000, 0.1050750000, 0.2523630000, 0.9083250000");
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
            capacitance : 0.0351910000;
            direction : "input";
            fall_capacitance : 0.0351892821;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0351927179;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0021289100, 0.0090644900, 0.0385949000, 0.1643300000, 0.6996870000, 2.9791300000");
                    values("-0.0403000372, -0.0396740872, -0.0373411072, -0.0325066672, -0.0292890434, -0.0282358976, -0.0266235887", \
                        "-0.0429081829, -0.0425310529, -0.0409490179, -0.0361307892, -0.0306199390, -0.0282357232, -0.0274644493", \
                        "-0.0419621168, -0.0421497068, -0.0421387868, -0.0394696268, -0.0330789366, -0.0289381607, -0.0279395168", \
                        "-0.0261812664, -0.0274162014, -0.0315032512, -0.0373932262, -0.0349953112, -0.0295970822, -0.0273372715", \
                        "0.0237979111, 0.0216261470, 0.0134857940, -0.0086523415, -0.0286294480, -0.0282875199, -0.0255657541", \
                        "0.1515637127, 0.1484963627, 0.1364714927, 0.0977175827, 0.0208868027, -0.0144531151, -0.0166115466", \
                        "0.4560514679, 0.4523698679, 0.4373256179, 0.3829284179, 0.2378913179, 0.0567361229, 0.0083391744");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0021289100, 0.0090644900, 0.0385949000, 0.1643300000, 0.6996870000, 2.9791300000");
                    values("0.1055790724, 0.1060984070, 0.1081570436, 0.1132184733, 0.1173441820, 0.1186205839, 0.1180708671", \
                        "0.1076374720, 0.1077159119, 0.1082654613, 0.1111562953, 0.1161169682, 0.1187282782, 0.1190828393", \
                        "0.1159438133, 0.1156425883, 0.1147620070, 0.1137984940, 0.1160630227, 0.1193644989, 0.1199958641", \
                        "0.1385886637, 0.1378660438, 0.1353998729, 0.1296996415, 0.1234346195, 0.1225859180, 0.1245503560", \
                        "0.1942756862, 0.1931548272, 0.1889459861, 0.1772512597, 0.1566603743, 0.1387185595, 0.1325282737", \
                        "0.3256690727, 0.3242175424, 0.3185169503, 0.2998568231, 0.2588825874, 0.2021149235, 0.1530522189", \
                        "0.6315963180, 0.6298815380, 0.6229036964, 0.5976896195, 0.5295577339, 0.4084040794, 0.2709145654");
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
                    values("0.0110729000, 0.0115889000, 0.0135946000, 0.0209221000, 0.0492778000, 0.1679420000, 0.6727280000", \
                        "0.0128771000, 0.0135933000, 0.0162313000, 0.0242384000, 0.0527984000, 0.1716200000, 0.6770010000", \
                        "0.0127821000, 0.0138174000, 0.0177415000, 0.0298715000, 0.0612667000, 0.1802600000, 0.6860550000", \
                        "0.0089988600, 0.0104188000, 0.0157867000, 0.0331216000, 0.0784707000, 0.2003920000, 0.7053810000", \
                        "-0.0043965300, -0.0024460000, 0.0050324400, 0.0291352000, 0.0944438000, 0.2470950000, 0.7528020000", \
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
                    values("0.0045924300, 0.0050465400, 0.0070821700, 0.0162299000, 0.0559624000, 0.2249880000, 0.9466450000", \
                        "0.0069809900, 0.0074884400, 0.0093088100, 0.0169673000, 0.0559686000, 0.2249960000, 0.9459580000", \
                        "0.0109877000, 0.0117010000, 0.0144921000, 0.0235413000, 0.0571755000, 0.2249980000, 0.9485660000", \
                        "0.0186961000, 0.0196317000, 0.0234209000, 0.0357175000, 0.0710206000, 0.2250180000, 0.9479330000", \
                        "0.0348575000, 0.0361465000, 0.0410023000, 0.0570461000, 0.1040880000, 0.2436800000, 0.9465560000", \
                        "0.0703104000, 0.0716966000, 0.0775183000, 0.0987196000, 0.1596430000, 0.3280550000, 0.9577500000", \
                        "0.1532630000, 0.1542530000, 0.1594540000, 0.1839240000, 0.2648190000, 0.4841640000, 1.0996400000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0021289100, 0.0090644900, 0.0385949000, 0.1643300000, 0.6996870000, 2.9791300000");
                    values("0.0061931600, 0.0068598600, 0.0098325200, 0.0234107000, 0.0817071000, 0.3276480000, 1.3759700000", \
                        "0.0098225500, 0.0102526000, 0.0123147000, 0.0238797000, 0.0817205000, 0.3276480000, 1.3741800000", \
                        "0.0148766000, 0.0157965000, 0.0193724000, 0.0302180000, 0.0818391000, 0.3276470000, 1.3763500000", \
                        "0.0233005000, 0.0244337000, 0.0291712000, 0.0449804000, 0.0913914000, 0.3276400000, 1.3744900000", \
                        "0.0414523000, 0.0428366000, 0.0481518000, 0.0679835000, 0.1275080000, 0.3342500000, 1.3743600000", \
                        "0.0803224000, 0.0818355000, 0.0882796000, 0.1121560000, 0.1901270000, 0.4008050000, 1.3765400000", \
                        "0.1673890000, 0.1689310000, 0.1755400000, 0.2043020000, 0.2999190000, 0.5815150000, 1.4456800000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
