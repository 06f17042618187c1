/* Written by tests/cases/sizing_liberty/make_cases.py: made-up figures for the tests of tools/sizing_liberty.py; do not edit. */
library ("small_tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("widedrive__inv_8") {
        pin ("A") {
            capacitance : 0.0186400500;
            direction : "input";
            fall_capacitance : 0.0185572000;
            rise_capacitance : 0.0187229000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0065600000, 0.0104960000, 0.0167936000, 0.0268697600, 0.0429916160, 0.0687865856, 0.1100585370", \
                        "0.0082000000, 0.0131200000, 0.0209920000, 0.0335872000, 0.0537395200, 0.0859832320, 0.1375731712", \
                        "0.0102500000, 0.0164000000, 0.0262400000, 0.0419840000, 0.0671744000, 0.1074790400, 0.1719664640", \
                        "0.0128125000, 0.0205000000, 0.0328000000, 0.0524800000, 0.0839680000, 0.1343488000, 0.2149580800", \
                        "0.0160156250, 0.0256250000, 0.0410000000, 0.0656000000, 0.1049600000, 0.1679360000, 0.2686976000", \
                        "0.0200195312, 0.0320312500, 0.0512500000, 0.0820000000, 0.1312000000, 0.2099200000, 0.3358720000", \
                        "0.0250244141, 0.0400390625, 0.0640625000, 0.1025000000, 0.1640000000, 0.2624000000, 0.4198400000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("-0.0017278500, -0.0027645600, -0.0044232960, -0.0070772736, -0.0113236378, -0.0181178204, -0.0289885127", \
                        "-0.0021598125, -0.0034557000, -0.0055291200, -0.0088465920, -0.0141545472, -0.0226472755, -0.0362356408", \
                        "-0.0026997656, -0.0043196250, -0.0069114000, -0.0110582400, -0.0176931840, -0.0283090944, -0.0452945510", \
                        "-0.0033747070, -0.0053995312, -0.0086392500, -0.0138228000, -0.0221164800, -0.0353863680, -0.0566181888", \
                        "-0.0042183838, -0.0067494141, -0.0107990625, -0.0172785000, -0.0276456000, -0.0442329600, -0.0707727360", \
                        "-0.0052729797, -0.0084367676, -0.0134988281, -0.0215981250, -0.0345570000, -0.0552912000, -0.0884659200", \
                        "-0.0065912247, -0.0105459595, -0.0168735352, -0.0269976562, -0.0431962500, -0.0691140000, -0.1105824000");
                }
            }
            timing () {
                related_pin : "A";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0092491875, 0.0147987000, 0.0236779200, 0.0378846720, 0.0606154752, 0.0969847603, 0.1551756165", \
                        "0.0115614844, 0.0184983750, 0.0295974000, 0.0473558400, 0.0757693440, 0.1212309504, 0.1939695206", \
                        "0.0144518555, 0.0231229688, 0.0369967500, 0.0591948000, 0.0947116800, 0.1515386880, 0.2424619008", \
                        "0.0180648193, 0.0289037109, 0.0462459375, 0.0739935000, 0.1183896000, 0.1894233600, 0.3030773760", \
                        "0.0225810242, 0.0361296387, 0.0578074219, 0.0924918750, 0.1479870000, 0.2367792000, 0.3788467200", \
                        "0.0282262802, 0.0451620483, 0.0722592773, 0.1156148438, 0.1849837500, 0.2959740000, 0.4735584000", \
                        "0.0352828503, 0.0564525604, 0.0903240967, 0.1445185547, 0.2312296875, 0.3699675000, 0.5919480000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0055392000, 0.0088627200, 0.0141803520, 0.0226885632, 0.0363017011, 0.0580827218, 0.0929323549", \
                        "0.0069240000, 0.0110784000, 0.0177254400, 0.0283607040, 0.0453771264, 0.0726034022, 0.1161654436", \
                        "0.0086550000, 0.0138480000, 0.0221568000, 0.0354508800, 0.0567214080, 0.0907542528, 0.1452068045", \
                        "0.0108187500, 0.0173100000, 0.0276960000, 0.0443136000, 0.0709017600, 0.1134428160, 0.1815085056", \
                        "0.0135234375, 0.0216375000, 0.0346200000, 0.0553920000, 0.0886272000, 0.1418035200, 0.2268856320", \
                        "0.0169042969, 0.0270468750, 0.0432750000, 0.0692400000, 0.1107840000, 0.1772544000, 0.2836070400", \
                        "0.0211303711, 0.0338085937, 0.0540937500, 0.0865500000, 0.1384800000, 0.2215680000, 0.3545088000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0069460500, 0.0111136800, 0.0177818880, 0.0284510208, 0.0455216333, 0.0728346132, 0.1165353812", \
                        "0.0086825625, 0.0138921000, 0.0222273600, 0.0355637760, 0.0569020416, 0.0910432666, 0.1456692265", \
                        "0.0108532031, 0.0173651250, 0.0277842000, 0.0444547200, 0.0711275520, 0.1138040832, 0.1820865331", \
                        "0.0135665039, 0.0217064062, 0.0347302500, 0.0555684000, 0.0889094400, 0.1422551040, 0.2276081664", \
                        "0.0169581299, 0.0271330078, 0.0434128125, 0.0694605000, 0.1111368000, 0.1778188800, 0.2845102080", \
                        "0.0211976624, 0.0339162598, 0.0542660156, 0.0868256250, 0.1389210000, 0.2222736000, 0.3556377600", \
                        "0.0264970779, 0.0423953247, 0.0678325195, 0.1085320312, 0.1736512500, 0.2778420000, 0.4445472000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0017851100, 0.0063732300, 0.0227538000, 0.0812360000, 0.2900300000, 1.0354700000");
                    values("0.0048733750, 0.0077974000, 0.0124758400, 0.0199613440, 0.0319381504, 0.0511010406, 0.0817616650", \
                        "0.0060917187, 0.0097467500, 0.0155948000, 0.0249516800, 0.0399226880, 0.0638763008, 0.1022020813", \
                        "0.0076146484, 0.0121834375, 0.0194935000, 0.0311896000, 0.0499033600, 0.0798453760, 0.1277526016", \
                        "0.0095183105, 0.0152292969, 0.0243668750, 0.0389870000, 0.0623792000, 0.0998067200, 0.1596907520", \
                        "0.0118978882, 0.0190366211, 0.0304585937, 0.0487337500, 0.0779740000, 0.1247584000, 0.1996134400", \
                        "0.0148723602, 0.0237957764, 0.0380732422, 0.0609171875, 0.0974675000, 0.1559480000, 0.2495168000", \
                        "0.0185904503, 0.0297447205, 0.0475915527, 0.0761464844, 0.1218343750, 0.1949350000, 0.3118960000");
                }
                timing_type : "combinational";
            }
        }
    }
    cell ("widedrive__buf_8") {
        pin ("A") {
            capacitance : 0.0065390000;
            direction : "input";
            fall_capacitance : 0.0062792000;
            rise_capacitance : 0.0067988000;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0019054800, 0.0072616700, 0.0276739000, 0.1054640000, 0.4019170000, 1.5316900000");
                    values("0.0084409500, 0.0135055200, 0.0216088320, 0.0345741312, 0.0553186099, 0.0885097759, 0.1416156414", \
                        "0.0105511875, 0.0168819000, 0.0270110400, 0.0432176640, 0.0691482624, 0.1106372198, 0.1770195517", \
                        "0.0131889844, 0.0211023750, 0.0337638000, 0.0540220800, 0.0864353280, 0.1382965248, 0.2212744397", \
                        "0.0164862305, 0.0263779687, 0.0422047500, 0.0675276000, 0.1080441600, 0.1728706560, 0.2765930496", \
                        "0.0206077881, 0.0329724609, 0.0527559375, 0.0844095000, 0.1350552000, 0.2160883200, 0.3457413120", \
                        "0.0257597351, 0.0412155762, 0.0659449219, 0.1055118750, 0.1688190000, 0.2701104000, 0.4321766400", \
                        "0.0321996689, 0.0515194702, 0.0824311523, 0.1318898437, 0.2110237500, 0.3376380000, 0.5402208000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0019054800, 0.0072616700, 0.0276739000, 0.1054640000, 0.4019170000, 1.5316900000");
                    values("0.0001000000, 0.0001600000, 0.0002560000, 0.0004096000, 0.0006553600, 0.0010485760, 0.0016777216", \
                        "0.0001250000, 0.0002000000, 0.0003200000, 0.0005120000, 0.0008192000, 0.0013107200, 0.0020971520", \
                        "0.0001562500, 0.0002500000, 0.0004000000, 0.0006400000, 0.0010240000, 0.0016384000, 0.0026214400", \
                        "0.0001953125, 0.0003125000, 0.0005000000, 0.0008000000, 0.0012800000, 0.0020480000, 0.0032768000", \
                        "0.0002441406, 0.0003906250, 0.0006250000, 0.0010000000, 0.0016000000, 0.0025600000, 0.0040960000", \
                        "0.0003051758, 0.0004882812, 0.0007812500, 0.0012500000, 0.0020000000, 0.0032000000, 0.0051200000", \
                        "0.0003814697, 0.0006103516, 0.0009765625, 0.0015625000, 0.0025000000, 0.0040000000, 0.0064000000");
                }
            }
            timing () {
                related_pin : "A";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0019054800, 0.0072616700, 0.0276739000, 0.1054640000, 0.4019170000, 1.5316900000");
                    values("0.0175506250, 0.0280810000, 0.0449296000, 0.0718873600, 0.1150197760, 0.1840316416, 0.2944506266", \
                        "0.0219382812, 0.0351012500, 0.0561620000, 0.0898592000, 0.1437747200, 0.2300395520, 0.3680632832", \
                        "0.0274228516, 0.0438765625, 0.0702025000, 0.1123240000, 0.1797184000, 0.2875494400, 0.4600791040", \
                        "0.0342785645, 0.0548457031, 0.0877531250, 0.1404050000, 0.2246480000, 0.3594368000, 0.5750988800", \
                        "0.0428482056, 0.0685571289, 0.1096914062, 0.1755062500, 0.2808100000, 0.4492960000, 0.7188736000", \
                        "0.0535602570, 0.0856964111, 0.1371142578, 0.2193828125, 0.3510125000, 0.5616200000, 0.8985920000", \
                        "0.0669503212, 0.1071205139, 0.1713928223, 0.2742285156, 0.4387656250, 0.7020250000, 1.1232400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0019054800, 0.0072616700, 0.0276739000, 0.1054640000, 0.4019170000, 1.5316900000");
                    values("0.0246917500, 0.0395068000, 0.0632108800, 0.1011374080, 0.1618198528, 0.2589117645, 0.4142588232", \
                        "0.0308646875, 0.0493835000, 0.0790136000, 0.1264217600, 0.2022748160, 0.3236397056, 0.5178235290", \
                        "0.0385808594, 0.0617293750, 0.0987670000, 0.1580272000, 0.2528435200, 0.4045496320, 0.6472794112", \
                        "0.0482260742, 0.0771617187, 0.1234587500, 0.1975340000, 0.3160544000, 0.5056870400, 0.8090992640", \
                        "0.0602825928, 0.0964521484, 0.1543234375, 0.2469175000, 0.3950680000, 0.6321088000, 1.0113740800", \
                        "0.0753532410, 0.1205651855, 0.1929042969, 0.3086468750, 0.4938350000, 0.7901360000, 1.2642176000", \
                        "0.0941915512, 0.1507064819, 0.2411303711, 0.3858085937, 0.6172937500, 0.9876700000, 1.5802720000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0019054800, 0.0072616700, 0.0276739000, 0.1054640000, 0.4019170000, 1.5316900000");
                    values("0.0064922250, 0.0103875600, 0.0166200960, 0.0265921536, 0.0425474458, 0.0680759132, 0.1089214611", \
                        "0.0081152813, 0.0129844500, 0.0207751200, 0.0332401920, 0.0531843072, 0.0850948915, 0.1361518264", \
                        "0.0101441016, 0.0162305625, 0.0259689000, 0.0415502400, 0.0664803840, 0.1063686144, 0.1701897830", \
                        "0.0126801270, 0.0202882031, 0.0324611250, 0.0519378000, 0.0831004800, 0.1329607680, 0.2127372288", \
                        "0.0158501587, 0.0253602539, 0.0405764063, 0.0649222500, 0.1038756000, 0.1662009600, 0.2659215360", \
                        "0.0198126984, 0.0317003174, 0.0507205078, 0.0811528125, 0.1298445000, 0.2077512000, 0.3324019200", \
                        "0.0247658730, 0.0396253967, 0.0634006348, 0.1014410156, 0.1623056250, 0.2596890000, 0.4155024000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0019054800, 0.0072616700, 0.0276739000, 0.1054640000, 0.4019170000, 1.5316900000");
                    values("0.0090782625, 0.0145252200, 0.0232403520, 0.0371845632, 0.0594953011, 0.0951924818, 0.1523079709", \
                        "0.0113478281, 0.0181565250, 0.0290504400, 0.0464807040, 0.0743691264, 0.1189906022, 0.1903849636", \
                        "0.0141847852, 0.0226956562, 0.0363130500, 0.0581008800, 0.0929614080, 0.1487382528, 0.2379812045", \
                        "0.0177309814, 0.0283695703, 0.0453913125, 0.0726261000, 0.1162017600, 0.1859228160, 0.2974765056", \
                        "0.0221637268, 0.0354619629, 0.0567391406, 0.0907826250, 0.1452522000, 0.2324035200, 0.3718456320", \
                        "0.0277046585, 0.0443274536, 0.0709239258, 0.1134782812, 0.1815652500, 0.2905044000, 0.4648070400", \
                        "0.0346308231, 0.0554093170, 0.0886549072, 0.1418478516, 0.2269565625, 0.3631305000, 0.5810088000");
                }
                timing_type : "combinational";
            }
        }
    }
}
