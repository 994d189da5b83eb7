channel behaviour beyond the rows, 25k range
* ------------------------------------------------------------------------------
* behaviour.sp     overload, re-enable and silence
* ------------------------------------------------------------------------------

.param code    = 8
.param rng     = 0
.param tone_mv = 100
.param ftone   = 25k
.param ten     = 5u
.param toff    = 1.2m
.param ton2    = 1.25m

* supply, and en high at ten, low at toff, high again at ton2
vdd    vdd    0      {vdd}
ven    ens    0      pwl(0 0 {ten} 0 {ten + 10n} {vdd} {toff} {vdd} {toff + 10n} 0
+                     {ton2} 0 {ton2 + 10n} {vdd})
ren    ens    en     1k
.include benches/include/code.sp

.include benches/include/front_end.sp
vtone  src    fe     dc 0 ac 1 sin(0 {tone_mv*1m} {ftone})
.include benches/include/chip.sp

* operating-point guards (design notes, section 31)
.option rshunt=1e12

.control
set num_threads=1
optran 1 1 1 200n 2m 0
* 100 mV at f0: wake, clear with en, wake again
save v(wake)
tran 0.5u 2.5m 0 0.5u
meas tran t_wake1 when v(wake)=0.6 rise=1
meas tran wake_at_off find v(wake) at=1.24m
meas tran t_wake2 when v(wake)=0.6 rise=2
let overload_cycles = (t_wake1 - 5u)*25k
let rewake_cycles = (t_wake2 - 1.25m)*25k
echo "overload_cycles = $&overload_cycles"
echo "wake_after_en_low_v = $&wake_at_off"
echo "rewake_cycles = $&rewake_cycles"
* no tone for 100 cycles
alterparam tone_mv = 0
alterparam toff = 1
reset
save v(wake)
tran 1u 4.005m 0 1u
meas tran silent_max max v(wake)
echo "silent_wake_max_v = $&silent_max"
.endc

.end
