active power of the whole channel
* ------------------------------------------------------------------------------
* power.sp         active supply power with the tone present
* ------------------------------------------------------------------------------

.param code    = 8
.param rng     = 0
.param tone_mv = 2
.param ftone   = {25k*(1 + 3*rng)}
.param ten     = 5u

.include benches/include/chip_pins.sp
.include benches/include/front_end.sp
vtone  src    fe     dc 0 ac 1 sin(0 {tone_mv*1m} {ftone})
.include benches/include/chip.sp

.control
set num_threads=1
optran 1 1 1 200n 100u 0

* 25k range, after arm, over whole tone cycles
alterparam rng = 0
reset
save i(vdd) v(vdd)
tran 0.2u 0.00047 0 0.2u
let p = -i(vdd)*v(vdd)
meas tran p_25k avg p from=0.00015 to=0.00047

* 100k range, after arm, over whole tone cycles
alterparam rng = 1
reset
save i(vdd) v(vdd)
tran 0.2u 0.00023 0 0.2u
let p = -i(vdd)*v(vdd)
meas tran p_100k avg p from=0.00015 to=0.00023
let active_uw = 1e6*max(tran1.p_25k, tran2.p_100k)
echo "active_uw = $&active_uw"
.endc

.end
