Design review
=============

The design review of the plan raised eleven findings, R1 to R11. Each is kept here with the case that fails, the fix taken into the design, and the test or run that covers it. A row whose test comes with a later part of the library says so, and that part is on the pending list until it is built.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The output halves in the two rows cannot be joined across the middle rail. VPWR is full width on met1 and li1, so a strap there shorts Y to VPWR. Without a strap the halves meet only through the pfet drain diffusion, about 320 ohm per strip at 197 ohm/sq, and LVS cannot see that.
     - The li1 under VPWR is cut where the output crosses, and the output runs on li1 under the met1 rail. The pfet sources reach met1 through mcons on their own li1 pieces.
     - LVS of every cell in ``signoff run signoff/widedrive.toml``, which cannot see this fault, and the project's own check ``tools/strap_resistance.py``, run by ``make check-strap`` (part of ``make check``) on the extracted widedrive__inv_8 and widedrive__clkbuf_16. It takes the nfets of each row by the VGND rail they reach, joins each row's drains, and requires the resistance between the two rows to stay below a bound: 300 ohm for inv_8 and 185 ohm for clkbuf_16. Both bounds are argued in tests/checks/test_strap_resistance.py. The first layouts gave 205 ohm (inv_8) and 148 ohm (clkbuf_16), and the same layouts with the li1 crossing cut 416 and 220 ohm, on the netlists that ``signoff extract`` wrote and that are kept as test cases in tests/cases/strap_resistance. The cells as the sizing study chose them give 205 and 150 ohm. That cut is the fault ``output_crossing_cut`` of the sign-off, which must make the check fail.
   * - R2
     - high
     - CI cannot end within 60 minutes. Characterisation in decks of 49 instances costs at least 113 CPU-minutes, and TSPC bisections at 96 cycles, run once by make and again by signoff, cost about 140.
     - Characterisation runs seven transients of seven instances per cell and corner. The benches run only inside signoff, with 48 cycles. The budget is counted in CPU-minutes and restated from the first CI run. Case C4 below cuts the benches further.
     - reports/ci_time.md, written by tools/ci_time_report.py from the stage times of a run of ``bash .ci/run`` in a fresh clone, with CPU and wall minutes per stage and the core count. It covers every stage, characterisation among them with its time per cell and corner, the clock benches with the CPU of each run, and the register bank with each of its flow steps counted on one core or on two.
   * - R3
     - high
     - The glitch measured while shifting at half of fmax rides on the ringing of the supply loop (near 1 GHz, Q above 100, 40 ns decay). One buffer gave 125, 301 and 954 mV at 1.5, 1.2 and 1.1 GHz against a bound of 180 mV, and sources tied to the outer ground drove a 539 mV common-mode ring.
     - The eq. (8) glitch is measured on one edge from a settled supply, with the register in a stated state. Continuous shifting is a separate figure at a fixed 500 MHz, printed with f0 and Q. Every source is referenced to the inner rails. Case C2 below moves f0 to 750 MHz.
     - The rows clkbuf_16_glitch_edge, clkbuf_16_glitch_run, clkinv_16_glitch_edge and clkinv_16_glitch_run of ``signoff run signoff/widedrive.toml`` at every corner in CI, on the TSPC bench benches/tspc/bench.py, which prints f0_mhz and q beside them (doc/tspc_bench.md). The single-edge rows pass. The 500 MHz rows miss at every corner but clkbuf_16 at ss, by up to 17 mV, and stay on the pending list with their figures. reports/tspc.md gives the same figures for the kit's clock cells. The rows of clkbuf_8 and clkbuf_24 come with those cells.
   * - R4
     - high
     - lvtn bands that reach the top and bottom cell edges touch at one corner point when two of our cells sit diagonally, which breaks lvtn.1a and lvtn.2. No tap or fill cell draws lvtn to close the gap.
     - lvtn stops 0.19 um short of the outer rail centres (y = 0.19 to 1.015 and 4.425 to 5.25). nfet gates stay 0.18 um inside it, so wn is 0.42 to about 0.47 um.
     - The generator unit test ``TemplateTest.LvtnBands`` (tests/unit/test_template.cpp), run on every cell of the sizing file, buffers included. In the register bank (``make block``, part of ``make check``) block/corner_pairs.tcl fixes pairs of our cells corner to corner in both diagonals and both flips, and tools/corner_pairs.py fails unless build/block/6_final.odb holds a pair of each kind with every configured cell in one. The routed check of ``signoff run signoff/widedrive.toml`` then runs the kit's DRC decks over those corners. Both passed in the CI run named in reports/ci_time.md.
   * - R5
     - medium
     - slope_ratio could never fail. With fmax found through the same buffer, each edge must finish within half a period, so the ratio stays at or below 0.15.
     - fmax_ideal_mhz is found on the register alone with an ideal 25 ps clock, searched up to 20 GHz, and slope_ratio is taken against it.
     - The fault ``tspc_slow_clock_edge`` of the sign-off (tests/faults/tspc_slow_clock_edge.patch). At tt it measures clkbuf_16's first edge through 585 ohm, sized from the fmax_ideal_mhz of 6463.7 MHz that the bench finds there (R21), which gives a slope ratio of 1.05. The row clkbuf_16_slope must fail, and in the CI run at commit d258f61 it does, at 1.052. The slope rows themselves pass at every corner there, with ratios of 0.41 to 0.69.
   * - R6
     - medium
     - trend_ok followed the supply collapse instead of the series resistance. At 750 MHz the 0 ohm case had the slowest measured edge and the largest glitch, and at 100 MHz two rise times tied.
     - Rise time and glitch come from the same settled edge. The series resistances are chosen so that each ideal rise time is at least 1.5 times the last. trend_ok also fails where the order of the rise times differs from that of the resistances.
     - The rows clkbuf_16_trend and clkinv_16_trend at every corner in CI, which pass. The unit tests of ``rules.trend_ok`` in tests/checks/test_tspc_rules.py take rise times and glitches in order, each list reversed or with one pair swapped while the other is right, and a tie in either.
   * - R7
     - medium
     - With Cd set from an estimated Cs, a 30% error in the estimate alone decides the margin (237 mV against 145 mV for a true eq. (8) case).
     - Cs is the charge drawn on one edge, from a second simulation, and it sets the bound. The estimate from node capacitances is only a cross-check within a factor of 1.5. Since case C2, Cd is set by the resonance and Cs also enters the check Cd >= 4 Cs.
     - The bench exits non-zero at any corner where cs_ff and cs_nodes_ff differ by more than a factor of 1.5 (benches/tspc/estimate.py gives the estimate). The unit tests of ``rules.check_cs_estimate`` in tests/checks/test_tspc_rules.py hold each order just inside and just past the factor. reports/tspc_crosscheck.md gives clkbuf_16 at tt with 247.9 fF against an estimate of 286.0 fF.
   * - R8
     - medium
     - The widest cells cannot be placed. OpenROAD puts a tap every 13.8 um along a row pair, and 31-site and 32-site double-height cells failed detailed placement with DPL-0036. clkbuf_24 at the density of clkbuf_16 would need 32 sites.
     - The greatest cell width is 29 sites, in the template and in every sizing candidate.
     - The generator unit tests ``BadInput.ThirtySitesRefused`` and ``BadInput.BufferOfThirtySitesRefused`` (tests/unit/test_bad_input.cpp). The register bank places every configured cell between the kit's tap columns in ``make block``, part of ``make check``. Today that is seven cells, of 5 to 17 sites. The pairs of the floor plan must fit between two tap columns together, which R25 below adds.
   * - R9
     - medium
     - The block cannot come first if its RTL names all eleven cells. Before the seven non-central cells exist it cannot link, so the routed check fails and the central cells cannot gate CI alone.
     - The register bank's RTL is written from the configured cell list. With the central cells only, clkbuf_16 and clkinv_16 carry the clock and buf_8 and inv_8 the enables.
     - The routed check of ``signoff run signoff/widedrive.toml`` on the register bank that ``make block`` writes from the four central cells, in every CI run. tests/checks/test_make_regbank.py holds the writer to every configured cell, and to a clear error with nothing written for an unknown cell, an empty list and a list without a clock buffer. A testbench simulates the written RTL with the cells' Verilog models, and a wrong clear polarity makes it fail.
   * - R10
     - medium
     - A 16-finger clkbuf_16 whose fingers each hold two nfet halves is a D23 pull-down. A true D16 would then have about 11 such fingers, and the fault "one of the 16 output fingers" has nothing to act on.
     - A finger is one gate in one row, two to a column. clkbuf_16 keeps 16 output fingers, as the kit's does. Dn means at least the current of the kit's cell of the same name, and D24 at least 1.5 times D16.
     - doc/sizing_notes.md, which sets the drive of each central cell against the kit's cell of the same name. The unit test ``Cells.ClkbufSixteenCdl`` (tests/unit/test_cells.cpp) holds clkbuf_16 to 16 output fingers, and the fault ``clkbuf_16_dropped_finger`` of the sign-off, a layout with 15 of them, must fail LVS.
   * - R11
     - low
     - The specification's least nfet width of 0.36 um cannot be simulated with nfet_01v8_lvt, whose model has no bin below 0.42 um.
     - 0.42 um is the least width. The deviation from the specification's 0.36 um is recorded in this row and in the widedrive architecture, section "Template".
     - The generator unit test ``BadInput.LvtWidthBelowBin``, which must refuse 0.41 um.

Review of the next three steps
------------------------------

A second review read the plan for the other central cells, the characterisation and the sizing loop. R12 to R14 came with the characteriser, R15 with the sizing study and R16 with the buffer builder.

.. list-table:: Findings of the review of the next three steps
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R12
     - high
     - max_capacitance at the last point of the kit's load grid claims far more than the cell can drive at ss. The extracted inv_8 gives a 3.67 ns rise at 2.23 pF with a 5 ns input, and reaches the 1.5 ns max_transition at about 0.40 pF.
     - max_capacitance at each corner is the load at which the slower output transition reaches 1.5 ns. The characteriser searches for it with trial loads at most 16% apart and interpolates between the two that bracket it (doc/characterisation.md). This fix first took the largest input transition of the grid, which gave widedrive__inv_8 0.377 pF at ss. R22 moved it to the sharpest input transition, as the kit sets it, and inv_8 now gets 1.053 pF at ss (views/lib from commit 6b799fa).
     - ``make check-lib`` (tools/lib_crosscheck.py), part of ``make check``: a deck of its own at that load and the sharpest input transition must give a transition within 2% of 1.5 ns, and more than 1.5 ns at 5% more load, for every cell at every corner. Its tests in tests/checks/test_lib_crosscheck.py hold cases just inside and just past both limits, and refuse tables whose rise and fall transitions start index_1 at different points.
   * - R13
     - high
     - Once the Verilog delays and the Liberty come from extraction and characterisation, a fault copy that runs the whole build extracts and characterises again. ``signoff extract`` matches LVS first, so a copy with an LVS fault stops in its build and the fault counts as not caught. Each copy also costs about 12 CPU-minutes.
     - The build of a fault copy, ``make fresh``, is layout only: GDS, CDL, LEF, .mag, and Verilog written from the committed Liberty. Characterisation is the target ``make characterise``, which ``make check`` runs once, after extraction.
     - The faults check of ``signoff run signoff/widedrive.toml`` in CI, where both LVS faults of clkbuf_16 must be caught by lvs.
   * - R14
     - medium
     - CI time was to be judged on the machine that ran it. This one has 8 cores, but a later one may have 2, where the plan's 115 CPU-minutes alone take 57.5 minutes.
     - The report adds the CPU minutes over two of the stages that run in parallel to the wall minutes of the stages that run on one core, and that sum must stay under 60.
     - reports/ci_time.md, written by tools/ci_time_report.py from a run of ``bash .ci/run`` in a fresh clone. Its tests in tests/checks/test_ci_time.py include a sum just past 60.
   * - R15
     - medium
     - The sizing study's figure, the mean of the rise and fall delays, can never agree with one Liberty table (the kit's inv_8 gives 94.3 ps rise and 50.0 ps fall at the middle point), and against the mean of both tables it cannot see a swapped edge.
     - The study's cell_rise, cell_fall, rise_transition and fall_transition of each chosen cell are compared one by one with the tt Liberty at the middle grid point, within 2%. Its input capacitance over the input ramp and its energy per edge are compared with rise_capacitance, fall_capacitance, rise_power and fall_power within 10%.
     - ``make check-sizing`` (tools/sizing_liberty.py), part of ``make check``, on reports/sizing.tsv of the study run at commit a4d8fe5 against the committed views/lib/widedrive__tt_025C_1v80.lib. It also fails where cells/sizing.toml differs from the chosen candidate. In the CI run at commit 53e5422 the 16 timing comparisons agreed within 0.56% and the 16 of capacitance and energy within 0.1% (reports/sizing_liberty.md). tests/checks/test_sizing_liberty.py holds each figure just inside and just past its limit, a swapped pair of edges, and missing and garbled tables.
   * - R16
     - medium
     - Splitting the inverter builder into shared stage code moves the lines that the output_crossing_cut patch edits, so the patch stops applying and the fault counts as not caught. A dropped-finger patch that asks for 15 fingers is refused by the generator, and one that skips a column drops two fingers.
     - The patches moved with the code in the same commit. Odd finger counts are built, and the last column of an odd stage holds its lower finger only. The dropped-finger patch lays out 15 output fingers where the sizing file says 16.
     - The faults check of ``signoff run signoff/widedrive.toml`` in CI, where every patch must apply and its fault must be caught. The unit tests ``Cells.OddCountsMatchTheCdl`` and ``Cells.OddColumnKeepsPolyToDiffusion`` (tests/unit/test_cells.cpp) compare device counts and widths of odd-count layouts with their CDL and hold the lower-only column to poly.4. tests/checks/test_odd_fingers.py builds clkinv_16 with 15 fingers and buf_8 with 9 and 3, and runs signoff's drc and lvs on them.

Review of the sizing loop, the TSPC bench and the routed block
---------------------------------------------------------------

A third review read the plan for the sizing loop, the TSPC bench and the routed block, with probes on the extracted clkbuf_16. R19 came with the sizing study, R17, R18 and R21 with the TSPC bench, and R20 with the block.

.. list-table:: Findings of the review of the sizing loop, the TSPC bench and the routed block
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R17
     - high
     - The TSPC bench's budget was 4 to 11 times too low. One buffer at one corner took about 10 CPU-minutes, most of it in the 500 MHz run at a 2 ps step and in the fmax search.
     - The 500 MHz run takes a 20 ps largest step. The fmax search starts at 1 GHz and runs once per corner for all the benches of a signoff run, which share it through a locked folder. The planted slow edge slows one corner only, and the budget is restated per run.
     - reports/ci_time.md, from a run of ``bash .ci/run`` in a fresh clone at commit d258f61, lists the CPU minutes of each bench run (1.0 to 1.9 each) and projects the sum on 2 cores for four clock benches and eleven cells, 28.6 minutes against 13.2 measured. reports/tspc_crosscheck.md holds the 20 ps run against a 2 ps run of the same deck for clkbuf_16 at tt: 98.86 against 99.86 mV, within 1%, and no wrong bit in either. The fault ``tspc_slow_clock_edge`` runs its row at all three corners, because signoff's faults check runs a row's bench at every corner.
   * - R18
     - medium
     - At 96 bits Cs is about 0.7 pF, so Cd = 2.25 pF is under 4 Cs, and a Cd of 4 Cs puts f0 near 630 MHz. No Cd passes both rules of the bench, and every 96-bit run would stop.
     - The 96-bit run takes Cd = 4 Cs (``--cd-per-cs 4``), reports f0 and q without their window (``--free-supply``), holds the glitch figures to the bound and searches fmax_ideal on the 96-bit register. Its slope ratio is reported, and a ratio above 1 is written down as a miss.
     - ``make tspc96`` on our two clock cells and the kit's two at tt, in reports/tspc.md.
   * - R19
     - medium
     - The clock cells' imbalance is in the devices, not in the p-diffusion contacts, so contact and mcon choices cannot bring a candidate within 10%. A clkbuf_16 with 14 nfets under 16 pfets balances, but a rule of exactly 16 output fingers would refuse it.
     - The study leads with the ratio of n to p devices. A finger is one gate, and a finger whose nfet is left out is still a finger (the sizing key ``nfets``). The report shows the balance of the schematic beside that of the extracted cell.
     - The selection test ``test_a_finger_without_its_nfet_still_counts`` (tests/checks/test_sizing_select.py) keeps a 16-finger clkbuf_16 with 14 nfets. The generator tests ``Cells.FewerNfetsMatchTheCdl`` and ``Cells.FingersWithoutNfetKeepPolyToDiffusion`` (tests/unit/test_cells.cpp) and tests/checks/test_unequal_fingers.py, which runs signoff's drc and lvs on eight cells with fewer nfets than fingers. reports/sizing.md from the run at commit a4d8fe5: clkbuf_16 with 14 nfets is 5.8% apart after extraction, and clkinv_16 misses at 13.8% with every n to p ratio tried (doc/sizing_notes.md, "Sizing study").
   * - R20
     - medium
     - A diagonal pair of our cells fixed in the block by coordinates breaks without notice when the sizing widens a cell (clkinv_16 went from 9 to 11 sites). The pair overlaps or parts, the routed DRC still passes, and R4's corner is no longer judged.
     - block/corner_pairs.tcl takes each position from the masters' LEF SIZE as the flow reads it, after the taps are placed, and a check reads the pairs back from the database.
     - tools/corner_pairs.py on build/block/6_final.odb in ``make block``, and ``make block-wide``, which places the same floor plan with widedrive__clkinv_16 made two sites wider in its LEF (block/widen_lef.py) and runs the check on its 3_place.odb. Both are part of ``make check``. tests/checks/test_corner_pairs.py holds the check to each kind missing, a right cell one site off or one site over the corner, mixed flips, a cell in no pair, and a garbled or empty dump, and runs it on two small databases made from DEF files.
   * - R21
     - low
     - The plan's fmax of 9 GHz at tt, two periods of 200 ps, is out of date. With its clock wire the 32-bit register fails at 6.4 GHz, so a planted edge sized to 200 ps gives a slope ratio of 0.7 and passes.
     - The planted slow edge is sized from the fmax_ideal_mhz that the bench measures at its corner.
     - The fault ``tspc_slow_clock_edge``, sized from the bench's 6463.7 MHz at tt (two periods 309.4 ps) to a rise of 325.5 ps and a ratio of 1.05.

Cases on the TSPC bench and the sizing study
--------------------------------------------

Four further cases were raised against the TSPC bench and the sizing study. C3 came with the sizing study, and C1, C2 and C4 with the bench.

.. list-table:: Cases C1 to C4
   :header-rows: 1
   :widths: 5 40 15 40

   * - ID
     - Failing case
     - Status
     - Rule that answers it
   * - C1
     - A buffer with a slow falling edge, or a ringing supply that upsets the dynamic nodes, makes the register lose its pattern at 500 MHz and then hold constant data. Constant data draws less charge, so glitch_run_margin_mv can improve. The single-edge rows and fmax_ideal_mhz never see the failure, and fmax_mhz is reported only, so every row passes for a cell that cannot clock TSPC logic.
     - built; no wrong bit at any corner in the CI run at commit d258f61
     - In the 500 MHz run the output of every flip-flop is compared with its expected bit on every cycle at every corner, and any wrong bit makes the bench command exit non-zero, naming the cycle and flip-flop (doc/tspc_bench.md, section "Shifting at 500 MHz"). The bench prints the count as run_wrong_bits. tests/checks/test_tspc_bench.py plants wrong bits in the waves of a stand-in ngspice and requires the exit with the cycle and flip-flop named.
   * - C2
     - With Cd = 4 Cs the loop rings at 1 GHz, and 500 MHz edges land two ring periods apart, so the ringing adds from edge to edge. In benches/tspc/supply_ring.sp the VGND glitch grows from 218 mV on the first edge to 989 mV by the fifth, against a bound of 180 mV, so no sizing can meet glitch_run_margin_mv.
     - built; in the CI run at commit d258f61 f0 lies at 717 to 728 MHz and Cd at 8.5 to 9.4 Cs
     - Cd is 2.25 pF in total, putting f0 at 750 MHz, and must be at least 4 Cs. The bench exits non-zero if f0 lies outside 700 to 800 MHz. The same deck gives 124 mV on the first edge and no growth over 5 edges or 48 cycles, against a bound of 111 mV from that Cd. L, R, the 500 MHz run and the limits are kept. Given in doc/tspc_bench.md, section "Choice of Cd". The unit tests of ``rules.check_supply`` in tests/checks/test_tspc_rules.py refuse f0 just outside 700 and 800 MHz and Cd just under 4 Cs, naming the buffer and corner, and tests/checks/test_tspc_bench.py requires the bench command to exit non-zero on such an f0.
   * - C3
     - The sizing study chooses clock cells by least delay alone, so a clock buffer with unequal rise and fall transitions can win.
     - built; clkbuf_16 passes at 5.6%, and clkinv_16 misses at 13.8% and is on the pending list
     - A clock-cell candidate must have rise_transition and fall_transition within 10% of each other at every load point of the typical corner, and the least delay is chosen among those that pass. The sizing study applies it (benches/sizing/selection.py, with cases just inside and just past 10% on either edge in tests/checks/test_sizing_select.py), and CI applies the same test to the committed tt Liberty at the middle input transition with ``make check-balance`` (tools/clock_balance.py). Given in doc/sizing_notes.md, section "Clock cells".
   * - C4
     - The fmax searches overrun the CPU budget. Each is 13 steps of 48 cycles, 624 cycles or 312 to 562 s, so four buffers at three corners take 62 to 112 CPU-minutes against 20 budgeted.
     - built
     - fmax_mhz moves to ``make tspc-fmax`` outside CI. fmax_ideal_mhz is found on a short register, compared once with the 32-bit register. The budget is restated in cycle counts, about 11 to 19 CPU-minutes for the benches. Given in doc/tspc_bench.md, section "Cost". reports/tspc.md holds fmax_mhz and the comparison of the short register with the 32-bit one, and reports/ci_time.md the measured cost in CI. Four flip-flops, as first planned, shifted 3% to 4% faster than the 32-bit register at every corner, more than one bisection step, so the short register was lengthened to eight, which gives the 32-bit register's figure exactly at all three corners (make tspc-fmax, run at commit 35384fc).

Review of the seven remaining cells and of the library's stated figures
-----------------------------------------------------------------------

A fourth review measured the library at commit 77af6c7 and found R22 to R24 in its stated figures and rows. A reviewer then read the plan for the seven remaining cells, the 96-bit runs and the budget, and found R25 to R28. R22, R23, R24 and R28 were taken before any new cell. R25 came with the inverters inv_4, inv_16 and inv_24. R26 and R27 come with the clock buffers that they concern, which are on the pending list.

.. list-table:: Findings of the review of the remaining cells and the stated figures
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R22
     - high
     - max_capacitance was taken at the largest input transition of index_1, 5 ns at ss, which is past max_transition. widedrive__inv_8 got 0.377 pF at ss against the kit inv_8's 0.661 pF. The kit's own tables give its stated figures by the same rule at the sharpest input and about half of them at the largest.
     - max_capacitance is the load at which the slower output transition reaches 1.5 ns at the sharpest input transition of index_1 (``max_capacitance_row`` in src/characterise/maxcap.hpp). The characteriser's trial loads, its first guess and make check-lib's second deck all moved to that input. views/lib was characterised again at commit 6b799fa, and inv_8 gets 1.053 pF at ss.
     - The unit test ``MaxCapacitance.KitTablesGiveTheKitsFigure`` (tests/unit/test_characterise.cpp) applies the project's rule to the kit's tables of inv_8, inv_16 and clkinv_16 at the three corners. At ss, where the kit's figure lies inside the grid, it agrees within 2%. At tt and ff the kit states the grid's last load and the rule lies past it. ``MaxCapacitance.LargestInputMissesTheKitsFigure`` shows the old rule more than 2% off (below 0.6 of the kit's figure) on the same tables at ss. ``make check-lib`` runs its second deck at the new load and the sharpest input for every cell at every corner, within 2% of 1.5 ns and above it at 5% more load (reports/lib_crosscheck.md).
   * - R23
     - medium
     - The aim "wiring cost no larger than the kit's" punishes a fast schematic. At 0.0005 pF our inv_8 loses 12.0 ps to wiring on the fall and the kit's 11.7 ps, which reads +220% against +82% because our schematic fall is 5.5 ps against 14.3 ps, while our extracted fall is 17.5 ps against the kit's 26.0 ps.
     - The aim is the extracted delay itself. At every load and on both edges, each of our cells must be no slower than the kit cell of the same name, both extracted with rc in the same bench. The wiring cost is reported in picoseconds and in percent, and is not an aim. The three percentage rows of plan:drive left the pending list.
     - reports/drive.md from ``make drive`` at commit b7d9a42 sets our extracted tplh and tphl beside the kit cell's at every load, with the wiring cost of both in ps and in percent. It finds no load or edge where any of the seven cells is slower, inv_24 at 1.5 times the loads of the kit's inv_16 included (tests/checks/test_drive.py holds loads off that scale, just past its tolerance, to a failure). The closest is clkinv_16's falling output at 0.1402 pF, 104.2 ps against 113.4 ps. ``make check-drive`` (tools/drive_pending.py, part of ``make check``) holds the plan:drive rows of signoff/pending to exactly the slower points of reports/drive.tsv. tests/checks/test_drive_pending.py covers the worst point with unequal values in both orders, a point 0.001 ps slower, an equal point, a row with nothing under it, a point without a row, and missing or garbled tables. The check reads the committed table, which CI does not simulate again.
   * - R24
     - medium
     - The plan named ``signoff run --early`` as the bank's early check of taps and constraints. The early mode is made for a block's own configuration and refuses the library's, so its 'tool:' row could never clear and would hold every release.
     - The early check is dropped and its row retired. The routed check judges DRC and LVS, and tools/tap_distance.py holds the bank's taps. doc/using.md, section "Sign-off of a block", says that no check judges the bank's SDC, whose timing is reported only.
     - tools/tap_distance.py in ``make block`` on build/block/6_final.odb and in ``make block-wide`` on the widened copy's 3_place.odb, both part of ``make check``, with the tests in tests/checks/test_tap_distance.py.
   * - R25
     - high
     - With eleven cells the corner pairs cannot be placed. Every double-height row sees a tap column every 13.8 um at the same x, so the two cells of a diagonal pair share one 29-site gap. The register bank's writer paired cells by instance order, which puts buf_16 with inv_24 or clkbuf_24 with clkinv_16, 31 to 34 sites, and the floor plan stops.
     - A pair measures at most 29 sites, in the widened copy too. block/make_regbank.py reads each cell's width from the SIZE of its LEF and pairs the widest cell with the narrowest, then inward. It stops with nothing written when a pair would be wider than 29 sites, or when a LEF is missing, has no SIZE for the cell, or gives no whole number of sites. ``make block-wide`` writes its RTL and pairs again from the widened LEF.
     - tests/checks/test_make_regbank.py refuses a pair of 30 sites and takes one of 29, stops with nothing written on a missing LEF, a LEF without SIZE, another cell's MACRO, a garbled SIZE and a width of part of a site, and pairs all eleven cells at the plan's widths (tests/cases/regbank) within 29 sites, inv_24 with a 4-site cell, with the widths in both orders. ``make block`` with the seven cells built at commit b7d9a42 paired inv_24 (17 sites) with inv_4 (5 sites) and placed and routed every pair; tools/corner_pairs.py found each of the four kinds with all seven cells in a pair, and ``signoff run --only routed`` passed on that block. ``make block-wide`` placed the pairs written from the widened LEF, where clkinv_16 is 13 sites.
   * - R28
     - low
     - 96-bit misses written as widedrive: rows would fail the sign-off, because ``make tspc96`` runs outside ``signoff run`` and no item fails under such a row.
     - Each 96-bit figure that misses a row of the specification is a plan: row of signoff/pending with its figure and run. The kit's misses stay in reports/tspc.md.
     - signoff/pending holds plan:tspc96:widedrive__clkbuf_16:slope (1.292) and plan:tspc96:widedrive__clkinv_16:slope (1.148) from ``make tspc96`` at commit 787c0a4 (reports/tspc.md, section "96-bit register at tt"). ``signoff run signoff/widedrive.toml`` in CI runs with those rows in place and reports no row without a failing item under it.
