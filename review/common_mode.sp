common-mode injection into every OTRA
* ------------------------------------------------------------------------------
* common_mode.sp   OTRA common-mode input regulation
* ------------------------------------------------------------------------------

.param code = 8
.param rng  = 0

.include cells/gw_amp.spice
.include cells/gw_core.spice

.include benches/include/pins.sp
.include benches/include/front_end.sp
vtone  src    fe     dc 0 ac 1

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

* ==============================================================================
* Common-mode injection
* ==============================================================================
* The same current into both inputs of each OTRA: 1 uA into the core's, whose
* branches carry 4 uA, and 0.25 uA into the preamplifier's, whose carry 1 uA.
iap    0      ap     dc 0 ac 0
ian    0      an     dc 0 ac 0
ip1    0      p1     dc 0 ac 0
in1    0      n1     dc 0 ac 0
ip2    0      p2     dc 0 ac 0
in2    0      n2     dc 0 ac 0

* operating-point guards (design notes, section 31)
.option rshunt=1e12

.control
set num_threads=1
optran 1 1 1 200n 2m 0
alter vtone acmag=0
op
let rest_ap = v(ap)
let rest_an = v(an)
let rest_p1 = v(p1)
let rest_n1 = v(n1)
let rest_p2 = v(p2)
let rest_n2 = v(n2)
alter iap dc=0.25u
alter ian dc=0.25u
alter ip1 dc=1u
alter in1 dc=1u
alter ip2 dc=1u
alter in2 dc=1u
op
let shift_amp = 1000*max(abs(v(ap) - op1.rest_ap), abs(v(an) - op1.rest_an))
echo "cm_shift_amp_mv = $&shift_amp"
let shift_bp = 1000*max(abs(v(p1) - op1.rest_p1), abs(v(n1) - op1.rest_n1))
echo "cm_shift_bp_mv = $&shift_bp"
let shift_lp = 1000*max(abs(v(p2) - op1.rest_p2), abs(v(n2) - op1.rest_n2))
echo "cm_shift_lp_mv = $&shift_lp"
alter iap dc=0
alter ian dc=0
alter ip1 dc=0
alter in1 dc=0
alter ip2 dc=0
alter in2 dc=0
alter ip1 acmag=1
alter in1 acmag=1
ac lin 1 100k 100k
let z_bp = mag(v(p1) + v(n1))/2
echo "cm_ohm_bp_100k = $&z_bp"
alter ip1 acmag=0
alter in1 acmag=0
alter ip2 acmag=1
alter in2 acmag=1
ac lin 1 100k 100k
let z_lp = mag(v(p2) + v(n2))/2
echo "cm_ohm_lp_100k = $&z_lp"
.endc

.end
