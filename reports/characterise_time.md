# Characterisation time

The target is less than one CPU minute for one cell at one corner. Every cell and corner meets it. The slowest is widedrive__clkbuf_16 at ff with 44.0 s.

The figures come from one run of `build/cmake/widedrive characterise --jobs 4` at commit e8b69d6, on an 8-core machine with nothing else running, on 2026-12-20. That run wrote views/lib as it stood at that commit. Since commit 6b799fa the max_capacitance trials run at the sharpest input transition of index_1 instead of the largest (design review R22), and this report has not been run again since. Each figure is the CPU time of the ngspice process, as the characteriser records it in build/characterise/times.tsv, and it includes about 5 s of model loading. The run took 5.9 CPU minutes in all. This is a benchmark and not a timed test, so CI does not judge these figures. reports/ci_time.md gives the times of the CI run itself.

| cell | corner | CPU s | wall s | CPU s at `--finer 4` |
|---|---|---:|---:|---:|
| widedrive__inv_8 | tt_025C_1v80 | 15.7 | 15.8 | 51.1 |
| widedrive__buf_8 | tt_025C_1v80 | 38.7 | 38.8 | 136.5 |
| widedrive__clkbuf_16 | tt_025C_1v80 | 41.8 | 41.9 | 137.4 |
| widedrive__clkinv_16 | tt_025C_1v80 | 19.7 | 19.7 | 71.4 |
| widedrive__inv_8 | ss_100C_1v60 | 16.2 | 16.2 | 53.1 |
| widedrive__buf_8 | ss_100C_1v60 | 34.2 | 34.3 | 115.1 |
| widedrive__clkbuf_16 | ss_100C_1v60 | 39.7 | 39.8 | 154.8 |
| widedrive__clkinv_16 | ss_100C_1v60 | 26.9 | 26.9 | 87.6 |
| widedrive__inv_8 | ff_n40C_1v95 | 16.7 | 16.8 | 56.6 |
| widedrive__buf_8 | ff_n40C_1v95 | 35.5 | 35.6 | 135.4 |
| widedrive__clkbuf_16 | ff_n40C_1v95 | 44.0 | 44.2 | 139.8 |
| widedrive__clkinv_16 | ff_n40C_1v95 | 22.4 | 22.7 | 69.1 |

Two choices set these times. KLU (`.option klu`) solves the extracted netlists about twice as fast as ngspice's default solver, with the same results to the printed digit in a trial on widedrive__clkbuf_16 at tt. The grid points are grouped into transients by speed, as doc/characterisation.md describes.

## Accuracy of the time step

The time step is a tenth of the fastest output transition in a transient. To see what it costs in accuracy, the same code ran again with `--finer 4`, every time step divided by four, with 4 jobs, right after the run above. The last column of the table gives its CPU time. The committed tables differ from that run by no more than the figures below, over all four cells, three corners and 49 points.

| figure | largest difference | where |
|---|---|---|
| delays and transitions | 1.6% (32 ps of 2.0 ns) | cell_fall of widedrive__clkbuf_16 at ss, input transition 0.63 ns, the heaviest load |
| delays and transitions, all but the heaviest load | 1.2% | |
| rise_power | 8.1% (0.0037 pJ) | widedrive__buf_8 at ss, the heaviest load (5 pF) |
| rise_power, all but the heaviest load | 2.6% | |
| fall_power | 20% (0.014 pJ) | widedrive__buf_8 at ss, the heaviest load |
| fall_power, all but the heaviest load | 3.1% | |
| max_capacitance | 0.17% | at the largest input transition, the rule before R22 |
| input capacitance | 0.01% | |

At the heaviest loads the energy of an edge is a small difference of large charges over a long window, so its error in pJ stays small while its share of the cell's own energy grows. signoff's arcs check holds every sampled delay and slew within 5% or 2 ps of its own simulation. In `signoff run signoff/widedrive.toml --only liberty,arcs,logic,rebuilt` on these tables, the largest gap that it printed was 0.5 ps, 0.50%, on the rising delay of widedrive__clkinv_16 at ff.
