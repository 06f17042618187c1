# TSPC load bench

Every clock cell is proven on the load it is meant for. The cell's extracted netlist drives the clock of a shift register of TSPC flip-flops, and both sit on a supply with bond-wire inductance and on-chip decoupling, as in Larsson and Svensson, "Noise in Digital Dynamic CMOS Circuits" (Sections V, VII and VIII). The bench measures the ground glitch against the charge-redistribution bound of that paper's eq. (8), checks the clock slope against the register's own speed, and checks that the register keeps shifting correctly while the buffer clocks it at 500 MHz. The failure criteria draw on Chowdhury and Ismail, "Possible Noise Failure Modes in Static and Dynamic Circuits" (Sections 2 to 4).

## Circuit

The bench has three parts.

1. A positive-edge TSPC D flip-flop as in Fig. 1(c) of Larsson and Svensson, nine transistors, in benches/tspc/tspc_dff.sp. It uses nfet_01v8 and pfet_01v8_hvt, as a logic block beside our cells would.
2. Shift registers of these flip-flops, written by benches/tspc/shift_register.py. The register under the buffer has N = 32 flip-flops in CI and N = 96 under `make tspc96`. A short register of four flip-flops, with a fifth as the load on the last output, is used only to find fmax_ideal_mhz.
3. A supply model. The inner VPWR and VGND each reach the ideal supply through L and R, and Cd sits between the inner rails. Every source in the bench (the buffer's input and the register's data) is referenced to the inner rails, as an upstream driver on the same supply would be.

| parameter | value | reason |
|---|---|---|
| L | 10 nH on each of VPWR and VGND | the bond wire of Section VII |
| R | 0.5 ohm on each | a short bond wire and package trace |
| Cs | charge drawn from the inner supply on one rising clock edge with an ideal supply, over Vdd | the effective switched capacitance of Section VIII, crowbar charge included because it also drains Cd |
| Cd | 2.25 pF in total, including the VPWR to VGND capacitance already in the buffer's extracted netlist | puts the loop resonance at 750 MHz (below) |
| series resistance | three values between the buffer and the register's clock net, fixed in the bench | each ideal-supply rise time at least 1.5 times the one before |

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

The model also draws charge on rising edges only. At 750 MHz a falling edge lands 0.75 ring periods after the rising one and is not cancelled, so any charge that the register or buffer draws on the falling edge can lift glitch_run_mv above glitch_edge_mv. The bench measures this too.

The bound is computed from the Cd actually in the bench, Vdd Cs / (2 (Cd + Cs)). With Cd above 4 Cs it is tighter than Vdd/10, and the glitch shrinks with it. L, R, the 500 MHz run and the limits stay as the specification sets them.

## Measured edge

Eq. (8) describes one edge on a settled supply, and that is what the edge figures measure. The register is set to a stated pattern by .ic on its storage nodes, the DC operating point settles the supply, and the first rising clock edge is the measured one. The run is repeated at each of the three series resistances. rise_ps and glitch_edge_mv come from that same edge, so the trend between them is not disturbed by earlier ringing.

## Shifting at 500 MHz

The register shifts at 500 MHz for 48 cycles, at the least series resistance, with its data input repeating the 16-bit pattern of the fmax search. glitch_run_mv is the peak of the inner VGND over the ideal ground during the run.

In the same run the output of every flip-flop is sampled 50 ps before each rising clock edge and compared with the bit it must hold on that cycle. Each flip-flop holds bits of the .ic pattern until the data input reaches it and bits of the data pattern after that, so every sample has an expected value. A sample counts as a one above the midpoint of the inner rails at that instant. Any wrong bit, on any cycle at any corner, makes the bench command exit non-zero, naming the corner, cycle and flip-flop, and signoff then fails the bench. The count is also printed as run_wrong_bits. This is needed because a register that has lost its pattern and holds constant data draws less charge, so glitch_run_mv alone can improve exactly when the buffer fails. Sampling every flip-flop, rather than only the last, also catches an upset near the input end late in the run, which would not reach the output within 48 cycles.

## Figures

Each bench run reports, per buffer and per corner:

| figure | meaning |
|---|---|
| fmax_ideal_mhz | highest frequency at which the short register alone, with an ideal 25 ps clock and an ideal supply, shifts the 16-bit pattern after 8 cycles of flush. The search tries eight coarse frequencies from 100 MHz to 20 GHz, then five bisection steps. The run fails if the top frequency passes or a pass lies above a fail. |
| rise_ps | 20% to 80% time over 0.6 of the clock at the farthest flip-flop on the measured edge (the paper's t_rclk), at each series resistance |
| glitch_edge_mv | peak of the inner VGND over the ideal ground on the measured edge, at each series resistance |
| glitch_run_mv | the same peak during the 500 MHz run |
| run_wrong_bits | wrong samples in the 500 MHz run, which must be 0 |
| cs_ff | Cs from the ideal-supply edge |
| cs_nodes_ff | estimate of Cs from node capacitances, which must agree with cs_ff within a factor of 1.5 |
| cd_ff | total Cd between the inner rails |
| f0_mhz, q | resonance and quality factor of the supply loop, with f0_mhz within 700 to 800 MHz |
| bound_mv | Vdd Cs / (2 (Cd + Cs)), eq. (8) |
| glitch_edge_margin_mv | bound_mv less the largest glitch_edge_mv |
| glitch_run_margin_mv | bound_mv less glitch_run_mv |
| slope_ratio | rise_ps at the least series resistance over two periods at fmax_ideal_mhz |
| trend_ok | 1 where the rise times follow the order of the series resistances and glitch_edge_mv rises as rise_ps falls, else 0 |

The slope is judged against the register's own fmax, found with an ideal clock. A buffer that slows the edge would also lower an fmax measured through it, and the ratio could then never fail.

The fmax of the short register stands for that of the 32-bit one. `make tspc-fmax` runs the same search once on the 32-bit register with the ideal clock and supply, and the two results must agree within the last bisection step, or the short register is lengthened. The same target also searches fmax_mhz, the highest shifting frequency through each buffer and the supply model. That figure is reported only, in reports/tspc_fmax.md with the run that made it, and it is not part of CI.

## Rows and runs

The bench runs only under signoff, as four [[bench]] entries (tspc_clkbuf_8, tspc_clkbuf_16, tspc_clkbuf_24 and tspc_clkinv_16). Each is a command that includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs at every corner. The specification's rows require glitch_edge_margin_mv and glitch_run_margin_mv of at least 0, slope_ratio of at most 1 and trend_ok of at least 1. A buffer whose glitch exceeds the bound stays in the bench as a listed miss with its figures. `make tspc96` runs the same bench with 96 flip-flops through `signoff sim`. The 1 um figures of Table II in Larsson and Svensson are context only and are not compared.

## Cost

The cost is counted in simulated clock cycles, for one buffer at one corner.

| run | circuit | cycles |
|---|---|---|
| Cs, one edge on an ideal supply | 32-bit register and buffer | 2 |
| measured edge at three series resistances | 32-bit register, buffer and supply | 6 |
| shifting at 500 MHz | 32-bit register, buffer and supply | 48 |
| fmax_ideal_mhz, 13 steps of 24 cycles | short register, ideal clock and supply | 312 |

Four buffers at three corners make 672 cycles of the 32-bit register and 3744 of the short one. At the probe figure of 0.5 to 0.9 s of CPU per cycle of the 32-bit register with its buffer, the first part costs 5.6 to 10.1 CPU-minutes. The short register has 45 transistors against 288 and a buffer. Taking a sixth of the cost per cycle, by transistor count alone, it costs 5.2 to 9.4 CPU-minutes. The benches then take about 11 to 19 CPU-minutes against the 20 budgeted. The first CI run records the real figures in reports/ci_time.md.

That leaves little room at the slow end. fmax_ideal_mhz does not depend on the buffer, but each bench searches it again because slope_ratio is that bench's figure. If the first CI run lands near the top of the range, one search per corner shared by the four benches cuts the short-register part to a quarter.

`make tspc-fmax` runs outside CI. Its buffered searches are 13 steps of 48 cycles on the 32-bit register, 624 cycles each, which is 62 to 112 CPU-minutes for four buffers at three corners.
