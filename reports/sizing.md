<!-- Written by benches/sizing/size.py report from one sizing study run (commit a4d8fe5, 2026-12-20 16:59 UTC, ngspice-45, 8 cores); do not edit. -->
# Sizing of the cells against the kit's

This run: commit a4d8fe5, 2026-12-20 16:59 UTC, ngspice-45, 8 cores.

Each cell is sized by a short list of candidates (benches/sizing/candidates.toml). The generator builds every candidate, `signoff extract` extracts it with rc, and the drive bench's deck (benches/drive) simulates it at tt beside the kit cell of the same name, which is extracted and simulated the same way. The input is a ramp at the middle transition of the kit cell's index_1 in the tt Liberty, and the cell drives every load of its index_2. Every cell is simulated again as its schematic, from views/cdl for ours and from the kit's SPICE for the kit's. The nearest cell that the specification names is simulated at the stimulus of the cell being sized.

The delays, the 20% to 80% output transitions, the input capacitance and the energy per edge are those of reports/drive.md. The wiring cost at a load is the extracted delay over the schematic delay, less one, on the worse edge. The balance at a load is the difference of the rise and fall transitions over the larger, named by the slower edge. Both are the worst over the loads in the tables below.

A candidate is kept when it passes every test below, each against the kit cell of the same name in the same run.

1. It was built, extracted and simulated.
2. Its output stage sinks and sources at least the kit cell's saturation current at tt with Vgs = Vds = 1.8 V, summed over the devices on the output.
3. It is at most 29 sites wide.
4. Its input capacitance, the larger of the rising and falling input's at the middle load, is no larger than the kit cell's.
5. Where a cell must keep its count of output fingers, it keeps it. A finger whose nfet is left out still counts.
6. A clock cell's rise and fall transitions differ by at most 10% of the larger at every load.

Among the kept candidates, the least mean of tplh and tphl at the middle load wins. Means within 0.05 ps of the least are a tie, which goes to the smaller area and then to the candidate listed first. Where no candidate of a clock cell passes the balance test, the best-balanced of those refused for the balance alone is chosen and reported as a miss. Any other cell without a kept candidate stops the report.

| cell | kit cell | candidates | kept | chosen | mean delay at the middle load (ps) |
|---|---|---:|---:|---|---:|
| widedrive__inv_8 | sky130_fd_sc_hd__inv_8 | 8 | 4 | lower_contacts | 58.8 |
| widedrive__buf_8 | sky130_fd_sc_hd__buf_8 | 8 | 8 | lower_contacts | 168.3 |
| widedrive__clkbuf_16 | sky130_fd_sc_hd__clkbuf_16 | 9 | 5 | n14_first4 | 139.9 |
| widedrive__clkinv_16 | sky130_fd_sc_hd__clkinv_16 | 13 | 0 | f20_n14 (unbalanced) | 55.4 |

## widedrive__inv_8

The kit cell is sky130_fd_sc_hd__inv_8. The input transition is 122.5 ps and the middle load 0.0227538 pF. The figures are those of the extracted netlist at the middle load, and the wiring cost and the balance are the worst over the loads. 4 of 8 candidates are kept.

| candidate | fingers | nfets | wn (um) | wp (um) | first stage | gate contacts | strap | source tabs | sites | area (um²) | pull-down (uA) | pull-up (uA) | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin (fF) | E rise (fJ) | E fall (fJ) | wiring cost | balance, schematic | balance, extracted | verdict | reason |
|---|---|---|---|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|---|---|
| present | 10 | 10 | 0.465 | 0.825 | - | both | met1 | none | 6 | 15.01 | 2418 | 1540 | 74.0 | 44.3 | 55.6 | 39.2 | 18.89 | 52.5 | -13.8 | +224.4% fall | 47.0% rise | 46.2% rise | kept | - |
| lower_contacts | 10 | 10 | 0.465 | 0.825 | - | lower | met1 | none | 6 | 15.01 | 2418 | 1540 | 73.6 | 43.9 | 55.4 | 39.1 | 18.31 | 51.4 | -13.3 | +216.5% fall | 47.0% rise | 46.2% rise | chosen | - |
| tabs | 10 | 10 | 0.465 | 0.825 | - | both | met1 | met1 | 6 | 15.01 | 2418 | 1540 | 73.8 | 44.4 | 55.4 | 39.3 | 18.94 | 52.7 | -13.6 | +228.0% fall | 47.0% rise | 45.7% rise | kept | - |
| f10_p655 | 10 | 10 | 0.465 | 0.655 | - | both | met1 | none | 6 | 15.01 | 2418 | 1225 | 82.1 | 43.0 | 61.0 | 39.0 | 17.12 | 46.5 | -11.2 | +359.8% fall | 57.8% rise | 57.4% rise | kept | - |
| f11 | 11 | 11 | 0.465 | 0.73 | - | both | met1 | none | 7 | 17.52 | 2660 | 1506 | 75.3 | 41.2 | 56.6 | 37.5 | 19.72 | 53.6 | -14.3 | +274.2% fall | 52.9% rise | 53.0% rise | refused | input capacitance 19.72 fF over the kit's 19.16 fF |
| f11_n440 | 11 | 11 | 0.44 | 0.73 | - | both | met1 | none | 7 | 17.52 | 2503 | 1506 | 75.0 | 42.8 | 56.6 | 38.2 | 19.32 | 52.9 | -14.4 | +231.5% fall | 49.9% rise | 50.5% rise | refused | input capacitance 19.32 fF over the kit's 19.16 fF |
| f12 | 12 | 12 | 0.42 | 0.655 | - | both | met1 | none | 7 | 17.52 | 2592 | 1470 | 75.4 | 41.6 | 56.8 | 37.6 | 19.67 | 53.1 | -14.8 | +243.6% fall | 52.7% rise | 52.9% rise | refused | input capacitance 19.67 fF over the kit's 19.16 fF |
| f12_tabs | 12 | 12 | 0.42 | 0.655 | - | both | met1 | met1 | 7 | 17.52 | 2592 | 1470 | 75.3 | 41.6 | 56.6 | 37.6 | 19.71 | 53.3 | -14.7 | +246.3% fall | 52.7% rise | 52.6% rise | refused | input capacitance 19.71 fF over the kit's 19.16 fF |

The chosen candidate is lower_contacts, here beside the kit cell and the nearest cell that the specification names.

| cell | candidate | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin (fF) | E rise (fJ) | E fall (fJ) | area (um²) |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| widedrive__inv_8 | lower_contacts | 73.6 | 43.9 | 55.4 | 39.1 | 18.31 | 51.4 | -13.3 | 15.01 |
| sky130_fd_sc_hd__inv_8 | kit | 96.7 | 54.3 | 58.2 | 40.2 | 19.16 | 47.6 | -13.0 | 11.26 |
| sky130_fd_sc_hd__inv_16 | nearest | 84.3 | 45.2 | 47.9 | 34.3 | 37.95 | 92.0 | -28.6 | 20.02 |

Its ratios to the kit cell against the project's aims:

| figure | ours | kit's | ours over the kit's | aim | met |
|---|---:|---:|---:|---|---|
| delay, worse edge (ps) | 73.6 | 96.7 | 0.76 | at most 0.8 | yes |
| output transition, worse edge (ps) | 55.4 | 58.2 | 0.95 | at most 0.7 | no |
| input capacitance (fF) | 18.31 | 19.16 | 0.96 | at most 1 | yes |
| energy, rise and fall (fJ) | 38.1 | 34.6 | 1.10 | at most 1 | no |
| area (um²) | 15.01 | 11.26 | 1.33 | at most 1.25 | no |

lower_contacts misses the aims for output transition, energy and area.

## widedrive__buf_8

The kit cell is sky130_fd_sc_hd__buf_8. The input transition is 223.6 ps and the middle load 0.05 pF. The figures are those of the extracted netlist at the middle load, and the wiring cost and the balance are the worst over the loads. 8 of 8 candidates are kept.

| candidate | fingers | nfets | wn (um) | wp (um) | first stage | gate contacts | strap | source tabs | sites | area (um²) | pull-down (uA) | pull-up (uA) | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin (fF) | E rise (fJ) | E fall (fJ) | wiring cost | balance, schematic | balance, extracted | verdict | reason |
|---|---|---|---|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|---|---|
| present | 10 | 10 | 0.465 | 0.825 | 4 x (0.465, 0.655) | both | met1 | none | 9 | 22.52 | 2418 | 1540 | 140.4 | 197.5 | 72.7 | 52.0 | 6.83 | 47.3 | 67.5 | +38.1% rise | 46.9% rise | 46.2% rise | kept | - |
| first3 | 10 | 10 | 0.465 | 0.825 | 3 x (0.465, 0.825) | both | met1 | none | 9 | 22.52 | 2418 | 1540 | 158.5 | 198.9 | 74.6 | 52.3 | 5.74 | 48.3 | 65.2 | +35.0% rise | 46.9% rise | 46.2% rise | kept | - |
| first4_n420 | 10 | 10 | 0.465 | 0.825 | 4 x (0.42, 0.655) | both | met1 | none | 9 | 22.52 | 2418 | 1540 | 147.3 | 196.7 | 73.3 | 52.0 | 6.58 | 47.1 | 67.0 | +35.9% rise | 46.9% rise | 46.2% rise | kept | - |
| first5 | 10 | 10 | 0.465 | 0.825 | 5 x (0.42, 0.485) | both | met1 | none | 10 | 25.02 | 2418 | 1540 | 136.2 | 206.4 | 72.3 | 53.2 | 7.32 | 47.8 | 68.7 | +43.0% rise | 46.9% rise | 46.1% rise | kept | - |
| f11 | 11 | 11 | 0.465 | 0.73 | 4 x (0.465, 0.655) | both | met1 | none | 10 | 25.02 | 2660 | 1506 | 144.6 | 196.3 | 75.5 | 49.9 | 6.84 | 48.2 | 69.7 | +38.8% rise | 52.8% rise | 53.0% rise | kept | - |
| f12 | 12 | 12 | 0.42 | 0.655 | 4 x (0.465, 0.655) | both | met1 | none | 10 | 25.02 | 2592 | 1470 | 144.9 | 196.6 | 76.0 | 50.2 | 6.84 | 47.8 | 69.0 | +40.4% rise | 52.7% rise | 52.9% rise | kept | - |
| tabs | 10 | 10 | 0.465 | 0.825 | 4 x (0.465, 0.655) | both | met1 | met1 | 9 | 22.52 | 2418 | 1540 | 140.3 | 197.6 | 72.2 | 52.1 | 6.85 | 47.5 | 68.0 | +38.6% rise | 46.9% rise | 45.6% rise | kept | - |
| lower_contacts | 10 | 10 | 0.465 | 0.825 | 4 x (0.465, 0.655) | lower | met1 | none | 9 | 22.52 | 2418 | 1540 | 140.1 | 196.6 | 73.2 | 52.0 | 6.80 | 46.1 | 66.0 | +36.5% rise | 46.9% rise | 46.2% rise | chosen | - |

The chosen candidate is lower_contacts, here beside the kit cell and the nearest cell that the specification names.

| cell | candidate | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin (fF) | E rise (fJ) | E fall (fJ) | area (um²) |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| widedrive__buf_8 | lower_contacts | 140.1 | 196.6 | 73.2 | 52.0 | 6.80 | 46.1 | 66.0 | 22.52 |
| sky130_fd_sc_hd__buf_8 | kit | 192.2 | 235.9 | 99.0 | 56.7 | 7.34 | 43.4 | 67.8 | 15.01 |
| sky130_fd_sc_hd__buf_16 | nearest | 164.7 | 219.2 | 64.8 | 45.6 | 14.40 | 85.5 | 133.6 | 27.53 |

Its ratios to the kit cell against the project's aims:

| figure | ours | kit's | ours over the kit's | aim | met |
|---|---:|---:|---:|---|---|
| delay, worse edge (ps) | 196.6 | 235.9 | 0.83 | at most 0.8 | no |
| output transition, worse edge (ps) | 73.2 | 99.0 | 0.74 | at most 0.7 | no |
| input capacitance (fF) | 6.80 | 7.34 | 0.93 | at most 1 | yes |
| energy, rise and fall (fJ) | 112.1 | 111.2 | 1.01 | at most 1 | no |
| area (um²) | 22.52 | 15.01 | 1.50 | at most 1.25 | no |

lower_contacts misses the aims for delay, output transition, energy and area.

## widedrive__clkbuf_16

The kit cell is sky130_fd_sc_hd__clkbuf_16. The input transition is 122.5 ps and the middle load 0.0276739 pF. The figures are those of the extracted netlist at the middle load, and the wiring cost and the balance are the worst over the loads. 5 of 9 candidates are kept.

| candidate | fingers | nfets | wn (um) | wp (um) | first stage | gate contacts | strap | source tabs | sites | area (um²) | pull-down (uA) | pull-up (uA) | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin (fF) | E rise (fJ) | E fall (fJ) | wiring cost | balance, schematic | balance, extracted | verdict | reason |
|---|---|---|---|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|---|---|
| n16 | 16 | 16 | 0.42 | 1.165 | 3 x (0.42, 1.165) | both | met1 | none | 12 | 30.03 | 3457 | 3429 | 143.9 | 160.4 | 38.4 | 35.0 | 6.59 | 91.6 | 98.0 | +24.1% rise | 19.4% rise | 17.2% rise | refused | rise and fall transitions 17.2% apart at 1.53169 pF (rise 806.7 ps, fall 668.3 ps) |
| n15 | 16 | 15 | 0.42 | 1.165 | 3 x (0.42, 1.165) | both | met1 | none | 12 | 30.03 | 3241 | 3429 | 142.5 | 161.1 | 38.1 | 35.8 | 6.59 | 90.6 | 96.0 | +24.4% rise | 18.6% rise | 11.9% rise | refused | rise and fall transitions 11.9% apart at 1.53169 pF (rise 806.5 ps, fall 710.2 ps) |
| n14 | 16 | 14 | 0.42 | 1.165 | 3 x (0.42, 1.165) | both | met1 | none | 12 | 30.03 | 3025 | 3429 | 140.9 | 162.0 | 37.7 | 36.5 | 6.59 | 89.7 | 93.9 | +24.6% rise | 17.0% rise | 8.0% rise | kept | - |
| n13 | 16 | 13 | 0.42 | 1.165 | 3 x (0.42, 1.165) | both | met1 | none | 12 | 30.03 | 2809 | 3429 | 139.2 | 162.7 | 37.3 | 37.4 | 6.59 | 87.9 | 91.6 | +24.6% rise | 16.8% rise | 6.3% rise | refused | pull-down 2809 uA under the kit's 2966 uA |
| n14_first4 | 16 | 14 | 0.42 | 1.165 | 4 x (0.42, 0.995) | both | met1 | none | 12 | 30.03 | 3025 | 3429 | 122.7 | 157.1 | 34.7 | 35.7 | 7.96 | 87.1 | 96.8 | +25.0% rise | 17.8% rise | 5.8% rise | chosen | - |
| n14_p1205 | 16 | 14 | 0.42 | 1.205 | 3 x (0.42, 1.165) | both | met1 | none | 12 | 30.03 | 3025 | 3550 | 141.5 | 163.8 | 37.5 | 36.9 | 6.59 | 91.9 | 94.9 | +24.2% rise | 17.3% rise | 6.8% rise | kept | - |
| n13_n465 | 16 | 13 | 0.465 | 1.165 | 3 x (0.42, 1.165) | both | met1 | none | 12 | 30.03 | 3143 | 3429 | 141.3 | 161.1 | 37.7 | 36.1 | 6.59 | 89.4 | 94.6 | +24.0% rise | 18.0% rise | 9.1% rise | kept | - |
| n14_tabs | 16 | 14 | 0.42 | 1.165 | 3 x (0.42, 1.165) | both | met1 | met1 | 12 | 30.03 | 3025 | 3429 | 141.0 | 161.6 | 37.5 | 36.6 | 6.60 | 90.1 | 94.5 | +24.9% rise | 17.0% rise | 8.1% rise | kept | - |
| n15_tabs | 16 | 15 | 0.42 | 1.165 | 3 x (0.42, 1.165) | both | met1 | met1 | 12 | 30.03 | 3241 | 3429 | 142.5 | 160.7 | 37.9 | 35.8 | 6.60 | 91.0 | 96.6 | +24.6% rise | 18.6% rise | 10.5% rise | refused | rise and fall transitions 10.5% apart at 1.53169 pF (rise 793.2 ps, fall 710.3 ps) |

The chosen candidate is n14_first4, here beside the kit cell and the nearest cell that the specification names.

| cell | candidate | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin (fF) | E rise (fJ) | E fall (fJ) | area (um²) |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| widedrive__clkbuf_16 | n14_first4 | 122.7 | 157.1 | 34.7 | 35.7 | 7.96 | 87.1 | 96.8 | 30.03 |
| sky130_fd_sc_hd__clkbuf_16 | kit | 159.0 | 191.6 | 50.5 | 45.0 | 8.17 | 79.1 | 101.4 | 25.02 |
| sky130_fd_sc_hd__clkbuf_16 | nearest | 159.0 | 191.6 | 50.5 | 45.0 | 8.17 | 79.1 | 101.4 | 25.02 |

Its ratios to the kit cell against the project's aims:

| figure | ours | kit's | ours over the kit's | aim | met |
|---|---:|---:|---:|---|---|
| delay, worse edge (ps) | 157.1 | 191.6 | 0.82 | at most 0.8 | no |
| output transition, worse edge (ps) | 35.7 | 50.5 | 0.71 | at most 0.7 | no |
| input capacitance (fF) | 7.96 | 8.17 | 0.97 | at most 1 | yes |
| energy, rise and fall (fJ) | 183.9 | 180.5 | 1.02 | at most 1 | no |
| area (um²) | 30.03 | 25.02 | 1.20 | at most 1.25 | yes |

n14_first4 misses the aims for delay, output transition and energy.
Its rise and fall transitions are at most 5.8% apart at 1.53169 pF (rise 807.3 ps, fall 760.2 ps).

## widedrive__clkinv_16

The kit cell is sky130_fd_sc_hd__clkinv_16. The input transition is 122.5 ps and the middle load 0.0342661 pF. The figures are those of the extracted netlist at the middle load, and the wiring cost and the balance are the worst over the loads. 0 of 13 candidates are kept.

| candidate | fingers | nfets | wn (um) | wp (um) | first stage | gate contacts | strap | source tabs | sites | area (um²) | pull-down (uA) | pull-up (uA) | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin (fF) | E rise (fJ) | E fall (fJ) | wiring cost | balance, schematic | balance, extracted | verdict | reason |
|---|---|---|---|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|---|---|
| f16 | 16 | 16 | 0.42 | 1.165 | - | both | met1 | none | 9 | 22.52 | 3457 | 3429 | 61.7 | 48.2 | 47.4 | 40.0 | 34.78 | 99.1 | -33.2 | +121.3% fall | 23.8% rise | 20.7% rise | refused | rise and fall transitions 20.7% apart at 0.0005 pF (rise 27.0 ps, fall 21.4 ps) |
| f16_n14 | 16 | 14 | 0.42 | 1.165 | - | both | met1 | none | 9 | 22.52 | 3025 | 3429 | 61.1 | 52.6 | 47.5 | 42.4 | 33.53 | 97.0 | -33.4 | +109.2% fall | 22.7% rise | 18.0% rise | refused | rise and fall transitions 18.0% apart at 0.0005 pF (rise 27.1 ps, fall 22.3 ps) |
| f18 | 18 | 16 | 0.42 | 1.165 | - | both | met1 | none | 10 | 25.02 | 3457 | 3858 | 59.3 | 49.9 | 46.0 | 40.5 | 37.86 | 109.1 | -36.1 | +115.1% fall | 23.8% rise | 18.7% rise | refused | rise and fall transitions 18.7% apart at 0.0005 pF (rise 27.5 ps, fall 22.4 ps) |
| f19 | 19 | 16 | 0.42 | 1.165 | - | both | met1 | none | 11 | 27.53 | 3457 | 4072 | 58.0 | 50.6 | 45.0 | 40.3 | 39.44 | 113.8 | -39.1 | +112.2% fall | 23.6% rise | 18.8% rise | refused | rise and fall transitions 18.8% apart at 0.0005 pF (rise 27.1 ps, fall 22.0 ps) |
| f20 | 20 | 16 | 0.42 | 1.165 | - | both | met1 | none | 11 | 27.53 | 3457 | 4286 | 56.2 | 50.6 | 44.3 | 40.4 | 40.87 | 118.2 | -42.1 | +100.9% fall | 25.0% rise | 16.7% rise | refused | rise and fall transitions 16.7% apart at 0.0005 pF (rise 26.8 ps, fall 22.4 ps) |
| f21 | 21 | 16 | 0.42 | 1.165 | - | both | met1 | none | 12 | 30.03 | 3457 | 4501 | 55.7 | 51.7 | 43.6 | 40.4 | 42.47 | 123.4 | -43.7 | +103.0% fall | 25.9% rise | 16.0% rise | refused | rise and fall transitions 16.0% apart at 0.00204614 pF (rise 28.1 ps, fall 23.6 ps) |
| f22 | 22 | 16 | 0.42 | 1.165 | - | both | met1 | none | 12 | 30.03 | 3457 | 4715 | 54.4 | 52.1 | 43.3 | 40.9 | 43.92 | 128.1 | -45.1 | +97.0% fall | 24.8% rise | 14.4% rise | refused | input capacitance 43.92 fF over the kit's 43.72 fF; rise and fall transitions 14.4% apart at 0.00204614 pF (rise 28.3 ps, fall 24.2 ps) |
| f18_n15 | 18 | 15 | 0.42 | 1.165 | - | both | met1 | none | 10 | 25.02 | 3241 | 3858 | 59.0 | 51.9 | 46.0 | 41.6 | 37.23 | 108.0 | -36.2 | +109.3% fall | 23.9% rise | 17.1% rise | refused | rise and fall transitions 17.1% apart at 0.0005 pF (rise 27.6 ps, fall 22.9 ps) |
| f20_tabs | 20 | 16 | 0.42 | 1.165 | - | both | met1 | met1 | 11 | 27.53 | 3457 | 4286 | 56.0 | 50.8 | 44.1 | 40.5 | 40.97 | 118.6 | -41.7 | +102.6% fall | 25.0% rise | 16.0% rise | refused | rise and fall transitions 16.0% apart at 0.0005 pF (rise 27.0 ps, fall 22.6 ps) |
| f20_n14 | 20 | 14 | 0.42 | 1.165 | - | both | met1 | none | 11 | 27.53 | 3025 | 4286 | 55.7 | 55.1 | 44.4 | 42.9 | 39.61 | 116.0 | -42.4 | +91.4% fall | 23.1% rise | 13.8% fall | chosen | rise and fall transitions 13.8% apart at 2.34834 pF (rise 996.7 ps, fall 1156.4 ps) |
| f21_n14 | 21 | 14 | 0.42 | 1.165 | - | both | met1 | none | 12 | 30.03 | 3025 | 4501 | 55.2 | 56.3 | 43.6 | 43.1 | 41.22 | 121.2 | -44.0 | +94.3% fall | 22.0% rise | 17.7% fall | refused | rise and fall transitions 17.7% apart at 2.34834 pF (rise 951.7 ps, fall 1156.3 ps) |
| f22_n14 | 22 | 14 | 0.42 | 1.165 | - | both | met1 | none | 12 | 30.03 | 3025 | 4715 | 53.8 | 56.7 | 43.5 | 43.5 | 42.67 | 125.9 | -45.4 | +89.7% fall | 23.5% fall | 20.9% fall | refused | rise and fall transitions 20.9% apart at 2.34834 pF (rise 914.3 ps, fall 1155.9 ps) |
| f22_n15 | 22 | 15 | 0.42 | 1.165 | - | both | met1 | none | 12 | 30.03 | 3241 | 4715 | 54.1 | 54.2 | 43.4 | 42.2 | 43.30 | 127.0 | -45.2 | +92.0% fall | 22.5% rise | 15.3% fall | refused | rise and fall transitions 15.3% apart at 2.34834 pF (rise 914.3 ps, fall 1079.4 ps) |

The chosen candidate is f20_n14, here beside the kit cell and the nearest cell that the specification names.

| cell | candidate | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin (fF) | E rise (fJ) | E fall (fJ) | area (um²) |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| widedrive__clkinv_16 | f20_n14 | 55.7 | 55.1 | 44.4 | 42.9 | 39.61 | 116.0 | -42.4 | 27.53 |
| sky130_fd_sc_hd__clkinv_16 | kit | 76.9 | 65.8 | 45.7 | 44.6 | 43.72 | 114.4 | -42.1 | 30.03 |
| sky130_fd_sc_hd__clkinv_16 | nearest | 76.9 | 65.8 | 45.7 | 44.6 | 43.72 | 114.4 | -42.1 | 30.03 |

Its ratios to the kit cell against the project's aims:

| figure | ours | kit's | ours over the kit's | aim | met |
|---|---:|---:|---:|---|---|
| delay, worse edge (ps) | 55.7 | 76.9 | 0.72 | at most 0.8 | yes |
| output transition, worse edge (ps) | 44.4 | 45.7 | 0.97 | at most 0.7 | no |
| input capacitance (fF) | 39.61 | 43.72 | 0.91 | at most 1 | yes |
| energy, rise and fall (fJ) | 73.6 | 72.3 | 1.02 | at most 1 | no |
| area (um²) | 27.53 | 30.03 | 0.92 | at most 1.25 | yes |

f20_n14 misses the aims for output transition and energy.
No candidate of widedrive__clkinv_16 keeps its rise and fall transitions within 10% of the larger at every load. The best-balanced of those that meet the other tests, f20_n14, is chosen, with the transitions 13.8% apart at 2.34834 pF (rise 996.7 ps, fall 1156.4 ps). The cell misses the 10% rule.

## Cost

Each candidate that builds runs two transients, one on its extracted netlist and one on its schematic, and one DC deck for its saturation currents. The kit cell and the nearest cell of each cell run the same, once each, and are counted in that cell's row. The CPU time is that of every process the study started, builds and extractions included.

| cell | candidates | transients, kit cells included | CPU (min) |
|---|---:|---:|---:|
| widedrive__inv_8 | 8 | 20 | 6.0 |
| widedrive__buf_8 | 8 | 20 | 30.0 |
| widedrive__clkbuf_16 | 9 | 20 | 12.1 |
| widedrive__clkinv_16 | 13 | 28 | 12.7 |
| all | 38 | 88 | 60.8 |
