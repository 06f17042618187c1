# TSPC load bench

Every clock cell is proven on the load it is meant for. The cell's extracted netlist drives the clock of a shift register of TSPC flip-flops, and both sit on a supply with bond-wire inductance and on-chip decoupling, as in Larsson and Svensson, "Noise in Digital Dynamic CMOS Circuits" (Sections V, VII and VIII). The bench measures the ground glitch against the charge-redistribution bound of that paper's eq. (8), checks the clock slope against the register's own speed, and checks that the register keeps shifting correctly while the buffer clocks it at 500 MHz. The failure criteria draw on Chowdhury and Ismail, "Possible Noise Failure Modes in Static and Dynamic Circuits" (Sections 2 to 4).

## Circuit

The bench has three parts.

1. A positive-edge TSPC D flip-flop as in Fig. 1(c) of Larsson and Svensson, nine transistors, in benches/tspc/tspc_dff.sp. It uses nfet_01v8 and pfet_01v8_hvt, as a logic block beside our cells would. A p latch gives X, the inverse of D, while the clock is low. A precharged n stage evaluates X into Y when the clock rises, and an n latch drives QB, the inverse of Y, while the clock is high. QB is the inverse of D at the rising edge, so the flip-flop inverts.
2. Shift registers of these flip-flops, written by benches/tspc/shift_register.py. The register under the buffer has N = 32 flip-flops in CI and N = 96 under `make tspc96`. A short register of eight flip-flops is used only to find fmax_ideal_mhz. One more flip-flop, with its clock held low, loads the last output of every register as the next register would.
3. A supply model. The inner VPWR and VGND each reach the ideal supply through L and R, and Cd sits between the inner rails. Every source in the bench (the buffer's input and the register's data) is a behavioural source between its node and the inner VGND whose value follows the inner rails, as an upstream driver on the same supply would.

| device | terminals (D, G, S) | W (um) | L (um) |
|---|---|---|---|
| p latch, data | s1, D, VPWR | 0.84 | 0.15 |
| p latch, clock | X, CLK, s1 | 0.84 | 0.15 |
| p latch, pull-down | X, D, VGND | 0.42 | 0.15 |
| n stage, precharge | Y, CLK, VPWR | 0.84 | 0.15 |
| n stage, clock | Y, CLK, s2 | 0.84 | 0.15 |
| n stage, data | s2, X, VGND | 0.84 | 0.15 |
| n latch, pull-up | QB, Y, VPWR | 0.84 | 0.15 |
| n latch, clock | QB, CLK, s3 | 0.84 | 0.15 |
| n latch, data | s3, Y, VGND | 0.84 | 0.15 |

The clock runs along the register on met1, with the layer RC of the sky130hd platform of OpenROAD-flow-scripts (0.8929 ohm and 0.1724 fF per um). We take a flip-flop as 10 hd sites wide, so each segment of 4.6 um between taps is 4.1 ohm and 0.79 fF. The buffer's output reaches the start of the wire through the series resistance, and the far end is the clock of the last flip-flop.

| parameter | value | reason |
|---|---|---|
| L | 10 nH on each of VPWR and VGND | the bond wire of Section VII |
| R | 0.5 ohm on each | a short bond wire and package trace |
| Cs | charge drawn from the inner supply on one rising clock edge with an ideal supply, over Vdd | the effective switched capacitance of Section VIII, crowbar charge included because it also drains Cd |
| Cd | 2.25 pF in total, including the VPWR to VGND capacitance already in the buffer's extracted netlist | puts the loop resonance at 750 MHz (below) |
| series resistance | 0, 630 and 1600 ohm between the buffer and the register's clock wire | each rise time at least 1.5 times the one before for our clock cells and the kit's |
| buffer input | a 50 ps ramp from rail to rail | the edge of a clock tree's last stage |

Before any measurement the bench finds Cs, sets the added capacitor to 2.25 pF less the rail capacitance read from $SIGNOFF_NETLIST, and obtains f0_mhz and q from the loop. It exits non-zero, naming the buffer and corner, if f0_mhz lies outside 700 to 800 MHz or if Cd is less than 4 Cs. A buffer with Cs above 0.56 pF therefore fails the bench and stays in as a listed miss with its figures.

## Choice of Cd

The supply loop (20 nH in series with Cd) rings with f0 = 1/(2 pi sqrt(2 L Cd)) and decays with a time constant 2L/R of 40 ns. At 500 MHz the rising clock edges are 2 ns apart, which is short against that decay, so the ringing of one edge is still there when the next arrives. With Cd = 4 Cs the resonance falls near 1 GHz and every edge lands exactly two ring periods after the last one, so the rings add. We choose Cd for f0 = 750 MHz instead. Each edge then arrives 1.5 periods after the one before, at the opposite phase of the ring, and the rings cancel. Cd follows from L alone and is 2.25 pF.

The shortest model that shows this is benches/tspc/supply_ring.sp, run from the project root with `OMP_NUM_THREADS=1 ngspice -b benches/tspc/supply_ring.sp` (ngspice-45). It holds only the supply model and a current pulse between the inner rails every 2 ns (first edge at 1 ns), 20 ps edges and a 40 ps top, carrying a charge of Cs Vdd. Cs is 316.6 fF, the value for which Cd = 4 Cs gives exactly 1 GHz. A second copy scales the pulse by the rail voltage present, which is closer to a capacitive load. The table gives the peak of the inner VGND over the ideal ground. In the fixed-charge runs the peak droop of the inner VPWR over the first 5 edges equals the VGND figure.

| f0 (MHz) | Cd (pF) | Cd / Cs | eq. (8) bound (mV) | first edge (mV) | first 5 edges (mV) | 48 cycles (mV) | scaled pulse, first edge (mV) | scaled pulse, first 5 edges (mV) |
|---|---|---|---|---|---|---|---|---|
| 1000 | 1.267 | 4.0 | 180 | 218 | 989 | 4099 | 193 | 582 |
| 750 | 2.252 | 7.1 | 111 | 124 | 124 | 124 | 116 | 116 |
| 700 | 2.585 | 8.2 | 98 | 108 | 108 | 108 | 102 | 102 |
| 800 | 1.979 | 6.25 | 124 | 141 | 141 | 141 | 130 | 130 |

At 1 GHz the glitch grows with every edge, reaching more than five times the bound by the fifth edge. The model is linear, so its figures above about Vdd/2 only show that the ring keeps growing. At 700, 750 and 800 MHz no later edge exceeds the first, over 5 edges in both models and over the 48 cycles of the run with the fixed charge. The 500 MHz glitch therefore reduces to the single-edge glitch, and the window of 700 to 800 MHz leaves room for the rail capacitance of the register's own devices, which the added capacitor does not account for.

Note that even the first edge exceeds eq. (8) in this model, by 12% with the fixed charge and by 4% with the scaled one. Eq. (8) assumes that the load shares charge with Cd as a capacitor does, so that it draws less than Cs Vdd once the rail sags. A load that draws Cs Vdd regardless gives Vdd Cs / (2 Cd) instead. The crowbar part of Cs behaves more like the fixed charge, so a buffer with a large crowbar charge will show a small glitch_edge margin. The bench measures it and we do not correct for it.

The model also draws charge on rising edges only. At 750 MHz a falling edge lands 0.75 ring periods after the rising one and is not cancelled, so any charge that the register or buffer draws on the falling edge can lift glitch_run_mv above glitch_edge_mv. The bench measures this too. As built, the register's own devices put f0 at 717 to 728 MHz, so the rising edges no longer land in exactly opposite phase, and the register does draw charge on the falling edge, when every Y precharges. The 500 MHz peak is 7 to 25 mV above the single-edge peak in the first cycles of the run (section Results).

The bound is computed from the Cd actually in the bench, Vdd Cs / (2 (Cd + Cs)). With Cd above 4 Cs it is tighter than Vdd/10, and the glitch shrinks with it. L, R, the 500 MHz run and the limits stay as the specification sets them.

## Measured edge

Eq. (8) describes one edge on a settled supply, and that is what the edge figures measure. Before the edge every output is set low by .ic and the data input is low, so every X is high and every Y is precharged. On the edge every Y discharges and every QB rises, which is the most charge that one rising edge of this register can draw. The DC operating point settles the supply, and the buffer's input starts its ramp at 0.5 ns. The window runs 6 ns from there, four and a half periods of the ring, because the peak of a single edge comes on its second upswing. The run is repeated at each of the three series resistances. rise_ps and glitch_edge_mv come from that same edge, so the trend between them is not disturbed by earlier ringing.

Cs comes from the same edge at the least series resistance on an ideal supply. It is the charge drawn through the supply over 2 ns from the start of the input ramp, less the leakage current averaged over the 0.25 ns before it, divided by Vdd. The edge deck and the Cs deck take a 2 ps largest step.

cs_nodes_ff is a second figure for the same charge, worked out from node capacitances by benches/tspc/estimate.py. On the measured edge VPWR charges the clock net and every QB. The clock net is every capacitor on the buffer's output net in $SIGNOFF_NETLIST, the junctions of the devices on it, and in each flip-flop the gates of the four clocked devices, their junctions on CLK and a wire segment. Each QB is the junctions on it and the next flip-flop's two data gates. Gate capacitance is Cox W L plus the overlap on both sides, and junctions take the area and sidewall capacitance at zero bias, all from the tt model cards of sky130_fd_pr. The estimate leaves out the crowbar charge and counts junctions at their largest, so it is only held to cs_ff within a factor of 1.5.

f0_mhz and q come from an AC run of the impedance between the inner rails, with the buffer and the register at rest and a current source between the rails. f0_mhz is the geometric mean of the two half-power frequencies and q is f0 over their difference. The register's own devices add to Cd here, so f0_mhz lies a little below 1/(2 pi sqrt(2 L Cd)).

## Shifting at 500 MHz

The register shifts at 500 MHz for 48 cycles, at the least series resistance and a 20 ps largest step, with its data input repeating the 16-bit pattern 1101001110001010. Each bit of the data input changes half a period before the edge that takes it. The run starts from the pattern of the measured edge. glitch_run_mv is the peak of the inner VGND over the ideal ground from the first edge to the end of the run.

In the same run the output of every flip-flop is sampled 50 ps before the buffer's input starts each rising clock edge, and once more a period after the last. Each sample is compared with the bit that its flip-flop must hold on that cycle. Each flip-flop holds bits of the .ic pattern until the data input reaches it and bits of the data pattern after that, so every sample has an expected value. A sample counts as a one above the midpoint of the inner rails at that instant. Any wrong bit, on any cycle at any corner, makes the bench command exit non-zero, naming the corner, cycle and flip-flop, and signoff then fails the bench. The count is also printed as run_wrong_bits. This is needed because a register that has lost its pattern and holds constant data draws less charge, so glitch_run_mv alone can improve exactly when the buffer fails. Sampling every flip-flop, rather than only the last, also catches an upset near the input end late in the run, which would not reach the output within 48 cycles.

## Register fmax

fmax_ideal_mhz is the highest frequency at which the short register alone, with an ideal 25 ps clock and an ideal supply, shifts the pattern right. The run takes 8 cycles of flush (one a bit for a register longer than 8) and then 16 cycles of the pattern, and every flip-flop is sampled as each clock ramp starts and checked on each of those 16 cycles. The search tries eight frequencies spaced evenly on a log scale from 1 to 20 GHz, stops at the first that fails, and then bisects five times between the highest pass and the lowest fail. It fails if the top frequency passes, if nothing passes, if nothing fails, or if a pass lies above a fail.

The search does not depend on the buffer, so it runs once per corner in a signoff run. The first bench to need it runs it under a file lock in the folder that the run's benches share, and the others read its result. The result is keyed on every input of the decks, so a changed deck or model never reuses an old one.

## Figures

Each bench run reports, per buffer and per corner:

| figure | meaning |
|---|---|
| fmax_ideal_mhz | highest frequency at which the short register alone shifts right with an ideal clock and supply (above) |
| rise_ps_1 to rise_ps_3 | 20% to 80% time over 0.6 of the clock over the inner VGND at the farthest flip-flop on the measured edge (the paper's t_rclk), at each series resistance (rseries_ohm_1 to rseries_ohm_3) |
| glitch_edge_mv_1 to glitch_edge_mv_3, glitch_edge_mv | peak of the inner VGND over the ideal ground on the measured edge, at each series resistance, and the largest of the three |
| glitch_run_mv | the same peak during the 500 MHz run |
| glitch_run_late_mv | the same peak over the run's last 16 cycles, reported only |
| run_wrong_bits | wrong samples in the 500 MHz run, which must be 0 |
| cs_ff | Cs from the ideal-supply edge |
| rise_ideal_ps | rise_ps of the ideal-supply edge |
| cs_nodes_ff | estimate of Cs from node capacitances, which must agree with cs_ff within a factor of 1.5 |
| cd_ff, cd_rail_ff | total Cd between the inner rails, and the part of it that the cell's extracted netlist holds |
| f0_mhz, q | resonance and quality factor of the supply loop, with f0_mhz within 700 to 800 MHz |
| bound_mv | Vdd Cs / (2 (Cd + Cs)), eq. (8) |
| glitch_edge_margin_mv | bound_mv less the largest glitch_edge_mv |
| glitch_run_margin_mv | bound_mv less glitch_run_mv |
| slope_ratio | rise_ps at the least series resistance over two periods at fmax_ideal_mhz |
| trend_ok | 1 where the rise times grow strictly with the series resistance and glitch_edge_mv falls strictly as they do, else 0; a tie gives 0 |
| bench_cpu_s | CPU seconds of the bench's ngspice runs, the shared fmax search counted by the bench that ran it |

The slope is judged against the register's own fmax, found with an ideal clock. A buffer that slows the edge would also lower an fmax measured through it, and the ratio could then never fail.

## Rules

Besides the specification's rows, the bench has rules of its own. Where one breaks, the bench command prints every figure and then exits non-zero with the buffer, corner and cause, and signoff fails the bench.

| rule | why |
|---|---|
| f0_mhz within 700 to 800 MHz | the 500 MHz edges must not land in phase with the ring (above) |
| Cd of at least 4 Cs | eq. (8) must stay near Vdd/10 or below |
| cs_ff and cs_nodes_ff within a factor of 1.5 | a charge measured in the wrong window or with the wrong sign shows here |
| no wrong bit in the 500 MHz run | second review C1 |
| an fmax search that fails somewhere and passes somewhere, never above a fail, with its top failing | the search must bracket fmax |
| every figure given once, as a finite number, by ngspice | a failed measurement is never a zero |

## Rows and runs

The bench runs under signoff as the [[bench]] entries tspc_clkbuf_16 and tspc_clkinv_16, and tspc_clkbuf_8 and tspc_clkbuf_24 come with their cells. Each is a command that includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs at every corner. The specification's rows require glitch_edge_margin_mv and glitch_run_margin_mv of at least 0, slope_ratio of at most 1 and trend_ok of at least 1. A buffer whose glitch exceeds the bound stays in the bench as a listed miss with its figures. The 1 um figures of Table II in Larsson and Svensson are context only and are not compared.

The fault ``tspc_slow_clock_edge`` of the sign-off plants a slow edge. At tt it measures clkbuf_16's first edge through 585 ohm instead of 0 ohm. That value is sized from the fmax_ideal_mhz of 6463.7 MHz that the bench finds at tt, whose two periods are 309.4 ps. The rise becomes 325.5 ps and the slope ratio 1.05, so the row clkbuf_16_slope must fail. Only tt is slowed, but signoff's faults check runs the row's bench at all three corners.

These targets run the bench outside CI through `signoff sim`, each into reports/tspc.md with the run that made it.

| target | runs |
|---|---|
| `make tspc-kit` | our clkbuf_16 and clkinv_16 and the kit's, extracted with rc as the drive bench extracts them, at the three corners |
| `make tspc96` | the four cells on a 96-bit register at tt (below) |
| `make tspc-fmax` | fmax_mhz, the highest shifting frequency of the 32-bit register for the bench's data pattern through each of the four cells and the supply, with the coarse list and bisection of fmax_ideal_mhz, 48 cycles a step; and fmax_ideal_mhz of the 32-bit register against the short register's, which must agree within the last bisection step or the short register is lengthened |
| `make tspc-crosscheck` | the comparisons below, into reports/tspc_crosscheck.md |

## 96 bits

At 96 bits Cs is about 0.7 pF, so no Cd meets both the 700 to 800 MHz window and Cd of at least 4 Cs (design review R18). The 96-bit run of `make tspc96` therefore takes Cd = 4 Cs (bench option `--cd-per-cs 4`), reports f0 and q without holding them to the window (`--free-supply`), holds the glitch figures to the bound, and searches fmax_ideal_mhz on the 96-bit register itself, whose clock wire is three times as long. Its slope ratio is reported, and where it is above 1 the miss is written beside it in reports/tspc.md.

The run at commit 787c0a4 found fmax_ideal_mhz of 4213.5 MHz on the 96-bit register, whose two periods are 474.7 ps. Cs is 637 to 657 fF, f0 650 to 657 MHz with q near 6.7, and the bound 180 mV. Every cell meets both glitch margins, by 31 to 51 mV on the edge and 45 to 78 mV in the run, and every cell misses the slope, our clkbuf_16 at 1.29 and clkinv_16 at 1.15 against the kit's 1.79 and 1.33. The clock wire of 96 bits is 442 um of met1, and the rise at its far end is 545 to 850 ps. For the kit's clkbuf_16 the review's probe gave 675 ps, 136 mV and 3922 MHz. The bench gives 850 ps on the supply model and 680.5 ps on the ideal supply, 129 mV and 4213.5 MHz, so the probe's rise was most likely taken on an ideal supply. The search on 96 bits at a 1 ps largest step costs about 80 CPU-minutes, which is why `make tspc96` shares one search between the two cells of each configuration.

## Cross-checks

`make tspc-crosscheck` compares each kind of figure that signoff does not simulate again, at one point, widedrive__clkbuf_16 at tt with 32 bits. Its run at commit b39da38 gave these results (reports/tspc_crosscheck.md).

| figure | bench | second figure | tolerance | source of the second figure |
|---|---|---|---|---|
| rise_ps at 0 ohm | 195.631 ps | 195.631 ps | 1% | the same edge written with wrdata and measured by crosscheck.py |
| glitch_edge_mv at 0 ohm | 80.5126 mV | 80.5126 mV | 1% | the same |
| far clock on the measured edge | rises | 0 to 1.741 V | rises | the same waves; clkinv_16 rises from 0 to 1.786 V as well |
| f0_mhz | 724.8 MHz | 750.3 MHz | 10% | 1/(2 pi sqrt(2 L Cd)) |
| bound_mv | 89.3151 mV | 89.3151 mV | 0.1% | eq. (8) from cs_ff and cd_ff |
| cs_ff | 247.9 fF | 286.0 fF | factor 1.5 | cs_nodes_ff, 70% of it the clock net |
| glitch_run_mv | 98.86 mV | 99.86 mV | 1% | the same run at a 2 ps largest step |
| run_wrong_bits | 0 | 0 | equal | the same |

The measured f0 lies 3.4% under the formula because the devices of the register and the buffer add about 161 fF between the inner rails. Eq. (8) written out for the same point gives 1.8 x 247.9 / (2 x (2250 + 247.9)) = 89.3 mV. The 20 ps step reads the run's peak 1.0 mV low, which uses all but 0.03% of the 1% allowed, and its miss of the bound is therefore about 1 mV larger than the bench reports. `make tspc-fmax` compares the fmax_ideal_mhz of the short register with that of the 32-bit register. A first short register of four flip-flops gave 6741.1, 4394.2 and 8923.5 MHz at tt, ss and ff, 3% to 4% above the 32-bit register and more than one bisection step (run at commit dc4eb2d), so the short register was lengthened to eight flip-flops. In the run at commit 35384fc eight flip-flops and 32 give the same figure at every corner, 6463.7, 4273.8 and 8639.9 MHz (reports/tspc.md).

## Results

In the CI run at commit d258f61 both clock cells meet the single-edge glitch, slope and trend rows at every corner and miss glitch_run_margin_mv, clkbuf_16 at tt and ff and clkinv_16 at all three corners. The misses stay on signoff/pending with their figures.

| figure at tt | widedrive__clkbuf_16 | widedrive__clkinv_16 |
|---|---:|---:|
| cs_ff | 247.9 | 259.2 |
| f0_mhz, q | 724.8, 16.3 | 727.3, 16.4 |
| bound_mv | 89.3 | 93.0 |
| rise_ps at 0, 630, 1600 ohm | 195.6, 337.7, 639.1 | 160.2, 317.2, 621.1 |
| glitch_edge_mv | 80.5 | 84.7 |
| glitch_run_mv | 98.9 | 99.1 |
| glitch_run_late_mv | 48.5 | 46.5 |
| slope_ratio | 0.63 | 0.52 |

The 500 MHz peak comes in the first five cycles. Starting the clock steps the mean supply current from its leakage to about 0.31 mA (clkbuf_16 at tt, averaged over the last 16 cycles of a copy of the CI run's deck), and that step rings the loop. Each edge then lands on that ring as well as on the rings of the edges before it, which the choice of f0 only partly cancels. Over the last 16 cycles, once the step has decayed, the peak is about half the bound. The bench measures the whole run, as the row asks, and the miss stands.

Through the buffer and the supply model the 32-bit register shifts right up to fmax_mhz of 2786 MHz with our clkbuf_16 and 3671 MHz with our clkinv_16 at tt, against 2629 and 4274 MHz with the kit's cells (run at commit 35384fc). That is well under fmax_ideal_mhz, because the buffered edge is far slower than the ideal 25 ps one. These figures hold only for the bench's pattern fed from the first cycle, and other data can fail below them. Through our clkbuf_16 the register drops bits below 2786 MHz when a run of zeros comes before the pattern, or when the pattern starts at its fourth bit. fmax_mhz is therefore no operating limit.

The single-edge glitch follows eq. (8) closely, at 87% to 92% of the bound. A faster edge gives a larger glitch, so our cells, whose edges are faster than the kit's, sit closer to the bound than the kit's cells on the same register (reports/tspc.md).

## Cost

In the CI run at commit d258f61 one bench at one corner took 1.0 to 1.9 CPU-minutes, and the six runs 8.6 CPU-minutes. The bench that runs the shared fmax search of its corner carries its cost, 40 to 46 CPU-seconds on the short register of eight flip-flops, and the 500 MHz run at a 20 ps step is the largest part of the rest. The fault tspc_slow_clock_edge adds three runs of 1.8 to 2.1 CPU-minutes, since its copy searches fmax again. reports/ci_time.md lists each run and projects the sum on 2 cores for four clock benches and eleven cells, 28.6 minutes.
