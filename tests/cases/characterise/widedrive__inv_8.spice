* ports of widedrive__inv_8 as Magic extracts them, for the characteriser's unit tests
.subckt widedrive__inv_8 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=4.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=8.25 l=0.15
.ends
