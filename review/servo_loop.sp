loop gain of the preamplifier's DC servo, arm high and low
* ------------------------------------------------------------------------------
* servo_loop.sp    loop gain of the preamplifier servo
* ------------------------------------------------------------------------------

.param code  = 8
.param rng   = 0
.param armed = 1

.include cells/gw_amp.spice
.include cells/gw_core.spice

* supply, pwr held high, arm set by armed
vdd    vdd    0      {vdd}
vpwr   pwrs   0      {vdd}
rpwr   pwrs   pwr    1k
varm   arms   0      {vdd*armed}
rarm   arms   arm    1k
.include benches/include/code.sp

.include benches/include/front_end.sp
vtone  src    fe     dc 0 ac 1

* ==============================================================================
* Channel, the servo's sensing input apart
* ==============================================================================
xbias  vdd 0 pwr vcm ready ib_tune ib_amp ib_bp ib_lp ib_det           gw_bias
xtune  vdd 0 pwr ib_tune c3 c2 c1 c0 vcm va vb vcg                     gw_tune
xampn  0 vin amp ap an va vb                                           gw_amp_net
xamp   vdd 0 ap an amp ib_amp vcm vcg pwr                              gw_otra cw=12.9u ibr=1 lcg=4u wo1=3.8u wsf=4u
xamps  vdd 0 amps ap an ib_amp vcm arm pwr                             gw_servo
xcore  vdd 0 amp bp lp range va vb ib_bp ib_lp vcm vcg pwr             gw_core
xdet   vdd 0 bp arm det ib_det                                         gw_detect

* The servo senses amp with a gate only, so one voltage source breaks its loop.
vps    amps   amp    dc 0 ac 1

* operating-point guards (design notes, section 31)
.option rshunt=1e12

.control
set num_threads=1
optran 1 1 1 200n 2m 0

* arm high, code 0
alterparam armed = 1
alterparam code = 0
reset
alter vtone acmag=0
ac dec 40 0.1 10meg
let t = -v(amp)/v(amps)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fu when tm=1 fall=1
meas ac pu find tp when tm=1 fall=1
meas ac tdc find tm at=1
let fu_slow_code0_hz = fu
let pm_slow_code0_deg = 180 + pu
let dc_slow_code0_db = 20*log10(tdc)
echo "fu_slow_code0_hz = $&fu_slow_code0_hz"
echo "pm_slow_code0_deg = $&pm_slow_code0_deg"
echo "dc_slow_code0_db = $&dc_slow_code0_db"

* arm high, code 8
alterparam armed = 1
alterparam code = 8
reset
alter vtone acmag=0
ac dec 40 0.1 10meg
let t = -v(amp)/v(amps)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fu when tm=1 fall=1
meas ac pu find tp when tm=1 fall=1
meas ac tdc find tm at=1
let fu_slow_code8_hz = fu
let pm_slow_code8_deg = 180 + pu
let dc_slow_code8_db = 20*log10(tdc)
echo "fu_slow_code8_hz = $&fu_slow_code8_hz"
echo "pm_slow_code8_deg = $&pm_slow_code8_deg"
echo "dc_slow_code8_db = $&dc_slow_code8_db"

* arm high, code 15
alterparam armed = 1
alterparam code = 15
reset
alter vtone acmag=0
ac dec 40 0.1 10meg
let t = -v(amp)/v(amps)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fu when tm=1 fall=1
meas ac pu find tp when tm=1 fall=1
meas ac tdc find tm at=1
let fu_slow_code15_hz = fu
let pm_slow_code15_deg = 180 + pu
let dc_slow_code15_db = 20*log10(tdc)
echo "fu_slow_code15_hz = $&fu_slow_code15_hz"
echo "pm_slow_code15_deg = $&pm_slow_code15_deg"
echo "dc_slow_code15_db = $&dc_slow_code15_db"

* arm low, code 0
alterparam armed = 0
alterparam code = 0
reset
alter vtone acmag=0
ac dec 40 0.1 10meg
let t = -v(amp)/v(amps)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fu when tm=1 fall=1
meas ac pu find tp when tm=1 fall=1
meas ac tdc find tm at=1
let fu_fast_code0_hz = fu
let pm_fast_code0_deg = 180 + pu
let dc_fast_code0_db = 20*log10(tdc)
echo "fu_fast_code0_hz = $&fu_fast_code0_hz"
echo "pm_fast_code0_deg = $&pm_fast_code0_deg"
echo "dc_fast_code0_db = $&dc_fast_code0_db"

* arm low, code 8
alterparam armed = 0
alterparam code = 8
reset
alter vtone acmag=0
ac dec 40 0.1 10meg
let t = -v(amp)/v(amps)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fu when tm=1 fall=1
meas ac pu find tp when tm=1 fall=1
meas ac tdc find tm at=1
let fu_fast_code8_hz = fu
let pm_fast_code8_deg = 180 + pu
let dc_fast_code8_db = 20*log10(tdc)
echo "fu_fast_code8_hz = $&fu_fast_code8_hz"
echo "pm_fast_code8_deg = $&pm_fast_code8_deg"
echo "dc_fast_code8_db = $&dc_fast_code8_db"

* arm low, code 15
alterparam armed = 0
alterparam code = 15
reset
alter vtone acmag=0
ac dec 40 0.1 10meg
let t = -v(amp)/v(amps)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fu when tm=1 fall=1
meas ac pu find tp when tm=1 fall=1
meas ac tdc find tm at=1
let fu_fast_code15_hz = fu
let pm_fast_code15_deg = 180 + pu
let dc_fast_code15_db = 20*log10(tdc)
echo "fu_fast_code15_hz = $&fu_fast_code15_hz"
echo "pm_fast_code15_deg = $&pm_fast_code15_deg"
echo "dc_fast_code15_db = $&dc_fast_code15_db"
.endc

.end
