* widedrive__inv_8 from `widedrive build` at the first sizing, extracted by `signoff extract signoff/widedrive.toml widedrive__inv_8`
* widedrive__inv_8, extracted by Magic
.subckt widedrive__inv_8 A VGND VNB VPB VPWR Y
X0 Y__label6xt5 A__label5xt2 VGND__label0xt1 VNB__label4xt2 sky130_fd_pr__nfet_01v8_lvt ad=0.07208 pd=0.775 as=0.07208 ps=0.775 w=0.465 l=0.15
X1 VPWR__label2xt2 A__label5xt6 Y__label6xt9 VPB__label3xt3 sky130_fd_pr__pfet_01v8 ad=0.248 pd=1.91 as=0.248 ps=1.91 w=1.6 l=0.15
X2 VGND__label1xt4 A__label5xt11 Y__label6xt14 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.07208 pd=0.775 as=0.07208 ps=0.775 w=0.465 l=0.15
X3 Y__label6xt4 A__label5xt4 VGND__label0xt0 VNB__label4xt0 sky130_fd_pr__nfet_01v8_lvt ad=0.07208 pd=0.775 as=0.1302 ps=1.49 w=0.465 l=0.15
X4 Y__label6xt7 A__label5xt5 VPWR__label2xt1 VPB__label3xt4 sky130_fd_pr__pfet_01v8 ad=0.448 pd=3.76 as=0.248 ps=1.91 w=1.6 l=0.15
X5 Y__label6xt3 A__label5xt10 VGND__label1xt2 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1302 pd=1.49 as=0.07208 ps=0.775 w=0.465 l=0.15
X6 VPWR__label2xt3 A__label5xt8 Y__label6xt11 VPB__label3xt1 sky130_fd_pr__pfet_01v8 ad=0.248 pd=1.91 as=0.248 ps=1.91 w=1.6 l=0.15
X7 Y__label6xt12 A__label5xt9 VPWR__label2xt4 VPB__label3xt0 sky130_fd_pr__pfet_01v8 ad=0.248 pd=1.91 as=0.448 ps=3.76 w=1.6 l=0.15
X8 VGND__label0xt3 A__label5xt3 Y__label6xt8 VNB__label4xt1 sky130_fd_pr__nfet_01v8_lvt ad=0.07208 pd=0.775 as=0.07208 ps=0.775 w=0.465 l=0.15
X9 VGND__label0xt4 A__label5xt1 Y__label6xt10 VNB__label4xt3 sky130_fd_pr__nfet_01v8_lvt ad=0.07208 pd=0.775 as=0.07208 ps=0.775 w=0.465 l=0.15
X10 VGND__label1xt1 A__label5xt13 Y__label6xt2 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.07208 pd=0.775 as=0.07208 ps=0.775 w=0.465 l=0.15
X11 Y__label6xt6 A__label5xt0 VGND__label0xt2 VNB__label4xt4 sky130_fd_pr__nfet_01v8_lvt ad=0.1302 pd=1.49 as=0.07208 ps=0.775 w=0.465 l=0.15
X12 Y__label6xt1 A__label5xt14 VGND__label1xt0 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.07208 pd=0.775 as=0.1302 ps=1.49 w=0.465 l=0.15
X13 Y__label6xt0 A__label5xt7 VPWR__label2xt0 VPB__label3xt2 sky130_fd_pr__pfet_01v8 ad=0.248 pd=1.91 as=0.248 ps=1.91 w=1.6 l=0.15
X14 Y__label6xt13 A__label5xt12 VGND__label1xt3 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.07208 pd=0.775 as=0.07208 ps=0.775 w=0.465 l=0.15
Rw0 VGND__label0xn4 VGND__label0xn5 1.44198
Rw1 VGND__label0xn4 VGND__label0xt2 501.022
Rw2 VGND__label0xn4 VGND__label0xt4 501.022
Rw3 VGND__label0xn2 VGND__label0xn4 38.6829
Rw4 VGND__label0xn2 VGND__label0xt1 487.553
Rw5 VGND__label0xn2 VGND__label0xt3 487.553
Rw6 VGND__label0xn2 VGND__label0xn5 11.0569
Rw7 VGND__label0xn2 VGND__label0xt0 7375.3
Rw8 VGND__label0xt2 VGND__label0xt4 86.9423
Rw9 VGND__label0xt1 VGND__label0xt3 87.1512
Rw10 VGND VGND__label0xn5 0.240498
Rw11 VGND VGND__label0xt0 315.468
Rw12 VGND VGND__label1xn5 0.240498
Rw13 VGND VGND__label1xt0 315.468
Rw14 VGND VGND__label0xn2 94.4307
Rw15 VGND VGND__label1xn2 94.4307
Rw16 VGND__label0xn5 VGND__label0xt0 2769.43
Rw17 VPWR VPWR__label2xt4 247.127
Rw18 VPWR VPWR__label2xn2 0.247896
Rw19 VPWR__label2xn2 VPWR__label2xt1 349.729
Rw20 VPWR__label2xn2 VPWR__label2xt2 349.729
Rw21 VPWR__label2xn1 VPWR__label2xn2 165.083
Rw22 VPWR__label2xn1 VPWR__label2xt0 19.0849
Rw23 VPWR__label2xn1 VPWR__label2xt3 19.0849
Rw24 VPWR__label2xt1 VPWR__label2xt2 40.373
Rw25 Y__label6xn4 Y__label6xt6 235.089
Rw26 Y__label6xn4 Y__label6xt7 471.684
Rw27 Y__label6xn4 Y__label6xt3 32109.2
Rw28 Y__label6xt3 Y__label6xt7 284112
Rw29 Y__label6xn10 Y__label6xn11 0.397052
Rw30 Y__label6xn10 Y__label6xt2 430.179
Rw31 Y__label6xn10 Y__label6xt1 430.179
Rw32 Y__label6xn10 Y__label6xn15 43.8394
Rw33 Y__label6xn10 Y__label6xt11 822.449
Rw34 Y__label6xn10 Y__label6xt12 822.449
Rw35 Y__label6xn11 Y__label6xn13 54.7098
Rw36 Y__label6xn11 Y__label6xt14 430.179
Rw37 Y__label6xn11 Y__label6xt13 430.179
Rw38 Y__label6xn11 Y__label6xt9 647.976
Rw39 Y__label6xn11 Y__label6xt0 647.976
Rw40 Y__label6xn11 Y__label6xt3 237.421
Rw41 Y__label6xn11 Y__label6xt7 479.85
Rw42 Y__label6xn11 Y__label6xn4 54.2307
Rw43 Y__label6xn13 Y__label6xn4 0.397052
Rw44 Y__label6xn13 Y__label6xn15 9.71472
Rw45 Y__label6xn13 Y__label6xt10 430.179
Rw46 Y__label6xn13 Y__label6xt5 430.179
Rw47 Y__label6xn13 Y__label6xt8 449.338
Rw48 Y__label6xn13 Y__label6xt4 449.338
Rw49 Y__label6xn13 Y__label6xt9 647.976
Rw50 Y__label6xn13 Y__label6xt0 647.976
Rw51 Y__label6xt4 Y__label6xt8 88.1866
Rw52 Y__label6xt1 Y__label6xt2 88.2026
Rw53 Y__label6xt13 Y__label6xt14 88.2026
Rw54 Y__label6xt10 Y__label6xt5 88.2026
Rw55 Y__label6xt0 Y__label6xt9 40.559
Rw56 Y__label6xt11 Y__label6xt12 40.6045
Rw57 Y__label6xn15 Y__label6xt11 519.228
Rw58 Y__label6xn15 Y__label6xt12 519.228
Rw59 Y__label6xn15 Y__label6xt8 10525.2
Rw60 Y__label6xn15 Y__label6xt4 10525.2
Rw61 Y Y__label6xn15 10.1468
Rw62 VGND__label1xn4 VGND__label1xn5 1.44198
Rw63 VGND__label1xn4 VGND__label1xt2 501.022
Rw64 VGND__label1xn4 VGND__label1xt4 501.022
Rw65 VGND__label1xn2 VGND__label1xn4 38.6829
Rw66 VGND__label1xn2 VGND__label1xt3 487.553
Rw67 VGND__label1xn2 VGND__label1xt1 487.553
Rw68 VGND__label1xn2 VGND__label1xn5 11.0569
Rw69 VGND__label1xn2 VGND__label1xt0 7375.3
Rw70 VGND__label1xt1 VGND__label1xt3 87.1512
Rw71 VGND__label1xt2 VGND__label1xt4 86.9423
Rw72 VGND__label1xn5 VGND__label1xt0 2769.43
Rw73 A__label5xn12 A__label5xt8 448.26
Rw74 A__label5xn12 A__label5xt13 125.32
Rw75 A__label5xn12 A__label5xn3 59.8042
Rw76 A__label5xn12 A__label5xn9 326.318
Rw77 A__label5xn12 A__label5xt9 805.621
Rw78 A__label5xn12 A__label5xt14 225.227
Rw79 A__label5xn14 A__label5xt7 448.26
Rw80 A__label5xn14 A__label5xt2 126.927
Rw81 A__label5xn14 A__label5xn2 67.1884
Rw82 A__label5xn14 A__label5xn4 181.075
Rw83 A__label5xn14 A__label5xt8 1341.8
Rw84 A__label5xn14 A__label5xt3 379.937
Rw85 A__label5xn3 A__label5xt7 448.26
Rw86 A__label5xn3 A__label5xt12 125.32
Rw87 A__label5xn3 A__label5xn9 85.0647
Rw88 A__label5xn3 A__label5xt6 1919.86
Rw89 A__label5xn3 A__label5xt11 536.735
Rw90 A__label5xn3 A__label5xt9 12304.2
Rw91 A__label5xn3 A__label5xt14 3439.89
Rw92 A__label5xn2 A__label5xt6 448.26
Rw93 A__label5xn2 A__label5xt1 126.927
Rw94 A__label5xn2 A__label5xn7 65.3088
Rw95 A__label5xn7 A__label5xt5 448.26
Rw96 A__label5xn7 A__label5xt0 126.927
Rw97 A__label5xn4 A__label5xt9 448.26
Rw98 A__label5xn4 A__label5xt4 126.927
Rw99 A__label5xn4 A__label5xt8 1291.82
Rw100 A__label5xn4 A__label5xt3 365.784
Rw101 A__label5xt3 A__label5xt8 2585.09
Rw102 A__label5xt14 A__label5xt9 1655.82
Rw103 A__label5xt11 A__label5xt6 3580.93
Rw104 A__label5xt10 A__label5xt5 2453.55
Rw105 A__label5xn9 A__label5xt5 585.024
Rw106 A__label5xn9 A__label5xt10 163.555
Rw107 A__label5xn9 A__label5xt6 739.291
Rw108 A__label5xn9 A__label5xt11 206.683
Rw109 A__label5xn9 A__label5xt9 7378.63
Rw110 A__label5xn9 A__label5xt14 2062.84
Rw111 A A__label5xn7 204.241
Rw112 A A__label5xn2 176.841
Rw113 A A__label5xn14 140.621
Rw114 A A__label5xn4 188.199
Rw115 A A__label5xt8 4648.83
Rw116 A A__label5xt3 1316.34
Rw117 VPB__label3xt3 VPB__label3xt4 154.417
Rw118 VPB__label3xt2 VPB__label3xt3 154.417
Rw119 VPB__label3xt1 VPB__label3xt2 154.417
Rw120 VPB__label3xt0 VPB__label3xt1 154.417
Rw121 VPB VPB__label3xt0 115.814
Rw122 VNB__label4xt3 VNB__label4xt4 1310.03
Rw123 VNB__label4xt2 VNB__label4xt3 1310.03
Rw124 VNB__label4xt1 VNB__label4xt2 1310.03
Rw125 VNB__label4xt0 VNB__label4xt1 1310.03
Rw126 VNB VNB__label4xt0 982.524
Cw0 A__label5xn12 VGND__label0xn4 6.1875e-17
Cw1 A__label5xn12 VNB 1.86975e-16
Cw2 A__label5xn12 VPB__label3xt0 1.3599e-16
Cw3 A__label5xn12 VPWR__label2xn1 2.64525e-17
Cw4 A__label5xn12 Y__label6xn10 2.1028e-16
Cw5 A__label5xn2 VGND__label0xn5 6.1875e-17
Cw6 A__label5xn2 VNB 1.86975e-16
Cw7 A__label5xn2 VPB__label3xt2 1.3599e-16
Cw8 A__label5xn2 VPWR__label2xn2 2.64525e-17
Cw9 A__label5xn2 Y__label6xn13 2.1028e-16
Cw10 A__label5xn7 VGND__label1xn4 6.1875e-17
Cw11 A__label5xn7 VNB 1.86975e-16
Cw12 A__label5xn7 VPB__label3xt4 1.3599e-16
Cw13 A__label5xn7 VPWR__label2xn2 2.64525e-17
Cw14 A__label5xn7 Y__label6xn4 2.1028e-16
Cw15 A__label5xt6 VGND__label1xn5 6.1875e-17
Cw16 A__label5xt6 VNB 1.86975e-16
Cw17 A__label5xt6 VPB__label3xt4 1.3599e-16
Cw18 A__label5xt6 VPWR__label2xt3 2.64525e-17
Cw19 A__label5xt6 Y__label6xt1 2.1028e-16
Cw20 VGND__label0xn4 VNB 2.2546e-16
Cw21 VGND__label0xn4 VPB__label3xt0 9.785e-18
Cw22 VGND__label0xn4 VPWR__label2xn1 6.9825e-18
Cw23 VGND__label0xn4 VPWR__label2xn1 6.9825e-18
Cw24 VGND__label0xn4 Y__label6xn10 8.63525e-17
Cw25 VGND__label0xn4 Y__label6xn10 8.63525e-17
Cw26 VGND__label0xn5 VNB 2.2546e-16
Cw27 VGND__label0xn5 VPB__label3xt2 9.785e-18
Cw28 VGND__label0xn5 VPWR__label2xn2 6.9825e-18
Cw29 VGND__label0xn5 VPWR__label2xn2 6.9825e-18
Cw30 VGND__label0xn5 Y__label6xn13 8.63525e-17
Cw31 VGND__label0xn5 Y__label6xn13 8.63525e-17
Cw32 VGND__label1xn4 VNB 2.2546e-16
Cw33 VGND__label1xn4 VPB__label3xt4 9.785e-18
Cw34 VGND__label1xn4 VPWR__label2xn2 6.9825e-18
Cw35 VGND__label1xn4 VPWR__label2xn2 6.9825e-18
Cw36 VGND__label1xn4 Y__label6xn4 8.63525e-17
Cw37 VGND__label1xn4 Y__label6xn4 8.63525e-17
Cw38 VGND__label1xn5 VNB 2.2546e-16
Cw39 VGND__label1xn5 VPB__label3xt4 9.785e-18
Cw40 VGND__label1xn5 VPWR__label2xt3 6.9825e-18
Cw41 VGND__label1xn5 VPWR__label2xt3 6.9825e-18
Cw42 VGND__label1xn5 Y__label6xt1 8.63525e-17
Cw43 VGND__label1xn5 Y__label6xt1 8.63525e-17
Cw44 VNB VPB__label3xt0 3.0564e-16
Cw45 VNB VPB__label3xt2 3.0564e-16
Cw46 VNB VPB__label3xt4 6.1128e-16
Cw47 VNB VPWR__label2xn1 2.36975e-17
Cw48 VNB VPWR__label2xn2 4.7395e-17
Cw49 VNB VPWR__label2xt3 2.36975e-17
Cw50 VNB Y__label6xn10 1.06468e-16
Cw51 VNB Y__label6xn13 1.06468e-16
Cw52 VNB Y__label6xn4 1.06468e-16
Cw53 VNB Y__label6xt1 1.06468e-16
Cw54 VPB__label3xt0 VPWR__label2xn1 1.75e-17
Cw55 VPB__label3xt0 Y__label6xn10 4.20775e-17
Cw56 VPB__label3xt2 VPWR__label2xn2 1.75e-17
Cw57 VPB__label3xt2 Y__label6xn13 4.20775e-17
Cw58 VPB__label3xt4 VPWR__label2xn2 1.75e-17
Cw59 VPB__label3xt4 VPWR__label2xt3 1.75e-17
Cw60 VPB__label3xt4 Y__label6xn4 4.20775e-17
Cw61 VPB__label3xt4 Y__label6xt1 4.20775e-17
Cw62 VPWR__label2xn1 Y__label6xn10 3.14345e-16
Cw63 VPWR__label2xn2 Y__label6xn13 3.14345e-16
Cw64 VPWR__label2xn2 Y__label6xn4 3.14345e-16
Cw65 VPWR__label2xt3 Y__label6xt1 3.14345e-16
.ends widedrive__inv_8
