# Sizing notes

A widedrive cell of drive Dn must sink and source at least the saturation current of the kit's cell of the same function and drive. The currents are taken at the typical corner (tt, 25 C, 1.8 V) with Vgs = Vds = 1.8 V. For widedrive__inv_8 the reference is sky130_fd_sc_hd__inv_8, whose output stage has 8 nfet_01v8 of W = 0.65 um and 8 pfet_01v8_hvt of W = 1.0 um, all at L = 0.15 um.

Our cells use nfet_01v8_lvt and pfet_01v8 at the same length. A finger is one gate in one row and holds one nfet of width wn and one pfet of width wp. The nfet width wn lies between 0.42 and 0.465 um. The lvtn band sets the upper end, and the nfet_01v8_lvt model, which has no bin below 0.42 um, sets the lower. The pfet width wp lies between 0.42 and 1.235 um, the widest pfet that the n-well still encloses.

The entries of cells/sizing.toml now come from the sizing study (section "Sizing study" at the end, and reports/sizing.md). The hand calculations below gave the first entries and the study's first candidates. For widedrive__inv_8 that was 10 fingers with wn = 0.465 um and wp = 0.825 um, and the section "Extraction loss of the output stage" explains why wp moved from the first 0.80 um to 0.825 um.

## Device currents

Each device was simulated alone at its DC operating point, with the gate tied to the drain so that Vgs = Vds = 1.8 V. The deck is benches/sizing/idsat.sp, run from the project root with `OMP_NUM_THREADS=1 ngspice -b benches/sizing/idsat.sp` (ngspice-45, sky130.lib.spice section tt). It holds the kit's devices for inv_8, buf_8, clkbuf_16 and clkinv_16 and every width that the entries below use.

| device | W (um) | Idsat (uA) | per width (uA/um) |
|---|---|---|---|
| nfet_01v8 (kit) | 0.42 | 185.4 | 441.4 |
| nfet_01v8 (kit) | 0.65 | 296.2 | 455.6 |
| pfet_01v8_hvt (kit) | 1.0 | 133.7 | 133.7 |
| nfet_01v8_lvt | 0.42 | 216.0 | 514.4 |
| nfet_01v8_lvt | 0.44 | 227.5 | 517.1 |
| nfet_01v8_lvt | 0.465 | 241.8 | 520.0 |
| pfet_01v8 | 0.42 | 75.9 | 180.7 |
| pfet_01v8 | 0.6 | 111.2 | 185.3 |
| pfet_01v8 | 0.655 | 122.5 | 187.0 |
| pfet_01v8 | 0.7 | 131.3 | 187.5 |
| pfet_01v8 | 0.8 | 149.6 | 187.1 |
| pfet_01v8 | 0.825 | 154.0 | 186.7 |
| pfet_01v8 | 0.995 | 182.2 | 183.1 |
| pfet_01v8 | 1.0 | 183.0 | 183.0 |
| pfet_01v8 | 1.165 | 214.3 | 184.0 |
| pfet_01v8 | 1.235 | 227.5 | 184.2 |

The current per width of pfet_01v8 stays within 181 to 188 uA/um over the whole range, so we interpolate linearly between the simulated widths below.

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

The 2.1% pull-down margin is thin. Extraction puts contact and strap resistance in series with every finger of both cells, and ours need not lose the same share as the kit's. If the study finds our inv_8 short of the kit's extracted current, the next candidate is 11 fingers at wn = 0.465 um and wp = 0.73 um. It sinks 11 x 241.8 = 2660 uA (1.12 times the kit's), sources about 11 x 136.2 = 1498 uA (1.40 times, interpolated), and has a gate area of 1.972 um^2, just inside the target. At wp = 0.73 um each pfet source strip holds four contacts, as it did at 0.80 um. An odd finger count leaves the last column with its lower finger only. The generator is being extended to build odd counts now, which the first stage of clkbuf_16 below needs as well.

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

Our falling delay is shorter than the kit's at every load, before and after, and at 0.29 pF it is 178.4 ps against 194.3 ps. The wiring cost is now no larger than the kit's at 0.29 and 1.035 pF. It is larger by 0.06 points at 0.0812 pF (13.64% against 13.58%) and by more at the four loads below. At 0.0005 pF ours is +225% against the kit's +82%: there the schematic falling delay is 5.5 ps, because neither schematic carries junction or wire capacitance, and the ratio mostly measures those. This is no longer a miss, because the aim is now the extracted delay itself (design review R23). In the run at commit ed0663d (reports/drive.md) our inv_8 is faster than the kit's on both edges at every load, and by 8.5 ps at the least (17.5 against 26.0 ps on the falling output at 0.0005 pF).

## Width and input capacitance of the other cells

A column holds two fingers, one in each row, and the columns sit at a pitch of 0.43 um. An inverter of c columns is about 0.52 + 0.43 c um wide. A buffer puts its first stage of c1 columns at the left on its own diffusion, which costs 0.09 um more than a shared strip, so with c2 output columns it is about 1.04 + 0.43 (c1 + c2) um wide. A stage with an odd finger count may add up to 0.06 um. The width is rounded up to whole 0.46 um sites, and the generator may add one site to put both pins on li1 tracks. For inv_8 the formula gives 0.52 + 0.43 x 5 = 2.67 um, or 6 sites, which is what the generator builds. Every cell below is far inside the greatest width of 29 sites (13.34 um).

The input-capacitance target is a gate area. To see how much room it leaves in farads, we scale by the capacitance per gate area of our extracted inv_8, 18.9 fF over 1.935 um^2, or 9.76 fF/um^2 (`make drive` at commit 7c7faa2, "Drive of the cells beside the kit's", section "This run"). This figure includes the wiring of our layout. The kit's cells have less per area in the kit's typical-corner Liberty, so a cell that meets the area target by a few percent may still match the kit's capacitance closely, as clkinv_16 does below.

| kit cell | input capacitance in the kit's Liberty (fF) | gate area on A (um^2) | per area (fF/um^2) |
|---|---|---|---|
| sky130_fd_sc_hd__inv_8 | 17.65 | 1.980 | 8.92 |
| sky130_fd_sc_hd__buf_8 | 7.01 | 0.743 | 9.44 |
| sky130_fd_sc_hd__clkbuf_16 | 7.40 | 0.852 | 8.68 |
| sky130_fd_sc_hd__clkinv_16 | 37.75 | 4.608 | 8.19 |

## Buffers

### widedrive__buf_8

The kit's buf_8 has a first stage of 3 fingers and an output stage of 8, each finger an nfet_01v8 of 0.65 um and a pfet_01v8_hvt of 1.0 um. Its output stage is the same as that of its inv_8, so the drive target is the one our inv_8 meets, 2369 uA pull-down and 1070 uA pull-up. The input target is the gate area of the kit's first stage, 3 x (0.65 + 1.0) x 0.15 = 0.743 um^2.

We take the output stage of our inv_8 unchanged, 10 fingers of wn = 0.465 um and wp = 0.825 um. The input target does not limit the output stage of a buffer, but a larger output stage loads the first stage. Keeping the two output stages alike also lets what the study learns on inv_8 carry over to buf_8, including the 11-finger fallback of "When extraction takes the margin".

| stage | cell | fingers | wn (um) | wp (um) | pull-down (uA) | pull-up (uA) | pull-up over pull-down |
|---|---|---|---|---|---|---|---|
| output | kit's | 8 | 0.65 | 1.0 (hvt) | 2369 | 1070 | 0.45 |
| output | ours | 10 | 0.465 | 0.825 | 2418 | 1540 | 0.64 |
| first | kit's | 3 | 0.65 | 1.0 (hvt) | 888 | 401 | 0.45 |
| first | ours | 4 | 0.465 | 0.655 | 967 | 490 | 0.51 |

The first stage was chosen from the candidates below. The stage ratio is the output stage's gate width, 12.90 um for ours and 13.20 um for the kit's, over the first stage's.

| first stage | gate width (um) | gate area (um^2) | pull-down (uA) | pull-up (uA) | stage ratio |
|---|---|---|---|---|---|
| 3 x (0.465, 0.825) | 3.87 | 0.581 | 725 | 462 | 3.33 |
| 4 x (0.42, 0.655) | 4.30 | 0.645 | 864 | 490 | 3.00 |
| 4 x (0.465, 0.655) | 4.48 | 0.672 | 967 | 490 | 2.88 |
| 4 x (0.465, 0.825) | 5.16 | 0.774 | 967 | 616 | 2.50 |
| kit's, 3 x (0.65, 1.0) | 4.95 | 0.743 | 888 | 401 | 2.67 |

Four fingers at wp = 0.825 um are over the area target. Four fingers at wn = 0.465 um and wp = 0.655 um stay inside it, and 0.655 um is the step at which four contacts fit on each pfet source strip. The stage ratio is then 2.88, against the kit's 2.67.

Two stages give the least delay when their efforts are equal. At the middle point of the kit's load index, 0.05 pF, the output stage's effort is that load over its own gate capacitance. Our output stage has the gates of our inv_8, about 18.9 fF as measured above, and the kit's inv_8 has 17.65 fF, so the output-stage efforts are 2.65 for ours and 2.83 for the kit's. The first-stage ratios of 2.88 and 2.67 are close to these, so both cells are balanced near the middle load. Per micrometre of output-stage gate width, our first stage sinks 75.0 uA and sources 38.0 uA, against 67.3 and 30.4 uA in the kit's, so the internal node moves faster than the kit's on both edges.

The cell has 2 first-stage columns and 5 output columns, about 1.04 + 0.43 x 7 = 4.05 um, which is 9 sites (4.14 um). The generator builds it in 9 sites, 22.52 um^2 (reports/drive.md, run at commit 4419fbb).

| check | ours | kit's | result |
|---|---|---|---|
| pull-down, 10 x I(nfet_01v8_lvt, 0.465) against 8 x I(nfet_01v8, 0.65) (uA) | 2418 | 2369 | met, 2.1% over |
| pull-up, 10 x I(pfet_01v8, 0.825) against 8 x I(pfet_01v8_hvt, 1.0) (uA) | 1540 | 1070 | met, 44% over |
| first-stage gate area (um^2) | 0.672 | 0.743 | met, 91% of the kit's |
| input capacitance at 9.76 fF/um^2, against the kit's Liberty (fF) | 6.6 | 7.01 | estimate |
| width (sites) | 9 | at most 29 | met |

The entry is the output stage of inv_8 (gate contacts at both ends, met1 strap) with a first stage of 4 fingers of wn = 0.465 um and wp = 0.655 um.

## Clock cells

The clock cells (clkbuf_8, clkbuf_16, clkbuf_24 and clkinv_16) are sized for equal rise and fall times first and for delay second. The sizing study keeps a clock-cell candidate only if its rise_transition and fall_transition at the typical corner differ by no more than 10% of the larger of the two, at every load point of index_2, taken at the middle point of index_1. Among the candidates that pass, the one with the least delay at the middle load point is chosen, under the same drive, width and input-capacitance limits as the other cells. If no candidate passes, the cell is reported as a miss with its figures and goes on the pending list, rather than being chosen by delay alone.

The same 10% test runs in CI on the committed Liberty tables of the typical corner (views/lib/widedrive__tt_025C_1v80.lib), as `make check-balance` under `make check`. The slow and fast corners are not judged, because the study sizes at the typical corner only. In the first Liberty both clock cells missed it, with the rise the slower edge: clkbuf_16 by 17.2% at 1.532 pF and clkinv_16 by 20.8% at 0.0005 pF. After the sizing study clkbuf_16 passes at 5.6%, and clkinv_16 misses by 13.8% and stays a listed miss (section "Sizing study").

A hand calculation cannot see transitions, so for clkbuf_16 and clkinv_16 it aims at equal pull-up and pull-down current in every stage. The study's 10% test then judges the extracted cells.

### widedrive__clkbuf_16

The kit's clkbuf_16 has a first stage of 4 fingers and an output stage of 16, each finger an nfet_01v8 of 0.42 um and a pfet_01v8_hvt of 1.0 um. Its output stage sinks 16 x 185.4 = 2966 uA and sources 16 x 133.7 = 2140 uA, and its first stage's gate area, 4 x 1.42 x 0.15 = 0.852 um^2, is the input target. Our output stage keeps the kit's 16 fingers in eight columns (Design review, finding R10).

Sixteen fingers need 185.4 uA each to sink the kit's current, and the least nfet, wn = 0.42 um, gives 216.0 uA, so wn = 0.42 um and the pull-down is 17% over the kit's. The pull-up alone would need wp of about 0.71 um. For equal currents each pfet must carry 216.0 uA, which is wp = 1.17 um by interpolation. We take 1.165 um, the step at which seven contacts fit on each pfet source strip, and the ratio of pull-up to pull-down current is 0.99.

| output stage, 16 fingers | pull-down (uA) | pull-up (uA) | pull-up over pull-down | gate area (um^2) |
|---|---|---|---|---|
| wn = 0.42, wp = 0.995 | 3457 | 2915 | 0.84 | 3.396 |
| wn = 0.42, wp = 1.165 | 3457 | 3429 | 0.99 | 3.804 |
| wn = 0.465, wp = 1.235 | 3869 | 3640 | 0.94 | 4.080 |
| kit's, 0.42 and 1.0 (hvt) | 2966 | 2140 | 0.72 | 3.408 |

A first-stage finger with equal currents is 0.42 + 1.165 = 1.585 um of gate, so the input target allows 0.852 / (0.15 x 1.585) = 3.58 of them. We take 3 fingers at the widths of the output stage, which sink 648 uA and source 643 uA, a ratio of 0.99.

| first stage | gate width (um) | gate area (um^2) | pull-down (uA) | pull-up (uA) | pull-up over pull-down | stage ratio |
|---|---|---|---|---|---|---|
| 3 x (0.42, 1.165) | 4.755 | 0.713 | 648 | 643 | 0.99 | 5.33 |
| 3 x (0.465, 1.235) | 5.10 | 0.765 | 725 | 683 | 0.94 | 4.97 |
| 4 x (0.42, 0.995) | 5.66 | 0.849 | 864 | 729 | 0.84 | 4.48 |
| kit's, 4 x (0.42, 1.0) | 5.68 | 0.852 | 741 | 535 | 0.72 | 4.00 |

The stage ratio is 25.36 / 4.755 = 5.33, against the kit's 22.72 / 5.68 = 4.00. The higher ratio is what equal currents cost under the kit's input area, and it costs less than it seems because the kit's first stage is unequal. Per micrometre of output-stage gate width, our first stage sinks 25.6 uA and sources 25.4 uA, against 32.6 and 23.5 uA in the kit's. The slower edge of our internal node is therefore 8% faster than the kit's slower edge, and the faster one 22% slower. If the study wants a faster first stage, 4 fingers of 0.42 and 0.995 um fit the area at a ratio of 0.84.

The cell has 2 first-stage columns, the second holding its lower finger only, and 8 output columns. That is about 1.04 + 0.43 x 10 + 0.06 = 5.40 um, which is 12 sites (5.52 um). The generator builds it in 12 sites, 30.03 um^2 (reports/drive.md, run at commit 4419fbb).

| check | ours | kit's | result |
|---|---|---|---|
| pull-down, 16 x I(nfet_01v8_lvt, 0.42) against 16 x I(nfet_01v8, 0.42) (uA) | 3457 | 2966 | met, 17% over |
| pull-up, 16 x I(pfet_01v8, 1.165) against 16 x I(pfet_01v8_hvt, 1.0) (uA) | 3429 | 2140 | met, 60% over |
| output-stage fingers | 16 | 16 | met |
| pull-up over pull-down, output and first stage | 0.99 and 0.99 | 0.72 and 0.72 | equal within 1% |
| first-stage gate area (um^2) | 0.713 | 0.852 | met, 84% of the kit's |
| input capacitance at 9.76 fF/um^2, against the kit's Liberty (fF) | 7.0 | 7.40 | estimate |
| width (sites) | 12 | at most 29 | met |

The entry is 16 output fingers of wn = 0.42 um and wp = 1.165 um (gate contacts at both ends, met1 strap) with a first stage of 3 fingers at the same widths.

### widedrive__clkinv_16

The kit's clkinv_16 has 16 nfet_01v8 of 0.42 um and 24 pfet_01v8_hvt of 1.0 um on one input. It sinks 2966 uA and sources 24 x 133.7 = 3210 uA, and its whole gate area, (16 x 0.42 + 24 x 1.0) x 0.15 = 4.608 um^2, is the input target.

We use the finger of clkbuf_16, wn = 0.42 um and wp = 1.165 um, which sinks 216.0 uA and sources 214.3 uA. The pull-up sets the count at 3210 / 214.3 = 14.98 fingers, and the pull-down needs 13.73.

| fingers | pull-down (uA) | over the kit's | pull-up (uA) | over the kit's | gate area (um^2) |
|---|---|---|---|---|---|
| 15 | 3241 | 1.093 | 3215 | 1.002 | 3.566 |
| 16 | 3457 | 1.165 | 3429 | 1.068 | 3.804 |
| 17 | 3673 | 1.238 | 3643 | 1.135 | 4.042 |

Fifteen fingers leave 0.2% on the pull-up, which extraction will take, because every pfet source reaches VPWR through p-diffusion contacts. We choose 16 fingers in eight columns, with 6.8% on the pull-up and 17% on the pull-down in 83% of the kit's gate area. The ratio of pull-up to pull-down current is 0.99, against the kit's 1.08. If extraction takes the 6.8%, 17 fingers are next and still inside the area target.

By area the margin is wide, but at 9.76 fF/um^2 the 16 fingers give about 37.1 fF against the kit's 37.75 fF, because the kit's clkinv_16 has the least capacitance per area of the four kit cells. The drive bench will decide whether the input target holds on the extracted cell.

The cell has 8 columns, about 0.52 + 0.43 x 8 = 3.96 um, which is 9 sites (4.14 um). The generator builds it in 9 sites, 22.52 um^2 (reports/drive.md, run at commit 4419fbb).

| check | ours | kit's | result |
|---|---|---|---|
| pull-down, 16 x I(nfet_01v8_lvt, 0.42) against 16 x I(nfet_01v8, 0.42) (uA) | 3457 | 2966 | met, 17% over |
| pull-up, 16 x I(pfet_01v8, 1.165) against 24 x I(pfet_01v8_hvt, 1.0) (uA) | 3429 | 3210 | met, 6.8% over |
| pull-up over pull-down | 0.99 | 1.08 | equal within 1% |
| gate area (um^2) | 3.804 | 4.608 | met, 83% of the kit's |
| input capacitance at 9.76 fF/um^2, against the kit's Liberty (fF) | 37.1 | 37.75 | estimate, 1.6% below |
| width (sites) | 9 | at most 29 | met |

The entry is 16 fingers of wn = 0.42 um and wp = 1.165 um, with gate contacts at both ends and a met1 strap.

## The new cells after extraction

The drive bench measured the three new cells beside the kit's cells of the same name, both extracted with rc (reports/drive.md, run at commit 4419fbb). Every figure below is from the extracted netlists at tt, at the middle load of the kit cell's index_2 and the middle input transition of its index_1.

| cell | load (pF) | tplh ours, kit's (ps) | tphl ours, kit's (ps) | rise ours, kit's (ps) | fall ours, kit's (ps) | input capacitance ours, kit's (fF) |
|---|---|---|---|---|---|---|
| buf_8 | 0.05 | 140.4, 192.2 | 197.5, 235.9 | 72.7, 99.0 | 52.0, 56.7 | 6.83, 7.34 |
| clkbuf_16 | 0.1055 | 179.8, 212.2 | 195.7, 232.0 | 75.8, 116.5 | 67.1, 84.1 | 6.59, 8.17 |
| clkinv_16 | 0.1402 | 108.3, 121.9 | 94.7, 113.4 | 89.3, 90.5 | 76.7, 86.4 | 34.78, 43.70 |

Each cell is faster than the kit's on both edges and has the smaller input capacitance. The estimate above for clkinv_16, 37.1 fF against 37.75 fF, compared our extracted figure with the kit's Liberty. On the same bench the kit's extracted clkinv_16 has 43.70 fF, so ours is 20% below it.

The equal currents of the clock cells do not give equal transitions. The rise is the slower edge at every load, by 11.5% of the rise at 0.1055 pF and 15.9% at 0.4019 pF for clkbuf_16, and by 14.1% at 0.1402 pF and 17.5% at 0.5738 pF for clkinv_16. The pfet sources of a column reach VPWR through p-diffusion contacts of 585 ohm each, against 185 ohm for an n-diffusion contact, so the pull-up loses more of its current to extraction. The widths leave little room to balance them. wn is already at its least, 0.42 um, and wp can grow only from 1.165 to 1.205 um, where the lowest pfet contact's li1 still keeps li.3 from the gate bus. The sizing study therefore tried both fewer nfets than fingers and met1 tabs on the pfet sources (section "Sizing study").

After extraction each cell is held to the kit cell's extracted delay on both edges at every load (design review R23). In the run at commit b7d9a42 (reports/drive.md) none of the seven cells is slower anywhere, so the pending list has no plan:drive row. inv_24 there drives 1.5 times each load of the kit inv_16's index and is held to the kit's inv_16 at the original load. clkinv_16 comes closest, with 104.2 ps against 113.4 ps on the falling output at 0.1402 pF. buf_8 and clkinv_16 lose fewer picoseconds to wiring than the kit's cells at every load, but a larger share of their shorter schematic delays at the lighter loads, for the reason given for inv_8 in "Figures before and after". The wiring cost is reported, not judged.

## Sizing study

`make size` runs the study. It reads benches/sizing/candidates.toml, a fixed list of 38 candidates for the four central cells, and builds each one with the generator in a run folder of its own under build/sizing/runs. `signoff extract` matches it against its CDL and extracts it with rc, so a candidate that fails LVS fails there, and the drive bench's deck simulates the extracted netlist and the CDL at tt, at the middle input transition of the kit cell's index_1 into every load of its index_2. A DC deck gives the saturation currents of the output stage, device by device, with Vgs = Vds = 1.8 V, for our CDL and the kit's schematic alike. The kit cell of the same name and the nearest kit cell that the specification names (inv_16 for inv_8, buf_16 for buf_8) run in the same way. The DC deck's currents agree with the table of "Device currents" above within 0.1%: 2418 and 1540 uA for the hand-sized inv_8 (10 x 241.8 and 10 x 154.0 uA), 2369 and 1070 uA for the kit's inv_8, and 2966 and 3210 uA for the kit's clkinv_16. The study then writes reports/sizing.md, its two tables reports/sizing.tsv and reports/sizing_candidates.tsv, and the chosen entries into cells/sizing.toml. CI does not run it again, but `make check-sizing` holds each chosen cell's figures at the middle grid point to the committed tt Liberty, and its entry to cells/sizing.toml.

A candidate is kept where it meets the drive definition above, is at most 29 sites wide, has no more input capacitance than the kit cell of the same name in the same bench, and, for clkbuf_16, has exactly 16 output fingers. A clock cell must also keep its rise and fall transitions within 10% of the larger at every load. The least mean of the rise and fall delays at the middle load wins, and a tie within 0.05 ps goes to the smaller area. Where no clock-cell candidate passes, the best-balanced one of those that meet every other rule is chosen, and the miss goes on the pending list. benches/sizing/selection.py holds the rule.

### Levers

Beside the output stage's finger count and widths, the candidates try these levers.

| lever | sizing key | what it changes |
|---|---|---|
| fewer nfets than fingers | nfets | the rightmost fingers of a stage keep their pfet and lose their nfet, so the pull-down weakens against the pull-up at the same finger count |
| gate contacts | gate_contacts | `lower` contacts the poly in the lower gate band only, which takes the upper poly contact row and li1 bus off the input |
| met1 tabs on the pfet sources | source_tabs | a met1 tab with stacked mcons over each pfet source strip, from the VPWR rail toward each gate band |
| first stage | first | the buffers' first-stage fingers and widths |

A finger whose nfet is left out is still a finger, one gate in one row, so clkbuf_16 keeps its 16 output fingers with 14 nfets under 16 pfets. The generator leaves out the nfets of the rightmost fingers, ends the n diffusion of each band at the strip beside its last nfet, and starts the poly of an nfet-less finger at the gate strap. The CDL is still written from the sizing file alone, with nfets XN devices and fingers XP devices.

### What it chose

The run at commit e7735b8 (reports/sizing.md) chose these entries. Its uncommitted changes were the study's longer time limit for ngspice and the entries of the three new inverters, both committed in b7d9a42. The figures are from the extracted netlist at the middle load of the kit cell's index_2. "Before" is the candidate that repeats the hand-sized entry, in the same run. The first run of the study, at commit a4d8fe5, chose the same four entries. Since then the inverters' input has gained an mcon and a met1 pad (doc/using.md, "Pin access"), which adds about 0.2 fF to inv_8 and clkinv_16.

| cell | before | chosen | mean delay before, after (ps) | worst balance before, after | input capacitance before, after (fF) |
|---|---|---|---|---|---|
| widedrive__inv_8 | 10 x (0.465, 0.825), both gate bands | the same, lower gate band only | 59.3, 58.9 | not judged | 19.09, 18.50 |
| widedrive__buf_8 | 10 x (0.465, 0.825), first 4 x (0.465, 0.655), both gate bands | the same, lower gate band only | 169.0, 168.3 | not judged | 6.83, 6.80 |
| widedrive__clkbuf_16 | 16 x (0.42, 1.165), first 3 x (0.42, 1.165) | 16 fingers on 14 nfets, first 4 x (0.42, 0.995) | 152.2, 139.9 | 17.2%, 5.8% | 6.59, 7.96 |
| widedrive__clkinv_16 | 16 x (0.42, 1.165) | 20 fingers on 14 nfets | 55.0, 55.5 | 20.6%, 13.8% | 34.97, 39.80 |

The inverter and buffer gain little, because the hand sizing had already used the input capacitance that the rule allows. Every inv_8 candidate with 11 or 12 fingers is refused for its input capacitance (19.51 to 19.91 fF against the kit's 19.16 fF). Contacting the gates in the lower band only takes 0.59 fF off inv_8's input and makes it 0.4 ps faster on the mean, so at this finger length the upper contact row costs more in capacitance than it saves in gate resistance. The met1 tabs on the pfet sources moved no delay by more than 0.5 ps in any cell, and the worst balance by 0.7 points (clkinv_16 at 20 fingers) and 1.4 points (clkbuf_16 at 15 nfets), not enough to bring a refused candidate within 10%, so no tab is chosen.

clkbuf_16 balances once 2 of its 16 output fingers carry no nfet. With 15 nfets it is 11.9% apart, with 14 nfets 8.0%, and the larger first stage of 4 fingers at 0.995 um pfets, which the input capacitance allows (7.96 fF against the kit's 8.17 fF), brings it to 5.8% and the mean delay from 151.5 to 139.9 ps. 13 nfets of 0.42 um would balance better (6.3%) but sink 2809 uA, under the kit's 2966 uA.

clkinv_16 does not balance. At the lightest loads the rise is the slower edge, and at the heaviest the fall, as soon as the nfets are few enough to slow it. The rise at 0.0005 pF stays between 26.9 and 27.7 ps for every candidate from 16 to 22 pfets, so the pfet count moves only the heavy loads. We read this as the pfet drains' own capacitance, which grows with their current. 16 nfets under 20 pfets are 1.8% apart at 2.348 pF but 16.5% at 0.0005 pF. 14 nfets under 20 pfets split the difference, 13.6% rise-slower at 0.0005 pF and 13.8% fall-slower at 2.348 pF, and that is the best-balanced candidate. The kit's clkinv_16, with pfet_01v8_hvt, is 5.8% apart at 0.0005 pF in the same bench. The miss stays on the pending list with its figure.

The chosen cells have no more input capacitance than the kit cells of the same name, and their delay on the worse edge is 0.76 (inv_8), 0.83 (buf_8), 0.82 (clkbuf_16) and 0.73 (clkinv_16) times the kit cell's, and 0.77 (inv_4), 0.71 (inv_16) and 0.73 (inv_24, against the kit's inv_16 at two thirds of its load). reports/sizing.md sets each beside the kit cell of the same name and the nearest cell, with the project's aims for delay, transition, input capacitance, energy and area, and names the aims that each cell misses.

### Inverters from D4 to D24

inv_4, inv_16 and inv_24 start from inv_8, whose study settled the finger widths (0.465 and 0.825 um), the lower-band gate contacts and the met1 strap. Each list scales inv_8's finger count by drive, 10 fingers for a D8, and tries one or two more fingers at narrower widths, both gate bands, and met1 tabs on the pfet sources. inv_4 also tries 4 fingers with 1 um pfets. inv_4 is held to the kit's inv_4 and inv_16 to the kit's inv_16. The kit has no D24, so inv_24 drives 1.5 times each load of the kit inv_16's index and must give 1.5 times its saturation currents within 1.5 times its input capacitance. The nearest cell that the specification names is inv_16 for all three.

The same run at commit e7735b8 chose these entries.

| cell | chosen | sites | pull-down, pull-up (uA) | bound (uA) | input capacitance ours, bound (fF) | mean delay ours, kit's (ps) |
|---|---|---:|---|---|---|---|
| widedrive__inv_4 | 5 x (0.465, 0.825), lower gate band, met1 source tabs | 5 | 1209, 770 | 1185, 535 | 9.53, 9.60 | 68.0, 85.7 |
| widedrive__inv_16 | 20 x (0.465, 0.825), lower gate band | 11 | 4836, 3081 | 4738, 2140 | 36.66, 37.96 | 49.4, 69.0 |
| widedrive__inv_24 | 31 x (0.465, 0.785), lower gate band | 17 | 7496, 4556 | 7108, 3210 | 55.54, 56.93 | 50.3, 69.0 |

As for inv_8, the input capacitance decides. Both gate bands add 0.2 fF to inv_4 and 1.2 fF to inv_16, which refuses the first and costs the second 0.4 ps, and the 6-finger inv_4, the 24-finger inv_16 and the 36-finger inv_24 are refused for input capacitance only 0.05 to 0.16 fF over their bounds. The 4-finger inv_4 sinks 967 uA against the kit's 1185 uA and is refused for its drive. The met1 tabs gain 0.1 ps in inv_4, which is more than the 0.05 ps of a tie, and nothing in inv_16. inv_24 at 31 fingers with 0.785 um pfets is 0.1 ps faster than at 30 with 0.825 um, one site wider, and its odd last column carries its lower finger only. At 17 sites it pairs with the 5-site inv_4 in the register bank's corner pairs, 22 sites together against the 29 between two tap columns (design review R25).

### Cost

The run took 60.8 CPU minutes for 38 candidates and the six kit cells, 88 transients in all: two for each candidate that built (extracted and schematic) and two for each kit cell, plus a DC deck for each. Half of the time went to widedrive__buf_8 (30.0 CPU minutes), whose edge windows are 77 ns long and whose nearest cell, sky130_fd_sc_hd__buf_16, took 7.3 minutes on its extracted netlist. On 8 cores the run took about 10 wall minutes.
