* widedrive saturation current per device at tt, 25 C, Vgs = Vds = 1.8 V

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.options num_threads=1

* kit devices (inv_8, buf_8, clkbuf_16, clkinv_16)
vkn042 dkn042 0 1.8
xkn042 dkn042 dkn042 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vkn065 dkn065 0 1.8
xkn065 dkn065 dkn065 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
vkp100 skp100 0 1.8
xkp100 0 0 skp100 skp100 sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15

* our nfet band
vn042 dn042 0 1.8
xn042 dn042 dn042 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
vn044 dn044 0 1.8
xn044 dn044 dn044 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15
vn0465 dn0465 0 1.8
xn0465 dn0465 dn0465 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.465 l=0.15

* our pfets
vp042 sp042 0 1.8
xp042 0 0 sp042 sp042 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
vp060 sp060 0 1.8
xp060 0 0 sp060 sp060 sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
vp0655 sp0655 0 1.8
xp0655 0 0 sp0655 sp0655 sky130_fd_pr__pfet_01v8 w=0.655 l=0.15
vp070 sp070 0 1.8
xp070 0 0 sp070 sp070 sky130_fd_pr__pfet_01v8 w=0.7 l=0.15
vp080 sp080 0 1.8
xp080 0 0 sp080 sp080 sky130_fd_pr__pfet_01v8 w=0.8 l=0.15
vp0825 sp0825 0 1.8
xp0825 0 0 sp0825 sp0825 sky130_fd_pr__pfet_01v8 w=0.825 l=0.15
vp0995 sp0995 0 1.8
xp0995 0 0 sp0995 sp0995 sky130_fd_pr__pfet_01v8 w=0.995 l=0.15
vp100 sp100 0 1.8
xp100 0 0 sp100 sp100 sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
vp1165 sp1165 0 1.8
xp1165 0 0 sp1165 sp1165 sky130_fd_pr__pfet_01v8 w=1.165 l=0.15
vp1235 sp1235 0 1.8
xp1235 0 0 sp1235 sp1235 sky130_fd_pr__pfet_01v8 w=1.235 l=0.15

.control
set num_threads=1
op

* currents in uA, positive out of each supply
let i_kn042 = -1e6*i(vkn042)
echo kit_nfet_01v8_w0.42_ua = $&i_kn042
let i_kn065 = -1e6*i(vkn065)
echo kit_nfet_01v8_w0.65_ua = $&i_kn065
let i_kp100 = -1e6*i(vkp100)
echo kit_pfet_01v8_hvt_w1.0_ua = $&i_kp100
let i_n042 = -1e6*i(vn042)
echo nfet_01v8_lvt_w0.42_ua = $&i_n042
let i_n044 = -1e6*i(vn044)
echo nfet_01v8_lvt_w0.44_ua = $&i_n044
let i_n0465 = -1e6*i(vn0465)
echo nfet_01v8_lvt_w0.465_ua = $&i_n0465
let i_p042 = -1e6*i(vp042)
echo pfet_01v8_w0.42_ua = $&i_p042
let i_p060 = -1e6*i(vp060)
echo pfet_01v8_w0.6_ua = $&i_p060
let i_p0655 = -1e6*i(vp0655)
echo pfet_01v8_w0.655_ua = $&i_p0655
let i_p070 = -1e6*i(vp070)
echo pfet_01v8_w0.7_ua = $&i_p070
let i_p080 = -1e6*i(vp080)
echo pfet_01v8_w0.8_ua = $&i_p080
let i_p0825 = -1e6*i(vp0825)
echo pfet_01v8_w0.825_ua = $&i_p0825
let i_p0995 = -1e6*i(vp0995)
echo pfet_01v8_w0.995_ua = $&i_p0995
let i_p100 = -1e6*i(vp100)
echo pfet_01v8_w1.0_ua = $&i_p100
let i_p1165 = -1e6*i(vp1165)
echo pfet_01v8_w1.165_ua = $&i_p1165
let i_p1235 = -1e6*i(vp1235)
echo pfet_01v8_w1.235_ua = $&i_p1235
quit
.endc

.end
