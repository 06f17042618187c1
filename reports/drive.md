<!-- Written by benches/drive/drive.py report from one `make drive` run (commit 7c7faa2, 2026-12-20 10:38 UTC, ngspice-45, 8 cores); do not edit. -->
# Drive of the cells beside the kit's

This run: commit 7c7faa2, 2026-12-20 10:38 UTC, ngspice-45, 8 cores.

Each of our cells is simulated beside the kit cell of the same name, both as the rc netlist that `signoff extract` writes and as its schematic (views/cdl for ours, the kit's sky130_fd_sc_hd.spice for the kit's). The corner is tt of sky130.lib.spice at 25 C and 1.8 V. The input is a straight ramp whose 20% to 80% time is the middle transition of the kit cell's first cell_rise table in the tt Liberty, so that its rail-to-rail time is the transition over 0.6. Every load of that table's index_2 is a capacitor on an instance of its own, with its own input source and VPWR source (which also feeds VPB). One transient gives a rising and then a falling input ramp, and each edge has a window of 16 ns from the start of its ramp.

Delays are taken at 50% of the supply and output transitions from 20% to 80%. The input capacitance is the charge that the input source delivers over an edge's window, divided by the supply. The energy of an output edge (E rise, E fall) is what the VPWR source delivers over that window, less the leakage (the supply current averaged over the last tenth of the window, times the window), and on the rising output less C_load Vdd², which goes into the load. It can be negative on the falling output, where charge that the input drives into the pfet gates flows back into VPWR. The wiring cost at a load is the extracted delay over the schematic delay, less one, on the worse of the two edges, and a cell's wiring cost is the largest over the loads. The area is the LEF SIZE.

| cell | area (um²) | wiring cost, this run | wiring cost, before the repair |
|---|---:|---|---|
| widedrive__inv_8 | 15.01 | +225.1% at 0.0005 pF (fall) | +269.6% at 0.0005 pF (fall) |
| sky130_fd_sc_hd__inv_8 | 11.26 | +81.7% at 0.0005 pF (fall) | +81.7% at 0.0005 pF (fall) |

## This run

### widedrive__inv_8 beside sky130_fd_sc_hd__inv_8

Input transition 122.5 ps. Each entry gives the extracted netlist's figure and then the schematic's.

| load (pF) | cell | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin rise (fF) | Cin fall (fF) | E rise (fJ) | E fall (fJ) | wiring cost |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.0005 | ours | 41.2 / 26.3 | 17.8 / 5.5 | 29.7 / 18.9 | 21.3 / 14.3 | 18.90 / 16.00 | 18.89 / 15.97 | 53.9 / 44.0 | -13.5 / -15.6 | +225.1% fall |
|  | kit | 59.1 / 44.3 | 26.0 / 14.3 | 32.0 / 22.8 | 23.0 / 16.0 | 19.14 / 16.43 | 19.15 / 16.45 | 46.7 / 36.7 | -15.0 / -18.2 | +81.7% fall |
| 0.001785 | ours | 43.8 / 29.5 | 19.9 / 8.1 | 32.0 / 21.8 | 22.5 / 15.8 | 18.90 / 16.02 | 18.89 / 15.99 | 53.7 / 43.7 | -13.6 / -16.0 | +146.4% fall |
|  | kit | 62.3 / 48.3 | 28.3 / 17.2 | 34.0 / 25.3 | 24.2 / 17.7 | 19.16 / 16.44 | 19.15 / 16.46 | 46.8 / 36.7 | -15.0 / -18.2 | +65.1% fall |
| 0.006373 | ours | 52.0 / 38.9 | 26.5 / 15.9 | 38.4 / 29.8 | 27.0 / 21.2 | 18.88 / 15.98 | 18.88 / 15.98 | 53.3 / 42.9 | -14.0 / -17.0 | +66.9% fall |
|  | kit | 72.0 / 59.4 | 35.7 / 25.4 | 40.3 / 32.5 | 28.6 / 22.7 | 19.15 / 16.43 | 19.15 / 16.46 | 46.9 / 36.7 | -14.5 / -17.8 | +40.3% fall |
| 0.02275 | ours | 74.0 / 62.0 | 44.3 / 34.7 | 55.6 / 47.6 | 39.2 / 33.9 | 18.89 / 15.99 | 18.88 / 15.99 | 52.5 / 41.6 | -13.8 / -17.7 | +27.9% fall |
|  | kit | 96.7 / 84.9 | 54.3 / 44.6 | 58.2 / 49.4 | 40.2 / 34.3 | 19.14 / 16.47 | 19.16 / 16.44 | 47.6 / 37.2 | -13.0 / -16.5 | +21.8% fall |
| 0.08124 | ours | 123.6 / 109.2 | 84.2 / 74.1 | 107.8 / 90.8 | 68.8 / 60.6 | 18.88 / 15.99 | 18.89 / 15.99 | 52.5 / 40.7 | -11.8 / -16.2 | +13.6% fall |
|  | kit | 160.4 / 141.7 | 94.2 / 83.0 | 138.8 / 113.7 | 69.6 / 58.9 | 19.16 / 16.44 | 19.15 / 16.45 | 49.6 / 38.6 | -10.1 / -13.9 | +13.6% fall |
| 0.29 | ours | 281.9 / 245.6 | 178.4 / 159.6 | 341.0 / 286.6 | 183.5 / 152.9 | 18.89 / 15.99 | 18.89 / 15.99 | 54.0 / 41.8 | -9.7 / -14.1 | +14.8% rise |
|  | kit | 383.4 / 334.9 | 194.3 / 168.9 | 460.1 / 386.3 | 196.3 / 155.8 | 19.15 / 16.45 | 19.15 / 16.45 | 52.5 / 41.2 | -8.0 / -11.7 | +15.0% fall |
| 1.035 | ours | 846.3 / 732.6 | 506.5 / 451.2 | 1191.5 / 1013.0 | 640.7 / 537.1 | 18.89 / 15.99 | 18.89 / 15.99 | 55.3 / 43.2 | -8.7 / -13.1 | +15.5% rise |
|  | kit | 1174.3 / 1021.5 | 548.7 / 468.2 | 1607.1 / 1363.6 | 684.2 / 549.1 | 19.15 / 16.45 | 19.15 / 16.45 | 54.3 / 43.1 | -7.1 / -10.8 | +17.2% fall |

Wiring cost of widedrive__inv_8 against sky130_fd_sc_hd__inv_8, load by load, each on its worse edge. Ours is no larger at 2 of 7 loads.

| load (pF) | ours | kit | ours no larger |
|---:|---:|---:|---|
| 0.0005 | +225.1% fall | +81.7% fall | no |
| 0.001785 | +146.4% fall | +65.1% fall | no |
| 0.006373 | +66.9% fall | +40.3% fall | no |
| 0.02275 | +27.9% fall | +21.8% fall | no |
| 0.08124 | +13.6% fall | +13.6% fall | no |
| 0.29 | +14.8% rise | +15.0% fall | yes |
| 1.035 | +15.5% rise | +17.2% fall | yes |

### Cross-check

One instance of widedrive__inv_8's extracted netlist at 0.08124 pF was simulated again in a deck of its own, whose waveforms ngspice wrote with wrdata. The figures below were computed from them with numpy, not with ngspice's measurements, and the run stops where the bench's figures differ by more than the tolerance.

| figure | bench | waveforms | difference | tolerance | agrees |
|---|---:|---:|---:|---:|---|
| tplh (ps) | 123.637 | 123.637 | +0.00% | 2% | yes |
| tphl (ps) | 84.203 | 84.203 | -0.00% | 2% | yes |
| rise (ps) | 107.805 | 107.805 | +0.00% | 2% | yes |
| fall (ps) | 68.795 | 68.795 | +0.00% | 2% | yes |
| Cin rise (fF) | 18.884 | 18.886 | -0.01% | 5% | yes |
| Cin fall (fF) | 18.886 | 18.885 | +0.00% | 5% | yes |
| E rise (fJ) | 52.479 | 52.521 | -0.08% | 5% | yes |
| E fall (fJ) | -11.840 | -11.838 | -0.01% | 5% | yes |

## Before the repair

These figures come from reports/drive_before.tsv, of the run commit 2127a40, 2026-12-20 10:11 UTC, ngspice-45, 8 cores.

### widedrive__inv_8 beside sky130_fd_sc_hd__inv_8

Input transition 122.5 ps. Each entry gives the extracted netlist's figure and then the schematic's.

| load (pF) | cell | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin rise (fF) | Cin fall (fF) | E rise (fJ) | E fall (fJ) | wiring cost |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.0005 | ours | 43.7 / 26.7 | 19.2 / 5.2 | 31.7 / 19.0 | 22.1 / 14.2 | 18.90 / 15.70 | 18.89 / 15.68 | 53.7 / 42.9 | -11.7 / -15.0 | +269.6% fall |
|  | kit | 59.1 / 44.3 | 26.0 / 14.3 | 32.0 / 22.8 | 23.0 / 16.0 | 19.14 / 16.43 | 19.15 / 16.45 | 46.7 / 36.7 | -15.0 / -18.2 | +81.7% fall |
| 0.001785 | ours | 46.3 / 30.0 | 21.2 / 7.8 | 33.8 / 21.8 | 23.5 / 15.8 | 18.89 / 15.73 | 18.89 / 15.70 | 53.6 / 42.6 | -11.8 / -15.4 | +170.7% fall |
|  | kit | 62.3 / 48.3 | 28.3 / 17.2 | 34.0 / 25.3 | 24.2 / 17.7 | 19.16 / 16.44 | 19.15 / 16.46 | 46.8 / 36.7 | -15.0 / -18.2 | +65.1% fall |
| 0.006373 | ours | 54.5 / 39.5 | 27.7 / 15.7 | 40.3 / 29.9 | 27.7 / 21.2 | 18.89 / 15.69 | 18.89 / 15.69 | 53.1 / 41.8 | -12.2 / -16.4 | +76.5% fall |
|  | kit | 72.0 / 59.4 | 35.7 / 25.4 | 40.3 / 32.5 | 28.6 / 22.7 | 19.15 / 16.43 | 19.15 / 16.46 | 46.9 / 36.7 | -14.5 / -17.8 | +40.3% fall |
| 0.02275 | ours | 76.8 / 63.0 | 45.5 / 34.5 | 57.7 / 48.0 | 39.9 / 33.9 | 18.89 / 15.69 | 18.88 / 15.70 | 52.5 / 40.6 | -11.8 / -17.1 | +31.6% fall |
|  | kit | 96.7 / 84.9 | 54.3 / 44.6 | 58.2 / 49.4 | 40.2 / 34.3 | 19.14 / 16.47 | 19.16 / 16.44 | 47.6 / 37.2 | -13.0 / -16.5 | +21.8% fall |
| 0.08124 | ours | 128.0 / 110.9 | 85.4 / 74.0 | 113.5 / 92.7 | 69.4 / 60.6 | 18.88 / 15.70 | 18.88 / 15.70 | 52.6 / 39.8 | -9.7 / -15.6 | +15.4% rise |
|  | kit | 160.4 / 141.7 | 94.2 / 83.0 | 138.8 / 113.7 | 69.6 / 58.9 | 19.16 / 16.44 | 19.15 / 16.45 | 49.6 / 38.6 | -10.1 / -13.9 | +13.6% fall |
| 0.29 | ours | 295.2 / 251.3 | 180.7 / 159.5 | 360.3 / 295.1 | 185.4 / 152.8 | 18.88 / 15.70 | 18.89 / 15.70 | 54.4 / 40.9 | -7.6 / -13.6 | +17.5% rise |
|  | kit | 383.4 / 334.9 | 194.3 / 168.9 | 460.1 / 386.3 | 196.3 / 155.8 | 19.15 / 16.45 | 19.15 / 16.45 | 52.5 / 41.2 | -8.0 / -11.7 | +15.0% fall |
| 1.035 | ours | 890.8 / 752.5 | 513.4 / 451.1 | 1256.7 / 1043.1 | 646.1 / 537.0 | 18.88 / 15.70 | 18.89 / 15.70 | 55.8 / 42.2 | -6.6 / -12.7 | +18.4% rise |
|  | kit | 1174.3 / 1021.5 | 548.7 / 468.2 | 1607.1 / 1363.6 | 684.2 / 549.1 | 19.15 / 16.45 | 19.15 / 16.45 | 54.3 / 43.1 | -7.1 / -10.8 | +17.2% fall |

Wiring cost of widedrive__inv_8 against sky130_fd_sc_hd__inv_8, load by load, each on its worse edge. Ours is no larger at 0 of 7 loads.

| load (pF) | ours | kit | ours no larger |
|---:|---:|---:|---|
| 0.0005 | +269.6% fall | +81.7% fall | no |
| 0.001785 | +170.7% fall | +65.1% fall | no |
| 0.006373 | +76.5% fall | +40.3% fall | no |
| 0.02275 | +31.6% fall | +21.8% fall | no |
| 0.08124 | +15.4% rise | +13.6% fall | no |
| 0.29 | +17.5% rise | +15.0% fall | no |
| 1.035 | +18.4% rise | +17.2% fall | no |
