<!-- Written by tools/ci_time_report.py from the stage table of one `make check` run; do not edit. -->
# Time of the CI stages

The figures below come from one `bash .ci/run` in a fresh clone of main at commit fda4d3b with an empty HOME, on 2026-12-20, where `make deps` found every package installed and is not timed, on a machine with 8 cores. CPU time counts every process that a stage started, so a stage that runs work in parallel shows more CPU than wall time.

| stage | wall minutes | CPU minutes | exit | runs on | minutes on 2 cores |
|---|---:|---:|---:|---|---:|
| generator | 0.29 | 1.17 | 0 | parallel | 0.59 |
| unit | 0.02 | 0.07 | 0 | parallel | 0.03 |
| check-py | 0.88 | 0.95 | 0 | single-core | 0.88 |
| extract | 0.03 | 0.07 | 0 | parallel | 0.04 |
| characterise | 0.43 | 2.30 | 0 | parallel | 1.15 |
| check-strap | 0.00 | 0.00 | 0 | single-core | 0.00 |
| check-mag | 0.03 | 0.03 | 0 | single-core | 0.03 |
| check-balance | 0.00 | 0.00 | 0 | single-core | 0.00 |
| check-lib | 0.64 | 1.30 | 0 | parallel | 0.65 |
| check-sizing | 0.00 | 0.00 | 0 | single-core | 0.00 |
| block | 2.76 | 5.79 | 0 | flow steps | 3.01 |
| block-wide | 0.46 | 0.63 | 0 | flow steps | 0.36 |
| signoff | 7.39 | 19.75 | 0 | parallel | 9.87 |
| all | 12.91 | 32.06 | | | 16.61 |

CI must end within 60 minutes on a 2-core machine as well as on an 8-core one. On 2 cores a parallel stage is counted at its CPU minutes over 2 and a single-core stage at its wall minutes alone, so no stage is counted twice. A stage that runs the ORFS flow (block, block-wide) is counted at the sum of its steps' minutes on 2 cores, as in its own table below, plus the stage's CPU outside the steps over 2. The stages sum to 16.61 minutes on 2 cores, within the 60 minutes. This run took 12.91 wall minutes on 8 cores, within the 60 minutes.

## Flow steps

ORFS times each step of the flow and writes the wall and CPU time at the end of the step's log. A step whose CPU time is more than 1.2 times its wall time runs on several cores and is counted at its CPU minutes over 2, any other step at its wall minutes. The stage's CPU outside the steps, such as the checks that follow the flow, is counted over 2.

### block

Logs of build/block/flow/logs/sky130hd/regbank/base.

| step | wall minutes | CPU minutes | runs on | minutes on 2 cores |
|---|---:|---:|---|---:|
| 1_1_yosys_canonicalize | 0.01 | 0.01 | single-core | 0.01 |
| 1_2_yosys | 0.04 | 0.04 | single-core | 0.04 |
| 1_synth | 0.01 | 0.01 | single-core | 0.01 |
| 2_1_floorplan | 0.01 | 0.02 | parallel | 0.01 |
| 2_2_floorplan_macro | 0.01 | 0.01 | single-core | 0.01 |
| 2_3_floorplan_tapcell | 0.01 | 0.01 | single-core | 0.01 |
| 2_4_floorplan_pdn | 0.01 | 0.01 | single-core | 0.01 |
| 3_1_place_gp_skip_io | 0.01 | 0.05 | parallel | 0.02 |
| 3_2_place_iop | 0.01 | 0.01 | single-core | 0.01 |
| 3_3_place_gp | 0.05 | 0.21 | parallel | 0.10 |
| 3_4_place_resized | 0.02 | 0.02 | parallel | 0.01 |
| 3_5_place_dp | 0.02 | 0.02 | parallel | 0.01 |
| 4_1_cts | 0.04 | 0.04 | single-core | 0.04 |
| 5_1_grt | 0.20 | 1.23 | parallel | 0.62 |
| 5_2_route | 1.66 | 3.40 | parallel | 1.70 |
| 5_3_fillcell | 0.01 | 0.01 | single-core | 0.01 |
| 6_1_fill | 0.01 | 0.01 | single-core | 0.01 |
| 6_1_merge | 0.04 | 0.03 | single-core | 0.04 |
| 6_report | 0.05 | 0.06 | single-core | 0.05 |
| outside the steps | | 0.59 | | 0.30 |
| all | 2.22 | 5.79 | | 3.01 |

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
| 3_3_place_gp | 0.04 | 0.15 | parallel | 0.07 |
| 3_4_place_resized | 0.02 | 0.02 | parallel | 0.01 |
| 3_5_place_dp | 0.02 | 0.02 | parallel | 0.01 |
| outside the steps | | 0.29 | | 0.15 |
| all | 0.19 | 0.63 | | 0.36 |

## Clock benches

Each TSPC bench run prints the CPU seconds of its ngspice runs, the shared fmax search counted by the bench that ran it. These runs belong to the signoff stage and are already counted there.

| run | bench | corner | CPU minutes |
|---|---|---|---:|
| fault tspc_slow_clock_edge | tspc_clkbuf_16 | ff_n40C_1v95 | 1.80 |
| fault tspc_slow_clock_edge | tspc_clkbuf_16 | ss_100C_1v60 | 1.89 |
| fault tspc_slow_clock_edge | tspc_clkbuf_16 | tt_025C_1v80 | 1.79 |
| signoff run | tspc_clkbuf_16 | ff_n40C_1v95 | 1.14 |
| signoff run | tspc_clkbuf_16 | ss_100C_1v60 | 1.03 |
| signoff run | tspc_clkbuf_16 | tt_025C_1v80 | 1.06 |
| signoff run | tspc_clkinv_16 | ff_n40C_1v95 | 1.64 |
| signoff run | tspc_clkinv_16 | ss_100C_1v60 | 1.68 |
| signoff run | tspc_clkinv_16 | tt_025C_1v80 | 1.61 |
| all | | | 13.65 |

## Projection

The library will have 11 cells and 4 clock benches, against the 4 cells and 2 benches of this run. Each stage that works cell by cell (characterise, check-lib, extract, signoff) is scaled by 11/4, the signoff stage without its benches, and the benches' CPU by 4/2. The block stages (block, block-wide) are counted as measured and not scaled with the cells, because the size of the register bank is fixed by its 256 flip-flops.

| part | added minutes on 2 cores |
|---|---:|
| extract, 11 cells | 0.06 |
| characterise, 11 cells | 2.01 |
| check-lib, 11 cells | 1.14 |
| signoff, 11 cells | 5.33 |
| clock benches, 4 of them | 6.83 |
| measured sum | 16.61 |
| projected sum | 31.98 |

The projected sum is 31.98 minutes on 2 cores, within the 60 minutes.

## Characterisation

The characteriser times each cell at each corner. These runs belong to the stage that calls the characteriser and are already counted there, so they are not added to the sums above.

| cell | corner | CPU minutes | wall minutes |
|---|---|---:|---:|
| widedrive__inv_8 | tt_025C_1v80 | 0.12 | 0.12 |
| widedrive__buf_8 | tt_025C_1v80 | 0.23 | 0.24 |
| widedrive__clkbuf_16 | tt_025C_1v80 | 0.25 | 0.25 |
| widedrive__clkinv_16 | tt_025C_1v80 | 0.15 | 0.15 |
| widedrive__inv_8 | ss_100C_1v60 | 0.11 | 0.11 |
| widedrive__buf_8 | ss_100C_1v60 | 0.21 | 0.21 |
| widedrive__clkbuf_16 | ss_100C_1v60 | 0.26 | 0.26 |
| widedrive__clkinv_16 | ss_100C_1v60 | 0.18 | 0.18 |
| widedrive__inv_8 | ff_n40C_1v95 | 0.11 | 0.11 |
| widedrive__buf_8 | ff_n40C_1v95 | 0.24 | 0.24 |
| widedrive__clkbuf_16 | ff_n40C_1v95 | 0.27 | 0.27 |
| widedrive__clkinv_16 | ff_n40C_1v95 | 0.16 | 0.16 |
| all | | 2.29 | 2.30 |
