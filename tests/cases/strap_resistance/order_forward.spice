* unequal branches between the bands: (5 || 20) + (30 || (50 + 70)) + 11 = 4 + 24 + 11 = 39 ohm
.subckt widedrive__inv_3 A VGND VNB VPB VPWR Y
X0 Y__label5xt0 A VGND__label3xt0 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7
+ w=0.42 l=0.15
X1 VGND__label3xt1 A
+ Y__label5xt1 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X2 Y__label5xt2 A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1568 pd=1.4 as=0.1568 ps=1.4 w=1.12 l=0.15
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1568 pd=1.4 as=0.1568 ps=1.4 w=1.12 l=0.15
X4 Y__label5xt4 A VGND__label3xt2 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X5 VGND__label3xt3 A Y__label5xt5 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
Rw0 Y__label5xt0 Y__label5xn0 5
Rw1 Y__label5xt1 Y__label5xn0 20
Rw2 Y__label5xn0 Y__label5xn1 0.03k
Rw3 Y__label5xn0 Y__label5xt2 50000m
Rw4 Y__label5xt2 Y__label5xn1 70
Rw5 Y__label5xn1 Y__label5xt4 1.1e1
Rw6 Y__label5xt4 Y__label5xt5 0
Rw7 Y Y__label5xn0 2
Rw8 VGND VGND__label3xn0 0.24
Rw9 VGND__label3xn0 VGND__label3xt0 310.2
Rw10 VGND__label3xn0 VGND__label3xt1 305.7
Rw11 VGND VGND__label3xt2 300
Rw12 VGND__label3xt2 VGND__label3xt3 52.8
Cw0 Y__label5xn1 VGND 1.4e-16
.ends widedrive__inv_3
