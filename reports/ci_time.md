<!-- Written by tools/ci_time_report.py from the stage table of one `make check` run; do not edit. -->
# Time of the CI stages

The figures below come from one `bash .ci/run` in a fresh clone of main at commit e512d98 with an empty HOME, on 2026-12-21, where `make deps` found every package installed and is not timed, on a machine with 8 cores. CPU time counts every process that a stage started, so a stage that runs work in parallel shows more CPU than wall time.

| stage | wall minutes | CPU minutes | exit | runs on | minutes on 2 cores |
|---|---:|---:|---:|---|---:|
| generator | 0.91 | 3.01 | 0 | parallel | 1.51 |
| unit | 0.07 | 0.19 | 0 | parallel | 0.10 |
| check-py | 2.46 | 2.54 | 0 | single-core | 2.46 |
| extract | 0.10 | 0.17 | 0 | parallel | 0.09 |
| characterise | 1.51 | 7.39 | 0 | parallel | 3.69 |
| check-strap | 0.01 | 0.01 | 0 | single-core | 0.01 |
| check-mag | 0.08 | 0.08 | 0 | single-core | 0.08 |
| check-balance | 0.00 | 0.00 | 0 | single-core | 0.00 |
| check-lib | 1.20 | 2.70 | 0 | parallel | 1.35 |
| check-sizing | 0.00 | 0.00 | 0 | single-core | 0.00 |
| check-drive | 0.00 | 0.00 | 0 | single-core | 0.00 |
| block | 7.38 | 15.47 | 0 | flow steps | 8.09 |
| block-wide | 1.17 | 1.57 | 0 | flow steps | 0.95 |
| signoff | 21.57 | 54.58 | 0 | parallel | 27.29 |
| all | 36.45 | 87.73 | | | 45.63 |

CI must end within 60 minutes on a 2-core machine as well as on an 8-core one. On 2 cores a parallel stage is counted at its CPU minutes over 2 and a single-core stage at its wall minutes alone, so no stage is counted twice. A stage that runs the ORFS flow (block, block-wide) is counted at the sum of its steps' minutes on 2 cores, as in its own table below, plus the stage's CPU outside the steps over 2. The stages sum to 45.63 minutes on 2 cores, within the 60 minutes. This run took 36.45 wall minutes on 8 cores, within the 60 minutes.

## Flow steps

ORFS times each step of the flow and writes the wall and CPU time at the end of the step's log. A step whose CPU time is more than 1.2 times its wall time runs on several cores and is counted at its CPU minutes over 2, any other step at its wall minutes. The stage's CPU outside the steps, such as the checks that follow the flow, is counted over 2.

### block

Logs of build/block/flow/logs/sky130hd/regbank/base.

| step | wall minutes | CPU minutes | runs on | minutes on 2 cores |
|---|---:|---:|---|---:|
| 1_1_yosys_canonicalize | 0.02 | 0.02 | single-core | 0.02 |
| 1_2_yosys | 0.10 | 0.10 | single-core | 0.10 |
| 1_synth | 0.04 | 0.04 | single-core | 0.04 |
| 2_1_floorplan | 0.04 | 0.04 | single-core | 0.04 |
| 2_2_floorplan_macro | 0.03 | 0.03 | single-core | 0.03 |
| 2_3_floorplan_tapcell | 0.03 | 0.03 | single-core | 0.03 |
| 2_4_floorplan_pdn | 0.03 | 0.03 | single-core | 0.03 |
| 3_1_place_gp_skip_io | 0.08 | 0.35 | parallel | 0.17 |
| 3_2_place_iop | 0.03 | 0.03 | single-core | 0.03 |
| 3_3_place_gp | 0.14 | 0.53 | parallel | 0.27 |
| 3_4_place_resized | 0.05 | 0.06 | single-core | 0.05 |
| 3_5_place_dp | 0.06 | 0.07 | single-core | 0.06 |
| 4_1_cts | 0.08 | 0.10 | single-core | 0.08 |
| 5_1_grt | 0.62 | 3.45 | parallel | 1.73 |
| 5_2_route | 4.34 | 8.84 | parallel | 4.42 |
| 5_3_fillcell | 0.03 | 0.03 | single-core | 0.03 |
| 6_1_fill | 0.02 | 0.02 | single-core | 0.02 |
| 6_1_merge | 0.06 | 0.06 | single-core | 0.06 |
| 6_report | 0.14 | 0.15 | single-core | 0.14 |
| outside the steps | | 1.50 | | 0.75 |
| all | 5.93 | 15.47 | | 8.09 |

### block-wide

Logs of build/block_wide/flow/logs/sky130hd/regbank/base.

| step | wall minutes | CPU minutes | runs on | minutes on 2 cores |
|---|---:|---:|---|---:|
| 1_1_yosys_canonicalize | 0.02 | 0.02 | single-core | 0.02 |
| 1_2_yosys | 0.08 | 0.08 | single-core | 0.08 |
| 1_synth | 0.03 | 0.03 | single-core | 0.03 |
| 2_1_floorplan | 0.03 | 0.04 | single-core | 0.03 |
| 2_2_floorplan_macro | 0.02 | 0.02 | single-core | 0.02 |
| 2_3_floorplan_tapcell | 0.02 | 0.02 | single-core | 0.02 |
| 2_4_floorplan_pdn | 0.02 | 0.02 | single-core | 0.02 |
| 3_1_place_gp_skip_io | 0.03 | 0.10 | parallel | 0.05 |
| 3_2_place_iop | 0.02 | 0.02 | single-core | 0.02 |
| 3_3_place_gp | 0.11 | 0.39 | parallel | 0.20 |
| 3_4_place_resized | 0.05 | 0.06 | single-core | 0.05 |
| 3_5_place_dp | 0.05 | 0.06 | single-core | 0.05 |
| outside the steps | | 0.71 | | 0.36 |
| all | 0.50 | 1.57 | | 0.95 |

## Clock benches

Each TSPC bench run prints the CPU seconds of its ngspice runs, the shared fmax search counted by the bench that ran it. These runs belong to the signoff stage and are already counted there.

| run | bench | corner | CPU minutes |
|---|---|---|---:|
| fault tspc_slow_clock_edge | tspc_clkbuf_16 | ff_n40C_1v95 | 6.17 |
| fault tspc_slow_clock_edge | tspc_clkbuf_16 | ss_100C_1v60 | 5.34 |
| fault tspc_slow_clock_edge | tspc_clkbuf_16 | tt_025C_1v80 | 4.57 |
| signoff run | tspc_clkbuf_16 | ff_n40C_1v95 | 5.10 |
| signoff run | tspc_clkbuf_16 | ss_100C_1v60 | 3.13 |
| signoff run | tspc_clkbuf_16 | tt_025C_1v80 | 3.29 |
| signoff run | tspc_clkinv_16 | ff_n40C_1v95 | 3.16 |
| signoff run | tspc_clkinv_16 | ss_100C_1v60 | 4.76 |
| signoff run | tspc_clkinv_16 | tt_025C_1v80 | 4.80 |
| all | | | 40.33 |

## Projection

The library will have 11 cells and 4 clock benches, against the 4 cells and 2 benches of this run. Each stage that works cell by cell (characterise, check-lib, extract, signoff) is scaled by 11/4, the signoff stage without its benches, and the benches' CPU by 4/2. The block stages (block, block-wide) are counted as measured and not scaled with the cells, because the size of the register bank is fixed by its 256 flip-flops.

| part | added minutes on 2 cores |
|---|---:|
| extract, 11 cells | 0.15 |
| characterise, 11 cells | 6.46 |
| check-lib, 11 cells | 2.36 |
| signoff, 11 cells | 12.48 |
| clock benches, 4 of them | 20.16 |
| measured sum | 45.63 |
| projected sum | 87.25 |

The projected sum is 87.25 minutes on 2 cores, over the 60 minutes.

## Characterisation

The characteriser times each cell at each corner. These runs belong to the stage that calls the characteriser and are already counted there, so they are not added to the sums above.

| cell | corner | CPU minutes | wall minutes |
|---|---|---:|---:|
| widedrive__inv_8 | tt_025C_1v80 | 0.30 | 0.33 |
| widedrive__buf_8 | tt_025C_1v80 | 0.79 | 0.85 |
| widedrive__clkbuf_16 | tt_025C_1v80 | 0.88 | 0.94 |
| widedrive__clkinv_16 | tt_025C_1v80 | 0.50 | 0.53 |
| widedrive__inv_8 | ss_100C_1v60 | 0.29 | 0.31 |
| widedrive__buf_8 | ss_100C_1v60 | 0.65 | 0.67 |
| widedrive__clkbuf_16 | ss_100C_1v60 | 0.88 | 0.92 |
| widedrive__clkinv_16 | ss_100C_1v60 | 0.58 | 0.62 |
| widedrive__inv_8 | ff_n40C_1v95 | 0.31 | 0.34 |
| widedrive__buf_8 | ff_n40C_1v95 | 0.73 | 0.78 |
| widedrive__clkbuf_16 | ff_n40C_1v95 | 0.91 | 0.96 |
| widedrive__clkinv_16 | ff_n40C_1v95 | 0.53 | 0.59 |
| all | | 7.36 | 7.84 |
