rest levels and lowpass peak under a tone at f0, vin off vcm
* ------------------------------------------------------------------------------
* lowpass_peak.sp  rest levels and lowpass peak, vin off vcm
* ------------------------------------------------------------------------------

* A tone at f0 rings up with a time constant of Q/(pi f0), under four cycles
* at Q = 11, so the last 3 of 20 cycles from rest see the envelope within 1%
* of its end.

.param code       = 8
.param rng        = 0
.param vin_offset = 0
.param tone_mv    = 2
.param ftone      = 25k

.include benches/include/pins.sp
.include benches/include/front_end.sp
vtone  src    fe     dc {vin_offset} ac 1 sin({vin_offset} {tone_mv*1m} {ftone})
.include benches/include/chain.sp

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
let period = 0
let tstep = 0
let t_stop = 0
let t_from = 0
let code_25k = 0
let f0_25k = 0
let code_100k = 0
let f0_100k = 0
let lp_high_v = 0
let lp_low_v = 1e3
let room_mv = 1e3

* rest levels at code 8, the tone source at rest
alterparam vin_offset = -0.01
reset
op
let lp_minus_mv = 1000*(v(lp) - v(vcm))
echo "lp_rest_minus_mv = $&lp_minus_mv"
let bp_minus_mv = 1000*(v(bp) - v(vcm))
echo "bp_rest_minus_mv = $&bp_minus_mv"
let amp_minus_mv = 1000*(v(amp) - v(vcm))
echo "amp_rest_minus_mv = $&amp_minus_mv"
alterparam vin_offset = 0
reset
op
let lp_zero_mv = 1000*(v(lp) - v(vcm))
echo "lp_rest_zero_mv = $&lp_zero_mv"
let bp_zero_mv = 1000*(v(bp) - v(vcm))
echo "bp_rest_zero_mv = $&bp_zero_mv"
let amp_zero_mv = 1000*(v(amp) - v(vcm))
echo "amp_rest_zero_mv = $&amp_zero_mv"
alterparam vin_offset = 0.01
reset
op
let lp_plus_mv = 1000*(v(lp) - v(vcm))
echo "lp_rest_plus_mv = $&lp_plus_mv"
let bp_plus_mv = 1000*(v(bp) - v(vcm))
echo "bp_rest_plus_mv = $&bp_plus_mv"
let amp_plus_mv = 1000*(v(amp) - v(vcm))
echo "amp_rest_plus_mv = $&amp_plus_mv"

* 25k range: best code, then the tone at its f0
alterparam vin_offset = 0
alterparam rng = 0
let target_hz = 25e3
.endc

.include benches/include/search.sp

.control
let code_25k = code_best
let f0_25k = f0_best
echo "code_25k = $&code_25k"
echo "f0_25k_hz = $&f0_25k"
alterparam code = $&code_25k
alterparam ftone = $&f0_25k
alterparam vin_offset = -0.01
reset
let period = 1/f0_25k
let tstep = period/40
let t_stop = 20*period
let t_from = 17*period
tran $&tstep $&t_stop 0 $&tstep
meas tran high_25k_minus max v(lp) from=$&t_from to=$&t_stop
meas tran low_25k_minus min v(lp) from=$&t_from to=$&t_stop
meas tran vb_25k_minus avg v(vb) from=$&t_from to=$&t_stop
echo "lp_high_25k_minus_v = $&high_25k_minus"
echo "lp_low_25k_minus_v = $&low_25k_minus"
let lp_high_v = max(lp_high_v, high_25k_minus)
let lp_low_v = min(lp_low_v, low_25k_minus)
let room_mv = min(room_mv, 1000*(vb_25k_minus - high_25k_minus))
alterparam code = $&code_25k
alterparam ftone = $&f0_25k
alterparam vin_offset = 0.01
reset
let period = 1/f0_25k
let tstep = period/40
let t_stop = 20*period
let t_from = 17*period
tran $&tstep $&t_stop 0 $&tstep
meas tran high_25k_plus max v(lp) from=$&t_from to=$&t_stop
meas tran low_25k_plus min v(lp) from=$&t_from to=$&t_stop
meas tran vb_25k_plus avg v(vb) from=$&t_from to=$&t_stop
echo "lp_high_25k_plus_v = $&high_25k_plus"
echo "lp_low_25k_plus_v = $&low_25k_plus"
let lp_high_v = max(lp_high_v, high_25k_plus)
let lp_low_v = min(lp_low_v, low_25k_plus)
let room_mv = min(room_mv, 1000*(vb_25k_plus - high_25k_plus))

* 100k range: best code, then the tone at its f0
alterparam vin_offset = 0
alterparam rng = 1
let target_hz = 100e3
.endc

.include benches/include/search.sp

.control
let code_100k = code_best
let f0_100k = f0_best
echo "code_100k = $&code_100k"
echo "f0_100k_hz = $&f0_100k"
alterparam code = $&code_100k
alterparam ftone = $&f0_100k
alterparam vin_offset = -0.01
reset
let period = 1/f0_100k
let tstep = period/40
let t_stop = 20*period
let t_from = 17*period
tran $&tstep $&t_stop 0 $&tstep
meas tran high_100k_minus max v(lp) from=$&t_from to=$&t_stop
meas tran low_100k_minus min v(lp) from=$&t_from to=$&t_stop
meas tran vb_100k_minus avg v(vb) from=$&t_from to=$&t_stop
echo "lp_high_100k_minus_v = $&high_100k_minus"
echo "lp_low_100k_minus_v = $&low_100k_minus"
let lp_high_v = max(lp_high_v, high_100k_minus)
let lp_low_v = min(lp_low_v, low_100k_minus)
let room_mv = min(room_mv, 1000*(vb_100k_minus - high_100k_minus))
alterparam code = $&code_100k
alterparam ftone = $&f0_100k
alterparam vin_offset = 0.01
reset
let period = 1/f0_100k
let tstep = period/40
let t_stop = 20*period
let t_from = 17*period
tran $&tstep $&t_stop 0 $&tstep
meas tran high_100k_plus max v(lp) from=$&t_from to=$&t_stop
meas tran low_100k_plus min v(lp) from=$&t_from to=$&t_stop
meas tran vb_100k_plus avg v(vb) from=$&t_from to=$&t_stop
echo "lp_high_100k_plus_v = $&high_100k_plus"
echo "lp_low_100k_plus_v = $&low_100k_plus"
let lp_high_v = max(lp_high_v, high_100k_plus)
let lp_low_v = min(lp_low_v, low_100k_plus)
let room_mv = min(room_mv, 1000*(vb_100k_plus - high_100k_plus))
echo "lp_high_v = $&lp_high_v"
echo "lp_low_v = $&lp_low_v"
echo "vb_above_lp_mv = $&room_mv"
.endc

.end
