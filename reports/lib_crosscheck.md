# Second deck against the Liberty

tools/lib_crosscheck.py (`make check-lib`) simulates, with a deck of its own, the figures of views/lib that signoff does not simulate again. The figures below are the lines that `make check-lib` printed inside `bash .ci/run`, in a fresh clone of main at commit 51dd34c on 2026-12-20, copied into tables. All 64 comparisons were met in that run.

## Internal power of each edge

At tt, at the middle grid point of each table (index 3 of both indexes). The limit is 5%. In the second deck each edge starts from its own operating point and runs until the output has settled, and the load's C vdd^2 is subtracted on the rising edge.

| cell | rise_power, Liberty / deck (pJ) | difference | fall_power, Liberty / deck (pJ) | difference |
|---|---|---:|---|---:|
| widedrive__inv_8 | 0.05248 / 0.0524914 | -0.02% | -0.0138228 / -0.0138094 | -0.10% |
| widedrive__buf_8 | 0.0472513 / 0.0472715 | -0.04% | 0.0675276 / 0.0675307 | -0.00% |
| widedrive__clkbuf_16 | 0.0915421 / 0.0915653 | -0.03% | 0.0980547 / 0.0980424 | +0.01% |
| widedrive__clkinv_16 | 0.0990509 / 0.0990883 | -0.04% | -0.0332151 / -0.0331994 | -0.05% |

## max_capacitance

At the largest input transition of each cell's grid. The slower output transition at max_capacitance must lie within 2% of 1.5 ns, and at 5% more load it must exceed 1.5 ns.

| cell | corner | max_capacitance (pF) | transition there (ns) | at 5% more load (ns) |
|---|---|---:|---:|---:|
| widedrive__inv_8 | tt_025C_1v80 | 1.26288 | 1.49923 | 1.56464 |
| widedrive__buf_8 | tt_025C_1v80 | 1.27774 | 1.49993 | 1.57181 |
| widedrive__clkbuf_16 | tt_025C_1v80 | 2.86302 | 1.49873 | 1.57296 |
| widedrive__clkinv_16 | tt_025C_1v80 | 2.77216 | 1.49889 | 1.56405 |
| widedrive__inv_8 | ss_100C_1v60 | 0.37727 | 1.5004 | 1.53176 |
| widedrive__buf_8 | ss_100C_1v60 | 1.03729 | 1.49788 | 1.57045 |
| widedrive__clkbuf_16 | ss_100C_1v60 | 2.1979 | 1.49738 | 1.57038 |
| widedrive__clkinv_16 | ss_100C_1v60 | 0.801878 | 1.50035 | 1.53006 |
| widedrive__inv_8 | ff_n40C_1v95 | 1.41293 | 1.4943 | 1.55903 |
| widedrive__buf_8 | ff_n40C_1v95 | 1.42128 | 1.49436 | 1.56523 |
| widedrive__clkbuf_16 | ff_n40C_1v95 | 3.24537 | 1.49365 | 1.56772 |
| widedrive__clkinv_16 | ff_n40C_1v95 | 3.11494 | 1.49412 | 1.55825 |

## Verilog delays

Each specify delay against the tt table entry at the grid point that its comment names. The limit is half of the last printed digit, 0.00005 ns.

| cell | rise, Verilog / Liberty (ns) | fall, Verilog / Liberty (ns) |
|---|---|---|
| widedrive__inv_8 | 0.0740 / 0.0739935 | 0.0443 / 0.0443136 |
| widedrive__buf_8 | 0.1404 / 0.140405 | 0.1975 / 0.197534 |
| widedrive__clkbuf_16 | 0.1439 / 0.143928 | 0.1604 / 0.160393 |
| widedrive__clkinv_16 | 0.0617 / 0.0617133 | 0.0482 / 0.0482494 |
