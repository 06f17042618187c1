# one cell at one corner, for the characteriser's unit tests
[library]
cells = ["widedrive__inv_8"]

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25
lib = ["lib/widedrive__tt_025C_1v80.lib"]
