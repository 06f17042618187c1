# Sizing notes

A widedrive cell of drive Dn must sink and source at least the saturation current of the kit's cell of the same function and drive. The currents are taken at the typical corner (tt, 25 C, 1.8 V) with Vgs = Vds = 1.8 V. For widedrive__inv_8 the reference is sky130_fd_sc_hd__inv_8, whose output stage has 8 nfet_01v8 of W = 0.65 um and 8 pfet_01v8_hvt of W = 1.0 um, all at L = 0.15 um.

Our cells use nfet_01v8_lvt and pfet_01v8 at the same length. A finger is one gate in one row and holds one nfet of width wn and one pfet of width wp. The nfet width wn lies between 0.42 and 0.465 um. The lvtn band sets the upper end, and the nfet_01v8_lvt model, which has no bin below 0.42 um, sets the lower.

The first entry for widedrive__inv_8 in cells/sizing.toml is 10 fingers with wn = 0.465 um and wp = 0.80 um. The calculation below is where it comes from. The sizing study comes later. It measures every candidate on its extracted netlist, beside the kit cell extracted the same way, and it may change this entry.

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

The kit's inv_8 sources 8 x 133.7 = 1070 uA. Ten fingers at wp = 0.80 um source 10 x 149.6 = 1496 uA, which is 1.40 times the kit's. The drive alone would be met by about 107 uA per finger, which is wp = 0.58 um by interpolation between 0.42 and 0.6 um. We spend most of the gate area that the input-capacitance target leaves (below) on the pull-up. The ratio of pull-up to pull-down current is then 0.62, against 0.45 in the kit's cell.

## Gate area and input capacitance

The input-capacitance target is a total gate area no larger than the kit's inv_8.

| cell | fingers | gate width (um) | gate area (um^2) |
|---|---|---|---|
| sky130_fd_sc_hd__inv_8 | 8 | 8 x (0.65 + 1.0) = 13.20 | 1.980 |
| widedrive__inv_8 | 10 | 10 x (0.465 + 0.80) = 12.65 | 1.898 |

Our gate area is 96% of the kit's, and the total gate width is lower as well, so overlap and fringe capacitance, which scale with width, do not undo the saving. With 10 fingers at wn = 0.465 um, any wp up to 0.855 um stays within the target. The input capacitance itself is measured by charge in characterisation, on the extracted netlist.

The two checks of the drive definition hold for this entry:

| check | ours (uA) | kit's (uA) | result |
|---|---|---|---|
| 10 x I(nfet_01v8_lvt, 0.465) against 8 x I(nfet_01v8, 0.65) | 2418 | 2369 | met, 2.1% over |
| 10 x I(pfet_01v8, 0.80) against 8 x I(pfet_01v8_hvt, 1.0) | 1496 | 1070 | met, 40% over |

## When extraction takes the margin

The 2.1% pull-down margin is thin. Extraction puts contact and strap resistance in series with every finger of both cells, and ours need not lose the same share as the kit's. If the study finds our inv_8 short of the kit's extracted current, the next candidate is 11 fingers at wn = 0.465 um and wp = 0.73 um. It sinks 11 x 241.8 = 2660 uA (1.12 times the kit's), sources about 11 x 136.2 = 1498 uA (1.40 times, interpolated), and has a gate area of 1.972 um^2, just inside the target. An odd finger count leaves the last column with a finger in one row only. The floor plan allows it, but the generator builds even counts only so far.

## Clock cells

The clock cells (clkbuf_8, clkbuf_16, clkbuf_24 and clkinv_16) are sized for equal rise and fall times first and for delay second. The sizing study keeps a clock-cell candidate only if its rise_transition and fall_transition at the typical corner differ by no more than 10% of the larger of the two, at every load point of index_2, taken at the middle point of index_1. Among the candidates that pass, the one with the least delay at the middle load point is chosen, under the same drive, width and input-capacitance limits as the other cells. If no candidate passes, the cell is reported as a miss with its figures and goes on the pending list, rather than being chosen by delay alone.

The same 10% test will run in CI on the committed Liberty tables of the typical corner (views/lib/widedrive__tt_025C_1v80.lib) once they exist, as one of the project's own checks under `make check`. The slow and fast corners are printed but not judged, because the study sizes at the typical corner only.
