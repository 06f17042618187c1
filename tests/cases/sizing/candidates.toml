# test case: a small candidate list with an inverter and a buffer, each optional key given once
[[cell]]
name = "widedrive__inv_8"
kit = "sky130_fd_sc_hd__inv_8"
nearest = "sky130_fd_sc_hd__inv_16"
clock = false

[[cell]]
name = "widedrive__clkbuf_16"
kit = "sky130_fd_sc_hd__clkbuf_16"
nearest = "sky130_fd_sc_hd__clkbuf_16"
clock = true
output_fingers = 16

[[candidate]]
cell = "widedrive__inv_8"
name = "present"
fingers = 10
wn = 0.465
wp = 0.825
gate_contacts = "both"
strap = "met1"

[[candidate]]
cell = "widedrive__inv_8"
name = "f11"
fingers = 11
wn = 0.465
wp = 0.73
gate_contacts = "lower"
strap = "met1"
source_tabs = "met1"

[[candidate]]
cell = "widedrive__clkbuf_16"
name = "n14"
fingers = 16
nfets = 14
wn = 0.42
wp = 1
gate_contacts = "both"
strap = "met1"
first = { fingers = 3, wn = 0.42, wp = 1.165, nfets = 2 }
