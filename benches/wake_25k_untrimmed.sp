wake at f0, 25k range, code 8 on the whole channel
* ------------------------------------------------------------------------------
* wake_25k_untrimmed.sp wake at f0, 25 kHz range, code 8
* ------------------------------------------------------------------------------

.param code    = 8
.param rng     = 0
.param tone_mv = 2
.param ftone   = 25000
.param ten     = 5u
.param vin_offset = 0

.include benches/include/chip_pins.sp
.include benches/include/front_end.sp
vtone  src    fe     dc {vin_offset} ac 1 sin({vin_offset} {tone_mv*1m} {ftone})
.include benches/include/chip.sp

* operating-point guards (design notes, section 31)
.option rshunt=1e12

.control
set num_threads=1
optran 1 1 1 200n 2m 0

* transient from rest, powered down at the start
save v(wake) v(xchip.bp) v(en)
optran 1 1 1 200n 100u 0
* Steps of at most 0.1 us. Newton diverged on 0.5 us steps across a detector
* edge and began every shorter retry from the diverged solution, and 0.2 us
* still stopped reject_25k and the 1 mV wake runs at ss (design notes,
* section 39).
stop when v(wake) > 0.6
tran 1e-07 0.001805 0 1e-07

* three more cycles after wake
let t_end = time[length(time) - 1]
if t_end lt 0.0018049
  delete all
  let t_end = t_end + 0.00012
  stop when time > $&t_end
  resume
end

* bandpass swing over the last ten cycles
let t_end = time[length(time) - 1]
let t_from = t_end - 0.0004
meas tran wake_max max v(wake)
meas tran bp_hi max v(xchip.bp) from=$&t_from to=$&t_end
meas tran bp_lo min v(xchip.bp) from=$&t_from to=$&t_end
let bp_pp_mv = 1000*(bp_hi - bp_lo)
echo "bp_pp_mv = $&bp_pp_mv"

* cycles from enable to wake, the run's length without one
let wake_cycles = 45
if wake_max gt 0.6
  meas tran t_wake when v(wake)=0.6 rise=1
  let wake_cycles = (t_wake - 5u)*25000
end
echo "wake_cycles = $&wake_cycles"
.endc

.end
