# DRC and LVS of the cells that tests/checks/test_unequal_fingers.py builds with fewer
# nfets than fingers or with met1 source tabs
kind = "cells"
kit = "sky130"

[library]
cells = ["widedrive__clkbuf_16", "widedrive__clkinv_16", "widedrive__inv_16", "widedrive__buf_16",
         "widedrive__clkbuf_8", "widedrive__buf_8", "widedrive__clkbuf_24", "widedrive__inv_4"]
layout = "build/gds/{cell}.gds"
schematic = "views/cdl/{cell}.cdl"
lef = ["views/lef/{cell}.lef", "views/lef/widedrive_site.lef"]
tap = "sky130_fd_sc_hd__tapvpwrvgnd_1"
abuts = ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__fill_1"]
