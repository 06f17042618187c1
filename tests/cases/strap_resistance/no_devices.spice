* Y reaches only a gate, so no drain or source sits on it
.subckt widedrive__probe_1 A VGND VNB VPB VPWR Y
X0 a_110_47__a_110_47t0 A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X1 a_110_47__a_110_47t1 A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1568 pd=1.4 as=0.1568 ps=1.4 w=1.12 l=0.15
X2 VGND Y__label5xt0 a_110_47 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
Rw0 a_110_47 a_110_47__a_110_47t0 14.2
Rw1 a_110_47 a_110_47__a_110_47t1 9.6
Rw2 Y Y__label5xt0 88.3
.ends widedrive__probe_1
