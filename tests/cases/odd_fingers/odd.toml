# LVS of the odd-count cells that tests/checks/test_odd_fingers.py builds
kind = "cells"
kit = "sky130"

[library]
cells = ["widedrive__clkinv_16", "widedrive__buf_8"]
layout = "build/gds/{cell}.gds"
schematic = "views/cdl/{cell}.cdl"
lef = ["views/lef/{cell}.lef", "views/lef/widedrive_site.lef"]
tap = "sky130_fd_sc_hd__tapvpwrvgnd_1"
