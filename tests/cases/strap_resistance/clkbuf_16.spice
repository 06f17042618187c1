* widedrive__clkbuf_16 from `widedrive build` (first sizing, 16 output fingers of wn 0.42 and wp 1.165), extracted by `signoff extract signoff/widedrive.toml widedrive__clkbuf_16`
* widedrive__clkbuf_16, extracted by Magic
.subckt widedrive__clkbuf_16 A VGND VNB VPB VPWR X
X0 VGND__label0xt2 A__label5xt0 mid__a_122_74t1 VNB__label4xt9 sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.0714 ps=0.76 w=0.42 l=0.15
X1 X__label6xt15 mid__a_122_74t6 VGND__label0xt5 VNB__label4xt3 sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X2 X__label6xt2 mid__a_122_74t28 VGND__label1xt2 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X3 VPWR__label2xt3 mid__a_122_74t19 X__label6xt9 VPB__label3xt0 sky130_fd_pr__pfet_01v8 ad=0.3262 pd=2.61 as=0.3262 ps=2.61 w=2.33 l=0.15
X4 VPWR__label2xt6 mid__a_122_74t15 X__label6xt13 VPB__label3xt0 sky130_fd_pr__pfet_01v8 ad=0.3262 pd=2.61 as=0.3262 ps=2.61 w=2.33 l=0.15
X5 X__label6xt0 mid__a_122_74t8 VGND__label0xt0 VNB__label4xt0 sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X6 VPWR__label2xt0 A__label5xt2 mid__a_122_74t3 VPB__label3xt1 sky130_fd_pr__pfet_01v8 ad=0.30872 pd=2.86 as=0.3524 ps=2.67 w=1.165 l=0.15
X7 X__label6xt12 mid__a_122_74t14 VPWR__label2xt5 VPB__label3xt0 sky130_fd_pr__pfet_01v8 ad=0.3262 pd=2.61 as=0.3262 ps=2.61 w=2.33 l=0.15
X8 X__label6xt7 mid__a_122_74t24 VGND__label1xt6 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X9 mid__a_122_74t2 A__label5xt3 VPWR__label2xt1 VPB__label3xt0 sky130_fd_pr__pfet_01v8 ad=0.3524 pd=2.67 as=0.61745 ps=5.19 w=2.33 l=0.15
X10 X__label6xt21 mid__a_122_74t10 VGND__label0xt8 VNB__label4xt6 sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X11 X__label6xt19 mid__a_122_74t18 VPWR__label2xt9 VPB__label3xt0 sky130_fd_pr__pfet_01v8 ad=0.3262 pd=2.61 as=0.3262 ps=2.61 w=2.33 l=0.15
X12 X__label6xt10 mid__a_122_74t12 VGND__label0xt3 VNB__label4xt1 sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X13 VPWR__label2xt4 mid__a_122_74t13 X__label6xt11 VPB__label3xt0 sky130_fd_pr__pfet_01v8 ad=0.61745 pd=5.19 as=0.3262 ps=2.61 w=2.33 l=0.15
X14 VGND__label1xt3 mid__a_122_74t27 X__label6xt3 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X15 VGND__label0xt9 mid X__label6xt22 VNB__label4xt7 sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X16 VGND__label1xt8 mid__a_122_74t23 X__label6xt23 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X17 X__label6xt6 mid__a_122_74t22 VGND__label1xt5 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X18 mid__a_122_74t4 A__label5xt4 VGND__label1xt1 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X19 mid__a_122_74t0 A__label5xt1 VGND__label0xt1 VNB__label4xt8 sky130_fd_pr__nfet_01v8_lvt ad=0.0714 pd=0.76 as=0.1113 ps=1.37 w=0.42 l=0.15
X20 VGND__label0xt6 mid__a_122_74t11 X__label6xt16 VNB__label4xt4 sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X21 VPWR__label2xt8 mid__a_122_74t17 X__label6xt18 VPB__label3xt0 sky130_fd_pr__pfet_01v8 ad=0.3262 pd=2.61 as=0.3262 ps=2.61 w=2.33 l=0.15
X22 X__label6xt1 mid__a_122_74t26 VGND__label1xt0 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X23 VGND__label1xt4 mid__a_122_74t21 X__label6xt5 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X24 VGND__label0xt4 mid__a_122_74t5 X__label6xt14 VNB__label4xt2 sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X25 X__label6xt4 mid__a_122_74t20 VPWR__label2xt2 VPB__label3xt0 sky130_fd_pr__pfet_01v8 ad=0.3262 pd=2.61 as=0.61745 ps=5.19 w=2.33 l=0.15
X26 VGND__label0xt7 mid__a_122_74t7 X__label6xt20 VNB__label4xt5 sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X27 X__label6xt17 mid__a_122_74t16 VPWR__label2xt7 VPB__label3xt0 sky130_fd_pr__pfet_01v8 ad=0.3262 pd=2.61 as=0.3262 ps=2.61 w=2.33 l=0.15
X28 VGND__label1xt7 mid__a_122_74t25 X__label6xt8 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
Rw0 VGND__label0xt4 VGND__label0xt5 6.13553e+06
Rw1 VGND__label0xt4 VGND__label0xt7 6.13553e+06
Rw2 VGND__label0xt1 VGND__label0xt2 5.3848e+06
Rw3 VGND__label0xt1 VGND__label0xt3 3.85418e+07
Rw4 VGND__label0xt1 VGND__label0xt8 8.14792e+08
Rw5 VGND__label0xt1 VGND__label0xt6 8.14792e+08
Rw6 VGND__label0xt3 VGND__label0xt8 1.40984e+06
Rw7 VGND__label0xt3 VGND__label0xt6 1.40984e+06
Rw8 VGND__label0xt2 VGND__label0xt3 872269
Rw9 VGND__label0xt2 VGND__label0xt8 8.85445e+06
Rw10 VGND__label0xt2 VGND__label0xt6 8.85445e+06
Rw11 VGND__label0xt5 VGND__label0xt7 88.2983
Rw12 VGND__label0xt0 VGND__label0xt9 88.3103
Rw13 VGND__label0xt6 VGND__label0xt8 88.2898
Rw14 VGND__label0xn19 VGND__label0xt0 2095.58
Rw15 VGND__label0xn19 VGND__label0xt9 2095.58
Rw16 VGND__label0xn19 VGND__label0xt4 517606
Rw17 VGND__label0xn19 VGND__label0xt5 54792.5
Rw18 VGND__label0xn19 VGND__label0xt7 54792.5
Rw19 VGND__label0xn19 VGND__label0xt8 42888.7
Rw20 VGND__label0xn19 VGND__label0xt6 42888.7
Rw21 VGND__label0xn19 VGND__label0xt3 197241
Rw22 VGND__label0xn19 VGND__label0xn33 174.349
Rw23 VGND__label0xn19 VGND__label0xt2 1.26494e+06
Rw24 VGND__label0xn19 VGND__label0xt1 1.06936e+08
Rw25 VGND VGND__label0xn33 0.240454
Rw26 VGND VGND__label0xt1 262.723
Rw27 VGND VGND__label1xt1 262.7
Rw28 VGND VGND__label1xn31 0.240459
Rw29 VGND VGND__label1xt2 110076
Rw30 VGND VGND__label0xt2 18522.4
Rw31 VGND VGND__label0xt3 132574
Rw32 VGND VGND__label1xn16 1981.4
Rw33 VGND VGND__label1xn19 322652
Rw34 VGND VGND__label1xt0 2.48442e+06
Rw35 VGND VGND__label1xt3 2.48442e+06
Rw36 VGND VGND__label0xn16 2152.88
Rw37 VGND VGND__label0xn19 367835
Rw38 VGND VGND__label0xt8 2.80269e+06
Rw39 VGND VGND__label0xt6 2.80269e+06
Rw40 VGND__label0xn15 VGND__label0xn16 0.225013
Rw41 VGND__label0xn15 VGND__label0xt4 233.45
Rw42 VGND__label0xn15 VGND__label0xt5 434.935
Rw43 VGND__label0xn15 VGND__label0xt7 434.935
Rw44 VGND__label0xn15 VGND__label0xn19 67.5037
Rw45 VGND__label0xn16 VGND__label0xn19 7.92878
Rw46 VGND__label0xn16 VGND__label0xt0 533.314
Rw47 VGND__label0xn16 VGND__label0xt9 533.314
Rw48 VGND__label0xn16 VGND__label0xt4 299170
Rw49 VGND__label0xn16 VGND__label0xt5 31669.3
Rw50 VGND__label0xn16 VGND__label0xt7 31669.3
Rw51 VGND__label0xn16 VGND__label0xt8 685.951
Rw52 VGND__label0xn16 VGND__label0xt6 685.951
Rw53 VGND__label0xn16 VGND__label0xt3 890.887
Rw54 VGND__label0xn16 VGND__label0xn33 0.612321
Rw55 VGND__label0xn16 VGND__label0xt2 5300.47
Rw56 VGND__label0xn16 VGND__label0xt1 625881
Rw57 VGND__label0xn33 VGND__label0xt2 247.02
Rw58 VGND__label0xn33 VGND__label0xt1 2062.92
Rw59 VGND__label0xn33 VGND__label0xt3 317.138
Rw60 VGND__label0xn33 VGND__label0xt8 1156.5
Rw61 VGND__label0xn33 VGND__label0xt6 1156.5
Rw62 VPWR__label2xt4 VPWR__label2xt5 58976
Rw63 VPWR__label2xt4 VPWR__label2xt6 58976
Rw64 VPWR__label2xn12 VPWR__label2xt1 117.269
Rw65 VPWR__label2xn12 VPWR__label2xt0 497.936
Rw66 VPWR__label2xn12 VPWR__label2xn8 24.6757
Rw67 VPWR__label2xn12 VPWR__label2xn6 0.616377
Rw68 VPWR__label2xn8 VPWR__label2xt2 107.2
Rw69 VPWR__label2xn8 VPWR__label2xt0 1802.03
Rw70 VPWR__label2xn6 VPWR__label2xt9 223.335
Rw71 VPWR__label2xn6 VPWR__label2xt3 223.335
Rw72 VPWR__label2xn6 VPWR__label2xn8 16.5076
Rw73 VPWR__label2xn6 VPWR__label2xt0 733.743
Rw74 VPWR__label2xn6 VPWR__label2xt4 118.671
Rw75 VPWR__label2xn6 VPWR__label2xt5 225.562
Rw76 VPWR__label2xn6 VPWR__label2xt6 225.562
Rw77 VPWR__label2xn3 VPWR__label2xt7 11.8374
Rw78 VPWR__label2xn3 VPWR__label2xt8 11.8374
Rw79 VPWR__label2xn3 VPWR__label2xn6 106.386
Rw80 VPWR__label2xn3 VPWR__label2xt4 55909.4
Rw81 VPWR__label2xn3 VPWR__label2xt5 106269
Rw82 VPWR__label2xn3 VPWR__label2xt6 106269
Rw83 VPWR__label2xt3 VPWR__label2xt9 24.9999
Rw84 VPWR__label2xt5 VPWR__label2xt6 24.9943
Rw85 VPWR VPWR__label2xn12 0.0174271
Rw86 X__label6xn23 X__label6xt18 11.8374
Rw87 X__label6xn23 X__label6xt19 11.8374
Rw88 X__label6xn22 X__label6xn3 0.467891
Rw89 X__label6xn22 X__label6xt22 429.572
Rw90 X__label6xn22 X__label6xt21 429.572
Rw91 X__label6xn22 X__label6xn23 1526.68
Rw92 X__label6xn22 X__label6xt16 432.974
Rw93 X__label6xn22 X__label6xt10 432.974
Rw94 X__label6xn3 X__label6xt20 429.572
Rw95 X__label6xn3 X__label6xt0 429.572
Rw96 X__label6xn3 X__label6xt13 427.886
Rw97 X__label6xn3 X__label6xt17 427.886
Rw98 X__label6xn3 X__label6xt14 432.237
Rw99 X__label6xn3 X__label6xt15 432.237
Rw100 X__label6xn3 X__label6xt5 253966
Rw101 X__label6xn3 X__label6xt6 253966
Rw102 X__label6xn18 X__label6xn23 233.658
Rw103 X__label6xn18 X__label6xn20 82.1587
Rw104 X__label6xn18 X__label6xt8 429.572
Rw105 X__label6xn18 X__label6xt1 429.572
Rw106 X__label6xn18 X__label6xt3 432.974
Rw107 X__label6xn18 X__label6xt2 432.974
Rw108 X__label6xn17 X__label6xn18 0.467891
Rw109 X__label6xn17 X__label6xt23 429.572
Rw110 X__label6xn17 X__label6xt7 429.572
Rw111 X__label6xn17 X__label6xn3 134.916
Rw112 X__label6xn17 X__label6xt13 427.89
Rw113 X__label6xn17 X__label6xt17 427.89
Rw114 X__label6xn17 X__label6xt5 432.237
Rw115 X__label6xn17 X__label6xt6 432.237
Rw116 X__label6xn17 X__label6xt14 253966
Rw117 X__label6xn17 X__label6xt15 253966
Rw118 X__label6xn20 X__label6xn22 82.158
Rw119 X__label6xn20 X__label6xt9 132.431
Rw120 X__label6xn20 X__label6xt4 132.431
Rw121 X__label6xn20 X__label6xt16 75429.5
Rw122 X__label6xn20 X__label6xt10 75429.5
Rw123 X__label6xn20 X__label6xt3 75430.2
Rw124 X__label6xn20 X__label6xt2 75430.2
Rw125 X X__label6xn23 174.566
Rw126 X X__label6xn18 203.571
Rw127 X X__label6xn22 29.0484
Rw128 X__label6xn12 X__label6xt11 11.8374
Rw129 X__label6xn12 X__label6xt12 11.8374
Rw130 X__label6xn12 X__label6xn3 203.014
Rw131 X__label6xn12 X__label6xt14 186388
Rw132 X__label6xn12 X__label6xt15 186388
Rw133 X__label6xn12 X__label6xn17 203.016
Rw134 X__label6xn12 X__label6xt5 186389
Rw135 X__label6xn12 X__label6xt6 186389
Rw136 X__label6xt21 X__label6xt22 88.2153
Rw137 X__label6xt10 X__label6xt16 88.1958
Rw138 X__label6xt0 X__label6xt20 88.2153
Rw139 X__label6xt5 X__label6xt6 88.1957
Rw140 X__label6xt2 X__label6xt3 88.1958
Rw141 X__label6xt1 X__label6xt8 88.2153
Rw142 X__label6xt23 X__label6xt7 88.2153
Rw143 X__label6xt14 X__label6xt15 88.1957
Rw144 X__label6xt14 X__label6xt5 2.33167e+08
Rw145 X__label6xt14 X__label6xt6 2.33167e+08
Rw146 X__label6xt15 X__label6xt5 2.33167e+08
Rw147 X__label6xt15 X__label6xt6 2.33167e+08
Rw148 X__label6xt4 X__label6xt9 25.9987
Rw149 X__label6xt13 X__label6xt17 25.0614
Rw150 VGND__label1xt4 VGND__label1xt5 6.13553e+06
Rw151 VGND__label1xt4 VGND__label1xt8 6.13553e+06
Rw152 VGND__label1xt1 VGND__label1xt2 3.20012e+07
Rw153 VGND__label1xt1 VGND__label1xt3 7.22267e+08
Rw154 VGND__label1xt2 VGND__label1xt3 1.41103e+06
Rw155 VGND__label1xt0 VGND__label1xt3 88.2898
Rw156 VGND__label1xt0 VGND__label1xt2 1.41103e+06
Rw157 VGND__label1xt0 VGND__label1xt1 7.22267e+08
Rw158 VGND__label1xt6 VGND__label1xt7 88.3103
Rw159 VGND__label1xt5 VGND__label1xt8 88.2983
Rw160 VGND__label1xn19 VGND__label1xt6 2095.58
Rw161 VGND__label1xn19 VGND__label1xt7 2095.58
Rw162 VGND__label1xn19 VGND__label1xt4 517606
Rw163 VGND__label1xn19 VGND__label1xt5 54792.5
Rw164 VGND__label1xn19 VGND__label1xt8 54792.5
Rw165 VGND__label1xn19 VGND__label1xt0 42892.8
Rw166 VGND__label1xn19 VGND__label1xt3 42892.8
Rw167 VGND__label1xn19 VGND__label1xn31 174.2
Rw168 VGND__label1xn19 VGND__label1xt2 197350
Rw169 VGND__label1xn19 VGND__label1xt1 9.38008e+07
Rw170 VGND__label1xn16 VGND__label1xn19 7.92906
Rw171 VGND__label1xn16 VGND__label1xt6 533.314
Rw172 VGND__label1xn16 VGND__label1xt7 533.314
Rw173 VGND__label1xn16 VGND__label1xt4 299170
Rw174 VGND__label1xn16 VGND__label1xt5 31669.3
Rw175 VGND__label1xn16 VGND__label1xt8 31669.3
Rw176 VGND__label1xn16 VGND__label1xt0 686.27
Rw177 VGND__label1xn16 VGND__label1xt3 686.27
Rw178 VGND__label1xn16 VGND__label1xn31 0.611774
Rw179 VGND__label1xn16 VGND__label1xt2 892.359
Rw180 VGND__label1xn16 VGND__label1xt1 576028
Rw181 VGND__label1xn15 VGND__label1xn16 0.225013
Rw182 VGND__label1xn15 VGND__label1xt4 233.45
Rw183 VGND__label1xn15 VGND__label1xt5 434.935
Rw184 VGND__label1xn15 VGND__label1xt8 434.935
Rw185 VGND__label1xn15 VGND__label1xn19 67.5037
Rw186 VGND__label1xn31 VGND__label1xt1 2064.22
Rw187 VGND__label1xn31 VGND__label1xt2 316.993
Rw188 VGND__label1xn31 VGND__label1xt0 1155.49
Rw189 VGND__label1xn31 VGND__label1xt3 1155.49
Rw190 A__label5xt3 A__label5xt4 687.654
Rw191 A__label5xn1 A__label5xt3 448.26
Rw192 A__label5xn1 A__label5xt1 133.353
Rw193 A__label5xn0 A__label5xt2 260.281
Rw194 A__label5xn0 A__label5xt0 133.353
Rw195 A__label5xn0 A__label5xn1 71.5702
Rw196 A A__label5xn1 188.012
Rw197 VPB VPB__label3xt1 80.509
Rw198 VPB VPB__label3xt0 13.6869
Rw199 VNB__label4xt1 VNB__label4xt9 2705.5
Rw200 VNB__label4xt1 VNB__label4xt4 1224.6
Rw201 VNB__label4xt8 VNB__label4xt9 1395.47
Rw202 VNB__label4xt3 VNB__label4xt5 1224.6
Rw203 VNB__label4xt2 VNB__label4xt3 1224.6
Rw204 VNB__label4xt0 VNB__label4xt5 1224.6
Rw205 VNB__label4xt0 VNB__label4xt7 1224.6
Rw206 VNB__label4xt6 VNB__label4xt7 1224.6
Rw207 VNB__label4xt4 VNB__label4xt6 1224.6
Rw208 VNB VNB__label4xt8 1110.68
Rw209 mid__a_122_74t0 mid__a_122_74t1 105.777
Rw210 mid__a_122_74t0 mid__a_122_74t3 10141.4
Rw211 mid__a_122_74t0 mid__a_122_74t2 3597.82
Rw212 mid__a_122_74t1 mid__a_122_74t3 14487.7
Rw213 mid__a_122_74t1 mid__a_122_74t2 5139.73
Rw214 mid__a_122_74n5 mid__a_122_74t15 448.26
Rw215 mid__a_122_74n5 mid__a_122_74t7 133.353
Rw216 mid__a_122_74n5 mid__a_122_74n8 104.214
Rw217 mid__a_122_74n5 mid__a_122_74t14 1005.17
Rw218 mid__a_122_74n5 mid__a_122_74t6 299.027
Rw219 mid__a_122_74n5 mid__a_122_74n9 189.946
Rw220 mid__a_122_74n5 mid__a_122_74t16 1355.67
Rw221 mid__a_122_74n5 mid__a_122_74t8 403.299
Rw222 mid__a_122_74n5 mid__a_122_74t13 1699.5
Rw223 mid__a_122_74n5 mid__a_122_74t5 505.584
Rw224 mid__a_122_74n8 mid__a_122_74n9 137.131
Rw225 mid__a_122_74n8 mid__a_122_74t16 3280.89
Rw226 mid__a_122_74n8 mid__a_122_74t8 976.034
Rw227 mid__a_122_74n8 mid__a_122_74t18 8392.25
Rw228 mid__a_122_74n8 mid__a_122_74t10 2496.61
Rw229 mid__a_122_74n8 mid__a_122_74t13 2323.18
Rw230 mid__a_122_74n8 mid__a_122_74t5 691.124
Rw231 mid__a_122_74n8 mid__a_122_74t14 2973.23
Rw232 mid__a_122_74n8 mid__a_122_74t6 884.506
Rw233 mid__a_122_74n9 mid__a_122_74t17 448.26
Rw234 mid__a_122_74n9 mid__a_122_74t18 1303.54
Rw235 mid__a_122_74n9 mid__a_122_74t10 387.79
Rw236 mid__a_122_74n9 mid__a_122_74t16 1355.67
Rw237 mid__a_122_74n9 mid__a_122_74t8 403.299
Rw238 mid__a_122_74n13 mid__a_122_74t19 448.26
Rw239 mid__a_122_74n13 mid__a_122_74t11 133.353
Rw240 mid__a_122_74n13 mid__a_122_74n36 119.518
Rw241 mid__a_122_74n13 mid__a_122_74t12 269.946
Rw242 mid__a_122_74n13 mid__a_122_74t20 907.41
Rw243 mid__a_122_74n13 mid__a_122_74n9 173.248
Rw244 mid__a_122_74n13 mid__a_122_74t18 1303.54
Rw245 mid__a_122_74n13 mid__a_122_74t10 387.79
Rw246 mid__a_122_74n13 mid__a_122_74n8 487.901
Rw247 mid__a_122_74n36 mid__a_122_74t0 723.565
Rw248 mid__a_122_74n36 mid__a_122_74t1 1033.66
Rw249 mid__a_122_74n36 mid__a_122_74t12 653.303
Rw250 mid__a_122_74n36 mid__a_122_74t20 2196.05
Rw251 mid__a_122_74n36 mid__a_122_74n9 487.901
Rw252 mid__a_122_74n36 mid__a_122_74n8 120.79
Rw253 mid__a_122_74n36 mid__a_122_74t18 8392.25
Rw254 mid__a_122_74n36 mid__a_122_74t10 2496.61
Rw255 mid__a_122_74n36 mid__a_122_74t3 1522.21
Rw256 mid__a_122_74n36 mid__a_122_74t2 540.026
Rw257 mid__a_122_74t12 mid__a_122_74t20 1926.64
Rw258 mid__a_122_74n15 mid__a_122_74t20 448.26
Rw259 mid__a_122_74n15 mid__a_122_74t28 133.353
Rw260 mid__a_122_74n15 mid__a_122_74n33 299.779
Rw261 mid__a_122_74n15 mid__a_122_74n25 159
Rw262 mid__a_122_74n15 mid__a_122_74n23 3255.07
Rw263 mid__a_122_74n15 mid__a_122_74n22 471.482
Rw264 mid__a_122_74n15 mid__a_122_74t19 1267.61
Rw265 mid__a_122_74n15 mid__a_122_74t27 377.102
Rw266 mid__a_122_74n19 mid__a_122_74t15 448.26
Rw267 mid__a_122_74n19 mid__a_122_74t23 133.353
Rw268 mid__a_122_74n19 mid__a_122_74n22 104.214
Rw269 mid__a_122_74n19 mid__a_122_74t14 1005.17
Rw270 mid__a_122_74n19 mid__a_122_74t22 299.027
Rw271 mid__a_122_74n19 mid__a_122_74n23 189.946
Rw272 mid__a_122_74n19 mid__a_122_74t16 1355.67
Rw273 mid__a_122_74n19 mid__a_122_74t24 403.299
Rw274 mid__a_122_74n19 mid__a_122_74t13 1699.5
Rw275 mid__a_122_74n19 mid__a_122_74t21 505.584
Rw276 mid__a_122_74n22 mid__a_122_74n23 149.606
Rw277 mid__a_122_74n22 mid__a_122_74t16 3280.89
Rw278 mid__a_122_74n22 mid__a_122_74t24 976.034
Rw279 mid__a_122_74n22 mid__a_122_74t13 2323.18
Rw280 mid__a_122_74n22 mid__a_122_74t21 691.124
Rw281 mid__a_122_74n22 mid__a_122_74t14 2973.23
Rw282 mid__a_122_74n22 mid__a_122_74t22 884.506
Rw283 mid__a_122_74n22 mid__a_122_74n25 263.589
Rw284 mid__a_122_74n22 mid__a_122_74n33 290.778
Rw285 mid__a_122_74n22 mid__a_122_74t19 10168.3
Rw286 mid__a_122_74n22 mid__a_122_74t27 3024.98
Rw287 mid__a_122_74n23 mid__a_122_74n25 60.7113
Rw288 mid__a_122_74n23 mid__a_122_74t17 448.26
Rw289 mid__a_122_74n23 mid__a_122_74t25 133.353
Rw290 mid__a_122_74n23 mid__a_122_74t16 1355.67
Rw291 mid__a_122_74n23 mid__a_122_74t24 403.299
Rw292 mid__a_122_74n23 mid__a_122_74n33 2007.5
Rw293 mid__a_122_74n23 mid__a_122_74t19 70201.3
Rw294 mid__a_122_74n23 mid__a_122_74t27 20884.2
Rw295 mid__a_122_74n25 mid__a_122_74t18 448.26
Rw296 mid__a_122_74n25 mid__a_122_74t26 133.353
Rw297 mid__a_122_74n25 mid__a_122_74n33 601.892
Rw298 mid__a_122_74n25 mid__a_122_74t19 1273.64
Rw299 mid__a_122_74n25 mid__a_122_74t27 378.894
Rw300 mid__a_122_74n33 mid__a_122_74t4 262.272
Rw301 mid__a_122_74n33 mid__a_122_74t2 273.363
Rw302 mid__a_122_74n33 mid__a_122_74t3 844.184
Rw303 mid__a_122_74n33 mid__a_122_74n36 532.496
Rw304 mid__a_122_74n33 mid__a_122_74t0 3547.65
Rw305 mid__a_122_74n33 mid__a_122_74t1 5068.06
Rw306 mid__a_122_74n33 mid__a_122_74t19 12035.4
Rw307 mid__a_122_74n33 mid__a_122_74t27 3580.4
Rw308 mid__a_122_74t2 mid__a_122_74t3 49.992
Rw309 mid__a_122_74t19 mid__a_122_74t27 2813.72
Rw310 mid__a_122_74t16 mid__a_122_74t24 2878.4
Rw311 mid__a_122_74t16 mid__a_122_74t8 2878.4
Rw312 mid__a_122_74t14 mid__a_122_74t22 2244.09
Rw313 mid__a_122_74t14 mid__a_122_74t6 2244.09
Rw314 mid__a_122_74t14 mid__a_122_74t21 4036.1
Rw315 mid__a_122_74t14 mid__a_122_74t5 4036.1
Rw316 mid__a_122_74t13 mid__a_122_74t21 1457
Rw317 mid__a_122_74t13 mid__a_122_74t5 1457
Rw318 mid__a_122_74t13 mid__a_122_74t14 6783.58
Rw319 mid__a_122_74t13 mid__a_122_74t22 4036.1
Rw320 mid__a_122_74t13 mid__a_122_74t6 4036.1
Rw321 mid__a_122_74t21 mid__a_122_74t22 1200.7
Rw322 mid__a_122_74t10 mid__a_122_74t18 2831.42
Rw323 mid mid__a_122_74n9 133.353
Rw324 mid__a_122_74t5 mid__a_122_74t6 1200.7
Cw0 A__label5xn0 VGND__label0xn15 2.09875e-17
Cw1 A__label5xn0 VNB 7.08625e-17
Cw2 A__label5xn0 VPB__label3xt0 2.89825e-17
Cw3 A__label5xn0 VPWR__label2xn12 2.11e-17
Cw4 A__label5xn0 X__label6xn12 1.37e-18
Cw5 A__label5xn0 mid__a_122_74n15 3.91e-17
Cw6 A__label5xn1 VGND__label0xn33 2.09875e-17
Cw7 A__label5xn1 VNB 7.08625e-17
Cw8 A__label5xn1 VPB__label3xt0 2.89825e-17
Cw9 A__label5xn1 VPWR__label2xn3 2.11e-17
Cw10 A__label5xn1 X__label6xn18 1.37e-18
Cw11 A__label5xn1 mid__a_122_74n25 3.91e-17
Cw12 A__label5xt2 VGND__label1xn15 2.09875e-17
Cw13 A__label5xt2 VNB 7.08625e-17
Cw14 A__label5xt2 VPB__label3xt1 2.89825e-17
Cw15 A__label5xt2 VPWR__label2xn8 2.11e-17
Cw16 A__label5xt2 X__label6xn23 1.37e-18
Cw17 A__label5xt2 mid__a_122_74n5 3.91e-17
Cw18 A__label5xt4 VGND__label1xn31 2.09875e-17
Cw19 A__label5xt4 VNB 7.08625e-17
Cw20 A__label5xt4 VPB__label3xt1 2.89825e-17
Cw21 A__label5xt4 VPWR__label2xt4 2.11e-17
Cw22 A__label5xt4 X__label6xt17 1.37e-18
Cw23 A__label5xt4 mid__a_122_74t18 3.91e-17
Cw24 VGND__label0xn15 VNB 3.9212e-16
Cw25 VGND__label0xn15 VPB__label3xt0 9.06e-18
Cw26 VGND__label0xn15 VPWR__label2xn12 1.737e-17
Cw27 VGND__label0xn15 VPWR__label2xn12 1.8315e-17
Cw28 VGND__label0xn15 X__label6xn12 1.58458e-16
Cw29 VGND__label0xn15 X__label6xn12 1.58523e-16
Cw30 VGND__label0xn15 mid__a_122_74n15 1.78928e-16
Cw31 VGND__label0xn33 VNB 3.9212e-16
Cw32 VGND__label0xn33 VPB__label3xt0 9.06e-18
Cw33 VGND__label0xn33 VPWR__label2xn3 1.737e-17
Cw34 VGND__label0xn33 VPWR__label2xn3 1.8315e-17
Cw35 VGND__label0xn33 X__label6xn18 1.58458e-16
Cw36 VGND__label0xn33 X__label6xn18 1.58523e-16
Cw37 VGND__label0xn33 mid__a_122_74n25 1.78928e-16
Cw38 VGND__label1xn15 VNB 3.9212e-16
Cw39 VGND__label1xn15 VPB__label3xt1 9.06e-18
Cw40 VGND__label1xn15 VPWR__label2xn8 1.737e-17
Cw41 VGND__label1xn15 VPWR__label2xn8 1.8315e-17
Cw42 VGND__label1xn15 X__label6xn23 1.58458e-16
Cw43 VGND__label1xn15 X__label6xn23 1.58523e-16
Cw44 VGND__label1xn15 mid__a_122_74n5 1.78928e-16
Cw45 VGND__label1xn31 VNB 3.9212e-16
Cw46 VGND__label1xn31 VPB__label3xt1 9.06e-18
Cw47 VGND__label1xn31 VPWR__label2xt4 1.737e-17
Cw48 VGND__label1xn31 VPWR__label2xt4 1.8315e-17
Cw49 VGND__label1xn31 X__label6xt17 1.58458e-16
Cw50 VGND__label1xn31 X__label6xt17 1.58523e-16
Cw51 VGND__label1xn31 mid__a_122_74t18 1.78928e-16
Cw52 VNB VPB__label3xt0 1.00182e-15
Cw53 VNB VPB__label3xt1 1.00182e-15
Cw54 VNB VPWR__label2xn12 4.84475e-17
Cw55 VNB VPWR__label2xn3 4.84475e-17
Cw56 VNB VPWR__label2xn8 4.84475e-17
Cw57 VNB VPWR__label2xt4 4.84475e-17
Cw58 VNB X__label6xn12 3.342e-17
Cw59 VNB X__label6xn18 3.342e-17
Cw60 VNB X__label6xn23 3.342e-17
Cw61 VNB X__label6xt17 3.342e-17
Cw62 VNB mid__a_122_74n15 2.83685e-16
Cw63 VNB mid__a_122_74n25 2.83685e-16
Cw64 VNB mid__a_122_74n5 2.83685e-16
Cw65 VNB mid__a_122_74t18 2.83685e-16
Cw66 VPB__label3xt0 VPWR__label2xn12 5.2465e-17
Cw67 VPB__label3xt0 VPWR__label2xn3 5.2465e-17
Cw68 VPB__label3xt0 X__label6xn12 2.66125e-17
Cw69 VPB__label3xt0 X__label6xn18 2.66125e-17
Cw70 VPB__label3xt0 mid__a_122_74n15 1.30795e-16
Cw71 VPB__label3xt0 mid__a_122_74n25 1.30795e-16
Cw72 VPB__label3xt1 VPWR__label2xn8 5.2465e-17
Cw73 VPB__label3xt1 VPWR__label2xt4 5.2465e-17
Cw74 VPB__label3xt1 X__label6xn23 2.66125e-17
Cw75 VPB__label3xt1 X__label6xt17 2.66125e-17
Cw76 VPB__label3xt1 mid__a_122_74n5 1.30795e-16
Cw77 VPB__label3xt1 mid__a_122_74t18 1.30795e-16
Cw78 VPWR__label2xn12 X__label6xn12 4.50933e-16
Cw79 VPWR__label2xn12 mid__a_122_74n15 1.99563e-16
Cw80 VPWR__label2xn3 X__label6xn18 4.50933e-16
Cw81 VPWR__label2xn3 mid__a_122_74n25 1.99563e-16
Cw82 VPWR__label2xn8 X__label6xn23 4.50933e-16
Cw83 VPWR__label2xn8 mid__a_122_74n5 1.99563e-16
Cw84 VPWR__label2xt4 X__label6xt17 4.50933e-16
Cw85 VPWR__label2xt4 mid__a_122_74t18 1.99563e-16
Cw86 X__label6xn12 mid__a_122_74n15 2.5717e-16
Cw87 X__label6xn18 mid__a_122_74n25 2.5717e-16
Cw88 X__label6xn23 mid__a_122_74n5 2.5717e-16
Cw89 X__label6xt17 mid__a_122_74t18 2.5717e-16
.ends widedrive__clkbuf_16
