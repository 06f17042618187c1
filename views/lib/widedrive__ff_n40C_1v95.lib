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
            value : 0.8688110000;
            when : "A";
        }
        leakage_power () {
            value : 0.0390548000;
            when : "!A";
        }
        area : 15.0144000000;
        cell_leakage_power : 0.4539329000;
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
            capacitance : 0.0185350769;
            direction : "input";
            fall_capacitance : 0.0184728205;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0185973333;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0018661000, 0.0069646700, 0.0259935000, 0.0970131000, 0.3620730000, 1.3513300000");
                    values("-0.0164625899, -0.0160189844, -0.0147544289, -0.0127871516, -0.0115843177, -0.0109871699, -0.0104558321", \
                        "-0.0178613348, -0.0175613663, -0.0165354323, -0.0142526060, -0.0121358461, -0.0111818873, -0.0109631735", \
                        "-0.0172872580, -0.0174133253, -0.0173399858, -0.0158110103, -0.0131369013, -0.0114562165, -0.0110130382", \
                        "-0.0087337912, -0.0095451667, -0.0118161993, -0.0147337503, -0.0137652518, -0.0117670600, -0.0109402777", \
                        "0.0181425438, 0.0166432668, 0.0119118568, 0.0008235250, -0.0097659032, -0.0106809724, -0.0098058301", \
                        "0.0867398835, 0.0845496435, 0.0772548885, 0.0573018719, 0.0204267869, -0.0017265118, -0.0062962844", \
                        "0.2504575863, 0.2477158863, 0.2381257863, 0.2089362363, 0.1408143513, 0.0466453413, 0.0113547461");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0018661000, 0.0069646700, 0.0259935000, 0.0970131000, 0.3620730000, 1.3513300000");
                    values("0.0552037770, 0.0555947266, 0.0569157541, 0.0597978154, 0.0624836243, 0.0629881666, 0.0623972599", \
                        "0.0560364015, 0.0561197347, 0.0565352992, 0.0582506755, 0.0612336644, 0.0636102067, 0.0639182500", \
                        "0.0600185225, 0.0598458697, 0.0594210427, 0.0590983177, 0.0605199417, 0.0627970340, 0.0640547273", \
                        "0.0715073106, 0.0710421323, 0.0697119942, 0.0669394842, 0.0639440032, 0.0637485815, 0.0649126748", \
                        "0.1006991205, 0.0998396853, 0.0972311623, 0.0913070623, 0.0813905323, 0.0720008606, 0.0686370539", \
                        "0.1708938125, 0.1696477605, 0.1655374335, 0.1548876719, 0.1352254319, 0.1073106788, 0.0854262751", \
                        "0.3353562124, 0.3337939368, 0.3283729563, 0.3121546113, 0.2771842863, 0.2206654863, 0.1524471326");
                }
            }
            max_capacitance : 1.4694858874;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0018661000, 0.0069646700, 0.0259935000, 0.0970131000, 0.3620730000, 1.3513300000");
                    values("0.0096793000, 0.0102852000, 0.0123241000, 0.0189856000, 0.0421866000, 0.1275190000, 0.4464440000", \
                        "0.0109902000, 0.0119177000, 0.0148318000, 0.0224656000, 0.0457931000, 0.1313480000, 0.4502680000", \
                        "0.0101487000, 0.0114950000, 0.0158614000, 0.0276004000, 0.0543095000, 0.1399680000, 0.4588650000", \
                        "0.0044970900, 0.0063990100, 0.0125664000, 0.0296656000, 0.0694906000, 0.1599720000, 0.4790160000", \
                        "-0.0136541000, -0.0109471000, -0.0021463300, 0.0223333000, 0.0804804000, 0.2043720000, 0.5250100000", \
                        "-0.0622199000, -0.0585066000, -0.0461805000, -0.0113077000, 0.0722140000, 0.2547840000, 0.6320690000", \
                        "-0.1815940000, -0.1768540000, -0.1606100000, -0.1123220000, 0.0071407500, 0.2700960000, 0.8239340000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0018661000, 0.0069646700, 0.0259935000, 0.0970131000, 0.3620730000, 1.3513300000");
                    values("0.0140689000, 0.0151856000, 0.0191932000, 0.0331640000, 0.0821252000, 0.2616320000, 0.9306640000", \
                        "0.0188150000, 0.0200235000, 0.0238062000, 0.0372662000, 0.0862915000, 0.2658640000, 0.9350760000", \
                        "0.0255798000, 0.0273367000, 0.0330207000, 0.0484370000, 0.0966811000, 0.2764650000, 0.9453680000", \
                        "0.0385736000, 0.0407341000, 0.0480541000, 0.0696234000, 0.1225900000, 0.3012570000, 0.9695640000", \
                        "0.0658246000, 0.0685610000, 0.0777033000, 0.1052390000, 0.1783270000, 0.3606350000, 1.0271200000", \
                        "0.1232330000, 0.1268260000, 0.1389090000, 0.1744000000, 0.2700360000, 0.5026170000, 1.1630200000", \
                        "0.2485950000, 0.2531070000, 0.2686430000, 0.3158960000, 0.4391790000, 0.7542200000, 1.4873700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0018661000, 0.0069646700, 0.0259935000, 0.0970131000, 0.3620730000, 1.3513300000");
                    values("0.0042721000, 0.0047783600, 0.0068978300, 0.0154096000, 0.0475897000, 0.1678520000, 0.6173570000", \
                        "0.0067733700, 0.0073994200, 0.0095155600, 0.0164644000, 0.0475869000, 0.1678310000, 0.6175810000", \
                        "0.0107414000, 0.0116586000, 0.0146875000, 0.0232519000, 0.0497502000, 0.1678460000, 0.6169410000", \
                        "0.0184766000, 0.0197334000, 0.0238450000, 0.0355717000, 0.0654041000, 0.1693750000, 0.6175390000", \
                        "0.0340141000, 0.0357206000, 0.0414926000, 0.0573559000, 0.0973295000, 0.1972260000, 0.6167550000", \
                        "0.0668480000, 0.0690482000, 0.0765808000, 0.0988527000, 0.1527620000, 0.2823140000, 0.6500560000", \
                        "0.1417660000, 0.1436510000, 0.1519320000, 0.1804130000, 0.2556390000, 0.4283770000, 0.8431860000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0018661000, 0.0069646700, 0.0259935000, 0.0970131000, 0.3620730000, 1.3513300000");
                    values("0.0085865800, 0.0099346000, 0.0150930000, 0.0345115000, 0.1067010000, 0.3757750000, 1.3800900000", \
                        "0.0111942000, 0.0121425000, 0.0162200000, 0.0345338000, 0.1066970000, 0.3757640000, 1.3801500000", \
                        "0.0171765000, 0.0187515000, 0.0238131000, 0.0383057000, 0.1066960000, 0.3757630000, 1.3802600000", \
                        "0.0247522000, 0.0267811000, 0.0338194000, 0.0537507000, 0.1122610000, 0.3757960000, 1.3801400000", \
                        "0.0405191000, 0.0427820000, 0.0509492000, 0.0773634000, 0.1446490000, 0.3790450000, 1.3799100000", \
                        "0.0749490000, 0.0775081000, 0.0867508000, 0.1178270000, 0.2094120000, 0.4347990000, 1.3803200000", \
                        "0.1520690000, 0.1546860000, 0.1648770000, 0.2005020000, 0.3112340000, 0.6091140000, 1.4437000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("widedrive__buf_8") {
        leakage_power () {
            value : 0.3310670000;
            when : "A";
        }
        leakage_power () {
            value : 0.8844530000;
            when : "!A";
        }
        area : 22.5216000000;
        cell_leakage_power : 0.6077600000;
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
            capacitance : 0.0066982821;
            direction : "input";
            fall_capacitance : 0.0065261026;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0068704615;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0771034616, 0.0763513466, 0.0749169266, 0.0771679131, 0.0795690814, 0.0804930068, 0.0805407655", \
                        "0.0768961582, 0.0761360482, 0.0746331832, 0.0766811747, 0.0791343910, 0.0806333884, 0.0808396821", \
                        "0.0779319464, 0.0772635879, 0.0755337429, 0.0768741112, 0.0797056891, 0.0828368365, 0.0831470653", \
                        "0.0892487268, 0.0880075518, 0.0843702168, 0.0829374901, 0.0854406880, 0.0871015354, 0.0999188692", \
                        "0.1225665384, 0.1208774484, 0.1149502284, 0.1071373584, 0.1077950764, 0.1113992938, 0.1229235826", \
                        "0.2139515268, 0.2118552768, 0.2038310268, 0.1858948368, 0.1802796168, 0.1815025842, 0.1812790980", \
                        "0.4793993298, 0.4769013798, 0.4665936798, 0.4351967298, 0.4027467798, 0.3979364472, 0.3970725810");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0504007330, 0.0505097516, 0.0513741866, 0.0545925681, 0.0572142814, 0.0583412018, 0.0585459355", \
                        "0.0501027780, 0.0502029982, 0.0509467282, 0.0538653947, 0.0566877460, 0.0577561834, 0.0579804171", \
                        "0.0514301106, 0.0513446364, 0.0513685629, 0.0529977262, 0.0561221941, 0.0576001315, 0.0578828653", \
                        "0.0579585958, 0.0576124728, 0.0567515868, 0.0563350051, 0.0584581480, 0.0602519854, 0.0607492192", \
                        "0.0855722694, 0.0847324044, 0.0825221184, 0.0791275584, 0.0780532864, 0.0786790738, 0.0807558076", \
                        "0.1765819510, 0.1748532273, 0.1697752518, 0.1615752168, 0.1529082468, 0.1511984142, 0.1501551480", \
                        "0.4455329661, 0.4430751783, 0.4335696498, 0.4144263048, 0.3911345298, 0.3732416472, 0.3703653810");
                }
            }
            max_capacitance : 1.4675000333;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0643620000, 0.0661682000, 0.0731518000, 0.0949947000, 0.1613870000, 0.4347840000, 1.6986700000", \
                        "0.0702554000, 0.0720484000, 0.0790047000, 0.1008230000, 0.1672400000, 0.4408120000, 1.7041000000", \
                        "0.0892916000, 0.0910764000, 0.0979920000, 0.1197530000, 0.1862730000, 0.4607190000, 1.7248000000", \
                        "0.1361240000, 0.1381180000, 0.1458020000, 0.1695870000, 0.2377790000, 0.5123790000, 1.7756700000", \
                        "0.2286080000, 0.2309470000, 0.2400750000, 0.2687460000, 0.3440810000, 0.6206040000, 1.8906600000", \
                        "0.4464400000, 0.4492100000, 0.4602330000, 0.4953840000, 0.5866150000, 0.8673900000, 2.1404700000", \
                        "0.9911260000, 0.9945600000, 1.0086900000, 1.0556800000, 1.1823800000, 1.5037800000, 2.7821200000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0396291000, 0.0416275000, 0.0495782000, 0.0791880000, 0.2036120000, 0.7756540000, 3.4298700000", \
                        "0.0446034000, 0.0465956000, 0.0545040000, 0.0840112000, 0.2085020000, 0.7807940000, 3.4350400000", \
                        "0.0547640000, 0.0567821000, 0.0646954000, 0.0940576000, 0.2185780000, 0.7912720000, 3.4455800000", \
                        "0.0605021000, 0.0627482000, 0.0713355000, 0.1011600000, 0.2257700000, 0.7985830000, 3.4526400000", \
                        "0.0391990000, 0.0416592000, 0.0518121000, 0.0850470000, 0.2104700000, 0.7844550000, 3.4383100000", \
                        "-0.0806409000, -0.0778977000, -0.0663896000, -0.0247997000, 0.1087540000, 0.6891010000, 3.3461800000", \
                        "-0.5078930000, -0.5045920000, -0.4906510000, -0.4393590000, -0.2764110000, 0.3341100000, 3.0151000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0139259000, 0.0150926000, 0.0199511000, 0.0382178000, 0.1161120000, 0.4958780000, 2.2751300000", \
                        "0.0139375000, 0.0150991000, 0.0199622000, 0.0382377000, 0.1161380000, 0.4961300000, 2.2757400000", \
                        "0.0139611000, 0.0151434000, 0.0200199000, 0.0383321000, 0.1161400000, 0.4963300000, 2.2783000000", \
                        "0.0185446000, 0.0197240000, 0.0245748000, 0.0423199000, 0.1174120000, 0.4965500000, 2.2791600000", \
                        "0.0264117000, 0.0277701000, 0.0332749000, 0.0528087000, 0.1241870000, 0.4971820000, 2.2778100000", \
                        "0.0402180000, 0.0416446000, 0.0479507000, 0.0705479000, 0.1416800000, 0.5008460000, 2.2784700000", \
                        "0.0729859000, 0.0746635000, 0.0820229000, 0.1101000000, 0.1965820000, 0.5303590000, 2.2829900000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0132885000, 0.0151731000, 0.0233941000, 0.0615258000, 0.2453530000, 1.1037600000, 5.0874500000", \
                        "0.0132744000, 0.0151467000, 0.0233836000, 0.0615325000, 0.2453530000, 1.1038500000, 5.0879400000", \
                        "0.0143985000, 0.0162546000, 0.0244073000, 0.0619266000, 0.2453590000, 1.1039300000, 5.0887000000", \
                        "0.0178639000, 0.0197807000, 0.0277721000, 0.0637901000, 0.2458110000, 1.1037600000, 5.0873300000", \
                        "0.0244952000, 0.0267149000, 0.0360504000, 0.0707062000, 0.2478810000, 1.1041500000, 5.0884000000", \
                        "0.0386947000, 0.0407991000, 0.0511499000, 0.0907589000, 0.2611550000, 1.1097300000, 5.0866400000", \
                        "0.0725046000, 0.0743282000, 0.0844392000, 0.1326250000, 0.3055290000, 1.1554000000, 5.0964900000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("widedrive__clkbuf_16") {
        leakage_power () {
            value : 0.4572990000;
            when : "A";
        }
        leakage_power () {
            value : 1.8503800000;
            when : "!A";
        }
        area : 30.0288000000;
        cell_leakage_power : 1.1538395000;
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
            capacitance : 0.0073886410;
            direction : "input";
            fall_capacitance : 0.0070561538;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0077211282;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019843600, 0.0078753400, 0.0312550000, 0.1240420000, 0.4922870000, 1.9537400000");
                    values("0.1200684563, 0.1190751263, 0.1163351813, 0.1153638258, 0.1206353726, 0.1255932871, 0.1273571642", \
                        "0.1197907512, 0.1187937162, 0.1160438262, 0.1149556657, 0.1201713686, 0.1253193920, 0.1273409541", \
                        "0.1198577733, 0.1190591879, 0.1162833629, 0.1148141497, 0.1196036658, 0.1248468491, 0.1276014163", \
                        "0.1227500145, 0.1217040345, 0.1186924545, 0.1163227313, 0.1199379574, 0.1257131008, 0.1327738529", \
                        "0.1419867640, 0.1404893590, 0.1356508240, 0.1278163090, 0.1277552001, 0.1329463184, 0.1353520306", \
                        "0.1854271065, 0.1835664165, 0.1771109415, 0.1616264949, 0.1538362449, 0.1564532499, 0.1638663670", \
                        "0.2791749567, 0.2770494567, 0.2692904067, 0.2470311567, 0.2235764667, 0.2204662167, 0.2249545289");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019843600, 0.0078753400, 0.0312550000, 0.1240420000, 0.4922870000, 1.9537400000");
                    values("0.1037921105, 0.1035165638, 0.1029131363, 0.1032320958, 0.1067911526, 0.1101576721, 0.1114361942", \
                        "0.1033210570, 0.1030464717, 0.1024449162, 0.1027225357, 0.1063230536, 0.1094126570, 0.1107926691", \
                        "0.1031147613, 0.1028322434, 0.1021909079, 0.1020837697, 0.1051373958, 0.1082620991, 0.1101491113", \
                        "0.1088467271, 0.1083567135, 0.1070064945, 0.1050646013, 0.1055058124, 0.1087806658, 0.1106754779", \
                        "0.1225960985, 0.1217665705, 0.1193316640, 0.1148993140, 0.1113750051, 0.1123430084, 0.1142046706", \
                        "0.1575693266, 0.1563414720, 0.1524724965, 0.1446926949, 0.1356624399, 0.1318910499, 0.1330409620", \
                        "0.2500980757, 0.2485266507, 0.2429712567, 0.2296408617, 0.2118998667, 0.1975439667, 0.1918903289");
                }
            }
            max_capacitance : 3.2460812999;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019843600, 0.0078753400, 0.0312550000, 0.1240420000, 0.4922870000, 1.9537400000");
                    values("0.0766942000, 0.0777709000, 0.0816948000, 0.0941210000, 0.1270040000, 0.2256710000, 0.5973690000", \
                        "0.0808593000, 0.0819367000, 0.0858518000, 0.0982573000, 0.1311320000, 0.2297270000, 0.6020890000", \
                        "0.0914153000, 0.0924954000, 0.0964053000, 0.1087840000, 0.1416310000, 0.2404370000, 0.6125460000", \
                        "0.1174240000, 0.1184950000, 0.1223750000, 0.1346460000, 0.1674200000, 0.2663560000, 0.6345840000", \
                        "0.1658300000, 0.1670240000, 0.1713110000, 0.1848780000, 0.2202720000, 0.3202670000, 0.6885040000", \
                        "0.2444760000, 0.2457940000, 0.2506640000, 0.2662040000, 0.3077460000, 0.4120760000, 0.7873550000", \
                        "0.3904310000, 0.3919220000, 0.3974430000, 0.4152990000, 0.4644230000, 0.5796410000, 0.9542460000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019843600, 0.0078753400, 0.0312550000, 0.1240420000, 0.4922870000, 1.9537400000");
                    values("0.0523009000, 0.0532525000, 0.0567173000, 0.0677555000, 0.1004430000, 0.2130990000, 0.6543140000", \
                        "0.0557782000, 0.0567294000, 0.0601942000, 0.0712253000, 0.1039070000, 0.2166350000, 0.6579750000", \
                        "0.0643844000, 0.0653378000, 0.0687950000, 0.0797647000, 0.1123530000, 0.2251220000, 0.6667540000", \
                        "0.0800831000, 0.0810605000, 0.0846249000, 0.0958459000, 0.1285340000, 0.2412720000, 0.6832290000", \
                        "0.0934523000, 0.0945001000, 0.0983278000, 0.1107650000, 0.1450060000, 0.2581270000, 0.7005250000", \
                        "0.0928541000, 0.0940029000, 0.0982433000, 0.1122160000, 0.1507800000, 0.2653350000, 0.7082550000", \
                        "0.0479544000, 0.0492705000, 0.0541723000, 0.0702399000, 0.1165780000, 0.2398180000, 0.6870940000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019843600, 0.0078753400, 0.0312550000, 0.1240420000, 0.4922870000, 1.9537400000");
                    values("0.0160956000, 0.0167974000, 0.0195028000, 0.0290124000, 0.0603564000, 0.1869790000, 0.7105490000", \
                        "0.0160828000, 0.0168063000, 0.0195174000, 0.0290105000, 0.0604005000, 0.1870760000, 0.7098990000", \
                        "0.0161273000, 0.0168116000, 0.0195234000, 0.0290547000, 0.0604147000, 0.1870050000, 0.7093450000", \
                        "0.0163468000, 0.0170487000, 0.0197238000, 0.0293175000, 0.0606095000, 0.1870620000, 0.7108470000", \
                        "0.0219950000, 0.0227006000, 0.0253516000, 0.0347902000, 0.0647281000, 0.1880170000, 0.7108800000", \
                        "0.0301313000, 0.0309251000, 0.0337876000, 0.0440525000, 0.0753172000, 0.1926090000, 0.7103110000", \
                        "0.0424099000, 0.0430817000, 0.0461524000, 0.0572793000, 0.0928957000, 0.2028620000, 0.7127650000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0019843600, 0.0078753400, 0.0312550000, 0.1240420000, 0.4922870000, 1.9537400000");
                    values("0.0140675000, 0.0148658000, 0.0179304000, 0.0285694000, 0.0687957000, 0.2351120000, 0.9062670000", \
                        "0.0140924000, 0.0148635000, 0.0178955000, 0.0285630000, 0.0688217000, 0.2351820000, 0.9066730000", \
                        "0.0139819000, 0.0148598000, 0.0179136000, 0.0285955000, 0.0688201000, 0.2351620000, 0.9061830000", \
                        "0.0162598000, 0.0170433000, 0.0200622000, 0.0305177000, 0.0696054000, 0.2351910000, 0.9068370000", \
                        "0.0210228000, 0.0218535000, 0.0249689000, 0.0357475000, 0.0730734000, 0.2359990000, 0.9068150000", \
                        "0.0291353000, 0.0298553000, 0.0329645000, 0.0449623000, 0.0817526000, 0.2385030000, 0.9070900000", \
                        "0.0437727000, 0.0445555000, 0.0475564000, 0.0603160000, 0.1015260000, 0.2511120000, 0.9111340000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("widedrive__clkinv_16") {
        leakage_power () {
            value : 2.2935500000;
            when : "A";
        }
        leakage_power () {
            value : 0.0543558000;
            when : "!A";
        }
        area : 27.5264000000;
        cell_leakage_power : 1.1739529000;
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
            capacitance : 0.0394292564;
            direction : "input";
            fall_capacitance : 0.0393670256;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0394914872;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0021289100, 0.0090644900, 0.0385949000, 0.1643300000, 0.6996870000, 2.9791300000");
                    values("-0.0509285136, -0.0502228086, -0.0475858236, -0.0416828546, -0.0372598978, -0.0352509146, -0.0337566782", \
                        "-0.0541670991, -0.0537585741, -0.0520127391, -0.0464118251, -0.0392555534, -0.0354712902, -0.0347824038", \
                        "-0.0540891580, -0.0541056090, -0.0537041040, -0.0506412390, -0.0426379437, -0.0360589779, -0.0354665226", \
                        "-0.0392338747, -0.0404629597, -0.0443984829, -0.0489790329, -0.0456188494, -0.0381366435, -0.0350171833", \
                        "0.0129254909, 0.0106113479, 0.0019418019, -0.0213100721, -0.0393481571, -0.0377264813, -0.0334836260", \
                        "0.1479466720, 0.1447108420, 0.1318913470, 0.0898021117, 0.0090846502, -0.0235337371, -0.0244868519", \
                        "0.4709380901, 0.4670965901, 0.4512801401, 0.3927611312, 0.2330541812, 0.0502465562, 0.0018753597");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0021289100, 0.0090644900, 0.0385949000, 0.1643300000, 0.6996870000, 2.9791300000");
                    values("0.1253745686, 0.1259593599, 0.1282207164, 0.1336131754, 0.1381940822, 0.1389554554, 0.1388914468", \
                        "0.1272936024, 0.1274123379, 0.1281183159, 0.1313679199, 0.1366613566, 0.1399499298, 0.1406269212", \
                        "0.1362641870, 0.1359457395, 0.1350229410, 0.1341721560, 0.1370354463, 0.1400459121, 0.1414848624", \
                        "0.1605090206, 0.1597761638, 0.1572096771, 0.1511272371, 0.1448411606, 0.1442577765, 0.1463792267", \
                        "0.2195963579, 0.2185062494, 0.2143293494, 0.2019937879, 0.1800090979, 0.1615539637, 0.1554074140", \
                        "0.3589969933, 0.3576094825, 0.3521042620, 0.3332356267, 0.2891588017, 0.2290037429, 0.1863921931", \
                        "0.6837278835, 0.6821053451, 0.6754474601, 0.6508145762, 0.5796335312, 0.4485135812, 0.3103325315");
                }
            }
            max_capacitance : 4.0074477766;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0021289100, 0.0090644900, 0.0385949000, 0.1643300000, 0.6996870000, 2.9791300000");
                    values("0.0130398000, 0.0136175000, 0.0159099000, 0.0244259000, 0.0570792000, 0.1928890000, 0.7718730000", \
                        "0.0154645000, 0.0161791000, 0.0188741000, 0.0275330000, 0.0604680000, 0.1966880000, 0.7755170000", \
                        "0.0164295000, 0.0174824000, 0.0215014000, 0.0340821000, 0.0687489000, 0.2049090000, 0.7842430000", \
                        "0.0145447000, 0.0159459000, 0.0213439000, 0.0393162000, 0.0872886000, 0.2252840000, 0.8046220000", \
                        "0.0058758300, 0.0077671700, 0.0150536000, 0.0392383000, 0.1078140000, 0.2720930000, 0.8506430000", \
                        "-0.0202643000, -0.0178118000, -0.0081054600, 0.0248634000, 0.1181330000, 0.3555980000, 0.9588330000", \
                        "-0.0866307000, -0.0837256000, -0.0718132000, -0.0283462000, 0.0991701000, 0.4284890000, 1.2094400000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0021289100, 0.0090644900, 0.0385949000, 0.1643300000, 0.6996870000, 2.9791300000");
                    values("0.0120771000, 0.0126151000, 0.0147436000, 0.0226113000, 0.0535730000, 0.1842450000, 0.7396460000", \
                        "0.0154753000, 0.0162062000, 0.0189173000, 0.0270153000, 0.0580227000, 0.1886070000, 0.7442250000", \
                        "0.0201671000, 0.0211335000, 0.0248302000, 0.0365973000, 0.0688342000, 0.1991630000, 0.7545940000", \
                        "0.0291014000, 0.0303315000, 0.0350638000, 0.0509333000, 0.0941871000, 0.2244230000, 0.7785860000", \
                        "0.0458885000, 0.0475417000, 0.0539106000, 0.0749397000, 0.1350530000, 0.2835880000, 0.8365020000", \
                        "0.0789725000, 0.0811259000, 0.0895878000, 0.1183350000, 0.1990650000, 0.4079960000, 0.9695260000", \
                        "0.1491160000, 0.1516680000, 0.1621460000, 0.2002010000, 0.3111400000, 0.5970400000, 1.2890400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0021289100, 0.0090644900, 0.0385949000, 0.1643300000, 0.6996870000, 2.9791300000");
                    values("0.0056237000, 0.0061541800, 0.0085302700, 0.0189982000, 0.0641524000, 0.2562730000, 1.0758700000", \
                        "0.0078407000, 0.0082683000, 0.0100917000, 0.0192679000, 0.0641372000, 0.2562660000, 1.0767800000", \
                        "0.0121460000, 0.0129796000, 0.0158836000, 0.0254195000, 0.0648158000, 0.2563450000, 1.0776600000", \
                        "0.0202450000, 0.0212047000, 0.0250662000, 0.0383798000, 0.0769104000, 0.2562100000, 1.0746000000", \
                        "0.0376134000, 0.0387880000, 0.0435279000, 0.0603279000, 0.1114220000, 0.2703810000, 1.0774200000", \
                        "0.0762298000, 0.0775121000, 0.0828467000, 0.1038990000, 0.1681940000, 0.3519590000, 1.0833900000", \
                        "0.1676350000, 0.1684280000, 0.1724930000, 0.1951250000, 0.2765430000, 0.5143390000, 1.2019300000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0021289100, 0.0090644900, 0.0385949000, 0.1643300000, 0.6996870000, 2.9791300000");
                    values("0.0057719200, 0.0062847600, 0.0085983200, 0.0193832000, 0.0668168000, 0.2670760000, 1.1191400000", \
                        "0.0096522100, 0.0099971800, 0.0115655000, 0.0203178000, 0.0668907000, 0.2670930000, 1.1196800000", \
                        "0.0146708000, 0.0154547000, 0.0184275000, 0.0278283000, 0.0679070000, 0.2672050000, 1.1183500000", \
                        "0.0242514000, 0.0251633000, 0.0289362000, 0.0421600000, 0.0802987000, 0.2672280000, 1.1192400000", \
                        "0.0444878000, 0.0456125000, 0.0501194000, 0.0668469000, 0.1172060000, 0.2797550000, 1.1173100000", \
                        "0.0877172000, 0.0890241000, 0.0945788000, 0.1155700000, 0.1807900000, 0.3582860000, 1.1208600000", \
                        "0.1839450000, 0.1853050000, 0.1912790000, 0.2166890000, 0.2998120000, 0.5376110000, 1.2280700000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
