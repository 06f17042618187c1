# The sizing study against the Liberty

tools/sizing_liberty.py (`make check-sizing`, design review R15) compares the sizing study's figures of each chosen cell (reports/sizing.md, run at commit e7735b8) with the committed tt Liberty at the middle grid point, one figure at a time: cell_rise, cell_fall, rise_transition and fall_transition within 2%, and the input capacitance over the input ramp (at the lightest load) and the energy of each edge within 10%. It also holds each chosen entry to cells/sizing.toml. The lines below are those that `make check-sizing` printed inside `bash .ci/run`, in a fresh clone of main at commit c2f3006 on 2026-12-21, copied unchanged. The first figure of each line is the study's and the second the Liberty's. All 63 comparisons were met, the worst by 0.64% (the fall transition of widedrive__inv_24, whose middle load is 1.5 times the kit inv_16's).

```
widedrive__inv_8 lower_contacts entry: fingers 10, nfets 10, wn 0.465, wp 0.825, gate_contacts lower, strap met1, source_tabs none, as in cells/sizing.toml
widedrive__inv_8 lower_contacts tplh_ps against cell_rise at 122.474 ps and 0.0227538 pF: 73.73564 ps against 73.7527 ps, -0.01706 ps (-0.02%, limit 2%)
widedrive__inv_8 lower_contacts tphl_ps against cell_fall at 122.474 ps and 0.0227538 pF: 44.08807 ps against 44.1141 ps, -0.02603 ps (-0.06%, limit 2%)
widedrive__inv_8 lower_contacts rise_ps against rise_transition at 122.474 ps and 0.0227538 pF: 55.47727 ps against 55.443 ps, +0.03427 ps (+0.06%, limit 2%)
widedrive__inv_8 lower_contacts fall_ps against fall_transition at 122.474 ps and 0.0227538 pF: 39.18097 ps against 38.9567 ps, +0.2243 ps (+0.58%, limit 2%)
widedrive__inv_8 lower_contacts cin_ramp_rise_ff against rise_capacitance of A at 122.474 ps and 0.0005 pF: 18.34589 fF against 18.34128 fF, +0.004612 fF (+0.03%, limit 10%)
widedrive__inv_8 lower_contacts cin_ramp_fall_ff against fall_capacitance of A at 122.474 ps and 0.0005 pF: 18.18367 fF against 18.18189 fF, +0.001781 fF (+0.01%, limit 10%)
widedrive__inv_8 lower_contacts energy_rise_fj against rise_power at 122.474 ps and 0.0227538 pF: 51.77487 fJ against 51.76289 fJ, +0.01198 fJ (+0.02% of the larger, limit 10% or 0.5 fJ)
widedrive__inv_8 lower_contacts energy_fall_fj against fall_power at 122.474 ps and 0.0227538 pF: -13.39597 fJ against -13.40809 fJ, +0.01212 fJ (+0.09% of the larger, limit 10% or 0.5 fJ)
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
widedrive__clkinv_16 f20_n14 tplh_ps against cell_rise at 122.474 ps and 0.0342661 pF: 55.76401 ps against 55.7597 ps, +0.00431 ps (+0.01%, limit 2%)
widedrive__clkinv_16 f20_n14 tphl_ps against cell_fall at 122.474 ps and 0.0342661 pF: 55.22225 ps against 55.2312 ps, -0.00895 ps (-0.02%, limit 2%)
widedrive__clkinv_16 f20_n14 rise_ps against rise_transition at 122.474 ps and 0.0342661 pF: 44.39717 ps against 44.2241 ps, +0.1731 ps (+0.39%, limit 2%)
widedrive__clkinv_16 f20_n14 fall_ps against fall_transition at 122.474 ps and 0.0342661 pF: 42.94916 ps against 42.8662 ps, +0.08296 ps (+0.19%, limit 2%)
widedrive__clkinv_16 f20_n14 cin_ramp_rise_ff against rise_capacitance of A at 122.474 ps and 0.0005 pF: 39.16783 fF against 39.1715 fF, -0.00367 fF (-0.01%, limit 10%)
widedrive__clkinv_16 f20_n14 cin_ramp_fall_ff against fall_capacitance of A at 122.474 ps and 0.0005 pF: 38.91956 fF against 38.92094 fF, -0.001384 fF (-0.00%, limit 10%)
widedrive__clkinv_16 f20_n14 energy_rise_fj against rise_power at 122.474 ps and 0.0342661 pF: 116.3942 fJ against 116.3873 fJ, +0.006892 fJ (+0.01% of the larger, limit 10% or 0.5 fJ)
widedrive__clkinv_16 f20_n14 energy_fall_fj against fall_power at 122.474 ps and 0.0342661 pF: -42.51385 fJ against -42.50373 fJ, -0.01012 fJ (-0.02% of the larger, limit 10% or 0.5 fJ)
widedrive__inv_4 f5_tabs entry: fingers 5, nfets 5, wn 0.465, wp 0.825, gate_contacts lower, strap met1, source_tabs met1, as in cells/sizing.toml
widedrive__inv_4 f5_tabs tplh_ps against cell_rise at 122.474 ps and 0.0167788 pF: 83.4684 ps against 83.4818 ps, -0.0134 ps (-0.02%, limit 2%)
widedrive__inv_4 f5_tabs tphl_ps against cell_fall at 122.474 ps and 0.0167788 pF: 52.50722 ps against 52.5369 ps, -0.02968 ps (-0.06%, limit 2%)
widedrive__inv_4 f5_tabs rise_ps against rise_transition at 122.474 ps and 0.0167788 pF: 62.7731 ps against 62.7153 ps, +0.0578 ps (+0.09%, limit 2%)
widedrive__inv_4 f5_tabs fall_ps against fall_transition at 122.474 ps and 0.0167788 pF: 45.23324 ps against 45.0007 ps, +0.2325 ps (+0.52%, limit 2%)
widedrive__inv_4 f5_tabs cin_ramp_rise_ff against rise_capacitance of A at 122.474 ps and 0.0005 pF: 9.475222 fF against 9.471944 fF, +0.003278 fF (+0.03%, limit 10%)
widedrive__inv_4 f5_tabs cin_ramp_fall_ff against fall_capacitance of A at 122.474 ps and 0.0005 pF: 9.391278 fF against 9.391111 fF, +0.0001669 fF (+0.00%, limit 10%)
widedrive__inv_4 f5_tabs energy_rise_fj against rise_power at 122.474 ps and 0.0167788 pF: 26.42947 fJ against 26.42929 fJ, +0.0001826 fJ (+0.00% of the larger, limit 10% or 0.5 fJ)
widedrive__inv_4 f5_tabs energy_fall_fj against fall_power at 122.474 ps and 0.0167788 pF: -6.680284 fJ against -6.682595 fJ, +0.002311 fJ (+0.03% of the larger, limit 10% or 0.5 fJ)
widedrive__inv_16 f20 entry: fingers 20, nfets 20, wn 0.465, wp 0.825, gate_contacts lower, strap met1, source_tabs none, as in cells/sizing.toml
widedrive__inv_16 f20 tplh_ps against cell_rise at 122.474 ps and 0.0289986 pF: 63.16913 ps against 63.186 ps, -0.01687 ps (-0.03%, limit 2%)
widedrive__inv_16 f20 tphl_ps against cell_fall at 122.474 ps and 0.0289986 pF: 35.68175 ps against 35.6886 ps, -0.00685 ps (-0.02%, limit 2%)
widedrive__inv_16 f20 rise_ps against rise_transition at 122.474 ps and 0.0289986 pF: 47.07717 ps against 46.9855 ps, +0.09167 ps (+0.20%, limit 2%)
widedrive__inv_16 f20 fall_ps against fall_transition at 122.474 ps and 0.0289986 pF: 33.27183 ps against 33.0667 ps, +0.2051 ps (+0.62%, limit 2%)
widedrive__inv_16 f20 cin_ramp_rise_ff against rise_capacitance of A at 122.474 ps and 0.0005 pF: 36.15189 fF against 36.15289 fF, -0.0009989 fF (-0.00%, limit 10%)
widedrive__inv_16 f20 cin_ramp_fall_ff against fall_capacitance of A at 122.474 ps and 0.0005 pF: 35.98083 fF against 35.99 fF, -0.00917 fF (-0.03%, limit 10%)
widedrive__inv_16 f20 energy_rise_fj against rise_power at 122.474 ps and 0.0289986 pF: 101.4671 fJ against 101.4182 fJ, +0.04894 fJ (+0.05% of the larger, limit 10% or 0.5 fJ)
widedrive__inv_16 f20 energy_fall_fj against fall_power at 122.474 ps and 0.0289986 pF: -29.09785 fJ against -29.14466 fJ, +0.04681 fJ (+0.16% of the larger, limit 10% or 0.5 fJ)
widedrive__inv_24 f31 entry: fingers 31, nfets 31, wn 0.465, wp 0.785, gate_contacts lower, strap met1, source_tabs none, as in cells/sizing.toml
widedrive__inv_24 f31 tplh_ps against cell_rise at 122.474 ps and 0.0434979 pF: 64.95686 ps against 64.9576 ps, -0.00074 ps (-0.00%, limit 2%)
widedrive__inv_24 f31 tphl_ps against cell_fall at 122.474 ps and 0.0434979 pF: 35.68724 ps against 35.6932 ps, -0.00596 ps (-0.02%, limit 2%)
widedrive__inv_24 f31 rise_ps against rise_transition at 122.474 ps and 0.0434979 pF: 48.5349 ps against 48.3722 ps, +0.1627 ps (+0.34%, limit 2%)
widedrive__inv_24 f31 fall_ps against fall_transition at 122.474 ps and 0.0434979 pF: 33.21985 ps against 33.0088 ps, +0.2111 ps (+0.64%, limit 2%)
widedrive__inv_24 f31 cin_ramp_rise_ff against rise_capacitance of A at 122.474 ps and 0.00075 pF: 54.56767 fF against 54.55728 fF, +0.01039 fF (+0.02%, limit 10%)
widedrive__inv_24 f31 cin_ramp_fall_ff against fall_capacitance of A at 122.474 ps and 0.00075 pF: 54.63161 fF against 54.62317 fF, +0.008443 fF (+0.02%, limit 10%)
widedrive__inv_24 f31 energy_rise_fj against rise_power at 122.474 ps and 0.0434979 pF: 153.8503 fJ against 153.7796 fJ, +0.07071 fJ (+0.05% of the larger, limit 10% or 0.5 fJ)
widedrive__inv_24 f31 energy_fall_fj against fall_power at 122.474 ps and 0.0434979 pF: -42.76239 fJ against -42.83081 fJ, +0.06842 fJ (+0.16% of the larger, limit 10% or 0.5 fJ)
sizing_liberty: 63 comparisons, all within bounds
```
