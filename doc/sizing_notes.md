# Sizing notes

A widedrive cell of drive Dn must sink and source at least the saturation current of the kit's cell of the same function and drive. The currents are taken at the typical corner (tt, 25 C, 1.8 V) with Vgs = Vds = 1.8 V. For widedrive__inv_8 the reference is sky130_fd_sc_hd__inv_8, whose output stage has 8 nfet_01v8 of W = 0.65 um and 8 pfet_01v8_hvt of W = 1.0 um, all at L = 0.15 um.

Our cells use nfet_01v8_lvt and pfet_01v8 at the same length. A finger is one gate in one row and holds one nfet of width wn and one pfet of width wp. The nfet width wn lies between 0.42 and 0.465 um. The lvtn band sets the upper end, and the nfet_01v8_lvt model, which has no bin below 0.42 um, sets the lower.

The entry for widedrive__inv_8 in cells/sizing.toml is 10 fingers with wn = 0.465 um and wp = 0.825 um. The calculation below is where it comes from, and the section "Extraction loss of the output stage" explains why wp moved from the first 0.80 um to 0.825 um. The sizing study comes later. It measures every candidate on its extracted netlist, beside the kit cell extracted the same way, and it may change this entry.

## Device currents

Each device was simulated alone at its DC operating point, with the gate tied to the drain so that Vgs = Vds = 1.8 V. The deck is benches/sizing/idsat.sp, run from the project root with `OMP_NUM_THREADS=1 ngspice -b benches/sizing/idsat.sp` (ngspice-45, sky130.lib.spice section tt).

| device | W (um) | Idsat (uA) | per width (uA/um) |
|---|---|---|---|
| nfet_01v8 (kit) | 0.65 | 296.2 | 455.6 |
| pfet_01v8_hvt (kit) | 1.0 | 133.7 | 133.7 |
| nfet_01v8_lvt | 0.42 | 216.0 | 514.4 |
| nfet_01v8_lvt | 0.44 | 227.5 | 517.1 |
| nfet_01v8_lvt | 0.465 | 241.8 | 520.0 |
| pfet_01v8 | 0.42 | 75.9 | 180.7 |
| pfet_01v8 | 0.6 | 111.2 | 185.3 |
| pfet_01v8 | 0.8 | 149.6 | 187.1 |
| pfet_01v8 | 0.825 | 154.0 | 186.7 |
| pfet_01v8 | 1.0 | 183.0 | 183.0 |
| pfet_01v8 | 1.235 | 227.5 | 184.2 |

The current per width of pfet_01v8 stays within 181 to 187 uA/um over the whole range, so we interpolate linearly between the simulated widths below.

## Pull-down

The kit's inv_8 sinks 8 x 296.2 = 2369 uA. One of our fingers at wn = 0.465 um sinks 241.8 uA, so the pull-down needs 2369 / 241.8 = 9.80 fingers, which rounds up to 10.

| wn (um) | fingers needed | fingers | pull-down (uA) | over the kit's |
|---|---|---|---|---|
| 0.42 | 10.97 | 11 | 2376 | 1.003 |
| 0.44 | 10.41 | 11 | 2503 | 1.056 |
| 0.465 | 9.80 | 10 | 2418 | 1.021 |

Ten fingers are possible only at the widest nfet that the band allows. The margin is 2.1%.

## Pull-up

The kit's inv_8 sources 8 x 133.7 = 1070 uA. Ten fingers at wp = 0.825 um source 10 x 154.0 = 1540 uA, which is 1.44 times the kit's. The drive alone would be met by about 107 uA per finger, which is wp = 0.58 um by interpolation between 0.42 and 0.6 um. We spend most of the gate area that the input-capacitance target leaves (below) on the pull-up. The ratio of pull-up to pull-down current is then 0.64, against 0.45 in the kit's cell.

The value 0.825 um is set by the pfet source contacts rather than by the current. A column's pfet spans both rows, 2 wp tall, and its contact column keeps licon.5c at each end, so n contacts fit once 2 wp reaches 0.12 + 0.34 n - 0.17 um, that is at wp = 0.655, 0.825 and 0.995 um for four, five and six contacts. The first entry, 0.80 um, sat just below the step to five.

## Gate area and input capacitance

The input-capacitance target is a total gate area no larger than the kit's inv_8.

| cell | fingers | gate width (um) | gate area (um^2) |
|---|---|---|---|
| sky130_fd_sc_hd__inv_8 | 8 | 8 x (0.65 + 1.0) = 13.20 | 1.980 |
| widedrive__inv_8 | 10 | 10 x (0.465 + 0.825) = 12.90 | 1.935 |

Our gate area is 98% of the kit's, and the total gate width is lower as well, so overlap and fringe capacitance, which scale with width, do not undo the saving. With 10 fingers at wn = 0.465 um, any wp up to 0.855 um stays within the target. The drive bench measures the input capacitance by charge on the extracted netlists: 18.9 fF for ours against 19.2 fF for the kit's (reports/drive.md, run at commit 7c7faa2).

The two checks of the drive definition hold for this entry:

| check | ours (uA) | kit's (uA) | result |
|---|---|---|---|
| 10 x I(nfet_01v8_lvt, 0.465) against 8 x I(nfet_01v8, 0.65) | 2418 | 2369 | met, 2.1% over |
| 10 x I(pfet_01v8, 0.825) against 8 x I(pfet_01v8_hvt, 1.0) | 1540 | 1070 | met, 44% over |

## When extraction takes the margin

The 2.1% pull-down margin is thin. Extraction puts contact and strap resistance in series with every finger of both cells, and ours need not lose the same share as the kit's. If the study finds our inv_8 short of the kit's extracted current, the next candidate is 11 fingers at wn = 0.465 um and wp = 0.73 um. It sinks 11 x 241.8 = 2660 uA (1.12 times the kit's), sources about 11 x 136.2 = 1498 uA (1.40 times, interpolated), and has a gate area of 1.972 um^2, just inside the target. At wp = 0.73 um each pfet source strip holds four contacts, as it did at 0.80 um. An odd finger count leaves the last column with a finger in one row only. The floor plan allows it, but the generator builds even counts only so far.

## Extraction loss of the output stage

The drive bench (benches/drive, `make drive`) simulates each cell beside the kit cell of the same name, both extracted by `signoff extract` with parasitics "rc" and both as schematics, at tt into every load of the kit cell's index_2. reports/drive.md holds its figures. The wiring cost at a load is the extracted delay over the schematic delay, less one, on the worse edge.

### What the loss was

A bench outside the project had found that the first inv_8 lost about 20% to 24% of its delay to wiring where the kit's inv_8 lost 5% to 6%. That kit figure came from a netlist with capacitance only, which is what `signoff extract` gives a kit cell unless its configuration asks for "rc". With both cells extracted with resistance, the kit's inv_8 loses 14% to 22% at the loads from 0.0228 pF up, and ours lost 15% to 32% before the repair (reports/drive.md, section "Before the repair", run at commit 2127a40 on the layout of 7457f51). A probe with the kit cell extracted with capacitance only gave +6.5% and +9.1% at 0.0228 pF, which matches the earlier figure.

In absolute terms our cell lost about as much as the kit's. At 0.0228 pF the falling edge lost 11.0 ps (45.5 against 34.5 ps) and the kit's 9.7 ps. Our schematic delays are shorter, because nfet_01v8_lvt and pfet_01v8 carry more current per width than the kit's nfet_01v8 and pfet_01v8_hvt (520 and 187 uA/um against 456 and 134 uA/um), so the same loss is a larger share.

A probe deck with the bench's stimulus shorted the resistors of one net at a time in the extracted netlist. On the old layout the rising delay at 1.035 pF fell from 891 to 789 ps with the VPWR resistors shorted, and the falling delay at 0.0228 pF fell from 45.5 to 42.1 ps with the VGND resistors shorted, to 43.6 ps with those of A and to 45.1 ps with those of Y. With every resistor shorted it was 39.7 ps, so 5 ps of the 11 ps was capacitance that the schematic lacks.

### Where it came from

Magic's sky130A extraction charges 185 ohm for each n-diffusion contact, 585 ohm for each p-diffusion contact and 152 ohm for each poly contact. The same probe solved the resistor network of each supply with every device drawing the same current, which gives the source resistance that each finger sees when all of them switch together.

| net | old layout | after the repair | kit's inv_8 |
|---|---|---|---|
| VGND, per nfet | 459 ohm (0.465 um) | 384 ohm (0.465 um) | 420 ohm (0.65 um) |
| VPWR, per column's pfet | 330 ohm (1.60 um) | 261 ohm (1.65 um) | 606 ohm (1.0 um) |

- On VPWR the contacts dominate. A pfet source strip between two columns serves 4 wp of pfet, and at wp = 0.80 um its contact column held four contacts, 0.8 um of pfet each.
- On VGND, wn of at most 0.465 um leaves room for one contact on each strip (two need 0.59 um). The current then ran down about 0.45 um of li1 strip to the VGND li1 rail and along it to a rail mcon.
- On Y, the drain li1 was as wide as the source strips left (0.41 um at the old pitch) and lay 50 nm over the poly of both neighbouring fingers for 2.45 um, which put A-to-Y Miller capacitance on every drain. The met1 output strap ran 0.14 um below the VPWR rail across the cell in both rows. The extracted netlist had 0.84 fF from A to Y and 1.26 fF from Y to VPWR.

Per micrometre of device width our source resistance was already lower than the kit's, so the repair could only bring the loss near the kit's share, not far below it.

### What changed

| change | effect in the extracted netlist |
|---|---|
| wp from 0.80 to 0.825 um (cells/sizing.toml) | five contacts on each pfet source strip; 261 ohm per column's pfet |
| an mcon on each nfet source contact and a met1 tab to the VGND rail | 384 ohm per nfet |
| drain li1 a bare 0.17 um strip, widened only where the output pin sits | 0.65 fF from A to Y |
| output strap 0.23 um tall and low in each row, 0.78 um from the VPWR rail | 0.89 fF from Y to VPWR |
| column pitch from the rules, 0.43 um (poly.1a, two licon.11 and licon.1) in place of the 0.46 um site | 6 sites in place of 7, 15.01 um^2 |

The VGND li1 rail keeps its mcons on the site grid, because a cell in the row above or below meets them there. Mcons at the source strips instead failed abutment (ct.1_b, ct.2 and Magic's mcon.2), where they met the rail mcons of the kit's cells and of our own cell in the next row.

### Figures before and after

From reports/drive.md (before: commit 2127a40; after: commit 7c7faa2), at tt with a 122.5 ps input transition.

| load (pF) | tplh before, after, kit (ps) | tphl before, after, kit (ps) | wiring cost before | wiring cost after | kit's wiring cost |
|---|---|---|---|---|---|
| 0.0228 | 76.8, 74.0, 96.7 | 45.5, 44.3, 54.3 | +31.6% fall | +27.9% fall | +21.8% fall |
| 0.0812 | 128.0, 123.6, 160.4 | 85.4, 84.2, 94.2 | +15.4% rise | +13.6% fall | +13.6% fall |
| 0.29 | 295.2, 281.9, 383.4 | 180.7, 178.4, 194.3 | +17.5% rise | +14.8% rise | +15.0% fall |
| 1.035 | 890.8, 846.3, 1174.3 | 513.4, 506.5, 548.7 | +18.4% rise | +15.5% rise | +17.2% fall |

Our falling delay is shorter than the kit's at every load, before and after, and at 0.29 pF it is 178.4 ps against 194.3 ps. The wiring cost is now no larger than the kit's at 0.29 and 1.035 pF. It is larger by 0.06 points at 0.0812 pF (13.64% against 13.58%) and by more at the four loads below. At 0.0005 pF ours is +225% against the kit's +82%: there the schematic falling delay is 5.5 ps, because neither schematic carries junction or wire capacitance, and the ratio mostly measures those. The miss is a row on signoff/pending. The sizing study, which runs its candidates through the same bench, may still close part of it (12 fingers of wn = 0.42 um make every edge strip a source).

## Clock cells

The clock cells (clkbuf_8, clkbuf_16, clkbuf_24 and clkinv_16) are sized for equal rise and fall times first and for delay second. The sizing study keeps a clock-cell candidate only if its rise_transition and fall_transition at the typical corner differ by no more than 10% of the larger of the two, at every load point of index_2, taken at the middle point of index_1. Among the candidates that pass, the one with the least delay at the middle load point is chosen, under the same drive, width and input-capacitance limits as the other cells. If no candidate passes, the cell is reported as a miss with its figures and goes on the pending list, rather than being chosen by delay alone.

The same 10% test will run in CI on the committed Liberty tables of the typical corner (views/lib/widedrive__tt_025C_1v80.lib) once they exist, as one of the project's own checks under `make check`. The slow and fast corners are printed but not judged, because the study sizes at the typical corner only.
