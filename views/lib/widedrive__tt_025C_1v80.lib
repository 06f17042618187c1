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
            value : 0.0501250000;
            when : "!A";
        }
        area : 15.0144000000;
        cell_leakage_power : 1.5486225000;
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
            capacitance : 0.0188855556;
            direction : "input";
            fall_capacitance : 0.0188848889;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0188862222;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("-0.0131505414, -0.0127496994, -0.0116689614, -0.0100503559, -0.0090081126, -0.0087410567, -0.0083724061", \
                        "-0.0147057391, -0.0143923771, -0.0134256511, -0.0114153655, -0.0095558863, -0.0087638290, -0.0082112369", \
                        "-0.0155163387, -0.0153760192, -0.0148226092, -0.0131225272, -0.0106237600, -0.0090798607, -0.0085348286", \
                        "-0.0134706822, -0.0136688982, -0.0140388449, -0.0138227549, -0.0118455190, -0.0096706917, -0.0086944516", \
                        "-0.0035504595, -0.0042100155, -0.0060866336, -0.0095012336, -0.0111626156, -0.0099005322, -0.0085875481", \
                        "0.0248378735, 0.0236662535, 0.0200424709, 0.0112021669, -0.0010487411, -0.0065604519, -0.0072174390", \
                        "0.0956615342, 0.0939848342, 0.0885306542, 0.0734862542, 0.0434109542, 0.0132112150, 0.0008539036");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0492398347, 0.0496579790, 0.0508822485, 0.0530555477, 0.0547159639, 0.0550374537, 0.0554938669", \
                        "0.0488628812, 0.0490535057, 0.0497156353, 0.0515078740, 0.0537932056, 0.0544387447, 0.0550881344", \
                        "0.0498259837, 0.0498378958, 0.0499363307, 0.0506343867, 0.0526367409, 0.0543470451, 0.0554293907", \
                        "0.0539035522, 0.0537228369, 0.0532469710, 0.0524844575, 0.0524928828, 0.0539873990, 0.0510005979", \
                        "0.0655184389, 0.0650745636, 0.0638187044, 0.0611638508, 0.0575108702, 0.0555088827, 0.0544195430", \
                        "0.0951737738, 0.0943738582, 0.0919540708, 0.0863455973, 0.0770361167, 0.0663167611, 0.0595466708", \
                        "0.1667752145, 0.1656136791, 0.1618766738, 0.1519388400, 0.1332999592, 0.1072723209, 0.0811959186");
                }
            }
            max_capacitance : 1.2628785659;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0124143000, 0.0131599000, 0.0156265000, 0.0234777000, 0.0495985000, 0.1414860000, 0.4691990000", \
                        "0.0154542000, 0.0164195000, 0.0193788000, 0.0273796000, 0.0536972000, 0.1455750000, 0.4731570000", \
                        "0.0178210000, 0.0192753000, 0.0238004000, 0.0355988000, 0.0633609000, 0.1555570000, 0.4832920000", \
                        "0.0178091000, 0.0199067000, 0.0264980000, 0.0443136000, 0.0841923000, 0.1783620000, 0.5063780000", \
                        "0.0109766000, 0.0139855000, 0.0234526000, 0.0493047000, 0.1092940000, 0.2312140000, 0.5590570000", \
                        "-0.0142964000, -0.0100119000, 0.0035944800, 0.0409211000, 0.1283450000, 0.3121460000, 0.6816680000", \
                        "-0.0848356000, -0.0789430000, -0.0599846000, -0.0066988300, 0.1196410000, 0.3895360000, 0.9303010000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0163560000, 0.0175806000, 0.0217431000, 0.0353152000, 0.0804306000, 0.2386070000, 0.8025010000", \
                        "0.0213994000, 0.0225357000, 0.0264170000, 0.0397202000, 0.0850599000, 0.2433680000, 0.8071100000", \
                        "0.0294118000, 0.0312386000, 0.0368634000, 0.0513103000, 0.0963101000, 0.2549530000, 0.8184020000", \
                        "0.0411892000, 0.0437898000, 0.0520081000, 0.0739935000, 0.1236270000, 0.2818720000, 0.8445580000", \
                        "0.0624385000, 0.0658146000, 0.0767508000, 0.1079720000, 0.1812690000, 0.3452560000, 0.9081830000", \
                        "0.1042520000, 0.1086930000, 0.1230420000, 0.1644630000, 0.2693830000, 0.4924470000, 1.0545600000", \
                        "0.1900720000, 0.1958670000, 0.2149130000, 0.2701200000, 0.4110160000, 0.7379490000, 1.3980300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0056348700, 0.0063904500, 0.0091376800, 0.0191615000, 0.0550408000, 0.1831630000, 0.6406120000", \
                        "0.0079682100, 0.0085092900, 0.0105569000, 0.0193987000, 0.0550533000, 0.1832200000, 0.6407760000", \
                        "0.0126120000, 0.0136279000, 0.0166901000, 0.0251917000, 0.0558623000, 0.1831670000, 0.6411620000", \
                        "0.0207602000, 0.0221593000, 0.0267188000, 0.0389870000, 0.0686987000, 0.1835240000, 0.6413390000", \
                        "0.0363131000, 0.0383105000, 0.0445850000, 0.0618400000, 0.1033250000, 0.2047930000, 0.6408460000", \
                        "0.0674240000, 0.0702006000, 0.0791087000, 0.1031130000, 0.1609420000, 0.2905480000, 0.6638930000", \
                        "0.1335070000, 0.1368870000, 0.1482860000, 0.1817410000, 0.2626250000, 0.4459180000, 0.8390520000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0105154000, 0.0119588000, 0.0171894000, 0.0359691000, 0.1027590000, 0.3409290000, 1.1911800000", \
                        "0.0119459000, 0.0130693000, 0.0175205000, 0.0359568000, 0.1027540000, 0.3409550000, 1.1912700000", \
                        "0.0196585000, 0.0210615000, 0.0247205000, 0.0387640000, 0.1027470000, 0.3409560000, 1.1912300000", \
                        "0.0295455000, 0.0316464000, 0.0382537000, 0.0555684000, 0.1077950000, 0.3409210000, 1.1915100000", \
                        "0.0459833000, 0.0488191000, 0.0583122000, 0.0843731000, 0.1423580000, 0.3446470000, 1.1915100000", \
                        "0.0783840000, 0.0818555000, 0.0936784000, 0.1293270000, 0.2171420000, 0.4057770000, 1.1912800000", \
                        "0.1473080000, 0.1515110000, 0.1656070000, 0.2097940000, 0.3316610000, 0.6004170000, 1.2703000000");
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
            capacitance : 0.0068338333;
            direction : "input";
            fall_capacitance : 0.0068333333;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0068343333;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0651018538, 0.0649956538, 0.0654310738, 0.0682438293, 0.0704935548, 0.0713587187, 0.0714560484", \
                        "0.0646048098, 0.0644847498, 0.0648789498, 0.0676024253, 0.0699095708, 0.0705292147, 0.0712257643", \
                        "0.0643207694, 0.0642276049, 0.0644502649, 0.0667652449, 0.0693387904, 0.0702637143, 0.0710349639", \
                        "0.0674892366, 0.0670475166, 0.0663407421, 0.0675300021, 0.0703658861, 0.0719534061, 0.0770813757", \
                        "0.0818679104, 0.0809128304, 0.0781154343, 0.0763760943, 0.0783218943, 0.0803410543, 0.0921394639", \
                        "0.1220641606, 0.1206893206, 0.1158320206, 0.1084895606, 0.1077301406, 0.1094881589, 0.1143119702", \
                        "0.2382984748, 0.2365452748, 0.2296584748, 0.2127906748, 0.2031084748, 0.2026818748, 0.2055732061");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0451353543, 0.0453489761, 0.0464113024, 0.0493451298, 0.0513941815, 0.0522811405, 0.0515166390", \
                        "0.0447691702, 0.0449804521, 0.0459887644, 0.0487924658, 0.0509831401, 0.0520816865, 0.0509045750", \
                        "0.0446336298, 0.0447294271, 0.0452803456, 0.0474080854, 0.0500146274, 0.0508201162, 0.0504543946", \
                        "0.0465336371, 0.0464360389, 0.0463358029, 0.0472516026, 0.0497657264, 0.0512834381, 0.0509758864", \
                        "0.0563503908, 0.0559746926, 0.0550445550, 0.0541943748, 0.0554469623, 0.0573022766, 0.0573104546", \
                        "0.0935107610, 0.0925678829, 0.0900190213, 0.0863341211, 0.0841973086, 0.0851676915, 0.0828484208", \
                        "0.2104398752, 0.2086643171, 0.2027395555, 0.1930177153, 0.1833875028, 0.1792035475, 0.1240210567");
                }
            }
            max_capacitance : 1.2777435826;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0789589000, 0.0812243000, 0.0899980000, 0.1173840000, 0.2049760000, 0.5773500000, 2.3022700000", \
                        "0.0851805000, 0.0874309000, 0.0961701000, 0.1235370000, 0.2111650000, 0.5835570000, 2.3092900000", \
                        "0.1048780000, 0.1071250000, 0.1158140000, 0.1431080000, 0.2308110000, 0.6034650000, 2.3289700000", \
                        "0.1572150000, 0.1596260000, 0.1688890000, 0.1975290000, 0.2859990000, 0.6587780000, 2.3753300000", \
                        "0.2495800000, 0.2525150000, 0.2639420000, 0.2992300000, 0.3949060000, 0.7687450000, 2.4855000000", \
                        "0.4294370000, 0.4329510000, 0.4469060000, 0.4911720000, 0.6037470000, 0.9808340000, 2.7082400000", \
                        "0.8391110000, 0.8434470000, 0.8609880000, 0.9184080000, 1.0687100000, 1.4724000000, 3.2086000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0511071000, 0.0533892000, 0.0624191000, 0.0956238000, 0.2347580000, 0.8741940000, 3.8437900000", \
                        "0.0567844000, 0.0590641000, 0.0680720000, 0.1012270000, 0.2404320000, 0.8803670000, 3.8501200000", \
                        "0.0724990000, 0.0747682000, 0.0836517000, 0.1165580000, 0.2559090000, 0.8958740000, 3.8655600000", \
                        "0.0938235000, 0.0964819000, 0.1064490000, 0.1404040000, 0.2799720000, 0.9200890000, 3.8891700000", \
                        "0.1050950000, 0.1083860000, 0.1209570000, 0.1590570000, 0.2991440000, 0.9394520000, 3.9106800000", \
                        "0.0637732000, 0.0675780000, 0.0832263000, 0.1329880000, 0.2811440000, 0.9237170000, 3.8951500000", \
                        "-0.1655430000, -0.1610680000, -0.1423330000, -0.0754984000, 0.1064560000, 0.7755610000, 3.7636000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0174828000, 0.0190191000, 0.0253173000, 0.0492367000, 0.1551360000, 0.6703730000, 3.0802600000", \
                        "0.0175110000, 0.0190420000, 0.0253344000, 0.0492483000, 0.1551390000, 0.6703700000, 3.0812200000", \
                        "0.0175292000, 0.0190727000, 0.0253881000, 0.0493131000, 0.1551460000, 0.6703570000, 3.0854600000", \
                        "0.0213105000, 0.0228158000, 0.0290586000, 0.0519225000, 0.1556860000, 0.6703810000, 3.0826700000", \
                        "0.0323063000, 0.0339682000, 0.0411032000, 0.0651176000, 0.1627520000, 0.6710730000, 3.0834700000", \
                        "0.0487959000, 0.0506229000, 0.0587831000, 0.0878870000, 0.1805400000, 0.6743320000, 3.0847000000", \
                        "0.0818545000, 0.0840695000, 0.0932755000, 0.1284420000, 0.2325780000, 0.6932610000, 3.0849500000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0162973000, 0.0182993000, 0.0273848000, 0.0701721000, 0.2768270000, 1.2411800000, 5.7194300000", \
                        "0.0162740000, 0.0182816000, 0.0273770000, 0.0701698000, 0.2768230000, 1.2411900000, 5.7188000000", \
                        "0.0170707000, 0.0190128000, 0.0278402000, 0.0703036000, 0.2768280000, 1.2411900000, 5.7184500000", \
                        "0.0222492000, 0.0241754000, 0.0325312000, 0.0726323000, 0.2771340000, 1.2411900000, 5.7208700000", \
                        "0.0310637000, 0.0335801000, 0.0431517000, 0.0798002000, 0.2786570000, 1.2414700000, 5.7201000000", \
                        "0.0466840000, 0.0496348000, 0.0622897000, 0.1026800000, 0.2885100000, 1.2439700000, 5.7199000000", \
                        "0.0803966000, 0.0834877000, 0.0976790000, 0.1528730000, 0.3307830000, 1.2742600000, 5.7227400000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("widedrive__clkbuf_16") {
        leakage_power () {
            value : 1.3396100000;
            when : "A";
        }
        leakage_power () {
            value : 5.8559700000;
            when : "!A";
        }
        area : 30.0288000000;
        cell_leakage_power : 3.5977900000;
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
            capacitance : 0.0065868333;
            direction : "input";
            fall_capacitance : 0.0065858333;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0065878333;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019054800, 0.0072616700, 0.0276739000, 0.1054640000, 0.4019170000, 1.5316900000");
                    values("0.0989676439, 0.0987219439, 0.0982541239, 0.0990043639, 0.1037001736, 0.1086655909, 0.1105422641", \
                        "0.0987913456, 0.0985389856, 0.0980657656, 0.0988427648, 0.1034774353, 0.1084561726, 0.1106564859", \
                        "0.0985565644, 0.0983096044, 0.0978360244, 0.0985520644, 0.1029917949, 0.1080328300, 0.1103839655", \
                        "0.0985124086, 0.0982422286, 0.0977130592, 0.0980546992, 0.1018660192, 0.1072008142, 0.1105401497", \
                        "0.1034866807, 0.1029656980, 0.1015890580, 0.1002624580, 0.1020977380, 0.1072311758, 0.1113256113", \
                        "0.1212489688, 0.1202748266, 0.1171901666, 0.1115230466, 0.1093698866, 0.1125898198, 0.1207701620", \
                        "0.1608196874, 0.1594630274, 0.1548798674, 0.1435175474, 0.1331837474, 0.1322275874, 0.1368410496");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019054800, 0.0072616700, 0.0276739000, 0.1054640000, 0.4019170000, 1.5316900000");
                    values("0.0930744354, 0.0929084824, 0.0925137858, 0.0924776159, 0.0949690267, 0.0981205763, 0.0978074664", \
                        "0.0928495102, 0.0926789813, 0.0922875954, 0.0922751067, 0.0947259484, 0.0978774635, 0.0975373881", \
                        "0.0923873079, 0.0922230313, 0.0918272271, 0.0917864356, 0.0940813680, 0.0972685410, 0.0969792077", \
                        "0.0926120361, 0.0924249783, 0.0919607961, 0.0915449928, 0.0930333522, 0.0962565252, 0.0967087919", \
                        "0.0986094013, 0.0981972048, 0.0970631350, 0.0951045517, 0.0941863111, 0.0962609667, 0.0967258335", \
                        "0.1127707893, 0.1120505134, 0.1098636236, 0.1056896003, 0.1013405597, 0.1005745307, 0.1204656243", \
                        "0.1464884479, 0.1453723342, 0.1418322044, 0.1341778811, 0.1248500405, 0.1187692383, 0.1347165319");
                }
            }
            max_capacitance : 2.8630248103;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019054800, 0.0072616700, 0.0276739000, 0.1054640000, 0.4019170000, 1.5316900000");
                    values("0.0972896000, 0.0985618000, 0.1030200000, 0.1165890000, 0.1521260000, 0.2504120000, 0.5967410000", \
                        "0.1020910000, 0.1033700000, 0.1078280000, 0.1214320000, 0.1569060000, 0.2552000000, 0.6011810000", \
                        "0.1136600000, 0.1149420000, 0.1194010000, 0.1329760000, 0.1683970000, 0.2667020000, 0.6134680000", \
                        "0.1411520000, 0.1424270000, 0.1468760000, 0.1603940000, 0.1956980000, 0.2940740000, 0.6374820000", \
                        "0.1986290000, 0.1999920000, 0.2047600000, 0.2191330000, 0.2557170000, 0.3546190000, 0.6962470000", \
                        "0.2843390000, 0.2859380000, 0.2915800000, 0.3087660000, 0.3520820000, 0.4566440000, 0.8060010000", \
                        "0.4126240000, 0.4145060000, 0.4210610000, 0.4414600000, 0.4945930000, 0.6126290000, 0.9636530000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019054800, 0.0072616700, 0.0276739000, 0.1054640000, 0.4019170000, 1.5316900000");
                    values("0.0886093000, 0.0899051000, 0.0944089000, 0.1079720000, 0.1439720000, 0.2501580000, 0.6360000000", \
                        "0.0925582000, 0.0938508000, 0.0983535000, 0.1119090000, 0.1479260000, 0.2541160000, 0.6399940000", \
                        "0.1020670000, 0.1033610000, 0.1078620000, 0.1214190000, 0.1574110000, 0.2636060000, 0.6501850000", \
                        "0.1246840000, 0.1259700000, 0.1304490000, 0.1439280000, 0.1797950000, 0.2860140000, 0.6726190000", \
                        "0.1634310000, 0.1648350000, 0.1697560000, 0.1845960000, 0.2222710000, 0.3290850000, 0.7166740000", \
                        "0.2054430000, 0.2069910000, 0.2125240000, 0.2298240000, 0.2732670000, 0.3838570000, 0.7723460000", \
                        "0.2391590000, 0.2409130000, 0.2471430000, 0.2670600000, 0.3197560000, 0.4404590000, 0.8300940000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019054800, 0.0072616700, 0.0276739000, 0.1054640000, 0.4019170000, 1.5316900000");
                    values("0.0200148000, 0.0209243000, 0.0242297000, 0.0347049000, 0.0669290000, 0.1872090000, 0.6693170000", \
                        "0.0200333000, 0.0208877000, 0.0242384000, 0.0347055000, 0.0669152000, 0.1872100000, 0.6705100000", \
                        "0.0200117000, 0.0209631000, 0.0242212000, 0.0346734000, 0.0669443000, 0.1872150000, 0.6692480000", \
                        "0.0200320000, 0.0208998000, 0.0242593000, 0.0347802000, 0.0670412000, 0.1872440000, 0.6689970000", \
                        "0.0242111000, 0.0251077000, 0.0283370000, 0.0386919000, 0.0696554000, 0.1878240000, 0.6699690000", \
                        "0.0347783000, 0.0358506000, 0.0394016000, 0.0509054000, 0.0824854000, 0.1942740000, 0.6698930000", \
                        "0.0508087000, 0.0518201000, 0.0557034000, 0.0686213000, 0.1052240000, 0.2099570000, 0.6747930000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019054800, 0.0072616700, 0.0276739000, 0.1054640000, 0.4019170000, 1.5316900000");
                    values("0.0224286000, 0.0233695000, 0.0267983000, 0.0380030000, 0.0755563000, 0.2225600000, 0.8070040000", \
                        "0.0223850000, 0.0233983000, 0.0268238000, 0.0380032000, 0.0755582000, 0.2225590000, 0.8071490000", \
                        "0.0223811000, 0.0233912000, 0.0268217000, 0.0380212000, 0.0755831000, 0.2225690000, 0.8078960000", \
                        "0.0224731000, 0.0234909000, 0.0269171000, 0.0381996000, 0.0757320000, 0.2225900000, 0.8084510000", \
                        "0.0280466000, 0.0290782000, 0.0326680000, 0.0440058000, 0.0796629000, 0.2234410000, 0.8078140000", \
                        "0.0374105000, 0.0385641000, 0.0425826000, 0.0557177000, 0.0912760000, 0.2282790000, 0.8087220000", \
                        "0.0525450000, 0.0536752000, 0.0579852000, 0.0730924000, 0.1131250000, 0.2412140000, 0.8098620000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("widedrive__clkinv_16") {
        leakage_power () {
            value : 5.8417700000;
            when : "A";
        }
        leakage_power () {
            value : 0.0757478000;
            when : "!A";
        }
        area : 22.5216000000;
        cell_leakage_power : 2.9587589000;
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
            capacitance : 0.0347726944;
            direction : "input";
            fall_capacitance : 0.0347711111;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0347742778;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020461400, 0.0083733700, 0.0342661000, 0.1402270000, 0.5738460000, 2.3483400000");
                    values("-0.0318530290, -0.0312386890, -0.0291686890, -0.0251084290, -0.0224586226, -0.0217456640, -0.0202615460", \
                        "-0.0348443333, -0.0344197133, -0.0328306733, -0.0284634011, -0.0236745869, -0.0215601483, -0.0208662304", \
                        "-0.0360989695, -0.0359387695, -0.0351834895, -0.0321152095, -0.0261855553, -0.0223992767, -0.0215091587", \
                        "-0.0323488314, -0.0326425914, -0.0333345972, -0.0332143572, -0.0290658972, -0.0236545479, -0.0214499206", \
                        "-0.0144912214, -0.0154227968, -0.0186139268, -0.0251414468, -0.0282059468, -0.0245893561, -0.0215479088", \
                        "0.0367704671, 0.0351151871, 0.0291366671, 0.0123153251, -0.0111094429, -0.0197797472, -0.0184969257", \
                        "0.1648942649, 0.1625960249, 0.1538606249, 0.1256958449, 0.0645509249, 0.0111151169, -0.0068811776");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020461400, 0.0083733700, 0.0342661000, 0.1402270000, 0.5738460000, 2.3483400000");
                    values("0.0919155111, 0.0924950187, 0.0944643820, 0.0984189001, 0.1010688172, 0.1015773620, 0.1000041637", \
                        "0.0916621870, 0.0919095950, 0.0929188377, 0.0960701991, 0.0999753376, 0.1017152824, 0.1005365729", \
                        "0.0939204311, 0.0939044991, 0.0939818808, 0.0950956248, 0.0986117202, 0.1014944157, 0.1008394919", \
                        "0.1019304491, 0.1016338972, 0.1007109330, 0.0990664555, 0.0989805766, 0.1014090881, 0.1020623258", \
                        "0.1238706751, 0.1232141007, 0.1210013409, 0.1156049424, 0.1081627395, 0.1046582949, 0.1052698885", \
                        "0.1785001275, 0.1774740351, 0.1737228159, 0.1630507977, 0.1436061949, 0.1228885055, 0.1020819274", \
                        "0.3086541454, 0.3072806535, 0.3020444351, 0.2850706176, 0.2469780153, 0.1923823202, 0.1390718210");
                }
            }
            max_capacitance : 2.7721620171;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020461400, 0.0083733700, 0.0342661000, 0.1402270000, 0.5738460000, 2.3483400000");
                    values("0.0141068000, 0.0147624000, 0.0172334000, 0.0261143000, 0.0591253000, 0.1916100000, 0.7338580000", \
                        "0.0173914000, 0.0181560000, 0.0208277000, 0.0297532000, 0.0630868000, 0.1958150000, 0.7383290000", \
                        "0.0205244000, 0.0216645000, 0.0258050000, 0.0382670000, 0.0725971000, 0.2055970000, 0.7479850000", \
                        "0.0220868000, 0.0237050000, 0.0296418000, 0.0482468000, 0.0946984000, 0.2283780000, 0.7709100000", \
                        "0.0191687000, 0.0214063000, 0.0297420000, 0.0561482000, 0.1253910000, 0.2814330000, 0.8232610000", \
                        "0.0033920100, 0.0065053500, 0.0181921000, 0.0554104000, 0.1545590000, 0.3847110000, 0.9463650000", \
                        "-0.0444285000, -0.0402754000, -0.0244449000, 0.0275184000, 0.1676500000, 0.5028950000, 1.2304300000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020461400, 0.0083733700, 0.0342661000, 0.1402270000, 0.5738460000, 2.3483400000");
                    values("0.0142497000, 0.0149467000, 0.0176283000, 0.0273501000, 0.0641754000, 0.2122700000, 0.8175870000", \
                        "0.0189539000, 0.0197531000, 0.0224698000, 0.0320320000, 0.0690267000, 0.2173130000, 0.8228370000", \
                        "0.0250923000, 0.0263249000, 0.0307386000, 0.0436401000, 0.0806312000, 0.2290360000, 0.8335310000", \
                        "0.0344334000, 0.0361321000, 0.0423969000, 0.0617133000, 0.1082950000, 0.2561860000, 0.8604530000", \
                        "0.0509087000, 0.0531252000, 0.0614290000, 0.0883102000, 0.1586850000, 0.3197360000, 0.9238340000", \
                        "0.0816348000, 0.0845994000, 0.0957185000, 0.1319110000, 0.2320380000, 0.4621290000, 1.0683500000", \
                        "0.1423620000, 0.1462180000, 0.1609420000, 0.2099690000, 0.3465370000, 0.6855260000, 1.4117500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020461400, 0.0083733700, 0.0342661000, 0.1402270000, 0.5738460000, 2.3483400000");
                    values("0.0062870400, 0.0069040100, 0.0095034000, 0.0205710000, 0.0662061000, 0.2524740000, 1.0169600000", \
                        "0.0080509900, 0.0085024400, 0.0105404000, 0.0206350000, 0.0661992000, 0.2524660000, 1.0182700000", \
                        "0.0130233000, 0.0138022000, 0.0167001000, 0.0257616000, 0.0663351000, 0.2524610000, 1.0194200000", \
                        "0.0210693000, 0.0222022000, 0.0265326000, 0.0398067000, 0.0766122000, 0.2524500000, 1.0156900000", \
                        "0.0365610000, 0.0382175000, 0.0438417000, 0.0622796000, 0.1121950000, 0.2637630000, 1.0184100000", \
                        "0.0682582000, 0.0701565000, 0.0777158000, 0.1025890000, 0.1717420000, 0.3423160000, 1.0222900000", \
                        "0.1367410000, 0.1391880000, 0.1480600000, 0.1808680000, 0.2742580000, 0.5118530000, 1.1353400000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020461400, 0.0083733700, 0.0342661000, 0.1402270000, 0.5738460000, 2.3483400000");
                    values("0.0073308200, 0.0080695200, 0.0112268000, 0.0248620000, 0.0805625000, 0.3060320000, 1.2287300000", \
                        "0.0099609000, 0.0104504000, 0.0127997000, 0.0251073000, 0.0805874000, 0.3060320000, 1.2302100000", \
                        "0.0169530000, 0.0177975000, 0.0209813000, 0.0304321000, 0.0806033000, 0.3060340000, 1.2280000000", \
                        "0.0266236000, 0.0279119000, 0.0328022000, 0.0472928000, 0.0891928000, 0.3060260000, 1.2307100000", \
                        "0.0441281000, 0.0458793000, 0.0523211000, 0.0737642000, 0.1276140000, 0.3123400000, 1.2298800000", \
                        "0.0792934000, 0.0813343000, 0.0896568000, 0.1181930000, 0.1981510000, 0.3813240000, 1.2298500000", \
                        "0.1536060000, 0.1560700000, 0.1663670000, 0.2029300000, 0.3127620000, 0.5778600000, 1.3105700000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
