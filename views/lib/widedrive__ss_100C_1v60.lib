/* Written by widedrive characterise from signoff/widedrive.toml and the netlists in build/extracted; do not edit. */
library ("widedrive__ss_100C_1v60") {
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
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 100.0000000000;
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
    voltage_map("VPB", 1.6000000000);
    voltage_map("VPWR", 1.6000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 100.0000000000;
    nom_voltage : 1.6000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;

    cell ("widedrive__inv_8") {
        leakage_power () {
            value : 14.8433000000;
            when : "A";
        }
        leakage_power () {
            value : 0.1390380000;
            when : "!A";
        }
        area : 15.0144000000;
        cell_leakage_power : 7.4911690000;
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
            capacitance : 0.0184348125;
            direction : "input";
            fall_capacitance : 0.0183861875;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0184834375;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0020284800, 0.0082294500, 0.0333865000, 0.1354480000, 0.5495050000, 2.2293200000");
                    values("-0.0091610158, -0.0087643598, -0.0077054958, -0.0064796482, -0.0058113925, -0.0054597676, -0.0053364762", \
                        "-0.0110214667, -0.0106799467, -0.0095682987, -0.0075690431, -0.0062219394, -0.0057700585, -0.0055586391", \
                        "-0.0121441859, -0.0119864823, -0.0113386583, -0.0094187063, -0.0070672590, -0.0060626657, -0.0057796463", \
                        "-0.0106963471, -0.0107947631, -0.0109512754, -0.0105146514, -0.0084075878, -0.0064833146, -0.0059866791", \
                        "-0.0013650145, -0.0018690049, -0.0034286049, -0.0062670293, -0.0078200373, -0.0067271400, -0.0057746326", \
                        "0.0314526775, 0.0304161975, 0.0268493175, 0.0178704387, 0.0053437027, -0.0019797130, -0.0036246058", \
                        "0.1308060671, 0.1292215871, 0.1234244671, 0.1060606271, 0.0705143871, 0.0316675071, 0.0103855423");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0020284800, 0.0082294500, 0.0333865000, 0.1354480000, 0.5495050000, 2.2293200000");
                    values("0.0405000258, 0.0409350322, 0.0420934962, 0.0434673278, 0.0441267675, 0.0440631924, 0.0439750598", \
                        "0.0395907125, 0.0398328373, 0.0406695893, 0.0423907809, 0.0437377406, 0.0443173655, 0.0443268329", \
                        "0.0397347517, 0.0397856937, 0.0400487017, 0.0411088617, 0.0429548050, 0.0443247263, 0.0443901937", \
                        "0.0424218465, 0.0422981809, 0.0419535406, 0.0415589806, 0.0422010042, 0.0435821254, 0.0441003929", \
                        "0.0528717823, 0.0524720831, 0.0512263871, 0.0485626507, 0.0453239307, 0.0440810520, 0.0447993194", \
                        "0.0864683735, 0.0856490295, 0.0828862775, 0.0760849987, 0.0650587587, 0.0534968950, 0.0478410262", \
                        "0.1860979295, 0.1848326911, 0.1802321471, 0.1668284671, 0.1404518271, 0.1043494271, 0.0713047583");
                }
            }
            max_capacitance : 0.3772695669;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0020284800, 0.0082294500, 0.0333865000, 0.1354480000, 0.5495050000, 2.2293200000");
                    values("0.0174785000, 0.0188069000, 0.0237714000, 0.0417244000, 0.1111240000, 0.3915120000, 1.5303700000", \
                        "0.0236128000, 0.0249611000, 0.0299057000, 0.0481681000, 0.1180620000, 0.3986800000, 1.5374700000", \
                        "0.0336531000, 0.0360722000, 0.0443828000, 0.0673224000, 0.1375040000, 0.4183590000, 1.5565500000", \
                        "0.0468543000, 0.0508499000, 0.0646542000, 0.1037490000, 0.1934770000, 0.4744480000, 1.6128000000", \
                        "0.0609943000, 0.0675543000, 0.0903801000, 0.1553480000, 0.3077240000, 0.6335410000, 1.7700100000", \
                        "0.0656348000, 0.0762167000, 0.1131750000, 0.2198510000, 0.4737470000, 1.0117100000, 2.2190700000", \
                        "0.0300320000, 0.0457676000, 0.1024380000, 0.2732330000, 0.6899000000, 1.5891300000, 3.4253700000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0020284800, 0.0082294500, 0.0333865000, 0.1354480000, 0.5495050000, 2.2293200000");
                    values("0.0203983000, 0.0222408000, 0.0291694000, 0.0542509000, 0.1512050000, 0.5427010000, 2.1308900000", \
                        "0.0274010000, 0.0290901000, 0.0356938000, 0.0608979000, 0.1583820000, 0.5495760000, 2.1379500000", \
                        "0.0411748000, 0.0441460000, 0.0541260000, 0.0812305000, 0.1786580000, 0.5698600000, 2.1586500000", \
                        "0.0591679000, 0.0642464000, 0.0816830000, 0.1293860000, 0.2378610000, 0.6295040000, 2.2165600000", \
                        "0.0849724000, 0.0926702000, 0.1200400000, 0.2006150000, 0.3851840000, 0.7973260000, 2.3799100000", \
                        "0.1267650000, 0.1380120000, 0.1784260000, 0.3017430000, 0.6135360000, 1.2563700000, 2.8546600000", \
                        "0.2022930000, 0.2178860000, 0.2756130000, 0.4574140000, 0.9387400000, 2.0448100000, 4.2030800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0020284800, 0.0082294500, 0.0333865000, 0.1354480000, 0.5495050000, 2.2293200000");
                    values("0.0089943400, 0.0104195000, 0.0162142000, 0.0399017000, 0.1360900000, 0.5266200000, 2.1157900000", \
                        "0.0103399000, 0.0114470000, 0.0164810000, 0.0398903000, 0.1360760000, 0.5264400000, 2.1153800000", \
                        "0.0190548000, 0.0206868000, 0.0263331000, 0.0444771000, 0.1362530000, 0.5265370000, 2.1125600000", \
                        "0.0358543000, 0.0384543000, 0.0477554000, 0.0739624000, 0.1494570000, 0.5265100000, 2.1109100000", \
                        "0.0724848000, 0.0766756000, 0.0911638000, 0.1332580000, 0.2352070000, 0.5474640000, 2.1148600000", \
                        "0.1570150000, 0.1636740000, 0.1868590000, 0.2545920000, 0.4147460000, 0.7811860000, 2.1352300000", \
                        "0.3713720000, 0.3795970000, 0.4122970000, 0.5177530000, 0.7758220000, 1.3498000000, 2.6636200000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0020284800, 0.0082294500, 0.0333865000, 0.1354480000, 0.5495050000, 2.2293200000");
                    values("0.0139144000, 0.0160600000, 0.0248240000, 0.0604043000, 0.2044820000, 0.7887870000, 3.1610400000", \
                        "0.0148925000, 0.0166636000, 0.0248296000, 0.0603878000, 0.2044840000, 0.7889250000, 3.1608700000", \
                        "0.0275904000, 0.0296199000, 0.0358909000, 0.0631491000, 0.2045870000, 0.7889860000, 3.1621900000", \
                        "0.0499760000, 0.0535193000, 0.0656342000, 0.0980020000, 0.2112170000, 0.7889360000, 3.1627300000", \
                        "0.0910903000, 0.0970475000, 0.1181280000, 0.1771490000, 0.3027060000, 0.7942070000, 3.1626300000", \
                        "0.1801300000, 0.1885030000, 0.2200410000, 0.3180350000, 0.5444970000, 1.0005300000, 3.1613800000", \
                        "0.4033470000, 0.4139730000, 0.4550200000, 0.5952480000, 0.9743640000, 1.7596500000, 3.5432700000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("widedrive__buf_8") {
        leakage_power () {
            value : 5.8538100000;
            when : "A";
        }
        leakage_power () {
            value : 14.8981000000;
            when : "!A";
        }
        area : 22.5216000000;
        cell_leakage_power : 10.3759550000;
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
            capacitance : 0.0063110750;
            direction : "input";
            fall_capacitance : 0.0060534000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0065687500;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0506711822, 0.0508142222, 0.0516633422, 0.0542169128, 0.0562703766, 0.0567522508, 0.0569824081", \
                        "0.0503614279, 0.0505067079, 0.0513361185, 0.0538674785, 0.0558099023, 0.0566159365, 0.0568632138", \
                        "0.0499187826, 0.0500536626, 0.0508096332, 0.0531531755, 0.0552670969, 0.0561867311, 0.0564618485", \
                        "0.0499508188, 0.0499824988, 0.0503653788, 0.0521950011, 0.0547244426, 0.0567223168, 0.0574742341", \
                        "0.0539198140, 0.0536694140, 0.0532114940, 0.0538164540, 0.0562192873, 0.0592452096, 0.0645721670", \
                        "0.0680873765, 0.0674731380, 0.0656462580, 0.0639630580, 0.0651098898, 0.0669946922, 0.0818462895", \
                        "0.1095673950, 0.1085881950, 0.1051296350, 0.0992456350, 0.0972664350, 0.0988641974, 0.1039215547");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0368339502, 0.0370434222, 0.0379561422, 0.0400954728, 0.0414415766, 0.0418460108, 0.0417776081", \
                        "0.0365522055, 0.0367592359, 0.0376589985, 0.0397900385, 0.0411260623, 0.0414136965, 0.0413612938", \
                        "0.0360638866, 0.0362380306, 0.0369678732, 0.0388408555, 0.0404163769, 0.0408848111, 0.0408164085", \
                        "0.0360535564, 0.0361085628, 0.0364322588, 0.0377502011, 0.0396602826, 0.0406423168, 0.0405739141", \
                        "0.0386961612, 0.0386085020, 0.0384663740, 0.0388866940, 0.0405018473, 0.0429232896, 0.0419588870", \
                        "0.0504096997, 0.0500776020, 0.0492168180, 0.0482334580, 0.0486324498, 0.0488874922, 0.0507710895", \
                        "0.0905963406, 0.0897665950, 0.0873641950, 0.0838112350, 0.0812294750, 0.0816317174, 0.0800753147");
                }
            }
            max_capacitance : 1.0372945881;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.1093550000, 0.1124780000, 0.1245840000, 0.1634110000, 0.2945200000, 0.8683580000, 3.5268600000", \
                        "0.1159110000, 0.1190300000, 0.1311220000, 0.1699500000, 0.3010870000, 0.8750820000, 3.5335000000", \
                        "0.1359810000, 0.1390940000, 0.1511310000, 0.1898720000, 0.3211780000, 0.8934710000, 3.5511300000", \
                        "0.1938300000, 0.1969500000, 0.2089760000, 0.2477790000, 0.3794840000, 0.9483450000, 3.6005400000", \
                        "0.2991030000, 0.3030070000, 0.3179320000, 0.3632670000, 0.5009510000, 1.0810200000, 3.7488900000", \
                        "0.4537160000, 0.4587210000, 0.4781950000, 0.5370930000, 0.6905220000, 1.2702200000, 3.9855500000", \
                        "0.6999980000, 0.7063370000, 0.7313900000, 0.8092600000, 1.0013400000, 1.5936700000, 4.2932600000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0743829000, 0.0774554000, 0.0894644000, 0.1319710000, 0.3058450000, 1.1057000000, 4.8156900000", \
                        "0.0809837000, 0.0840545000, 0.0960514000, 0.1385490000, 0.3125590000, 1.1124600000, 4.8229900000", \
                        "0.1004250000, 0.1034690000, 0.1153460000, 0.1576950000, 0.3319290000, 1.1320500000, 4.8433300000", \
                        "0.1447710000, 0.1481090000, 0.1608010000, 0.2041220000, 0.3785520000, 1.1807800000, 4.8935600000", \
                        "0.2095210000, 0.2139120000, 0.2300060000, 0.2782520000, 0.4543600000, 1.2570500000, 4.9685200000", \
                        "0.2907840000, 0.2966010000, 0.3187240000, 0.3814340000, 0.5644800000, 1.3674300000, 5.0737200000", \
                        "0.3594540000, 0.3666780000, 0.3960080000, 0.4868370000, 0.7053600000, 1.5215800000, 5.2356700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0245965000, 0.0267765000, 0.0358051000, 0.0717763000, 0.2358570000, 1.0301400000, 4.7328000000", \
                        "0.0246127000, 0.0267931000, 0.0357972000, 0.0717684000, 0.2358590000, 1.0326800000, 4.7324100000", \
                        "0.0246222000, 0.0267496000, 0.0358328000, 0.0718502000, 0.2358750000, 1.0324700000, 4.7360100000", \
                        "0.0261318000, 0.0282285000, 0.0370280000, 0.0725343000, 0.2359390000, 1.0305600000, 4.7349100000", \
                        "0.0390561000, 0.0413392000, 0.0506337000, 0.0849834000, 0.2416130000, 1.0319700000, 4.7360600000", \
                        "0.0619725000, 0.0649236000, 0.0761703000, 0.1136660000, 0.2586750000, 1.0363000000, 4.7425100000", \
                        "0.1004310000, 0.1036470000, 0.1170160000, 0.1638990000, 0.3059530000, 1.0467200000, 4.7485400000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023207900, 0.0107722000, 0.0500000000, 0.2320790000, 1.0772200000, 5.0000000000");
                    values("0.0231037000, 0.0257055000, 0.0369065000, 0.0893495000, 0.3441840000, 1.5390600000, 7.0815000000", \
                        "0.0232164000, 0.0256336000, 0.0369038000, 0.0893553000, 0.3441840000, 1.5388000000, 7.0814100000", \
                        "0.0232023000, 0.0256266000, 0.0370058000, 0.0894173000, 0.3441780000, 1.5383200000, 7.0807500000", \
                        "0.0280195000, 0.0303667000, 0.0409033000, 0.0911600000, 0.3442160000, 1.5388400000, 7.0777500000", \
                        "0.0404877000, 0.0430832000, 0.0535598000, 0.0993577000, 0.3461530000, 1.5376600000, 7.0807100000", \
                        "0.0613723000, 0.0653917000, 0.0795378000, 0.1238260000, 0.3533450000, 1.5393100000, 7.0818700000", \
                        "0.0999805000, 0.1048470000, 0.1254090000, 0.1852690000, 0.3908120000, 1.5557000000, 7.0802000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("widedrive__clkbuf_16") {
        leakage_power () {
            value : 6.3550900000;
            when : "A";
        }
        leakage_power () {
            value : 26.7042000000;
            when : "!A";
        }
        area : 30.0288000000;
        cell_leakage_power : 16.5296450000;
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
            capacitance : 0.0058856125;
            direction : "input";
            fall_capacitance : 0.0057190750;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0060521500;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0021823400, 0.0095252200, 0.0415746000, 0.1814600000, 0.7920140000, 3.4568900000");
                    values("0.0758073054, 0.0758489054, 0.0762153054, 0.0786805379, 0.0841733574, 0.0877269373, 0.0887212859", \
                        "0.0757368848, 0.0757756048, 0.0761744372, 0.0785569972, 0.0840468780, 0.0875897967, 0.0888395053", \
                        "0.0755577143, 0.0756130743, 0.0759442268, 0.0782317663, 0.0835814675, 0.0870752662, 0.0886656148", \
                        "0.0753245731, 0.0753325731, 0.0755391331, 0.0771492327, 0.0818480539, 0.0853226526, 0.0902083612", \
                        "0.0795820379, 0.0793303579, 0.0786789979, 0.0784133979, 0.0811700284, 0.0874069778, 0.0909357263", \
                        "0.0969818002, 0.0962792402, 0.0939093202, 0.0898440402, 0.0886799296, 0.0923786389, 0.1003405075", \
                        "0.1465025964, 0.1453632364, 0.1410681964, 0.1304809964, 0.1210640364, 0.1199953858, 0.1277422144");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0021823400, 0.0095252200, 0.0415746000, 0.1814600000, 0.7920140000, 3.4568900000");
                    values("0.0730720126, 0.0730278014, 0.0730364254, 0.0743010179, 0.0770810374, 0.0790744573, 0.0794752059", \
                        "0.0728943728, 0.0728533488, 0.0730779572, 0.0740971572, 0.0768782380, 0.0788339567, 0.0791547053", \
                        "0.0723980919, 0.0723618743, 0.0725115868, 0.0734972063, 0.0763008275, 0.0780485462, 0.0784812948", \
                        "0.0725056675, 0.0724340291, 0.0722908131, 0.0727185127, 0.0749768539, 0.0768125726, 0.0781093212", \
                        "0.0773928475, 0.0771010619, 0.0762306779, 0.0750089179, 0.0754010684, 0.0788013778, 0.0785781263", \
                        "0.0930917858, 0.0924327122, 0.0903038802, 0.0863762002, 0.0832415296, 0.0835058389, 0.0848825875", \
                        "0.1404454348, 0.1393161484, 0.1352291564, 0.1261353964, 0.1163910764, 0.1114489858, 0.1102017344");
                }
            }
            max_capacitance : 2.1979045781;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0021823400, 0.0095252200, 0.0415746000, 0.1814600000, 0.7920140000, 3.4568900000");
                    values("0.1349610000, 0.1370610000, 0.1452540000, 0.1728030000, 0.2540860000, 0.5516480000, 1.8289300000", \
                        "0.1422280000, 0.1443330000, 0.1528180000, 0.1799680000, 0.2611560000, 0.5581150000, 1.8350300000", \
                        "0.1631750000, 0.1652740000, 0.1735940000, 0.2007150000, 0.2819400000, 0.5771500000, 1.8532800000", \
                        "0.2228350000, 0.2249180000, 0.2330730000, 0.2599870000, 0.3411250000, 0.6371090000, 1.9078200000", \
                        "0.3469390000, 0.3494390000, 0.3591900000, 0.3902910000, 0.4769730000, 0.7771570000, 2.0203000000", \
                        "0.5194930000, 0.5227200000, 0.5354820000, 0.5766180000, 0.6821140000, 0.9906340000, 2.2760800000", \
                        "0.7291660000, 0.7332870000, 0.7494500000, 0.8033170000, 0.9447610000, 1.2858600000, 2.5678800000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0021823400, 0.0095252200, 0.0415746000, 0.1814600000, 0.7920140000, 3.4568900000");
                    values("0.1321020000, 0.1343980000, 0.1431850000, 0.1706040000, 0.2469050000, 0.5123480000, 1.6463100000", \
                        "0.1385760000, 0.1408720000, 0.1496540000, 0.1770790000, 0.2533320000, 0.5186450000, 1.6531200000", \
                        "0.1576360000, 0.1599310000, 0.1687050000, 0.1961110000, 0.2724570000, 0.5385020000, 1.6723000000", \
                        "0.2131870000, 0.2154810000, 0.2242040000, 0.2514830000, 0.3277980000, 0.5934280000, 1.7282300000", \
                        "0.3258100000, 0.3286350000, 0.3394890000, 0.3727100000, 0.4562280000, 0.7248420000, 1.8572000000", \
                        "0.4979070000, 0.5013270000, 0.5149000000, 0.5587680000, 0.6638750000, 0.9438570000, 2.0811800000", \
                        "0.7620490000, 0.7661620000, 0.7827360000, 0.8395240000, 0.9852750000, 1.3071200000, 2.4585700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0021823400, 0.0095252200, 0.0415746000, 0.1814600000, 0.7920140000, 3.4568900000");
                    values("0.0285396000, 0.0300588000, 0.0363016000, 0.0588369000, 0.1466960000, 0.5495690000, 2.3337200000", \
                        "0.0285425000, 0.0300172000, 0.0362794000, 0.0588427000, 0.1467770000, 0.5483590000, 2.3345400000", \
                        "0.0285232000, 0.0301308000, 0.0362802000, 0.0588909000, 0.1468060000, 0.5482880000, 2.3383600000", \
                        "0.0286844000, 0.0303038000, 0.0365415000, 0.0591820000, 0.1469180000, 0.5494640000, 2.3332000000", \
                        "0.0406643000, 0.0422389000, 0.0487655000, 0.0711840000, 0.1549700000, 0.5506710000, 2.3416600000", \
                        "0.0667312000, 0.0687842000, 0.0765241000, 0.1028120000, 0.1835230000, 0.5588740000, 2.3383100000", \
                        "0.1124450000, 0.1144740000, 0.1232920000, 0.1560180000, 0.2492920000, 0.5914160000, 2.3467300000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0021823400, 0.0095252200, 0.0415746000, 0.1814600000, 0.7920140000, 3.4568900000");
                    values("0.0342994000, 0.0357043000, 0.0415431000, 0.0626097000, 0.1452660000, 0.5261050000, 2.2251000000", \
                        "0.0342277000, 0.0356488000, 0.0415575000, 0.0626392000, 0.1453110000, 0.5246810000, 2.2251100000", \
                        "0.0343007000, 0.0357146000, 0.0415073000, 0.0626515000, 0.1453680000, 0.5255050000, 2.2254600000", \
                        "0.0346961000, 0.0362165000, 0.0420277000, 0.0631271000, 0.1455940000, 0.5241770000, 2.2273300000", \
                        "0.0494660000, 0.0512057000, 0.0578087000, 0.0788467000, 0.1554490000, 0.5258050000, 2.2319000000", \
                        "0.0745617000, 0.0766550000, 0.0853393000, 0.1127490000, 0.1872960000, 0.5369020000, 2.2307400000", \
                        "0.1204440000, 0.1229070000, 0.1331600000, 0.1705180000, 0.2613570000, 0.5795490000, 2.2435900000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("widedrive__clkinv_16") {
        leakage_power () {
            value : 26.6683000000;
            when : "A";
        }
        leakage_power () {
            value : 0.1851420000;
            when : "!A";
        }
        area : 22.5216000000;
        cell_leakage_power : 13.4267210000;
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
            capacitance : 0.0339148125;
            direction : "input";
            fall_capacitance : 0.0338240000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0340056250;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023118200, 0.0106890000, 0.0494222000, 0.2285110000, 1.0565500000, 4.8851100000");
                    values("-0.0226761612, -0.0220510412, -0.0199057612, -0.0166039693, -0.0147155889, -0.0140026899, -0.0137797835", \
                        "-0.0263480879, -0.0259013679, -0.0240301679, -0.0194562160, -0.0157724916, -0.0145602165, -0.0141498541", \
                        "-0.0281924336, -0.0280029617, -0.0271224817, -0.0236128817, -0.0178683462, -0.0153012182, -0.0144461838", \
                        "-0.0255311494, -0.0256698694, -0.0259707210, -0.0254662410, -0.0211010139, -0.0161826365, -0.0147556515", \
                        "-0.0093489183, -0.0100107583, -0.0124199103, -0.0174416272, -0.0204131472, -0.0172638898, -0.0152699289", \
                        "0.0477567544, 0.0463897144, 0.0409613944, 0.0252177863, 0.0024316743, -0.0101703402, -0.0122946833", \
                        "0.2211462526, 0.2191094526, 0.2104736780, 0.1802016780, 0.1135933580, 0.0446389580, 0.0104203270");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023118200, 0.0106890000, 0.0494222000, 0.2285110000, 1.0565500000, 4.8851100000");
                    values("0.0749315684, 0.0755387668, 0.0774772788, 0.0800640307, 0.0811898991, 0.0810179181, 0.0801909525", \
                        "0.0737120993, 0.0740413041, 0.0753415121, 0.0783751440, 0.0806870924, 0.0815615115, 0.0815025459", \
                        "0.0743345216, 0.0743956463, 0.0747690383, 0.0765546383, 0.0797217338, 0.0809523658, 0.0814374002", \
                        "0.0793647962, 0.0791771386, 0.0785556790, 0.0777308790, 0.0788625061, 0.0806365635, 0.0810181725", \
                        "0.0981520369, 0.0976034177, 0.0955507457, 0.0904698928, 0.0843190128, 0.0822274702, 0.0832970791", \
                        "0.1574710136, 0.1564491384, 0.1523362744, 0.1400872263, 0.1184824263, 0.0973218518, 0.0881834607", \
                        "0.3319074238, 0.3304253086, 0.3240386380, 0.3019515980, 0.2511040780, 0.1800656780, 0.1243512870");
                }
            }
            max_capacitance : 0.8018779689;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023118200, 0.0106890000, 0.0494222000, 0.2285110000, 1.0565500000, 4.8851100000");
                    values("0.0201748000, 0.0213356000, 0.0263362000, 0.0464207000, 0.1328370000, 0.5292990000, 2.3647100000", \
                        "0.0260000000, 0.0271142000, 0.0319604000, 0.0523787000, 0.1395880000, 0.5362470000, 2.3718200000", \
                        "0.0376904000, 0.0395814000, 0.0471476000, 0.0711843000, 0.1587430000, 0.5559220000, 2.3915100000", \
                        "0.0543886000, 0.0574472000, 0.0698390000, 0.1103070000, 0.2146150000, 0.6116870000, 2.4452600000", \
                        "0.0782364000, 0.0831156000, 0.1030170000, 0.1689230000, 0.3423360000, 0.7716370000, 2.6031000000", \
                        "0.1109870000, 0.1186690000, 0.1500990000, 0.2555880000, 0.5393670000, 1.1983200000, 3.0517800000", \
                        "0.1569860000, 0.1679630000, 0.2147410000, 0.3794470000, 0.8342080000, 1.9226900000, 4.3310400000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023118200, 0.0106890000, 0.0494222000, 0.2285110000, 1.0565500000, 4.8851100000");
                    values("0.0172336000, 0.0182326000, 0.0225425000, 0.0400753000, 0.1166930000, 0.4685780000, 2.0948700000", \
                        "0.0242544000, 0.0252968000, 0.0295307000, 0.0470735000, 0.1240920000, 0.4756640000, 2.1020900000", \
                        "0.0348900000, 0.0368934000, 0.0447131000, 0.0680208000, 0.1448710000, 0.4962090000, 2.1228000000", \
                        "0.0477854000, 0.0511439000, 0.0645698000, 0.1064700000, 0.2047060000, 0.5557520000, 2.1824700000", \
                        "0.0619555000, 0.0670550000, 0.0879950000, 0.1579490000, 0.3335760000, 0.7248950000, 2.3478400000", \
                        "0.0722596000, 0.0797609000, 0.1109750000, 0.2190460000, 0.5160080000, 1.1653000000, 2.8213100000", \
                        "0.0611390000, 0.0715377000, 0.1158080000, 0.2767670000, 0.7414720000, 1.8703400000, 4.1696500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023118200, 0.0106890000, 0.0494222000, 0.2285110000, 1.0565500000, 4.8851100000");
                    values("0.0101611000, 0.0113394000, 0.0168724000, 0.0429287000, 0.1629700000, 0.7174940000, 3.2920200000", \
                        "0.0108675000, 0.0118633000, 0.0169243000, 0.0428919000, 0.1629680000, 0.7175380000, 3.2931100000", \
                        "0.0198789000, 0.0212441000, 0.0264394000, 0.0464290000, 0.1631320000, 0.7175510000, 3.2949600000", \
                        "0.0367071000, 0.0388188000, 0.0475238000, 0.0756898000, 0.1716570000, 0.7178470000, 3.2901900000", \
                        "0.0727063000, 0.0759216000, 0.0892905000, 0.1344050000, 0.2551720000, 0.7242970000, 3.2876600000", \
                        "0.1564940000, 0.1612600000, 0.1814940000, 0.2518180000, 0.4418120000, 0.9153150000, 3.2855800000", \
                        "0.3729500000, 0.3781090000, 0.4050940000, 0.5073970000, 0.8041510000, 1.5384400000, 3.5901300000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0023118200, 0.0106890000, 0.0494222000, 0.2285110000, 1.0565500000, 4.8851100000");
                    values("0.0094884700, 0.0106382000, 0.0160455000, 0.0413671000, 0.1564600000, 0.6855600000, 3.1351500000", \
                        "0.0121733000, 0.0129259000, 0.0171177000, 0.0414299000, 0.1564620000, 0.6854560000, 3.1316300000", \
                        "0.0242273000, 0.0254561000, 0.0304566000, 0.0478124000, 0.1566950000, 0.6853880000, 3.1379300000", \
                        "0.0458002000, 0.0480243000, 0.0569924000, 0.0837425000, 0.1698530000, 0.6857040000, 3.1401800000", \
                        "0.0875094000, 0.0911128000, 0.1062660000, 0.1554840000, 0.2698840000, 0.6978380000, 3.1328200000", \
                        "0.1800100000, 0.1853950000, 0.2082790000, 0.2890550000, 0.4961490000, 0.9300320000, 3.1387200000", \
                        "0.4132320000, 0.4195700000, 0.4495020000, 0.5678130000, 0.9150900000, 1.6771000000, 3.5349600000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
