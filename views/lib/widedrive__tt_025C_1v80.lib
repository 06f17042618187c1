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
            capacitance : 0.0180743056;
            direction : "input";
            fall_capacitance : 0.0179962222;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0181523889;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("-0.0127065534, -0.0123104994, -0.0112445394, -0.0096600618, -0.0086436666, -0.0082003002, -0.0077482612", \
                        "-0.0142303411, -0.0139219651, -0.0129696571, -0.0109950835, -0.0091808563, -0.0083583379, -0.0081556169", \
                        "-0.0150022767, -0.0148659712, -0.0143272312, -0.0126628972, -0.0102222160, -0.0086972475, -0.0082701386", \
                        "-0.0129134201, -0.0131177201, -0.0135029669, -0.0133179989, -0.0113981155, -0.0092835065, -0.0085568955", \
                        "-0.0029344635, -0.0036021555, -0.0055030961, -0.0089569721, -0.0106694921, -0.0094665281, -0.0082622701", \
                        "0.0255242810, 0.0243420410, 0.0206833610, 0.0118048481, -0.0005020075, -0.0060907690, -0.0068651070", \
                        "0.0964217721, 0.0947311590, 0.0892512390, 0.0741432990, 0.0439947390, 0.0136293870, 0.0013352812");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0480890748, 0.0484956426, 0.0496885746, 0.0518194422, 0.0535365414, 0.0539506578, 0.0537925328", \
                        "0.0477529847, 0.0479380409, 0.0485783009, 0.0503243285, 0.0525969077, 0.0545284241, 0.0544944991", \
                        "0.0487547205, 0.0487522388, 0.0488363708, 0.0495016508, 0.0514610300, 0.0534663465, 0.0542964214", \
                        "0.0528483829, 0.0526638199, 0.0521774311, 0.0513901111, 0.0513705845, 0.0528649675, 0.0544402425", \
                        "0.0644913225, 0.0640423125, 0.0627742519, 0.0601003519, 0.0564173719, 0.0543891019, 0.0547098299", \
                        "0.0941866688, 0.0933795470, 0.0909415010, 0.0853093241, 0.0759828041, 0.0652547510, 0.0591728790", \
                        "0.1658370891, 0.1646705190, 0.1609083390, 0.1509332790, 0.1322575590, 0.1060063590, 0.0803566870");
                }
            }
            max_capacitance : 1.2630622965;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0121745000, 0.0129168000, 0.0153713000, 0.0232010000, 0.0493080000, 0.1409820000, 0.4688630000", \
                        "0.0151764000, 0.0161459000, 0.0191174000, 0.0271183000, 0.0534163000, 0.1454370000, 0.4733960000", \
                        "0.0174744000, 0.0189382000, 0.0234821000, 0.0353143000, 0.0630898000, 0.1552580000, 0.4833260000", \
                        "0.0173698000, 0.0194782000, 0.0261014000, 0.0439740000, 0.0839162000, 0.1780780000, 0.5061150000", \
                        "0.0103888000, 0.0134200000, 0.0229488000, 0.0488950000, 0.1089600000, 0.2309130000, 0.5588070000", \
                        "-0.0150785000, -0.0107572000, 0.0029395000, 0.0403600000, 0.1279060000, 0.3118180000, 0.6813480000", \
                        "-0.0858394000, -0.0799581000, -0.0608115000, -0.0074268300, 0.1191360000, 0.3893320000, 0.9297950000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0160082000, 0.0172240000, 0.0213661000, 0.0349068000, 0.0799937000, 0.2381280000, 0.8021730000", \
                        "0.0210828000, 0.0222166000, 0.0260778000, 0.0393432000, 0.0846490000, 0.2427530000, 0.8066870000", \
                        "0.0289668000, 0.0308087000, 0.0364663000, 0.0509670000, 0.0959244000, 0.2544680000, 0.8181290000", \
                        "0.0406485000, 0.0432654000, 0.0515251000, 0.0735882000, 0.1232650000, 0.2814570000, 0.8441830000", \
                        "0.0617877000, 0.0651930000, 0.0761807000, 0.1074850000, 0.1808760000, 0.3448910000, 0.9072180000", \
                        "0.1034370000, 0.1079090000, 0.1223590000, 0.1638820000, 0.2689170000, 0.4920770000, 1.0541200000", \
                        "0.1890310000, 0.1949020000, 0.2140120000, 0.2694030000, 0.4104430000, 0.7376090000, 1.3976600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0055482200, 0.0062979500, 0.0090520700, 0.0190898000, 0.0549730000, 0.1830980000, 0.6420060000", \
                        "0.0079112300, 0.0084723900, 0.0105140000, 0.0193347000, 0.0549772000, 0.1832190000, 0.6418150000", \
                        "0.0124955000, 0.0135226000, 0.0166003000, 0.0251607000, 0.0558092000, 0.1831910000, 0.6418020000", \
                        "0.0205798000, 0.0219979000, 0.0265738000, 0.0389113000, 0.0686597000, 0.1834990000, 0.6419070000", \
                        "0.0360628000, 0.0380380000, 0.0443416000, 0.0617172000, 0.1032570000, 0.2049830000, 0.6417150000", \
                        "0.0670581000, 0.0697949000, 0.0785631000, 0.1030950000, 0.1608910000, 0.2905180000, 0.6647290000", \
                        "0.1329160000, 0.1364760000, 0.1479330000, 0.1813530000, 0.2624980000, 0.4438150000, 0.8399670000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0102410000, 0.0116928000, 0.0169438000, 0.0357387000, 0.1025390000, 0.3407750000, 1.1915200000", \
                        "0.0117692000, 0.0128869000, 0.0173262000, 0.0357283000, 0.1025400000, 0.3407360000, 1.1914000000", \
                        "0.0193809000, 0.0208106000, 0.0245717000, 0.0385940000, 0.1025280000, 0.3407590000, 1.1915600000", \
                        "0.0291724000, 0.0312841000, 0.0379911000, 0.0553625000, 0.1076210000, 0.3407610000, 1.1911900000", \
                        "0.0455343000, 0.0483927000, 0.0578780000, 0.0841115000, 0.1422100000, 0.3444930000, 1.1914700000", \
                        "0.0778465000, 0.0813106000, 0.0931217000, 0.1291410000, 0.2170200000, 0.4055530000, 1.1914600000", \
                        "0.1466290000, 0.1508380000, 0.1649100000, 0.2095090000, 0.3313300000, 0.5992740000, 1.2705500000");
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
            max_capacitance : 1.2773117667;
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
            max_capacitance : 2.8596419806;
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
            capacitance : 0.0388597500;
            direction : "input";
            fall_capacitance : 0.0387358333;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0389836667;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020461400, 0.0083733700, 0.0342661000, 0.1402270000, 0.5738460000, 2.3483400000");
                    values("-0.0400401396, -0.0393762996, -0.0370692396, -0.0321484578, -0.0285645609, -0.0268827578, -0.0256753259", \
                        "-0.0437266197, -0.0432784197, -0.0415597797, -0.0365549380, -0.0302755410, -0.0272147580, -0.0264024261", \
                        "-0.0453664244, -0.0451782027, -0.0443505627, -0.0410488227, -0.0337422199, -0.0284918713, -0.0272343908", \
                        "-0.0421022485, -0.0423204085, -0.0427888515, -0.0423986115, -0.0376284857, -0.0303353171, -0.0273581166", \
                        "-0.0240662330, -0.0250085330, -0.0281551130, -0.0342550071, -0.0369721071, -0.0322727385, -0.0279052180", \
                        "0.0295291505, 0.0278175305, 0.0215875505, 0.0041425178, -0.0189614722, -0.0276023808, -0.0252524803", \
                        "0.1649425530, 0.1625546730, 0.1533941130, 0.1234347244, 0.0589817644, 0.0057646384, -0.0130552611");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020461400, 0.0083733700, 0.0342661000, 0.1402270000, 0.5738460000, 2.3483400000");
                    values("0.1085024430, 0.1091124324, 0.1111859604, 0.1152843222, 0.1183735791, 0.1180928422, 0.1184175541", \
                        "0.1080181503, 0.1083029103, 0.1094310603, 0.1128083420, 0.1169136990, 0.1190467620, 0.1195694739", \
                        "0.1103568856, 0.1103390253, 0.1104557373, 0.1117843173, 0.1156077401, 0.1183398887, 0.1201632892", \
                        "0.1189724507, 0.1186673075, 0.1177061685, 0.1160040885, 0.1161527143, 0.1189874629, 0.1209188634", \
                        "0.1423107712, 0.1416639970, 0.1393968070, 0.1336741929, 0.1258537329, 0.1223164815, 0.1237978820", \
                        "0.2003110373, 0.1993253645, 0.1956264905, 0.1846579478, 0.1636487078, 0.1417902192, 0.1310676197", \
                        "0.3384789204, 0.3371733210, 0.3321303330, 0.3152150044, 0.2747870044, 0.2157290044, 0.1689344049");
                }
            }
            max_capacitance : 2.9409356934;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020461400, 0.0083733700, 0.0342661000, 0.1402270000, 0.5738460000, 2.3483400000");
                    values("0.0167681000, 0.0175076000, 0.0203667000, 0.0307069000, 0.0687590000, 0.2204160000, 0.8410700000", \
                        "0.0202596000, 0.0209812000, 0.0237374000, 0.0340390000, 0.0725230000, 0.2246970000, 0.8456670000", \
                        "0.0247212000, 0.0258625000, 0.0300405000, 0.0429625000, 0.0817350000, 0.2338350000, 0.8557030000", \
                        "0.0282253000, 0.0298494000, 0.0358913000, 0.0551358000, 0.1041280000, 0.2569240000, 0.8777520000", \
                        "0.0294814000, 0.0316884000, 0.0399553000, 0.0669176000, 0.1395930000, 0.3098520000, 0.9305100000", \
                        "0.0231501000, 0.0261855000, 0.0374955000, 0.0746082000, 0.1773740000, 0.4213630000, 1.0531500000", \
                        "-0.0033729000, 0.0006185730, 0.0157737000, 0.0667989000, 0.2089530000, 0.5610780000, 1.3388800000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020461400, 0.0083733700, 0.0342661000, 0.1402270000, 0.5738460000, 2.3483400000");
                    values("0.0136509000, 0.0142340000, 0.0164455000, 0.0242742000, 0.0537514000, 0.1732720000, 0.6615420000", \
                        "0.0179762000, 0.0187046000, 0.0211620000, 0.0290280000, 0.0586835000, 0.1780740000, 0.6665030000", \
                        "0.0233788000, 0.0244592000, 0.0283576000, 0.0399041000, 0.0703972000, 0.1897500000, 0.6775580000", \
                        "0.0313678000, 0.0328582000, 0.0383919000, 0.0556768000, 0.0977589000, 0.2172490000, 0.7050260000", \
                        "0.0443701000, 0.0463597000, 0.0538244000, 0.0779837000, 0.1416590000, 0.2810350000, 0.7686610000", \
                        "0.0663789000, 0.0690872000, 0.0792143000, 0.1123990000, 0.2032830000, 0.4123960000, 0.9120490000", \
                        "0.1064240000, 0.1099430000, 0.1234070000, 0.1688250000, 0.2949770000, 0.6034930000, 1.2542500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020461400, 0.0083733700, 0.0342661000, 0.1402270000, 0.5738460000, 2.3483400000");
                    values("0.0078503100, 0.0085676000, 0.0115810000, 0.0242245000, 0.0761627000, 0.2884080000, 1.1602200000", \
                        "0.0088209200, 0.0094093900, 0.0119701000, 0.0241859000, 0.0761603000, 0.2884520000, 1.1604500000", \
                        "0.0144721000, 0.0153119000, 0.0182735000, 0.0280142000, 0.0762445000, 0.2884710000, 1.1599100000", \
                        "0.0230959000, 0.0242704000, 0.0287465000, 0.0428284000, 0.0842310000, 0.2884180000, 1.1598800000", \
                        "0.0392040000, 0.0407597000, 0.0465594000, 0.0662976000, 0.1200590000, 0.2959560000, 1.1608700000", \
                        "0.0722910000, 0.0742991000, 0.0817634000, 0.1077140000, 0.1820620000, 0.3675380000, 1.1612000000", \
                        "0.1445660000, 0.1467110000, 0.1551700000, 0.1880700000, 0.2858410000, 0.5442530000, 1.2521700000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020461400, 0.0083733700, 0.0342661000, 0.1402270000, 0.5738460000, 2.3483400000");
                    values("0.0067046500, 0.0072812300, 0.0097339000, 0.0205803000, 0.0659144000, 0.2493840000, 0.9986720000", \
                        "0.0097047200, 0.0100517000, 0.0117838000, 0.0211027000, 0.0660035000, 0.2493800000, 1.0006000000", \
                        "0.0164338000, 0.0171853000, 0.0198490000, 0.0277947000, 0.0666498000, 0.2493910000, 0.9971750000", \
                        "0.0266712000, 0.0277133000, 0.0318106000, 0.0441894000, 0.0782839000, 0.2496000000, 0.9998890000", \
                        "0.0456461000, 0.0470915000, 0.0524850000, 0.0708932000, 0.1174540000, 0.2617880000, 1.0008100000", \
                        "0.0837911000, 0.0856953000, 0.0927374000, 0.1175030000, 0.1860160000, 0.3425090000, 1.0016300000", \
                        "0.1640750000, 0.1662820000, 0.1751430000, 0.2079200000, 0.3023910000, 0.5332310000, 1.1180100000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
