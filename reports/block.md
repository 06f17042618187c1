<!-- Written by tools/block_report.py from the flow runs in build/block/flow and build/block_kit/flow; do not edit. -->
# Register bank: our cells beside the kit's

The register bank holds 32 words of 8 bits (block/make_regbank.py). Its clock tree, word enables and clear are instances of our cells, and OpenROAD-flow-scripts places and routes it on sky130hd. The comparison block is the same RTL with the kit's cell of the same name in each of those places. The clock period is 10 ns (block/constraint.sdc). The clock tree is in the RTL, so CTS is skipped and the clock is propagated through it. Our block fixes its corner pairs near the core's middle (block/corner_pairs.tcl), and the kit's block, whose cells are one row high, leaves every cell to the placer.

Both blocks were run at commit 93d529c on 2026-12-20, on a machine with 8 cores. The timing comes from block/sta.tcl, which reads each block's 6_final.odb, 6_final.sdc and 6_final.spef with the kit's Liberty and ours at each corner. The SPEF is the flow's own extraction at its one RC corner, and it is used at all three Liberty corners. The cell count, core area, utilisation and wirelength are the flow's own figures (6_report.json and 5_2_route.json), and the instances of each listed cell are those of the synthesis report (synth_stat.txt). The routed block must hold the same number of each. The flow itself reads the tt Liberty only, so its repair works at tt and not at the other corners.

Clock latency is the arrival of the rising clock edge at a flip-flop's clock pin, in the setup analysis, and the skew is the greatest latency less the least. The load of an instance is the capacitance that its output drives in the routed block, wire and pins, against the max_capacitance of its cell in the Liberty file of the corner.

## Comparison

The worst setup slack over the three corners is -0.222 ns at ss_100C_1v60 with our cells and -0.004 ns at ss_100C_1v60 with the kit's. The worst hold slack over the three corners is 0.323 ns at ff_n40C_1v95 with our cells and 0.332 ns at ff_n40C_1v95 with the kit's.

| figure | ours | kit's |
|---|---:|---:|
| cells, taps included and fill excluded | 1566 | 1558 |
| instances of the listed cells | 48 | 48 |
| core area (um^2) | 28625 | 27934 |
| utilisation | 46.6% | 47.0% |
| routed wirelength (um) | 42608 | 41934 |

| figure | tt_025C_1v80 ours | tt_025C_1v80 kit's | ss_100C_1v60 ours | ss_100C_1v60 kit's | ff_n40C_1v95 ours | ff_n40C_1v95 kit's |
|---|---:|---:|---:|---:|---:|---:|
| setup slack (ns) | 2.709 | 2.885 | -0.222 | -0.004 | 3.951 | 4.039 |
| setup total negative slack (ns) | 0.000 | 0.000 | -0.610 | -0.004 | 0.000 | 0.000 |
| hold slack (ns) | 0.522 | 0.531 | 1.023 | 1.040 | 0.323 | 0.332 |
| clock latency, greatest (ns) | 0.310 | 0.436 | 0.419 | 0.693 | 0.255 | 0.325 |
| clock skew (ns) | 0.061 | 0.062 | 0.060 | 0.065 | 0.061 | 0.063 |
| largest load / max_capacitance | 15.3% | 13.7% | 33.9% | 21.1% | 13.9% | 10.7% |

Every instance of the listed cells drives no more than its max_capacitance at every corner.

## Block with our cells

| figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---:|---:|---:|
| setup slack (ns) | 2.709 | -0.222 | 3.951 |
| setup total negative slack (ns) | 0.000 | -0.610 | 0.000 |
| hold slack (ns) | 0.522 | 1.023 | 0.323 |
| hold total negative slack (ns) | 0.000 | 0.000 | 0.000 |
| clock latency, least (ns) | 0.249 | 0.360 | 0.194 |
| clock latency, greatest (ns) | 0.310 | 0.419 | 0.255 |
| clock skew (ns) | 0.061 | 0.060 | 0.061 |

| cell | instances | largest load at tt (pF) | max_capacitance tt / ss / ff (pF) | largest load / max_capacitance |
|---|---:|---:|---|---|
| widedrive__buf_8 | 17 | 0.1959 (u_clr0_0) | 1.277 / 1.037 / 1.421 | 18.7% (u_clr0_0 at ss_100C_1v60) |
| widedrive__clkbuf_16 | 1 | 0.0819 (u_clk0_0) | 2.860 / 1.927 / 3.241 | 4.2% (u_clk0_0 at ss_100C_1v60) |
| widedrive__clkinv_16 | 6 | 0.2374 (u_clk2_2) | 2.941 / 0.890 / 3.828 | 25.5% (u_clk2_2 at ss_100C_1v60) |
| widedrive__inv_8 | 24 | 0.1306 (u_clr1_0) | 1.263 / 0.377 / 1.413 | 33.9% (u_clr1_0 at ss_100C_1v60) |

## Block with the kit's cells

| figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---:|---:|---:|
| setup slack (ns) | 2.885 | -0.004 | 4.039 |
| setup total negative slack (ns) | 0.000 | -0.004 | 0.000 |
| hold slack (ns) | 0.531 | 1.040 | 0.332 |
| hold total negative slack (ns) | 0.000 | 0.000 | 0.000 |
| clock latency, least (ns) | 0.374 | 0.628 | 0.263 |
| clock latency, greatest (ns) | 0.436 | 0.693 | 0.325 |
| clock skew (ns) | 0.062 | 0.065 | 0.063 |

| cell | instances | largest load at tt (pF) | max_capacitance tt / ss / ff (pF) | largest load / max_capacitance |
|---|---:|---:|---|---|
| sky130_fd_sc_hd__buf_8 | 17 | 0.1688 (u_clr0_0) | 5.000 / 5.000 / 5.000 | 3.4% (u_clr0_0 at ff_n40C_1v95) |
| sky130_fd_sc_hd__clkbuf_16 | 1 | 0.0830 (u_clk0_0) | 1.532 / 1.017 / 1.954 | 8.2% (u_clk0_0 at ss_100C_1v60) |
| sky130_fd_sc_hd__clkinv_16 | 6 | 0.2620 (u_clk2_3) | 2.348 / 1.454 / 2.979 | 17.3% (u_clk2_3 at ss_100C_1v60) |
| sky130_fd_sc_hd__inv_8 | 24 | 0.1420 (u_clr1_6) | 1.035 / 0.661 / 1.351 | 21.1% (u_clr1_6 at ss_100C_1v60) |
