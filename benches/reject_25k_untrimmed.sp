10 mV at 3 f0, 25k range, code 8 on the whole channel
* ------------------------------------------------------------------------------
* reject_25k_untrimmed.sp 10 mV at 3 f0, 25 kHz range, code 8
* ------------------------------------------------------------------------------

.param code    = 8
.param rng     = 0
.param tone_mv = 10
.param ftone   = 75000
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
tran 1e-07 0.004005 0 1e-07

* bandpass swing over the last ten cycles
let t_end = time[length(time) - 1]
let t_from = t_end - 0.0004
meas tran wake_max max v(wake)
meas tran bp_hi max v(xchip.bp) from=$&t_from to=$&t_end
meas tran bp_lo min v(xchip.bp) from=$&t_from to=$&t_end
let bp_pp_mv = 1000*(bp_hi - bp_lo)
echo "bp_pp_mv = $&bp_pp_mv"

let wakes = 0
if wake_max gt 0.6
  let wakes = 1
end
echo "wakes = $&wakes"
.endc

.end
