<!-- Written by benches/tspc/study.py report from the tables in build/tspc; do not edit. -->
# TSPC load bench: our clock cells beside the kit's

Each clock cell drives a shift register of TSPC flip-flops on a supply with bond wires, as doc/tspc_bench.md describes. Our clkbuf_16 and clkinv_16 run beside the kit's cells of the same names, each extracted with rc, through `signoff sim` on build/tspc/tspc_ours.toml and build/tspc/tspc_kit.toml, which benches/tspc/configs.py writes. The corners are those of signoff/widedrive.limits.toml. A figure that misses a row of the specification (glitch margins below 0, slope_ratio above 1, trend_ok below 1) or the 500 MHz run's rule (run_wrong_bits above 0) is marked as a miss beside its value. Each table names its run: the commit, with "+ changes" where the tree differed from it, and the date.

## Misses

- widedrive__clkbuf_16 at tt_025C_1v80, make tspc-kit: glitch_run_margin_mv = -9.548 (miss, below 0)
- sky130_fd_sc_hd__clkbuf_16 at tt_025C_1v80, make tspc-kit: glitch_run_margin_mv = -2.221 (miss, below 0)
- widedrive__clkinv_16 at tt_025C_1v80, make tspc-kit: glitch_run_margin_mv = -6.090 (miss, below 0)
- sky130_fd_sc_hd__clkinv_16 at tt_025C_1v80, make tspc-kit: glitch_run_margin_mv = -3.134 (miss, below 0)
- widedrive__clkinv_16 at ss_100C_1v60, make tspc-kit: glitch_run_margin_mv = -0.4260 (miss, below 0)
- widedrive__clkbuf_16 at ff_n40C_1v95, make tspc-kit: glitch_run_margin_mv = -17.45 (miss, below 0)
- sky130_fd_sc_hd__clkbuf_16 at ff_n40C_1v95, make tspc-kit: glitch_run_margin_mv = -11.55 (miss, below 0)
- sky130_fd_sc_hd__clkbuf_16 at ff_n40C_1v95, make tspc-kit: slope_ratio = 1.048 (miss, above 1)
- widedrive__clkinv_16 at ff_n40C_1v95, make tspc-kit: glitch_run_margin_mv = -11.17 (miss, below 0)
- sky130_fd_sc_hd__clkinv_16 at ff_n40C_1v95, make tspc-kit: glitch_run_margin_mv = -7.894 (miss, below 0)
- widedrive__clkbuf_16 at tt_025C_1v80, make tspc96: slope_ratio = 1.292 (miss, above 1)
- sky130_fd_sc_hd__clkbuf_16 at tt_025C_1v80, make tspc96: slope_ratio = 1.792 (miss, above 1)
- widedrive__clkinv_16 at tt_025C_1v80, make tspc96: slope_ratio = 1.148 (miss, above 1)
- sky130_fd_sc_hd__clkinv_16 at tt_025C_1v80, make tspc96: slope_ratio = 1.329 (miss, above 1)

## 32-bit register

Run: commit 35384fc, 2026-12-20 19:50 UTC, ngspice-45, 8 signoff sims at once, 267 s wall.

### tt_025C_1v80

| figure | widedrive__clkbuf_16 | sky130_fd_sc_hd__clkbuf_16 | widedrive__clkinv_16 | sky130_fd_sc_hd__clkinv_16 |
|---|---:|---:|---:|---:|
| fmax_ideal_mhz | 6463.7 | 6463.7 | 6463.7 | 6463.7 |
| cs_ff | 247.9 | 239.6 | 259.2 | 257.9 |
| rise_ideal_ps | 175.0 | 259.5 | 137.2 | 169.3 |
| cs_nodes_ff | 286.0 | 285.7 | 287.7 | 288.5 |
| cd_ff | 2250 | 2250 | 2250 | 2250 |
| cd_rail_ff | 2.363 | 2.869 | 2.157 | 3.247 |
| f0_mhz | 724.8 | 724.5 | 727.3 | 727.3 |
| q | 16.33 | 16.11 | 16.43 | 16.30 |
| bound_mv | 89.32 | 86.62 | 92.97 | 92.57 |
| rseries_ohm_1 | 0 | 0 | 0 | 0 |
| rise_ps_1 | 195.6 | 285.2 | 160.2 | 193.9 |
| glitch_edge_mv_1 | 80.51 | 75.46 | 84.70 | 83.31 |
| rseries_ohm_2 | 630 | 630 | 630 | 630 |
| rise_ps_2 | 337.7 | 437.8 | 317.2 | 339.4 |
| glitch_edge_mv_2 | 72.90 | 69.18 | 75.46 | 74.61 |
| rseries_ohm_3 | 1600 | 1600 | 1600 | 1600 |
| rise_ps_3 | 639.1 | 697.5 | 621.1 | 639.2 |
| glitch_edge_mv_3 | 61.45 | 58.97 | 62.62 | 61.86 |
| glitch_edge_mv | 80.51 | 75.46 | 84.70 | 83.31 |
| glitch_run_mv | 98.86 | 88.84 | 99.06 | 95.70 |
| glitch_run_late_mv | 48.50 | 46.86 | 46.51 | 45.77 |
| run_wrong_bits | 0 | 0 | 0 | 0 |
| glitch_edge_margin_mv | 8.803 | 11.16 | 8.270 | 9.258 |
| glitch_run_margin_mv | -9.548 (miss, below 0) | -2.221 (miss, below 0) | -6.090 (miss, below 0) | -3.134 (miss, below 0) |
| slope_ratio | 0.6322 | 0.9218 | 0.5179 | 0.6266 |
| trend_ok | 1 | 1 | 1 | 1 |
| bench_cpu_s | 121.0 | 133.5 | 114.5 | 129.0 |

### ss_100C_1v60

| figure | widedrive__clkbuf_16 | sky130_fd_sc_hd__clkbuf_16 | widedrive__clkinv_16 | sky130_fd_sc_hd__clkinv_16 |
|---|---:|---:|---:|---:|
| fmax_ideal_mhz | 4273.8 | 4273.8 | 4273.8 | 4273.8 |
| cs_ff | 254.4 | 246.6 | 266.0 | 264.5 |
| rise_ideal_ps | 219.4 | 358.6 | 158.6 | 217.2 |
| cs_nodes_ff | 286.0 | 285.7 | 287.7 | 288.5 |
| cd_ff | 2250 | 2250 | 2250 | 2250 |
| cd_rail_ff | 2.363 | 2.869 | 2.157 | 3.247 |
| f0_mhz | 717.2 | 717.0 | 719.6 | 719.6 |
| q | 35.98 | 34.72 | 36.71 | 36.07 |
| bound_mv | 81.28 | 79.03 | 84.58 | 84.15 |
| rseries_ohm_1 | 0 | 0 | 0 | 0 |
| rise_ps_1 | 252.2 | 393.7 | 191.3 | 259.6 |
| glitch_edge_mv_1 | 68.77 | 62.38 | 73.17 | 70.86 |
| rseries_ohm_2 | 630 | 630 | 630 | 630 |
| rise_ps_2 | 401.3 | 494.0 | 372.4 | 404.5 |
| glitch_edge_mv_2 | 62.11 | 57.00 | 64.89 | 63.29 |
| rseries_ohm_3 | 1600 | 1600 | 1600 | 1600 |
| rise_ps_3 | 635.0 | 716.1 | 612.9 | 637.8 |
| glitch_edge_mv_3 | 50.59 | 47.10 | 51.57 | 50.23 |
| glitch_edge_mv | 68.77 | 62.38 | 73.17 | 70.86 |
| glitch_run_mv | 75.93 | 65.29 | 85.00 | 78.89 |
| glitch_run_late_mv | 38.25 | 35.40 | 42.99 | 41.74 |
| run_wrong_bits | 0 | 0 | 0 | 0 |
| glitch_edge_margin_mv | 12.51 | 16.64 | 11.40 | 13.30 |
| glitch_run_margin_mv | 5.350 | 13.74 | -0.4260 (miss, below 0) | 5.262 |
| slope_ratio | 0.5390 | 0.8414 | 0.4088 | 0.5547 |
| trend_ok | 1 | 1 | 1 | 1 |
| bench_cpu_s | 129.7 | 140.4 | 114.6 | 129.2 |

### ff_n40C_1v95

| figure | widedrive__clkbuf_16 | sky130_fd_sc_hd__clkbuf_16 | widedrive__clkinv_16 | sky130_fd_sc_hd__clkinv_16 |
|---|---:|---:|---:|---:|
| fmax_ideal_mhz | 8639.9 | 8639.9 | 8639.9 | 8639.9 |
| cs_ff | 240.2 | 231.3 | 251.4 | 249.3 |
| rise_ideal_ps | 144.3 | 217.0 | 117.8 | 144.1 |
| cs_nodes_ff | 286.0 | 285.7 | 287.7 | 288.5 |
| cd_ff | 2250 | 2250 | 2250 | 2250 |
| cd_rail_ff | 2.363 | 2.869 | 2.157 | 3.247 |
| f0_mhz | 725.3 | 725.1 | 727.9 | 727.9 |
| q | 12.22 | 12.10 | 12.25 | 12.18 |
| bound_mv | 94.06 | 90.87 | 98.00 | 97.24 |
| rseries_ohm_1 | 0 | 0 | 0 | 0 |
| rise_ps_1 | 159.3 | 242.5 | 133.0 | 161.3 |
| glitch_edge_mv_1 | 86.79 | 81.73 | 91.02 | 89.48 |
| rseries_ohm_2 | 630 | 630 | 630 | 630 |
| rise_ps_2 | 335.3 | 403.1 | 318.9 | 340.3 |
| glitch_edge_mv_2 | 78.71 | 75.39 | 81.28 | 80.47 |
| rseries_ohm_3 | 1600 | 1600 | 1600 | 1600 |
| rise_ps_3 | 623.3 | 677.2 | 608.5 | 626.1 |
| glitch_edge_mv_3 | 68.84 | 66.76 | 70.19 | 69.56 |
| glitch_edge_mv | 86.79 | 81.73 | 91.02 | 89.48 |
| glitch_run_mv | 111.5 | 102.4 | 109.2 | 105.1 |
| glitch_run_late_mv | 54.99 | 52.85 | 53.70 | 52.56 |
| run_wrong_bits | 0 | 0 | 0 | 0 |
| glitch_edge_margin_mv | 7.271 | 9.142 | 6.985 | 7.762 |
| glitch_run_margin_mv | -17.45 (miss, below 0) | -11.55 (miss, below 0) | -11.17 (miss, below 0) | -7.894 (miss, below 0) |
| slope_ratio | 0.6882 | 1.048 (miss, above 1) | 0.5747 | 0.6970 |
| trend_ok | 1 | 1 | 1 | 1 |
| bench_cpu_s | 127.5 | 145.0 | 119.2 | 133.9 |

## 96-bit register at tt

Run: commit 787c0a4, 2026-12-20 18:14 UTC, ngspice-45, 2 signoff sims at once, 5343 s wall.

At 96 bits no Cd meets both the 700 to 800 MHz window of f0 and Cd of at least 4 Cs, so this run takes Cd = 4 Cs and reports f0_mhz and q without bounding them (design review R18). fmax_ideal_mhz is searched on the 96-bit register itself, and slope_ratio is taken against it.

### tt_025C_1v80

| figure | widedrive__clkbuf_16 | sky130_fd_sc_hd__clkbuf_16 | widedrive__clkinv_16 | sky130_fd_sc_hd__clkinv_16 |
|---|---:|---:|---:|---:|
| fmax_ideal_mhz | 4213.5 | 4213.5 | 4213.5 | 4213.5 |
| cs_ff | 644.6 | 636.8 | 657.0 | 653.4 |
| rise_ideal_ps | 440.1 | 680.5 | 368.5 | 456.4 |
| cs_nodes_ff | 838.6 | 838.2 | 840.3 | 841.0 |
| cd_ff | 2579 | 2547 | 2628 | 2613 |
| cd_rail_ff | 2.363 | 2.869 | 2.157 | 3.247 |
| f0_mhz | 653.3 | 657.1 | 649.7 | 651.2 |
| q | 6.664 | 6.596 | 6.722 | 6.689 |
| bound_mv | 180 | 180 | 180 | 180 |
| rseries_ohm_1 | 0 | 0 | 0 | 0 |
| rise_ps_1 | 613.1 | 850.4 | 545.1 | 630.6 |
| glitch_edge_mv_1 | 144.5 | 129.3 | 148.5 | 143.0 |
| rseries_ohm_2 | 630 | 630 | 630 | 630 |
| rise_ps_2 | 1031 | 1185 | 988.4 | 1037 |
| glitch_edge_mv_2 | 117.5 | 110.6 | 118.4 | 115.9 |
| rseries_ohm_3 | 1600 | 1600 | 1600 | 1600 |
| rise_ps_3 | 1653 | 1776 | 1620 | 1660 |
| glitch_edge_mv_3 | 93.42 | 92.42 | 92.05 | 91.21 |
| glitch_edge_mv | 144.5 | 129.3 | 148.5 | 143.0 |
| glitch_run_mv | 117.4 | 102.0 | 134.5 | 122.7 |
| run_wrong_bits | 0 | 0 | 0 | 0 |
| glitch_edge_margin_mv | 35.54 | 50.69 | 31.49 | 37.02 |
| glitch_run_margin_mv | 62.59 | 78.04 | 45.49 | 57.26 |
| slope_ratio | 1.292 (miss, above 1) | 1.792 (miss, above 1) | 1.148 (miss, above 1) | 1.329 (miss, above 1) |
| trend_ok | 1 | 1 | 1 | 1 |
| bench_cpu_s | 514.4 | 542.8 | 5248 | 5302 |

## fmax through the buffer

Run: commit 35384fc, 2026-12-20 19:54 UTC, ngspice-45, 8 signoff sims at once, 564 s wall.

fmax_mhz is the highest frequency at which the 32-bit register shifts every bit right for the bench's data pattern when clocked through the cell and the supply model (Cd 2.25 pF, the least series resistance). Each step runs the 500 MHz run's deck at its frequency for the flush and 16 more cycles, and samples every output where an input edge starts, from the first cycle after the flush. The search is that of fmax_ideal_mhz, eight coarse frequencies from 1 GHz, then five bisections. It is reported only. Each entry gives fmax_mhz and, in parentheses, the last bisection step.

| cell | tt_025C_1v80 (MHz) | ss_100C_1v60 (MHz) | ff_n40C_1v95 (MHz) |
|---|---:|---:|---:|
| widedrive__clkbuf_16 | 2786.1 (39.2) | 1687.8 (25.6) | 3532.4 (39.3) |
| sky130_fd_sc_hd__clkbuf_16 | 2628.9 (39.3) | 1739.0 (25.6) | 3336.1 (39.3) |
| widedrive__clkinv_16 | 3671.2 (60.3) | 2174.6 (25.6) | 5631.4 (92.5) |
| sky130_fd_sc_hd__clkinv_16 | 4273.8 (60.2) | 2354.0 (39.3) | 5358.2 (60.3) |

## fmax_ideal of the short register

Run: commit 35384fc, 2026-12-20 19:54 UTC, ngspice-45, 8 signoff sims at once, 564 s wall.

The bench finds fmax_ideal_mhz on a short register of 8 flip-flops. Here the same search also runs on the 32-bit register alone, with the ideal clock and supply, and the two must agree within the last bisection step (the wider of the two searches' last brackets).

| corner | 8-bit (MHz) | 32-bit (MHz) | difference (MHz) | last step (MHz) | agree |
|---|---:|---:|---:|---:|---|
| tt_025C_1v80 | 6463.7 | 6463.7 | 0.0 | 92.4 | yes |
| ss_100C_1v60 | 4273.8 | 4273.8 | 0.0 | 60.2 | yes |
| ff_n40C_1v95 | 8639.9 | 8639.9 | 0.0 | 141.8 | yes |

## Run times

bench CPU is bench_cpu_s as the bench prints it, the CPU of its ngspice runs and its own. The fmax_ideal_mhz search is counted in the bench that ran it. A 32-bit bench runs it for itself, since each has a `signoff sim` of its own, and the two 96-bit benches of one configuration share one sim and one search. signoff sim CPU and wall are measured around the whole `signoff sim`, extraction included, and a shared sim is counted once in the sum.

### 32-bit register

Run: commit 35384fc, 2026-12-20 19:50 UTC, ngspice-45, 8 signoff sims at once, 267 s wall.

| cell | corner | bench CPU (s) | signoff sim CPU (s) | signoff sim wall (s) |
|---|---|---:|---:|---:|
| widedrive__clkbuf_16 | tt_025C_1v80 | 121 | 123 | 123 |
| sky130_fd_sc_hd__clkbuf_16 | tt_025C_1v80 | 133 | 135 | 136 |
| widedrive__clkinv_16 | tt_025C_1v80 | 115 | 116 | 117 |
| sky130_fd_sc_hd__clkinv_16 | tt_025C_1v80 | 129 | 131 | 131 |
| widedrive__clkbuf_16 | ss_100C_1v60 | 130 | 132 | 132 |
| sky130_fd_sc_hd__clkbuf_16 | ss_100C_1v60 | 140 | 142 | 143 |
| widedrive__clkinv_16 | ss_100C_1v60 | 115 | 116 | 117 |
| sky130_fd_sc_hd__clkinv_16 | ss_100C_1v60 | 129 | 131 | 131 |
| widedrive__clkbuf_16 | ff_n40C_1v95 | 128 | 129 | 129 |
| sky130_fd_sc_hd__clkbuf_16 | ff_n40C_1v95 | 145 | 147 | 147 |
| widedrive__clkinv_16 | ff_n40C_1v95 | 119 | 121 | 121 |
| sky130_fd_sc_hd__clkinv_16 | ff_n40C_1v95 | 134 | 136 | 136 |
| all | | 1538 | 1560 | |

### 96-bit register

Run: commit 787c0a4, 2026-12-20 18:14 UTC, ngspice-45, 2 signoff sims at once, 5343 s wall.

| cell | corner | bench CPU (s) | signoff sim CPU (s) | signoff sim wall (s) |
|---|---|---:|---:|---:|
| widedrive__clkbuf_16 | tt_025C_1v80 | 514 | 5777, shared by 2 cells | 5281, shared by 2 cells |
| sky130_fd_sc_hd__clkbuf_16 | tt_025C_1v80 | 543 | 5860, shared by 2 cells | 5343, shared by 2 cells |
| widedrive__clkinv_16 | tt_025C_1v80 | 5248 | 5777, shared by 2 cells | 5281, shared by 2 cells |
| sky130_fd_sc_hd__clkinv_16 | tt_025C_1v80 | 5302 | 5860, shared by 2 cells | 5343, shared by 2 cells |
| all | | 11608 | 11636 | |

### fmax through the buffer

Run: commit 35384fc, 2026-12-20 19:54 UTC, ngspice-45, 8 signoff sims at once, 564 s wall.

| cell | corner | bench CPU (s) | signoff sim CPU (s) | signoff sim wall (s) |
|---|---|---:|---:|---:|
| widedrive__clkbuf_16 | tt_025C_1v80 | 131 | 133 | 136 |
| sky130_fd_sc_hd__clkbuf_16 | tt_025C_1v80 | 152 | 154 | 156 |
| widedrive__clkinv_16 | tt_025C_1v80 | 125 | 127 | 129 |
| sky130_fd_sc_hd__clkinv_16 | tt_025C_1v80 | 146 | 148 | 152 |
| widedrive__clkbuf_16 | ss_100C_1v60 | 135 | 138 | 140 |
| sky130_fd_sc_hd__clkbuf_16 | ss_100C_1v60 | 159 | 161 | 161 |
| widedrive__clkinv_16 | ss_100C_1v60 | 114 | 116 | 117 |
| sky130_fd_sc_hd__clkinv_16 | ss_100C_1v60 | 159 | 160 | 161 |
| widedrive__clkbuf_16 | ff_n40C_1v95 | 169 | 171 | 172 |
| sky130_fd_sc_hd__clkbuf_16 | ff_n40C_1v95 | 173 | 175 | 176 |
| widedrive__clkinv_16 | ff_n40C_1v95 | 127 | 129 | 129 |
| sky130_fd_sc_hd__clkinv_16 | ff_n40C_1v95 | 141 | 143 | 143 |
| all | | 1730 | 1756 | |

### fmax_ideal of the 8-bit and 32-bit registers

Run: commit 35384fc, 2026-12-20 19:54 UTC, ngspice-45, 8 signoff sims at once, 564 s wall.

| cell | corner | bench CPU (s) | signoff sim CPU (s) | signoff sim wall (s) |
|---|---|---:|---:|---:|
| register | tt_025C_1v80 | 521 | 524 | 527 |
| register | ss_100C_1v60 | 559 | 562 | 564 |
| register | ff_n40C_1v95 | 491 | 493 | 495 |
| all | | 1571 | 1578 | |
