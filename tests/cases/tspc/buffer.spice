* extracted-style clock buffer for the TSPC bench's unit tests
.subckt widedrive__clkbuf_16 A VGND VNB VPB VPWR X
X0 a_27_47__a_27_47t1 A__label6xt2 VGND__label12xt3 VNB__label8xt1 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
X1 a_27_47__a_27_47t2 A__label6xt3 VPWR__label2xt5 VPB__label10xt1 sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2.0 as=0.2 ps=2.0 w=1 l=0.15
X2 X__label6xt8 a_27_47__a_27_47t3 VGND__label12xt4 VNB__label8xt2 sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.5 as=0.25 ps=2.2 w=1.26 l=0.15
X3 VPWR__label2xt6 a_27_47__a_27_47t4 X__label6xt9 VPB__label10xt2 sky130_fd_pr__pfet_01v8_hvt ad=0.5 pd=3.0 as=0.4 ps=2.8 w=3 l=0.15
R0 X__label6xt8 X__label6xn0 12.5
R1 X__label6xt9 X__label6xn0 8.25
C0 VPWR__label2xt5 VGND__label12xn1 1.5f
C1 VPB VNB 2e-15
C2 VPWR__label2xn2 VNB__label8xt1 3.25e-16
C3 VPB VPWR__label2xt6 4f
C4 X__label6xt8 VGND 5e-16
C5 X__label6xt8 X__label6xn0 7e-16
C6 X__label6xn0 a_27_47__a_27_47t4 1.2f
C7 A__label6xt2 VGND__label12xt3 8e-16
.ends
