whole-channel wake after a supply ramp or a step of the source's DC
* ------------------------------------------------------------------------------
* ramp_wake.sp     wake after a supply ramp or a DC step
* ------------------------------------------------------------------------------

* case 0 ramps the supply from 0 over ramp with en tied to it. Cases 1 to 3
* enable on a settled supply and step the source's DC from step_mv to 0 over
* 1 us, 40 us before, at and 20 us after the first arm, which a first run
* finds. The search runs on the full supply with the source at vcm.

.param code      = 8
.param rng       = 1
.param case      = 0
.param ramp      = 1m
.param tone_mv   = 2
.param ftone     = {25k*(1 + 3*rng)}
.param ten       = {case == 0 ? 1n : 5u}
.param ten_rise  = {case == 0 ? ramp : 10n}
.param step_mv   = {case == 0 ? 0 : 65}
.param step_at   = {case == 1 ? -40u : case == 3 ? 20u : 0}
.param t_step    = 1
.csparam case_sel  = {case}
.csparam rng_sel   = {rng}
.csparam ramp_s    = {ramp}
.csparam vdd_s     = {vdd}
.csparam ten_s     = {ten}
.csparam step_at_s = {step_at}

* supply and enable, the supply at vdd through the code search
vdd    vdd    0      pwl(0 {case == 0 ? vdd*search_on : vdd} {ramp} {vdd})
ven    ens    0      pwl(0 0 {ten} 0 {ten + ten_rise} {vdd})
ren    ens    en     1k
.include benches/include/code.sp

* tone and DC step
vdc    dcs    fe     pwl(0 {step_mv*1m*(1 - search_on)} {t_step} {step_mv*1m*(1 - search_on)}
+                        {t_step + 1u} 0)
vtone  src    dcs    dc 0 ac 1 sin(0 {tone_mv*1m} {ftone})
.include benches/include/front_end.sp

.include benches/include/chip.sp
.include benches/include/pwr_hold.sp

* operating-point guards (design notes, section 31)
.option rshunt=1e12

.control
set num_threads=1
optran 1 1 1 200n 2m 0
set bandpass = xchip.bp

let target_hz = 25e3*(1 + 3*rng_sel)
.endc

.include benches/include/search.sp

.control
echo "code = $&code_best"
alterparam code = $&code_best
alterparam search_on = 0
reset

* Steps of at most 0.1 us. Newton diverged on 0.5 us steps across a detector
* edge and began every shorter retry from the diverged solution, and 0.2 us
* still stopped reject_25k and the 1 mV wake runs at ss (design notes,
* section 39).

* first arm without the step, then the step placed from it
if case_sel gt 0
  save v(arm_a)
  optran 1 1 1 200n 100u 0
  tran 1e-07 200u 0 1e-07
  meas tran t_arm_first when v(arm_a)=0.6 rise=1
  let t_step_v = t_arm_first + step_at_s
  alterparam t_step = $&t_step_v
  reset
end

save v(wake) v(vdd) v(arm_a)
optran 1 1 1 200n 100u 0
let t_stop = ten_s + 100/target_hz
if case_sel eq 0
  let t_stop = t_stop + ramp_s
end
set stop_at = "$&t_stop"
stop when v(wake) > 0.6
tran 1e-07 $stop_at 0 1e-07
let t_stop = $stop_at
let t_end = time[length(time) - 1]
if t_end lt t_stop - 1e-07
  delete all
  let t_end = t_end + 3/target_hz
  stop when time > $&t_end
  resume
end

meas tran wake_max max v(wake)
meas tran t_arm when v(arm_a)=0.6 rise=1
meas tran vdd_at_arm_v find v(vdd) at=$&t_arm
let armed = v(arm_a) gt 0.6
let points = length(armed)
let arm_edges = armed[1,points - 1] - armed[0,points - 2]
let arm_rises = mean(arm_edges gt 0)*length(arm_edges)
let t_arm_us = 1e6*t_arm
echo "t_arm_us = $&t_arm_us"
echo "vdd_at_arm_v = $&vdd_at_arm_v"
echo "arm_rises = $&arm_rises"
let t_wake = t_stop
if wake_max gt 0.6
  meas tran t_wake when v(wake)=0.6 rise=1
end
let wake_cycles = (t_wake - ten_s)*target_hz
echo "wake_cycles = $&wake_cycles"
if case_sel eq 0
  let t_supply = ramp_s
  if vdd_s gt 1.08
    let t_supply = ramp_s*1.08/vdd_s
  end
  let wake_after_ramp_cycles = (t_wake - t_supply)*target_hz
  echo "wake_after_ramp_cycles = $&wake_after_ramp_cycles"
end
.endc

.end
