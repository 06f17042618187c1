/* Written by widedrive characterise from signoff/widedrive.toml and the netlists in build/extracted; do not edit. */
library ("widedrive__tt_025C_1v80") {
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
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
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
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;

    cell ("widedrive__inv_8") {
        leakage_power () {
            value : 3.0471200000;
            when : "A";
        }
        leakage_power () {
            value : 0.0501140000;
            when : "!A";
        }
        area : 15.0144000000;
        cell_leakage_power : 1.5486170000;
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
            capacitance : 0.0182615833;
            direction : "input";
            fall_capacitance : 0.0181818889;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0183412778;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("-0.0127695894, -0.0123701154, -0.0112933914, -0.0096897618, -0.0086596326, -0.0082112622, -0.0077570632", \
                        "-0.0143095591, -0.0139980151, -0.0130366891, -0.0110416315, -0.0092035363, -0.0083714779, -0.0081639329", \
                        "-0.0151005927, -0.0149614252, -0.0144139732, -0.0127298932, -0.0102588280, -0.0087150135, -0.0082807046", \
                        "-0.0130372781, -0.0132376181, -0.0136121729, -0.0134080889, -0.0114563815, -0.0093119645, -0.0085706835", \
                        "-0.0030892995, -0.0037526355, -0.0056406161, -0.0090714161, -0.0107538761, -0.0095140661, -0.0082862461", \
                        "0.0253352810, 0.0241580810, 0.0205134410, 0.0116613161, -0.0006112441, -0.0061635970, -0.0069014130", \
                        "0.0961996521, 0.0945135390, 0.0890476590, 0.0739683390, 0.0438575790, 0.0135304050, 0.0012759190");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0484772466, 0.0488893746, 0.0500991546, 0.0522620622, 0.0540081414, 0.0544330578, 0.0542785328", \
                        "0.0481285979, 0.0483167789, 0.0489681809, 0.0507424685, 0.0530523077, 0.0550054241, 0.0549804991", \
                        "0.0491195967, 0.0491191508, 0.0492109508, 0.0498938708, 0.0518930300, 0.0539307465, 0.0547644214", \
                        "0.0532022611, 0.0530196439, 0.0525381511, 0.0517628911, 0.0517719845, 0.0533077675, 0.0549082425", \
                        "0.0648318717, 0.0643854105, 0.0631238119, 0.0604601719, 0.0567935719, 0.0548031019, 0.0551778299", \
                        "0.0945088778, 0.0937052930, 0.0912759410, 0.0856578041, 0.0763464041, 0.0656417510, 0.0596048790", \
                        "0.1661392659, 0.1649758710, 0.1612231590, 0.1512662790, 0.1326103590, 0.1063753590, 0.0807706870");
                }
            }
            max_capacitance : 1.3061438231;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0122702000, 0.0130125000, 0.0154721000, 0.0233108000, 0.0494229000, 0.1411000000, 0.4689820000", \
                        "0.0152935000, 0.0162606000, 0.0192258000, 0.0272222000, 0.0535288000, 0.1455540000, 0.4735140000", \
                        "0.0176218000, 0.0190806000, 0.0236161000, 0.0354301000, 0.0631984000, 0.1553720000, 0.4834430000", \
                        "0.0175564000, 0.0196608000, 0.0262675000, 0.0441141000, 0.0840306000, 0.1781900000, 0.5062270000", \
                        "0.0106381000, 0.0136591000, 0.0231603000, 0.0490647000, 0.1090970000, 0.2310230000, 0.5589260000", \
                        "-0.0147453000, -0.0104405000, 0.0032169700, 0.0405745000, 0.1280690000, 0.3119460000, 0.6814580000", \
                        "-0.0854012000, -0.0795352000, -0.0604439000, -0.0071405700, 0.1193410000, 0.3894820000, 0.9299130000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0161346000, 0.0173560000, 0.0215060000, 0.0350631000, 0.0801667000, 0.2383090000, 0.8023540000", \
                        "0.0212084000, 0.0223408000, 0.0262081000, 0.0394896000, 0.0848134000, 0.2429270000, 0.8068670000", \
                        "0.0291521000, 0.0309860000, 0.0366286000, 0.0511016000, 0.0960777000, 0.2546360000, 0.8183050000", \
                        "0.0408750000, 0.0434843000, 0.0517248000, 0.0737527000, 0.1234060000, 0.2816170000, 0.8443490000", \
                        "0.0620611000, 0.0654537000, 0.0764182000, 0.1076850000, 0.1810350000, 0.3450390000, 0.9073850000", \
                        "0.1037830000, 0.1082410000, 0.1226510000, 0.1641220000, 0.2691070000, 0.4922240000, 1.0542700000", \
                        "0.1894660000, 0.1953270000, 0.2143880000, 0.2697070000, 0.4106720000, 0.7377840000, 1.3978000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0055989500, 0.0063440600, 0.0090995700, 0.0191369000, 0.0550158000, 0.1831500000, 0.6420520000", \
                        "0.0079511600, 0.0084948600, 0.0105395000, 0.0193753000, 0.0550260000, 0.1832650000, 0.6418550000", \
                        "0.0125520000, 0.0135842000, 0.0166522000, 0.0251821000, 0.0558462000, 0.1832330000, 0.6418520000", \
                        "0.0206720000, 0.0220802000, 0.0266504000, 0.0389567000, 0.0686808000, 0.1835390000, 0.6419500000", \
                        "0.0361839000, 0.0381700000, 0.0444421000, 0.0617823000, 0.1032980000, 0.2050120000, 0.6417600000", \
                        "0.0672247000, 0.0699834000, 0.0787052000, 0.1031880000, 0.1609530000, 0.2905460000, 0.6647560000", \
                        "0.1331280000, 0.1367010000, 0.1481420000, 0.1814850000, 0.2625830000, 0.4438630000, 0.8399920000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0103346000, 0.0117841000, 0.0170367000, 0.0358281000, 0.1026250000, 0.3408580000, 1.1916000000", \
                        "0.0118236000, 0.0129411000, 0.0173867000, 0.0358169000, 0.1026240000, 0.3408220000, 1.1914800000", \
                        "0.0194872000, 0.0209016000, 0.0246166000, 0.0386542000, 0.1026140000, 0.3408440000, 1.1916400000", \
                        "0.0293263000, 0.0314354000, 0.0380982000, 0.0554430000, 0.1076830000, 0.3408460000, 1.1912600000", \
                        "0.0457154000, 0.0485675000, 0.0580611000, 0.0842187000, 0.1422640000, 0.3445590000, 1.1915500000", \
                        "0.0780722000, 0.0815416000, 0.0933200000, 0.1292910000, 0.2171220000, 0.4056100000, 1.1915400000", \
                        "0.1468780000, 0.1511110000, 0.1651670000, 0.2097090000, 0.3314710000, 0.5993540000, 1.2706200000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("widedrive__buf_8") {
        leakage_power () {
            value : 1.1610100000;
            when : "A";
        }
        leakage_power () {
            value : 3.0671900000;
            when : "!A";
        }
        area : 22.5216000000;
        cell_leakage_power : 2.1141000000;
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
            capacitance : 0.0065241667;
            direction : "input";
            fall_capacitance : 0.0062827778;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0067655556;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0633171623, 0.0632077223, 0.0636206423, 0.0663664716, 0.0686189544, 0.0693081171, 0.0694762284", \
                        "0.0629381983, 0.0628150783, 0.0633190075, 0.0658530475, 0.0680617904, 0.0691791731, 0.0693535843", \
                        "0.0627774579, 0.0626217579, 0.0628972671, 0.0651473837, 0.0676357300, 0.0689860327, 0.0692709639", \
                        "0.0659956389, 0.0655614789, 0.0648587589, 0.0660162755, 0.0687865018, 0.0699708444, 0.0753890157", \
                        "0.0801902037, 0.0792552837, 0.0765425037, 0.0749059437, 0.0768239709, 0.0794087926, 0.0905999239", \
                        "0.1201355500, 0.1187841363, 0.1140351963, 0.1069959363, 0.1063109572, 0.1084230989, 0.1125731702", \
                        "0.2361235131, 0.2343739131, 0.2275645131, 0.2111503131, 0.2018389131, 0.2015154748, 0.2044230061");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0438365291, 0.0440294423, 0.0450259223, 0.0478536516, 0.0499198344, 0.0505850571, 0.0506845884", \
                        "0.0435096787, 0.0437044963, 0.0446481475, 0.0473445475, 0.0494409704, 0.0499909931, 0.0501265243", \
                        "0.0434530917, 0.0435353499, 0.0440528871, 0.0460996037, 0.0486397900, 0.0497028127, 0.0498563439", \
                        "0.0454336071, 0.0453314949, 0.0452086989, 0.0460789355, 0.0484970818, 0.0500443044, 0.0503598357", \
                        "0.0553751175, 0.0550013097, 0.0540612237, 0.0531947037, 0.0543965109, 0.0547948726, 0.0568744039", \
                        "0.0925901968, 0.0916640943, 0.0891755763, 0.0854875563, 0.0833418772, 0.0842568389, 0.0882263702", \
                        "0.2093285781, 0.2075873571, 0.2018075931, 0.1923106131, 0.1827157131, 0.1788354748, 0.1764870061");
                }
            }
            max_capacitance : 1.3038023355;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0781044000, 0.0803884000, 0.0892083000, 0.1167190000, 0.2044980000, 0.5770870000, 2.3019300000", \
                        "0.0844303000, 0.0867070000, 0.0955022000, 0.1230010000, 0.2108180000, 0.5837170000, 2.3090000000", \
                        "0.1041940000, 0.1064610000, 0.1152090000, 0.1426450000, 0.2305940000, 0.6036030000, 2.3287500000", \
                        "0.1559850000, 0.1584060000, 0.1677320000, 0.1965380000, 0.2853150000, 0.6582320000, 2.3763400000", \
                        "0.2473250000, 0.2502770000, 0.2617340000, 0.2969760000, 0.3928110000, 0.7688400000, 2.4856600000", \
                        "0.4259830000, 0.4295260000, 0.4435490000, 0.4878060000, 0.5999940000, 0.9788620000, 2.7061600000", \
                        "0.8337270000, 0.8381250000, 0.8558540000, 0.9134190000, 1.0633500000, 1.4680900000, 3.2038000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0511853000, 0.0535589000, 0.0628914000, 0.0965928000, 0.2357550000, 0.8754080000, 3.8449300000", \
                        "0.0568472000, 0.0592183000, 0.0685306000, 0.1021790000, 0.2414950000, 0.8817230000, 3.8511800000", \
                        "0.0721844000, 0.0745449000, 0.0837445000, 0.1171920000, 0.2566610000, 0.8967400000, 3.8664200000", \
                        "0.0926774000, 0.0953739000, 0.1055190000, 0.1400400000, 0.2798610000, 0.9221070000, 3.8904400000", \
                        "0.1031690000, 0.1064720000, 0.1190910000, 0.1575040000, 0.2980960000, 0.9406540000, 3.9091500000", \
                        "0.0605675000, 0.0643954000, 0.0801193000, 0.1299400000, 0.2787140000, 0.9230920000, 3.8901700000", \
                        "-0.1709900000, -0.1664880000, -0.1475220000, -0.0804726000, 0.1018110000, 0.7729580000, 3.7598200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0172248000, 0.0187719000, 0.0251551000, 0.0492436000, 0.1552920000, 0.6713380000, 3.0802800000", \
                        "0.0172354000, 0.0187478000, 0.0251476000, 0.0492641000, 0.1552850000, 0.6716240000, 3.0811900000", \
                        "0.0172436000, 0.0187673000, 0.0252057000, 0.0493699000, 0.1552940000, 0.6719590000, 3.0854500000", \
                        "0.0208983000, 0.0224193000, 0.0286993000, 0.0519621000, 0.1558550000, 0.6720330000, 3.0826100000", \
                        "0.0314309000, 0.0331157000, 0.0402422000, 0.0644601000, 0.1628070000, 0.6727490000, 3.0834600000", \
                        "0.0471541000, 0.0492323000, 0.0574423000, 0.0863512000, 0.1797680000, 0.6756270000, 3.0846100000", \
                        "0.0791710000, 0.0813930000, 0.0908665000, 0.1265080000, 0.2307970000, 0.6956440000, 3.0852700000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0166955000, 0.0187593000, 0.0279623000, 0.0706757000, 0.2769470000, 1.2420700000, 5.7194500000", \
                        "0.0166699000, 0.0187375000, 0.0279785000, 0.0706711000, 0.2769500000, 1.2417000000, 5.7188400000", \
                        "0.0173836000, 0.0193916000, 0.0284479000, 0.0708428000, 0.2769460000, 1.2418700000, 5.7185700000", \
                        "0.0220097000, 0.0240069000, 0.0326272000, 0.0731425000, 0.2772820000, 1.2416900000, 5.7209100000", \
                        "0.0304580000, 0.0330281000, 0.0426249000, 0.0800016000, 0.2789050000, 1.2417600000, 5.7203300000", \
                        "0.0455560000, 0.0486173000, 0.0613801000, 0.1018430000, 0.2888200000, 1.2447700000, 5.7200400000", \
                        "0.0782731000, 0.0813796000, 0.0959695000, 0.1514580000, 0.3306010000, 1.2749600000, 5.7229400000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("widedrive__clkbuf_16") {
        leakage_power () {
            value : 1.4026500000;
            when : "A";
        }
        leakage_power () {
            value : 5.8606900000;
            when : "!A";
        }
        area : 30.0288000000;
        cell_leakage_power : 3.6316700000;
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
            capacitance : 0.0071800000;
            direction : "input";
            fall_capacitance : 0.0068995000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0074605000;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019054800, 0.0072616700, 0.0276739000, 0.1054640000, 0.4019170000, 1.5316900000");
                    values("0.0973703370, 0.0971262570, 0.0967511370, 0.0980573546, 0.1031729157, 0.1080785771, 0.1097797704", \
                        "0.0970894580, 0.0968538380, 0.0965904556, 0.0977235556, 0.1028425298, 0.1077975991, 0.1096857314", \
                        "0.0967749959, 0.0965267759, 0.0962302736, 0.0973105946, 0.1021754477, 0.1070941570, 0.1094936693", \
                        "0.0968983739, 0.0966299939, 0.0961324739, 0.0968029349, 0.1009272680, 0.1063598773, 0.1098105896", \
                        "0.1025328075, 0.1019872275, 0.1006149075, 0.0994864875, 0.1016748689, 0.1070243698, 0.1112415221", \
                        "0.1204139305, 0.1194534505, 0.1165061305, 0.1115851105, 0.1103216388, 0.1140559998, 0.1234207921", \
                        "0.1606050785, 0.1593353585, 0.1550479385, 0.1450386785, 0.1375055794, 0.1377575794, 0.1430160317");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019054800, 0.0072616700, 0.0276739000, 0.1054640000, 0.4019170000, 1.5316900000");
                    values("0.0873854904, 0.0873054570, 0.0872498370, 0.0882410546, 0.0916106157, 0.0945625571, 0.0956132304", \
                        "0.0870295910, 0.0869555660, 0.0869260756, 0.0878698156, 0.0912323498, 0.0939962791, 0.0951271514", \
                        "0.0864346385, 0.0863597459, 0.0863160536, 0.0871503146, 0.0902997677, 0.0933426970, 0.0944249693", \
                        "0.0875963699, 0.0874418039, 0.0870926939, 0.0870732149, 0.0891473480, 0.0923234773, 0.0939385496", \
                        "0.0931417593, 0.0927708675, 0.0917623275, 0.0902443875, 0.0902265089, 0.0927563098, 0.0943155821", \
                        "0.1068955669, 0.1062337105, 0.1043123905, 0.1007869105, 0.0977428788, 0.0981414798, 0.1000193521", \
                        "0.1426260845, 0.1416272645, 0.1384519385, 0.1318331585, 0.1243209394, 0.1203717394, 0.1198142117");
                }
            }
            max_capacitance : 2.8622591681;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019054800, 0.0072616700, 0.0276739000, 0.1054640000, 0.4019170000, 1.5316900000");
                    values("0.0938026000, 0.0951371000, 0.0997714000, 0.1138800000, 0.1511200000, 0.2605720000, 0.6570880000", \
                        "0.0984209000, 0.0997521000, 0.1044020000, 0.1184740000, 0.1556970000, 0.2649240000, 0.6607740000", \
                        "0.1098020000, 0.1111280000, 0.1157610000, 0.1298130000, 0.1670200000, 0.2765300000, 0.6723490000", \
                        "0.1371770000, 0.1385060000, 0.1431130000, 0.1570840000, 0.1941750000, 0.3039060000, 0.6963600000", \
                        "0.1930880000, 0.1944910000, 0.1993970000, 0.2142720000, 0.2527040000, 0.3629170000, 0.7546520000", \
                        "0.2767370000, 0.2783570000, 0.2840300000, 0.3016060000, 0.3460670000, 0.4604660000, 0.8587540000", \
                        "0.4067580000, 0.4086240000, 0.4151610000, 0.4357680000, 0.4899520000, 0.6144940000, 1.0142800000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019054800, 0.0072616700, 0.0276739000, 0.1054640000, 0.4019170000, 1.5316900000");
                    values("0.0695050000, 0.0707096000, 0.0748416000, 0.0871934000, 0.1207210000, 0.2248910000, 0.6107760000", \
                        "0.0733970000, 0.0745970000, 0.0787298000, 0.0910792000, 0.1245920000, 0.2286440000, 0.6146590000", \
                        "0.0830260000, 0.0842248000, 0.0883540000, 0.1006690000, 0.1341460000, 0.2385080000, 0.6247590000", \
                        "0.1051350000, 0.1063440000, 0.1104870000, 0.1227220000, 0.1560620000, 0.2603520000, 0.6461060000", \
                        "0.1351550000, 0.1365120000, 0.1412410000, 0.1552360000, 0.1907480000, 0.2959010000, 0.6824520000", \
                        "0.1637100000, 0.1652100000, 0.1705630000, 0.1870760000, 0.2277860000, 0.3355940000, 0.7241430000", \
                        "0.1755880000, 0.1772890000, 0.1833580000, 0.2026960000, 0.2527390000, 0.3694550000, 0.7590640000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019054800, 0.0072616700, 0.0276739000, 0.1054640000, 0.4019170000, 1.5316900000");
                    values("0.0202880000, 0.0212364000, 0.0245729000, 0.0355081000, 0.0713877000, 0.2103250000, 0.7609540000", \
                        "0.0202753000, 0.0212415000, 0.0245762000, 0.0355074000, 0.0713995000, 0.2104280000, 0.7608680000", \
                        "0.0202668000, 0.0212420000, 0.0245856000, 0.0355420000, 0.0714601000, 0.2104140000, 0.7615720000", \
                        "0.0203122000, 0.0212580000, 0.0245950000, 0.0356082000, 0.0715670000, 0.2104900000, 0.7621720000", \
                        "0.0247721000, 0.0256406000, 0.0289647000, 0.0398097000, 0.0742766000, 0.2109440000, 0.7627540000", \
                        "0.0348685000, 0.0358437000, 0.0393812000, 0.0513424000, 0.0854393000, 0.2160800000, 0.7612550000", \
                        "0.0492984000, 0.0502586000, 0.0542226000, 0.0676465000, 0.1065460000, 0.2274380000, 0.7658870000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019054800, 0.0072616700, 0.0276739000, 0.1054640000, 0.4019170000, 1.5316900000");
                    values("0.0192927000, 0.0200880000, 0.0232316000, 0.0337955000, 0.0717101000, 0.2213550000, 0.8073380000", \
                        "0.0192931000, 0.0200723000, 0.0232484000, 0.0338194000, 0.0717390000, 0.2214340000, 0.8073920000", \
                        "0.0192211000, 0.0200366000, 0.0232107000, 0.0338093000, 0.0717379000, 0.2214240000, 0.8075210000", \
                        "0.0203229000, 0.0212002000, 0.0242006000, 0.0345155000, 0.0719857000, 0.2214490000, 0.8076280000", \
                        "0.0264457000, 0.0273359000, 0.0306951000, 0.0410412000, 0.0763730000, 0.2223740000, 0.8081510000", \
                        "0.0355460000, 0.0365390000, 0.0403418000, 0.0522995000, 0.0863794000, 0.2260340000, 0.8093160000", \
                        "0.0504819000, 0.0514173000, 0.0555822000, 0.0696365000, 0.1074420000, 0.2371480000, 0.8109430000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("widedrive__clkinv_16") {
        leakage_power () {
            value : 7.3022000000;
            when : "A";
        }
        leakage_power () {
            value : 0.0662809000;
            when : "!A";
        }
        area : 27.5264000000;
        cell_leakage_power : 3.6842404500;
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
            capacitance : 0.0390462222;
            direction : "input";
            fall_capacitance : 0.0389209444;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0391715000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020461400, 0.0083733700, 0.0342661000, 0.1402270000, 0.5738460000, 2.3483400000");
                    values("-0.0401184396, -0.0394527996, -0.0371376396, -0.0321950778, -0.0285917409, -0.0269043578, -0.0256945859", \
                        "-0.0438193197, -0.0433698597, -0.0416450997, -0.0366177580, -0.0303126210, -0.0272388780, -0.0264218661", \
                        "-0.0454755044, -0.0452849427, -0.0444529827, -0.0411354027, -0.0337969399, -0.0285201313, -0.0272550908", \
                        "-0.0422332885, -0.0424483885, -0.0429090915, -0.0425037315, -0.0377058857, -0.0303767171, -0.0273831366", \
                        "-0.0242338130, -0.0251721530, -0.0283059530, -0.0343802871, -0.0370727271, -0.0323348385, -0.0279376180", \
                        "0.0293201705, 0.0276126905, 0.0213974705, 0.0039847658, -0.0190809922, -0.0276893208, -0.0253021603", \
                        "0.1646954130, 0.1623111330, 0.1531629930, 0.1232370844, 0.0588350644, 0.0056555044, -0.0131256591");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020461400, 0.0083733700, 0.0342661000, 0.1402270000, 0.5738460000, 2.3483400000");
                    values("0.1089109620, 0.1095242904, 0.1116105804, 0.1157391822, 0.1188523791, 0.1185968422, 0.1189215541", \
                        "0.1084099329, 0.1086971103, 0.1098346203, 0.1132392620, 0.1173798990, 0.1195327620, 0.1200554739", \
                        "0.1107338200, 0.1107178533, 0.1108407573, 0.1121896773, 0.1160541401, 0.1188258887, 0.1206492892", \
                        "0.1193357015, 0.1190321495, 0.1180755285, 0.1163873085, 0.1165703143, 0.1194374629, 0.1213868634", \
                        "0.1426606552, 0.1420155190, 0.1397541070, 0.1340417529, 0.1262443329, 0.1227484815, 0.1242658820", \
                        "0.2006458751, 0.1996622525, 0.1959697505, 0.1850139878, 0.1640231078, 0.1421862192, 0.1315176197", \
                        "0.3387975564, 0.3374938650, 0.3324575730, 0.3155564644, 0.2751488044, 0.2161250044, 0.1693484049");
                }
            }
            max_capacitance : 3.0501633117;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020461400, 0.0083733700, 0.0342661000, 0.1402270000, 0.5738460000, 2.3483400000");
                    values("0.0168386000, 0.0175800000, 0.0204412000, 0.0307887000, 0.0688478000, 0.2205060000, 0.8411630000", \
                        "0.0203296000, 0.0210510000, 0.0238073000, 0.0341159000, 0.0726077000, 0.2247860000, 0.8457580000", \
                        "0.0248183000, 0.0259554000, 0.0301295000, 0.0430420000, 0.0818161000, 0.2339230000, 0.8557920000", \
                        "0.0283450000, 0.0299663000, 0.0360021000, 0.0552312000, 0.1042060000, 0.2570100000, 0.8778390000", \
                        "0.0296321000, 0.0318387000, 0.0400912000, 0.0670288000, 0.1396830000, 0.3099340000, 0.9305960000", \
                        "0.0233504000, 0.0263758000, 0.0376717000, 0.0747495000, 0.1774820000, 0.4214480000, 1.0532300000", \
                        "-0.0031166100, 0.0008653820, 0.0160002000, 0.0669846000, 0.2090850000, 0.5611750000, 1.3389600000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020461400, 0.0083733700, 0.0342661000, 0.1402270000, 0.5738460000, 2.3483400000");
                    values("0.0137010000, 0.0142865000, 0.0164998000, 0.0243377000, 0.0538223000, 0.1733450000, 0.6616170000", \
                        "0.0180443000, 0.0187708000, 0.0212175000, 0.0290863000, 0.0587522000, 0.1781420000, 0.6665730000", \
                        "0.0234682000, 0.0245445000, 0.0284366000, 0.0399713000, 0.0704616000, 0.1898190000, 0.6776280000", \
                        "0.0314783000, 0.0329657000, 0.0384906000, 0.0557597000, 0.0978237000, 0.2173180000, 0.7050970000", \
                        "0.0445096000, 0.0464972000, 0.0539478000, 0.0780873000, 0.1417370000, 0.2810990000, 0.7687310000", \
                        "0.0665626000, 0.0692621000, 0.0793747000, 0.1125250000, 0.2033790000, 0.4124660000, 0.9121150000", \
                        "0.1066560000, 0.1101670000, 0.1236120000, 0.1689890000, 0.2950940000, 0.6035780000, 1.2543100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020461400, 0.0083733700, 0.0342661000, 0.1402270000, 0.5738460000, 2.3483400000");
                    values("0.0078861400, 0.0086022900, 0.0116265000, 0.0242658000, 0.0761970000, 0.2884460000, 1.1602500000", \
                        "0.0088436100, 0.0094306000, 0.0120017000, 0.0242293000, 0.0761968000, 0.2884880000, 1.1604900000", \
                        "0.0145222000, 0.0153514000, 0.0183146000, 0.0280404000, 0.0762798000, 0.2885120000, 1.1599400000", \
                        "0.0231539000, 0.0243394000, 0.0288028000, 0.0428662000, 0.0842565000, 0.2884490000, 1.1599300000", \
                        "0.0392868000, 0.0408369000, 0.0466386000, 0.0663643000, 0.1200880000, 0.2959890000, 1.1609100000", \
                        "0.0724226000, 0.0744026000, 0.0818583000, 0.1077840000, 0.1821060000, 0.3675680000, 1.1612300000", \
                        "0.1447030000, 0.1468280000, 0.1552850000, 0.1881550000, 0.2859090000, 0.5442910000, 1.2521900000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020461400, 0.0083733700, 0.0342661000, 0.1402270000, 0.5738460000, 2.3483400000");
                    values("0.0067362600, 0.0073152600, 0.0097754400, 0.0206162000, 0.0659448000, 0.2494120000, 0.9987100000", \
                        "0.0097229800, 0.0100541000, 0.0118013000, 0.0211366000, 0.0660392000, 0.2494070000, 1.0006300000", \
                        "0.0164736000, 0.0172333000, 0.0198836000, 0.0278105000, 0.0666701000, 0.2494200000, 0.9971970000", \
                        "0.0267279000, 0.0277793000, 0.0318528000, 0.0442241000, 0.0782987000, 0.2496330000, 0.9999210000", \
                        "0.0457193000, 0.0471703000, 0.0525496000, 0.0709486000, 0.1174800000, 0.2618080000, 1.0008400000", \
                        "0.0838968000, 0.0858012000, 0.0928408000, 0.1175720000, 0.1860620000, 0.3425290000, 1.0016600000", \
                        "0.1642000000, 0.1664130000, 0.1752690000, 0.2080160000, 0.3024530000, 0.5332630000, 1.1180300000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
