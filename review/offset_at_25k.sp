Q, f0 and centre gain at the source DC level vin_offset, 25k range
* ------------------------------------------------------------------------------
* offset_at_25k.sp trim search at one source DC, 25k range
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
let gain_25k = 0

* 25k range
alterparam rng = 0
let target_hz = 25e3
.endc

.include benches/include/search.sp

.control
let gain_25k = gain_best
echo "code_25k = $&code_best"
echo "f0_25k_hz = $&f0_best"
echo "q_25k = $&q_best"
echo "gain_25k_vv = $&gain_best"
alterparam code = $&code_best
reset
op
let amp_25k_mv = 1000*(v(amp) - v(vcm))
let lp_25k_mv = 1000*(v(lp) - v(vcm))
echo "amp_25k_mv = $&amp_25k_mv"
echo "lp_25k_mv = $&lp_25k_mv"
.endc

.end
