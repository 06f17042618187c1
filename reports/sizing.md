<!-- Written by benches/sizing/size.py report from one sizing study run (commit e7735b8 + changes, 2026-12-21 05:11 UTC, ngspice-45, 8 cores); do not edit. -->
# Sizing of the cells against the kit's

This run: commit e7735b8 + changes, 2026-12-21 05:11 UTC, ngspice-45, 8 cores.

Each cell is sized by a short list of candidates (benches/sizing/candidates.toml). The generator builds every candidate, `signoff extract` extracts it with rc, and the drive bench's deck (benches/drive) simulates it at tt beside the kit cell of the same name, which is extracted and simulated the same way. The input is a ramp at the middle transition of the kit cell's index_1 in the tt Liberty, and the cell drives every load of its index_2. Every cell is simulated again as its schematic, from views/cdl for ours and from the kit's SPICE for the kit's. The nearest cell that the specification names is simulated at the stimulus of the cell being sized.

The delays, the 20% to 80% output transitions, the input capacitance and the energy per edge are those of reports/drive.md. The wiring cost at a load is the extracted delay less the schematic delay, in ps, and that over the schematic delay, in percent, each on the worse edge. The balance at a load is the difference of the rise and fall transitions over the larger, named by the slower edge. Each is the worst over the loads in the tables below, so the two figures of the wiring cost may come from different loads.

A candidate is kept when it passes every test below, each against the kit cell of the same name in the same run.

1. It was built, extracted and simulated.
2. Its output stage sinks and sources at least the kit cell's saturation current at tt with Vgs = Vds = 1.8 V, summed over the devices on the output.
3. It is at most 29 sites wide.
4. Its input capacitance, the larger of the rising and falling input's at the middle load, is no larger than the kit cell's.
5. Where a cell must keep its count of output fingers, it keeps it. A finger whose nfet is left out still counts.
6. A clock cell's rise and fall transitions differ by at most 10% of the larger at every load.

The kit has no cell of the drive of widedrive__inv_24, so it is held to sky130_fd_sc_hd__inv_16 at 1.5 times each of its loads, with 1.5 times its currents and at most 1.5 times its input capacitance. Its delays are compared with the kit cell's at the kit cell's own load.

Among the kept candidates, the least mean of tplh and tphl at the middle load wins. Means within 0.05 ps of the least are a tie, which goes to the smaller area and then to the candidate listed first. Where no candidate of a clock cell passes the balance test, the best-balanced of those refused for the balance alone is chosen and reported as a miss. Any other cell without a kept candidate stops the report.

| cell | kit cell | candidates | kept | chosen | mean delay at the middle load (ps) |
|---|---|---:|---:|---|---:|
| widedrive__inv_8 | sky130_fd_sc_hd__inv_8 | 8 | 4 | lower_contacts | 58.9 |
| widedrive__buf_8 | sky130_fd_sc_hd__buf_8 | 8 | 8 | lower_contacts | 168.3 |
| widedrive__clkbuf_16 | sky130_fd_sc_hd__clkbuf_16 | 9 | 5 | n14_first4 | 139.9 |
| widedrive__clkinv_16 | sky130_fd_sc_hd__clkinv_16 | 13 | 0 | f20_n14 (unbalanced) | 55.5 |
| widedrive__inv_4 | sky130_fd_sc_hd__inv_4 | 6 | 2 | f5_tabs | 68.0 |
| widedrive__inv_16 | sky130_fd_sc_hd__inv_16 | 6 | 5 | f20 | 49.4 |
| widedrive__inv_24 | sky130_fd_sc_hd__inv_16 | 6 | 5 | f31 | 50.3 |

## widedrive__inv_8

The kit cell is sky130_fd_sc_hd__inv_8. The input transition is 122.5 ps and the middle load 0.0227538 pF. The figures are those of the extracted netlist at the middle load, and the wiring cost and the balance are the worst over the loads. 4 of 8 candidates are kept.

| candidate | fingers | nfets | wn (um) | wp (um) | first stage | gate contacts | strap | source tabs | sites | area (um²) | pull-down (uA) | pull-up (uA) | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin (fF) | E rise (fJ) | E fall (fJ) | wiring cost | balance, schematic | balance, extracted | verdict | reason |
|---|---|---|---|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|---|---|
| present | 10 | 10 | 0.465 | 0.825 | - | both | met1 | none | 6 | 15.01 | 2418 | 1540 | 74.2 | 44.4 | 55.7 | 39.3 | 19.09 | 52.9 | -13.9 | +113.7 ps rise, +228.0% fall | 47.0% rise | 46.2% rise | kept | - |
| lower_contacts | 10 | 10 | 0.465 | 0.825 | - | lower | met1 | none | 6 | 15.01 | 2418 | 1540 | 73.7 | 44.1 | 55.5 | 39.2 | 18.50 | 51.8 | -13.4 | +113.3 ps rise, +219.9% fall | 47.0% rise | 46.2% rise | chosen | - |
| tabs | 10 | 10 | 0.465 | 0.825 | - | both | met1 | met1 | 6 | 15.01 | 2418 | 1540 | 73.9 | 44.5 | 55.5 | 39.4 | 19.13 | 53.0 | -13.7 | +105.1 ps rise, +231.5% fall | 47.0% rise | 45.7% rise | kept | - |
| f10_p655 | 10 | 10 | 0.465 | 0.655 | - | both | met1 | none | 6 | 15.01 | 2418 | 1225 | 82.3 | 43.2 | 61.1 | 39.1 | 17.31 | 46.9 | -11.3 | +147.3 ps rise, +365.5% fall | 57.8% rise | 57.4% rise | kept | - |
| f11 | 11 | 11 | 0.465 | 0.73 | - | both | met1 | none | 7 | 17.52 | 2660 | 1506 | 75.5 | 41.3 | 56.7 | 37.5 | 19.91 | 54.0 | -14.4 | +127.5 ps rise, +278.1% fall | 52.9% rise | 53.0% rise | refused | input capacitance 19.91 fF over the kit's 19.16 fF |
| f11_n440 | 11 | 11 | 0.44 | 0.73 | - | both | met1 | none | 7 | 17.52 | 2503 | 1506 | 75.1 | 42.9 | 56.6 | 38.3 | 19.51 | 53.3 | -14.5 | +127.4 ps rise, +235.0% fall | 49.9% rise | 50.5% rise | refused | input capacitance 19.51 fF over the kit's 19.16 fF |
| f12 | 12 | 12 | 0.42 | 0.655 | - | both | met1 | none | 7 | 17.52 | 2592 | 1470 | 75.6 | 41.7 | 56.9 | 37.6 | 19.86 | 53.5 | -14.9 | +121.9 ps rise, +247.0% fall | 52.7% rise | 52.9% rise | refused | input capacitance 19.86 fF over the kit's 19.16 fF |
| f12_tabs | 12 | 12 | 0.42 | 0.655 | - | both | met1 | met1 | 7 | 17.52 | 2592 | 1470 | 75.5 | 41.8 | 56.8 | 37.6 | 19.90 | 53.6 | -14.8 | +116.7 ps rise, +249.7% fall | 52.7% rise | 52.7% rise | refused | input capacitance 19.90 fF over the kit's 19.16 fF |

The chosen candidate is lower_contacts, here beside the kit cell and the nearest cell that the specification names.

| cell | candidate | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin (fF) | E rise (fJ) | E fall (fJ) | area (um²) |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| widedrive__inv_8 | lower_contacts | 73.7 | 44.1 | 55.5 | 39.2 | 18.50 | 51.8 | -13.4 | 15.01 |
| sky130_fd_sc_hd__inv_8 | kit | 96.7 | 54.3 | 58.2 | 40.2 | 19.16 | 47.6 | -13.0 | 11.26 |
| sky130_fd_sc_hd__inv_16 | nearest | 84.3 | 45.2 | 47.9 | 34.3 | 37.95 | 92.0 | -28.6 | 20.02 |

lower_contacts sinks 2418 uA and sources 1540 uA at Vgs = Vds = 1.8 V, against at least the kit cell's (2369 and 1070 uA), and is 6 sites wide of the 29 allowed.

Its ratios to the kit cell against the project's aims:

| figure | ours | kit's | ours over the kit's | aim | met |
|---|---:|---:|---:|---|---|
| delay, worse edge (ps) | 73.7 | 96.7 | 0.76 | at most 0.8 | yes |
| output transition, worse edge (ps) | 55.5 | 58.2 | 0.95 | at most 0.7 | no |
| input capacitance (fF) | 18.50 | 19.16 | 0.97 | at most 1 | yes |
| energy, rise and fall (fJ) | 38.4 | 34.6 | 1.11 | at most 1 | no |
| area (um²) | 15.01 | 11.26 | 1.33 | at most 1.25 | no |

lower_contacts misses the aims for output transition, energy and area.

## widedrive__buf_8

The kit cell is sky130_fd_sc_hd__buf_8. The input transition is 223.6 ps and the middle load 0.05 pF. The figures are those of the extracted netlist at the middle load, and the wiring cost and the balance are the worst over the loads. 8 of 8 candidates are kept.

| candidate | fingers | nfets | wn (um) | wp (um) | first stage | gate contacts | strap | source tabs | sites | area (um²) | pull-down (uA) | pull-up (uA) | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin (fF) | E rise (fJ) | E fall (fJ) | wiring cost | balance, schematic | balance, extracted | verdict | reason |
|---|---|---|---|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|---|---|
| present | 10 | 10 | 0.465 | 0.825 | 4 x (0.465, 0.655) | both | met1 | none | 9 | 22.52 | 2418 | 1540 | 140.4 | 197.5 | 72.7 | 52.0 | 6.83 | 47.3 | 67.5 | +544.5 ps rise, +38.1% rise | 46.9% rise | 46.2% rise | kept | - |
| first3 | 10 | 10 | 0.465 | 0.825 | 3 x (0.465, 0.825) | both | met1 | none | 9 | 22.52 | 2418 | 1540 | 158.5 | 198.9 | 74.6 | 52.3 | 5.74 | 48.3 | 65.2 | +546.1 ps rise, +35.0% rise | 46.9% rise | 46.2% rise | kept | - |
| first4_n420 | 10 | 10 | 0.465 | 0.825 | 4 x (0.42, 0.655) | both | met1 | none | 9 | 22.52 | 2418 | 1540 | 147.3 | 196.7 | 73.3 | 52.0 | 6.58 | 47.1 | 67.0 | +545.0 ps rise, +35.9% rise | 46.9% rise | 46.2% rise | kept | - |
| first5 | 10 | 10 | 0.465 | 0.825 | 5 x (0.42, 0.485) | both | met1 | none | 10 | 25.02 | 2418 | 1540 | 136.2 | 206.4 | 72.3 | 53.2 | 7.32 | 47.8 | 68.7 | +545.4 ps rise, +43.0% rise | 46.9% rise | 46.1% rise | kept | - |
| f11 | 11 | 11 | 0.465 | 0.73 | 4 x (0.465, 0.655) | both | met1 | none | 10 | 25.02 | 2660 | 1506 | 144.6 | 196.3 | 75.5 | 49.9 | 6.84 | 48.2 | 69.7 | +613.9 ps rise, +38.8% rise | 52.8% rise | 53.0% rise | kept | - |
| f12 | 12 | 12 | 0.42 | 0.655 | 4 x (0.465, 0.655) | both | met1 | none | 10 | 25.02 | 2592 | 1470 | 144.9 | 196.6 | 76.0 | 50.2 | 6.84 | 47.8 | 69.0 | +591.5 ps rise, +40.4% rise | 52.7% rise | 52.9% rise | kept | - |
| tabs | 10 | 10 | 0.465 | 0.825 | 4 x (0.465, 0.655) | both | met1 | met1 | 9 | 22.52 | 2418 | 1540 | 140.3 | 197.6 | 72.2 | 52.1 | 6.85 | 47.5 | 68.0 | +502.0 ps rise, +38.6% rise | 46.9% rise | 45.6% rise | kept | - |
| lower_contacts | 10 | 10 | 0.465 | 0.825 | 4 x (0.465, 0.655) | lower | met1 | none | 9 | 22.52 | 2418 | 1540 | 140.1 | 196.6 | 73.2 | 52.0 | 6.80 | 46.1 | 66.0 | +544.4 ps rise, +36.5% rise | 46.9% rise | 46.2% rise | chosen | - |

The chosen candidate is lower_contacts, here beside the kit cell and the nearest cell that the specification names.

| cell | candidate | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin (fF) | E rise (fJ) | E fall (fJ) | area (um²) |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| widedrive__buf_8 | lower_contacts | 140.1 | 196.6 | 73.2 | 52.0 | 6.80 | 46.1 | 66.0 | 22.52 |
| sky130_fd_sc_hd__buf_8 | kit | 192.2 | 235.9 | 99.0 | 56.7 | 7.34 | 43.4 | 67.8 | 15.01 |
| sky130_fd_sc_hd__buf_16 | nearest | 164.7 | 219.2 | 64.8 | 45.6 | 14.40 | 85.5 | 133.6 | 27.53 |

lower_contacts sinks 2418 uA and sources 1540 uA at Vgs = Vds = 1.8 V, against at least the kit cell's (2369 and 1070 uA), and is 9 sites wide of the 29 allowed.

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
| n16 | 16 | 16 | 0.42 | 1.165 | 3 x (0.42, 1.165) | both | met1 | none | 12 | 30.03 | 3457 | 3429 | 143.9 | 160.4 | 38.4 | 35.0 | 6.59 | 91.6 | 98.0 | +101.5 ps rise, +24.1% rise | 19.4% rise | 17.2% rise | refused | rise and fall transitions 17.2% apart at 1.53169 pF (rise 806.7 ps, fall 668.3 ps) |
| n15 | 16 | 15 | 0.42 | 1.165 | 3 x (0.42, 1.165) | both | met1 | none | 12 | 30.03 | 3241 | 3429 | 142.5 | 161.1 | 38.1 | 35.8 | 6.59 | 90.6 | 96.0 | +101.2 ps rise, +24.4% rise | 18.6% rise | 11.9% rise | refused | rise and fall transitions 11.9% apart at 1.53169 pF (rise 806.5 ps, fall 710.2 ps) |
| n14 | 16 | 14 | 0.42 | 1.165 | 3 x (0.42, 1.165) | both | met1 | none | 12 | 30.03 | 3025 | 3429 | 140.9 | 162.0 | 37.7 | 36.5 | 6.59 | 89.7 | 93.9 | +100.9 ps rise, +24.6% rise | 17.0% rise | 8.0% rise | kept | - |
| n13 | 16 | 13 | 0.42 | 1.165 | 3 x (0.42, 1.165) | both | met1 | none | 12 | 30.03 | 2809 | 3429 | 139.2 | 162.7 | 37.3 | 37.4 | 6.59 | 87.9 | 91.6 | +100.3 ps rise, +24.6% rise | 16.8% rise | 6.3% rise | refused | pull-down 2809 uA under the kit's 2966 uA |
| n14_first4 | 16 | 14 | 0.42 | 1.165 | 4 x (0.42, 0.995) | both | met1 | none | 12 | 30.03 | 3025 | 3429 | 122.7 | 157.1 | 34.7 | 35.7 | 7.96 | 87.1 | 96.8 | +96.5 ps rise, +25.0% rise | 17.8% rise | 5.8% rise | chosen | - |
| n14_p1205 | 16 | 14 | 0.42 | 1.205 | 3 x (0.42, 1.165) | both | met1 | none | 12 | 30.03 | 3025 | 3550 | 141.5 | 163.8 | 37.5 | 36.9 | 6.59 | 91.9 | 94.9 | +101.0 ps rise, +24.2% rise | 17.3% rise | 6.8% rise | kept | - |
| n13_n465 | 16 | 13 | 0.465 | 1.165 | 3 x (0.42, 1.165) | both | met1 | none | 12 | 30.03 | 3143 | 3429 | 141.3 | 161.1 | 37.7 | 36.1 | 6.59 | 89.4 | 94.6 | +100.5 ps rise, +24.0% rise | 18.0% rise | 9.1% rise | kept | - |
| n14_tabs | 16 | 14 | 0.42 | 1.165 | 3 x (0.42, 1.165) | both | met1 | met1 | 12 | 30.03 | 3025 | 3429 | 141.0 | 161.6 | 37.5 | 36.6 | 6.60 | 90.1 | 94.5 | +92.1 ps rise, +24.9% rise | 17.0% rise | 8.1% rise | kept | - |
| n15_tabs | 16 | 15 | 0.42 | 1.165 | 3 x (0.42, 1.165) | both | met1 | met1 | 12 | 30.03 | 3241 | 3429 | 142.5 | 160.7 | 37.9 | 35.8 | 6.60 | 91.0 | 96.6 | +92.4 ps rise, +24.6% rise | 18.6% rise | 10.5% rise | refused | rise and fall transitions 10.5% apart at 1.53169 pF (rise 793.2 ps, fall 710.3 ps) |

The chosen candidate is n14_first4, here beside the kit cell and the nearest cell that the specification names.

| cell | candidate | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin (fF) | E rise (fJ) | E fall (fJ) | area (um²) |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| widedrive__clkbuf_16 | n14_first4 | 122.7 | 157.1 | 34.7 | 35.7 | 7.96 | 87.1 | 96.8 | 30.03 |
| sky130_fd_sc_hd__clkbuf_16 | kit | 159.0 | 191.6 | 50.5 | 45.0 | 8.17 | 79.1 | 101.4 | 25.02 |
| sky130_fd_sc_hd__clkbuf_16 | nearest | 159.0 | 191.6 | 50.5 | 45.0 | 8.17 | 79.1 | 101.4 | 25.02 |

n14_first4 sinks 3025 uA and sources 3429 uA at Vgs = Vds = 1.8 V, against at least the kit cell's (2966 and 2140 uA), and is 12 sites wide of the 29 allowed.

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
| f16 | 16 | 16 | 0.42 | 1.165 | - | both | met1 | none | 9 | 22.52 | 3457 | 3429 | 61.8 | 48.3 | 47.5 | 40.0 | 34.97 | 99.5 | -33.3 | +116.9 ps rise, +122.4% fall | 23.8% rise | 20.6% rise | refused | rise and fall transitions 20.6% apart at 0.0005 pF (rise 27.1 ps, fall 21.5 ps) |
| f16_n14 | 16 | 14 | 0.42 | 1.165 | - | both | met1 | none | 9 | 22.52 | 3025 | 3429 | 61.2 | 52.7 | 47.6 | 42.4 | 33.72 | 97.4 | -33.5 | +116.8 ps rise, +110.4% fall | 22.7% rise | 18.1% rise | refused | rise and fall transitions 18.1% apart at 0.0005 pF (rise 27.2 ps, fall 22.3 ps) |
| f18 | 18 | 16 | 0.42 | 1.165 | - | both | met1 | none | 10 | 25.02 | 3457 | 3858 | 59.4 | 50.0 | 46.0 | 40.5 | 38.05 | 109.5 | -36.2 | +111.6 ps rise, +116.1% fall | 23.8% rise | 18.7% rise | refused | rise and fall transitions 18.7% apart at 0.0005 pF (rise 27.6 ps, fall 22.4 ps) |
| f19 | 19 | 16 | 0.42 | 1.165 | - | both | met1 | none | 11 | 27.53 | 3457 | 4072 | 58.1 | 50.7 | 45.0 | 40.3 | 39.63 | 114.2 | -39.2 | +105.6 ps rise, +113.1% fall | 23.6% rise | 18.7% rise | refused | rise and fall transitions 18.7% apart at 0.0005 pF (rise 27.2 ps, fall 22.1 ps) |
| f20 | 20 | 16 | 0.42 | 1.165 | - | both | met1 | none | 11 | 27.53 | 3457 | 4286 | 56.3 | 50.7 | 44.4 | 40.4 | 41.06 | 118.6 | -42.2 | +99.9 ps rise, +101.7% fall | 25.0% rise | 16.5% rise | refused | rise and fall transitions 16.5% apart at 0.0005 pF (rise 26.9 ps, fall 22.5 ps) |
| f21 | 21 | 16 | 0.42 | 1.165 | - | both | met1 | none | 12 | 30.03 | 3457 | 4501 | 55.8 | 51.8 | 43.7 | 40.5 | 42.66 | 123.8 | -43.8 | +97.4 ps rise, +103.9% fall | 25.9% rise | 16.0% rise | refused | rise and fall transitions 16.0% apart at 0.00204614 pF (rise 28.2 ps, fall 23.7 ps) |
| f22 | 22 | 16 | 0.42 | 1.165 | - | both | met1 | none | 12 | 30.03 | 3457 | 4715 | 54.5 | 52.2 | 43.4 | 40.9 | 44.11 | 128.5 | -45.2 | +95.8 ps rise, +97.8% fall | 24.8% rise | 14.5% rise | refused | input capacitance 44.11 fF over the kit's 43.72 fF; rise and fall transitions 14.5% apart at 0.00204614 pF (rise 28.4 ps, fall 24.3 ps) |
| f18_n15 | 18 | 15 | 0.42 | 1.165 | - | both | met1 | none | 10 | 25.02 | 3241 | 3858 | 59.1 | 52.0 | 46.1 | 41.6 | 37.42 | 108.4 | -36.3 | +111.5 ps rise, +110.3% fall | 23.9% rise | 17.0% rise | refused | rise and fall transitions 17.0% apart at 0.0005 pF (rise 27.7 ps, fall 22.9 ps) |
| f20_tabs | 20 | 16 | 0.42 | 1.165 | - | both | met1 | met1 | 11 | 27.53 | 3457 | 4286 | 56.1 | 50.8 | 44.2 | 40.5 | 41.16 | 119.0 | -41.8 | +88.3 ps rise, +103.5% fall | 25.0% rise | 15.9% rise | refused | rise and fall transitions 15.9% apart at 0.0005 pF (rise 27.0 ps, fall 22.7 ps) |
| f20_n14 | 20 | 14 | 0.42 | 1.165 | - | both | met1 | none | 11 | 27.53 | 3025 | 4286 | 55.8 | 55.2 | 44.4 | 42.9 | 39.80 | 116.4 | -42.5 | +99.8 ps rise, +92.2% fall | 23.1% rise | 13.8% fall | chosen | rise and fall transitions 13.8% apart at 2.34834 pF (rise 996.7 ps, fall 1156.4 ps) |
| f21_n14 | 21 | 14 | 0.42 | 1.165 | - | both | met1 | none | 12 | 30.03 | 3025 | 4501 | 55.3 | 56.4 | 43.7 | 43.1 | 41.41 | 121.6 | -44.1 | +97.3 ps rise, +95.1% fall | 22.0% rise | 17.7% fall | refused | rise and fall transitions 17.7% apart at 2.34834 pF (rise 951.8 ps, fall 1156.4 ps) |
| f22_n14 | 22 | 14 | 0.42 | 1.165 | - | both | met1 | none | 12 | 30.03 | 3025 | 4715 | 53.9 | 56.8 | 43.5 | 43.6 | 42.86 | 126.3 | -45.6 | +95.7 ps rise, +90.4% fall | 23.5% fall | 20.9% fall | refused | rise and fall transitions 20.9% apart at 2.34834 pF (rise 914.3 ps, fall 1155.9 ps) |
| f22_n15 | 22 | 15 | 0.42 | 1.165 | - | both | met1 | none | 12 | 30.03 | 3241 | 4715 | 54.2 | 54.3 | 43.4 | 42.2 | 43.49 | 127.4 | -45.4 | +95.7 ps rise, +92.8% fall | 22.5% rise | 15.3% fall | refused | rise and fall transitions 15.3% apart at 2.34834 pF (rise 914.3 ps, fall 1079.5 ps) |

The chosen candidate is f20_n14, here beside the kit cell and the nearest cell that the specification names.

| cell | candidate | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin (fF) | E rise (fJ) | E fall (fJ) | area (um²) |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| widedrive__clkinv_16 | f20_n14 | 55.8 | 55.2 | 44.4 | 42.9 | 39.80 | 116.4 | -42.5 | 27.53 |
| sky130_fd_sc_hd__clkinv_16 | kit | 76.9 | 65.8 | 45.7 | 44.6 | 43.72 | 114.4 | -42.1 | 30.03 |
| sky130_fd_sc_hd__clkinv_16 | nearest | 76.9 | 65.8 | 45.7 | 44.6 | 43.72 | 114.4 | -42.1 | 30.03 |

f20_n14 sinks 3025 uA and sources 4286 uA at Vgs = Vds = 1.8 V, against at least the kit cell's (2966 and 3210 uA), and is 11 sites wide of the 29 allowed.

Its ratios to the kit cell against the project's aims:

| figure | ours | kit's | ours over the kit's | aim | met |
|---|---:|---:|---:|---|---|
| delay, worse edge (ps) | 55.8 | 76.9 | 0.73 | at most 0.8 | yes |
| output transition, worse edge (ps) | 44.4 | 45.7 | 0.97 | at most 0.7 | no |
| input capacitance (fF) | 39.80 | 43.72 | 0.91 | at most 1 | yes |
| energy, rise and fall (fJ) | 73.9 | 72.3 | 1.02 | at most 1 | no |
| area (um²) | 27.53 | 30.03 | 0.92 | at most 1.25 | yes |

f20_n14 misses the aims for output transition and energy.
No candidate of widedrive__clkinv_16 keeps its rise and fall transitions within 10% of the larger at every load. The best-balanced of those that meet the other tests, f20_n14, is chosen, with the transitions 13.8% apart at 2.34834 pF (rise 996.7 ps, fall 1156.4 ps). The cell misses the 10% rule.

## widedrive__inv_4

The kit cell is sky130_fd_sc_hd__inv_4. The input transition is 122.5 ps and the middle load 0.0167788 pF. The figures are those of the extracted netlist at the middle load, and the wiring cost and the balance are the worst over the loads. 2 of 6 candidates are kept.

| candidate | fingers | nfets | wn (um) | wp (um) | first stage | gate contacts | strap | source tabs | sites | area (um²) | pull-down (uA) | pull-up (uA) | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin (fF) | E rise (fJ) | E fall (fJ) | wiring cost | balance, schematic | balance, extracted | verdict | reason |
|---|---|---|---|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|---|---|
| f5 | 5 | 5 | 0.465 | 0.825 | - | lower | met1 | none | 5 | 12.51 | 1209 | 770 | 83.7 | 52.4 | 63.0 | 45.2 | 9.51 | 26.4 | -6.8 | +95.1 ps rise, +177.4% fall | 47.0% rise | 46.3% rise | kept | - |
| f5_both | 5 | 5 | 0.465 | 0.825 | - | both | met1 | none | 5 | 12.51 | 1209 | 770 | 83.9 | 52.6 | 63.0 | 45.2 | 9.71 | 26.7 | -6.9 | +95.3 ps rise, +180.4% fall | 47.0% rise | 46.3% rise | refused | input capacitance 9.71 fF over the kit's 9.60 fF |
| f4_p1000 | 4 | 4 | 0.465 | 1.0 | - | lower | met1 | none | 3 | 7.51 | 967 | 732 | 84.4 | 58.4 | 63.8 | 48.7 | 8.18 | 22.6 | -6.9 | +112.8 ps rise, +115.3% fall | 36.8% rise | 38.1% rise | refused | pull-down 967 uA under the kit's 1185 uA |
| f6 | 6 | 6 | 0.42 | 0.655 | - | lower | met1 | none | 4 | 10.01 | 1296 | 735 | 87.8 | 51.1 | 66.1 | 44.1 | 9.76 | 27.4 | -6.1 | +126.9 ps rise, +221.1% fall | 52.7% rise | 53.3% rise | refused | input capacitance 9.76 fF over the kit's 9.60 fF |
| f6_p730 | 6 | 6 | 0.44 | 0.73 | - | lower | met1 | none | 4 | 10.01 | 1365 | 822 | 84.2 | 50.0 | 63.3 | 43.2 | 10.40 | 29.3 | -6.8 | +124.8 ps rise, +210.5% fall | 49.9% rise | 50.9% rise | refused | input capacitance 10.40 fF over the kit's 9.60 fF |
| f5_tabs | 5 | 5 | 0.465 | 0.825 | - | lower | met1 | met1 | 5 | 12.51 | 1209 | 770 | 83.5 | 52.5 | 62.8 | 45.2 | 9.53 | 26.4 | -6.7 | +88.3 ps rise, +179.8% fall | 47.0% rise | 45.8% rise | chosen | - |

The chosen candidate is f5_tabs, here beside the kit cell and the nearest cell that the specification names.

| cell | candidate | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin (fF) | E rise (fJ) | E fall (fJ) | area (um²) |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| widedrive__inv_4 | f5_tabs | 83.5 | 52.5 | 62.8 | 45.2 | 9.53 | 26.4 | -6.7 | 12.51 |
| sky130_fd_sc_hd__inv_4 | kit | 108.6 | 62.8 | 70.8 | 45.6 | 9.60 | 23.9 | -6.3 | 6.26 |
| sky130_fd_sc_hd__inv_16 | nearest | 79.1 | 41.3 | 44.2 | 31.8 | 37.94 | 91.8 | -29.2 | 20.02 |

f5_tabs sinks 1209 uA and sources 770 uA at Vgs = Vds = 1.8 V, against at least the kit cell's (1185 and 535 uA), and is 5 sites wide of the 29 allowed.

Its ratios to the kit cell against the project's aims:

| figure | ours | kit's | ours over the kit's | aim | met |
|---|---:|---:|---:|---|---|
| delay, worse edge (ps) | 83.5 | 108.6 | 0.77 | at most 0.8 | yes |
| output transition, worse edge (ps) | 62.8 | 70.8 | 0.89 | at most 0.7 | no |
| input capacitance (fF) | 9.53 | 9.60 | 0.99 | at most 1 | yes |
| energy, rise and fall (fJ) | 19.7 | 17.6 | 1.12 | at most 1 | no |
| area (um²) | 12.51 | 6.26 | 2.00 | at most 1.25 | no |

f5_tabs misses the aims for output transition, energy and area.

## widedrive__inv_16

The kit cell is sky130_fd_sc_hd__inv_16. The input transition is 122.5 ps and the middle load 0.0289986 pF. The figures are those of the extracted netlist at the middle load, and the wiring cost and the balance are the worst over the loads. 5 of 6 candidates are kept.

| candidate | fingers | nfets | wn (um) | wp (um) | first stage | gate contacts | strap | source tabs | sites | area (um²) | pull-down (uA) | pull-up (uA) | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin (fF) | E rise (fJ) | E fall (fJ) | wiring cost | balance, schematic | balance, extracted | verdict | reason |
|---|---|---|---|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|---|---|
| f20 | 20 | 20 | 0.465 | 0.825 | - | lower | met1 | none | 11 | 27.53 | 4836 | 3081 | 63.2 | 35.7 | 47.1 | 33.3 | 36.66 | 101.5 | -29.1 | +100.0 ps rise, +234.8% fall | 47.0% rise | 45.6% rise | chosen | - |
| f20_both | 20 | 20 | 0.465 | 0.825 | - | both | met1 | none | 11 | 27.53 | 4836 | 3081 | 63.6 | 36.1 | 47.4 | 33.4 | 37.85 | 103.7 | -30.2 | +100.4 ps rise, +244.8% fall | 47.0% rise | 45.7% rise | kept | - |
| f21 | 21 | 21 | 0.465 | 0.785 | - | lower | met1 | none | 12 | 30.03 | 5078 | 3086 | 64.2 | 34.8 | 48.1 | 32.8 | 37.76 | 104.4 | -29.1 | +115.6 ps rise, +265.6% fall | 49.4% rise | 49.3% rise | kept | - |
| f22 | 22 | 22 | 0.44 | 0.73 | - | lower | met1 | none | 12 | 30.03 | 5005 | 3012 | 65.1 | 35.3 | 48.8 | 33.1 | 37.35 | 103.9 | -27.9 | +117.0 ps rise, +269.9% fall | 49.9% rise | 49.9% rise | kept | - |
| f24 | 24 | 24 | 0.42 | 0.655 | - | lower | met1 | none | 13 | 32.53 | 5185 | 2939 | 65.3 | 34.2 | 48.8 | 32.5 | 38.09 | 104.7 | -28.5 | +108.7 ps rise, +287.8% fall | 52.7% rise | 52.2% rise | refused | input capacitance 38.09 fF over the kit's 37.96 fF |
| f20_tabs | 20 | 20 | 0.465 | 0.825 | - | lower | met1 | met1 | 11 | 27.53 | 4836 | 3081 | 63.1 | 35.8 | 47.0 | 33.4 | 36.76 | 101.8 | -28.6 | +93.1 ps rise, +239.3% fall | 47.0% rise | 45.1% rise | kept | - |

The chosen candidate is f20, here beside the kit cell and the nearest cell that the specification names.

| cell | candidate | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin (fF) | E rise (fJ) | E fall (fJ) | area (um²) |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| widedrive__inv_16 | f20 | 63.2 | 35.7 | 47.1 | 33.3 | 36.66 | 101.5 | -29.1 | 27.53 |
| sky130_fd_sc_hd__inv_16 | kit | 89.2 | 48.9 | 51.3 | 36.7 | 37.96 | 92.3 | -28.0 | 20.02 |
| sky130_fd_sc_hd__inv_16 | nearest | 89.2 | 48.9 | 51.3 | 36.7 | 37.96 | 92.3 | -28.0 | 20.02 |

f20 sinks 4836 uA and sources 3081 uA at Vgs = Vds = 1.8 V, against at least the kit cell's (4738 and 2140 uA), and is 11 sites wide of the 29 allowed.

Its ratios to the kit cell against the project's aims:

| figure | ours | kit's | ours over the kit's | aim | met |
|---|---:|---:|---:|---|---|
| delay, worse edge (ps) | 63.2 | 89.2 | 0.71 | at most 0.8 | yes |
| output transition, worse edge (ps) | 47.1 | 51.3 | 0.92 | at most 0.7 | no |
| input capacitance (fF) | 36.66 | 37.96 | 0.97 | at most 1 | yes |
| energy, rise and fall (fJ) | 72.4 | 64.2 | 1.13 | at most 1 | no |
| area (um²) | 27.53 | 20.02 | 1.37 | at most 1.25 | no |

f20 misses the aims for output transition, energy and area.

## widedrive__inv_24

The kit cell is sky130_fd_sc_hd__inv_16. The input transition is 122.5 ps and the middle load 0.0434979 pF for ours and 0.0289986 pF for the kit cell. The figures are those of the extracted netlist at the middle load, and the wiring cost and the balance are the worst over the loads. 5 of 6 candidates are kept.

| candidate | fingers | nfets | wn (um) | wp (um) | first stage | gate contacts | strap | source tabs | sites | area (um²) | pull-down (uA) | pull-up (uA) | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin (fF) | E rise (fJ) | E fall (fJ) | wiring cost | balance, schematic | balance, extracted | verdict | reason |
|---|---|---|---|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|---|---|
| f30 | 30 | 30 | 0.465 | 0.825 | - | lower | met1 | none | 16 | 40.04 | 7254 | 4621 | 64.1 | 36.8 | 47.9 | 33.9 | 54.91 | 153.5 | -42.0 | +110.4 ps rise, +255.8% fall | 47.0% rise | 45.1% rise | kept | - |
| f30_both | 30 | 30 | 0.465 | 0.825 | - | both | met1 | none | 16 | 40.04 | 7254 | 4621 | 64.5 | 37.1 | 48.1 | 34.0 | 56.73 | 156.9 | -43.8 | +110.7 ps rise, +264.0% fall | 47.0% rise | 45.1% rise | kept | - |
| f31 | 31 | 31 | 0.465 | 0.785 | - | lower | met1 | none | 17 | 42.54 | 7496 | 4556 | 65.0 | 35.7 | 48.5 | 33.2 | 55.54 | 153.9 | -42.8 | +125.2 ps rise, +276.8% fall | 49.4% rise | 48.8% rise | chosen | - |
| f32 | 32 | 32 | 0.44 | 0.73 | - | lower | met1 | none | 17 | 42.54 | 7280 | 4382 | 65.6 | 36.1 | 49.0 | 33.4 | 54.14 | 149.6 | -41.9 | +125.4 ps rise, +268.5% fall | 49.9% rise | 49.3% rise | kept | - |
| f36 | 36 | 36 | 0.42 | 0.655 | - | lower | met1 | none | 18 | 45.04 | 7777 | 4409 | 68.7 | 38.2 | 49.3 | 32.9 | 56.98 | 157.4 | -42.1 | +118.7 ps rise, +391.0% fall | 52.7% rise | 51.5% rise | refused | input capacitance 56.98 fF over 56.93 fF (1.5 times the kit's 37.96 fF) |
| f30_tabs | 30 | 30 | 0.465 | 0.825 | - | lower | met1 | met1 | 16 | 40.04 | 7254 | 4621 | 64.0 | 36.9 | 47.7 | 34.0 | 55.06 | 154.0 | -41.3 | +102.9 ps rise, +260.1% fall | 47.0% rise | 44.5% rise | kept | - |

The chosen candidate is f31, here beside the kit cell and the nearest cell that the specification names.

| cell | candidate | tplh (ps) | tphl (ps) | rise (ps) | fall (ps) | Cin (fF) | E rise (fJ) | E fall (fJ) | area (um²) |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| widedrive__inv_24 | f31 | 65.0 | 35.7 | 48.5 | 33.2 | 55.54 | 153.9 | -42.8 | 42.54 |
| sky130_fd_sc_hd__inv_16 | kit | 89.2 | 48.9 | 51.3 | 36.7 | 37.96 | 92.3 | -28.0 | 20.02 |
| sky130_fd_sc_hd__inv_16 | nearest | 89.2 | 48.9 | 51.3 | 36.7 | 37.96 | 92.3 | -28.0 | 20.02 |

f31 sinks 7496 uA and sources 4556 uA at Vgs = Vds = 1.8 V, against at least 1.5 times the kit cell's (7108 and 3210 uA, from the kit cell's 4738 and 2140 uA), and is 17 sites wide of the 29 allowed.

Its ratios to the kit cell against the project's aims:

| figure | ours | kit's, times 1.5 where it scales | ours over the kit's | aim | met |
|---|---:|---:|---:|---|---|
| delay, worse edge (ps) | 65.0 | 89.2 | 0.73 | at most 0.8 | yes |
| output transition, worse edge (ps) | 48.5 | 51.3 | 0.95 | at most 0.7 | no |
| input capacitance (fF) | 55.54 | 56.93 | 0.98 | at most 1 | yes |
| energy, rise and fall (fJ) | 111.1 | 96.3 | 1.15 | at most 1 | no |
| area (um²) | 42.54 | 30.03 | 1.42 | at most 1.25 | no |

f31 misses the aims for output transition, energy and area.

## Cost

Each candidate that builds runs two transients, one on its extracted netlist and one on its schematic, and one DC deck for its saturation currents. The kit cell and the nearest cell of each cell run the same, once each, and are counted in that cell's row. The CPU time is that of every process the study started, builds and extractions included.

| cell | candidates | transients, kit cells included | CPU (min) |
|---|---:|---:|---:|
| widedrive__inv_8 | 8 | 20 | 15.0 |
| widedrive__buf_8 | 8 | 20 | 94.1 |
| widedrive__clkbuf_16 | 9 | 20 | 32.2 |
| widedrive__clkinv_16 | 13 | 28 | 32.6 |
| widedrive__inv_4 | 6 | 16 | 9.0 |
| widedrive__inv_16 | 6 | 14 | 26.1 |
| widedrive__inv_24 | 6 | 14 | 44.8 |
| all | 56 | 132 | 253.7 |
