untrimmed response at the target frequency, both ranges, code 8
* ------------------------------------------------------------------------------
* untrimmed_screen.sp  gain at the target against the peak, code 8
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

* gain at the target and at the peak, each range
.control
set num_threads=1
optran 1 1 1 200n 2m 0
foreach range 0 1
  * the range pin moves without a reset, which would read the netlist again
  if $range eq 1
    let supply = @vdd[dc]
    alter vrng dc = $&supply
  end
  let target_hz = 25e3*(1 + 3*$range)
  let low_hz = target_hz/2
  let high_hz = target_hz*2
  ac dec 400 $&low_hz $&high_hz
  let g = mag(v(bp))
  meas ac gmax max g
  meas ac gtarget find g at=$&target_hz
  let gh = gmax/sqrt(2)
  meas ac flo when g=gh rise=1
  meas ac fhi when g=gh fall=1
  let f0 = sqrt(flo*fhi)
  let detune = 100*(f0/target_hz - 1)
  let ratio = gtarget/gmax
  if $range eq 0
    echo "f0_25k_hz = $&f0"
    echo "detune_25k_pct = $&detune"
    echo "gain_peak_25k = $&gmax"
    echo "gain_target_25k = $&gtarget"
    echo "ratio_25k = $&ratio"
  else
    echo "f0_100k_hz = $&f0"
    echo "detune_100k_pct = $&detune"
    echo "gain_peak_100k = $&gmax"
    echo "gain_target_100k = $&gtarget"
    echo "ratio_100k = $&ratio"
  end
  destroy all
end
.endc

.end
