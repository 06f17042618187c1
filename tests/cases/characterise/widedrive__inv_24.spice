* written by no tool, a test case of the characteriser: the ports of widedrive__inv_24, without devices
.subckt widedrive__inv_24 A VGND VNB VPB VPWR Y
.ends
