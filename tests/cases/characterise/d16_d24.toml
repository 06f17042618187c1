# written by no tool, a test case of the characteriser: a D16 and a D24 inverter at one corner
[library]
cells = ["widedrive__inv_16", "widedrive__inv_24"]

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25
lib = ["lib/widedrive__tt_025C_1v80.lib"]
