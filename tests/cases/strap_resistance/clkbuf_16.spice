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
Rw0 VGND__label0xt4 VGND__label0xt9 1.55004e+07
Rw1 VGND__label0xt1 VGND__label0xt2 134018
Rw2 VGND__label0xt1 VGND__label0xt3 207715
Rw3 VGND__label0xt2 VGND__label0xt3 179494
Rw4 VGND__label0xn9 VGND__label0xt5 410
Rw5 VGND__label0xn9 VGND__label0xt7 410
Rw6 VGND__label0xn9 VGND__label0xt4 7724.19
Rw7 VGND__label0xn9 VGND__label0xt0 523801
Rw8 VGND__label0xn9 VGND__label0xt9 523801
Rw9 VGND__label0xn2 VGND__label0xt8 410
Rw10 VGND__label0xn2 VGND__label0xt6 410
Rw11 VGND__label0xn2 VGND__label0xt3 35328
Rw12 VGND__label0xn2 VGND__label0xt2 43885.5
Rw13 VGND__label0xn2 VGND__label0xt1 45273.3
Rw14 VGND__label0xt5 VGND__label0xt7 88.6499
Rw15 VGND__label0xt0 VGND__label0xt9 88.31
Rw16 VGND__label0xt0 VGND__label0xt4 1.55004e+07
Rw17 VGND__label0xt6 VGND__label0xt8 88.6499
Rw18 VGND__label0xn4 VGND__label0xn9 707.272
Rw19 VGND__label0xn4 VGND__label0xt4 61245.4
Rw20 VGND__label0xn4 VGND__label0xt0 2092.57
Rw21 VGND__label0xn4 VGND__label0xt9 2092.57
Rw22 VGND__label0xn16 VGND__label0xn4 2.25932
Rw23 VGND__label0xn16 VGND__label0xn2 761.085
Rw24 VGND__label0xn16 VGND__label0xt3 377090
Rw25 VGND__label0xn16 VGND__label0xt2 711742
Rw26 VGND__label0xn16 VGND__label0xt1 799784
Rw27 VGND__label0xn15 VGND__label0xn16 8.7799
Rw28 VGND__label0xn15 VGND__label0xn4 22.6462
Rw29 VGND__label0xn15 VGND__label0xn9 8.16423
Rw30 VGND__label0xn15 VGND__label0xt4 241.597
Rw31 VGND__label0xn15 VGND__label0xn2 614.059
Rw32 VGND__label0xn15 VGND__label0xt0 534.089
Rw33 VGND__label0xn15 VGND__label0xt9 534.089
Rw34 VGND__label0xn15 VGND__label0xt3 304244
Rw35 VGND__label0xn15 VGND__label0xt2 574248
Rw36 VGND__label0xn15 VGND__label0xt1 645282
Rw37 VGND VGND__label0xn15 0.180817
Rw38 VGND VGND__label0xn2 8.1347
Rw39 VGND VGND__label1xn14 0.18916
Rw40 VGND VGND__label1xn4 61.6226
Rw41 VGND VGND__label1xn2 8.1253
Rw42 VGND VGND__label0xn16 62.3697
Rw43 VGND VGND__label1xt2 235.331
Rw44 VGND VGND__label1xt1 235.185
Rw45 VGND VGND__label0xt3 235.647
Rw46 VGND VGND__label0xt2 235.431
Rw47 VGND VGND__label0xt1 235.602
Rw48 VPWR__label2xt0 VPWR__label2xt1 224325
Rw49 VPWR__label2xn1 VPWR__label2xt4 117.499
Rw50 VPWR__label2xn1 VPWR__label2xn3 0.224458
Rw51 VPWR__label2xn1 VPWR__label2xt5 223.335
Rw52 VPWR__label2xn1 VPWR__label2xt6 223.335
Rw53 VPWR__label2xn8 VPWR__label2xt2 107.2
Rw54 VPWR__label2xn8 VPWR__label2xn9 9.78315
Rw55 VPWR__label2xn8 VPWR__label2xt0 1873.39
Rw56 VPWR__label2xn8 VPWR__label2xt1 31022.2
Rw57 VPWR__label2xn3 VPWR__label2xt7 223.335
Rw58 VPWR__label2xn3 VPWR__label2xt8 223.335
Rw59 VPWR__label2xn9 VPWR__label2xt9 1469.97
Rw60 VPWR__label2xn9 VPWR__label2xt3 1469.97
Rw61 VPWR__label2xn9 VPWR__label2xt1 118.179
Rw62 VPWR__label2xn9 VPWR__label2xt0 295.181
Rw63 VPWR__label2xt3 VPWR__label2xt9 24.9995
Rw64 VPWR__label2xt7 VPWR__label2xt8 24.9999
Rw65 VPWR__label2xt5 VPWR__label2xt6 24.9999
Rw66 VPWR VPWR__label2xn3 0.188
Rw67 VPWR VPWR__label2xn9 0.243256
Rw68 VPWR VPWR__label2xt9 263.433
Rw69 VPWR VPWR__label2xt3 263.433
Rw70 X__label6xn23 X__label6xt18 11.8374
Rw71 X__label6xn23 X__label6xt19 11.8374
Rw72 X__label6xn22 X__label6xn3 0.467891
Rw73 X__label6xn22 X__label6xt22 429.572
Rw74 X__label6xn22 X__label6xt21 429.572
Rw75 X__label6xn22 X__label6xn23 1526.68
Rw76 X__label6xn22 X__label6xt16 432.974
Rw77 X__label6xn22 X__label6xt10 432.974
Rw78 X__label6xn3 X__label6xt20 429.572
Rw79 X__label6xn3 X__label6xt0 429.572
Rw80 X__label6xn3 X__label6xt13 427.886
Rw81 X__label6xn3 X__label6xt17 427.886
Rw82 X__label6xn3 X__label6xt14 432.237
Rw83 X__label6xn3 X__label6xt15 432.237
Rw84 X__label6xn3 X__label6xt5 253966
Rw85 X__label6xn3 X__label6xt6 253966
Rw86 X__label6xn18 X__label6xn23 233.658
Rw87 X__label6xn18 X__label6xn20 82.1587
Rw88 X__label6xn18 X__label6xt8 429.572
Rw89 X__label6xn18 X__label6xt1 429.572
Rw90 X__label6xn18 X__label6xt3 432.974
Rw91 X__label6xn18 X__label6xt2 432.974
Rw92 X__label6xn17 X__label6xn18 0.467891
Rw93 X__label6xn17 X__label6xt23 429.572
Rw94 X__label6xn17 X__label6xt7 429.572
Rw95 X__label6xn17 X__label6xn3 134.916
Rw96 X__label6xn17 X__label6xt13 427.89
Rw97 X__label6xn17 X__label6xt17 427.89
Rw98 X__label6xn17 X__label6xt5 432.237
Rw99 X__label6xn17 X__label6xt6 432.237
Rw100 X__label6xn17 X__label6xt14 253966
Rw101 X__label6xn17 X__label6xt15 253966
Rw102 X__label6xn20 X__label6xn22 82.158
Rw103 X__label6xn20 X__label6xt9 132.431
Rw104 X__label6xn20 X__label6xt4 132.431
Rw105 X__label6xn20 X__label6xt16 75429.5
Rw106 X__label6xn20 X__label6xt10 75429.5
Rw107 X__label6xn20 X__label6xt3 75430.2
Rw108 X__label6xn20 X__label6xt2 75430.2
Rw109 X X__label6xn23 174.566
Rw110 X X__label6xn18 203.571
Rw111 X X__label6xn22 29.0484
Rw112 X__label6xn12 X__label6xt11 11.8374
Rw113 X__label6xn12 X__label6xt12 11.8374
Rw114 X__label6xn12 X__label6xn3 203.014
Rw115 X__label6xn12 X__label6xt14 186388
Rw116 X__label6xn12 X__label6xt15 186388
Rw117 X__label6xn12 X__label6xn17 203.016
Rw118 X__label6xn12 X__label6xt5 186389
Rw119 X__label6xn12 X__label6xt6 186389
Rw120 X__label6xt21 X__label6xt22 88.2153
Rw121 X__label6xt10 X__label6xt16 88.1958
Rw122 X__label6xt0 X__label6xt20 88.2153
Rw123 X__label6xt5 X__label6xt6 88.1957
Rw124 X__label6xt2 X__label6xt3 88.1958
Rw125 X__label6xt1 X__label6xt8 88.2153
Rw126 X__label6xt23 X__label6xt7 88.2153
Rw127 X__label6xt14 X__label6xt15 88.1957
Rw128 X__label6xt14 X__label6xt5 2.33167e+08
Rw129 X__label6xt14 X__label6xt6 2.33167e+08
Rw130 X__label6xt15 X__label6xt5 2.33167e+08
Rw131 X__label6xt15 X__label6xt6 2.33167e+08
Rw132 X__label6xt4 X__label6xt9 25.9987
Rw133 X__label6xt13 X__label6xt17 25.0614
Rw134 VGND__label1xt1 VGND__label1xt2 207065
Rw135 VGND__label1xt4 VGND__label1xt5 422416
Rw136 VGND__label1xt4 VGND__label1xt8 422416
Rw137 VGND__label1xn2 VGND__label1xt0 410
Rw138 VGND__label1xn2 VGND__label1xt3 410
Rw139 VGND__label1xn2 VGND__label1xn4 985.482
Rw140 VGND__label1xn2 VGND__label1xt2 35259.7
Rw141 VGND__label1xn2 VGND__label1xt1 45176.2
Rw142 VGND__label1xn6 VGND__label1xt6 410
Rw143 VGND__label1xn6 VGND__label1xt7 410
Rw144 VGND__label1xt0 VGND__label1xt3 88.6499
Rw145 VGND__label1xt6 VGND__label1xt7 88.6499
Rw146 VGND__label1xt5 VGND__label1xt8 88.289
Rw147 VGND__label1xn4 VGND__label1xn6 37.2711
Rw148 VGND__label1xn4 VGND__label1xt4 61977.6
Rw149 VGND__label1xn4 VGND__label1xt5 38648.8
Rw150 VGND__label1xn4 VGND__label1xt8 38648.8
Rw151 VGND__label1xn4 VGND__label1xt2 487139
Rw152 VGND__label1xn4 VGND__label1xt1 1.03267e+06
Rw153 VGND__label1xn14 VGND__label1xn6 9.48528
Rw154 VGND__label1xn14 VGND__label1xn4 9.18947
Rw155 VGND__label1xn14 VGND__label1xn2 554.037
Rw156 VGND__label1xn14 VGND__label1xt4 234.511
Rw157 VGND__label1xn14 VGND__label1xt5 431.299
Rw158 VGND__label1xn14 VGND__label1xt8 431.299
Rw159 VGND__label1xn14 VGND__label1xt2 273869
Rw160 VGND__label1xn14 VGND__label1xt1 580566
Rw161 A__label5xt3 A__label5xt4 687.654
Rw162 A__label5xn1 A__label5xt3 448.26
Rw163 A__label5xn1 A__label5xt1 133.353
Rw164 A__label5xn0 A__label5xt2 260.281
Rw165 A__label5xn0 A__label5xt0 133.353
Rw166 A__label5xn0 A__label5xn1 71.5702
Rw167 A A__label5xn1 188.012
Rw168 VPB VPB__label3xt1 80.509
Rw169 VPB VPB__label3xt0 13.6869
Rw170 VNB__label4xt1 VNB__label4xt9 2705.5
Rw171 VNB__label4xt1 VNB__label4xt4 1224.6
Rw172 VNB__label4xt8 VNB__label4xt9 1395.47
Rw173 VNB__label4xt3 VNB__label4xt5 1224.6
Rw174 VNB__label4xt2 VNB__label4xt3 1224.6
Rw175 VNB__label4xt0 VNB__label4xt5 1224.6
Rw176 VNB__label4xt0 VNB__label4xt7 1224.6
Rw177 VNB__label4xt6 VNB__label4xt7 1224.6
Rw178 VNB__label4xt4 VNB__label4xt6 1224.6
Rw179 VNB VNB__label4xt8 1110.68
Rw180 mid__a_122_74t0 mid__a_122_74t1 105.777
Rw181 mid__a_122_74t0 mid__a_122_74t3 10141.4
Rw182 mid__a_122_74t0 mid__a_122_74t2 3597.82
Rw183 mid__a_122_74t1 mid__a_122_74t3 14487.7
Rw184 mid__a_122_74t1 mid__a_122_74t2 5139.73
Rw185 mid__a_122_74n5 mid__a_122_74t15 448.26
Rw186 mid__a_122_74n5 mid__a_122_74t7 133.353
Rw187 mid__a_122_74n5 mid__a_122_74n8 104.214
Rw188 mid__a_122_74n5 mid__a_122_74t14 1005.17
Rw189 mid__a_122_74n5 mid__a_122_74t6 299.027
Rw190 mid__a_122_74n5 mid__a_122_74n9 189.946
Rw191 mid__a_122_74n5 mid__a_122_74t16 1355.67
Rw192 mid__a_122_74n5 mid__a_122_74t8 403.299
Rw193 mid__a_122_74n5 mid__a_122_74t13 1699.5
Rw194 mid__a_122_74n5 mid__a_122_74t5 505.584
Rw195 mid__a_122_74n8 mid__a_122_74n9 137.131
Rw196 mid__a_122_74n8 mid__a_122_74t16 3280.89
Rw197 mid__a_122_74n8 mid__a_122_74t8 976.034
Rw198 mid__a_122_74n8 mid__a_122_74t18 8392.25
Rw199 mid__a_122_74n8 mid__a_122_74t10 2496.61
Rw200 mid__a_122_74n8 mid__a_122_74t13 2323.18
Rw201 mid__a_122_74n8 mid__a_122_74t5 691.124
Rw202 mid__a_122_74n8 mid__a_122_74t14 2973.23
Rw203 mid__a_122_74n8 mid__a_122_74t6 884.506
Rw204 mid__a_122_74n9 mid__a_122_74t17 448.26
Rw205 mid__a_122_74n9 mid__a_122_74t18 1303.54
Rw206 mid__a_122_74n9 mid__a_122_74t10 387.79
Rw207 mid__a_122_74n9 mid__a_122_74t16 1355.67
Rw208 mid__a_122_74n9 mid__a_122_74t8 403.299
Rw209 mid__a_122_74n13 mid__a_122_74t19 448.26
Rw210 mid__a_122_74n13 mid__a_122_74t11 133.353
Rw211 mid__a_122_74n13 mid__a_122_74n36 119.518
Rw212 mid__a_122_74n13 mid__a_122_74t12 269.946
Rw213 mid__a_122_74n13 mid__a_122_74t20 907.41
Rw214 mid__a_122_74n13 mid__a_122_74n9 173.248
Rw215 mid__a_122_74n13 mid__a_122_74t18 1303.54
Rw216 mid__a_122_74n13 mid__a_122_74t10 387.79
Rw217 mid__a_122_74n13 mid__a_122_74n8 487.901
Rw218 mid__a_122_74n36 mid__a_122_74t0 723.565
Rw219 mid__a_122_74n36 mid__a_122_74t1 1033.66
Rw220 mid__a_122_74n36 mid__a_122_74t12 653.303
Rw221 mid__a_122_74n36 mid__a_122_74t20 2196.05
Rw222 mid__a_122_74n36 mid__a_122_74n9 487.901
Rw223 mid__a_122_74n36 mid__a_122_74n8 120.79
Rw224 mid__a_122_74n36 mid__a_122_74t18 8392.25
Rw225 mid__a_122_74n36 mid__a_122_74t10 2496.61
Rw226 mid__a_122_74n36 mid__a_122_74t3 1522.21
Rw227 mid__a_122_74n36 mid__a_122_74t2 540.026
Rw228 mid__a_122_74t12 mid__a_122_74t20 1926.64
Rw229 mid__a_122_74n15 mid__a_122_74t20 448.26
Rw230 mid__a_122_74n15 mid__a_122_74t28 133.353
Rw231 mid__a_122_74n15 mid__a_122_74n33 299.779
Rw232 mid__a_122_74n15 mid__a_122_74n25 159
Rw233 mid__a_122_74n15 mid__a_122_74n23 3255.07
Rw234 mid__a_122_74n15 mid__a_122_74n22 471.482
Rw235 mid__a_122_74n15 mid__a_122_74t19 1267.61
Rw236 mid__a_122_74n15 mid__a_122_74t27 377.102
Rw237 mid__a_122_74n19 mid__a_122_74t15 448.26
Rw238 mid__a_122_74n19 mid__a_122_74t23 133.353
Rw239 mid__a_122_74n19 mid__a_122_74n22 104.214
Rw240 mid__a_122_74n19 mid__a_122_74t14 1005.17
Rw241 mid__a_122_74n19 mid__a_122_74t22 299.027
Rw242 mid__a_122_74n19 mid__a_122_74n23 189.946
Rw243 mid__a_122_74n19 mid__a_122_74t16 1355.67
Rw244 mid__a_122_74n19 mid__a_122_74t24 403.299
Rw245 mid__a_122_74n19 mid__a_122_74t13 1699.5
Rw246 mid__a_122_74n19 mid__a_122_74t21 505.584
Rw247 mid__a_122_74n22 mid__a_122_74n23 149.606
Rw248 mid__a_122_74n22 mid__a_122_74t16 3280.89
Rw249 mid__a_122_74n22 mid__a_122_74t24 976.034
Rw250 mid__a_122_74n22 mid__a_122_74t13 2323.18
Rw251 mid__a_122_74n22 mid__a_122_74t21 691.124
Rw252 mid__a_122_74n22 mid__a_122_74t14 2973.23
Rw253 mid__a_122_74n22 mid__a_122_74t22 884.506
Rw254 mid__a_122_74n22 mid__a_122_74n25 263.589
Rw255 mid__a_122_74n22 mid__a_122_74n33 290.778
Rw256 mid__a_122_74n22 mid__a_122_74t19 10168.3
Rw257 mid__a_122_74n22 mid__a_122_74t27 3024.98
Rw258 mid__a_122_74n23 mid__a_122_74n25 60.7113
Rw259 mid__a_122_74n23 mid__a_122_74t17 448.26
Rw260 mid__a_122_74n23 mid__a_122_74t25 133.353
Rw261 mid__a_122_74n23 mid__a_122_74t16 1355.67
Rw262 mid__a_122_74n23 mid__a_122_74t24 403.299
Rw263 mid__a_122_74n23 mid__a_122_74n33 2007.5
Rw264 mid__a_122_74n23 mid__a_122_74t19 70201.3
Rw265 mid__a_122_74n23 mid__a_122_74t27 20884.2
Rw266 mid__a_122_74n25 mid__a_122_74t18 448.26
Rw267 mid__a_122_74n25 mid__a_122_74t26 133.353
Rw268 mid__a_122_74n25 mid__a_122_74n33 601.892
Rw269 mid__a_122_74n25 mid__a_122_74t19 1273.64
Rw270 mid__a_122_74n25 mid__a_122_74t27 378.894
Rw271 mid__a_122_74n33 mid__a_122_74t4 262.272
Rw272 mid__a_122_74n33 mid__a_122_74t2 273.363
Rw273 mid__a_122_74n33 mid__a_122_74t3 844.184
Rw274 mid__a_122_74n33 mid__a_122_74n36 532.496
Rw275 mid__a_122_74n33 mid__a_122_74t0 3547.65
Rw276 mid__a_122_74n33 mid__a_122_74t1 5068.06
Rw277 mid__a_122_74n33 mid__a_122_74t19 12035.4
Rw278 mid__a_122_74n33 mid__a_122_74t27 3580.4
Rw279 mid__a_122_74t2 mid__a_122_74t3 49.992
Rw280 mid__a_122_74t19 mid__a_122_74t27 2813.72
Rw281 mid__a_122_74t16 mid__a_122_74t24 2878.4
Rw282 mid__a_122_74t16 mid__a_122_74t8 2878.4
Rw283 mid__a_122_74t14 mid__a_122_74t22 2244.09
Rw284 mid__a_122_74t14 mid__a_122_74t6 2244.09
Rw285 mid__a_122_74t14 mid__a_122_74t21 4036.1
Rw286 mid__a_122_74t14 mid__a_122_74t5 4036.1
Rw287 mid__a_122_74t13 mid__a_122_74t21 1457
Rw288 mid__a_122_74t13 mid__a_122_74t5 1457
Rw289 mid__a_122_74t13 mid__a_122_74t14 6783.58
Rw290 mid__a_122_74t13 mid__a_122_74t22 4036.1
Rw291 mid__a_122_74t13 mid__a_122_74t6 4036.1
Rw292 mid__a_122_74t21 mid__a_122_74t22 1200.7
Rw293 mid__a_122_74t10 mid__a_122_74t18 2831.42
Rw294 mid mid__a_122_74n9 133.353
Rw295 mid__a_122_74t5 mid__a_122_74t6 1200.7
Cw0 A__label5xn0 VGND__label0xn16 2.09875e-17
Cw1 A__label5xn0 VNB 7.08625e-17
Cw2 A__label5xn0 VPB__label3xt0 2.89825e-17
Cw3 A__label5xn0 VPWR__label2xn1 2.11e-17
Cw4 A__label5xn0 X__label6xn12 1.37e-18
Cw5 A__label5xn0 mid__a_122_74n15 3.91e-17
Cw6 A__label5xn1 VGND__label0xn4 2.09875e-17
Cw7 A__label5xn1 VNB 7.08625e-17
Cw8 A__label5xn1 VPB__label3xt0 2.89825e-17
Cw9 A__label5xn1 VPWR__label2xn3 2.11e-17
Cw10 A__label5xn1 X__label6xn18 1.37e-18
Cw11 A__label5xn1 mid__a_122_74n25 3.91e-17
Cw12 A__label5xt2 VGND__label1xn14 2.09875e-17
Cw13 A__label5xt2 VNB 7.08625e-17
Cw14 A__label5xt2 VPB__label3xt1 2.89825e-17
Cw15 A__label5xt2 VPWR__label2xn8 2.11e-17
Cw16 A__label5xt2 X__label6xn23 1.37e-18
Cw17 A__label5xt2 mid__a_122_74n5 3.91e-17
Cw18 A__label5xt4 VGND__label1xn6 2.09875e-17
Cw19 A__label5xt4 VNB 7.08625e-17
Cw20 A__label5xt4 VPB__label3xt1 2.89825e-17
Cw21 A__label5xt4 VPWR__label2xt4 2.11e-17
Cw22 A__label5xt4 X__label6xt17 1.37e-18
Cw23 A__label5xt4 mid__a_122_74t18 3.91e-17
Cw24 VGND__label0xn16 VNB 3.9212e-16
Cw25 VGND__label0xn16 VPB__label3xt0 9.06e-18
Cw26 VGND__label0xn16 VPWR__label2xn1 1.737e-17
Cw27 VGND__label0xn16 VPWR__label2xn1 1.8315e-17
Cw28 VGND__label0xn16 X__label6xn12 1.58458e-16
Cw29 VGND__label0xn16 X__label6xn12 1.58523e-16
Cw30 VGND__label0xn16 mid__a_122_74n15 1.78928e-16
Cw31 VGND__label0xn4 VNB 3.9212e-16
Cw32 VGND__label0xn4 VPB__label3xt0 9.06e-18
Cw33 VGND__label0xn4 VPWR__label2xn3 1.737e-17
Cw34 VGND__label0xn4 VPWR__label2xn3 1.8315e-17
Cw35 VGND__label0xn4 X__label6xn18 1.58458e-16
Cw36 VGND__label0xn4 X__label6xn18 1.58523e-16
Cw37 VGND__label0xn4 mid__a_122_74n25 1.78928e-16
Cw38 VGND__label1xn14 VNB 3.9212e-16
Cw39 VGND__label1xn14 VPB__label3xt1 9.06e-18
Cw40 VGND__label1xn14 VPWR__label2xn8 1.737e-17
Cw41 VGND__label1xn14 VPWR__label2xn8 1.8315e-17
Cw42 VGND__label1xn14 X__label6xn23 1.58458e-16
Cw43 VGND__label1xn14 X__label6xn23 1.58523e-16
Cw44 VGND__label1xn14 mid__a_122_74n5 1.78928e-16
Cw45 VGND__label1xn6 VNB 3.9212e-16
Cw46 VGND__label1xn6 VPB__label3xt1 9.06e-18
Cw47 VGND__label1xn6 VPWR__label2xt4 1.737e-17
Cw48 VGND__label1xn6 VPWR__label2xt4 1.8315e-17
Cw49 VGND__label1xn6 X__label6xt17 1.58458e-16
Cw50 VGND__label1xn6 X__label6xt17 1.58523e-16
Cw51 VGND__label1xn6 mid__a_122_74t18 1.78928e-16
Cw52 VNB VPB__label3xt0 1.00182e-15
Cw53 VNB VPB__label3xt1 1.00182e-15
Cw54 VNB VPWR__label2xn1 4.84475e-17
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
Cw66 VPB__label3xt0 VPWR__label2xn1 5.2465e-17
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
Cw78 VPWR__label2xn1 X__label6xn12 4.50933e-16
Cw79 VPWR__label2xn1 mid__a_122_74n15 1.99563e-16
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
