trim search of the 25k range
* ------------------------------------------------------------------------------
* trim_25k.sp      f0 and Q, 25 kHz range, code search
* ------------------------------------------------------------------------------

.param code       = 8
.param rng        = 0
.param vin_offset = 0

.include benches/include/pins.sp
.include benches/include/front_end.sp
vtone  src    fe     dc {vin_offset} ac 1
.include benches/include/chain.sp

* operating-point guards (design notes, section 31)
.option rshunt=1e12

.control
set num_threads=1
optran 1 1 1 200n 2m 0
let target_hz = 25e3
set bandpass = bp
.endc

.include benches/include/search.sp

.control
echo "code = $&code_best"
echo "f0_hz = $&f0_best"
echo "q = $&q_best"
echo "gain_vv = $&gain_best"
echo "f0_code8_hz = $&f0_code8"
.endc

.end
