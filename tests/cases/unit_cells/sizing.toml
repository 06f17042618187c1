# Hand-sized entries that the generator's unit tests build and vary, so that their expected
# counts do not move with cells/sizing.toml.

[widedrive__inv_8]
fingers = 10
wn = 0.465
wp = 0.825
gate_contacts = "both"
strap = "met1"

[widedrive__buf_8]
fingers = 10
wn = 0.465
wp = 0.825
gate_contacts = "both"
strap = "met1"

[widedrive__buf_8.first]
fingers = 4
wn = 0.465
wp = 0.655

[widedrive__clkbuf_16]
fingers = 16
wn = 0.42
wp = 1.165
gate_contacts = "both"
strap = "met1"

[widedrive__clkbuf_16.first]
fingers = 3
wn = 0.42
wp = 1.165

[widedrive__clkinv_16]
fingers = 16
wn = 0.42
wp = 1.165
gate_contacts = "both"
strap = "met1"
