bandpass response and f0 over the sixteen codes
* ------------------------------------------------------------------------------
* response.sp    bandpass response over the trim codes
* ------------------------------------------------------------------------------

.param code = 8
.param rng  = 0
.param b3   = {floor(code/8)}
.param b2   = {floor(code/4) - 2*floor(code/8)}
.param b1   = {floor(code/2) - 2*floor(code/4)}
.param b0   = {code - 2*floor(code/2)}

* ==============================================================================
* Supply, logic pins and trim code
* ==============================================================================
vdd    vdd    0      {vdd}
vpwr   pwrs   0      {vdd}
rpwr   pwrs   pwr    1k
varm   arms   0      {vdd}
rarm   arms   arm    1k
vrng   rngs   0      {vdd*rng}
rrng   rngs   range  1k
vc3    c3s    0      {vdd*b3}
vc2    c2s    0      {vdd*b2}
vc1    c1s    0      {vdd*b1}
vc0    c0s    0      {vdd*b0}
rc3    c3s    c3     1k
rc2    c2s    c2     1k
rc1    c1s    c1     1k
rc0    c0s    c0     1k

* ==============================================================================
* Front end: tone on vcm through 50 kOhm
* ==============================================================================
efe    fe     0      vcm    0      1
vtone  src    fe     dc 0 ac 1
rsrc   src    vin    50k

* ==============================================================================
* Channel blocks
* ==============================================================================
xbias  vdd 0 pwr vcm ready ib_tune ib_amp ib_bp ib_lp ib_det           gw_bias
xtune  vdd 0 pwr ib_tune c3 c2 c1 c0 vcm va vb vcg                     gw_tune
xamp   vdd 0 vin amp va vb ib_amp vcm vcg pwr arm                      gw_amp
xcore  vdd 0 amp bp lp range va vb ib_bp ib_lp vcm vcg pwr            gw_core
xdet   vdd 0 bp arm det ib_det                                         gw_detect

.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
optran 1 1 1 200n 2m 0
let k = 0
while k lt 16
  alterparam code = $&k
  reset
  ac dec 50 2.5k 1meg
  let g = mag(v(bp))
  meas ac gmax max g
  let gh = gmax/sqrt(2)
  meas ac flo when g=gh rise=1
  meas ac fhi when g=gh fall=1
  let f0k = sqrt(flo*fhi)
  echo "f0_code$&k = $&f0k"
  echo "gain_code$&k = $&gmax"
  wrdata response_$&k.txt g
  let k = k + 1
end
.endc
.end
