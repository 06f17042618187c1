# Written by tests/cases/sizing_liberty/make_cases.py: made-up figures for the tests of tools/sizing_liberty.py; do not edit.

[widedrive__inv_8]
fingers = 10
wn = 0.465
wp = 0.825
gate_contacts = "both"
strap = "met1"

[widedrive__buf_8]
fingers = 10
nfets = 9
wn = 0.465
wp = 0.825
gate_contacts = "both"
strap = "met1"
source_tabs = "met1"

[widedrive__buf_8.first]
fingers = 4
wn = 0.465
wp = 0.655
