supply ramp of the sequencer rail and reset
* ------------------------------------------------------------------------------
* supply_ramp.sp    reset release against the gated rail
* ------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param ramp=100u
.param level=0

* ==============================================================================
* Supply and enable
* ==============================================================================
* The enable pin is held high by the PMU, so it rises with vdd.

vvdd   vdd     0       pwl(0 0 {ramp} {vdd})
vvss   vss     0       0
ven    en_pin  0       pwl(0 0 {ramp} {vdd})
ren    en_pin  en      1k

* ==============================================================================
* Device under test
* ==============================================================================

xpwr   vdd vss en vdd_dig rst_n vss vss vss pwr arm wake gw_pwr

* twenty flip-flops stand in for the sequencer on the gated rail
xload1  q1   qn1   vss     d1   rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload2  q2   qn2   vss     d2   rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload3  q3   qn3   vss     d3   rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload4  q4   qn4   vss     d4   rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload5  q5   qn5   vss     d5   rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload6  q6   qn6   vss     d6   rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload7  q7   qn7   vss     d7   rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload8  q8   qn8   vss     d8   rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload9  q9   qn9   vss     d9   rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload10 q10  qn10  vss     d10  rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload11 q11  qn11  vss     d11  rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload12 q12  qn12  vss     d12  rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload13 q13  qn13  vss     d13  rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload14 q14  qn14  vss     d14  rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload15 q15  qn15  vss     d15  rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload16 q16  qn16  vss     d16  rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload17 q17  qn17  vss     d17  rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload18 q18  qn18  vss     d18  rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload19 q19  qn19  vss     d19  rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload20 q20  qn20  vss     d20  rst_n   vdd_dig vss     sg13g2_dfrbp_1
rd1     d1     vss     1meg
rd2     d2     vss     1meg
rd3     d3     vss     1meg
rd4     d4     vss     1meg
rd5     d5     vss     1meg
rd6     d6     vss     1meg
rd7     d7     vss     1meg
rd8     d8     vss     1meg
rd9     d9     vss     1meg
rd10    d10    vss     1meg
rd11    d11    vss     1meg
rd12    d12    vss     1meg
rd13    d13    vss     1meg
rd14    d14    vss     1meg
rd15    d15    vss     1meg
rd16    d16    vss     1meg
rd17    d17    vss     1meg
rd18    d18    vss     1meg
rd19    d19    vss     1meg
rd20    d20    vss     1meg

* ==============================================================================
* Capture probe
* ==============================================================================
* One more kit flip-flop on a rail of its own, stepped by the search below. It
* captures 1, 0, 1, 0 and 1 on a 1 MHz clock, with D moving 250 ns before each
* edge, then holds the last value while D toggles under a stopped clock.
* Clock and data come through 10 kOhm with a wire load, since a kit buffer's
* edge inside one time step flipped the slave latch in trial runs.

vlevel  rail    vss     {level}
vclock  clocks  vss     pulse(0 {level} 0.49u 20n 20n 460n 1u 5)
vdata   datas   vss     pwl(0 {level} 1.24u {level} 1.26u 0 2.24u 0 2.26u {level} 3.24u {level} 3.26u 0
+                           4.24u 0 4.26u {level} 5.24u {level} 5.26u 0 5.74u 0 5.76u {level} 6.24u {level} 6.26u 0)
rclock  clocks  clock   10k
rdata   datas   data    10k
xwclock clock   vss     cparasitic c=5f
xwdata  data    vss     cparasitic c=5f
xwprobe q       vss     cparasitic c=5f
xprobe  q       qn      clock   data    rail    rail    vss     sg13g2_dfrbp_1
xnext   qnext   q       rail    vss     sg13g2_buf_1

.control
set num_threads=1

* reset release on the ramp
save v(vdd) v(vdd_dig) v(rst_n)
tran 20n 150u

* No gate switches below 0.3 V, so the reset edge is searched from there on.
let half = v(rst_n) - 0.5*v(vdd)
meas tran t_live when v(vdd)=0.3 rise=1
meas tran t_reset when half=0 rise=1 td=t_live
meas tran rst_vdd_dig_v find v(vdd_dig) at=t_reset
meas tran rst_vdd_v find v(vdd) at=t_reset
meas tran rail_top_v find v(vdd_dig) at=150u
let supply_margin_v = rail_top_v - rst_vdd_dig_v
let reset_us = t_reset*1e6
echo "t_reset_us = $&reset_us"
echo "supply_margin_v = $&supply_margin_v"
set release = "$&rst_vdd_dig_v"

* capture search
* The probe must work at the release level and fail at 0.1 V before the range
* between them is halved. The search runs at reltol 1e-4, since at 1e-3 the
* probe's latches flipped on steps that crossed an edge.
set floor = 0.1
set top = $release
set step = 0
set bracket = 1
set stops = 0
while $step < 9
  if $step eq 0
    set trial = $top
  else
    if $step eq 1
      set trial = $floor
    else
      let mid = ($floor + $top)/2
      set trial = "$&mid"
    end
  end
  alterparam level = $trial
  reset
  option reltol=1e-4
  save v(q)
  tran 1n 7u
  let pass = 0
  let reached = time[length(time)-1] gt 6.99u
  meas tran high1 min v(q) from=0.8u to=1.48u
  meas tran low2 max v(q) from=1.8u to=2.48u
  meas tran high3 min v(q) from=2.8u to=3.48u
  meas tran low4 max v(q) from=3.8u to=4.48u
  meas tran held min v(q) from=4.8u to=7u
  let lv = $trial
  let pass = (high1 gt 0.8*lv) and (low2 lt 0.2*lv) and (high3 gt 0.8*lv) and (low4 lt 0.2*lv) and (held gt 0.8*lv)
  set passed = "$&pass"
  if reached eq 0
    let stops = $stops + 1
    set stops = "$&stops"
  end
  destroy all
  if $step eq 0
    if $passed eq 0
      set bracket = 0
    end
  else
    if $step eq 1
      if $passed eq 1
        set bracket = 0
      end
    else
      if $passed eq 1
        set top = $trial
      else
        set floor = $trial
      end
    end
  end
  if $bracket eq 0
    break
  end
  let next = $step + 1
  set step = "$&next"
end

* results
echo "probe_stops = $stops"
if $bracket eq 1
  let capture = $top
  let margin = $release - $top
  echo "ff_capture_v = $&capture"
  echo "release_margin_v = $&margin"
else
  echo "ff_capture_v = not bracketed"
  echo "release_margin_v = not bracketed"
end
.endc
.end
