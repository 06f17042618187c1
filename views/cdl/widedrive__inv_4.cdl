* Written by widedrive build from cells/sizing.toml and tech/sky130.rules; do not edit.
.SUBCKT widedrive__inv_4 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.465 l=0.150
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.825 l=0.150
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.465 l=0.150
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.825 l=0.150
XN2 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.465 l=0.150
XP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.825 l=0.150
XN3 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.465 l=0.150
XP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.825 l=0.150
XN4 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.465 l=0.150
XP4 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.825 l=0.150
.ENDS widedrive__inv_4
