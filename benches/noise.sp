noise floor of the channel
* ------------------------------------------------------------------------------
* noise.sp         input-referred noise from .noise
* ------------------------------------------------------------------------------

.param code = 8
.param rng  = 0

.include benches/include/pins.sp
.include benches/include/front_end.sp
vtone  src    fe     dc 0 ac 1
.include benches/include/chain.sp

* operating-point guards (design notes, section 31)
.option rshunt=1e12

.control
set num_threads=1
optran 1 1 1 200n 2m 0

* 25k range: output rms over the peak gain, referred to the source
alterparam rng = 0
reset
ac dec 100 6250.0 100000.0
let g_25k = mag(v(bp))
meas ac gpk_25k max g_25k
noise v(bp) vtone dec 50 1250.0 500000.0
setplot noise2
let vin_25k_uv = 1e6*onoise_total/ac1.gpk_25k
echo "vin_25k_uv = $&vin_25k_uv"

* 100k range: output rms over the peak gain, referred to the source
alterparam rng = 1
reset
ac dec 100 25000.0 400000.0
let g_100k = mag(v(bp))
meas ac gpk_100k max g_100k
noise v(bp) vtone dec 50 5000.0 2000000.0
setplot noise4
let vin_100k_uv = 1e6*onoise_total/ac2.gpk_100k
echo "vin_100k_uv = $&vin_100k_uv"
.endc

.end
