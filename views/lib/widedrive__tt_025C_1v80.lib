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
            capacitance : 0.0188855278;
            direction : "input";
            fall_capacitance : 0.0188849444;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0188861111;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("-0.0131505414, -0.0127496994, -0.0116689614, -0.0100503559, -0.0090081846, -0.0087410567, -0.0083724061", \
                        "-0.0147057391, -0.0143923771, -0.0134256511, -0.0114153655, -0.0095561743, -0.0087639010, -0.0082112369", \
                        "-0.0155167347, -0.0153760192, -0.0148226092, -0.0131225272, -0.0106238140, -0.0090801667, -0.0085348466", \
                        "-0.0134712762, -0.0136694922, -0.0140388629, -0.0138227729, -0.0118455190, -0.0096707277, -0.0086945776", \
                        "-0.0035505855, -0.0042101595, -0.0060868136, -0.0095012336, -0.0111626156, -0.0099005322, -0.0085878901", \
                        "0.0248371535, 0.0236655335, 0.0200421109, 0.0112020769, -0.0010488365, -0.0065604519, -0.0072174390", \
                        "0.0956604542, 0.0939835742, 0.0885299342, 0.0734855342, 0.0434102342, 0.0132112150, 0.0008539036");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0492395052, 0.0496572186, 0.0508825146, 0.0530663021, 0.0548181414, 0.0557705473, 0.0554497799", \
                        "0.0488628377, 0.0490536089, 0.0497162609, 0.0515152085, 0.0538497077, 0.0553869110, 0.0548004991", \
                        "0.0498358455, 0.0498364868, 0.0499341908, 0.0506345708, 0.0526634300, 0.0546380333, 0.0556104214", \
                        "0.0539035680, 0.0537225798, 0.0532451911, 0.0524800111, 0.0525212570, 0.0540978543, 0.0560062424", \
                        "0.0655180173, 0.0650740725, 0.0638172844, 0.0611624644, 0.0575122444, 0.0555554418, 0.0561318299", \
                        "0.0951729185, 0.0943732775, 0.0919553509, 0.0863470909, 0.0770446909, 0.0663651261, 0.0602708790", \
                        "0.1667758388, 0.1656146102, 0.1618721942, 0.1519367342, 0.1332995342, 0.1071442870, 0.0814546870");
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
                        "0.0178091000, 0.0199067000, 0.0264980000, 0.0443136000, 0.0841923000, 0.1783620000, 0.5063770000", \
                        "0.0109757000, 0.0139847000, 0.0234526000, 0.0493047000, 0.1092940000, 0.2312140000, 0.5590560000", \
                        "-0.0142970000, -0.0100125000, 0.0035944800, 0.0409211000, 0.1283450000, 0.3121460000, 0.6816680000", \
                        "-0.0848356000, -0.0789430000, -0.0599846000, -0.0066988300, 0.1196410000, 0.3895360000, 0.9303010000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0163560000, 0.0175806000, 0.0217431000, 0.0353151000, 0.0804306000, 0.2386070000, 0.8025010000", \
                        "0.0213994000, 0.0225357000, 0.0264170000, 0.0397202000, 0.0850599000, 0.2433680000, 0.8071100000", \
                        "0.0294121000, 0.0312386000, 0.0368634000, 0.0513103000, 0.0963101000, 0.2549530000, 0.8184020000", \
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
                        "0.0126120000, 0.0136279000, 0.0166901000, 0.0251917000, 0.0558623000, 0.1831680000, 0.6411620000", \
                        "0.0207602000, 0.0221593000, 0.0267189000, 0.0389870000, 0.0686987000, 0.1835240000, 0.6413390000", \
                        "0.0363145000, 0.0383116000, 0.0445852000, 0.0618400000, 0.1033250000, 0.2047930000, 0.6408460000", \
                        "0.0674256000, 0.0702018000, 0.0791087000, 0.1031130000, 0.1609420000, 0.2905480000, 0.6638930000", \
                        "0.1335070000, 0.1368870000, 0.1482860000, 0.1817410000, 0.2626250000, 0.4459180000, 0.8390520000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0105154000, 0.0119588000, 0.0171894000, 0.0359691000, 0.1027590000, 0.3409290000, 1.1911800000", \
                        "0.0119459000, 0.0130693000, 0.0175205000, 0.0359568000, 0.1027540000, 0.3409550000, 1.1912700000", \
                        "0.0196583000, 0.0210615000, 0.0247205000, 0.0387640000, 0.1027470000, 0.3409560000, 1.1912300000", \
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
            capacitance : 0.0068340000;
            direction : "input";
            fall_capacitance : 0.0068337222;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0068342778;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0651018538, 0.0649954738, 0.0654312538, 0.0682432893, 0.0704935548, 0.0713587187, 0.0714560484", \
                        "0.0646037298, 0.0644838498, 0.0648785898, 0.0676024253, 0.0699095708, 0.0705292147, 0.0712234243", \
                        "0.0643196894, 0.0642274249, 0.0644500849, 0.0667661449, 0.0693387904, 0.0702637143, 0.0710351439", \
                        "0.0674883366, 0.0670466166, 0.0663407421, 0.0675300021, 0.0703667861, 0.0719534061, 0.0770813757", \
                        "0.0818688104, 0.0809137304, 0.0781184943, 0.0763791543, 0.0783249543, 0.0803410543, 0.0921394639", \
                        "0.1220675806, 0.1206918406, 0.1158343606, 0.1084949606, 0.1077357206, 0.1094937389, 0.1143119702", \
                        "0.2383074748, 0.2365524748, 0.2296620748, 0.2127942748, 0.2031120748, 0.2026872748, 0.2055732061");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0451351450, 0.0453453058, 0.0463973338, 0.0493344693, 0.0513545148, 0.0519170987, 0.0522505884", \
                        "0.0447703902, 0.0449822718, 0.0459816498, 0.0487839653, 0.0509674508, 0.0514670347, 0.0516385243", \
                        "0.0446347922, 0.0447312649, 0.0452820649, 0.0474116449, 0.0500258704, 0.0508908543, 0.0513503439", \
                        "0.0465332532, 0.0464362926, 0.0463391421, 0.0472488621, 0.0497641661, 0.0513043461, 0.0516198357", \
                        "0.0563499836, 0.0559755044, 0.0550406943, 0.0541939743, 0.0554507343, 0.0572969143, 0.0579544039", \
                        "0.0935137918, 0.0925682086, 0.0900209206, 0.0863234606, 0.0842010806, 0.0851748389, 0.0881183702", \
                        "0.2104418332, 0.2086713208, 0.2027452348, 0.1930180348, 0.1833876748, 0.1792134748, 0.1771530061");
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
                    values("0.0789588000, 0.0812242000, 0.0899980000, 0.1173840000, 0.2049760000, 0.5773500000, 2.3022700000", \
                        "0.0851784000, 0.0874292000, 0.0961692000, 0.1235370000, 0.2111650000, 0.5835570000, 2.3092900000", \
                        "0.1048780000, 0.1071250000, 0.1158140000, 0.1431080000, 0.2308110000, 0.6034650000, 2.3289700000", \
                        "0.1572150000, 0.1596260000, 0.1688890000, 0.1975290000, 0.2859990000, 0.6587780000, 2.3753300000", \
                        "0.2495730000, 0.2525080000, 0.2639410000, 0.2992290000, 0.3949050000, 0.7687450000, 2.4855000000", \
                        "0.4294320000, 0.4329460000, 0.4469010000, 0.4911720000, 0.6037470000, 0.9808310000, 2.7082400000", \
                        "0.8391100000, 0.8434460000, 0.8609870000, 0.9184070000, 1.0687100000, 1.4724000000, 3.2085900000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0511070000, 0.0533891000, 0.0624190000, 0.0956238000, 0.2347580000, 0.8741950000, 3.8437900000", \
                        "0.0567844000, 0.0590641000, 0.0680720000, 0.1012270000, 0.2404320000, 0.8803670000, 3.8501200000", \
                        "0.0724990000, 0.0747682000, 0.0836517000, 0.1165580000, 0.2559090000, 0.8958740000, 3.8655600000", \
                        "0.0938235000, 0.0964819000, 0.1064490000, 0.1404040000, 0.2799720000, 0.9200890000, 3.8891700000", \
                        "0.1050950000, 0.1083860000, 0.1209570000, 0.1590570000, 0.2991440000, 0.9394520000, 3.9106800000", \
                        "0.0637731000, 0.0675779000, 0.0832262000, 0.1329880000, 0.2811440000, 0.9237240000, 3.8951500000", \
                        "-0.1655430000, -0.1610680000, -0.1423330000, -0.0754984000, 0.1064560000, 0.7755630000, 3.7636000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0174828000, 0.0190191000, 0.0253173000, 0.0492367000, 0.1551360000, 0.6703730000, 3.0802600000", \
                        "0.0175112000, 0.0190421000, 0.0253344000, 0.0492483000, 0.1551390000, 0.6703700000, 3.0812200000", \
                        "0.0175292000, 0.0190727000, 0.0253881000, 0.0493131000, 0.1551460000, 0.6703570000, 3.0854600000", \
                        "0.0213105000, 0.0228158000, 0.0290586000, 0.0519225000, 0.1556860000, 0.6703810000, 3.0826700000", \
                        "0.0323068000, 0.0339688000, 0.0411034000, 0.0651178000, 0.1627530000, 0.6710730000, 3.0834700000", \
                        "0.0487964000, 0.0506239000, 0.0587836000, 0.0878870000, 0.1805400000, 0.6743320000, 3.0847000000", \
                        "0.0818547000, 0.0840700000, 0.0932758000, 0.1284420000, 0.2325780000, 0.6932830000, 3.0849500000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0162973000, 0.0182992000, 0.0273848000, 0.0701721000, 0.2768270000, 1.2411800000, 5.7194300000", \
                        "0.0162740000, 0.0182816000, 0.0273770000, 0.0701698000, 0.2768230000, 1.2411900000, 5.7188000000", \
                        "0.0170707000, 0.0190128000, 0.0278402000, 0.0703036000, 0.2768280000, 1.2411900000, 5.7184500000", \
                        "0.0222492000, 0.0241754000, 0.0325312000, 0.0726323000, 0.2771340000, 1.2411900000, 5.7208700000", \
                        "0.0310637000, 0.0335801000, 0.0431517000, 0.0798002000, 0.2786570000, 1.2414700000, 5.7201000000", \
                        "0.0466840000, 0.0496352000, 0.0622897000, 0.1026800000, 0.2885100000, 1.2439700000, 5.7199000000", \
                        "0.0803966000, 0.0834877000, 0.0976791000, 0.1528730000, 0.3307830000, 1.2742800000, 5.7227400000");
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
            capacitance : 0.0065869722;
            direction : "input";
            fall_capacitance : 0.0065861111;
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
                    values("0.0989649439, 0.0987192439, 0.0982523239, 0.0990041839, 0.1037001736, 0.1086655909, 0.1105422641", \
                        "0.0987868456, 0.0985344856, 0.0980621656, 0.0988427648, 0.1034774353, 0.1084563526, 0.1106564859", \
                        "0.0985533244, 0.0983060044, 0.0978329644, 0.0985517044, 0.1029917949, 0.1080328300, 0.1103756855", \
                        "0.0985082686, 0.0982380886, 0.0977137792, 0.0980543392, 0.1018654792, 0.1072008142, 0.1105403297", \
                        "0.1034859607, 0.1029653380, 0.1015886980, 0.1002620980, 0.1020975580, 0.1072311758, 0.1113256113", \
                        "0.1212498688, 0.1202793266, 0.1171928666, 0.1115255666, 0.1093720466, 0.1125894598, 0.1207701620", \
                        "0.1608281474, 0.1594714874, 0.1548861674, 0.1435209674, 0.1331864474, 0.1322299274, 0.1368388896");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019054800, 0.0072616700, 0.0276739000, 0.1054640000, 0.4019170000, 1.5316900000");
                    values("0.0930805009, 0.0929092219, 0.0925070839, 0.0924604639, 0.0949422736, 0.0980977909, 0.0997174241", \
                        "0.0928563928, 0.0926840896, 0.0922850656, 0.0922655648, 0.0947171953, 0.0978781126, 0.0994113459", \
                        "0.0923955910, 0.0922271524, 0.0918287044, 0.0917808244, 0.0940816149, 0.0972709900, 0.0987091655", \
                        "0.0926196082, 0.0924272926, 0.0919521592, 0.0915419392, 0.0930281992, 0.0962283742, 0.0982947497", \
                        "0.0986147647, 0.0982059040, 0.0970629580, 0.0951018580, 0.0941955580, 0.0962652158, 0.0989777913", \
                        "0.1127708608, 0.1120507886, 0.1098747866, 0.1056883466, 0.1013390066, 0.1005715798, 0.0989935820", \
                        "0.1465066886, 0.1453906634, 0.1418305874, 0.1341724874, 0.1248502874, 0.1187680874, 0.1184824896");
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
                    values("0.0972864000, 0.0985589000, 0.1030180000, 0.1165890000, 0.1521260000, 0.2504120000, 0.5967410000", \
                        "0.1020880000, 0.1033670000, 0.1078260000, 0.1214320000, 0.1569060000, 0.2552000000, 0.6011810000", \
                        "0.1136540000, 0.1149380000, 0.1193990000, 0.1329760000, 0.1683970000, 0.2667020000, 0.6134600000", \
                        "0.1411490000, 0.1424240000, 0.1468760000, 0.1603930000, 0.1956980000, 0.2940740000, 0.6374820000", \
                        "0.1986290000, 0.1999920000, 0.2047600000, 0.2191330000, 0.2557170000, 0.3546190000, 0.6962470000", \
                        "0.2843330000, 0.2859340000, 0.2915760000, 0.3087620000, 0.3520780000, 0.4566440000, 0.8060010000", \
                        "0.4126160000, 0.4144980000, 0.4210540000, 0.4414520000, 0.4945860000, 0.6126220000, 0.9636480000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019054800, 0.0072616700, 0.0276739000, 0.1054640000, 0.4019170000, 1.5316900000");
                    values("0.0886084000, 0.0899042000, 0.0944080000, 0.1079710000, 0.1439730000, 0.2501580000, 0.6360000000", \
                        "0.0925583000, 0.0938508000, 0.0983535000, 0.1119090000, 0.1479260000, 0.2541160000, 0.6399910000", \
                        "0.1020670000, 0.1033610000, 0.1078630000, 0.1214190000, 0.1574110000, 0.2636060000, 0.6501850000", \
                        "0.1246840000, 0.1259700000, 0.1304490000, 0.1439280000, 0.1797950000, 0.2860140000, 0.6726190000", \
                        "0.1634310000, 0.1648350000, 0.1697560000, 0.1845960000, 0.2222710000, 0.3290850000, 0.7166740000", \
                        "0.2054430000, 0.2069910000, 0.2125240000, 0.2298240000, 0.2732670000, 0.3838570000, 0.7723460000", \
                        "0.2391590000, 0.2409130000, 0.2471430000, 0.2670600000, 0.3197560000, 0.4404590000, 0.8300940000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019054800, 0.0072616700, 0.0276739000, 0.1054640000, 0.4019170000, 1.5316900000");
                    values("0.0200152000, 0.0209255000, 0.0242297000, 0.0347049000, 0.0669290000, 0.1872090000, 0.6693170000", \
                        "0.0200341000, 0.0208889000, 0.0242385000, 0.0347055000, 0.0669152000, 0.1872100000, 0.6705100000", \
                        "0.0200131000, 0.0209642000, 0.0242215000, 0.0346734000, 0.0669443000, 0.1872150000, 0.6692480000", \
                        "0.0200328000, 0.0209010000, 0.0242593000, 0.0347805000, 0.0670411000, 0.1872440000, 0.6689970000", \
                        "0.0242116000, 0.0251077000, 0.0283370000, 0.0386919000, 0.0696554000, 0.1878240000, 0.6699690000", \
                        "0.0347790000, 0.0358511000, 0.0394021000, 0.0509057000, 0.0824860000, 0.1942740000, 0.6698930000", \
                        "0.0508105000, 0.0518207000, 0.0557054000, 0.0686216000, 0.1052250000, 0.2099580000, 0.6747930000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019054800, 0.0072616700, 0.0276739000, 0.1054640000, 0.4019170000, 1.5316900000");
                    values("0.0224298000, 0.0233711000, 0.0267984000, 0.0380032000, 0.0755563000, 0.2225600000, 0.8070040000", \
                        "0.0223864000, 0.0234000000, 0.0268242000, 0.0380032000, 0.0755582000, 0.2225590000, 0.8071490000", \
                        "0.0223825000, 0.0233929000, 0.0268221000, 0.0380212000, 0.0755831000, 0.2225690000, 0.8078960000", \
                        "0.0224745000, 0.0234927000, 0.0269171000, 0.0381996000, 0.0757320000, 0.2225900000, 0.8084510000", \
                        "0.0280475000, 0.0290790000, 0.0326684000, 0.0440058000, 0.0796640000, 0.2234410000, 0.8078140000", \
                        "0.0374105000, 0.0385649000, 0.0425830000, 0.0557177000, 0.0912760000, 0.2282790000, 0.8087220000", \
                        "0.0525450000, 0.0536764000, 0.0579860000, 0.0730924000, 0.1131250000, 0.2412140000, 0.8098620000");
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
            capacitance : 0.0347729167;
            direction : "input";
            fall_capacitance : 0.0347713889;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0347744444;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020461400, 0.0083733700, 0.0342661000, 0.1402270000, 0.5738460000, 2.3483400000");
                    values("-0.0318523090, -0.0312379690, -0.0291679690, -0.0251100490, -0.0224588026, -0.0217458440, -0.0202615460", \
                        "-0.0348446933, -0.0344200733, -0.0328319333, -0.0284637611, -0.0236754869, -0.0215605083, -0.0208662304", \
                        "-0.0360989695, -0.0359387695, -0.0351834895, -0.0321152095, -0.0261853753, -0.0224008967, -0.0215091587", \
                        "-0.0323502714, -0.0326438514, -0.0333345972, -0.0332143572, -0.0290658972, -0.0236547279, -0.0214499206", \
                        "-0.0144915274, -0.0154233008, -0.0186139268, -0.0251414468, -0.0282059468, -0.0245893561, -0.0215480888", \
                        "0.0367697471, 0.0351148271, 0.0291361271, 0.0123152711, -0.0111094789, -0.0197797472, -0.0184935057", \
                        "0.1648924649, 0.1625940449, 0.1538584649, 0.1256942249, 0.0645493049, 0.0111135869, -0.0068811776");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020461400, 0.0083733700, 0.0342661000, 0.1402270000, 0.5738460000, 2.3483400000");
                    values("0.0919161320, 0.0924940130, 0.0944671910, 0.0984372710, 0.1015635374, 0.1030098160, 0.1018439740", \
                        "0.0916662043, 0.0919118287, 0.0929227267, 0.0961010989, 0.1001540731, 0.1021997517, 0.1028519096", \
                        "0.0939260969, 0.0939084065, 0.0939767705, 0.0951026705, 0.0986833247, 0.1016956033, 0.1032657613", \
                        "0.1019311866, 0.1016344386, 0.1007027628, 0.0990509028, 0.0990069828, 0.1016229321, 0.1037154194", \
                        "0.1238725322, 0.1232258572, 0.1210001932, 0.1156055932, 0.1081564732, 0.1047361439, 0.1063246312", \
                        "0.1785064037, 0.1774757471, 0.1737360671, 0.1630543271, 0.1436053271, 0.1229469328, 0.1127128143", \
                        "0.3086549693, 0.3072839489, 0.3020326649, 0.2850710849, 0.2469789449, 0.1923687449, 0.1478266264");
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
                    values("0.0141066000, 0.0147623000, 0.0172333000, 0.0261141000, 0.0591253000, 0.1916100000, 0.7338580000", \
                        "0.0173914000, 0.0181560000, 0.0208277000, 0.0297531000, 0.0630868000, 0.1958150000, 0.7383290000", \
                        "0.0205244000, 0.0216645000, 0.0258050000, 0.0382670000, 0.0725971000, 0.2055970000, 0.7479850000", \
                        "0.0220868000, 0.0237050000, 0.0296418000, 0.0482468000, 0.0946984000, 0.2283780000, 0.7709100000", \
                        "0.0191687000, 0.0214063000, 0.0297420000, 0.0561482000, 0.1253910000, 0.2814330000, 0.8232610000", \
                        "0.0033920100, 0.0065053500, 0.0181921000, 0.0554104000, 0.1545590000, 0.3847110000, 0.9463630000", \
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
                    values("0.0062870200, 0.0069039900, 0.0095033700, 0.0205710000, 0.0662060000, 0.2524740000, 1.0169600000", \
                        "0.0080509900, 0.0085024400, 0.0105404000, 0.0206350000, 0.0661992000, 0.2524660000, 1.0182700000", \
                        "0.0130233000, 0.0138022000, 0.0167002000, 0.0257616000, 0.0663351000, 0.2524610000, 1.0194200000", \
                        "0.0210693000, 0.0222022000, 0.0265326000, 0.0398067000, 0.0766122000, 0.2524500000, 1.0156900000", \
                        "0.0365610000, 0.0382185000, 0.0438417000, 0.0622796000, 0.1121950000, 0.2637630000, 1.0184100000", \
                        "0.0682588000, 0.0701570000, 0.0777161000, 0.1025890000, 0.1717420000, 0.3423160000, 1.0222900000", \
                        "0.1367410000, 0.1391880000, 0.1480610000, 0.1808680000, 0.2742580000, 0.5118530000, 1.1353400000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020461400, 0.0083733700, 0.0342661000, 0.1402270000, 0.5738460000, 2.3483400000");
                    values("0.0073308200, 0.0080695200, 0.0112268000, 0.0248620000, 0.0805625000, 0.3060320000, 1.2287300000", \
                        "0.0099609000, 0.0104504000, 0.0127997000, 0.0251073000, 0.0805874000, 0.3060320000, 1.2302100000", \
                        "0.0169554000, 0.0178005000, 0.0209813000, 0.0304321000, 0.0806033000, 0.3060340000, 1.2280000000", \
                        "0.0266236000, 0.0279119000, 0.0328026000, 0.0472928000, 0.0891928000, 0.3060260000, 1.2307100000", \
                        "0.0441281000, 0.0458800000, 0.0523212000, 0.0737642000, 0.1276140000, 0.3123400000, 1.2298800000", \
                        "0.0792934000, 0.0813347000, 0.0896571000, 0.1181930000, 0.1981510000, 0.3813240000, 1.2298500000", \
                        "0.1536060000, 0.1560700000, 0.1663670000, 0.2029300000, 0.3127620000, 0.5778600000, 1.3105700000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
