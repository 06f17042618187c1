<!-- Written by tools/block_report.py from the flow runs in build/block/flow and build/block_kit/flow; do not edit. -->
# Register bank: our cells beside the kit's

The register bank holds 32 words of 8 bits (block/make_regbank.py). Its clock tree, word enables and clear are instances of our cells, and OpenROAD-flow-scripts places and routes it on sky130hd. The comparison block is the same RTL with the kit's cell of the same name in each of those places. The kit has no inv_24, so its inv_16 takes that place. The clock period is 10 ns (block/constraint.sdc). The clock tree is in the RTL, so CTS is skipped and the clock is propagated through it. Our block fixes its corner pairs near the core's middle (block/corner_pairs.tcl), and the kit's block, whose cells are one row high, leaves every cell to the placer.

Both blocks were run at commit b7d9a42 on 2026-12-21, on a machine with 8 cores. The timing comes from block/sta.tcl, which reads each block's 6_final.odb, 6_final.sdc and 6_final.spef with the kit's Liberty and ours at each corner. The SPEF is the flow's own extraction at its one RC corner, and it is used at all three Liberty corners. The cell count, core area, utilisation and wirelength are the flow's own figures (6_report.json and 5_2_route.json), and the instances of each listed cell are those of the synthesis report (synth_stat.txt). The routed block must hold the same number of each. The flow itself reads the tt Liberty only, so its repair works at tt and not at the other corners.

Clock latency is the arrival of the rising clock edge at a flip-flop's clock pin, in the setup analysis, and the skew is the greatest latency less the least. The load of an instance is the capacitance that its output drives in the routed block, wire and pins, against the max_capacitance of its cell in the Liberty file of the corner.

## Comparison

The worst setup slack over the three corners is -0.472 ns at ss_100C_1v60 with our cells and -0.501 ns at ss_100C_1v60 with the kit's. The worst hold slack over the three corners is 0.327 ns at ff_n40C_1v95 with our cells and 0.335 ns at ff_n40C_1v95 with the kit's.

| figure | ours | kit's |
|---|---:|---:|
| cells, taps included and fill excluded | 1546 | 1543 |
| instances of the listed cells | 48 | 48 |
| core area (um^2) | 28858 | 27858 |
| utilisation | 47.1% | 47.1% |
| routed wirelength (um) | 44494 | 44146 |

| figure | tt_025C_1v80 ours | tt_025C_1v80 kit's | ss_100C_1v60 ours | ss_100C_1v60 kit's | ff_n40C_1v95 ours | ff_n40C_1v95 kit's |
|---|---:|---:|---:|---:|---:|---:|
| setup slack (ns) | 2.677 | 2.670 | -0.472 | -0.501 | 3.852 | 3.958 |
| setup total negative slack (ns) | 0.000 | 0.000 | -0.980 | -0.832 | 0.000 | 0.000 |
| hold slack (ns) | 0.528 | 0.536 | 1.022 | 1.046 | 0.327 | 0.335 |
| clock latency, greatest (ns) | 0.371 | 0.472 | 0.537 | 0.762 | 0.294 | 0.350 |
| clock skew (ns) | 0.047 | 0.058 | 0.045 | 0.058 | 0.048 | 0.059 |
| largest load / max_capacitance | 38.7% | 12.0% | 47.6% | 18.7% | 34.9% | 9.3% |

Every instance of the listed cells drives no more than its max_capacitance at every corner.

## Clock latency against the Liberty tables

At each corner block/sta.tcl follows the rising clock edge in the setup analysis to the flip-flop clock pin with the greatest latency. For every cell arc on the way it prints the input transition, the total load and the effective capacitance that OpenSTA's delay calculator found for the arc's edge (report_dcalc), and the arc's delay and output edge. We look up cell_rise or cell_fall, by the output edge, in the Liberty file of the corner at that transition and effective capacitance, bilinearly and with the end intervals extended outside the grid, as the timer does. OpenSTA's figure is the latency less its source latency, the delay of the clock port's driving cell and the wire delays, which is the sum of its arc delays.

We compare arc by arc and not the sums, because an error in one arc could hide in the sum. Each arc must be within 0.05% of OpenSTA's delay. The largest difference here is -0.0006% (u_clk1_1 with our cells at ss_100C_1v60), about the rounding of the printed figures to six decimals. The other edge's table lies at least 0.20% from OpenSTA's delay at every arc (closest at u_clk2_1 with the kit's cells at tt_025C_1v80), so a swapped cell_rise and cell_fall fails everywhere, and a doubled effective load moves an arc by at least 23.1% (u_clk0_0 with our cells at ss_100C_1v60). Every look-up lies inside its grid.

The recomputation takes the effective capacitance and not the total load, because the wire resistance of the leaf nets shields much of their far capacitance. The leaf inverter's effective capacitance is 43% to 72% of its total load, and at the total loads the recomputed sums would be 5.8% to 20.1% above OpenSTA's.

| block | corner | latency (ns) | wires (ns) | OpenSTA, cell arcs (ns) | Liberty recomputation (ns) | difference (ps) | largest arc difference |
|---|---|---:|---:|---:|---:|---:|---|
| ours | tt_025C_1v80 | 0.371330 | 0.050391 | 0.268153 | 0.268153 | -0.0001 | +0.0006% (u_clk1_1) |
| ours | ss_100C_1v60 | 0.536682 | 0.048708 | 0.399467 | 0.399467 | +0.0003 | -0.0006% (u_clk1_1) |
| ours | ff_n40C_1v95 | 0.293635 | 0.051121 | 0.204272 | 0.204271 | -0.0009 | -0.0006% (u_clk0_0) |
| kit's | tt_025C_1v80 | 0.471881 | 0.083815 | 0.359113 | 0.359112 | -0.0009 | -0.0004% (u_clk2_1) |
| kit's | ss_100C_1v60 | 0.761707 | 0.079857 | 0.632056 | 0.632056 | -0.0000 | +0.0002% (u_clk1_0) |
| kit's | ff_n40C_1v95 | 0.350014 | 0.084911 | 0.244547 | 0.244547 | +0.0000 | +0.0005% (u_clk0_0) |

## Block with our cells

| figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---:|---:|---:|
| setup slack (ns) | 2.677 | -0.472 | 3.852 |
| setup total negative slack (ns) | 0.000 | -0.980 | 0.000 |
| hold slack (ns) | 0.528 | 1.022 | 0.327 |
| hold total negative slack (ns) | 0.000 | 0.000 | 0.000 |
| clock latency, least (ns) | 0.324 | 0.491 | 0.246 |
| clock latency, greatest (ns) | 0.371 | 0.537 | 0.294 |
| clock skew (ns) | 0.047 | 0.045 | 0.048 |

| cell | instances | largest load at tt (pF) | max_capacitance tt / ss / ff (pF) | largest load / max_capacitance |
|---|---:|---:|---|---|
| widedrive__buf_8 | 8 | 0.5052 (u_clr0_0) | 1.304 / 1.050 / 1.468 | 47.6% (u_clr0_0 at ss_100C_1v60) |
| widedrive__clkbuf_16 | 1 | 0.0968 (u_clk0_0) | 2.862 / 1.939 / 3.246 | 5.0% (u_clk0_0 at ss_100C_1v60) |
| widedrive__clkinv_16 | 6 | 0.2278 (u_clk2_2) | 3.050 / 1.946 / 4.007 | 11.2% (u_clk2_2 at ss_100C_1v60) |
| widedrive__inv_16 | 6 | 0.0777 (u_we_2) | 2.554 / 2.068 / 2.868 | 3.7% (u_we_2 at ss_100C_1v60) |
| widedrive__inv_24 | 15 | 0.1240 (u_clr1_0) | 3.608 / 2.939 / 4.039 | 4.1% (u_clr1_0 at ss_100C_1v60) |
| widedrive__inv_4 | 6 | 0.0638 (u_we_19) | 0.681 / 0.543 / 0.772 | 11.7% (u_we_19 at ss_100C_1v60) |
| widedrive__inv_8 | 6 | 0.0812 (u_we_3) | 1.306 / 1.053 / 1.469 | 7.7% (u_we_3 at ss_100C_1v60) |

## Block with the kit's cells

| figure | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---:|---:|---:|
| setup slack (ns) | 2.670 | -0.501 | 3.958 |
| setup total negative slack (ns) | 0.000 | -0.832 | 0.000 |
| hold slack (ns) | 0.536 | 1.046 | 0.335 |
| hold total negative slack (ns) | 0.000 | 0.000 | 0.000 |
| clock latency, least (ns) | 0.414 | 0.704 | 0.291 |
| clock latency, greatest (ns) | 0.472 | 0.762 | 0.350 |
| clock skew (ns) | 0.058 | 0.058 | 0.059 |

| cell | instances | largest load at tt (pF) | max_capacitance tt / ss / ff (pF) | largest load / max_capacitance |
|---|---:|---:|---|---|
| sky130_fd_sc_hd__buf_8 | 8 | 0.3188 (u_clr0_0) | 5.000 / 5.000 / 5.000 | 6.4% (u_clr0_0 at ff_n40C_1v95) |
| sky130_fd_sc_hd__clkbuf_16 | 1 | 0.0813 (u_clk0_0) | 1.532 / 1.017 / 1.954 | 8.1% (u_clk0_0 at ss_100C_1v60) |
| sky130_fd_sc_hd__clkinv_16 | 6 | 0.2426 (u_clk2_1) | 2.348 / 1.454 / 2.979 | 16.0% (u_clk2_1 at ss_100C_1v60) |
| sky130_fd_sc_hd__inv_16 | 21 | 0.1267 (u_clr1_5) | 1.682 / 1.126 / 2.120 | 11.0% (u_clr1_5 at ss_100C_1v60) |
| sky130_fd_sc_hd__inv_4 | 6 | 0.0676 (u_we_19) | 0.563 / 0.361 / 0.734 | 18.7% (u_we_19 at ss_100C_1v60) |
| sky130_fd_sc_hd__inv_8 | 6 | 0.0808 (u_we_23) | 1.035 / 0.661 / 1.351 | 12.2% (u_we_23 at ss_100C_1v60) |
