# widedrive

widedrive is a library of double-height inverters, buffers and clock buffers for SKY130. A cell spans two 2.72 um sky130_fd_sc_hd rows and sits in an ordinary hd block beside the kit's cells, taps and fill. The output stage is folded across both rows and shares its p diffusion across the middle VPWR rail, which gives short gate fingers with a contact in each row and a short output strap. The cells are written by a C++17 generator from a sizing file, so every view of a cell comes from one source.

Seven of the eleven cells of the first release are built, sized and characterised: the four central cells widedrive__inv_8, widedrive__buf_8, widedrive__clkbuf_16 and widedrive__clkinv_16, and the inverters widedrive__inv_4, widedrive__inv_16 and widedrive__inv_24. The sizing study chose each one from a list of candidates against its extracted netlist, beside the kit cell of the same name (reports/sizing.md and doc/sizing_notes.md, "Sizing study"). The kit has no D24, so inv_24 is held to 1.5 times the kit's inv_16 at 1.5 times its loads. clkinv_16 still misses the clock cells' 10% rule for equal rise and fall transitions. Their NLDM Liberty at three corners is in views/lib, and each Verilog model carries path delays from the typical tables. A register bank of 32 eight-bit words, with its clock tree and its enable and clear fanout made of these cells, is placed and routed with OpenROAD-flow-scripts in every `make check` (doc/using.md, reports/block.md). The clock cells drive the TSPC load bench under signoff at every corner, with the kit's clock cells measured beside them outside CI (doc/tspc_bench.md, reports/tspc.md). Both clock cells miss the bench's bound on the ground glitch while shifting at 500 MHz, as the kit's clock cells do at tt and ff. The other four cells of the first release (buf_4, buf_16, clkbuf_8 and clkbuf_24) and their benches are on the pending list, signoff/pending.

## Commands

| command | what it does |
|---|---|
| `make` | builds the generator and writes the committed views (views/cdl, views/lef, views/verilog, views/mag) and the GDS (build/gds) |
| `make lib` | extracts the cells, characterises them into the committed Liberty (views/lib), and writes the views again so that the Verilog delays follow |
| `make check` | the test command: unit tests, a fresh build into build/views and build/gds, extraction, characterisation into build/lib, the project's own checks, the register bank (`make block` and `make block-wide`), then `signoff run signoff/widedrive.toml` whole |
| `make size` | the sizing study: builds, extracts and simulates every candidate of benches/sizing/candidates.toml beside the kit's cells at tt, chooses one for each cell, and writes reports/sizing.md, its tables and cells/sizing.toml; not part of `make check` |
| `make drive` | the drive bench: each of our cells beside the kit cell of the same name at tt, extracted and schematic, with a cross-check from waveforms; reports/drive.md compares our extracted delay with the kit's on both edges at every load, with the wiring cost of both in ps and percent, and reports/drive.tsv holds the figures; not part of `make check` |
| `make tspc-kit` | the TSPC load bench on our clock cells and the kit's clkbuf_16 and clkinv_16, extracted with rc, at the three corners through `signoff sim`; writes reports/tspc.md and reports/tspc.tsv, and is not part of `make check` |
| `make tspc96` | the same bench on a 96-bit register with Cd = 4 Cs, for the four clock cells at tt; adds its figures to reports/tspc.md |
| `make tspc-fmax` | fmax_mhz through each of the four clock cells and the supply at the three corners, and the 32-bit register's fmax_ideal_mhz against the short register's; adds them to reports/tspc.md |
| `make block` | writes the register bank's RTL and its corner pairs from the configured cells and the widths in views/lef (`make block-rtl`), places and routes it with OpenROAD-flow-scripts into build/block, and checks its corner pairs of our cells with tools/corner_pairs.py; signoff's routed check reads build/block/6_final.odb and 6_final.gds (doc/using.md) |
| `make block-wide` | the same floor plan and placement with widedrive__clkinv_16 two sites wider in its LEF, with the RTL and corner pairs written again from the widened LEF into build/block_wide/rtl, and the corner-pair check on it |
| `make block-kit` | the same RTL with the kit's cells in the places of ours (its inv_16 and clkbuf_16 for our inv_24 and clkbuf_24, which the kit lacks), into build/block_kit; `make block-report` then writes reports/block.md from both, with the clock latency of each block recomputed arc by arc from the Liberty tables; neither is part of `make check` |
| `make tspc-crosscheck` | each kind of bench figure that signoff does not simulate again, at one point, against a hand figure or a second simulation; writes reports/tspc_crosscheck.md |

Each command starts with `make deps`, which installs the Debian packages that the project uses (cmake, g++, libtomlplusplus-dev, libgtest-dev, python3-pytest, python3-pytest-xdist, python3-numpy) when it runs as root, and otherwise names the missing ones and stops. CI runs `bash .ci/run`, which calls `make check`.

The project's own checks run inside `make check`, each also as a target of its own:

| target | what it checks |
|---|---|
| `make check-strap` | the extracted resistance between the output's two rows across the VPWR rail, in widedrive__inv_8 (below 300 ohm) and widedrive__clkbuf_16 (below 185 ohm), with tools/strap_resistance.py |
| `make check-mag` | each views/mag/CELL.mag against build/gds/CELL.gds: Magic writes GDS from the view and KLayout compares every layer by XOR, with tools/check_mag.py |
| `make check-balance` | the clock cells' rise_transition against fall_transition in the committed tt Liberty, at every load of the middle input transition, within 10% of the larger (doc/sizing_notes.md, "Clock cells"), with tools/clock_balance.py; a miss passes only as its row in signoff/pending with the worst figure |
| `make check-lib` | what signoff does not simulate again, against a deck of its own (tools/lib_crosscheck.py; figures in reports/lib_crosscheck.md): rise_power and fall_power each at the middle grid point at tt within 5%, max_capacitance at every corner (at the sharpest input transition, the slower output transition within 2% of 1.5 ns there and above it at 5% more load), and each Verilog delay against the table entry that it names |
| `make check-sizing` | the sizing study's figures of each chosen cell at the middle grid point against the committed tt Liberty, one by one (delays and transitions within 2%, input capacitance and energy per edge within 10%), and its chosen entries against cells/sizing.toml, with tools/sizing_liberty.py (figures in reports/sizing_liberty.md) |
| `make check-drive` | the loads and edges where our extracted delay in reports/drive.tsv is above the kit cell's (an equal delay is not slower), which must be exactly the plan:drive rows of signoff/pending, with tools/drive_pending.py (design review R23) |
| `make block` (its checks) | the corner pairs of our cells in build/block/6_final.odb, each of the four kinds with every configured cell in one (tools/corner_pairs.py, design review R4 and R20), a kit tap within 14 um of every placed cell for each well of each row that it covers, counting the taps of the row that shares that well (tools/tap_distance.py), and every instance of our cells inside its max_capacitance at the three corners (tools/block_report.py with block/sta.tcl) |

## Tools the machine must have

The project builds nothing that it signs off with. These come with the machine and are not installed by the project: `signoff`, Magic, Netgen, KLayout with its Python module (named by `PYTHON_EXE`), ngspice, OpenROAD, Yosys, OpenROAD-flow-scripts in `$FLOW_HOME` (default /opt/orfs/flow), and the SKY130 kit in `$PDK_ROOT` (sky130A). `make deps` stops with a clear message where one is missing.

`signoff` is the project's sign-off. It judges the layouts, schematics, LEF and Verilog against the kit's decks and the specification's limits, and its last line is the verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is where the library stands now.

## Layout of the repository

| folder | holds |
|---|---|
| src/ | the generator: geometry core, template, devices, cell builders, view writers |
| tech/sky130.rules | the design rules that the generator draws to, by the kit's rule names, in nm |
| cells/sizing.toml | the stages of each cell |
| views/ | committed views, each naming the command that wrote it in its first line |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, own checks, test cases (tests/cases), files from elsewhere (tests/fixtures) and planted faults (tests/faults) |
| tools/ | the project's own checks and report tools |
| benches/ | the drive bench, the sizing study and the TSPC load bench |
| block/ | the register bank: its RTL writer, flow configuration, constraints and floor-plan scripts |
| doc/ | design review table, sizing notes, characterisation, TSPC bench description |
| reports/ | short reports, each naming the run that made it |

## Generator

```
build/cmake/widedrive build [--sizing cells/sizing.toml] [--rules tech/sky130.rules] [--root .] [--views views] [CELL ...]
```

It reads the sizing file and the rule table, builds every cell in memory, and writes its views only when every cell was built. An input error names the file and line and writes nothing.

Each cell entry of cells/sizing.toml gives the output stage:

| key | meaning |
|---|---|
| fingers | gates of the output stage, one in each row of a column; an odd count leaves the last column with its lower finger only |
| nfets | fingers that carry an nfet, from 1 to fingers (default: all); the fingers without one are the rightmost |
| wn, wp | nfet_01v8_lvt and pfet_01v8 width of each finger, in um |
| gate_contacts | `lower` (the lower gate band only) or `both` |
| strap | `met1`: an li1 output in each row with a met1 strap |
| source_tabs | `none` (default) or `met1`: a met1 tab with stacked mcons over each pfet source strip, from the VPWR rail toward each gate band |

A buffer's entry adds its first stage as the table `first`, with its own fingers, nfets, wn and wp, so that the stage ratio can be read from the file:

```toml
[widedrive__buf_8.first]
fingers = 4
wn = 0.465
wp = 0.655
```

The first stage takes the leftmost columns on a diffusion of its own. The input A has one poly contact at the first stage's left source strip, and the first stage's drains run on li1 through both gate bands, where they meet the li1 bus of the output stage's gates. Inverters have no `first` table, and an entry that gives one is refused.

## Characterisation

```
build/cmake/widedrive characterise [--config signoff/widedrive.toml] [--netlists build/extracted] [--lef views/lef] [--work build/characterise] [--out DIR] [--jobs N] [--finer N]
```

It characterises every cell of the signoff configuration at each of its corners, on the rc-extracted netlists that `signoff extract` writes, and writes each corner's Liberty file to the path that the configuration gives (or into `--out`). The grid of each cell is the kit's own for the cell of the same name at that corner. One ngspice process runs one cell at one corner, and up to `--jobs` run at once. A missing, failed or unreadable measurement stops the run with the cell, corner and grid point, and no Liberty file is written. doc/characterisation.md describes the decks and what each figure means.

`widedrive build` takes the Verilog delays from views/lib/widedrive__tt_025C_1v80.lib (`--liberty` names another file). A cell that the file lacks gets a Verilog view without a specify block and a note on stderr, and signoff's liberty check then fails on it.

## Sizing study

```
benches/sizing/size.py run [--list benches/sizing/candidates.toml] [--cells CELL,...] [--candidates NAME,...] [--jobs N]
benches/sizing/size.py report
```

`run` builds, extracts and simulates the candidates of the list, each in its own folder under build/sizing/runs, with the kit cell of the same name and the nearest kit cell beside them. `report` chooses one candidate for each cell and writes reports/sizing.md, reports/sizing.tsv, reports/sizing_candidates.tsv and cells/sizing.toml. It refuses tables that do not hold every candidate of the list. A candidate that fails to build, extract or simulate stays in the report with its error, and a missing or garbled measurement stops the run with the cell and candidate named.

The list holds a `[[cell]]` table for each cell that the study sizes and a `[[candidate]]` table for each candidate:

| key | in | meaning |
|---|---|---|
| name | cell | the cell, as in cells/sizing.toml |
| kit, nearest | cell | the kit cell of the same name, and the nearest kit cell that the specification names |
| clock | cell | whether the 10% rule for rise and fall transitions applies |
| output_fingers | cell | the output finger count that every candidate must keep (optional) |
| cell, name | candidate | the cell, and the candidate's name within it |
| fingers, nfets, wn, wp, gate_contacts, strap, source_tabs, first | candidate | the entry, as in cells/sizing.toml |

doc/sizing_notes.md, section "Sizing study", gives the rule and what the study chose.

## TSPC load bench

The clock cells are judged on a register of TSPC flip-flops on a supply with bond wires, by the specification's rows of signoff/widedrive.limits.toml. The bench is a command that signoff runs at each corner on the cell's extracted netlist, the [[bench]] entries tspc_clkbuf_16 and tspc_clkinv_16 of signoff/widedrive.toml. One bench at one corner runs with

```
signoff sim signoff/widedrive.toml tspc_clkbuf_16 --corner tt_025C_1v80
```

which prints every figure of the bench. benches/tspc/bench.py takes these options:

| option | meaning |
|---|---|
| --cell, --input, --output | the cell and its clock pins (input A by default) |
| --inverting | the cell inverts, so its input falls on the register's rising edge |
| --bits N | the register's length, 32 by default |
| --cd-per-cs K, --free-supply | Cd as K times Cs, and f0 and q reported without their window, for the 96-bit run |

The bench exits non-zero, naming the cell, corner and cause, where one of its own rules breaks or ngspice gives no figure. doc/tspc_bench.md describes the circuit, the figures and the rules.
