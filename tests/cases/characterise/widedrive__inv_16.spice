* written by no tool, a test case of the characteriser: the ports of widedrive__inv_16, without devices
.subckt widedrive__inv_16 A VGND VNB VPB VPWR Y
.ends
