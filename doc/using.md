# Using widedrive in an OpenROAD-flow-scripts design

The cells sit on pairs of sky130_fd_sc_hd rows beside the kit's cells, taps and fill. OpenROAD places them on a second site, widedrive_dbl, which is two unithd rows high and one unithd site wide. Everything below is what the register bank in block/ does (`make block`), so block/config.mk is a working example.

## Views

| file | what it is |
|---|---|
| views/lef/widedrive_site.lef | the widedrive_dbl site |
| views/lef/widedrive__CELL.lef | one LEF per cell, naming the site |
| build/gds/widedrive__CELL.gds | the layout, written by `make` |
| views/lib/widedrive__tt_025C_1v80.lib | Liberty at tt, and at ss_100C_1v60 and ff_n40C_1v95 beside it |
| views/verilog/widedrive__CELL.v | behavioural model with tt path delays |
| views/cdl/widedrive__CELL.cdl | netlist for LVS |

## Flow variables

The sky130hd platform needs five additions in the design's config.mk:

```make
export ADDITIONAL_LEFS = $(WIDEDRIVE)/views/lef/widedrive_site.lef \
                         $(WIDEDRIVE)/views/lef/widedrive__clkbuf_16.lef ...
export ADDITIONAL_GDS = $(WIDEDRIVE)/build/gds/widedrive__clkbuf_16.gds ...
export ADDITIONAL_LIBS = $(WIDEDRIVE)/views/lib/widedrive__tt_025C_1v80.lib
export ADDITIONAL_SITES = widedrive_dbl
export DONT_USE_CELLS += widedrive__*
```

The site LEF must come before the cell LEFs that name it. ADDITIONAL_SITES makes the floor plan add a widedrive_dbl row on every second unithd row, so each of our cells covers an R0 row and the MX row above it, with VGND at its top and bottom edges and VPWR in its middle on the shared rail. The stock power grid of the platform then lands on our rails without change.

DONT_USE_CELLS keeps synthesis and the resizer from choosing our cells on their own. We instantiate them where we want them, in the RTL, and keep them there with dont_touch (below). The register bank also leaves out the kit's sky130_fd_sc_hd__a2111oi_0, because every instance of it failed Magic's licon.8a in the routed check of a run of the bank at commit cf19c21 with uncommitted changes (four of four), where our cells passed. Timing at ss and ff needs the Liberty of those corners beside the kit's of the same corner, as block/sta.tcl reads them, because the flow itself reads tt only.

## Taps and fill

Our cells hold no well taps. The platform's tapcell.tcl places the kit's sky130_fd_sc_hd__tapvpwrvgnd_1 every 14 um, alternating between the two rows of a pair, so a double-height cell sees a tap column about every 13.8 um. The widest cell the generator makes is 29 sites, which fits between two tap columns. The kit's fill cells close the rows as usual.

The register bank fixes pairs of our cells corner to corner on neighbouring double-height rows (block/corner_pairs.tcl). The tap columns stand at the same x on every such row, so the two cells of a pair share one gap and may measure at most 29 sites together. block/make_regbank.py reads each cell's width from the SIZE in its LEF (`--lef`, views/lef by default) and pairs the widest cell with the narrowest, the next widest with the next narrowest, and so on. It stops and writes nothing when a pair would be wider than 29 sites, or when a LEF is missing or gives no whole number of sites. `make block-wide` writes its pairs again from the widened LEF.

## Keeping our instances

The resizer removes or resizes buffers that it thinks it can do without. A PRE_FLOORPLAN_TCL script marks our instances dont_touch (block/dont_touch.tcl). OpenROAD's global_connect skips dont_touch instances, so the same script first joins their VPWR, VPB, VGND and VNB to the supplies. Without that the block's LVS finds our cells' supplies open.

```tcl
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPWR$} -power
...
global_connect
set_dont_touch [get_cells {u_clk0_0 u_clk1_0 ...}]
```

Synthesis puts a small kit buffer behind each of our drivers on a net of high fanout, so that our buf_8 would drive one clkbuf_1. With REMOVE_ABC_BUFFERS = 1 the floor plan removes those buffers again, and a POST_FLOORPLAN_TCL script (block/dont_touch_nets.tcl) then marks the nets that our instances drive dont_touch, so that no later repair buffers them.

Where the clock tree is made of our cells in the RTL, as in the register bank, CTS must leave it alone. A PRE_CTS_TCL script does that with `set_cts_config -skip_nets [get_nets clk]`, and the SDC sets `set_propagated_clock` so that timing sees the tree's real delays.

## Pin access

Each inverter's input sits in the lower gate band under the met1 jumpers of its output, with an mcon and a met1 pad between two jumpers as part of pin A. Without the pad, OpenROAD's detailed router found no access point for widedrive__inv_8's input at three of the twenty places in a run of the register bank at commit 3b941f8 (DRT-0073), and moving those instances by a site did not help. With the jumpers taken out of the LEF, every input had one, so they were what blocked it. The buffers take their input on the first stage at the cell's left end, where met1 is free.

## Sign-off of a block

The flow's own `make lvs` fails on sky130hd as installed. The register bank is checked by `signoff run signoff/widedrive.toml` instead, whose routed check runs DRC and LVS on build/block/6_final.gds and 6_final.odb with our CDL for our cells. reports/block.md gives the bank's area, wirelength, slack and clock tree, beside the same RTL with the kit's cells in the places of ours.

The routed check judges DRC and LVS only. `signoff run --early` is made for a block's own configuration and refuses the library's, so the bank has no early check. Its taps are held by tools/tap_distance.py, which `make block` runs on build/block/6_final.odb and `make block-wide` on the widened copy's 3_place.odb. It requires a kit tap within 14 um of the centre of every placed cell for the n-well and the p-well of each row that the cell covers, both rows for ours. A well counts the taps of its own row and of the neighbouring row that shares it, as the platform's checkerboard of taps does.

No check judges the bank's SDC (block/constraint.sdc). Its timing at the three corners is reported in reports/block.md and is not a pass mark. `make block` does hold every instance of our cells inside its max_capacitance at the three corners (tools/block_report.py).
