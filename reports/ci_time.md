<!-- Written by tools/ci_time_report.py from the stage table of one `make check` run; do not edit. -->
# Time of the CI stages

The figures below come from one `bash .ci/run` in a fresh clone of main at commit cfd2433 with an empty HOME, on 2026-12-20, where `make deps` found every package installed and is not timed, on a machine with 8 cores. CPU time counts every process that a stage started, so a stage that runs work in parallel shows more CPU than wall time.

| stage | wall minutes | CPU minutes | exit | runs on | minutes on 2 cores |
|---|---:|---:|---:|---|---:|
| generator | 0.61 | 2.50 | 0 | parallel | 1.25 |
| unit | 0.04 | 0.12 | 0 | parallel | 0.06 |
| check-py | 0.58 | 0.64 | 0 | single-core | 0.58 |
| extract | 0.06 | 0.16 | 0 | parallel | 0.08 |
| characterise | 1.03 | 5.70 | 0 | parallel | 2.85 |
| check-strap | 0.01 | 0.01 | 0 | single-core | 0.01 |
| check-mag | 0.07 | 0.07 | 0 | single-core | 0.07 |
| check-balance | 0.00 | 0.00 | 0 | single-core | 0.00 |
| check-lib | 1.42 | 3.19 | 0 | parallel | 1.60 |
| signoff | 3.11 | 12.03 | 0 | parallel | 6.01 |
| all | 6.92 | 24.42 | | | 12.50 |

CI must end within 60 minutes on a 2-core machine as well as on an 8-core one. On 2 cores a parallel stage is counted at its CPU minutes over 2 and a single-core stage at its wall minutes alone, so no stage is counted twice. The stages sum to 12.50 minutes on 2 cores, within the 60 minutes. This run took 6.92 wall minutes on 8 cores, within the 60 minutes.

## Characterisation

The characteriser times each cell at each corner. These runs belong to the stage that calls the characteriser and are already counted there, so they are not added to the sums above.

| cell | corner | CPU minutes | wall minutes |
|---|---|---:|---:|
| widedrive__inv_8 | tt_025C_1v80 | 0.27 | 0.27 |
| widedrive__buf_8 | tt_025C_1v80 | 0.62 | 0.62 |
| widedrive__clkbuf_16 | tt_025C_1v80 | 0.63 | 0.63 |
| widedrive__clkinv_16 | tt_025C_1v80 | 0.34 | 0.34 |
| widedrive__inv_8 | ss_100C_1v60 | 0.28 | 0.28 |
| widedrive__buf_8 | ss_100C_1v60 | 0.54 | 0.54 |
| widedrive__clkbuf_16 | ss_100C_1v60 | 0.66 | 0.66 |
| widedrive__clkinv_16 | ss_100C_1v60 | 0.38 | 0.38 |
| widedrive__inv_8 | ff_n40C_1v95 | 0.30 | 0.30 |
| widedrive__buf_8 | ff_n40C_1v95 | 0.60 | 0.60 |
| widedrive__clkbuf_16 | ff_n40C_1v95 | 0.67 | 0.67 |
| widedrive__clkinv_16 | ff_n40C_1v95 | 0.39 | 0.39 |
| all | | 5.68 | 5.69 |
