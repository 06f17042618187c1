# Fewer nfets than fingers for tests/checks/test_unequal_fingers.py. The fingers from
# nfets up keep their pfet only, at the right of their stage.

[widedrive__clkbuf_16]
fingers = 16
nfets = 14
wn = 0.42
wp = 1.165
gate_contacts = "both"
strap = "met1"

[widedrive__clkbuf_16.first]
fingers = 3
nfets = 2
wn = 0.42
wp = 1.165

[widedrive__clkinv_16]
fingers = 20
nfets = 16
wn = 0.42
wp = 1.165
gate_contacts = "both"
strap = "met1"

# the last column keeps its lower nfet only
[widedrive__inv_16]
fingers = 16
nfets = 15
wn = 0.42
wp = 1.165
gate_contacts = "both"
strap = "met1"

# An odd output stage whose last three columns have no nfet, and a first stage with one
# nfet, so that its drains reach the gate buses without one
[widedrive__buf_16]
fingers = 13
nfets = 9
wn = 0.465
wp = 0.825
gate_contacts = "both"
strap = "met1"

[widedrive__buf_16.first]
fingers = 6
nfets = 1
wn = 0.465
wp = 0.655

# no upper gate contacts, so the upper poly of a finger without an nfet ends past the pfet
[widedrive__clkbuf_8]
fingers = 8
nfets = 5
wn = 0.42
wp = 1.165
gate_contacts = "lower"
strap = "met1"

[widedrive__clkbuf_8.first]
fingers = 5
nfets = 3
wn = 0.42
wp = 1.165

# met1 tabs on the pfet sources: buf_8 as committed, clkbuf_16's stages above under
# another name, and an odd count whose last source strip is in the lower row only
[widedrive__buf_8]
fingers = 10
wn = 0.465
wp = 0.825
gate_contacts = "both"
strap = "met1"
source_tabs = "met1"

[widedrive__buf_8.first]
fingers = 4
wn = 0.465
wp = 0.655

[widedrive__clkbuf_24]
fingers = 16
nfets = 14
wn = 0.42
wp = 1.165
gate_contacts = "both"
strap = "met1"
source_tabs = "met1"

[widedrive__clkbuf_24.first]
fingers = 3
nfets = 2
wn = 0.42
wp = 1.165

[widedrive__inv_4]
fingers = 15
wn = 0.42
wp = 1.165
gate_contacts = "both"
strap = "met1"
source_tabs = "met1"
