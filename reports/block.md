<!-- Written by tools/block_report.py from the flow runs in /tmp/e7 and /tmp/e8; do not edit. -->
# Register bank: our cells beside the kit's

The register bank holds 32 words of 8 bits (block/make_regbank.py). Its clock tree, word enables and clear are instances of our cells, and OpenROAD-flow-scripts places and routes it on sky130hd. The comparison block is the same RTL with the kit's cell of the same name in each of those places. The clock period is 4 ns (block/constraint.sdc). The clock tree is in the RTL, so CTS is skipped and the clock is propagated through it.

Both blocks were run at commit 3b941f8 + changes on 2026-12-20, on a machine with 8 cores. The timing comes from block/sta.tcl, which reads each block's 6_final.odb, 6_final.sdc and 6_final.spef with the kit's Liberty and ours at each corner. The SPEF is the flow's own extraction at its one RC corner, and it is used at all three Liberty corners. The cell count, core area, utilisation and wirelength are the flow's own figures (6_report.json and 5_2_route.json), and the instances of each listed cell are those of the synthesis report (synth_stat.txt). The routed block must hold the same number of each. The flow itself reads the tt Liberty only, so its repair works at tt and not at the other corners.

Clock latency is the arrival of the rising clock edge at a flip-flop's clock pin, in the setup analysis, and the skew is the greatest latency less the least. The load of an instance is the capacitance that its output drives in the routed block, wire and pins, against the max_capacitance of its cell in the Liberty file of the corner.

## Comparison

The worst setup slack over the three corners is -2.408 ns at ss_100C_1v60 with our cells and -2.187 ns at ss_100C_1v60 with the kit's. The worst hold slack over the three corners is 0.329 ns at ff_n40C_1v95 with our cells and 0.334 ns at ff_n40C_1v95 with the kit's.

| figure | ours | kit's |
|---|---:|---:|
| cells, taps included and fill excluded | 1722 | 1706 |
| instances of the listed cells | 44 | 44 |
| core area (um^2) | 28547 | 27934 |
| utilisation | 51.1% | 51.1% |
| routed wirelength (um) | 44441 | 42538 |

| figure | tt_025C_1v80 ours | tt_025C_1v80 kit's | ss_100C_1v60 ours | ss_100C_1v60 kit's | ff_n40C_1v95 ours | ff_n40C_1v95 kit's |
|---|---:|---:|---:|---:|---:|---:|
| setup slack (ns) | 0.093 | 0.053 | -2.408 | -2.187 | 0.948 | 0.897 |
| setup total negative slack (ns) | 0.000 | 0.000 | -16.363 | -16.362 | 0.000 | 0.000 |
| hold slack (ns) | 0.530 | 0.537 | 1.024 | 1.045 | 0.329 | 0.334 |
| clock latency, greatest (ns) | 0.295 | 0.441 | 0.406 | 0.697 | 0.238 | 0.331 |
| clock skew (ns) | 0.042 | 0.071 | 0.044 | 0.069 | 0.041 | 0.071 |
| largest load / max_capacitance | 9.0% | 10.9% | 28.5% | 17.0% | 7.0% | 8.7% |

Every instance of the listed cells drives no more than its max_capacitance at every corner.

## Block with our cells

| figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---:|---:|---:|
| setup slack (ns) | 0.093 | -2.408 | 0.948 |
| setup total negative slack (ns) | 0.000 | -16.363 | 0.000 |
| hold slack (ns) | 0.530 | 1.024 | 0.329 |
| hold total negative slack (ns) | 0.000 | 0.000 | 0.000 |
| clock latency, least (ns) | 0.253 | 0.363 | 0.197 |
| clock latency, greatest (ns) | 0.295 | 0.406 | 0.238 |
| clock skew (ns) | 0.042 | 0.044 | 0.041 |

| cell | instances | largest load at tt (pF) | max_capacitance tt / ss / ff (pF) | largest load / max_capacitance |
|---|---:|---:|---|---|
| widedrive__buf_8 | 17 | 0.0826 (u_clr0_0) | 1.277 / 1.037 / 1.421 | 7.9% (u_clr0_0 at ss_100C_1v60) |
| widedrive__clkbuf_16 | 1 | 0.0815 (u_clk0_0) | 2.860 / 1.927 / 3.241 | 4.2% (u_clk0_0 at ss_100C_1v60) |
| widedrive__clkinv_16 | 6 | 0.2641 (u_clk2_2) | 2.941 / 0.890 / 3.828 | 28.5% (u_clk2_2 at ss_100C_1v60) |
| widedrive__inv_8 | 20 | 0.0030 (u_we_3) | 1.263 / 0.377 / 1.413 | 0.8% (u_we_3 at ss_100C_1v60) |

## Block with the kit's cells

| figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---:|---:|---:|
| setup slack (ns) | 0.053 | -2.187 | 0.897 |
| setup total negative slack (ns) | 0.000 | -16.362 | 0.000 |
| hold slack (ns) | 0.537 | 1.045 | 0.334 |
| hold total negative slack (ns) | 0.000 | 0.000 | 0.000 |
| clock latency, least (ns) | 0.370 | 0.628 | 0.260 |
| clock latency, greatest (ns) | 0.441 | 0.697 | 0.331 |
| clock skew (ns) | 0.071 | 0.069 | 0.071 |

| cell | instances | largest load at tt (pF) | max_capacitance tt / ss / ff (pF) | largest load / max_capacitance |
|---|---:|---:|---|---|
| sky130_fd_sc_hd__buf_8 | 17 | 0.0778 (u_clr0_0) | 5.000 / 5.000 / 5.000 | 1.6% (u_clr0_0 at ff_n40C_1v95) |
| sky130_fd_sc_hd__clkbuf_16 | 1 | 0.0828 (u_clk0_0) | 1.532 / 1.017 / 1.954 | 8.2% (u_clk0_0 at ss_100C_1v60) |
| sky130_fd_sc_hd__clkinv_16 | 6 | 0.2567 (u_clk2_2) | 2.348 / 1.454 / 2.979 | 17.0% (u_clk2_2 at ss_100C_1v60) |
| sky130_fd_sc_hd__inv_8 | 20 | 0.0036 (u_we_23) | 1.035 / 0.661 / 1.351 | 0.5% (u_we_23 at ss_100C_1v60) |
