* extracted with parasitics = "c", so every contact of Y is the one node Y
.subckt widedrive__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1568 pd=1.4 as=0.1568 ps=1.4 w=1.12 l=0.15
X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8 ad=0.1568 pd=1.4 as=0.1568 ps=1.4 w=1.12 l=0.15
X3 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
C0 Y VGND 0.41f
C1 A Y 0.83f
.ends widedrive__inv_2
