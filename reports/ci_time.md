<!-- Written by tools/ci_time_report.py from the stage table of one `make check` run; do not edit. -->
# Time of the CI stages

The figures below come from one `bash .ci/run` in a fresh clone of main at commit aeabc85 with an empty HOME, on 2026-12-21, where `make deps` found every package installed and is not timed, on a machine with 8 cores. CPU time counts every process that a stage started, so a stage that runs work in parallel shows more CPU than wall time.

| stage | wall minutes | CPU minutes | exit | runs on | minutes on 2 cores |
|---|---:|---:|---:|---|---:|
| generator | 0.74 | 2.84 | 0 | parallel | 1.42 |
| unit | 0.08 | 0.26 | 0 | parallel | 0.13 |
| check-py | 0.47 | 3.00 | 0 | parallel | 1.50 |
| extract | 0.06 | 0.24 | 0 | parallel | 0.12 |
| characterise | 2.28 | 12.93 | 0 | parallel | 6.46 |
| check-strap | 0.01 | 0.01 | 0 | single-core | 0.01 |
| check-mag | 0.11 | 0.11 | 0 | single-core | 0.11 |
| check-balance | 0.00 | 0.00 | 0 | single-core | 0.00 |
| check-lib | 1.95 | 4.44 | 0 | parallel | 2.22 |
| check-sizing | 0.00 | 0.00 | 0 | single-core | 0.00 |
| check-drive | 0.01 | 0.01 | 0 | single-core | 0.01 |
| block | 5.90 | 14.40 | 0 | flow steps | 7.51 |
| block-wide | 1.20 | 1.71 | 0 | flow steps | 1.01 |
| signoff | 19.21 | 56.36 | 0 | parallel | 28.18 |
| all | 32.03 | 96.30 | | | 48.68 |

CI must end within 60 minutes on a 2-core machine as well as on an 8-core one. On 2 cores a parallel stage is counted at its CPU minutes over 2 and a single-core stage at its wall minutes alone, so no stage is counted twice. A stage that runs the ORFS flow (block, block-wide) is counted at the sum of its steps' minutes on 2 cores, as in its own table below, plus the stage's CPU outside the steps over 2. The stages sum to 48.68 minutes on 2 cores, within the 60 minutes. This run took 32.03 wall minutes on 8 cores, within the 60 minutes.

## Flow steps

ORFS times each step of the flow and writes the wall and CPU time at the end of the step's log. A step whose CPU time is more than 1.2 times its wall time runs on several cores and is counted at its CPU minutes over 2, any other step at its wall minutes. The stage's CPU outside the steps, such as the checks that follow the flow, is counted over 2.

### block

Logs of build/block/flow/logs/sky130hd/regbank/base.

| step | wall minutes | CPU minutes | runs on | minutes on 2 cores |
|---|---:|---:|---|---:|
| 1_1_yosys_canonicalize | 0.01 | 0.01 | single-core | 0.01 |
| 1_2_yosys | 0.10 | 0.10 | single-core | 0.10 |
| 1_synth | 0.03 | 0.03 | single-core | 0.03 |
| 2_1_floorplan | 0.03 | 0.03 | single-core | 0.03 |
| 2_2_floorplan_macro | 0.03 | 0.03 | single-core | 0.03 |
| 2_3_floorplan_tapcell | 0.02 | 0.02 | single-core | 0.02 |
| 2_4_floorplan_pdn | 0.03 | 0.03 | single-core | 0.03 |
| 3_1_place_gp_skip_io | 0.03 | 0.09 | parallel | 0.04 |
| 3_2_place_iop | 0.02 | 0.02 | single-core | 0.02 |
| 3_3_place_gp | 0.09 | 0.31 | parallel | 0.16 |
| 3_4_place_resized | 0.04 | 0.05 | parallel | 0.03 |
| 3_5_place_dp | 0.05 | 0.06 | single-core | 0.05 |
| 4_1_cts | 0.06 | 0.07 | single-core | 0.06 |
| 5_1_grt | 0.57 | 3.59 | parallel | 1.80 |
| 5_2_route | 3.18 | 8.26 | parallel | 4.13 |
| 5_3_fillcell | 0.03 | 0.03 | single-core | 0.03 |
| 6_1_fill | 0.03 | 0.03 | single-core | 0.03 |
| 6_1_merge | 0.10 | 0.10 | single-core | 0.10 |
| 6_report | 0.12 | 0.13 | single-core | 0.12 |
| outside the steps | | 1.41 | | 0.70 |
| all | 4.57 | 14.40 | | 7.51 |

### block-wide

Logs of build/block_wide/flow/logs/sky130hd/regbank/base.

| step | wall minutes | CPU minutes | runs on | minutes on 2 cores |
|---|---:|---:|---|---:|
| 1_1_yosys_canonicalize | 0.02 | 0.02 | single-core | 0.02 |
| 1_2_yosys | 0.10 | 0.10 | single-core | 0.10 |
| 1_synth | 0.03 | 0.03 | single-core | 0.03 |
| 2_1_floorplan | 0.03 | 0.04 | single-core | 0.03 |
| 2_2_floorplan_macro | 0.02 | 0.02 | single-core | 0.02 |
| 2_3_floorplan_tapcell | 0.02 | 0.02 | single-core | 0.02 |
| 2_4_floorplan_pdn | 0.03 | 0.03 | single-core | 0.03 |
| 3_1_place_gp_skip_io | 0.04 | 0.15 | parallel | 0.08 |
| 3_2_place_iop | 0.03 | 0.03 | single-core | 0.03 |
| 3_3_place_gp | 0.11 | 0.45 | parallel | 0.22 |
| 3_4_place_resized | 0.05 | 0.06 | parallel | 0.03 |
| 3_5_place_dp | 0.05 | 0.06 | single-core | 0.05 |
| outside the steps | | 0.73 | | 0.36 |
| all | 0.52 | 1.71 | | 1.01 |

## Clock benches

Each TSPC bench run prints the CPU seconds of its ngspice runs, the shared fmax search counted by the bench that ran it. These runs belong to the signoff stage and are already counted there.

| run | bench | corner | CPU minutes |
|---|---|---|---:|
| fault tspc_slow_clock_edge | tspc_clkbuf_16 | ff_n40C_1v95 | 4.14 |
| fault tspc_slow_clock_edge | tspc_clkbuf_16 | ss_100C_1v60 | 4.37 |
| fault tspc_slow_clock_edge | tspc_clkbuf_16 | tt_025C_1v80 | 5.02 |
| signoff run | tspc_clkbuf_16 | ff_n40C_1v95 | 3.62 |
| signoff run | tspc_clkbuf_16 | ss_100C_1v60 | 5.36 |
| signoff run | tspc_clkbuf_16 | tt_025C_1v80 | 3.59 |
| signoff run | tspc_clkinv_16 | ff_n40C_1v95 | 5.04 |
| signoff run | tspc_clkinv_16 | ss_100C_1v60 | 3.24 |
| signoff run | tspc_clkinv_16 | tt_025C_1v80 | 4.94 |
| all | | | 39.32 |

## Projection

The library will have 11 cells and 4 clock benches, against the 7 cells and 2 benches of this run. Each stage that works cell by cell (characterise, check-lib, extract, signoff) is scaled by 11/7, the signoff stage without its benches, and the CPU of the benches in signoff's own run by 4/2. A fault's bench runs are counted as measured, because the faults are a fixed list and a bench row's fault runs its one bench whatever the count of benches. The block stages (block, block-wide) are counted as measured and not scaled with the cells, because the size of the register bank is fixed by its 256 flip-flops.

| part | added minutes on 2 cores |
|---|---:|
| extract, 11 cells | 0.07 |
| characterise, 11 cells | 3.69 |
| check-lib, 11 cells | 1.27 |
| signoff, 11 cells | 4.87 |
| clock benches, 4 of them | 12.90 |
| measured sum | 48.68 |
| projected sum | 71.47 |

The projected sum is 71.47 minutes on 2 cores, over the 60 minutes.

## Characterisation

The characteriser times each cell at each corner. These runs belong to the stage that calls the characteriser and are already counted there, so they are not added to the sums above.

| cell | corner | CPU minutes | wall minutes |
|---|---|---:|---:|
| widedrive__inv_8 | tt_025C_1v80 | 0.32 | 0.32 |
| widedrive__buf_8 | tt_025C_1v80 | 0.74 | 0.74 |
| widedrive__clkbuf_16 | tt_025C_1v80 | 0.67 | 0.67 |
| widedrive__clkinv_16 | tt_025C_1v80 | 0.46 | 0.46 |
| widedrive__inv_4 | tt_025C_1v80 | 0.15 | 0.15 |
| widedrive__inv_16 | tt_025C_1v80 | 0.76 | 0.76 |
| widedrive__inv_24 | tt_025C_1v80 | 1.31 | 1.32 |
| widedrive__inv_8 | ss_100C_1v60 | 0.24 | 0.24 |
| widedrive__buf_8 | ss_100C_1v60 | 0.55 | 0.55 |
| widedrive__clkbuf_16 | ss_100C_1v60 | 0.82 | 0.83 |
| widedrive__clkinv_16 | ss_100C_1v60 | 0.51 | 0.51 |
| widedrive__inv_4 | ss_100C_1v60 | 0.14 | 0.14 |
| widedrive__inv_16 | ss_100C_1v60 | 0.69 | 0.69 |
| widedrive__inv_24 | ss_100C_1v60 | 1.46 | 1.47 |
| widedrive__inv_8 | ff_n40C_1v95 | 0.29 | 0.29 |
| widedrive__buf_8 | ff_n40C_1v95 | 0.62 | 0.63 |
| widedrive__clkbuf_16 | ff_n40C_1v95 | 0.80 | 0.81 |
| widedrive__clkinv_16 | ff_n40C_1v95 | 0.47 | 0.48 |
| widedrive__inv_4 | ff_n40C_1v95 | 0.14 | 0.14 |
| widedrive__inv_16 | ff_n40C_1v95 | 0.64 | 0.65 |
| widedrive__inv_24 | ff_n40C_1v95 | 1.11 | 1.12 |
| all | | 12.90 | 12.97 |
