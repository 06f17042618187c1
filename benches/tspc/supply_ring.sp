* widedrive supply ring under a 500 MHz clock load, Cd = 4 Cs against f0 near 750 MHz

.param vdd = 1.8
.param twopi = 6.283185307179586
.param lrail = 10n
.param rrail = 0.5
.param period = 2n

* Cs is fixed so that Cd = 4 Cs puts f0 at 1 GHz
.param cs = {1/(4*(twopi*1g)**2*2*lrail)}
.param f0 = 1g
.param cd = {1/((twopi*f0)**2*2*lrail)}

* 20 ps edges and a 40 ps top, so each pulse carries 60 ps x ipk = Cs Vdd
.param ipk = {cs*vdd/60p}
vshape shape 0 pulse(0 1 1n 20p 20p 40p {period})
rshape shape 0 1meg

* fixed charge per edge
vsa vsa 0 {vdd}
lpa vsa npa {lrail}
rpa npa vpwra {rrail}
lga 0 nga {lrail}
rga nga vgnda {rrail}
cda vpwra vgnda {cd}
ba vpwra vgnda i = {ipk}*v(shape)

* the same pulse scaled by the rail voltage present
vsb vsb 0 {vdd}
lpb vsb npb {lrail}
rpb npb vpwrb {rrail}
lgb 0 ngb {lrail}
rgb ngb vgndb {rrail}
cdb vpwrb vgndb {cd}
bb vpwrb vgndb i = {ipk/vdd}*v(shape)*v(vpwrb,vgndb)

.tran 1p 97n 0 2p

.control
set num_threads=1
let cs_ff = 1e15/(4*(2*pi*1e9)^2*2*10n)
echo cs_ff = $&cs_ff

* five edges by 11 ns, 48 cycles by 97 ns
foreach f 1000 750 700 800
  alterparam f0 = {$f*1e6}
  reset
  run
  let cd_ff = 1e15*@cda[capacitance]
  let bound_mv = 1e3*1.8*cs_ff/(2*(cd_ff+cs_ff))
  let ga = 1e3*v(vgnda)
  let pa = 1e3*(1.8-v(vpwra))
  let gb = 1e3*v(vgndb)
  meas tran edge1 max ga from=1n to=3n
  meas tran edge5 max ga from=1n to=11n
  meas tran run48 max ga from=1n to=97n
  meas tran vpwr5 max pa from=1n to=11n
  meas tran scaled1 max gb from=1n to=3n
  meas tran scaled5 max gb from=1n to=11n
  echo f0_mhz = $f
  echo cd_ff_f$f = $&cd_ff
  echo bound_mv_f$f = $&bound_mv
  echo bounce_edge1_mv_f$f = $&edge1
  echo bounce_edge5_mv_f$f = $&edge5
  echo bounce_run48_mv_f$f = $&run48
  echo droop_edge5_mv_f$f = $&vpwr5
  echo bounce_scaled_edge1_mv_f$f = $&scaled1
  echo bounce_scaled_edge5_mv_f$f = $&scaled5
end
quit
.endc

.end
