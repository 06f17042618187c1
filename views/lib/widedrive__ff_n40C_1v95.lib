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
            capacitance : 0.0183471538;
            direction : "input";
            fall_capacitance : 0.0182860513;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0184082564;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0018661000, 0.0069646700, 0.0259935000, 0.0970131000, 0.3620730000, 1.3513300000");
                    values("-0.0163886069, -0.0159480629, -0.0146954804, -0.0127503551, -0.0115642522, -0.0109743779, -0.0104450876", \
                        "-0.0177689048, -0.0174716468, -0.0164570423, -0.0142000730, -0.0121069081, -0.0111662678, -0.0109519220", \
                        "-0.0171602935, -0.0172931858, -0.0172364603, -0.0157335953, -0.0130943523, -0.0114346300, -0.0110006752", \
                        "-0.0085630492, -0.0093811522, -0.0116703393, -0.0146260518, -0.0136983473, -0.0117342415, -0.0109224937", \
                        "0.0183589158, 0.0168520338, 0.0121010068, 0.0009739987, -0.0096681692, -0.0106272694, -0.0097780231", \
                        "0.0870021585, 0.0848045085, 0.0774883035, 0.0574943369, 0.0205648469, -0.0016443603, -0.0062555099", \
                        "0.2507539863, 0.2480103363, 0.2384026863, 0.2091721863, 0.1409943363, 0.0467625363, 0.0114199541");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0018661000, 0.0069646700, 0.0259935000, 0.0970131000, 0.3620730000, 1.3513300000");
                    values("0.0547702549, 0.0551551186, 0.0564576991, 0.0592980304, 0.0619434743, 0.0624363166, 0.0618512599", \
                        "0.0556142011, 0.0556942057, 0.0560981092, 0.0577817005, 0.0607169144, 0.0630622567, 0.0633527500", \
                        "0.0596080436, 0.0594332107, 0.0590014027, 0.0586585927, 0.0600343917, 0.0622666340, 0.0635087273", \
                        "0.0711075665, 0.0706396523, 0.0693038592, 0.0665186742, 0.0634916032, 0.0632454815, 0.0643666748", \
                        "0.1003124277, 0.0994499193, 0.0968335573, 0.0908981473, 0.0809634823, 0.0715328606, 0.0681105539", \
                        "0.1705246658, 0.1692749790, 0.1651546485, 0.1544904569, 0.1348120319, 0.1068719288, 0.0849387751", \
                        "0.3350033092, 0.3334390758, 0.3280102563, 0.3117722163, 0.2767806363, 0.2202462363, 0.1519986326");
                }
            }
            max_capacitance : 1.4131164115;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0018661000, 0.0069646700, 0.0259935000, 0.0970131000, 0.3620730000, 1.3513300000");
                    values("0.0096071900, 0.0102115000, 0.0122473000, 0.0189021000, 0.0420975000, 0.1274290000, 0.4463530000", \
                        "0.0108900000, 0.0118217000, 0.0147415000, 0.0223841000, 0.0457070000, 0.1312580000, 0.4501780000", \
                        "0.0100243000, 0.0113755000, 0.0157519000, 0.0275046000, 0.0542251000, 0.1398800000, 0.4587750000", \
                        "0.0043344500, 0.0062453300, 0.0124302000, 0.0295509000, 0.0693971000, 0.1598850000, 0.4789300000", \
                        "-0.0138722000, -0.0111539000, -0.0023256200, 0.0221928000, 0.0803713000, 0.2042840000, 0.5249170000", \
                        "-0.0625077000, -0.0587801000, -0.0464183000, -0.0114900000, 0.0720840000, 0.2546820000, 0.6319810000", \
                        "-0.1819470000, -0.1771990000, -0.1609150000, -0.1125600000, 0.0069762000, 0.2699770000, 0.8238380000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0018661000, 0.0069646700, 0.0259935000, 0.0970131000, 0.3620730000, 1.3513300000");
                    values("0.0139634000, 0.0150783000, 0.0190767000, 0.0330301000, 0.0819755000, 0.2614750000, 0.9305050000", \
                        "0.0186804000, 0.0199079000, 0.0236965000, 0.0371435000, 0.0861505000, 0.2657120000, 0.9349190000", \
                        "0.0254238000, 0.0271854000, 0.0328810000, 0.0483207000, 0.0965494000, 0.2763180000, 0.9452190000", \
                        "0.0383982000, 0.0405640000, 0.0478948000, 0.0694845000, 0.1224670000, 0.3011190000, 0.9694150000", \
                        "0.0656093000, 0.0683545000, 0.0775204000, 0.1050820000, 0.1781960000, 0.3605080000, 1.0269700000", \
                        "0.1229550000, 0.1265600000, 0.1386750000, 0.1742170000, 0.2698860000, 0.5024920000, 1.1628900000", \
                        "0.2482590000, 0.2527770000, 0.2683500000, 0.3156660000, 0.4390080000, 0.7540790000, 1.4872400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0018661000, 0.0069646700, 0.0259935000, 0.0970131000, 0.3620730000, 1.3513300000");
                    values("0.0042433600, 0.0047532400, 0.0068652800, 0.0153676000, 0.0475592000, 0.1678170000, 0.6173210000", \
                        "0.0067324600, 0.0073611100, 0.0094883600, 0.0164415000, 0.0475549000, 0.1678010000, 0.6175490000", \
                        "0.0106821000, 0.0116169000, 0.0146499000, 0.0232268000, 0.0497224000, 0.1678110000, 0.6169020000", \
                        "0.0183876000, 0.0196475000, 0.0237962000, 0.0355299000, 0.0653849000, 0.1693470000, 0.6175060000", \
                        "0.0338919000, 0.0356128000, 0.0414025000, 0.0572972000, 0.0972929000, 0.1972050000, 0.6167210000", \
                        "0.0666902000, 0.0689067000, 0.0764518000, 0.0987633000, 0.1527130000, 0.2822930000, 0.6500260000", \
                        "0.1416390000, 0.1434920000, 0.1517880000, 0.1802960000, 0.2555690000, 0.4283350000, 0.8431680000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0018661000, 0.0069646700, 0.0259935000, 0.0970131000, 0.3620730000, 1.3513300000");
                    values("0.0085061600, 0.0098554300, 0.0150109000, 0.0344377000, 0.1066280000, 0.3756980000, 1.3800200000", \
                        "0.0111514000, 0.0121002000, 0.0161641000, 0.0344579000, 0.1066220000, 0.3756930000, 1.3800800000", \
                        "0.0170624000, 0.0186357000, 0.0237416000, 0.0382501000, 0.1066210000, 0.3756920000, 1.3801900000", \
                        "0.0246132000, 0.0266401000, 0.0337093000, 0.0536717000, 0.1122010000, 0.3757220000, 1.3800700000", \
                        "0.0403531000, 0.0426458000, 0.0507951000, 0.0772448000, 0.1445850000, 0.3789770000, 1.3798300000", \
                        "0.0747715000, 0.0773319000, 0.0865969000, 0.1177050000, 0.2093170000, 0.4347330000, 1.3802500000", \
                        "0.1518990000, 0.1545070000, 0.1646990000, 0.2003520000, 0.3111150000, 0.6090290000, 1.4436400000");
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
            max_capacitance : 1.4206946779;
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
            max_capacitance : 3.2410995336;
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
            capacitance : 0.0392424103;
            direction : "input";
            fall_capacitance : 0.0391812821;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0393035385;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0021289100, 0.0090644900, 0.0385949000, 0.1643300000, 0.6996870000, 2.9791300000");
                    values("-0.0508354986, -0.0501323286, -0.0475048986, -0.0416266946, -0.0372251878, -0.0352238096, -0.0337315232", \
                        "-0.0540561441, -0.0536522991, -0.0519127041, -0.0463351901, -0.0392107034, -0.0354414552, -0.0347570538", \
                        "-0.0539579230, -0.0539788590, -0.0535863240, -0.0505408140, -0.0425739837, -0.0360232929, -0.0354396126", \
                        "-0.0390441397, -0.0402792697, -0.0442350729, -0.0488554029, -0.0455297344, -0.0380873085, -0.0349861783", \
                        "0.0131735309, 0.0108532064, 0.0021623879, -0.0211398371, -0.0392327171, -0.0376551113, -0.0334448210", \
                        "0.1482485320, 0.1450072420, 0.1321684420, 0.0900292867, 0.0092340592, -0.0234342871, -0.0244281569", \
                        "0.4712754401, 0.4674300401, 0.4516018901, 0.3930438812, 0.2332589312, 0.0503723312, 0.0019549685");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0021289100, 0.0090644900, 0.0385949000, 0.1643300000, 0.6996870000, 2.9791300000");
                    values("0.1249167008, 0.1254978339, 0.1277414064, 0.1330991554, 0.1376441822, 0.1383899554, 0.1383454468", \
                        "0.1268507593, 0.1269665094, 0.1276624059, 0.1308800299, 0.1361270566, 0.1394039298, 0.1400614212", \
                        "0.1358379326, 0.1355171295, 0.1345875060, 0.1337152710, 0.1365323463, 0.1394999121, 0.1410363624", \
                        "0.1600938481, 0.1593593123, 0.1567871121, 0.1506923871, 0.1443692606, 0.1437312765, 0.1446827267", \
                        "0.2191907325, 0.2181007274, 0.2139178994, 0.2015688829, 0.1795664479, 0.1610469637, 0.1559339140", \
                        "0.3586050921, 0.3572176690, 0.3517041220, 0.3328214467, 0.2887298017, 0.2285357429, 0.1858656931", \
                        "0.6833495718, 0.6817250561, 0.6750615551, 0.6504140462, 0.5792123312, 0.4480650812, 0.3098450315");
                }
            }
            max_capacitance : 3.8280831354;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0021289100, 0.0090644900, 0.0385949000, 0.1643300000, 0.6996870000, 2.9791300000");
                    values("0.0129876000, 0.0135640000, 0.0158539000, 0.0243640000, 0.0570126000, 0.1928210000, 0.7718040000", \
                        "0.0153996000, 0.0161153000, 0.0188131000, 0.0274735000, 0.0604033000, 0.1966200000, 0.7754500000", \
                        "0.0163492000, 0.0174042000, 0.0214285000, 0.0340167000, 0.0686857000, 0.2048430000, 0.7841740000", \
                        "0.0144454000, 0.0158494000, 0.0212567000, 0.0392396000, 0.0872241000, 0.2252190000, 0.8045550000", \
                        "0.0057467900, 0.0076433300, 0.0149407000, 0.0391474000, 0.1077400000, 0.2720310000, 0.8505790000", \
                        "-0.0204290000, -0.0179731000, -0.0082499300, 0.0247499000, 0.1180470000, 0.3555310000, 0.9587680000", \
                        "-0.0868236000, -0.0839165000, -0.0719940000, -0.0284955000, 0.0990653000, 0.4284120000, 1.2093700000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0021289100, 0.0090644900, 0.0385949000, 0.1643300000, 0.6996870000, 2.9791300000");
                    values("0.0120338000, 0.0125704000, 0.0146972000, 0.0225581000, 0.0535110000, 0.1841790000, 0.7396160000", \
                        "0.0154140000, 0.0161463000, 0.0188611000, 0.0269655000, 0.0579640000, 0.1885460000, 0.7440820000", \
                        "0.0200938000, 0.0210610000, 0.0247630000, 0.0365390000, 0.0687783000, 0.1991020000, 0.7551180000", \
                        "0.0290110000, 0.0302441000, 0.0349844000, 0.0508643000, 0.0941311000, 0.2243650000, 0.7788270000", \
                        "0.0457713000, 0.0474293000, 0.0538093000, 0.0748576000, 0.1349890000, 0.2835320000, 0.8366580000", \
                        "0.0788241000, 0.0809798000, 0.0894575000, 0.1182310000, 0.1989890000, 0.4079370000, 0.9694650000", \
                        "0.1489430000, 0.1514970000, 0.1619850000, 0.2000690000, 0.3110470000, 0.5969720000, 1.2889900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0021289100, 0.0090644900, 0.0385949000, 0.1643300000, 0.6996870000, 2.9791300000");
                    values("0.0055963700, 0.0061290000, 0.0085004500, 0.0189730000, 0.0641256000, 0.2562470000, 1.0758400000", \
                        "0.0078177500, 0.0082517200, 0.0100731000, 0.0192431000, 0.0641104000, 0.2562410000, 1.0767500000", \
                        "0.0121065000, 0.0129392000, 0.0158421000, 0.0254022000, 0.0647936000, 0.2563220000, 1.0776300000", \
                        "0.0201910000, 0.0211534000, 0.0250077000, 0.0383449000, 0.0768913000, 0.2561840000, 1.0745700000", \
                        "0.0375378000, 0.0387136000, 0.0434648000, 0.0602863000, 0.1113960000, 0.2703610000, 1.0773900000", \
                        "0.0761567000, 0.0774239000, 0.0827768000, 0.1038390000, 0.1681550000, 0.3519340000, 1.0833600000", \
                        "0.1675790000, 0.1683780000, 0.1724250000, 0.1950550000, 0.2764940000, 0.5143070000, 1.2019200000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0021289100, 0.0090644900, 0.0385949000, 0.1643300000, 0.6996870000, 2.9791300000");
                    values("0.0057399000, 0.0062553700, 0.0085726800, 0.0193543000, 0.0667902000, 0.2670500000, 1.1191500000", \
                        "0.0096313400, 0.0099784000, 0.0115529000, 0.0202984000, 0.0668632000, 0.2670640000, 1.1196900000", \
                        "0.0146263000, 0.0154044000, 0.0183884000, 0.0278138000, 0.0678793000, 0.2671770000, 1.1183400000", \
                        "0.0241905000, 0.0251039000, 0.0288987000, 0.0421269000, 0.0802787000, 0.2672000000, 1.1192900000", \
                        "0.0444226000, 0.0455392000, 0.0500598000, 0.0667951000, 0.1171750000, 0.2797350000, 1.1172900000", \
                        "0.0876342000, 0.0889466000, 0.0944998000, 0.1155090000, 0.1807470000, 0.3582650000, 1.1208300000", \
                        "0.1838610000, 0.1852230000, 0.1911920000, 0.2166200000, 0.2997610000, 0.5375810000, 1.2280500000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
