* two_band_under.spice with both straps at 84.2 ohm: (10 || 15) + 84.2 / 2 + (20 || 30) = 60.1 ohm
.subckt widedrive__inv_4 A VGND VNB VPB VPWR Y
X0 Y__label5xt0 A__label0xt0 VGND__label3xt0 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X1 VGND__label3xt1 A__label0xt1 Y__label5xt1 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X2 Y__label5xt2 A__label0xt2 VPWR__label4xt0 VPB sky130_fd_pr__pfet_01v8 ad=0.1568 pd=1.4 as=0.1568 ps=1.4 w=1.12 l=0.15
X3 VPWR__label4xt1 A__label0xt3 Y__label5xt3 VPB sky130_fd_pr__pfet_01v8 ad=0.1568 pd=1.4 as=0.1568 ps=1.4 w=1.12 l=0.15
X4 Y__label5xt4 A__label0xt4 VGND__label3xt2 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X5 VGND__label3xt3 A__label0xt5 Y__label5xt5 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
Rw0 Y__label5xt0 Y__label5xn0 10
Rw1 Y__label5xt1 Y__label5xn0 15
Rw2 Y__label5xt2 Y__label5xn0 8
Rw3 Y__label5xn0 Y__label5xn1 84.2
Rw4 Y__label5xn0 Y__label5xn1 84.2
Rw5 Y__label5xn1 Y__label5xt3 8
Rw6 Y__label5xn1 Y__label5xt4 20
Rw7 Y__label5xn1 Y__label5xt5 30
Rw8 Y Y__label5xn1 3.5
Rw9 VGND VGND__label3xn0 0.24
Rw10 VGND__label3xn0 VGND__label3xt0 310.2
Rw11 VGND__label3xn0 VGND__label3xt1 305.7
Rw12 VGND VGND__label3xn1 0.24
Rw13 VGND__label3xn1 VGND__label3xt2 310.2
Rw14 VGND__label3xn1 VGND__label3xt3 305.7
Rw15 VPWR VPWR__label4xt0 120.4
Rw16 VPWR VPWR__label4xt1 118.9
Rw17 A A__label0xn0 40.1
Rw18 A__label0xn0 A__label0xt0 150.3
Rw19 A__label0xn0 A__label0xt1 150.3
Rw20 A__label0xn0 A__label0xt2 150.3
Rw21 A__label0xn0 A__label0xt3 150.3
Rw22 A__label0xn0 A__label0xt4 150.3
Rw23 A__label0xn0 A__label0xt5 150.3
Cw0 Y__label5xn0 VGND__label3xn0 1.2e-16
Cw1 Y__label5xn1 VPWR 9.5e-17
Cw2 A__label0xn0 Y__label5xn0 2.1e-16
.ends widedrive__inv_4
