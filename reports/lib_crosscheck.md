# Second deck against the Liberty

tools/lib_crosscheck.py (`make check-lib`) simulates, with a deck of its own, the figures of views/lib that signoff does not simulate again. The figures below are the lines that `make check-lib` printed inside `bash .ci/run`, in a fresh clone of main at commit c2f3006 on 2026-12-21, copied into tables. All 112 comparisons were met in that run.

## Internal power of each edge

At tt, at the middle grid point of each table (index 3 of both indexes). The limit is 5%. In the second deck each edge starts from its own operating point and runs until the output has settled, and the load's C vdd^2 is subtracted on the rising edge.

| cell | rise_power, Liberty / deck (pJ) | difference | fall_power, Liberty / deck (pJ) | difference |
|---|---|---:|---|---:|
| widedrive__inv_8 | 0.0517629 / 0.0517763 | -0.03% | -0.0134081 / -0.0133898 | -0.14% |
| widedrive__buf_8 | 0.0460789 / 0.0460982 | -0.04% | 0.0660163 / 0.0660184 | -0.00% |
| widedrive__clkbuf_16 | 0.0870732 / 0.0870955 | -0.03% | 0.0968029 / 0.0968068 | -0.00% |
| widedrive__clkinv_16 | 0.116387 / 0.11645 | -0.05% | -0.0425037 / -0.0424627 | -0.10% |
| widedrive__inv_4 | 0.0264293 / 0.0264262 | +0.01% | -0.00668259 / -0.00667538 | -0.11% |
| widedrive__inv_16 | 0.101418 / 0.101449 | -0.03% | -0.0291447 / -0.0290922 | -0.18% |
| widedrive__inv_24 | 0.15378 / 0.153827 | -0.03% | -0.0428308 / -0.0427503 | -0.19% |

## max_capacitance

At the sharpest input transition of each cell's grid, 0.01 ns, as the characteriser takes it (design review R22). The slower output transition at max_capacitance must lie within 2% of 1.5 ns, and at 5% more load it must exceed 1.5 ns.

| cell | corner | max_capacitance (pF) | transition there (ns) | at 5% more load (ns) |
|---|---|---:|---:|---:|
| widedrive__inv_8 | tt_025C_1v80 | 1.30614 | 1.49976 | 1.57425 |
| widedrive__buf_8 | tt_025C_1v80 | 1.3038 | 1.49982 | 1.57421 |
| widedrive__clkbuf_16 | tt_025C_1v80 | 2.86226 | 1.49852 | 1.57286 |
| widedrive__clkinv_16 | tt_025C_1v80 | 3.05016 | 1.49976 | 1.57436 |
| widedrive__inv_4 | tt_025C_1v80 | 0.680726 | 1.49982 | 1.57432 |
| widedrive__inv_16 | tt_025C_1v80 | 2.55373 | 1.49943 | 1.57393 |
| widedrive__inv_24 | tt_025C_1v80 | 3.60765 | 1.4998 | 1.57424 |
| widedrive__inv_8 | ss_100C_1v60 | 1.05335 | 1.49962 | 1.57394 |
| widedrive__buf_8 | ss_100C_1v60 | 1.04981 | 1.49851 | 1.57261 |
| widedrive__clkbuf_16 | ss_100C_1v60 | 1.93869 | 1.49831 | 1.57239 |
| widedrive__clkinv_16 | ss_100C_1v60 | 1.94638 | 1.4998 | 1.57415 |
| widedrive__inv_4 | ss_100C_1v60 | 0.543462 | 1.49943 | 1.57375 |
| widedrive__inv_16 | ss_100C_1v60 | 2.06785 | 1.49804 | 1.57232 |
| widedrive__inv_24 | ss_100C_1v60 | 2.9392 | 1.49842 | 1.57262 |
| widedrive__inv_8 | ff_n40C_1v95 | 1.46949 | 1.4942 | 1.56849 |
| widedrive__buf_8 | ff_n40C_1v95 | 1.4675 | 1.49427 | 1.5685 |
| widedrive__clkbuf_16 | ff_n40C_1v95 | 3.24608 | 1.49435 | 1.56863 |
| widedrive__clkinv_16 | ff_n40C_1v95 | 4.00745 | 1.49519 | 1.56964 |
| widedrive__inv_4 | ff_n40C_1v95 | 0.771936 | 1.49453 | 1.56885 |
| widedrive__inv_16 | ff_n40C_1v95 | 2.8675 | 1.49467 | 1.56902 |
| widedrive__inv_24 | ff_n40C_1v95 | 4.03929 | 1.49556 | 1.56988 |

## Verilog delays

Each specify delay against the tt table entry at the grid point that its comment names. The limit is half of the last printed digit, 0.00005 ns.

| cell | rise, Verilog / Liberty (ns) | fall, Verilog / Liberty (ns) |
|---|---|---|
| widedrive__inv_8 | 0.0738 / 0.0737527 | 0.0441 / 0.0441141 |
| widedrive__buf_8 | 0.1400 / 0.14004 | 0.1965 / 0.196538 |
| widedrive__clkbuf_16 | 0.1227 / 0.122722 | 0.1571 / 0.157084 |
| widedrive__clkinv_16 | 0.0558 / 0.0557597 | 0.0552 / 0.0552312 |
| widedrive__inv_4 | 0.0835 / 0.0834818 | 0.0525 / 0.0525369 |
| widedrive__inv_16 | 0.0632 / 0.063186 | 0.0357 / 0.0356886 |
| widedrive__inv_24 | 0.0650 / 0.0649576 | 0.0357 / 0.0356932 |
