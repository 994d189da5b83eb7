bandpass response and f0 over the sixteen codes
* ------------------------------------------------------------------------------
* response.sp      bandpass response over the trim codes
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
set wr_singlescale
optran 1 1 1 200n 2m 0
let k = 0
while k lt 16
  alterparam code = $&k
  reset
  ac dec 50 2.5k 1meg
  let g = mag(v(bp))
  meas ac gmax max g
  let gh = gmax/sqrt(2)
  meas ac flo when g=gh rise=1
  meas ac fhi when g=gh fall=1
  let f0k = sqrt(flo*fhi)
  echo "f0_code$&k = $&f0k"
  echo "gain_code$&k = $&gmax"
  wrdata response_$&k g
  let k = k + 1
end
.endc
.end
