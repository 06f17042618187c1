<!-- Written by tools/ci_time_report.py from the stage table of one `make check` run; do not edit. -->
# Time of the CI stages

The figures below come from one `bash .ci/run` in a fresh clone of main at commit ed4e07e with an empty HOME, on 2026-12-20, where `make deps` found every package installed and is not timed, on a machine with 8 cores. CPU time counts every process that a stage started, so a stage that runs work in parallel shows more CPU than wall time.

| stage | wall minutes | CPU minutes | exit | runs on | minutes on 2 cores |
|---|---:|---:|---:|---|---:|
| generator | 0.29 | 1.15 | 0 | parallel | 0.57 |
| unit | 0.02 | 0.07 | 0 | parallel | 0.03 |
| check-py | 0.53 | 0.65 | 0 | single-core | 0.53 |
| extract | 0.04 | 0.09 | 0 | parallel | 0.05 |
| characterise | 0.49 | 2.59 | 0 | parallel | 1.29 |
| check-strap | 0.00 | 0.00 | 0 | single-core | 0.00 |
| check-mag | 0.03 | 0.03 | 0 | single-core | 0.03 |
| check-balance | 0.00 | 0.00 | 0 | single-core | 0.00 |
| check-lib | 0.66 | 1.44 | 0 | parallel | 0.72 |
| check-sizing | 0.00 | 0.00 | 0 | single-core | 0.00 |
| signoff | 1.38 | 5.41 | 0 | parallel | 2.71 |
| all | 3.44 | 11.43 | | | 5.94 |

CI must end within 60 minutes on a 2-core machine as well as on an 8-core one. On 2 cores a parallel stage is counted at its CPU minutes over 2 and a single-core stage at its wall minutes alone, so no stage is counted twice. The stages sum to 5.94 minutes on 2 cores, within the 60 minutes. This run took 3.44 wall minutes on 8 cores, within the 60 minutes.

## Characterisation

The characteriser times each cell at each corner. These runs belong to the stage that calls the characteriser and are already counted there, so they are not added to the sums above.

| cell | corner | CPU minutes | wall minutes |
|---|---|---:|---:|
| widedrive__inv_8 | tt_025C_1v80 | 0.12 | 0.12 |
| widedrive__buf_8 | tt_025C_1v80 | 0.28 | 0.28 |
| widedrive__clkbuf_16 | tt_025C_1v80 | 0.26 | 0.26 |
| widedrive__clkinv_16 | tt_025C_1v80 | 0.20 | 0.20 |
| widedrive__inv_8 | ss_100C_1v60 | 0.12 | 0.12 |
| widedrive__buf_8 | ss_100C_1v60 | 0.23 | 0.23 |
| widedrive__clkbuf_16 | ss_100C_1v60 | 0.31 | 0.31 |
| widedrive__clkinv_16 | ss_100C_1v60 | 0.20 | 0.20 |
| widedrive__inv_8 | ff_n40C_1v95 | 0.12 | 0.12 |
| widedrive__buf_8 | ff_n40C_1v95 | 0.27 | 0.27 |
| widedrive__clkbuf_16 | ff_n40C_1v95 | 0.28 | 0.28 |
| widedrive__clkinv_16 | ff_n40C_1v95 | 0.18 | 0.18 |
| all | | 2.57 | 2.58 |
