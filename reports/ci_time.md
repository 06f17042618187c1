<!-- Written by tools/ci_time_report.py from the stage table of one `make check` run; do not edit. -->
# Time of the CI stages

The figures below come from one `bash .ci/run` in a fresh clone of main at commit 93d529c with an empty HOME, on 2026-12-20, where `make deps` found every package installed and is not timed, on a machine with 8 cores. CPU time counts every process that a stage started, so a stage that runs work in parallel shows more CPU than wall time.

| stage | wall minutes | CPU minutes | exit | runs on | minutes on 2 cores |
|---|---:|---:|---:|---|---:|
| generator | 0.25 | 0.98 | 0 | parallel | 0.49 |
| unit | 0.02 | 0.06 | 0 | parallel | 0.03 |
| check-py | 0.73 | 0.81 | 0 | single-core | 0.73 |
| extract | 0.03 | 0.07 | 0 | parallel | 0.03 |
| characterise | 0.40 | 2.15 | 0 | parallel | 1.07 |
| check-strap | 0.00 | 0.00 | 0 | single-core | 0.00 |
| check-mag | 0.03 | 0.03 | 0 | single-core | 0.03 |
| check-balance | 0.00 | 0.00 | 0 | single-core | 0.00 |
| check-lib | 0.48 | 1.02 | 0 | parallel | 0.51 |
| check-sizing | 0.00 | 0.00 | 0 | single-core | 0.00 |
| block | 2.63 | 5.58 | 0 | flow steps | 2.91 |
| block-wide | 0.44 | 0.60 | 0 | flow steps | 0.35 |
| signoff | 6.84 | 18.33 | 0 | parallel | 9.16 |
| all | 11.83 | 29.63 | | | 15.31 |

CI must end within 60 minutes on a 2-core machine as well as on an 8-core one. On 2 cores a parallel stage is counted at its CPU minutes over 2 and a single-core stage at its wall minutes alone, so no stage is counted twice. A stage that runs the ORFS flow (block, block-wide) is counted at the sum of its steps' minutes on 2 cores, as in its own table below, plus the stage's CPU outside the steps over 2. The stages sum to 15.31 minutes on 2 cores, within the 60 minutes. This run took 11.83 wall minutes on 8 cores, within the 60 minutes.

## Flow steps

ORFS times each step of the flow and writes the wall and CPU time at the end of the step's log. A step whose CPU time is more than 1.2 times its wall time runs on several cores and is counted at its CPU minutes over 2, any other step at its wall minutes. The stage's CPU outside the steps, such as the checks that follow the flow, is counted over 2.

### block

Logs of build/block/flow/logs/sky130hd/regbank/base.

| step | wall minutes | CPU minutes | runs on | minutes on 2 cores |
|---|---:|---:|---|---:|
| 1_1_yosys_canonicalize | 0.01 | 0.01 | single-core | 0.01 |
| 1_2_yosys | 0.03 | 0.03 | single-core | 0.03 |
| 1_synth | 0.01 | 0.01 | single-core | 0.01 |
| 2_1_floorplan | 0.01 | 0.02 | single-core | 0.01 |
| 2_2_floorplan_macro | 0.01 | 0.01 | single-core | 0.01 |
| 2_3_floorplan_tapcell | 0.01 | 0.01 | single-core | 0.01 |
| 2_4_floorplan_pdn | 0.01 | 0.01 | single-core | 0.01 |
| 3_1_place_gp_skip_io | 0.01 | 0.04 | parallel | 0.02 |
| 3_2_place_iop | 0.01 | 0.01 | single-core | 0.01 |
| 3_3_place_gp | 0.05 | 0.20 | parallel | 0.10 |
| 3_4_place_resized | 0.02 | 0.02 | parallel | 0.01 |
| 3_5_place_dp | 0.02 | 0.02 | parallel | 0.01 |
| 4_1_cts | 0.03 | 0.04 | single-core | 0.03 |
| 5_1_grt | 0.20 | 1.20 | parallel | 0.60 |
| 5_2_route | 1.58 | 3.28 | parallel | 1.64 |
| 5_3_fillcell | 0.01 | 0.01 | single-core | 0.01 |
| 6_1_fill | 0.01 | 0.01 | single-core | 0.01 |
| 6_1_merge | 0.03 | 0.03 | single-core | 0.03 |
| 6_report | 0.05 | 0.06 | single-core | 0.05 |
| outside the steps | | 0.56 | | 0.28 |
| all | 2.12 | 5.58 | | 2.91 |

### block-wide

Logs of build/block_wide/flow/logs/sky130hd/regbank/base.

| step | wall minutes | CPU minutes | runs on | minutes on 2 cores |
|---|---:|---:|---|---:|
| 1_1_yosys_canonicalize | 0.01 | 0.01 | single-core | 0.01 |
| 1_2_yosys | 0.03 | 0.03 | single-core | 0.03 |
| 1_synth | 0.01 | 0.01 | single-core | 0.01 |
| 2_1_floorplan | 0.01 | 0.01 | single-core | 0.01 |
| 2_2_floorplan_macro | 0.01 | 0.01 | single-core | 0.01 |
| 2_3_floorplan_tapcell | 0.01 | 0.01 | single-core | 0.01 |
| 2_4_floorplan_pdn | 0.01 | 0.01 | single-core | 0.01 |
| 3_1_place_gp_skip_io | 0.01 | 0.04 | parallel | 0.02 |
| 3_2_place_iop | 0.01 | 0.01 | single-core | 0.01 |
| 3_3_place_gp | 0.04 | 0.14 | parallel | 0.07 |
| 3_4_place_resized | 0.02 | 0.02 | parallel | 0.01 |
| 3_5_place_dp | 0.02 | 0.02 | parallel | 0.01 |
| outside the steps | | 0.27 | | 0.14 |
| all | 0.19 | 0.60 | | 0.35 |

## Clock benches

Each TSPC bench run prints the CPU seconds of its ngspice runs, the shared fmax search counted by the bench that ran it. These runs belong to the signoff stage and are already counted there.

| run | bench | corner | CPU minutes |
|---|---|---|---:|
| fault tspc_slow_clock_edge | tspc_clkbuf_16 | ff_n40C_1v95 | 1.72 |
| fault tspc_slow_clock_edge | tspc_clkbuf_16 | ss_100C_1v60 | 1.70 |
| fault tspc_slow_clock_edge | tspc_clkbuf_16 | tt_025C_1v80 | 1.64 |
| signoff run | tspc_clkbuf_16 | ff_n40C_1v95 | 1.04 |
| signoff run | tspc_clkbuf_16 | ss_100C_1v60 | 1.66 |
| signoff run | tspc_clkbuf_16 | tt_025C_1v80 | 1.61 |
| signoff run | tspc_clkinv_16 | ff_n40C_1v95 | 1.53 |
| signoff run | tspc_clkinv_16 | ss_100C_1v60 | 0.88 |
| signoff run | tspc_clkinv_16 | tt_025C_1v80 | 0.88 |
| all | | | 12.67 |

## Projection

The library will have 11 cells and 4 clock benches, against the 4 cells and 2 benches of this run. Each stage that works cell by cell (characterise, check-lib, extract, signoff) is scaled by 11/4, the signoff stage without its benches, and the benches' CPU by 4/2. The block stages (block, block-wide) are counted as measured and not scaled with the cells, because the size of the register bank is fixed by its 256 flip-flops.

| part | added minutes on 2 cores |
|---|---:|
| extract, 11 cells | 0.06 |
| characterise, 11 cells | 1.88 |
| check-lib, 11 cells | 0.89 |
| signoff, 11 cells | 4.95 |
| clock benches, 4 of them | 6.33 |
| measured sum | 15.31 |
| projected sum | 29.43 |

The projected sum is 29.43 minutes on 2 cores, within the 60 minutes.

## Characterisation

The characteriser times each cell at each corner. These runs belong to the stage that calls the characteriser and are already counted there, so they are not added to the sums above.

| cell | corner | CPU minutes | wall minutes |
|---|---|---:|---:|
| widedrive__inv_8 | tt_025C_1v80 | 0.10 | 0.10 |
| widedrive__buf_8 | tt_025C_1v80 | 0.23 | 0.23 |
| widedrive__clkbuf_16 | tt_025C_1v80 | 0.23 | 0.23 |
| widedrive__clkinv_16 | tt_025C_1v80 | 0.14 | 0.14 |
| widedrive__inv_8 | ss_100C_1v60 | 0.10 | 0.10 |
| widedrive__buf_8 | ss_100C_1v60 | 0.20 | 0.20 |
| widedrive__clkbuf_16 | ss_100C_1v60 | 0.24 | 0.24 |
| widedrive__clkinv_16 | ss_100C_1v60 | 0.17 | 0.17 |
| widedrive__inv_8 | ff_n40C_1v95 | 0.10 | 0.10 |
| widedrive__buf_8 | ff_n40C_1v95 | 0.24 | 0.24 |
| widedrive__clkbuf_16 | ff_n40C_1v95 | 0.24 | 0.24 |
| widedrive__clkinv_16 | ff_n40C_1v95 | 0.15 | 0.15 |
| all | | 2.14 | 2.15 |
