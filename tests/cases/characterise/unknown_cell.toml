# written by no tool, a deliberate test case of the characteriser: widedrive__inv_32 is not a cell of the library
[library]
cells = ["widedrive__inv_32"]

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25
lib = ["lib/widedrive__tt_025C_1v80.lib"]
