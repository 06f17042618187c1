* Written by widedrive build from cells/sizing.toml and tech/sky130.rules; do not edit.
.SUBCKT widedrive__inv_16 A VGND VNB VPB VPWR Y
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
XN5 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.465 l=0.150
XP5 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.825 l=0.150
XN6 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.465 l=0.150
XP6 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.825 l=0.150
XN7 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.465 l=0.150
XP7 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.825 l=0.150
XN8 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.465 l=0.150
XP8 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.825 l=0.150
XN9 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.465 l=0.150
XP9 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.825 l=0.150
XN10 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.465 l=0.150
XP10 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.825 l=0.150
XN11 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.465 l=0.150
XP11 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.825 l=0.150
XN12 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.465 l=0.150
XP12 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.825 l=0.150
XN13 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.465 l=0.150
XP13 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.825 l=0.150
XN14 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.465 l=0.150
XP14 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.825 l=0.150
XN15 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.465 l=0.150
XP15 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.825 l=0.150
XN16 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.465 l=0.150
XP16 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.825 l=0.150
XN17 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.465 l=0.150
XP17 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.825 l=0.150
XN18 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.465 l=0.150
XP18 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.825 l=0.150
XN19 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.465 l=0.150
XP19 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.825 l=0.150
.ENDS widedrive__inv_16
