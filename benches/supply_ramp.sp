supply ramp of the sequencer rail and reset
* ------------------------------------------------------------------------------
* supply_ramp.sp    reset release against the gated rail
* ------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param ramp=100u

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

.control
set num_threads=1
save v(vdd) v(vdd_dig) v(rst_n) v(en)
tran 20n 150u

* No gate switches below 0.3 V, so the reset edge is searched from there on.
let half = v(rst_n) - 0.5*v(vdd)
meas tran t_live when v(vdd)=0.3 rise=1
meas tran t_rail when v(vdd_dig)=0.9 rise=1
meas tran t_reset when half=0 rise=1 td=t_live
meas tran rst_vdd_dig_v find v(vdd_dig) at=t_reset
meas tran rst_vdd_v find v(vdd) at=t_reset
let order_ok = t_reset gt t_rail
echo "order_ok = $&order_ok"
let rail_us = t_rail*1e6
let reset_us = t_reset*1e6
echo "t_rail_us = $&rail_us"
echo "t_reset_us = $&reset_us"
.endc
.end
