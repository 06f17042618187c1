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
            capacitance : 0.0186400833;
            direction : "input";
            fall_capacitance : 0.0185572222;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0187229444;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("-0.0131505414, -0.0127496994, -0.0116689614, -0.0100503559, -0.0090081846, -0.0085532082, -0.0081049313", \
                        "-0.0147057391, -0.0143923771, -0.0134256511, -0.0114153655, -0.0095561743, -0.0087128839, -0.0085078409", \
                        "-0.0155167347, -0.0153760192, -0.0148226092, -0.0131225272, -0.0106238140, -0.0090597675, -0.0086275826", \
                        "-0.0134712762, -0.0136694922, -0.0140388629, -0.0138227729, -0.0118420675, -0.0096676985, -0.0089136016", \
                        "-0.0035505855, -0.0042101595, -0.0060875561, -0.0095038481, -0.0111645461, -0.0098883761, -0.0086245741", \
                        "0.0248357810, 0.0236641610, 0.0200344610, 0.0112072120, -0.0010415396, -0.0065636111, -0.0072650670", \
                        "0.0956600121, 0.0939791190, 0.0885297990, 0.0734825190, 0.0434077590, 0.0131069910, 0.0008890648");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0492395052, 0.0496572186, 0.0508825146, 0.0530663021, 0.0548181414, 0.0552502578, 0.0550885327", \
                        "0.0488628377, 0.0490536089, 0.0497162609, 0.0515152085, 0.0538497077, 0.0558082241, 0.0557904991", \
                        "0.0498358455, 0.0498364868, 0.0499341908, 0.0506345708, 0.0526634300, 0.0547281465, 0.0555924214", \
                        "0.0539035680, 0.0537225798, 0.0532451911, 0.0524800111, 0.0525171845, 0.0540889675, 0.0557362424", \
                        "0.0655180173, 0.0650740725, 0.0638186119, 0.0611636119, 0.0575135719, 0.0555591019, 0.0559698299", \
                        "0.0951741596, 0.0943744790, 0.0919545410, 0.0863506240, 0.0770520040, 0.0663689509, 0.0603608790", \
                        "0.1667801955, 0.1656205590, 0.1618781790, 0.1519428990, 0.1333051590, 0.1070845590, 0.0815086870");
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
                    values("0.0124143000, 0.0131599000, 0.0156265000, 0.0234777000, 0.0495985000, 0.1412750000, 0.4691660000", \
                        "0.0154542000, 0.0164195000, 0.0193788000, 0.0273796000, 0.0536972000, 0.1457270000, 0.4736910000", \
                        "0.0178210000, 0.0192753000, 0.0238004000, 0.0355988000, 0.0633609000, 0.1555410000, 0.4836140000", \
                        "0.0178091000, 0.0199067000, 0.0264980000, 0.0443136000, 0.0841992000, 0.1783550000, 0.5064100000", \
                        "0.0109757000, 0.0139847000, 0.0234526000, 0.0493046000, 0.1092940000, 0.2311870000, 0.5590560000", \
                        "-0.0142970000, -0.0100125000, 0.0035965200, 0.0408748000, 0.1283010000, 0.3121330000, 0.6816200000", \
                        "-0.0848150000, -0.0789678000, -0.0599467000, -0.0067459200, 0.1196300000, 0.3896990000, 0.9300870000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0163560000, 0.0175806000, 0.0217431000, 0.0353151000, 0.0804306000, 0.2385770000, 0.8026210000", \
                        "0.0213994000, 0.0225357000, 0.0264170000, 0.0397202000, 0.0850599000, 0.2431790000, 0.8071230000", \
                        "0.0294121000, 0.0312386000, 0.0368634000, 0.0513103000, 0.0963101000, 0.2548790000, 0.8185520000", \
                        "0.0411892000, 0.0437898000, 0.0520081000, 0.0739935000, 0.1236210000, 0.2818510000, 0.8445870000", \
                        "0.0624385000, 0.0658146000, 0.0767508000, 0.1079720000, 0.1812690000, 0.3452610000, 0.9076250000", \
                        "0.1042520000, 0.1086930000, 0.1230560000, 0.1644610000, 0.2693820000, 0.4924450000, 1.0545000000", \
                        "0.1900550000, 0.1959050000, 0.2149020000, 0.2701210000, 0.4109990000, 0.7380400000, 1.3980100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0056348700, 0.0063904500, 0.0091376800, 0.0191615000, 0.0550408000, 0.1831810000, 0.6420780000", \
                        "0.0079682100, 0.0085092900, 0.0105569000, 0.0193987000, 0.0550533000, 0.1832890000, 0.6418720000", \
                        "0.0126120000, 0.0136279000, 0.0166901000, 0.0251917000, 0.0558623000, 0.1832510000, 0.6418810000", \
                        "0.0207602000, 0.0221593000, 0.0267189000, 0.0389870000, 0.0686794000, 0.1835560000, 0.6419700000", \
                        "0.0363145000, 0.0383116000, 0.0445851000, 0.0618401000, 0.1033250000, 0.2050180000, 0.6417820000", \
                        "0.0674256000, 0.0702018000, 0.0788757000, 0.1032840000, 0.1610200000, 0.2905530000, 0.6647570000", \
                        "0.1334050000, 0.1369750000, 0.1483930000, 0.1816560000, 0.2626720000, 0.4439000000, 0.8399940000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0105154000, 0.0119588000, 0.0171894000, 0.0359691000, 0.1027590000, 0.3409850000, 1.1917300000", \
                        "0.0119459000, 0.0130693000, 0.0175205000, 0.0359568000, 0.1027540000, 0.3409560000, 1.1916200000", \
                        "0.0196583000, 0.0210615000, 0.0247205000, 0.0387640000, 0.1027470000, 0.3409740000, 1.1917600000", \
                        "0.0295455000, 0.0316464000, 0.0382537000, 0.0555684000, 0.1077900000, 0.3409770000, 1.1913800000", \
                        "0.0459833000, 0.0488191000, 0.0583122000, 0.0843731000, 0.1423580000, 0.3446670000, 1.1916700000", \
                        "0.0783840000, 0.0818555000, 0.0935924000, 0.1294980000, 0.2172710000, 0.4057060000, 1.1916700000", \
                        "0.1472200000, 0.1514830000, 0.1655190000, 0.2099840000, 0.3316670000, 0.5994760000, 1.2707300000");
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
            capacitance : 0.0065390278;
            direction : "input";
            fall_capacitance : 0.0062792222;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0067988333;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0650845823, 0.0649782023, 0.0654129023, 0.0682451316, 0.0705728544, 0.0712830771, 0.0714560484", \
                        "0.0645887983, 0.0644694583, 0.0649888675, 0.0676039075, 0.0698914904, 0.0710443331, 0.0712234243", \
                        "0.0643119579, 0.0641603979, 0.0644495871, 0.0667639637, 0.0693293500, 0.0707412127, 0.0710351439", \
                        "0.0674871189, 0.0670461189, 0.0663383589, 0.0675275555, 0.0703764418, 0.0716030844, 0.0770813757", \
                        "0.0818712237, 0.0809159637, 0.0781130037, 0.0763754637, 0.0783383109, 0.0810511126, 0.0921394639", \
                        "0.1220640700, 0.1206953763, 0.1158377163, 0.1084712163, 0.1077277372, 0.1098989189, 0.1143119702", \
                        "0.2382961131, 0.2365429131, 0.2296489131, 0.2127937131, 0.2031079131, 0.2028348748, 0.2055732061");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0451342499, 0.0453447743, 0.0463973423, 0.0493341516, 0.0514498344, 0.0521330571, 0.0522505884", \
                        "0.0447709405, 0.0449822803, 0.0459814075, 0.0487841875, 0.0509511704, 0.0515029931, 0.0516385243", \
                        "0.0446346243, 0.0447291099, 0.0452824671, 0.0474089237, 0.0500473900, 0.0511608127, 0.0513503439", \
                        "0.0465339417, 0.0464369469, 0.0463333389, 0.0472512755, 0.0497732818, 0.0513403044, 0.0516198357", \
                        "0.0563533545, 0.0559767837, 0.0550380837, 0.0541901037, 0.0554693109, 0.0578728726, 0.0579544039", \
                        "0.0935121136, 0.0925590003, 0.0900183363, 0.0863081763, 0.0842022772, 0.0852288389, 0.0881183702", \
                        "0.2104470009, 0.2086730991, 0.2027471931, 0.1930214331, 0.1833925131, 0.1796094748, 0.1771530061");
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
                    values("0.0789588000, 0.0812242000, 0.0899978000, 0.1173820000, 0.2049210000, 0.5774300000, 2.3022700000", \
                        "0.0851784000, 0.0874292000, 0.0961716000, 0.1235370000, 0.2111190000, 0.5840180000, 2.3092900000", \
                        "0.1048770000, 0.1071220000, 0.1158190000, 0.1431100000, 0.2308140000, 0.6038710000, 2.3289700000", \
                        "0.1572170000, 0.1596240000, 0.1688960000, 0.1975340000, 0.2860040000, 0.6587980000, 2.3753300000", \
                        "0.2495690000, 0.2524990000, 0.2639380000, 0.2992320000, 0.3949410000, 0.7709080000, 2.4855000000", \
                        "0.4294300000, 0.4329510000, 0.4468880000, 0.4912160000, 0.6037430000, 0.9823140000, 2.7082400000", \
                        "0.8391370000, 0.8434220000, 0.8609560000, 0.9183850000, 1.0687000000, 1.4731800000, 3.2085900000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0511070000, 0.0533891000, 0.0624190000, 0.0956234000, 0.2346640000, 0.8744710000, 3.8437900000", \
                        "0.0567848000, 0.0590643000, 0.0680756000, 0.1012300000, 0.2404390000, 0.8807310000, 3.8501200000", \
                        "0.0724988000, 0.0747648000, 0.0836541000, 0.1165730000, 0.2559220000, 0.8960550000, 3.8655600000", \
                        "0.0938199000, 0.0964823000, 0.1064430000, 0.1404050000, 0.2799830000, 0.9209370000, 3.8891700000", \
                        "0.1051030000, 0.1083890000, 0.1209710000, 0.1590470000, 0.2991830000, 0.9411900000, 3.9106800000", \
                        "0.0637779000, 0.0675747000, 0.0832272000, 0.1329970000, 0.2811350000, 0.9252850000, 3.8951500000", \
                        "-0.1655370000, -0.1610870000, -0.1423430000, -0.0755055000, 0.1064600000, 0.7765690000, 3.7636000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0174828000, 0.0190191000, 0.0253173000, 0.0492436000, 0.1551740000, 0.6713330000, 3.0802600000", \
                        "0.0175112000, 0.0190421000, 0.0253456000, 0.0492456000, 0.1551790000, 0.6716330000, 3.0812200000", \
                        "0.0175293000, 0.0190569000, 0.0253771000, 0.0493539000, 0.1551780000, 0.6719800000, 3.0854600000", \
                        "0.0212949000, 0.0228145000, 0.0289936000, 0.0519378000, 0.1557140000, 0.6720620000, 3.0826700000", \
                        "0.0323226000, 0.0340057000, 0.0409892000, 0.0650811000, 0.1628310000, 0.6727030000, 3.0834700000", \
                        "0.0487350000, 0.0507067000, 0.0588673000, 0.0875426000, 0.1805520000, 0.6755550000, 3.0847000000", \
                        "0.0820088000, 0.0839049000, 0.0934015000, 0.1284110000, 0.2326130000, 0.6960560000, 3.0849500000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0162965000, 0.0182986000, 0.0273848000, 0.0701733000, 0.2768410000, 1.2419600000, 5.7194300000", \
                        "0.0162739000, 0.0182816000, 0.0273698000, 0.0701792000, 0.2768390000, 1.2416300000, 5.7188000000", \
                        "0.0170707000, 0.0189763000, 0.0278360000, 0.0703184000, 0.2768290000, 1.2418300000, 5.7184500000", \
                        "0.0222225000, 0.0241671000, 0.0324779000, 0.0726261000, 0.2771400000, 1.2417300000, 5.7208700000", \
                        "0.0311181000, 0.0335820000, 0.0430803000, 0.0797925000, 0.2786970000, 1.2415900000, 5.7201000000", \
                        "0.0466145000, 0.0497770000, 0.0623228000, 0.1024370000, 0.2885260000, 1.2446600000, 5.7199000000", \
                        "0.0805109000, 0.0833069000, 0.0976338000, 0.1527820000, 0.3307990000, 1.2746200000, 5.7227400000");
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
            capacitance : 0.0059077778;
            direction : "input";
            fall_capacitance : 0.0057232222;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0060923333;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019054800, 0.0072616700, 0.0276739000, 0.1054640000, 0.4019170000, 1.5316900000");
                    values("0.0986836265, 0.0984301865, 0.0979468865, 0.0990342263, 0.1036861161, 0.1086567916, 0.1105422641", \
                        "0.0986054283, 0.0983478483, 0.0980639480, 0.0988318280, 0.1034813727, 0.1085003837, 0.1106564859", \
                        "0.0984635879, 0.0982126679, 0.0978304876, 0.0985671975, 0.1029953723, 0.1080764833, 0.1103756855", \
                        "0.0985066918, 0.0982370518, 0.0976905718, 0.0980546817, 0.1018695965, 0.1072612075, 0.1105403297", \
                        "0.1034859432, 0.1029662832, 0.1015901832, 0.1002594432, 0.1021198988, 0.1072053490, 0.1113256113", \
                        "0.1212466688, 0.1202714288, 0.1171842488, 0.1115344088, 0.1093846495, 0.1126180798, 0.1207701620", \
                        "0.1608275171, 0.1594708571, 0.1548855371, 0.1435203371, 0.1332453074, 0.1322562074, 0.1368388896");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019054800, 0.0072616700, 0.0276739000, 0.1054640000, 0.4019170000, 1.5316900000");
                    values("0.0927614285, 0.0925876925, 0.0921710465, 0.0924761063, 0.0949406361, 0.0981806116, 0.0997174241", \
                        "0.0925828515, 0.0924127803, 0.0922902680, 0.0922539080, 0.0947063727, 0.0978339437, 0.0994113459", \
                        "0.0922027199, 0.0920327999, 0.0918165076, 0.0918220575, 0.0940833923, 0.0974467633, 0.0987091655", \
                        "0.0926153602, 0.0924231418, 0.0919309318, 0.0915421017, 0.0930317765, 0.0961809475, 0.0982947497", \
                        "0.0986156508, 0.0982083612, 0.0970651632, 0.0951035232, 0.0942225788, 0.0963761890, 0.0989777913", \
                        "0.1127705750, 0.1120420268, 0.1098677888, 0.1056806288, 0.1013573695, 0.1006075798, 0.0989935820", \
                        "0.1465058729, 0.1453896731, 0.1418297771, 0.1341714971, 0.1249096874, 0.1188076874, 0.1184824896");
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
                    values("0.0970019000, 0.0982703000, 0.1027170000, 0.1166040000, 0.1521260000, 0.2502470000, 0.5967410000", \
                        "0.1019070000, 0.1031780000, 0.1078330000, 0.1214140000, 0.1568820000, 0.2547820000, 0.6011810000", \
                        "0.1135780000, 0.1148630000, 0.1193960000, 0.1329940000, 0.1683930000, 0.2666300000, 0.6134600000", \
                        "0.1411480000, 0.1424230000, 0.1468690000, 0.1603930000, 0.1957020000, 0.2941140000, 0.6374820000", \
                        "0.1986290000, 0.1999870000, 0.2047490000, 0.2191400000, 0.2557270000, 0.3546820000, 0.6962470000", \
                        "0.2843270000, 0.2859450000, 0.2915590000, 0.3087740000, 0.3520710000, 0.4567120000, 0.8060010000", \
                        "0.4126160000, 0.4144980000, 0.4210540000, 0.4414520000, 0.4945280000, 0.6126560000, 0.9636480000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019054800, 0.0072616700, 0.0276739000, 0.1054640000, 0.4019170000, 1.5316900000");
                    values("0.0886099000, 0.0899027000, 0.0944064000, 0.1079680000, 0.1439730000, 0.2500540000, 0.6360000000", \
                        "0.0925564000, 0.0938546000, 0.0983566000, 0.1119160000, 0.1479080000, 0.2539430000, 0.6399910000", \
                        "0.1020660000, 0.1033640000, 0.1078630000, 0.1214210000, 0.1574150000, 0.2636470000, 0.6501850000", \
                        "0.1246840000, 0.1259700000, 0.1304480000, 0.1439280000, 0.1798050000, 0.2860830000, 0.6726190000", \
                        "0.1634310000, 0.1648360000, 0.1697540000, 0.1845960000, 0.2222970000, 0.3291970000, 0.7166740000", \
                        "0.2054360000, 0.2069970000, 0.2125130000, 0.2298260000, 0.2732750000, 0.3839390000, 0.7723460000", \
                        "0.2391590000, 0.2409130000, 0.2471430000, 0.2670600000, 0.3197370000, 0.4405280000, 0.8300940000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019054800, 0.0072616700, 0.0276739000, 0.1054640000, 0.4019170000, 1.5316900000");
                    values("0.0199945000, 0.0209557000, 0.0242369000, 0.0346983000, 0.0669291000, 0.1872330000, 0.6693170000", \
                        "0.0200167000, 0.0209231000, 0.0242004000, 0.0347049000, 0.0669794000, 0.1873260000, 0.6705100000", \
                        "0.0200327000, 0.0209242000, 0.0242235000, 0.0347218000, 0.0669476000, 0.1873600000, 0.6692480000", \
                        "0.0200315000, 0.0209040000, 0.0242575000, 0.0347802000, 0.0670648000, 0.1874370000, 0.6689970000", \
                        "0.0242116000, 0.0250597000, 0.0283724000, 0.0386800000, 0.0698031000, 0.1880140000, 0.6699690000", \
                        "0.0348616000, 0.0358652000, 0.0393923000, 0.0509092000, 0.0826015000, 0.1944450000, 0.6698930000", \
                        "0.0508105000, 0.0518207000, 0.0557054000, 0.0686216000, 0.1056820000, 0.2100590000, 0.6747930000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019054800, 0.0072616700, 0.0276739000, 0.1054640000, 0.4019170000, 1.5316900000");
                    values("0.0223876000, 0.0233844000, 0.0268027000, 0.0380182000, 0.0755563000, 0.2225780000, 0.8070040000", \
                        "0.0224228000, 0.0233125000, 0.0268190000, 0.0380045000, 0.0756025000, 0.2226710000, 0.8071490000", \
                        "0.0224073000, 0.0233424000, 0.0268209000, 0.0380384000, 0.0755902000, 0.2226790000, 0.8078960000", \
                        "0.0224761000, 0.0234937000, 0.0269337000, 0.0381996000, 0.0757568000, 0.2227050000, 0.8084510000", \
                        "0.0280475000, 0.0290476000, 0.0326289000, 0.0439858000, 0.0798169000, 0.2235360000, 0.8078140000", \
                        "0.0374648000, 0.0385031000, 0.0425817000, 0.0557037000, 0.0913086000, 0.2283820000, 0.8087220000", \
                        "0.0525450000, 0.0536764000, 0.0579860000, 0.0730924000, 0.1134500000, 0.2413640000, 0.8098620000");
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
            capacitance : 0.0341779167;
            direction : "input";
            fall_capacitance : 0.0340432778;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0343125556;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020461400, 0.0083733700, 0.0342661000, 0.1402270000, 0.5738460000, 2.3483400000");
                    values("-0.0318527254, -0.0312383854, -0.0291683854, -0.0251281168, -0.0224590017, -0.0212308222, -0.0202615460", \
                        "-0.0348449298, -0.0344203098, -0.0328321698, -0.0284430611, -0.0236753261, -0.0214161065, -0.0208662304", \
                        "-0.0360942781, -0.0359322895, -0.0351795295, -0.0321042295, -0.0261001561, -0.0222501802, -0.0215091587", \
                        "-0.0323506314, -0.0326440314, -0.0333459564, -0.0332150964, -0.0290238781, -0.0234925222, -0.0214499206", \
                        "-0.0144923566, -0.0154385266, -0.0186234646, -0.0251291063, -0.0281878463, -0.0244896104, -0.0215480888", \
                        "0.0367658569, 0.0351107569, 0.0291322369, 0.0123363062, -0.0110823418, -0.0197482472, -0.0184935057", \
                        "0.1648832702, 0.1625877302, 0.1538607902, 0.1256967449, 0.0645685649, 0.0111377609, -0.0068811776");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020461400, 0.0083733700, 0.0342661000, 0.1402270000, 0.5738460000, 2.3483400000");
                    values("0.0919204118, 0.0924979166, 0.0944696546, 0.0985003832, 0.1015690983, 0.1014618578, 0.1018439740", \
                        "0.0916693986, 0.0919150302, 0.0929214102, 0.0960812989, 0.1001488339, 0.1023077935, 0.1028519096", \
                        "0.0939290225, 0.0939055985, 0.0939731705, 0.0951035705, 0.0987206639, 0.1016918798, 0.1032657613", \
                        "0.1019298474, 0.1016331066, 0.1007027436, 0.0990508836, 0.0990335219, 0.1018535378, 0.1037154194", \
                        "0.1238726930, 0.1232209454, 0.1210009154, 0.1156350337, 0.1081767337, 0.1048047496, 0.1063246312", \
                        "0.1785110023, 0.1774807669, 0.1737417169, 0.1630417382, 0.1436200982, 0.1229469328, 0.1127128143", \
                        "0.3086606786, 0.3072851582, 0.3020495702, 0.2851384049, 0.2470059449, 0.1924047449, 0.1478266264");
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
                    values("0.0141066000, 0.0147623000, 0.0172333000, 0.0261113000, 0.0591253000, 0.1914590000, 0.7338580000", \
                        "0.0173914000, 0.0181560000, 0.0208277000, 0.0297505000, 0.0630868000, 0.1957610000, 0.7383290000", \
                        "0.0205260000, 0.0216640000, 0.0258076000, 0.0382679000, 0.0725866000, 0.2050590000, 0.7479850000", \
                        "0.0220831000, 0.0237004000, 0.0296443000, 0.0482494000, 0.0946782000, 0.2283420000, 0.7709100000", \
                        "0.0191688000, 0.0214183000, 0.0297550000, 0.0561117000, 0.1253800000, 0.2814400000, 0.8232610000", \
                        "0.0033920100, 0.0065053500, 0.0181921000, 0.0554061000, 0.1545450000, 0.3846860000, 0.9463630000", \
                        "-0.0444559000, -0.0402809000, -0.0244033000, 0.0275798000, 0.1676380000, 0.5028580000, 1.2304300000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020461400, 0.0083733700, 0.0342661000, 0.1402270000, 0.5738460000, 2.3483400000");
                    values("0.0142497000, 0.0149467000, 0.0176283000, 0.0273423000, 0.0641841000, 0.2123030000, 0.8175870000", \
                        "0.0189539000, 0.0197531000, 0.0224698000, 0.0320310000, 0.0690305000, 0.2169660000, 0.8228370000", \
                        "0.0250897000, 0.0263246000, 0.0307417000, 0.0436404000, 0.0805964000, 0.2285360000, 0.8335310000", \
                        "0.0344338000, 0.0361329000, 0.0423969000, 0.0617133000, 0.1083050000, 0.2559600000, 0.8604530000", \
                        "0.0509087000, 0.0531377000, 0.0614342000, 0.0883035000, 0.1586910000, 0.3197680000, 0.9238340000", \
                        "0.0816348000, 0.0845994000, 0.0957185000, 0.1318860000, 0.2320340000, 0.4621100000, 1.0683500000", \
                        "0.1423680000, 0.1462460000, 0.1609310000, 0.2099540000, 0.3465570000, 0.6854910000, 1.4117500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020461400, 0.0083733700, 0.0342661000, 0.1402270000, 0.5738460000, 2.3483400000");
                    values("0.0062870200, 0.0069039900, 0.0095033700, 0.0205834000, 0.0661865000, 0.2525760000, 1.0169600000", \
                        "0.0080509900, 0.0085024400, 0.0105404000, 0.0206508000, 0.0661907000, 0.2526120000, 1.0182700000", \
                        "0.0129987000, 0.0138199000, 0.0166692000, 0.0257734000, 0.0665366000, 0.2528200000, 1.0194200000", \
                        "0.0210910000, 0.0221965000, 0.0265046000, 0.0397924000, 0.0767837000, 0.2525550000, 1.0156900000", \
                        "0.0365609000, 0.0380698000, 0.0437771000, 0.0624940000, 0.1123320000, 0.2641820000, 1.0184100000", \
                        "0.0682588000, 0.0701570000, 0.0777161000, 0.1029800000, 0.1720140000, 0.3424380000, 1.0222900000", \
                        "0.1369410000, 0.1390150000, 0.1481660000, 0.1809280000, 0.2745960000, 0.5121400000, 1.1353400000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0020461400, 0.0083733700, 0.0342661000, 0.1402270000, 0.5738460000, 2.3483400000");
                    values("0.0073308100, 0.0080695100, 0.0112267000, 0.0248773000, 0.0805483000, 0.3061060000, 1.2287300000", \
                        "0.0099609000, 0.0104504000, 0.0127997000, 0.0251182000, 0.0805821000, 0.3061050000, 1.2302100000", \
                        "0.0169080000, 0.0178152000, 0.0209899000, 0.0304369000, 0.0807299000, 0.3060230000, 1.2280000000", \
                        "0.0266252000, 0.0279083000, 0.0328026000, 0.0472928000, 0.0892825000, 0.3061510000, 1.2307100000", \
                        "0.0441281000, 0.0458102000, 0.0523164000, 0.0738893000, 0.1277700000, 0.3128300000, 1.2298800000", \
                        "0.0792934000, 0.0813347000, 0.0896571000, 0.1184680000, 0.1983300000, 0.3816430000, 1.2298500000", \
                        "0.1536380000, 0.1560610000, 0.1663260000, 0.2035040000, 0.3131290000, 0.5780550000, 1.3105700000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
