Q, f0 and centre gain with the source DC off vcm and amp forced
* ------------------------------------------------------------------------------
* offset.sp        trim search with the source DC off vcm
* ------------------------------------------------------------------------------

.param code       = 8
.param rng        = 0
.param vin_offset = 0
.param iforce     = 0

.include benches/include/pins.sp
.include benches/include/front_end.sp
vtone  src    fe     dc {vin_offset} ac 1
.include benches/include/chain.sp

* Current into the preamplifier's non-inverting virtual ground. 70 nA moves
* amp by 95 mV at the top code (G2 of 0.7 uS) and by 140 mV at code 8.
iforce 0      xamp.inp dc {iforce}

* operating-point guards (design notes, section 31)
.option rshunt=1e12

.control
set num_threads=1
optran 1 1 1 200n 2m 0
set bandpass = bp

* figures carried across analyses
let target_hz = 0
let low_hz = 0
let high_hz = 0
let code_best = 0
let err_best = 0
let f0_best = 0
let q_best = 0
let gain_best = 0
let f0_code8 = 0
let step = 0
let k = 0
let searching = 0
let gain_25k_m20 = 0
let gain_25k_m10 = 0
let gain_25k_zero = 0
let gain_25k_p10 = 0
let gain_25k_p20 = 0
let gain_25k_force_down = 0
let gain_25k_force_up = 0
let gain_100k_m20 = 0
let gain_100k_m10 = 0
let gain_100k_zero = 0
let gain_100k_p10 = 0
let gain_100k_p20 = 0
let gain_100k_force_down = 0
let gain_100k_force_up = 0

* 25k range
alterparam rng = 0
alterparam vin_offset = -0.02
alterparam iforce = 0
let target_hz = 25e3
.endc

.include benches/include/search.sp

.control
let gain_25k_m20 = gain_best
echo "code_25k_m20 = $&code_best"
echo "f0_25k_m20_hz = $&f0_best"
echo "q_25k_m20 = $&q_best"
echo "gain_25k_m20_vv = $&gain_best"
alterparam code = $&code_best
reset
op
let amp_25k_m20_mv = 1000*(v(amp) - v(vcm))
let lp_25k_m20_mv = 1000*(v(lp) - v(vcm))
echo "amp_25k_m20_mv = $&amp_25k_m20_mv"
echo "lp_25k_m20_mv = $&lp_25k_m20_mv"
alterparam vin_offset = -0.01
alterparam iforce = 0
let target_hz = 25e3
.endc

.include benches/include/search.sp

.control
let gain_25k_m10 = gain_best
echo "code_25k_m10 = $&code_best"
echo "f0_25k_m10_hz = $&f0_best"
echo "q_25k_m10 = $&q_best"
echo "gain_25k_m10_vv = $&gain_best"
alterparam code = $&code_best
reset
op
let amp_25k_m10_mv = 1000*(v(amp) - v(vcm))
let lp_25k_m10_mv = 1000*(v(lp) - v(vcm))
echo "amp_25k_m10_mv = $&amp_25k_m10_mv"
echo "lp_25k_m10_mv = $&lp_25k_m10_mv"
alterparam vin_offset = 0
alterparam iforce = 0
let target_hz = 25e3
.endc

.include benches/include/search.sp

.control
let gain_25k_zero = gain_best
echo "code_25k_zero = $&code_best"
echo "f0_25k_zero_hz = $&f0_best"
echo "q_25k_zero = $&q_best"
echo "gain_25k_zero_vv = $&gain_best"
alterparam code = $&code_best
reset
op
let amp_25k_zero_mv = 1000*(v(amp) - v(vcm))
let lp_25k_zero_mv = 1000*(v(lp) - v(vcm))
echo "amp_25k_zero_mv = $&amp_25k_zero_mv"
echo "lp_25k_zero_mv = $&lp_25k_zero_mv"
alterparam vin_offset = 0.01
alterparam iforce = 0
let target_hz = 25e3
.endc

.include benches/include/search.sp

.control
let gain_25k_p10 = gain_best
echo "code_25k_p10 = $&code_best"
echo "f0_25k_p10_hz = $&f0_best"
echo "q_25k_p10 = $&q_best"
echo "gain_25k_p10_vv = $&gain_best"
alterparam code = $&code_best
reset
op
let amp_25k_p10_mv = 1000*(v(amp) - v(vcm))
let lp_25k_p10_mv = 1000*(v(lp) - v(vcm))
echo "amp_25k_p10_mv = $&amp_25k_p10_mv"
echo "lp_25k_p10_mv = $&lp_25k_p10_mv"
alterparam vin_offset = 0.02
alterparam iforce = 0
let target_hz = 25e3
.endc

.include benches/include/search.sp

.control
let gain_25k_p20 = gain_best
echo "code_25k_p20 = $&code_best"
echo "f0_25k_p20_hz = $&f0_best"
echo "q_25k_p20 = $&q_best"
echo "gain_25k_p20_vv = $&gain_best"
alterparam code = $&code_best
reset
op
let amp_25k_p20_mv = 1000*(v(amp) - v(vcm))
let lp_25k_p20_mv = 1000*(v(lp) - v(vcm))
echo "amp_25k_p20_mv = $&amp_25k_p20_mv"
echo "lp_25k_p20_mv = $&lp_25k_p20_mv"
alterparam vin_offset = 0
alterparam iforce = -7e-08
let target_hz = 25e3
.endc

.include benches/include/search.sp

.control
let gain_25k_force_down = gain_best
echo "code_25k_force_down = $&code_best"
echo "f0_25k_force_down_hz = $&f0_best"
echo "q_25k_force_down = $&q_best"
echo "gain_25k_force_down_vv = $&gain_best"
alterparam code = $&code_best
reset
op
let amp_25k_force_down_mv = 1000*(v(amp) - v(vcm))
let lp_25k_force_down_mv = 1000*(v(lp) - v(vcm))
echo "amp_25k_force_down_mv = $&amp_25k_force_down_mv"
echo "lp_25k_force_down_mv = $&lp_25k_force_down_mv"
alterparam vin_offset = 0
alterparam iforce = 7e-08
let target_hz = 25e3
.endc

.include benches/include/search.sp

.control
let gain_25k_force_up = gain_best
echo "code_25k_force_up = $&code_best"
echo "f0_25k_force_up_hz = $&f0_best"
echo "q_25k_force_up = $&q_best"
echo "gain_25k_force_up_vv = $&gain_best"
alterparam code = $&code_best
reset
op
let amp_25k_force_up_mv = 1000*(v(amp) - v(vcm))
let lp_25k_force_up_mv = 1000*(v(lp) - v(vcm))
echo "amp_25k_force_up_mv = $&amp_25k_force_up_mv"
echo "lp_25k_force_up_mv = $&lp_25k_force_up_mv"

* centre gain against its value with the source at vcm
let ratio = gain_25k_m20/gain_25k_zero
echo "gain_ratio_25k_m20 = $&ratio"
let ratio = gain_25k_m10/gain_25k_zero
echo "gain_ratio_25k_m10 = $&ratio"
let ratio = gain_25k_p10/gain_25k_zero
echo "gain_ratio_25k_p10 = $&ratio"
let ratio = gain_25k_p20/gain_25k_zero
echo "gain_ratio_25k_p20 = $&ratio"
let ratio = gain_25k_force_down/gain_25k_zero
echo "gain_ratio_25k_force_down = $&ratio"
let ratio = gain_25k_force_up/gain_25k_zero
echo "gain_ratio_25k_force_up = $&ratio"

* 100k range
alterparam rng = 1
alterparam vin_offset = -0.02
alterparam iforce = 0
let target_hz = 100e3
.endc

.include benches/include/search.sp

.control
let gain_100k_m20 = gain_best
echo "code_100k_m20 = $&code_best"
echo "f0_100k_m20_hz = $&f0_best"
echo "q_100k_m20 = $&q_best"
echo "gain_100k_m20_vv = $&gain_best"
alterparam code = $&code_best
reset
op
let amp_100k_m20_mv = 1000*(v(amp) - v(vcm))
let lp_100k_m20_mv = 1000*(v(lp) - v(vcm))
echo "amp_100k_m20_mv = $&amp_100k_m20_mv"
echo "lp_100k_m20_mv = $&lp_100k_m20_mv"
alterparam vin_offset = -0.01
alterparam iforce = 0
let target_hz = 100e3
.endc

.include benches/include/search.sp

.control
let gain_100k_m10 = gain_best
echo "code_100k_m10 = $&code_best"
echo "f0_100k_m10_hz = $&f0_best"
echo "q_100k_m10 = $&q_best"
echo "gain_100k_m10_vv = $&gain_best"
alterparam code = $&code_best
reset
op
let amp_100k_m10_mv = 1000*(v(amp) - v(vcm))
let lp_100k_m10_mv = 1000*(v(lp) - v(vcm))
echo "amp_100k_m10_mv = $&amp_100k_m10_mv"
echo "lp_100k_m10_mv = $&lp_100k_m10_mv"
alterparam vin_offset = 0
alterparam iforce = 0
let target_hz = 100e3
.endc

.include benches/include/search.sp

.control
let gain_100k_zero = gain_best
echo "code_100k_zero = $&code_best"
echo "f0_100k_zero_hz = $&f0_best"
echo "q_100k_zero = $&q_best"
echo "gain_100k_zero_vv = $&gain_best"
alterparam code = $&code_best
reset
op
let amp_100k_zero_mv = 1000*(v(amp) - v(vcm))
let lp_100k_zero_mv = 1000*(v(lp) - v(vcm))
echo "amp_100k_zero_mv = $&amp_100k_zero_mv"
echo "lp_100k_zero_mv = $&lp_100k_zero_mv"
alterparam vin_offset = 0.01
alterparam iforce = 0
let target_hz = 100e3
.endc

.include benches/include/search.sp

.control
let gain_100k_p10 = gain_best
echo "code_100k_p10 = $&code_best"
echo "f0_100k_p10_hz = $&f0_best"
echo "q_100k_p10 = $&q_best"
echo "gain_100k_p10_vv = $&gain_best"
alterparam code = $&code_best
reset
op
let amp_100k_p10_mv = 1000*(v(amp) - v(vcm))
let lp_100k_p10_mv = 1000*(v(lp) - v(vcm))
echo "amp_100k_p10_mv = $&amp_100k_p10_mv"
echo "lp_100k_p10_mv = $&lp_100k_p10_mv"
alterparam vin_offset = 0.02
alterparam iforce = 0
let target_hz = 100e3
.endc

.include benches/include/search.sp

.control
let gain_100k_p20 = gain_best
echo "code_100k_p20 = $&code_best"
echo "f0_100k_p20_hz = $&f0_best"
echo "q_100k_p20 = $&q_best"
echo "gain_100k_p20_vv = $&gain_best"
alterparam code = $&code_best
reset
op
let amp_100k_p20_mv = 1000*(v(amp) - v(vcm))
let lp_100k_p20_mv = 1000*(v(lp) - v(vcm))
echo "amp_100k_p20_mv = $&amp_100k_p20_mv"
echo "lp_100k_p20_mv = $&lp_100k_p20_mv"
alterparam vin_offset = 0
alterparam iforce = -7e-08
let target_hz = 100e3
.endc

.include benches/include/search.sp

.control
let gain_100k_force_down = gain_best
echo "code_100k_force_down = $&code_best"
echo "f0_100k_force_down_hz = $&f0_best"
echo "q_100k_force_down = $&q_best"
echo "gain_100k_force_down_vv = $&gain_best"
alterparam code = $&code_best
reset
op
let amp_100k_force_down_mv = 1000*(v(amp) - v(vcm))
let lp_100k_force_down_mv = 1000*(v(lp) - v(vcm))
echo "amp_100k_force_down_mv = $&amp_100k_force_down_mv"
echo "lp_100k_force_down_mv = $&lp_100k_force_down_mv"
alterparam vin_offset = 0
alterparam iforce = 7e-08
let target_hz = 100e3
.endc

.include benches/include/search.sp

.control
let gain_100k_force_up = gain_best
echo "code_100k_force_up = $&code_best"
echo "f0_100k_force_up_hz = $&f0_best"
echo "q_100k_force_up = $&q_best"
echo "gain_100k_force_up_vv = $&gain_best"
alterparam code = $&code_best
reset
op
let amp_100k_force_up_mv = 1000*(v(amp) - v(vcm))
let lp_100k_force_up_mv = 1000*(v(lp) - v(vcm))
echo "amp_100k_force_up_mv = $&amp_100k_force_up_mv"
echo "lp_100k_force_up_mv = $&lp_100k_force_up_mv"

* centre gain against its value with the source at vcm
let ratio = gain_100k_m20/gain_100k_zero
echo "gain_ratio_100k_m20 = $&ratio"
let ratio = gain_100k_m10/gain_100k_zero
echo "gain_ratio_100k_m10 = $&ratio"
let ratio = gain_100k_p10/gain_100k_zero
echo "gain_ratio_100k_p10 = $&ratio"
let ratio = gain_100k_p20/gain_100k_zero
echo "gain_ratio_100k_p20 = $&ratio"
let ratio = gain_100k_force_down/gain_100k_zero
echo "gain_ratio_100k_force_down = $&ratio"
let ratio = gain_100k_force_up/gain_100k_zero
echo "gain_ratio_100k_force_up = $&ratio"
.endc

.end
