* order_forward.spice with devices and resistors in the opposite order and each node pair swapped, still 39 ohm
.subckt widedrive__inv_3 A VGND VNB VPB VPWR Y
X5 Y__label5xt5 A VGND__label3xt3 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X4 VGND__label3xt2 A Y__label5xt4 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7
+ w=0.42 l=0.15
X3 VPWR A Y VPB sky130_fd_pr__pfet_01v8 ad=0.1568 pd=1.4 as=0.1568 ps=1.4 w=1.12 l=0.15
X2 VPWR A Y__label5xt2 VPB sky130_fd_pr__pfet_01v8 ad=0.1568 pd=1.4 as=0.1568 ps=1.4 w=1.12 l=0.15
X1 Y__label5xt1 A VGND__label3xt1 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X0 VGND__label3xt0 A Y__label5xt0 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
Cw0 VGND Y__label5xn1 1.4e-16
Rw12 VGND__label3xt3 VGND__label3xt2 52.8
Rw11 VGND__label3xt2 VGND 300
Rw10 VGND__label3xt1 VGND__label3xn0 305.7
Rw9 VGND__label3xt0 VGND__label3xn0 310.2
Rw8 VGND__label3xn0 VGND 0.24
Rw7 Y__label5xn0 Y 2
Rw6 Y__label5xt5 Y__label5xt4 0
Rw5 Y__label5xt4 Y__label5xn1 11
Rw4 Y__label5xn1 Y__label5xt2 70
Rw3 Y__label5xt2 Y__label5xn0 50
Rw2 Y__label5xn1 Y__label5xn0 30
Rw1 Y__label5xn0 Y__label5xt1 20
Rw0 Y__label5xn0 Y__label5xt0 5
.ends widedrive__inv_3
