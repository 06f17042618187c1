<!-- Written by tools/ci_time_report.py from the stage table of one `make check` run; do not edit. -->
# Time of the CI stages

The figures below come from one `bash .ci/run` in a fresh clone of main at commit d258f61 with an empty HOME, on 2026-12-20, where `make deps` found every package installed and is not timed, on a machine with 8 cores. CPU time counts every process that a stage started, so a stage that runs work in parallel shows more CPU than wall time.

| stage | wall minutes | CPU minutes | exit | runs on | minutes on 2 cores |
|---|---:|---:|---:|---|---:|
| generator | 0.28 | 1.08 | 0 | parallel | 0.54 |
| unit | 0.02 | 0.07 | 0 | parallel | 0.03 |
| check-py | 0.73 | 0.84 | 0 | single-core | 0.73 |
| extract | 0.03 | 0.08 | 0 | parallel | 0.04 |
| characterise | 0.44 | 2.36 | 0 | parallel | 1.18 |
| check-strap | 0.00 | 0.00 | 0 | single-core | 0.00 |
| check-mag | 0.03 | 0.03 | 0 | single-core | 0.03 |
| check-balance | 0.00 | 0.00 | 0 | single-core | 0.00 |
| check-lib | 0.71 | 1.39 | 0 | parallel | 0.70 |
| check-sizing | 0.00 | 0.00 | 0 | single-core | 0.00 |
| signoff | 7.65 | 19.91 | 0 | parallel | 9.95 |
| all | 9.89 | 25.77 | | | 13.21 |

CI must end within 60 minutes on a 2-core machine as well as on an 8-core one. On 2 cores a parallel stage is counted at its CPU minutes over 2 and a single-core stage at its wall minutes alone, so no stage is counted twice. The stages sum to 13.21 minutes on 2 cores, within the 60 minutes. This run took 9.89 wall minutes on 8 cores, within the 60 minutes.

## Clock benches

Each TSPC bench run prints the CPU seconds of its ngspice runs, the shared fmax search counted by the bench that ran it. These runs belong to the signoff stage and are already counted there.

| run | bench | corner | CPU minutes |
|---|---|---|---:|
| fault tspc_slow_clock_edge | tspc_clkbuf_16 | ff_n40C_1v95 | 1.75 |
| fault tspc_slow_clock_edge | tspc_clkbuf_16 | ss_100C_1v60 | 2.14 |
| fault tspc_slow_clock_edge | tspc_clkbuf_16 | tt_025C_1v80 | 1.80 |
| signoff run | tspc_clkbuf_16 | ff_n40C_1v95 | 1.83 |
| signoff run | tspc_clkbuf_16 | ss_100C_1v60 | 1.87 |
| signoff run | tspc_clkbuf_16 | tt_025C_1v80 | 1.85 |
| signoff run | tspc_clkinv_16 | ff_n40C_1v95 | 1.05 |
| signoff run | tspc_clkinv_16 | ss_100C_1v60 | 1.00 |
| signoff run | tspc_clkinv_16 | tt_025C_1v80 | 1.01 |
| all | | | 14.29 |

## Projection

The library will have 11 cells and 4 clock benches, against the 4 cells and 2 benches of this run. Each stage that works cell by cell (characterise, check-lib, extract, signoff) is scaled by 11/4, the signoff stage without its benches, and the benches' CPU by 4/2. The routed block is not built yet and is not in the projection.

| part | added minutes on 2 cores |
|---|---:|
| extract, 11 cells | 0.07 |
| characterise, 11 cells | 2.06 |
| check-lib, 11 cells | 1.22 |
| signoff, 11 cells | 4.91 |
| clock benches, 4 of them | 7.15 |
| measured sum | 13.21 |
| projected sum | 28.62 |

The projected sum is 28.62 minutes on 2 cores, within the 60 minutes.

## Characterisation

The characteriser times each cell at each corner. These runs belong to the stage that calls the characteriser and are already counted there, so they are not added to the sums above.

| cell | corner | CPU minutes | wall minutes |
|---|---|---:|---:|
| widedrive__inv_8 | tt_025C_1v80 | 0.12 | 0.12 |
| widedrive__buf_8 | tt_025C_1v80 | 0.25 | 0.25 |
| widedrive__clkbuf_16 | tt_025C_1v80 | 0.25 | 0.25 |
| widedrive__clkinv_16 | tt_025C_1v80 | 0.16 | 0.16 |
| widedrive__inv_8 | ss_100C_1v60 | 0.11 | 0.11 |
| widedrive__buf_8 | ss_100C_1v60 | 0.22 | 0.22 |
| widedrive__clkbuf_16 | ss_100C_1v60 | 0.26 | 0.26 |
| widedrive__clkinv_16 | ss_100C_1v60 | 0.18 | 0.18 |
| widedrive__inv_8 | ff_n40C_1v95 | 0.12 | 0.12 |
| widedrive__buf_8 | ff_n40C_1v95 | 0.25 | 0.25 |
| widedrive__clkbuf_16 | ff_n40C_1v95 | 0.26 | 0.27 |
| widedrive__clkinv_16 | ff_n40C_1v95 | 0.17 | 0.17 |
| all | | 2.35 | 2.36 |
