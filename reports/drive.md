<!-- Written by benches/drive/drive.py report from one `make drive` run (commit 93d529c, 2026-12-20 21:48 UTC, ngspice-45, 8 cores); do not edit. -->
# Drive of the cells beside the kit's

This run: commit 93d529c, 2026-12-20 21:48 UTC, ngspice-45, 8 cores.

Each of our cells is simulated beside the kit cell of the same name, both as the rc netlist that `signoff extract` writes and as its schematic (views/cdl for ours, the kit's sky130_fd_sc_hd.spice for the kit's). The corner is tt of sky130.lib.spice at 25 C and 1.8 V. The input is a straight ramp whose 20% to 80% time is the middle transition of the kit cell's first cell_rise table in the tt Liberty, so that its rail-to-rail time is the transition over 0.6. Every load of that table's index_2 is a capacitor on an instance of its own, with its own input source and VPWR source (which also feeds VPB). One transient gives a rising and then a falling input ramp, and each edge has a window of 16 ns for widedrive__inv_8, 77 ns for widedrive__buf_8, 16 ns for widedrive__clkbuf_16, 16 ns for widedrive__clkinv_16 from the start of its ramp.

Delays are taken at 50% of the supply and output transitions from 20% to 80%. The input capacitance is the charge that the input source delivers over an edge's window, divided by the supply. The energy of an output edge (E rise, E fall) is what the VPWR source delivers over that window, less the leakage (the supply current averaged over the last tenth of the window, times the window), and on the rising output less C_load Vdd², which goes into the load. It can be negative on the falling output, where charge that the input drives into the pfet gates flows back into VPWR. The wiring cost at a load is the extracted delay over the schematic delay, less one, on the worse of the two edges, and a cell's wiring cost is the largest over the loads. The area is the LEF SIZE.

| cell | area (um²) | wiring cost, this run | wiring cost, before the repair |
|---|---:|---|---|
| widedrive__inv_8 | 15.01 | +219.9% at 0.0005 pF (fall) | +269.6% at 0.0005 pF (fall) |
| sky130_fd_sc_hd__inv_8 | 11.26 | +81.7% at 0.0005 pF (fall) | +81.7% at 0.0005 pF (fall) |
| widedrive__buf_8 | 22.52 | +36.5% at 0.0005 pF (rise) | not in that run |
| sky130_fd_sc_hd__buf_8 | 15.01 | +29.5% at 0.0005 pF (rise) | not in that run |
| widedrive__clkbuf_16 | 30.03 | +25.0% at 0.0005 pF (rise) | not in that run |
| sky130_fd_sc_hd__clkbuf_16 | 25.02 | +29.7% at 0.4019 pF (rise) | not in that run |
| widedrive__clkinv_16 | 27.53 | +92.2% at 0.0005 pF (fall) | not in that run |
| sky130_fd_sc_hd__clkinv_16 | 30.03 | +63.2% at 0.0005 pF (fall) | not in that run |

## This run

### widedrive__inv_8 beside sky130_fd_sc_hd__inv_8

Input transition 122.5 ps. Each entry gives the extracted netlist's figure and then the schematic's.

| load (pF) | cell | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin rise (fF) | Cin fall (fF) | E rise (fJ) | E fall (fJ) | wiring cost |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.0005 | ours | 40.9 / 26.3 | 17.5 / 5.5 | 29.5 / 18.9 | 21.1 / 14.3 | 18.50 / 16.00 | 18.50 / 15.97 | 53.2 / 44.0 | -13.1 / -15.6 | +219.9% fall |
|  | kit | 59.1 / 44.3 | 26.0 / 14.3 | 32.0 / 22.8 | 23.0 / 16.0 | 19.14 / 16.43 | 19.15 / 16.45 | 46.7 / 36.7 | -15.0 / -18.2 | +81.7% fall |
| 0.001785 | ours | 43.5 / 29.5 | 19.6 / 8.1 | 31.8 / 21.8 | 22.4 / 15.8 | 18.51 / 16.02 | 18.50 / 15.99 | 53.0 / 43.7 | -13.2 / -16.0 | +142.8% fall |
|  | kit | 62.3 / 48.3 | 28.3 / 17.2 | 34.0 / 25.3 | 24.2 / 17.7 | 19.16 / 16.44 | 19.15 / 16.46 | 46.8 / 36.7 | -15.0 / -18.2 | +65.1% fall |
| 0.006373 | ours | 51.7 / 38.9 | 26.2 / 15.9 | 38.2 / 29.8 | 26.9 / 21.2 | 18.49 / 15.98 | 18.49 / 15.98 | 52.6 / 42.9 | -13.6 / -17.0 | +65.3% fall |
|  | kit | 72.0 / 59.4 | 35.7 / 25.4 | 40.3 / 32.5 | 28.6 / 22.7 | 19.15 / 16.43 | 19.15 / 16.46 | 46.9 / 36.7 | -14.5 / -17.8 | +40.3% fall |
| 0.02275 | ours | 73.7 / 62.0 | 44.1 / 34.7 | 55.5 / 47.6 | 39.2 / 33.9 | 18.50 / 15.99 | 18.49 / 15.99 | 51.8 / 41.6 | -13.4 / -17.7 | +27.2% fall |
|  | kit | 96.7 / 84.9 | 54.3 / 44.6 | 58.2 / 49.4 | 40.2 / 34.3 | 19.14 / 16.47 | 19.16 / 16.44 | 47.6 / 37.2 | -13.0 / -16.5 | +21.8% fall |
| 0.08124 | ours | 123.4 / 109.2 | 84.0 / 74.1 | 107.7 / 90.8 | 68.8 / 60.6 | 18.49 / 15.99 | 18.49 / 15.99 | 51.7 / 40.7 | -11.5 / -16.2 | +13.4% fall |
|  | kit | 160.4 / 141.7 | 94.2 / 83.0 | 138.8 / 113.7 | 69.6 / 58.9 | 19.16 / 16.44 | 19.15 / 16.45 | 49.6 / 38.6 | -10.1 / -13.9 | +13.6% fall |
| 0.29 | ours | 281.7 / 245.6 | 178.2 / 159.6 | 340.8 / 286.6 | 183.4 / 152.9 | 18.49 / 15.99 | 18.49 / 15.99 | 53.3 / 41.8 | -9.3 / -14.1 | +14.7% rise |
|  | kit | 383.4 / 334.9 | 194.3 / 168.9 | 460.1 / 386.3 | 196.3 / 155.8 | 19.15 / 16.45 | 19.15 / 16.45 | 52.5 / 41.2 | -8.0 / -11.7 | +15.0% fall |
| 1.035 | ours | 845.9 / 732.6 | 506.2 / 451.2 | 1191.0 / 1013.0 | 640.5 / 537.1 | 18.49 / 15.99 | 18.49 / 15.99 | 54.5 / 43.2 | -8.3 / -13.1 | +15.5% rise |
|  | kit | 1174.3 / 1021.5 | 548.7 / 468.2 | 1607.1 / 1363.6 | 684.2 / 549.1 | 19.15 / 16.45 | 19.15 / 16.45 | 54.3 / 43.1 | -7.1 / -10.8 | +17.2% fall |

Wiring cost of widedrive__inv_8 against sky130_fd_sc_hd__inv_8, load by load, each on its worse edge. Ours is no larger at 3 of 7 loads.

| load (pF) | ours | kit | ours no larger |
|---:|---:|---:|---|
| 0.0005 | +219.9% fall | +81.7% fall | no |
| 0.001785 | +142.8% fall | +65.1% fall | no |
| 0.006373 | +65.3% fall | +40.3% fall | no |
| 0.02275 | +27.2% fall | +21.8% fall | no |
| 0.08124 | +13.4% fall | +13.6% fall | yes |
| 0.29 | +14.7% rise | +15.0% fall | yes |
| 1.035 | +15.5% rise | +17.2% fall | yes |

### widedrive__buf_8 beside sky130_fd_sc_hd__buf_8

Input transition 223.6 ps. Each entry gives the extracted netlist's figure and then the schematic's.

| load (pF) | cell | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin rise (fF) | Cin fall (fF) | E rise (fJ) | E fall (fJ) | wiring cost |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.0005 | ours | 92.7 / 67.9 | 156.0 / 127.8 | 22.5 / 13.9 | 21.2 / 13.3 | 6.80 / 5.60 | 6.80 / 5.60 | 45.5 / 35.0 | 66.0 / 50.5 | +36.5% rise |
|  | kit | 128.4 / 99.1 | 193.3 / 162.3 | 24.7 / 15.8 | 24.4 / 15.5 | 7.34 / 6.17 | 7.34 / 6.17 | 40.7 / 29.9 | 64.6 / 49.2 | +29.5% rise |
| 0.002321 | ours | 95.4 / 71.1 | 158.4 / 130.7 | 24.5 / 16.6 | 22.7 / 15.3 | 6.80 / 5.60 | 6.80 / 5.60 | 45.4 / 34.7 | 65.6 / 49.8 | +34.1% rise |
|  | kit | 131.8 / 102.5 | 196.0 / 165.2 | 27.4 / 17.8 | 25.8 / 17.1 | 7.34 / 6.17 | 7.34 / 6.17 | 40.8 / 30.0 | 64.7 / 49.4 | +28.5% rise |
| 0.01077 | ours | 105.6 / 81.4 | 167.7 / 140.3 | 32.9 / 23.9 | 28.9 / 21.4 | 6.80 / 5.60 | 6.80 / 5.60 | 45.3 / 34.5 | 64.9 / 48.6 | +29.6% rise |
|  | kit | 144.8 / 113.9 | 206.0 / 174.8 | 39.6 / 27.1 | 31.5 / 22.3 | 7.34 / 6.17 | 7.34 / 6.17 | 41.4 / 30.7 | 65.4 / 50.0 | +27.2% rise |
| 0.05 | ours | 140.1 / 110.7 | 196.6 / 166.3 | 73.2 / 56.3 | 52.0 / 40.5 | 6.80 / 5.60 | 6.80 / 5.60 | 46.1 / 35.0 | 66.0 / 49.7 | +26.6% rise |
|  | kit | 192.2 / 152.8 | 235.9 / 200.0 | 99.0 / 74.5 | 56.7 / 40.8 | 7.34 / 6.17 | 7.34 / 6.17 | 43.4 / 32.6 | 67.8 / 52.7 | +25.8% rise |
| 0.2321 | ours | 279.9 / 230.6 | 285.3 / 243.3 | 277.3 / 231.3 | 155.8 / 126.9 | 6.80 / 5.60 | 6.80 / 5.60 | 48.5 / 37.3 | 68.8 / 52.5 | +21.4% rise |
|  | kit | 391.4 / 321.9 | 332.2 / 278.2 | 387.3 / 311.8 | 174.0 / 130.3 | 7.34 / 6.17 | 7.34 / 6.17 | 46.1 / 35.6 | 70.4 / 55.6 | +21.6% rise |
| 1.077 | ours | 919.9 / 782.8 | 658.2 / 574.1 | 1241.3 / 1054.6 | 670.3 / 561.3 | 6.80 / 5.60 | 6.80 / 5.60 | 49.9 / 38.9 | 70.2 / 53.9 | +17.5% rise |
|  | kit | 1305.1 / 1100.2 | 740.9 / 617.9 | 1735.5 / 1419.7 | 744.5 / 574.6 | 7.34 / 6.17 | 7.34 / 6.17 | 47.4 / 37.5 | 71.4 / 56.7 | +19.9% fall |
| 5 | ours | 3888.3 / 3343.9 | 2383.6 / 2107.7 | 5717.3 / 4877.1 | 3077.6 / 2588.5 | 6.80 / 5.60 | 6.80 / 5.60 | 50.3 / 39.4 | 70.5 / 54.3 | +16.3% rise |
|  | kit | 5542.1 / 4708.8 | 2631.8 / 2192.6 | 7993.7 / 6562.6 | 3408.5 / 2645.8 | 7.34 / 6.17 | 7.34 / 6.17 | 47.7 / 37.9 | 71.6 / 57.0 | +20.0% fall |

Wiring cost of widedrive__buf_8 against sky130_fd_sc_hd__buf_8, load by load, each on its worse edge. Ours is no larger at 3 of 7 loads.

| load (pF) | ours | kit | ours no larger |
|---:|---:|---:|---|
| 0.0005 | +36.5% rise | +29.5% rise | no |
| 0.002321 | +34.1% rise | +28.5% rise | no |
| 0.01077 | +29.6% rise | +27.2% rise | no |
| 0.05 | +26.6% rise | +25.8% rise | no |
| 0.2321 | +21.4% rise | +21.6% rise | yes |
| 1.077 | +17.5% rise | +19.9% fall | yes |
| 5 | +16.3% rise | +20.0% fall | yes |

### widedrive__clkbuf_16 beside sky130_fd_sc_hd__clkbuf_16

Input transition 122.5 ps. Each entry gives the extracted netlist's figure and then the schematic's.

| load (pF) | cell | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin rise (fF) | Cin fall (fF) | E rise (fJ) | E fall (fJ) | wiring cost |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.0005 | ours | 105.1 / 84.1 | 137.2 / 110.1 | 20.7 / 13.1 | 20.8 / 10.8 | 7.96 / 6.91 | 7.96 / 6.91 | 87.6 / 71.9 | 97.0 / 71.2 | +25.0% rise |
|  | kit | 133.0 / 104.2 | 169.3 / 134.3 | 27.2 / 15.2 | 30.2 / 14.8 | 8.17 / 6.83 | 8.17 / 6.83 | 76.6 / 57.7 | 98.4 / 69.7 | +27.7% rise |
| 0.001905 | ours | 106.3 / 85.6 | 138.5 / 111.5 | 21.6 / 14.8 | 21.6 / 12.2 | 7.97 / 6.91 | 7.96 / 6.91 | 87.5 / 71.6 | 96.7 / 71.0 | +24.3% rise |
|  | kit | 134.8 / 105.8 | 170.8 / 135.9 | 28.3 / 15.9 | 31.1 / 15.6 | 8.17 / 6.83 | 8.17 / 6.83 | 76.8 / 57.8 | 98.5 / 70.0 | +27.4% rise |
| 0.007262 | ours | 110.5 / 90.0 | 143.1 / 116.1 | 24.7 / 17.5 | 24.8 / 15.5 | 7.97 / 6.92 | 7.96 / 6.92 | 87.1 / 71.4 | 96.1 / 70.3 | +23.2% fall |
|  | kit | 140.8 / 111.0 | 176.1 / 141.0 | 33.1 / 19.2 | 34.3 / 18.5 | 8.17 / 6.83 | 8.17 / 6.84 | 77.3 / 58.5 | 99.0 / 70.6 | +26.9% rise |
| 0.02767 | ours | 122.7 / 101.6 | 157.1 / 128.8 | 34.7 / 25.6 | 35.7 / 25.2 | 7.96 / 6.91 | 7.96 / 6.92 | 87.1 / 70.3 | 96.8 / 71.2 | +21.9% fall |
|  | kit | 159.0 / 125.0 | 191.6 / 154.3 | 50.5 / 31.4 | 45.0 / 27.8 | 8.17 / 6.83 | 8.17 / 6.84 | 79.1 / 59.9 | 101.4 / 73.0 | +27.2% rise |
| 0.1055 | ours | 156.1 / 129.4 | 194.2 / 160.7 | 72.0 / 54.7 | 71.6 / 54.9 | 7.96 / 6.91 | 7.96 / 6.92 | 89.1 / 72.1 | 100.9 / 75.5 | +20.9% fall |
|  | kit | 212.2 / 164.7 | 232.0 / 187.3 | 116.5 / 78.8 | 84.1 / 58.1 | 8.17 / 6.83 | 8.17 / 6.83 | 83.0 / 63.1 | 106.7 / 78.2 | +28.9% rise |
| 0.4019 | ours | 260.4 / 217.7 | 303.9 / 256.6 | 221.4 / 179.9 | 210.3 / 172.6 | 7.96 / 6.91 | 7.96 / 6.92 | 92.3 / 75.1 | 106.3 / 81.3 | +19.6% rise |
|  | kit | 392.3 / 302.4 | 349.6 / 286.1 | 375.5 / 271.3 | 237.6 / 178.0 | 8.17 / 6.83 | 8.17 / 6.84 | 86.7 / 66.8 | 111.0 / 82.6 | +29.7% rise |
| 1.532 | ours | 646.2 / 549.7 | 699.7 / 610.3 | 807.3 / 671.3 | 760.2 / 639.1 | 7.96 / 6.91 | 7.96 / 6.92 | 93.8 / 76.8 | 109.0 / 84.3 | +17.5% rise |
|  | kit | 1066.5 / 822.5 | 770.7 / 648.9 | 1369.2 / 1011.9 | 842.9 / 654.4 | 8.17 / 6.83 | 8.17 / 6.84 | 88.2 / 68.5 | 112.7 / 84.4 | +29.7% rise |

Wiring cost of widedrive__clkbuf_16 against sky130_fd_sc_hd__clkbuf_16, load by load, each on its worse edge. Ours is no larger at 7 of 7 loads.

| load (pF) | ours | kit | ours no larger |
|---:|---:|---:|---|
| 0.0005 | +25.0% rise | +27.7% rise | yes |
| 0.001905 | +24.3% rise | +27.4% rise | yes |
| 0.007262 | +23.2% fall | +26.9% rise | yes |
| 0.02767 | +21.9% fall | +27.2% rise | yes |
| 0.1055 | +20.9% fall | +28.9% rise | yes |
| 0.4019 | +19.6% rise | +29.7% rise | yes |
| 1.532 | +17.5% rise | +29.7% rise | yes |

### widedrive__clkinv_16 beside sky130_fd_sc_hd__clkinv_16

Input transition 122.5 ps. Each entry gives the extracted netlist's figure and then the schematic's.

| load (pF) | cell | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin rise (fF) | Cin fall (fF) | E rise (fJ) | E fall (fJ) | wiring cost |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.0005 | ours | 31.5 / 18.2 | 28.3 / 14.7 | 27.1 / 19.8 | 23.4 / 15.2 | 39.81 / 34.91 | 39.80 / 35.00 | 119.3 / 107.0 | -42.3 / -49.6 | +92.2% fall |
|  | kit | 50.2 / 36.3 | 38.9 / 23.9 | 28.9 / 20.7 | 27.2 / 17.7 | 43.68 / 35.99 | 43.68 / 35.96 | 113.1 / 93.0 | -45.3 / -53.6 | +63.2% fall |
| 0.002046 | ours | 32.9 / 20.0 | 29.9 / 16.7 | 28.2 / 20.8 | 24.6 / 16.7 | 39.82 / 34.92 | 39.78 / 35.00 | 119.0 / 106.4 | -42.5 / -50.5 | +79.6% fall |
|  | kit | 51.9 / 38.4 | 40.6 / 25.9 | 29.7 / 22.2 | 28.2 / 18.8 | 43.69 / 35.94 | 43.68 / 35.93 | 113.1 / 93.0 | -45.2 / -53.4 | +56.8% fall |
| 0.008373 | ours | 38.5 / 26.4 | 36.0 / 23.6 | 32.1 / 25.6 | 29.0 / 21.9 | 39.81 / 34.97 | 39.79 / 34.95 | 118.1 / 104.8 | -42.9 / -52.0 | +52.8% fall |
|  | kit | 58.2 / 45.8 | 46.7 / 32.9 | 33.4 / 26.4 | 32.1 / 23.7 | 43.71 / 35.99 | 43.71 / 36.00 | 113.3 / 93.2 | -44.6 / -53.1 | +41.9% fall |
| 0.03427 | ours | 55.8 / 44.5 | 55.2 / 43.8 | 44.4 / 38.5 | 42.9 / 36.5 | 39.80 / 34.97 | 39.80 / 34.98 | 116.4 / 101.7 | -42.5 / -53.0 | +26.1% fall |
|  | kit | 76.9 / 65.3 | 65.8 / 53.2 | 45.7 / 38.0 | 44.6 / 36.9 | 43.72 / 35.93 | 43.68 / 35.94 | 114.4 / 94.1 | -42.1 / -51.1 | +23.7% fall |
| 0.1402 | ours | 97.8 / 85.6 | 104.2 / 92.2 | 78.2 / 67.3 | 84.2 / 71.9 | 39.81 / 34.95 | 39.80 / 34.96 | 116.4 / 99.8 | -37.7 / -49.3 | +14.2% rise |
|  | kit | 121.9 / 107.6 | 113.4 / 100.2 | 90.5 / 72.1 | 86.4 / 71.3 | 43.70 / 35.96 | 43.70 / 35.97 | 118.3 / 96.9 | -34.9 / -44.3 | +13.3% rise |
| 0.5738 | ours | 217.5 / 189.0 | 257.1 / 229.4 | 249.3 / 202.9 | 288.3 / 240.6 | 39.81 / 34.95 | 39.80 / 34.96 | 119.0 / 101.3 | -30.6 / -41.7 | +15.1% rise |
|  | kit | 280.7 / 241.1 | 272.2 / 240.5 | 324.3 / 255.4 | 302.2 / 246.5 | 43.71 / 35.95 | 43.69 / 35.97 | 123.4 / 101.3 | -27.8 / -36.2 | +16.4% rise |
| 2.348 | ours | 705.6 / 605.9 | 877.8 / 784.6 | 996.7 / 820.5 | 1156.4 / 974.7 | 39.81 / 34.95 | 39.80 / 34.96 | 120.5 / 102.7 | -27.2 / -37.6 | +16.5% rise |
|  | kit | 929.0 / 785.5 | 920.3 / 810.1 | 1291.1 / 1030.8 | 1201.1 / 996.8 | 43.70 / 35.95 | 43.70 / 35.97 | 125.8 / 103.7 | -24.9 / -32.5 | +18.3% rise |

Wiring cost of widedrive__clkinv_16 against sky130_fd_sc_hd__clkinv_16, load by load, each on its worse edge. Ours is no larger at 2 of 7 loads.

| load (pF) | ours | kit | ours no larger |
|---:|---:|---:|---|
| 0.0005 | +92.2% fall | +63.2% fall | no |
| 0.002046 | +79.6% fall | +56.8% fall | no |
| 0.008373 | +52.8% fall | +41.9% fall | no |
| 0.03427 | +26.1% fall | +23.7% fall | no |
| 0.1402 | +14.2% rise | +13.3% rise | no |
| 0.5738 | +15.1% rise | +16.4% rise | yes |
| 2.348 | +16.5% rise | +18.3% rise | yes |

### Cross-check

One instance of widedrive__inv_8's extracted netlist at 0.08124 pF was simulated again in a deck of its own, whose waveforms ngspice wrote with wrdata. The figures below were computed from them with numpy, not with ngspice's measurements, and the run stops where the bench's figures differ by more than the tolerance.

| figure | bench | waveforms | difference | tolerance | agrees |
|---|---:|---:|---:|---:|---|
| tplh (ps) | 123.410 | 123.410 | +0.00% | 2% | yes |
| tphl (ps) | 84.019 | 84.019 | -0.00% | 2% | yes |
| rise (ps) | 107.687 | 107.687 | +0.00% | 2% | yes |
| fall (ps) | 68.763 | 68.763 | +0.00% | 2% | yes |
| Cin rise (fF) | 18.492 | 18.494 | -0.01% | 5% | yes |
| Cin fall (fF) | 18.494 | 18.493 | +0.00% | 5% | yes |
| E rise (fJ) | 51.742 | 51.785 | -0.08% | 5% | yes |
| E fall (fJ) | -11.458 | -11.456 | -0.01% | 5% | yes |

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
