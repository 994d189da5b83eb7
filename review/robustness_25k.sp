whole-channel wake under other stimuli, 25k range
* ------------------------------------------------------------------------------
* robustness_25k.sp wake under other stimuli, 25 kHz range
* ------------------------------------------------------------------------------

* One change at a time from 2 mV at f0 through 50 kOhm: source 5 and 20 kOhm
* (cases 1, 2), vin 10 mV above and below vcm (3, 4), tone 1.5, 100 and 10 mV
* (5 to 7), 0.9, 0.97, 1.03 and 1.1 f0 (8 to 11), 10 mV at 3 f0 beside the
* tone (12), and 20 mV until 50 us after enable, before arm, then 2 mV, the
* burst ending at a zero crossing (13).

.param code     = 8
.param rng      = 0
.param case     = 0
.param rs       = {case == 1 ? 5k : case == 2 ? 20k : 50k}
.param vofs     = {case == 3 ? 10m : case == 4 ? -10m : 0}
.param tone_mv  = {case == 5 ? 1.5 : case == 6 ? 100 : case == 7 ? 10 : 2}
.param ratio    = {case == 8 ? 0.9 : case == 9 ? 0.97 : case == 10 ? 1.03 : case == 11 ? 1.1 : 1}
.param int_mv   = {case == 12 ? 10 : 0}
.param burst_mv = {case == 13 ? 18 : 0}
.param ftone    = {ratio*25000}
.param ten      = 5u

.include benches/include/chip_pins.sp

* front end with the case's stimulus
efe    fe     0      vcm    0      1
vtone  tone   fe     dc {vofs} ac 1 sin(0 {tone_mv*1m} {ftone})
vint   burst  tone   dc 0 sin(0 {int_mv*1m} 75000)
bburst src    burst  v = (time < {ceil((ten + 50u)*ftone)/ftone}) * {burst_mv*1m}
+                    * sin({2*3.141592653589793*ftone}*time)
rsrc   src    vin    {rs}

.include benches/include/chip.sp
.include benches/include/pwr_hold.sp

* operating-point guards (design notes, section 31)
.option rshunt=1e12

.control
set num_threads=1
optran 1 1 1 200n 2m 0
set bandpass = xchip.bp

let target_hz = 25e3
.endc

.include benches/include/search.sp

.control
echo "code = $&code_best"
alterparam code = $&code_best
alterparam search_on = 0
reset
save v(wake) v(xchip.bp)
* Steps of at most 0.1 us. Newton diverged on 0.5 us steps across a detector
* edge and began every shorter retry from the diverged solution, and 0.2 us
* still stopped reject_25k and the 1 mV wake runs at ss (design notes,
* section 39).
optran 1 1 1 200n 100u 0
stop when v(wake) > 0.6
tran 1e-07 0.001805 0 1e-07
let t_end = time[length(time) - 1]
if t_end lt 0.0018049
  delete all
  let t_end = t_end + 0.00012
  stop when time > $&t_end
  resume
end
meas tran wake_max max v(wake)
let wake_cycles = 45
if wake_max gt 0.6
  meas tran t_wake when v(wake)=0.6 rise=1
  let wake_cycles = (t_wake - 5u)*25000
end
echo "wake_cycles = $&wake_cycles"
let t_end = time[length(time) - 1]
echo "end_us = $&t_end"
.endc

.end
