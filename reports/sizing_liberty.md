# The sizing study against the Liberty

tools/sizing_liberty.py (`make check-sizing`, design review R15) compares the sizing study's figures of each chosen cell (reports/sizing.md, run at commit a4d8fe5) with the committed tt Liberty at the middle grid point, one figure at a time: cell_rise, cell_fall, rise_transition and fall_transition within 2%, and the input capacitance over the input ramp (at the lightest load) and the energy of each edge within 10%. It also holds each chosen entry to cells/sizing.toml. The lines below are those that `make check-sizing` printed inside `bash .ci/run`, in a fresh clone of main at commit 53e5422 on 2026-12-20, copied unchanged. The first figure of each line is the study's and the second the Liberty's. All 36 comparisons were met, the worst by 0.56% (the fall transition of widedrive__inv_8).

```
widedrive__inv_8 lower_contacts entry: fingers 10, nfets 10, wn 0.465, wp 0.825, gate_contacts lower, strap met1, source_tabs none, as in cells/sizing.toml
widedrive__inv_8 lower_contacts tplh_ps against cell_rise at 122.474 ps and 0.0227538 pF: 73.56919 ps against 73.5882 ps, -0.01901 ps (-0.03%, limit 2%)
widedrive__inv_8 lower_contacts tphl_ps against cell_fall at 122.474 ps and 0.0227538 pF: 43.94676 ps against 43.974 ps, -0.02724 ps (-0.06%, limit 2%)
widedrive__inv_8 lower_contacts rise_ps against rise_transition at 122.474 ps and 0.0227538 pF: 55.41395 ps against 55.3625 ps, +0.05145 ps (+0.09%, limit 2%)
widedrive__inv_8 lower_contacts fall_ps against fall_transition at 122.474 ps and 0.0227538 pF: 39.1291 ps against 38.9113 ps, +0.2178 ps (+0.56%, limit 2%)
widedrive__inv_8 lower_contacts cin_ramp_rise_ff against rise_capacitance of A at 122.474 ps and 0.0005 pF: 18.15606 fF against 18.15239 fF, +0.003671 fF (+0.02%, limit 10%)
widedrive__inv_8 lower_contacts cin_ramp_fall_ff against fall_capacitance of A at 122.474 ps and 0.0005 pF: 17.99728 fF against 17.99622 fF, +0.001058 fF (+0.01%, limit 10%)
widedrive__inv_8 lower_contacts energy_rise_fj against rise_power at 122.474 ps and 0.0227538 pF: 51.40227 fJ against 51.39011 fJ, +0.01216 fJ (+0.02% of the larger, limit 10% or 0.5 fJ)
widedrive__inv_8 lower_contacts energy_fall_fj against fall_power at 122.474 ps and 0.0227538 pF: -13.30611 fJ against -13.318 fJ, +0.01189 fJ (+0.09% of the larger, limit 10% or 0.5 fJ)
widedrive__buf_8 lower_contacts entry: fingers 10, nfets 10, wn 0.465, wp 0.825, first_fingers 4, first_nfets 4, first_wn 0.465, first_wp 0.655, gate_contacts lower, strap met1, source_tabs none, as in cells/sizing.toml
widedrive__buf_8 lower_contacts tplh_ps against cell_rise at 223.607 ps and 0.05 pF: 140.075 ps against 140.04 ps, +0.035 ps (+0.02%, limit 2%)
widedrive__buf_8 lower_contacts tphl_ps against cell_fall at 223.607 ps and 0.05 pF: 196.5515 ps against 196.538 ps, +0.0135 ps (+0.01%, limit 2%)
widedrive__buf_8 lower_contacts rise_ps against rise_transition at 223.607 ps and 0.05 pF: 73.188 ps against 73.1425 ps, +0.0455 ps (+0.06%, limit 2%)
widedrive__buf_8 lower_contacts fall_ps against fall_transition at 223.607 ps and 0.05 pF: 52.02948 ps against 51.9621 ps, +0.06738 ps (+0.13%, limit 2%)
widedrive__buf_8 lower_contacts cin_ramp_rise_ff against rise_capacitance of A at 223.607 ps and 0.0005 pF: 6.765833 fF against 6.765556 fF, +0.0002774 fF (+0.00%, limit 10%)
widedrive__buf_8 lower_contacts cin_ramp_fall_ff against fall_capacitance of A at 223.607 ps and 0.0005 pF: 6.281389 fF against 6.282778 fF, -0.001389 fF (-0.02%, limit 10%)
widedrive__buf_8 lower_contacts energy_rise_fj against rise_power at 223.607 ps and 0.05 pF: 46.0986 fJ against 46.07894 fJ, +0.01966 fJ (+0.04% of the larger, limit 10% or 0.5 fJ)
widedrive__buf_8 lower_contacts energy_fall_fj against fall_power at 223.607 ps and 0.05 pF: 66.02993 fJ against 66.01628 fJ, +0.01365 fJ (+0.02% of the larger, limit 10% or 0.5 fJ)
widedrive__clkbuf_16 n14_first4 entry: fingers 16, nfets 14, wn 0.42, wp 1.165, first_fingers 4, first_nfets 4, first_wn 0.42, first_wp 0.995, gate_contacts both, strap met1, source_tabs none, as in cells/sizing.toml
widedrive__clkbuf_16 n14_first4 tplh_ps against cell_rise at 122.474 ps and 0.0276739 pF: 122.7361 ps against 122.722 ps, +0.0141 ps (+0.01%, limit 2%)
widedrive__clkbuf_16 n14_first4 tphl_ps against cell_fall at 122.474 ps and 0.0276739 pF: 157.0787 ps against 157.084 ps, -0.0053 ps (-0.00%, limit 2%)
widedrive__clkbuf_16 n14_first4 rise_ps against rise_transition at 122.474 ps and 0.0276739 pF: 34.65268 ps against 34.5155 ps, +0.1372 ps (+0.40%, limit 2%)
widedrive__clkbuf_16 n14_first4 fall_ps against fall_transition at 122.474 ps and 0.0276739 pF: 35.73255 ps against 35.6082 ps, +0.1244 ps (+0.35%, limit 2%)
widedrive__clkbuf_16 n14_first4 cin_ramp_rise_ff against rise_capacitance of A at 122.474 ps and 0.0005 pF: 7.459444 fF against 7.4605 fF, -0.001056 fF (-0.01%, limit 10%)
widedrive__clkbuf_16 n14_first4 cin_ramp_fall_ff against fall_capacitance of A at 122.474 ps and 0.0005 pF: 6.898 fF against 6.8995 fF, -0.0015 fF (-0.02%, limit 10%)
widedrive__clkbuf_16 n14_first4 energy_rise_fj against rise_power at 122.474 ps and 0.0276739 pF: 87.08762 fJ against 87.07321 fJ, +0.01441 fJ (+0.02% of the larger, limit 10% or 0.5 fJ)
widedrive__clkbuf_16 n14_first4 energy_fall_fj against fall_power at 122.474 ps and 0.0276739 pF: 96.80365 fJ against 96.80293 fJ, +0.0007151 fJ (+0.00% of the larger, limit 10% or 0.5 fJ)
widedrive__clkinv_16 f20_n14 entry: fingers 20, nfets 14, wn 0.42, wp 1.165, gate_contacts both, strap met1, source_tabs none, as in cells/sizing.toml
widedrive__clkinv_16 f20_n14 tplh_ps against cell_rise at 122.474 ps and 0.0342661 pF: 55.68282 ps against 55.6768 ps, +0.00602 ps (+0.01%, limit 2%)
widedrive__clkinv_16 f20_n14 tphl_ps against cell_fall at 122.474 ps and 0.0342661 pF: 55.12579 ps against 55.1358 ps, -0.01001 ps (-0.02%, limit 2%)
widedrive__clkinv_16 f20_n14 rise_ps against rise_transition at 122.474 ps and 0.0342661 pF: 44.35599 ps against 44.1894 ps, +0.1666 ps (+0.38%, limit 2%)
widedrive__clkinv_16 f20_n14 fall_ps against fall_transition at 122.474 ps and 0.0342661 pF: 42.91973 ps against 42.8284 ps, +0.09133 ps (+0.21%, limit 2%)
widedrive__clkinv_16 f20_n14 cin_ramp_rise_ff against rise_capacitance of A at 122.474 ps and 0.0005 pF: 38.97967 fF against 38.98367 fF, -0.003997 fF (-0.01%, limit 10%)
widedrive__clkinv_16 f20_n14 cin_ramp_fall_ff against fall_capacitance of A at 122.474 ps and 0.0005 pF: 38.73533 fF against 38.73583 fF, -0.0005033 fF (-0.00%, limit 10%)
widedrive__clkinv_16 f20_n14 energy_rise_fj against rise_power at 122.474 ps and 0.0342661 pF: 116.0108 fJ against 116.0041 fJ, +0.006711 fJ (+0.01% of the larger, limit 10% or 0.5 fJ)
widedrive__clkinv_16 f20_n14 energy_fall_fj against fall_power at 122.474 ps and 0.0342661 pF: -42.40783 fJ against -42.39861 fJ, -0.009218 fJ (-0.02% of the larger, limit 10% or 0.5 fJ)
sizing_liberty: 36 comparisons, all within bounds
```
