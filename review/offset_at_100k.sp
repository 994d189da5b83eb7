Q, f0 and centre gain at the source DC level vin_offset, 100k range
* ------------------------------------------------------------------------------
* offset_at_100k.sp trim search at one source DC, 100k range
* ------------------------------------------------------------------------------

.param code       = 8
.param rng        = 1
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
let gain_100k = 0

* 100k range
alterparam rng = 1
let target_hz = 100e3
.endc

.include benches/include/search.sp

.control
let gain_100k = gain_best
echo "code_100k = $&code_best"
echo "f0_100k_hz = $&f0_best"
echo "q_100k = $&q_best"
echo "gain_100k_vv = $&gain_best"
alterparam code = $&code_best
reset
op
let amp_100k_mv = 1000*(v(amp) - v(vcm))
let lp_100k_mv = 1000*(v(lp) - v(vcm))
echo "amp_100k_mv = $&amp_100k_mv"
echo "lp_100k_mv = $&lp_100k_mv"
.endc

.end
