phase margin of every OTRA loop
* ------------------------------------------------------------------------------
* loops.sp         loop gain of each OTRA in its feedback
* ------------------------------------------------------------------------------

.param code = 8
.param rng  = 0

.include cells/gw_amp.spice
.include cells/gw_core.spice

.include benches/include/pins.sp
.include benches/include/front_end.sp
vtone  src    fe     dc 0 ac 1

* ==============================================================================
* Channel, each OTRA output opened
* ==============================================================================
xbias  vdd 0 pwr vcm ready ib_tune ib_amp ib_bp ib_lp ib_det           gw_bias
xtune  vdd 0 pwr ib_tune c3 c2 c1 c0 vcm va vb vcg                     gw_tune
xampn  0 vin amp ap an va vb                                           gw_amp_net
xampo  vdd 0 ap an ampo ib_amp vcm vcg pwr                             gw_otra cw=12.9u ibr=1 lcg=4u wo1=3.8u wsf=4u
xamps  vdd 0 amp ap an ib_amp vcm arm pwr                              gw_servo
xcoren vdd 0 amp bp lp p1 n1 p2 n2 range va vb vcm                     gw_core_net
xbpo   vdd 0 p1 n1 bpo ib_bp vcm vcg pwr                               gw_otra
xlpo   vdd 0 p2 n2 lpo ib_lp vcm vcg pwr                               gw_otra
xdet   vdd 0 bp arm det ib_det                                         gw_detect

* ==============================================================================
* Probes
* ==============================================================================
* Each OTRA output reaches its load through a zero-volt source, beside a
* current source into the load side (voltage and current injection).
vpa    ampo   amp    dc 0 ac 0
ipa    0      amp    dc 0 ac 0
vpb    bpo    bp     dc 0 ac 0
ipb    0      bp     dc 0 ac 0
vpl    lpo    lp     dc 0 ac 0
ipl    0      lp     dc 0 ac 0

* operating-point guards (design notes, section 31)
.option rshunt=1e12

.control
set num_threads=1
optran 1 1 1 200n 2m 0

* T = (i2 - v1)/(v1 - 1 - i2): v1 with the voltage probe driven, i2 the
* probe current with the current probe driven. The gain margin is read
* at the largest |T| beyond crossover where the phase is below -180
* degrees, or at 1 GHz, a lower bound, where the phase never gets there.
alter vtone acmag=0

* amp
alter vpa acmag=1
ac dec 40 1k 1g
let v1_amp = v(amp)
alter vpa acmag=0
alter ipa acmag=1
ac dec 40 1k 1g
alter ipa acmag=0
let t_amp = (i(vpa) - ac1.v1_amp)/(ac1.v1_amp - 1 - i(vpa))
let tm_amp = mag(t_amp)
let tp_amp = 180/pi*cph(t_amp)
meas ac fc_amp_hz when tm_amp=1 fall=last
meas ac pc_amp find tp_amp when tm_amp=1 fall=last
let pm_amp_deg = 180 + pc_amp
echo "pm_amp_deg = $&pm_amp_deg"
let df = real(frequency) - fc_amp_hz
let dp = tp_amp + 180
let beyond = 0.5*(1 + df/(abs(df) + 1e-30))
let below = 0.5*(1 - dp/(abs(dp) + 1e-30))
let tm180 = vecmax(tm_amp*beyond*below)
if tm180 eq 0
  let tm180 = tm_amp[length(tm_amp) - 1]
end
let gm_amp_db = -20*log10(tm180)
echo "gm_amp_db = $&gm_amp_db"

* bp_25k
alterparam rng = 0
reset
alter vtone acmag=0
alter vpb acmag=1
ac dec 40 1k 1g
let v1_bp_25k = v(bp)
alter vpb acmag=0
alter ipb acmag=1
ac dec 40 1k 1g
alter ipb acmag=0
let t_bp_25k = (i(vpb) - ac3.v1_bp_25k)/(ac3.v1_bp_25k - 1 - i(vpb))
let tm_bp_25k = mag(t_bp_25k)
let tp_bp_25k = 180/pi*cph(t_bp_25k)
meas ac fc_bp_25k_hz when tm_bp_25k=1 fall=last
meas ac pc_bp_25k find tp_bp_25k when tm_bp_25k=1 fall=last
let pm_bp_25k_deg = 180 + pc_bp_25k
echo "pm_bp_25k_deg = $&pm_bp_25k_deg"
let df = real(frequency) - fc_bp_25k_hz
let dp = tp_bp_25k + 180
let beyond = 0.5*(1 + df/(abs(df) + 1e-30))
let below = 0.5*(1 - dp/(abs(dp) + 1e-30))
let tm180 = vecmax(tm_bp_25k*beyond*below)
if tm180 eq 0
  let tm180 = tm_bp_25k[length(tm_bp_25k) - 1]
end
let gm_bp_25k_db = -20*log10(tm180)
echo "gm_bp_25k_db = $&gm_bp_25k_db"

* lp_25k
alterparam rng = 0
reset
alter vtone acmag=0
alter vpl acmag=1
ac dec 40 1k 1g
let v1_lp_25k = v(lp)
alter vpl acmag=0
alter ipl acmag=1
ac dec 40 1k 1g
alter ipl acmag=0
let t_lp_25k = (i(vpl) - ac5.v1_lp_25k)/(ac5.v1_lp_25k - 1 - i(vpl))
let tm_lp_25k = mag(t_lp_25k)
let tp_lp_25k = 180/pi*cph(t_lp_25k)
meas ac fc_lp_25k_hz when tm_lp_25k=1 fall=last
meas ac pc_lp_25k find tp_lp_25k when tm_lp_25k=1 fall=last
let pm_lp_25k_deg = 180 + pc_lp_25k
echo "pm_lp_25k_deg = $&pm_lp_25k_deg"
let df = real(frequency) - fc_lp_25k_hz
let dp = tp_lp_25k + 180
let beyond = 0.5*(1 + df/(abs(df) + 1e-30))
let below = 0.5*(1 - dp/(abs(dp) + 1e-30))
let tm180 = vecmax(tm_lp_25k*beyond*below)
if tm180 eq 0
  let tm180 = tm_lp_25k[length(tm_lp_25k) - 1]
end
let gm_lp_25k_db = -20*log10(tm180)
echo "gm_lp_25k_db = $&gm_lp_25k_db"

* bp_100k
alterparam rng = 1
reset
alter vtone acmag=0
alter vpb acmag=1
ac dec 40 1k 1g
let v1_bp_100k = v(bp)
alter vpb acmag=0
alter ipb acmag=1
ac dec 40 1k 1g
alter ipb acmag=0
let t_bp_100k = (i(vpb) - ac7.v1_bp_100k)/(ac7.v1_bp_100k - 1 - i(vpb))
let tm_bp_100k = mag(t_bp_100k)
let tp_bp_100k = 180/pi*cph(t_bp_100k)
meas ac fc_bp_100k_hz when tm_bp_100k=1 fall=last
meas ac pc_bp_100k find tp_bp_100k when tm_bp_100k=1 fall=last
let pm_bp_100k_deg = 180 + pc_bp_100k
echo "pm_bp_100k_deg = $&pm_bp_100k_deg"
let df = real(frequency) - fc_bp_100k_hz
let dp = tp_bp_100k + 180
let beyond = 0.5*(1 + df/(abs(df) + 1e-30))
let below = 0.5*(1 - dp/(abs(dp) + 1e-30))
let tm180 = vecmax(tm_bp_100k*beyond*below)
if tm180 eq 0
  let tm180 = tm_bp_100k[length(tm_bp_100k) - 1]
end
let gm_bp_100k_db = -20*log10(tm180)
echo "gm_bp_100k_db = $&gm_bp_100k_db"

* lp_100k
alterparam rng = 1
reset
alter vtone acmag=0
alter vpl acmag=1
ac dec 40 1k 1g
let v1_lp_100k = v(lp)
alter vpl acmag=0
alter ipl acmag=1
ac dec 40 1k 1g
alter ipl acmag=0
let t_lp_100k = (i(vpl) - ac9.v1_lp_100k)/(ac9.v1_lp_100k - 1 - i(vpl))
let tm_lp_100k = mag(t_lp_100k)
let tp_lp_100k = 180/pi*cph(t_lp_100k)
meas ac fc_lp_100k_hz when tm_lp_100k=1 fall=last
meas ac pc_lp_100k find tp_lp_100k when tm_lp_100k=1 fall=last
let pm_lp_100k_deg = 180 + pc_lp_100k
echo "pm_lp_100k_deg = $&pm_lp_100k_deg"
let df = real(frequency) - fc_lp_100k_hz
let dp = tp_lp_100k + 180
let beyond = 0.5*(1 + df/(abs(df) + 1e-30))
let below = 0.5*(1 - dp/(abs(dp) + 1e-30))
let tm180 = vecmax(tm_lp_100k*beyond*below)
if tm180 eq 0
  let tm180 = tm_lp_100k[length(tm_lp_100k) - 1]
end
let gm_lp_100k_db = -20*log10(tm180)
echo "gm_lp_100k_db = $&gm_lp_100k_db"

* closed-loop bandwidth of the preamplifier from vin
alterparam rng = 0
reset
alter vtone acmag=1
ac dec 40 1k 10meg
let ga = mag(v(amp)/v(vin))
meas ac ga1k find ga at=1k
let gah = ga1k/sqrt(2)
meas ac amp_bw_hz when ga=gah fall=1
.endc

.end
