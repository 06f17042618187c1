<!-- Written by tools/block_report.py from the flow runs in build/block/flow and build/block_kit/flow; do not edit. -->
# Register bank: our cells beside the kit's

The register bank holds 32 words of 8 bits (block/make_regbank.py). Its clock tree, word enables and clear are instances of our cells, and OpenROAD-flow-scripts places and routes it on sky130hd. The comparison block is the same RTL with the kit's cell of the same name in each of those places. The clock period is 10 ns (block/constraint.sdc). The clock tree is in the RTL, so CTS is skipped and the clock is propagated through it. Our block fixes its corner pairs near the core's middle (block/corner_pairs.tcl), and the kit's block, whose cells are one row high, leaves every cell to the placer.

Both blocks were run at commit 9df5e92 on 2026-12-21, on a machine with 8 cores. The timing comes from block/sta.tcl, which reads each block's 6_final.odb, 6_final.sdc and 6_final.spef with the kit's Liberty and ours at each corner. The SPEF is the flow's own extraction at its one RC corner, and it is used at all three Liberty corners. The cell count, core area, utilisation and wirelength are the flow's own figures (6_report.json and 5_2_route.json), and the instances of each listed cell are those of the synthesis report (synth_stat.txt). The routed block must hold the same number of each. The flow itself reads the tt Liberty only, so its repair works at tt and not at the other corners.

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
| clock latency, greatest (ns) | 0.381 | 0.477 | 0.544 | 0.772 | 0.305 | 0.353 |
| clock skew (ns) | 0.061 | 0.062 | 0.060 | 0.065 | 0.061 | 0.063 |
| largest load / max_capacitance | 15.0% | 13.7% | 18.5% | 21.1% | 13.5% | 10.7% |

Every instance of the listed cells drives no more than its max_capacitance at every corner.

## Clock latency against the Liberty tables

At each corner block/sta.tcl follows the rising clock edge in the setup analysis to the flip-flop clock pin with the greatest latency. For every cell arc on the way it prints the input transition, the total load and the effective capacitance that OpenSTA's delay calculator found for the arc's edge (report_dcalc), and the arc's delay and output edge. We look up cell_rise or cell_fall, by the output edge, in the Liberty file of the corner at that transition and effective capacitance, bilinearly and with the end intervals extended outside the grid, as the timer does. OpenSTA's figure is the latency less its source latency, the delay of the clock port's driving cell and the wire delays, which is the sum of its arc delays.

We compare arc by arc and not the sums, because an error in one arc could hide in the sum. Each arc must be within 0.05% of OpenSTA's delay. The largest difference here is -0.0008% (u_clk2_2 with our cells at tt_025C_1v80), about the rounding of the printed figures to six decimals. The other edge's table lies at least 0.23% from OpenSTA's delay at every arc (closest at u_clk2_3 with the kit's cells at tt_025C_1v80), so a swapped cell_rise and cell_fall fails everywhere, and a doubled effective load moves an arc by at least 20.8% (u_clk0_0 with our cells at ss_100C_1v60). Every look-up lies inside its grid.

The recomputation takes the effective capacitance and not the total load, because the wire resistance of the leaf nets shields much of their far capacitance. The leaf inverter's effective capacitance is 41% to 74% of its total load, and at the total loads the recomputed sums would be 7.2% to 20.0% above OpenSTA's.

| block | corner | latency (ns) | wires (ns) | OpenSTA, cell arcs (ns) | Liberty recomputation (ns) | difference (ps) | largest arc difference |
|---|---|---:|---:|---:|---:|---:|---|
| ours | tt_025C_1v80 | 0.380815 | 0.077241 | 0.253560 | 0.253560 | -0.0001 | -0.0008% (u_clk2_2) |
| ours | ss_100C_1v60 | 0.543596 | 0.074200 | 0.386030 | 0.386029 | -0.0010 | -0.0004% (u_clk2_2) |
| ours | ff_n40C_1v95 | 0.305041 | 0.078176 | 0.190676 | 0.190675 | -0.0005 | -0.0006% (u_clk0_0) |
| kit's | tt_025C_1v80 | 0.477327 | 0.077492 | 0.373055 | 0.373054 | -0.0007 | -0.0005% (u_clk1_1) |
| kit's | ss_100C_1v60 | 0.771788 | 0.074970 | 0.650367 | 0.650367 | -0.0005 | -0.0002% (u_clk1_1) |
| kit's | ff_n40C_1v95 | 0.352863 | 0.078543 | 0.255291 | 0.255291 | -0.0001 | -0.0006% (u_clk1_1) |

## Block with our cells

| figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---:|---:|---:|
| setup slack (ns) | 2.709 | -0.222 | 3.951 |
| setup total negative slack (ns) | 0.000 | -0.610 | 0.000 |
| hold slack (ns) | 0.522 | 1.023 | 0.323 |
| hold total negative slack (ns) | 0.000 | 0.000 | 0.000 |
| clock latency, least (ns) | 0.320 | 0.484 | 0.244 |
| clock latency, greatest (ns) | 0.381 | 0.544 | 0.305 |
| clock skew (ns) | 0.061 | 0.060 | 0.061 |

| cell | instances | largest load at tt (pF) | max_capacitance tt / ss / ff (pF) | largest load / max_capacitance |
|---|---:|---:|---|---|
| widedrive__buf_8 | 17 | 0.1959 (u_clr0_0) | 1.304 / 1.050 / 1.468 | 18.5% (u_clr0_0 at ss_100C_1v60) |
| widedrive__clkbuf_16 | 1 | 0.0819 (u_clk0_0) | 2.862 / 1.939 / 3.246 | 4.2% (u_clk0_0 at ss_100C_1v60) |
| widedrive__clkinv_16 | 6 | 0.2374 (u_clk2_2) | 3.050 / 1.946 / 4.007 | 11.7% (u_clk2_2 at ss_100C_1v60) |
| widedrive__inv_8 | 24 | 0.1306 (u_clr1_0) | 1.306 / 1.053 / 1.469 | 12.1% (u_clr1_0 at ss_100C_1v60) |

## Block with the kit's cells

| figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---:|---:|---:|
| setup slack (ns) | 2.885 | -0.004 | 4.039 |
| setup total negative slack (ns) | 0.000 | -0.004 | 0.000 |
| hold slack (ns) | 0.531 | 1.040 | 0.332 |
| hold total negative slack (ns) | 0.000 | 0.000 | 0.000 |
| clock latency, least (ns) | 0.416 | 0.706 | 0.290 |
| clock latency, greatest (ns) | 0.477 | 0.772 | 0.353 |
| clock skew (ns) | 0.062 | 0.065 | 0.063 |

| cell | instances | largest load at tt (pF) | max_capacitance tt / ss / ff (pF) | largest load / max_capacitance |
|---|---:|---:|---|---|
| sky130_fd_sc_hd__buf_8 | 17 | 0.1688 (u_clr0_0) | 5.000 / 5.000 / 5.000 | 3.4% (u_clr0_0 at ff_n40C_1v95) |
| sky130_fd_sc_hd__clkbuf_16 | 1 | 0.0830 (u_clk0_0) | 1.532 / 1.017 / 1.954 | 8.2% (u_clk0_0 at ss_100C_1v60) |
| sky130_fd_sc_hd__clkinv_16 | 6 | 0.2620 (u_clk2_3) | 2.348 / 1.454 / 2.979 | 17.3% (u_clk2_3 at ss_100C_1v60) |
| sky130_fd_sc_hd__inv_8 | 24 | 0.1420 (u_clr1_6) | 1.035 / 0.661 / 1.351 | 21.1% (u_clr1_6 at ss_100C_1v60) |
