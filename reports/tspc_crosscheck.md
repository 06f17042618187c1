<!-- Written by benches/tspc/crosscheck.py report from one `make tspc-crosscheck` run; do not edit. -->
# Cross-check of the TSPC bench

Each figure that the TSPC bench reports and signoff does not simulate again is compared here at one point, widedrive__clkbuf_16 at tt_025C_1v80 with 32 bits, against a hand figure or a second simulation. `make tspc-crosscheck` runs `benches/tspc/crosscheck.py run` as the signoff bench tspc_crosscheck. It runs the bench's own bench() in a folder of its own, then runs the edge at 0 ohm again with its waves and the 500 MHz run at a 2 ps largest step in place of 20 ps, each deck otherwise exactly the bench's. The bench tspc_crosscheck_inv runs the same edge on widedrive__clkinv_16, whose input falls on the measured edge, and its bench column is the meas of that same deck.

From the waves we take the 20% and 80% crossings of the far clock over the inner VGND, linearly interpolated, and divide their distance by 0.6 as the bench does for rise_ps. glitch_edge_mv is the peak of the inner VGND over the edge's window. The far clock must be below 20% of Vdd before the edge, above 80% at the end of the window, and cross both levels rising first, so a swapped sense fails. The hand f0 is 1/(2 pi sqrt(2 L Cd)) with L = 10 nH and the bench's cd_ff, and the hand bound is Vdd Cs / (2 (Cd + Cs)) from its cs_ff and cd_ff. The measured f0 lies a few percent under the hand figure because the register's and the buffer's own devices add capacitance between the inner rails that the added capacitor does not account for. The clock net's share of cs_nodes_ff counts the buffer's output net, every flip-flop's CLK and the clock wire.

A difference is the bench's figure less the second, over the second.

| figure | bench | second | tolerance | difference | result | run |
|---|---|---|---|---|---|---|
| rise_ps at 0 ohm, widedrive__clkbuf_16 | 195.631 ps | 195.631 ps | within 1% | -0.00009% | pass | b39da38, 2026-12-20 18:13 UTC |
| glitch_edge_mv at 0 ohm, widedrive__clkbuf_16 | 80.5126 mV | 80.5126 mV | within 1% | -0.00003% | pass | b39da38, 2026-12-20 18:13 UTC |
| far clock on the measured edge, widedrive__clkbuf_16 | meas takes rise=1 | 0.000 V to 1.741 V | rises | low to high | pass | b39da38, 2026-12-20 18:13 UTC |
| f0_mhz against 1/(2 pi sqrt(2 L Cd)) | 724.768 MHz | 750.264 MHz | within 10% | ratio 0.9660, as if Cd were +161 fF larger | pass | b39da38, 2026-12-20 18:13 UTC |
| bound_mv against Vdd Cs / (2 (Cd + Cs)) | 89.3151 mV | 89.3151 mV | within 0.1% | +0.00000% | pass | b39da38, 2026-12-20 18:13 UTC |
| cs_ff against cs_nodes_ff | 247.888 fF | 286.036 fF | factor 1.5 either way | ratio 0.8666, clock net 70.2% of the estimate | pass | b39da38, 2026-12-20 18:13 UTC |
| glitch_run_mv at 20 ps against 2 ps | 98.8628 mV | 99.8611 mV | within 1% | -0.99969% | pass | b39da38, 2026-12-20 18:13 UTC |
| run_wrong_bits at 20 ps against 2 ps | 0 | 0 | equal | +0 | pass | b39da38, 2026-12-20 18:13 UTC |
| rise_ps at 0 ohm, widedrive__clkinv_16 | 160.241 ps | 160.241 ps | within 1% | +0.00016% | pass | b39da38, 2026-12-20 18:13 UTC |
| glitch_edge_mv at 0 ohm, widedrive__clkinv_16 | 84.6989 mV | 84.6989 mV | within 1% | +0.00005% | pass | b39da38, 2026-12-20 18:13 UTC |
| far clock on the measured edge, widedrive__clkinv_16 | meas takes rise=1 | 0.000 V to 1.786 V | rises | low to high | pass | b39da38, 2026-12-20 18:13 UTC |

glitch_run_mv at 20 ps against 2 ps uses 99.97% of its tolerance.

The run took 251 CPU seconds (80 s for the bench, 9 s for the edge with waves, 153 s for the run at 2 ps in tspc_crosscheck; 8 s for the edge with waves in tspc_crosscheck_inv).
