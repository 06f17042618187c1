* Written by widedrive build from cells/sizing.toml and tech/sky130.rules; do not edit.
.SUBCKT widedrive__clkbuf_16 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
XNA0 mid A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.150
XPA0 mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.995 l=0.150
XNA1 mid A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.150
XPA1 mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.995 l=0.150
XNA2 mid A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.150
XPA2 mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.995 l=0.150
XNA3 mid A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.150
XPA3 mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.995 l=0.150
XN0 X mid VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.150
XP0 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.165 l=0.150
XN1 X mid VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.150
XP1 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.165 l=0.150
XN2 X mid VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.150
XP2 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.165 l=0.150
XN3 X mid VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.150
XP3 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.165 l=0.150
XN4 X mid VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.150
XP4 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.165 l=0.150
XN5 X mid VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.150
XP5 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.165 l=0.150
XN6 X mid VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.150
XP6 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.165 l=0.150
XN7 X mid VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.150
XP7 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.165 l=0.150
XN8 X mid VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.150
XP8 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.165 l=0.150
XN9 X mid VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.150
XP9 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.165 l=0.150
XN10 X mid VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.150
XP10 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.165 l=0.150
XN11 X mid VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.150
XP11 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.165 l=0.150
XN12 X mid VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.150
XP12 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.165 l=0.150
XN13 X mid VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.150
XP13 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.165 l=0.150
XP14 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.165 l=0.150
XP15 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.165 l=0.150
.ENDS widedrive__clkbuf_16
