# Stages of each cell, from the hand calculations in doc/sizing_notes.md.
# fingers: gates, one in each row of a column.

[widedrive__inv_8]
fingers = 10
wn = 0.465
wp = 0.825
gate_contacts = "both"
strap = "met1"

# The study does not size this one yet.
[widedrive__inv_4]
fingers = 5
wn = 0.465
wp = 0.825
gate_contacts = "lower"
strap = "met1"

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
