# Odd finger counts for tests/checks/test_odd_fingers.py: an inverter and a buffer whose
# last output column, and the buffer's last first-stage column, hold a lower finger only.

[widedrive__clkinv_16]
fingers = 15
wn = 0.42
wp = 1.165
gate_contacts = "both"
strap = "met1"

[widedrive__buf_8]
fingers = 9
wn = 0.465
wp = 0.825
gate_contacts = "both"
strap = "met1"

[widedrive__buf_8.first]
fingers = 3
wn = 0.465
wp = 0.655
