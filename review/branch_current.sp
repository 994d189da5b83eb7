input-branch current of the core OTRAs under a tone
* ------------------------------------------------------------------------------
* branch_current.sp input branches of the core OTRAs
* ------------------------------------------------------------------------------

* OSDI device currents cannot be saved in a transient, so a common-gate input
* device that cuts off shows as an excursion of its input from vcm.

.param code    = 8
.param rng     = 0
.param tone_mv = 2

.include cells/gw_amp.spice
.include cells/gw_core.spice

.include benches/include/pins.sp
.include benches/include/front_end.sp
vtone  src    fe     dc 0 sin(0 {tone_mv*1m} 25k)

* ==============================================================================
* Channel, the OTRAs apart from their networks
* ==============================================================================
xbias  vdd 0 pwr vcm ready ib_tune ib_amp ib_bp ib_lp ib_det           gw_bias
xtune  vdd 0 pwr ib_tune c3 c2 c1 c0 vcm va vb vcg                     gw_tune
xampn  0 vin amp ap an va vb                                           gw_amp_net
xamp   vdd 0 ap an amp ib_amp vcm vcg pwr                              gw_otra cw=12.9u ibr=1 lcg=4u wo1=3.8u wsf=4u
xamps  vdd 0 amp ap an ib_amp vcm arm pwr                              gw_servo
xcoren vdd 0 amp bp lp p1 n1 p2 n2 range va vb vcm                     gw_core_net
xbp    vdd 0 p1 n1 bp ib_bp vcm vcg pwr                                gw_otra
xlp    vdd 0 p2 n2 lp ib_lp vcm vcg pwr                                gw_otra
xdet   vdd 0 bp arm det ib_det                                         gw_detect

* operating-point guards (design notes, section 31)
.option rshunt=1e12

.control
set num_threads=1
optran 1 1 1 200n 2m 0
alterparam tone_mv = 2
reset
save v(p1) v(n1) v(p2) v(n2) v(vcm)
tran 0.5u 1m 0 0.5u
let dev_p1_2mv = abs(v(p1) - v(vcm))
meas tran x_p1_2mv max dev_p1_2mv from=0.6m to=1m
let mv_p1_2mv = 1000*x_p1_2mv
echo "input_excursion_p1_2mv = $&mv_p1_2mv"
let dev_n1_2mv = abs(v(n1) - v(vcm))
meas tran x_n1_2mv max dev_n1_2mv from=0.6m to=1m
let mv_n1_2mv = 1000*x_n1_2mv
echo "input_excursion_n1_2mv = $&mv_n1_2mv"
let dev_p2_2mv = abs(v(p2) - v(vcm))
meas tran x_p2_2mv max dev_p2_2mv from=0.6m to=1m
let mv_p2_2mv = 1000*x_p2_2mv
echo "input_excursion_p2_2mv = $&mv_p2_2mv"
let dev_n2_2mv = abs(v(n2) - v(vcm))
meas tran x_n2_2mv max dev_n2_2mv from=0.6m to=1m
let mv_n2_2mv = 1000*x_n2_2mv
echo "input_excursion_n2_2mv = $&mv_n2_2mv"
alterparam tone_mv = 10
reset
save v(p1) v(n1) v(p2) v(n2) v(vcm)
tran 0.5u 1m 0 0.5u
let dev_p1_10mv = abs(v(p1) - v(vcm))
meas tran x_p1_10mv max dev_p1_10mv from=0.6m to=1m
let mv_p1_10mv = 1000*x_p1_10mv
echo "input_excursion_p1_10mv = $&mv_p1_10mv"
let dev_n1_10mv = abs(v(n1) - v(vcm))
meas tran x_n1_10mv max dev_n1_10mv from=0.6m to=1m
let mv_n1_10mv = 1000*x_n1_10mv
echo "input_excursion_n1_10mv = $&mv_n1_10mv"
let dev_p2_10mv = abs(v(p2) - v(vcm))
meas tran x_p2_10mv max dev_p2_10mv from=0.6m to=1m
let mv_p2_10mv = 1000*x_p2_10mv
echo "input_excursion_p2_10mv = $&mv_p2_10mv"
let dev_n2_10mv = abs(v(n2) - v(vcm))
meas tran x_n2_10mv max dev_n2_10mv from=0.6m to=1m
let mv_n2_10mv = 1000*x_n2_10mv
echo "input_excursion_n2_10mv = $&mv_n2_10mv"
.endc

.end
