rest levels of the channel with the input 10 mV off vcm
* ------------------------------------------------------------------------------
* lowpass_rest.sp  rest levels with vin off vcm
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
alterparam vin_offset = -0.01
reset
op
let lp_minus_mv = 1000*(v(lp) - v(vcm))
echo "lp_rest_minus_mv = $&lp_minus_mv"
let bp_minus_mv = 1000*(v(bp) - v(vcm))
echo "bp_rest_minus_mv = $&bp_minus_mv"
let amp_minus_mv = 1000*(v(amp) - v(vcm))
echo "amp_rest_minus_mv = $&amp_minus_mv"
let room_minus_mv = 1000*(v(vb) - max(max(v(lp), v(bp)), v(amp)))
echo "vb_above_nodes_minus_mv = $&room_minus_mv"
alterparam vin_offset = 0.01
reset
op
let lp_plus_mv = 1000*(v(lp) - v(vcm))
echo "lp_rest_plus_mv = $&lp_plus_mv"
let bp_plus_mv = 1000*(v(bp) - v(vcm))
echo "bp_rest_plus_mv = $&bp_plus_mv"
let amp_plus_mv = 1000*(v(amp) - v(vcm))
echo "amp_rest_plus_mv = $&amp_plus_mv"
let room_plus_mv = 1000*(v(vb) - max(max(v(lp), v(bp)), v(amp)))
echo "vb_above_nodes_plus_mv = $&room_plus_mv"
.endc

.end
