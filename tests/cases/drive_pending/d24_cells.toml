# written by no tool, a test case of tools/drive_pending.py: the cell list of d24.tsv
[[pair]]
cell = "widedrive__inv_24"
kit = "sky130_fd_sc_hd__inv_16"
input = "A"
output = "Y"
inverting = true
load_scale = 1.5
