<!-- Written by benches/drive/drive.py report from one `make drive` run (commit ed0663d, 2026-12-21 01:08 UTC, ngspice-45, 8 cores); do not edit. -->
# Drive of the cells beside the kit's

This run: commit ed0663d, 2026-12-21 01:08 UTC, ngspice-45, 8 cores.

Each of our cells is simulated beside the kit cell of the same name, both as the rc netlist that `signoff extract` writes and as its schematic (views/cdl for ours, the kit's sky130_fd_sc_hd.spice for the kit's). The corner is tt of sky130.lib.spice at 25 C and 1.8 V. The input is a straight ramp whose 20% to 80% time is the middle transition of the kit cell's first cell_rise table in the tt Liberty, so that its rail-to-rail time is the transition over 0.6. Every load of that table's index_2 is a capacitor on an instance of its own, with its own input source and VPWR source (which also feeds VPB). One transient gives a rising and then a falling input ramp, and each edge has a window of 16 ns for widedrive__inv_8, 77 ns for widedrive__buf_8, 16 ns for widedrive__clkbuf_16, 16 ns for widedrive__clkinv_16 from the start of its ramp.

Delays are taken at 50% of the supply and output transitions from 20% to 80%. The input capacitance is the charge that the input source delivers over an edge's window, divided by the supply. The energy of an output edge (E rise, E fall) is what the VPWR source delivers over that window, less the leakage (the supply current averaged over the last tenth of the window, times the window), and on the rising output less C_load Vdd², which goes into the load. It can be negative on the falling output, where charge that the input drives into the pfet gates flows back into VPWR. The area is the LEF SIZE.

Each of our cells must be no slower than the kit's, both extracted, at every load and on both output edges (rise is tplh and fall is tphl, so an inverter's rise follows its falling input). An equal delay is not slower. Every load and edge where ours is slower needs its row in signoff/pending, and `make check-drive` holds those rows to reports/drive.tsv. The wiring cost, the extracted delay less the schematic's, is given in ps and in percent of the schematic delay for both cells and both edges. It is reported and not judged, because a fast schematic makes the same loss a larger share.

The summary gives the points where ours is slower, out of every load and edge, and the worst point, where our delay less the kit's is largest (in ps and in percent of the kit's delay).

| cell | kit cell | area ours, kit (um²) | slower points | worst, ours - kit | at |
|---|---|---:|---:|---:|---|
| widedrive__inv_8 | sky130_fd_sc_hd__inv_8 | 15.01, 11.26 | 0 of 14 | -8.5 ps (-32.7%) | 0.0005 pF, fall |
| widedrive__buf_8 | sky130_fd_sc_hd__buf_8 | 22.52, 15.01 | 0 of 14 | -35.7 ps (-27.8%) | 0.0005 pF, rise |
| widedrive__clkbuf_16 | sky130_fd_sc_hd__clkbuf_16 | 30.03, 25.02 | 0 of 14 | -27.9 ps (-21.0%) | 0.0005 pF, rise |
| widedrive__clkinv_16 | sky130_fd_sc_hd__clkinv_16 | 27.53, 30.03 | 0 of 14 | -9.2 ps (-8.1%) | 0.1402 pF, fall |

## This run

### widedrive__inv_8 beside sky130_fd_sc_hd__inv_8

Input transition 122.5 ps. Each entry gives the extracted netlist's figure and then the schematic's.

| load (pF) | cell | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin rise (fF) | Cin fall (fF) | E rise (fJ) | E fall (fJ) |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.0005 | ours | 40.9 / 26.3 | 17.5 / 5.5 | 29.5 / 18.9 | 21.1 / 14.3 | 18.50 / 16.00 | 18.50 / 15.97 | 53.2 / 44.0 | -13.1 / -15.6 |
|  | kit | 59.1 / 44.3 | 26.0 / 14.3 | 32.0 / 22.8 | 23.0 / 16.0 | 19.14 / 16.43 | 19.15 / 16.45 | 46.7 / 36.7 | -15.0 / -18.2 |
| 0.001785 | ours | 43.5 / 29.5 | 19.6 / 8.1 | 31.8 / 21.8 | 22.4 / 15.8 | 18.51 / 16.02 | 18.50 / 15.99 | 53.0 / 43.7 | -13.2 / -16.0 |
|  | kit | 62.3 / 48.3 | 28.3 / 17.2 | 34.0 / 25.3 | 24.2 / 17.7 | 19.16 / 16.44 | 19.15 / 16.46 | 46.8 / 36.7 | -15.0 / -18.2 |
| 0.006373 | ours | 51.7 / 38.9 | 26.2 / 15.9 | 38.2 / 29.8 | 26.9 / 21.2 | 18.49 / 15.98 | 18.49 / 15.98 | 52.6 / 42.9 | -13.6 / -17.0 |
|  | kit | 72.0 / 59.4 | 35.7 / 25.4 | 40.3 / 32.5 | 28.6 / 22.7 | 19.15 / 16.43 | 19.15 / 16.46 | 46.9 / 36.7 | -14.5 / -17.8 |
| 0.02275 | ours | 73.7 / 62.0 | 44.1 / 34.7 | 55.5 / 47.6 | 39.2 / 33.9 | 18.50 / 15.99 | 18.49 / 15.99 | 51.8 / 41.6 | -13.4 / -17.7 |
|  | kit | 96.7 / 84.9 | 54.3 / 44.6 | 58.2 / 49.4 | 40.2 / 34.3 | 19.14 / 16.47 | 19.16 / 16.44 | 47.6 / 37.2 | -13.0 / -16.5 |
| 0.08124 | ours | 123.4 / 109.2 | 84.0 / 74.1 | 107.7 / 90.8 | 68.8 / 60.6 | 18.49 / 15.99 | 18.49 / 15.99 | 51.7 / 40.7 | -11.5 / -16.2 |
|  | kit | 160.4 / 141.7 | 94.2 / 83.0 | 138.8 / 113.7 | 69.6 / 58.9 | 19.16 / 16.44 | 19.15 / 16.45 | 49.6 / 38.6 | -10.1 / -13.9 |
| 0.29 | ours | 281.7 / 245.6 | 178.2 / 159.6 | 340.8 / 286.6 | 183.4 / 152.9 | 18.49 / 15.99 | 18.49 / 15.99 | 53.3 / 41.8 | -9.3 / -14.1 |
|  | kit | 383.4 / 334.9 | 194.3 / 168.9 | 460.1 / 386.3 | 196.3 / 155.8 | 19.15 / 16.45 | 19.15 / 16.45 | 52.5 / 41.2 | -8.0 / -11.7 |
| 1.035 | ours | 845.9 / 732.6 | 506.2 / 451.2 | 1191.0 / 1013.0 | 640.5 / 537.1 | 18.49 / 15.99 | 18.49 / 15.99 | 54.5 / 43.2 | -8.3 / -13.1 |
|  | kit | 1174.3 / 1021.5 | 548.7 / 468.2 | 1607.1 / 1363.6 | 684.2 / 549.1 | 19.15 / 16.45 | 19.15 / 16.45 | 54.3 / 43.1 | -7.1 / -10.8 |

Extracted delay of widedrive__inv_8 against sky130_fd_sc_hd__inv_8 at each load and output edge, and the wiring cost of each. Ours is slower at 0 of 14 points.

| load (pF) | edge | ours (ps) | kit (ps) | ours - kit (ps) | ours no slower | wiring cost, ours | wiring cost, kit |
|---:|---|---:|---:|---:|---|---:|---:|
| 0.0005 | rise (tplh) | 40.9 | 59.1 | -18.2 | yes | +14.6 ps, +55.4% | +14.8 ps, +33.3% |
|  | fall (tphl) | 17.5 | 26.0 | -8.5 | yes | +12.0 ps, +219.9% | +11.7 ps, +81.7% |
| 0.001785 | rise (tplh) | 43.5 | 62.3 | -18.8 | yes | +14.0 ps, +47.4% | +14.0 ps, +29.1% |
|  | fall (tphl) | 19.6 | 28.3 | -8.7 | yes | +11.5 ps, +142.8% | +11.2 ps, +65.1% |
| 0.006373 | rise (tplh) | 51.7 | 72.0 | -20.3 | yes | +12.8 ps, +32.9% | +12.6 ps, +21.3% |
|  | fall (tphl) | 26.2 | 35.7 | -9.4 | yes | +10.4 ps, +65.3% | +10.2 ps, +40.3% |
| 0.02275 | rise (tplh) | 73.7 | 96.7 | -23.0 | yes | +11.7 ps, +18.9% | +11.9 ps, +14.0% |
|  | fall (tphl) | 44.1 | 54.3 | -10.3 | yes | +9.4 ps, +27.2% | +9.7 ps, +21.8% |
| 0.08124 | rise (tplh) | 123.4 | 160.4 | -37.0 | yes | +14.2 ps, +13.0% | +18.7 ps, +13.2% |
|  | fall (tphl) | 84.0 | 94.2 | -10.2 | yes | +9.9 ps, +13.4% | +11.3 ps, +13.6% |
| 0.29 | rise (tplh) | 281.7 | 383.4 | -101.7 | yes | +36.1 ps, +14.7% | +48.5 ps, +14.5% |
|  | fall (tphl) | 178.2 | 194.3 | -16.1 | yes | +18.6 ps, +11.7% | +25.4 ps, +15.0% |
| 1.035 | rise (tplh) | 845.9 | 1174.3 | -328.4 | yes | +113.3 ps, +15.5% | +152.8 ps, +15.0% |
|  | fall (tphl) | 506.2 | 548.7 | -42.5 | yes | +55.1 ps, +12.2% | +80.5 ps, +17.2% |

### widedrive__buf_8 beside sky130_fd_sc_hd__buf_8

Input transition 223.6 ps. Each entry gives the extracted netlist's figure and then the schematic's.

| load (pF) | cell | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin rise (fF) | Cin fall (fF) | E rise (fJ) | E fall (fJ) |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.0005 | ours | 92.7 / 67.9 | 156.0 / 127.8 | 22.5 / 13.9 | 21.2 / 13.3 | 6.80 / 5.60 | 6.80 / 5.60 | 45.5 / 35.0 | 66.0 / 50.5 |
|  | kit | 128.4 / 99.1 | 193.3 / 162.3 | 24.7 / 15.8 | 24.4 / 15.5 | 7.34 / 6.17 | 7.34 / 6.17 | 40.7 / 29.9 | 64.6 / 49.2 |
| 0.002321 | ours | 95.4 / 71.1 | 158.4 / 130.7 | 24.5 / 16.6 | 22.7 / 15.3 | 6.80 / 5.60 | 6.80 / 5.60 | 45.4 / 34.7 | 65.6 / 49.8 |
|  | kit | 131.8 / 102.5 | 196.0 / 165.2 | 27.4 / 17.8 | 25.8 / 17.1 | 7.34 / 6.17 | 7.34 / 6.17 | 40.8 / 30.0 | 64.7 / 49.4 |
| 0.01077 | ours | 105.6 / 81.4 | 167.7 / 140.3 | 32.9 / 23.9 | 28.9 / 21.4 | 6.80 / 5.60 | 6.80 / 5.60 | 45.3 / 34.5 | 64.9 / 48.6 |
|  | kit | 144.8 / 113.9 | 206.0 / 174.8 | 39.6 / 27.1 | 31.5 / 22.3 | 7.34 / 6.17 | 7.34 / 6.17 | 41.4 / 30.7 | 65.4 / 50.0 |
| 0.05 | ours | 140.1 / 110.7 | 196.6 / 166.3 | 73.2 / 56.3 | 52.0 / 40.5 | 6.80 / 5.60 | 6.80 / 5.60 | 46.1 / 35.0 | 66.0 / 49.7 |
|  | kit | 192.2 / 152.8 | 235.9 / 200.0 | 99.0 / 74.5 | 56.7 / 40.8 | 7.34 / 6.17 | 7.34 / 6.17 | 43.4 / 32.6 | 67.8 / 52.7 |
| 0.2321 | ours | 279.9 / 230.6 | 285.3 / 243.3 | 277.3 / 231.3 | 155.8 / 126.9 | 6.80 / 5.60 | 6.80 / 5.60 | 48.5 / 37.3 | 68.8 / 52.5 |
|  | kit | 391.4 / 321.9 | 332.2 / 278.2 | 387.3 / 311.8 | 174.0 / 130.3 | 7.34 / 6.17 | 7.34 / 6.17 | 46.1 / 35.6 | 70.4 / 55.6 |
| 1.077 | ours | 919.9 / 782.8 | 658.2 / 574.1 | 1241.3 / 1054.6 | 670.3 / 561.3 | 6.80 / 5.60 | 6.80 / 5.60 | 49.9 / 38.9 | 70.2 / 53.9 |
|  | kit | 1305.1 / 1100.2 | 740.9 / 617.9 | 1735.5 / 1419.7 | 744.5 / 574.6 | 7.34 / 6.17 | 7.34 / 6.17 | 47.4 / 37.5 | 71.4 / 56.7 |
| 5 | ours | 3888.3 / 3343.9 | 2383.6 / 2107.7 | 5717.3 / 4877.1 | 3077.6 / 2588.5 | 6.80 / 5.60 | 6.80 / 5.60 | 50.3 / 39.4 | 70.5 / 54.3 |
|  | kit | 5542.1 / 4708.8 | 2631.8 / 2192.6 | 7993.7 / 6562.6 | 3408.5 / 2645.8 | 7.34 / 6.17 | 7.34 / 6.17 | 47.7 / 37.9 | 71.6 / 57.0 |

Extracted delay of widedrive__buf_8 against sky130_fd_sc_hd__buf_8 at each load and output edge, and the wiring cost of each. Ours is slower at 0 of 14 points.

| load (pF) | edge | ours (ps) | kit (ps) | ours - kit (ps) | ours no slower | wiring cost, ours | wiring cost, kit |
|---:|---|---:|---:|---:|---|---:|---:|
| 0.0005 | rise (tplh) | 92.7 | 128.4 | -35.7 | yes | +24.8 ps, +36.5% | +29.3 ps, +29.5% |
|  | fall (tphl) | 156.0 | 193.3 | -37.3 | yes | +28.2 ps, +22.1% | +31.0 ps, +19.1% |
| 0.002321 | rise (tplh) | 95.4 | 131.8 | -36.4 | yes | +24.2 ps, +34.1% | +29.3 ps, +28.5% |
|  | fall (tphl) | 158.4 | 196.0 | -37.7 | yes | +27.7 ps, +21.2% | +30.8 ps, +18.7% |
| 0.01077 | rise (tplh) | 105.6 | 144.8 | -39.3 | yes | +24.1 ps, +29.6% | +30.9 ps, +27.2% |
|  | fall (tphl) | 167.7 | 206.0 | -38.3 | yes | +27.4 ps, +19.5% | +31.2 ps, +17.8% |
| 0.05 | rise (tplh) | 140.1 | 192.2 | -52.1 | yes | +29.4 ps, +26.6% | +39.4 ps, +25.8% |
|  | fall (tphl) | 196.6 | 235.9 | -39.4 | yes | +30.3 ps, +18.2% | +36.0 ps, +18.0% |
| 0.2321 | rise (tplh) | 279.9 | 391.4 | -111.6 | yes | +49.3 ps, +21.4% | +69.5 ps, +21.6% |
|  | fall (tphl) | 285.3 | 332.2 | -46.9 | yes | +42.0 ps, +17.3% | +54.0 ps, +19.4% |
| 1.077 | rise (tplh) | 919.9 | 1305.1 | -385.2 | yes | +137.1 ps, +17.5% | +204.9 ps, +18.6% |
|  | fall (tphl) | 658.2 | 740.9 | -82.7 | yes | +84.1 ps, +14.6% | +123.0 ps, +19.9% |
| 5 | rise (tplh) | 3888.3 | 5542.1 | -1653.8 | yes | +544.4 ps, +16.3% | +833.3 ps, +17.7% |
|  | fall (tphl) | 2383.6 | 2631.8 | -248.2 | yes | +275.9 ps, +13.1% | +439.2 ps, +20.0% |

### widedrive__clkbuf_16 beside sky130_fd_sc_hd__clkbuf_16

Input transition 122.5 ps. Each entry gives the extracted netlist's figure and then the schematic's.

| load (pF) | cell | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin rise (fF) | Cin fall (fF) | E rise (fJ) | E fall (fJ) |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.0005 | ours | 105.1 / 84.1 | 137.2 / 110.1 | 20.7 / 13.1 | 20.8 / 10.8 | 7.96 / 6.91 | 7.96 / 6.91 | 87.6 / 71.9 | 97.0 / 71.2 |
|  | kit | 133.0 / 104.2 | 169.3 / 134.3 | 27.2 / 15.2 | 30.2 / 14.8 | 8.17 / 6.83 | 8.17 / 6.83 | 76.6 / 57.7 | 98.4 / 69.7 |
| 0.001905 | ours | 106.3 / 85.6 | 138.5 / 111.5 | 21.6 / 14.8 | 21.6 / 12.2 | 7.97 / 6.91 | 7.96 / 6.91 | 87.5 / 71.6 | 96.7 / 71.0 |
|  | kit | 134.8 / 105.8 | 170.8 / 135.9 | 28.3 / 15.9 | 31.1 / 15.6 | 8.17 / 6.83 | 8.17 / 6.83 | 76.8 / 57.8 | 98.5 / 70.0 |
| 0.007262 | ours | 110.5 / 90.0 | 143.1 / 116.1 | 24.7 / 17.5 | 24.8 / 15.5 | 7.97 / 6.92 | 7.96 / 6.92 | 87.1 / 71.4 | 96.1 / 70.3 |
|  | kit | 140.8 / 111.0 | 176.1 / 141.0 | 33.1 / 19.2 | 34.3 / 18.5 | 8.17 / 6.83 | 8.17 / 6.84 | 77.3 / 58.5 | 99.0 / 70.6 |
| 0.02767 | ours | 122.7 / 101.6 | 157.1 / 128.8 | 34.7 / 25.6 | 35.7 / 25.2 | 7.96 / 6.91 | 7.96 / 6.92 | 87.1 / 70.3 | 96.8 / 71.2 |
|  | kit | 159.0 / 125.0 | 191.6 / 154.3 | 50.5 / 31.4 | 45.0 / 27.8 | 8.17 / 6.83 | 8.17 / 6.84 | 79.1 / 59.9 | 101.4 / 73.0 |
| 0.1055 | ours | 156.1 / 129.4 | 194.2 / 160.7 | 72.0 / 54.7 | 71.6 / 54.9 | 7.96 / 6.91 | 7.96 / 6.92 | 89.1 / 72.1 | 100.9 / 75.5 |
|  | kit | 212.2 / 164.7 | 232.0 / 187.3 | 116.5 / 78.8 | 84.1 / 58.1 | 8.17 / 6.83 | 8.17 / 6.83 | 83.0 / 63.1 | 106.7 / 78.2 |
| 0.4019 | ours | 260.4 / 217.7 | 303.9 / 256.6 | 221.4 / 179.9 | 210.3 / 172.6 | 7.96 / 6.91 | 7.96 / 6.92 | 92.3 / 75.1 | 106.3 / 81.3 |
|  | kit | 392.3 / 302.4 | 349.6 / 286.1 | 375.5 / 271.3 | 237.6 / 178.0 | 8.17 / 6.83 | 8.17 / 6.84 | 86.7 / 66.8 | 111.0 / 82.6 |
| 1.532 | ours | 646.2 / 549.7 | 699.7 / 610.3 | 807.3 / 671.3 | 760.2 / 639.1 | 7.96 / 6.91 | 7.96 / 6.92 | 93.8 / 76.8 | 109.0 / 84.3 |
|  | kit | 1066.5 / 822.5 | 770.7 / 648.9 | 1369.2 / 1011.9 | 842.9 / 654.4 | 8.17 / 6.83 | 8.17 / 6.84 | 88.2 / 68.5 | 112.7 / 84.4 |

Extracted delay of widedrive__clkbuf_16 against sky130_fd_sc_hd__clkbuf_16 at each load and output edge, and the wiring cost of each. Ours is slower at 0 of 14 points.

| load (pF) | edge | ours (ps) | kit (ps) | ours - kit (ps) | ours no slower | wiring cost, ours | wiring cost, kit |
|---:|---|---:|---:|---:|---|---:|---:|
| 0.0005 | rise (tplh) | 105.1 | 133.0 | -27.9 | yes | +21.1 ps, +25.0% | +28.8 ps, +27.7% |
|  | fall (tphl) | 137.2 | 169.3 | -32.1 | yes | +27.1 ps, +24.6% | +34.9 ps, +26.0% |
| 0.001905 | rise (tplh) | 106.3 | 134.8 | -28.4 | yes | +20.8 ps, +24.3% | +28.9 ps, +27.4% |
|  | fall (tphl) | 138.5 | 170.8 | -32.3 | yes | +27.0 ps, +24.2% | +34.9 ps, +25.7% |
| 0.007262 | rise (tplh) | 110.5 | 140.8 | -30.3 | yes | +20.5 ps, +22.7% | +29.8 ps, +26.9% |
|  | fall (tphl) | 143.1 | 176.1 | -33.0 | yes | +27.0 ps, +23.2% | +35.1 ps, +24.9% |
| 0.02767 | rise (tplh) | 122.7 | 159.0 | -36.2 | yes | +21.1 ps, +20.8% | +34.0 ps, +27.2% |
|  | fall (tphl) | 157.1 | 191.6 | -34.5 | yes | +28.2 ps, +21.9% | +37.3 ps, +24.2% |
| 0.1055 | rise (tplh) | 156.1 | 212.2 | -56.1 | yes | +26.7 ps, +20.6% | +47.6 ps, +28.9% |
|  | fall (tphl) | 194.2 | 232.0 | -37.9 | yes | +33.5 ps, +20.9% | +44.7 ps, +23.9% |
| 0.4019 | rise (tplh) | 260.4 | 392.3 | -131.9 | yes | +42.7 ps, +19.6% | +89.9 ps, +29.7% |
|  | fall (tphl) | 303.9 | 349.6 | -45.7 | yes | +47.2 ps, +18.4% | +63.5 ps, +22.2% |
| 1.532 | rise (tplh) | 646.2 | 1066.5 | -420.3 | yes | +96.5 ps, +17.5% | +244.0 ps, +29.7% |
|  | fall (tphl) | 699.7 | 770.7 | -71.0 | yes | +89.4 ps, +14.6% | +121.8 ps, +18.8% |

### widedrive__clkinv_16 beside sky130_fd_sc_hd__clkinv_16

Input transition 122.5 ps. Each entry gives the extracted netlist's figure and then the schematic's.

| load (pF) | cell | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin rise (fF) | Cin fall (fF) | E rise (fJ) | E fall (fJ) |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.0005 | ours | 31.5 / 18.2 | 28.3 / 14.7 | 27.1 / 19.8 | 23.4 / 15.2 | 39.81 / 34.91 | 39.80 / 35.00 | 119.3 / 107.0 | -42.3 / -49.6 |
|  | kit | 50.2 / 36.3 | 38.9 / 23.9 | 28.9 / 20.7 | 27.2 / 17.7 | 43.68 / 35.99 | 43.68 / 35.96 | 113.1 / 93.0 | -45.3 / -53.6 |
| 0.002046 | ours | 32.9 / 20.0 | 29.9 / 16.7 | 28.2 / 20.8 | 24.6 / 16.7 | 39.82 / 34.92 | 39.78 / 35.00 | 119.0 / 106.4 | -42.5 / -50.5 |
|  | kit | 51.9 / 38.4 | 40.6 / 25.9 | 29.7 / 22.2 | 28.2 / 18.8 | 43.69 / 35.94 | 43.68 / 35.93 | 113.1 / 93.0 | -45.2 / -53.4 |
| 0.008373 | ours | 38.5 / 26.4 | 36.0 / 23.6 | 32.1 / 25.6 | 29.0 / 21.9 | 39.81 / 34.97 | 39.79 / 34.95 | 118.1 / 104.8 | -42.9 / -52.0 |
|  | kit | 58.2 / 45.8 | 46.7 / 32.9 | 33.4 / 26.4 | 32.1 / 23.7 | 43.71 / 35.99 | 43.71 / 36.00 | 113.3 / 93.2 | -44.6 / -53.1 |
| 0.03427 | ours | 55.8 / 44.5 | 55.2 / 43.8 | 44.4 / 38.5 | 42.9 / 36.5 | 39.80 / 34.97 | 39.80 / 34.98 | 116.4 / 101.7 | -42.5 / -53.0 |
|  | kit | 76.9 / 65.3 | 65.8 / 53.2 | 45.7 / 38.0 | 44.6 / 36.9 | 43.72 / 35.93 | 43.68 / 35.94 | 114.4 / 94.1 | -42.1 / -51.1 |
| 0.1402 | ours | 97.8 / 85.6 | 104.2 / 92.2 | 78.2 / 67.3 | 84.2 / 71.9 | 39.81 / 34.95 | 39.80 / 34.96 | 116.4 / 99.8 | -37.7 / -49.3 |
|  | kit | 121.9 / 107.6 | 113.4 / 100.2 | 90.5 / 72.1 | 86.4 / 71.3 | 43.70 / 35.96 | 43.70 / 35.97 | 118.3 / 96.9 | -34.9 / -44.3 |
| 0.5738 | ours | 217.5 / 189.0 | 257.1 / 229.4 | 249.3 / 202.9 | 288.3 / 240.6 | 39.81 / 34.95 | 39.80 / 34.96 | 119.0 / 101.3 | -30.6 / -41.7 |
|  | kit | 280.7 / 241.1 | 272.2 / 240.5 | 324.3 / 255.4 | 302.2 / 246.5 | 43.71 / 35.95 | 43.69 / 35.97 | 123.4 / 101.3 | -27.8 / -36.2 |
| 2.348 | ours | 705.6 / 605.9 | 877.8 / 784.6 | 996.7 / 820.5 | 1156.4 / 974.7 | 39.81 / 34.95 | 39.80 / 34.96 | 120.5 / 102.7 | -27.2 / -37.6 |
|  | kit | 929.0 / 785.5 | 920.3 / 810.1 | 1291.1 / 1030.8 | 1201.1 / 996.8 | 43.70 / 35.95 | 43.70 / 35.97 | 125.8 / 103.7 | -24.9 / -32.5 |

Extracted delay of widedrive__clkinv_16 against sky130_fd_sc_hd__clkinv_16 at each load and output edge, and the wiring cost of each. Ours is slower at 0 of 14 points.

| load (pF) | edge | ours (ps) | kit (ps) | ours - kit (ps) | ours no slower | wiring cost, ours | wiring cost, kit |
|---:|---|---:|---:|---:|---|---:|---:|
| 0.0005 | rise (tplh) | 31.5 | 50.2 | -18.7 | yes | +13.3 ps, +73.4% | +13.9 ps, +38.4% |
|  | fall (tphl) | 28.3 | 38.9 | -10.6 | yes | +13.6 ps, +92.2% | +15.1 ps, +63.2% |
| 0.002046 | rise (tplh) | 32.9 | 51.9 | -19.0 | yes | +12.9 ps, +64.6% | +13.5 ps, +35.2% |
|  | fall (tphl) | 29.9 | 40.6 | -10.7 | yes | +13.3 ps, +79.6% | +14.7 ps, +56.8% |
| 0.008373 | rise (tplh) | 38.5 | 58.2 | -19.7 | yes | +12.1 ps, +45.9% | +12.4 ps, +27.2% |
|  | fall (tphl) | 36.0 | 46.7 | -10.7 | yes | +12.4 ps, +52.8% | +13.8 ps, +41.9% |
| 0.03427 | rise (tplh) | 55.8 | 76.9 | -21.1 | yes | +11.3 ps, +25.3% | +11.5 ps, +17.7% |
|  | fall (tphl) | 55.2 | 65.8 | -10.6 | yes | +11.4 ps, +26.1% | +12.6 ps, +23.7% |
| 0.1402 | rise (tplh) | 97.8 | 121.9 | -24.1 | yes | +12.2 ps, +14.2% | +14.3 ps, +13.3% |
|  | fall (tphl) | 104.2 | 113.4 | -9.2 | yes | +12.0 ps, +13.0% | +13.2 ps, +13.2% |
| 0.5738 | rise (tplh) | 217.5 | 280.7 | -63.2 | yes | +28.5 ps, +15.1% | +39.6 ps, +16.4% |
|  | fall (tphl) | 257.1 | 272.2 | -15.1 | yes | +27.7 ps, +12.1% | +31.7 ps, +13.2% |
| 2.348 | rise (tplh) | 705.6 | 929.0 | -223.4 | yes | +99.8 ps, +16.5% | +143.5 ps, +18.3% |
|  | fall (tphl) | 877.8 | 920.3 | -42.5 | yes | +93.2 ps, +11.9% | +110.2 ps, +13.6% |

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

| cell | kit cell | area ours, kit (um²) | slower points | worst, ours - kit | at |
|---|---|---:|---:|---:|---|
| widedrive__inv_8 | sky130_fd_sc_hd__inv_8 | 17.52, 11.26 | 0 of 14 | -6.8 ps (-26.3%) | 0.0005 pF, fall |

### widedrive__inv_8 beside sky130_fd_sc_hd__inv_8

Input transition 122.5 ps. Each entry gives the extracted netlist's figure and then the schematic's.

| load (pF) | cell | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin rise (fF) | Cin fall (fF) | E rise (fJ) | E fall (fJ) |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.0005 | ours | 43.7 / 26.7 | 19.2 / 5.2 | 31.7 / 19.0 | 22.1 / 14.2 | 18.90 / 15.70 | 18.89 / 15.68 | 53.7 / 42.9 | -11.7 / -15.0 |
|  | kit | 59.1 / 44.3 | 26.0 / 14.3 | 32.0 / 22.8 | 23.0 / 16.0 | 19.14 / 16.43 | 19.15 / 16.45 | 46.7 / 36.7 | -15.0 / -18.2 |
| 0.001785 | ours | 46.3 / 30.0 | 21.2 / 7.8 | 33.8 / 21.8 | 23.5 / 15.8 | 18.89 / 15.73 | 18.89 / 15.70 | 53.6 / 42.6 | -11.8 / -15.4 |
|  | kit | 62.3 / 48.3 | 28.3 / 17.2 | 34.0 / 25.3 | 24.2 / 17.7 | 19.16 / 16.44 | 19.15 / 16.46 | 46.8 / 36.7 | -15.0 / -18.2 |
| 0.006373 | ours | 54.5 / 39.5 | 27.7 / 15.7 | 40.3 / 29.9 | 27.7 / 21.2 | 18.89 / 15.69 | 18.89 / 15.69 | 53.1 / 41.8 | -12.2 / -16.4 |
|  | kit | 72.0 / 59.4 | 35.7 / 25.4 | 40.3 / 32.5 | 28.6 / 22.7 | 19.15 / 16.43 | 19.15 / 16.46 | 46.9 / 36.7 | -14.5 / -17.8 |
| 0.02275 | ours | 76.8 / 63.0 | 45.5 / 34.5 | 57.7 / 48.0 | 39.9 / 33.9 | 18.89 / 15.69 | 18.88 / 15.70 | 52.5 / 40.6 | -11.8 / -17.1 |
|  | kit | 96.7 / 84.9 | 54.3 / 44.6 | 58.2 / 49.4 | 40.2 / 34.3 | 19.14 / 16.47 | 19.16 / 16.44 | 47.6 / 37.2 | -13.0 / -16.5 |
| 0.08124 | ours | 128.0 / 110.9 | 85.4 / 74.0 | 113.5 / 92.7 | 69.4 / 60.6 | 18.88 / 15.70 | 18.88 / 15.70 | 52.6 / 39.8 | -9.7 / -15.6 |
|  | kit | 160.4 / 141.7 | 94.2 / 83.0 | 138.8 / 113.7 | 69.6 / 58.9 | 19.16 / 16.44 | 19.15 / 16.45 | 49.6 / 38.6 | -10.1 / -13.9 |
| 0.29 | ours | 295.2 / 251.3 | 180.7 / 159.5 | 360.3 / 295.1 | 185.4 / 152.8 | 18.88 / 15.70 | 18.89 / 15.70 | 54.4 / 40.9 | -7.6 / -13.6 |
|  | kit | 383.4 / 334.9 | 194.3 / 168.9 | 460.1 / 386.3 | 196.3 / 155.8 | 19.15 / 16.45 | 19.15 / 16.45 | 52.5 / 41.2 | -8.0 / -11.7 |
| 1.035 | ours | 890.8 / 752.5 | 513.4 / 451.1 | 1256.7 / 1043.1 | 646.1 / 537.0 | 18.88 / 15.70 | 18.89 / 15.70 | 55.8 / 42.2 | -6.6 / -12.7 |
|  | kit | 1174.3 / 1021.5 | 548.7 / 468.2 | 1607.1 / 1363.6 | 684.2 / 549.1 | 19.15 / 16.45 | 19.15 / 16.45 | 54.3 / 43.1 | -7.1 / -10.8 |

Extracted delay of widedrive__inv_8 against sky130_fd_sc_hd__inv_8 at each load and output edge, and the wiring cost of each. Ours is slower at 0 of 14 points.

| load (pF) | edge | ours (ps) | kit (ps) | ours - kit (ps) | ours no slower | wiring cost, ours | wiring cost, kit |
|---:|---|---:|---:|---:|---|---:|---:|
| 0.0005 | rise (tplh) | 43.7 | 59.1 | -15.4 | yes | +17.0 ps, +63.7% | +14.8 ps, +33.3% |
|  | fall (tphl) | 19.2 | 26.0 | -6.8 | yes | +14.0 ps, +269.6% | +11.7 ps, +81.7% |
| 0.001785 | rise (tplh) | 46.3 | 62.3 | -16.0 | yes | +16.4 ps, +54.6% | +14.0 ps, +29.1% |
|  | fall (tphl) | 21.2 | 28.3 | -7.1 | yes | +13.4 ps, +170.7% | +11.2 ps, +65.1% |
| 0.006373 | rise (tplh) | 54.5 | 72.0 | -17.4 | yes | +15.0 ps, +38.0% | +12.6 ps, +21.3% |
|  | fall (tphl) | 27.7 | 35.7 | -8.0 | yes | +12.0 ps, +76.5% | +10.2 ps, +40.3% |
| 0.02275 | rise (tplh) | 76.8 | 96.7 | -19.9 | yes | +13.8 ps, +21.9% | +11.9 ps, +14.0% |
|  | fall (tphl) | 45.5 | 54.3 | -8.9 | yes | +10.9 ps, +31.6% | +9.7 ps, +21.8% |
| 0.08124 | rise (tplh) | 128.0 | 160.4 | -32.3 | yes | +17.1 ps, +15.4% | +18.7 ps, +13.2% |
|  | fall (tphl) | 85.4 | 94.2 | -8.8 | yes | +11.4 ps, +15.4% | +11.3 ps, +13.6% |
| 0.29 | rise (tplh) | 295.2 | 383.4 | -88.2 | yes | +43.9 ps, +17.5% | +48.5 ps, +14.5% |
|  | fall (tphl) | 180.7 | 194.3 | -13.6 | yes | +21.2 ps, +13.3% | +25.4 ps, +15.0% |
| 1.035 | rise (tplh) | 890.8 | 1174.3 | -283.5 | yes | +138.3 ps, +18.4% | +152.8 ps, +15.0% |
|  | fall (tphl) | 513.4 | 548.7 | -35.2 | yes | +62.4 ps, +13.8% | +80.5 ps, +17.2% |
