# Characterisation

`widedrive characterise` turns the rc-extracted netlist of each cell into NLDM tables at the three corners of the specification. It simulates exactly the netlist that signoff's arcs check simulates (build/extracted/CELL.spice from `signoff extract`), with the kit's combined device models, so that the two can be compared point by point. The Liberty files are views/lib/widedrive__tt_025C_1v80.lib, widedrive__ss_100C_1v60.lib and widedrive__ff_n40C_1v95.lib.

## Corners and grid

The corners come from the signoff configuration, which takes them from the specification's locked limits file. Each corner's model lines are the combined library's parts for its process, resistor and capacitor corner, as signoff composes them, with the corner's temperature and supply.

| corner | process | VPWR | temperature | res and cap |
|---|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 V | 25 C | nominal |
| ss_100C_1v60 | ss | 1.60 V | 100 C | high |
| ff_n40C_1v95 | ff | 1.95 V | -40 C | low |

index_1 (input transition) and index_2 (load) of a cell are those of the kit's cell of the same name at the same corner, read from the kit's Liberty file, so that our tables and the kit's can be read side by side. widedrive__buf_8 at ss therefore runs up to a 5 ns input transition and a 5 pF load.

The kit stops at D16, so widedrive__inv_24 and widedrive__clkbuf_24 take the grid of sky130_fd_sc_hd__inv_16 and sky130_fd_sc_hd__clkbuf_16 with every load of index_2 multiplied by 1.5, and index_1 unchanged. At tt the last load of inv_24 is therefore 2.522745 pF against the kit inv_16's 1.68183 pF. A cell with 1.5 times the current drives 1.5 times the load in about the same time, so the kit D16's delays and transitions at a grid point still size the windows of the same point on the scaled grid, and the first guess of max_capacitance from the D16's tables grows by 1.5 with the loads. The kit cell and the factor follow from the drive in the library table (src/cells/sizing.cpp), and a cell that is not in that table is refused.

Delays are taken at 50% of the supply, transitions from 20% to 80%, and the input is a straight ramp whose 20% to 80% time is the table's input transition, so the whole ramp lasts the transition over 0.6. The units are the kit's: ns, pF, pJ for the energy of an edge (the kit's mW times ns) and nW for leakage.

## The deck

One ngspice process runs one cell at one corner, with one thread, and loads the models once. The deck holds seven instances of the cell. Each instance has its own input source, its own VPWR source, which also feeds VPB, and its own load capacitor behind a 0 V source, so that every current of one instance can be read apart from the others. VGND and VNB are ground.

Every grid point gets one rising and one falling input edge. The time step that a point needs is a tenth of its faster output transition, and its window is its input ramp and the time its output takes to settle. The 49 points are sorted by the product of the two, and each run of seven becomes one transient, so that points of like speed share a transient. The transient runs for its longest window at its smallest step. A transient of one input transition and seven loads would run for the heavy load's settling time at the light load's time step. The settling time and the time step are estimated from the kit cell's own tables, which is safe because each window is checked: an output that ends a window more than 1% away from its rail stops the run.

Two more transients at the sharpest input transition of index_1 hold the trial loads for max_capacitance (below). The leakage comes from two operating points before the transients.

Every measurement is echoed as `name = value`, and the characteriser reads them strictly. A name that is missing, printed twice, failed or unreadable stops the run with the cell, the corner and the grid point, and no Liberty file is written. An `Error` line from ngspice or a non-zero exit stops it too.

## What each figure is

| figure | how it is taken |
|---|---|
| cell_rise, cell_fall | from the input's 50% crossing to the output's, for the output rising and falling |
| rise_transition, fall_transition | the output's 20% to 80% time |
| rise_power | energy drawn from VPWR over the output's rising edge, less the energy of the charge that the load took (VPWR times the load's charge) and less leakage over the window |
| fall_power | energy drawn from VPWR over the output's falling edge, less leakage |
| rise_capacitance, fall_capacitance | the input's charge over the swing during A's rising or falling ramp, at the middle input transition and the lightest load; capacitance is their mean. Over a whole window the two would be equal, since A returns to where it started |
| leakage_power | the power of every source of one instance at the operating point with A low and with A high; cell_leakage_power is their mean |
| max_capacitance | the load at which the slower of the two output transitions reaches the library's max_transition of 1.5 ns, at the sharpest input transition of index_1 (design review R22) |

The energy of the rising edge is the kit's split otherwise: the kit books half of the load's C V^2 into each edge, so its fall_power is negative at large loads where ours is not. The sum of the two edges is the same in both, and that sum is what signoff's arcs check compares.

The load's charge is subtracted as measured, not as C V^2, and both integrals run over the same time points. At ss the 5 pF load of widedrive__buf_8 takes about 150 times the cell's own energy, and a 1% shortfall of settling, or the integration error of a coarse step, would otherwise swamp the cell's own energy.

max_capacitance is taken with a sharp input, as the kit sets it. A slower input is already bounded by max_transition on the pin that drives it, so the load limit need not pay for it a second time. The kit's own tables at ss give 0.660 pF for inv_8, 1.134 pF for inv_16 and 1.467 pF for clkinv_16 by this rule, against its stated 0.661, 1.126 and 1.454 pF, and about half of each at the largest input transition of 5 ns. The unit tests `MaxCapacitance.KitTablesGiveTheKitsFigure` and `MaxCapacitance.LargestInputMissesTheKitsFigure` (tests/unit/test_characterise.cpp) apply our rule to the kit's tables at the three corners. At tt and ff the kit states the last load of its grid, where the sharp input has not yet reached 1.5 ns.

max_capacitance is found by search. The kit cell's tables on the same row give a first guess, and fourteen trial loads from 0.6 to 4 times the guess, 15.7% apart, run at the sharpest input transition. The answer is interpolated between the two neighbouring loads that bracket 1.5 ns. Where no pair 16% apart brackets it, another process runs seven loads within 6% of a new guess, up to four rounds. The load can lie beyond the last point of the grid. At tt and ff inv_8, clkbuf_16 and clkinv_16 drive more than their grid's largest load within 1.5 ns, and a timing tool then extrapolates the tables. buf_8 takes the kit buf_8's grid, which runs to 5 pF at every corner.

## Checks on the tables

| check | what it holds |
|---|---|
| signoff's liberty, logic and arcs | the files read cleanly, the function and senses, and each delay and slew table at sample points within 5% or 2 ps of signoff's own ngspice run; capacitance, leakage and the sum of the edges' energy within a factor of 1.35 |
| signoff's rebuilt | the committed tables against those that CI characterises again into build/lib, within 1% |
| `make check-lib` | rise_power and fall_power apart, max_capacitance, and the Verilog delays, against a second deck of tools/lib_crosscheck.py |
| `make check-balance` | the clock cells' transitions (doc/sizing_notes.md, section "Clock cells") |

`--finer N` divides every time step by N. reports/characterise_time.md compares the committed tables with a run at `--finer 4` and gives the CPU time of each cell and corner.
