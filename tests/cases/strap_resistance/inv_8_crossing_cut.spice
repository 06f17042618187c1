* deliberate test case: widedrive__inv_8 after the drive repair with its output's li1 crossing under the VPWR rail cut (tests/faults/output_crossing_cut.patch), extracted by `signoff extract`
* widedrive__inv_8, extracted by Magic
.subckt widedrive__inv_8 A VGND VNB VPB VPWR Y
X0 VPWR__label2xt2 A__label5xt6 Y__label6xt9 VPB__label3xt3 sky130_fd_pr__pfet_01v8 ad=0.231 pd=1.93 as=0.231 ps=1.93 w=1.65 l=0.15
X1 VGND__label1xt4 A__label5xt11 Y__label6xt14 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0651 pd=0.745 as=0.0651 ps=0.745 w=0.465 l=0.15
X2 Y__label6xt4 A__label5xt4 VGND__label0xt0 VNB__label4xt0 sky130_fd_pr__nfet_01v8_lvt ad=0.0651 pd=0.745 as=0.12323 ps=1.46 w=0.465 l=0.15
X3 Y__label6xt6 A__label5xt0 VGND__label0xt2 VNB__label4xt4 sky130_fd_pr__nfet_01v8_lvt ad=0.12323 pd=1.46 as=0.0651 ps=0.745 w=0.465 l=0.15
X4 Y__label6xt7 A__label5xt5 VPWR__label2xt1 VPB__label3xt4 sky130_fd_pr__pfet_01v8 ad=0.43725 pd=3.83 as=0.231 ps=1.93 w=1.65 l=0.15
X5 Y__label6xt5 A__label5xt2 VGND__label0xt1 VNB__label4xt2 sky130_fd_pr__nfet_01v8_lvt ad=0.0651 pd=0.745 as=0.0651 ps=0.745 w=0.465 l=0.15
X6 Y__label6xt3 A__label5xt10 VGND__label1xt2 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.12323 pd=1.46 as=0.0651 ps=0.745 w=0.465 l=0.15
X7 VGND__label0xt4 A__label5xt1 Y__label6xt10 VNB__label4xt3 sky130_fd_pr__nfet_01v8_lvt ad=0.0651 pd=0.745 as=0.0651 ps=0.745 w=0.465 l=0.15
X8 VPWR__label2xt3 A__label5xt8 Y__label6xt11 VPB__label3xt1 sky130_fd_pr__pfet_01v8 ad=0.231 pd=1.93 as=0.231 ps=1.93 w=1.65 l=0.15
X9 VGND__label0xt3 A__label5xt3 Y__label6xt8 VNB__label4xt1 sky130_fd_pr__nfet_01v8_lvt ad=0.0651 pd=0.745 as=0.0651 ps=0.745 w=0.465 l=0.15
X10 VGND__label1xt1 A__label5xt13 Y__label6xt2 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0651 pd=0.745 as=0.0651 ps=0.745 w=0.465 l=0.15
X11 Y__label6xt12 A__label5xt9 VPWR__label2xt4 VPB__label3xt0 sky130_fd_pr__pfet_01v8 ad=0.231 pd=1.93 as=0.43725 ps=3.83 w=1.65 l=0.15
X12 Y__label6xt1 A__label5xt14 VGND__label1xt0 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0651 pd=0.745 as=0.12323 ps=1.46 w=0.465 l=0.15
X13 Y__label6xt0 A__label5xt7 VPWR__label2xt0 VPB__label3xt2 sky130_fd_pr__pfet_01v8 ad=0.231 pd=1.93 as=0.231 ps=1.93 w=1.65 l=0.15
X14 Y__label6xt13 A__label5xt12 VGND__label1xt3 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0651 pd=0.745 as=0.0651 ps=0.745 w=0.465 l=0.15
Rw0 VGND__label0xn6 VGND__label0xn7 0.469117
Rw1 VGND__label0xn6 VGND__label0xt2 421.455
Rw2 VGND__label0xn6 VGND__label0xt4 421.455
Rw3 VGND__label0xn3 VGND__label0xn4 38.777
Rw4 VGND__label0xn3 VGND__label0xn7 9.49615
Rw5 VGND__label0xn3 VGND__label0xt1 406.129
Rw6 VGND__label0xn3 VGND__label0xt3 406.129
Rw7 VGND__label0xn4 VGND__label0xn6 40.7133
Rw8 VGND__label0xn4 VGND__label0xn7 9.97772
Rw9 VGND__label0xn4 VGND__label0xt0 25734.2
Rw10 VGND__label0xt2 VGND__label0xt4 79.0343
Rw11 VGND__label0xt1 VGND__label0xt3 79.3149
Rw12 VGND VGND__label1xn12 10.3872
Rw13 VGND VGND__label0xt0 253.584
Rw14 VGND VGND__label1xt0 310.285
Rw15 VGND VGND__label0xn4 71.6717
Rw16 VGND VGND__label0xn7 0.245581
Rw17 VGND VGND__label1xn2 89.8932
Rw18 VGND VGND__label1xn8 0.246311
Rw19 VGND__label0xn7 VGND__label0xt0 2614.87
Rw20 VPWR__label2xn3 VPWR__label2xt4 151.725
Rw21 VPWR__label2xn2 VPWR__label2xn3 0.228365
Rw22 VPWR__label2xn2 VPWR__label2xt1 287.702
Rw23 VPWR__label2xn2 VPWR__label2xt2 287.702
Rw24 VPWR__label2xn1 VPWR__label2xn2 135.268
Rw25 VPWR__label2xn1 VPWR__label2xt0 16.7157
Rw26 VPWR__label2xn1 VPWR__label2xt3 16.7157
Rw27 VPWR__label2xt1 VPWR__label2xt2 35.4936
Rw28 VPWR VPWR__label2xn3 0.016125
Rw29 Y__label6xn9 Y__label6xt11 16.7157
Rw30 Y__label6xn9 Y__label6xt12 16.7157
Rw31 Y__label6xn9 Y__label6xt2 312209
Rw32 Y__label6xn9 Y__label6xt1 312209
Rw33 Y__label6xn7 Y__label6xt14 425.682
Rw34 Y__label6xn7 Y__label6xt13 425.682
Rw35 Y__label6xn7 Y__label6xt7 650.903
Rw36 Y__label6xn7 Y__label6xt3 231.539
Rw37 Y__label6xn7 Y__label6xn9 343.167
Rw38 Y__label6xn7 Y__label6xt2 427.2
Rw39 Y__label6xn7 Y__label6xt1 427.2
Rw40 Y__label6xn0 Y__label6xn7 341.947
Rw41 Y__label6xn0 Y__label6xt9 16.7157
Rw42 Y__label6xn0 Y__label6xt0 16.7157
Rw43 Y__label6xn10 Y__label6xn9 341.945
Rw44 Y__label6xn10 Y__label6xn3 194.776
Rw45 Y__label6xn10 Y__label6xn11 0.467891
Rw46 Y Y__label6xn0 311.045
Rw47 Y Y__label6xn11 29.8639
Rw48 Y__label6xt3 Y__label6xt7 321222
Rw49 Y__label6xt6 Y__label6xt7 321222
Rw50 Y__label6xn11 Y__label6xt10 425.682
Rw51 Y__label6xn11 Y__label6xt5 425.682
Rw52 Y__label6xn11 Y__label6xt7 650.903
Rw53 Y__label6xn11 Y__label6xt6 231.539
Rw54 Y__label6xn3 Y__label6xt8 36.1295
Rw55 Y__label6xn3 Y__label6xt4 36.1295
Rw56 Y__label6xt10 Y__label6xt5 78.9608
Rw57 Y__label6xt1 Y__label6xt2 78.9447
Rw58 Y__label6xt13 Y__label6xt14 78.9608
Rw59 VGND__label1xn12 VGND__label1xn2 170.596
Rw60 VGND__label1xn12 VGND__label1xt0 1160.09
Rw61 VGND__label1xn12 VGND__label1xn8 81.4557
Rw62 VGND__label1xt2 VGND__label1xt4 79.018
Rw63 VGND__label1xt2 VGND__label1xt3 7.38848e+07
Rw64 VGND__label1xt3 VGND__label1xt4 7.38848e+07
Rw65 VGND__label1xt1 VGND__label1xt3 79.034
Rw66 VGND__label1xt1 VGND__label1xt2 7.38848e+07
Rw67 VGND__label1xt1 VGND__label1xt4 7.38848e+07
Rw68 VGND__label1xn2 VGND__label1xn8 6.38989
Rw69 VGND__label1xn2 VGND__label1xt0 1.27799e+06
Rw70 VGND__label1xn2 VGND__label1xt3 2251.45
Rw71 VGND__label1xn2 VGND__label1xt1 2251.45
Rw72 VGND__label1xn2 VGND__label1xt2 38972.8
Rw73 VGND__label1xn2 VGND__label1xt4 38972.8
Rw74 VGND__label1xn8 VGND__label1xt0 3501.75
Rw75 VGND__label1xn8 VGND__label1xt3 518.546
Rw76 VGND__label1xn8 VGND__label1xt1 518.546
Rw77 VGND__label1xn8 VGND__label1xt2 427.016
Rw78 VGND__label1xn8 VGND__label1xt4 427.016
Rw79 A__label5xn2 A__label5xt8 448.26
Rw80 A__label5xn2 A__label5xt13 125.32
Rw81 A__label5xn2 A__label5xn3 317.999
Rw82 A__label5xn2 A__label5xt9 785.926
Rw83 A__label5xn2 A__label5xt14 219.721
Rw84 A__label5xn4 A__label5xt7 448.26
Rw85 A__label5xn4 A__label5xt2 126.927
Rw86 A__label5xn4 A__label5xn8 60.9101
Rw87 A__label5xn4 A__label5xt8 1879.51
Rw88 A__label5xn4 A__label5xt3 532.192
Rw89 A__label5xn4 A__label5xt5 47291
Rw90 A__label5xn4 A__label5xt0 13390.7
Rw91 A__label5xn10 A__label5xt7 448.26
Rw92 A__label5xn10 A__label5xt12 125.32
Rw93 A__label5xn10 A__label5xn2 56.2279
Rw94 A__label5xn10 A__label5xn3 80.4342
Rw95 A__label5xn10 A__label5xt6 1882.35
Rw96 A__label5xn10 A__label5xt11 526.249
Rw97 A__label5xn10 A__label5xt9 12612.9
Rw98 A__label5xn10 A__label5xt14 3526.19
Rw99 A__label5xn8 A__label5xt6 448.26
Rw100 A__label5xn8 A__label5xt1 126.927
Rw101 A__label5xn8 A__label5xt5 826.886
Rw102 A__label5xn8 A__label5xt0 234.137
Rw103 A__label5xt0 A__label5xt5 1763.99
Rw104 A__label5xt3 A__label5xt8 3798.33
Rw105 A__label5xt4 A__label5xt9 2599.27
Rw106 A__label5xt14 A__label5xt9 1716.75
Rw107 A__label5xt11 A__label5xt6 3755.92
Rw108 A__label5xt10 A__label5xt5 2572.04
Rw109 A__label5xn3 A__label5xt5 576.915
Rw110 A__label5xn3 A__label5xt10 161.288
Rw111 A__label5xn3 A__label5xt6 735.88
Rw112 A__label5xn3 A__label5xt11 205.73
Rw113 A__label5xn3 A__label5xt9 7471.82
Rw114 A__label5xn3 A__label5xt14 2088.9
Rw115 A A__label5xn15 78.2681
Rw116 A A__label5xn4 179.958
Rw117 A A__label5xn8 156.282
Rw118 A A__label5xt5 3663.96
Rw119 A A__label5xt0 1037.47
Rw120 A__label5xn15 A__label5xt9 575.642
Rw121 A__label5xn15 A__label5xt4 162.996
Rw122 A__label5xn15 A__label5xt8 734.768
Rw123 A__label5xn15 A__label5xt3 208.053
Rw124 A__label5xn15 A__label5xn4 102.95
Rw125 VPB__label3xt3 VPB__label3xt4 144.346
Rw126 VPB__label3xt2 VPB__label3xt3 144.346
Rw127 VPB__label3xt1 VPB__label3xt2 144.346
Rw128 VPB__label3xt0 VPB__label3xt1 144.346
Rw129 VPB VPB__label3xt0 125.883
Rw130 VNB__label4xt3 VNB__label4xt4 1224.6
Rw131 VNB__label4xt2 VNB__label4xt3 1224.6
Rw132 VNB__label4xt1 VNB__label4xt2 1224.6
Rw133 VNB__label4xt0 VNB__label4xt1 1224.6
Rw134 VNB VNB__label4xt0 1067.96
Cw0 A__label5xn10 VGND__label0xn4 8.1155e-17
Cw1 A__label5xn10 VNB 1.8169e-16
Cw2 A__label5xn10 VPB__label3xt0 1.2362e-16
Cw3 A__label5xn10 VPWR__label2xn1 5.18725e-17
Cw4 A__label5xn10 Y__label6xn10 1.58443e-16
Cw5 A__label5xn2 VGND__label0xn7 8.1155e-17
Cw6 A__label5xn2 VNB 1.8169e-16
Cw7 A__label5xn2 VPB__label3xt2 1.2362e-16
Cw8 A__label5xn2 VPWR__label2xn2 5.18725e-17
Cw9 A__label5xn2 Y__label6xn3 1.58443e-16
Cw10 A__label5xn8 VGND__label1xn12 8.1155e-17
Cw11 A__label5xn8 VNB 1.8169e-16
Cw12 A__label5xn8 VPB__label3xt3 1.2362e-16
Cw13 A__label5xn8 VPWR__label2xn3 5.18725e-17
Cw14 A__label5xn8 Y__label6xn7 1.58443e-16
Cw15 A__label5xt7 VGND__label1xn8 8.1155e-17
Cw16 A__label5xt7 VNB 1.8169e-16
Cw17 A__label5xt7 VPB__label3xt4 1.2362e-16
Cw18 A__label5xt7 VPWR__label2xt3 5.18725e-17
Cw19 A__label5xt7 Y__label6xt3 1.58443e-16
Cw20 VGND__label0xn4 VNB 2.14345e-16
Cw21 VGND__label0xn4 VPB__label3xt0 5.98e-18
Cw22 VGND__label0xn4 VPWR__label2xn1 5.325e-18
Cw23 VGND__label0xn4 VPWR__label2xn1 5.325e-18
Cw24 VGND__label0xn4 Y__label6xn10 1.0416e-16
Cw25 VGND__label0xn4 Y__label6xn10 1.0416e-16
Cw26 VGND__label0xn7 VNB 2.14345e-16
Cw27 VGND__label0xn7 VPB__label3xt2 5.98e-18
Cw28 VGND__label0xn7 VPWR__label2xn2 5.325e-18
Cw29 VGND__label0xn7 VPWR__label2xn2 5.325e-18
Cw30 VGND__label0xn7 Y__label6xn3 1.0416e-16
Cw31 VGND__label0xn7 Y__label6xn3 1.0416e-16
Cw32 VGND__label1xn12 VNB 2.14345e-16
Cw33 VGND__label1xn12 VPB__label3xt3 5.98e-18
Cw34 VGND__label1xn12 VPWR__label2xn3 5.325e-18
Cw35 VGND__label1xn12 VPWR__label2xn3 5.325e-18
Cw36 VGND__label1xn12 Y__label6xn7 1.0416e-16
Cw37 VGND__label1xn12 Y__label6xn7 1.0416e-16
Cw38 VGND__label1xn8 VNB 2.14345e-16
Cw39 VGND__label1xn8 VPB__label3xt4 5.98e-18
Cw40 VGND__label1xn8 VPWR__label2xt3 5.325e-18
Cw41 VGND__label1xn8 VPWR__label2xt3 5.325e-18
Cw42 VGND__label1xn8 Y__label6xt3 1.0416e-16
Cw43 VGND__label1xn8 Y__label6xt3 1.0416e-16
Cw44 VNB VPB__label3xt0 2.66585e-16
Cw45 VNB VPB__label3xt2 2.66585e-16
Cw46 VNB VPB__label3xt3 2.66585e-16
Cw47 VNB VPB__label3xt4 2.66585e-16
Cw48 VNB VPWR__label2xn1 2.73125e-17
Cw49 VNB VPWR__label2xn2 2.73125e-17
Cw50 VNB VPWR__label2xn3 2.73125e-17
Cw51 VNB VPWR__label2xt3 2.73125e-17
Cw52 VNB Y__label6xn10 7.30325e-17
Cw53 VNB Y__label6xn3 7.30325e-17
Cw54 VNB Y__label6xn7 7.30325e-17
Cw55 VNB Y__label6xt3 7.30325e-17
Cw56 VPB__label3xt0 VPWR__label2xn1 1.967e-17
Cw57 VPB__label3xt0 Y__label6xn10 3.2265e-17
Cw58 VPB__label3xt2 VPWR__label2xn2 1.967e-17
Cw59 VPB__label3xt2 Y__label6xn3 3.2265e-17
Cw60 VPB__label3xt3 VPWR__label2xn3 1.967e-17
Cw61 VPB__label3xt3 Y__label6xn7 3.2265e-17
Cw62 VPB__label3xt4 VPWR__label2xt3 1.967e-17
Cw63 VPB__label3xt4 Y__label6xt3 3.2265e-17
Cw64 VPWR__label2xn1 Y__label6xn10 1.79808e-16
Cw65 VPWR__label2xn2 Y__label6xn3 1.79808e-16
Cw66 VPWR__label2xn3 Y__label6xn7 1.79808e-16
Cw67 VPWR__label2xt3 Y__label6xt3 1.79808e-16
.ends widedrive__inv_8
