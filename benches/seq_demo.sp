sequencer co-simulation with the power gate
* ------------------------------------------------------------------------------
* seq_demo.sp    co-simulated sequencer, power gate and wake
* ------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ==============================================================================
* Timing
* ==============================================================================
* Phase one wakes on a tone at f0 (40 us). Phase two feeds 3 f0 (13.3 us) and
* must not wake. The clock stops in phase three, where the leakage is taken.

.param on1=5u    off1=950u   ready1=40u   tone1=100u
.param on2=1000u off2=1850u  ready2=1035u tone2=1100u
.param edge=10n  load=20u

* ==============================================================================
* Supply, enable and stimuli
* ==============================================================================

vvdd   vdd     0       {vdd}
vvss   vss     0       0

ven    en_pin  0       pwl(0 0 {on1} 0 {on1+edge} {vdd} {off1} {vdd} {off1+edge} 0
+                          {on2} 0 {on2+edge} {vdd} {off2} {vdd} {off2+edge} 0)
ren    en_pin  en      1k

vready ready_pin 0     pwl(0 0 {ready1} 0 {ready1+edge} {vdd} {off1} {vdd} {off1+edge} 0
+                          {ready2} 0 {ready2+edge} {vdd} {off2} {vdd} {off2+edge} 0)
rready ready_pin ready 10k

* detector output: 20 pulses at f0, then 52 pulses at 3 f0
vdet1  det1    0       pulse(0 {vdd} {tone1} 20n 20n 5u 40u 20)
vdet2  det2    det1    pulse(0 {vdd} {tone2} 20n 20n 2u 13.3u 52)
rdet   det2    det     10k

vrange range   0       0

* sequencer logic load on the gated rail, removed before the header opens
iload  vdd_dig vss     pwl(0 0 {on1+1u} 0 {on1+2u} {load} {off1-2u} {load} {off1-1u} 0
+                          {on2+1u} 0 {on2+2u} {load} {off2-2u} {load} {off2-1u} 0)

* ==============================================================================
* Power gate
* ==============================================================================

xpwr   vdd vss en vdd_dig rst_n pwr_i arm_i wake_i pwr arm wake gw_pwr

* twenty flip-flops stand in for the synthesised sequencer on the gated rail
xload1  q1   qn1   vss     vss     rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload2  q2   qn2   vss     vss     rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload3  q3   qn3   vss     vss     rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload4  q4   qn4   vss     vss     rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload5  q5   qn5   vss     vss     rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload6  q6   qn6   vss     vss     rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload7  q7   qn7   vss     vss     rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload8  q8   qn8   vss     vss     rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload9  q9   qn9   vss     vss     rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload10 q10  qn10  vss     vss     rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload11 q11  qn11  vss     vss     rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload12 q12  qn12  vss     vss     rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload13 q13  qn13  vss     vss     rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload14 q14  qn14  vss     vss     rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload15 q15  qn15  vss     vss     rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload16 q16  qn16  vss     vss     rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload17 q17  qn17  vss     vss     rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload18 q18  qn18  vss     vss     rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload19 q19  qn19  vss     vss     rst_n   vdd_dig vss     sg13g2_dfrbp_1
xload20 q20  qn20  vss     vss     rst_n   vdd_dig vss     sg13g2_dfrbp_1

* ==============================================================================
* Sequencer
* ==============================================================================

vcntl  cntl    0       0
aclock cntl    clock_free  clock_model
aenable [en]   [enable]    sense_model
agate  [clock_free enable] clock gate_model

xbufdet det_b  det     vdd_dig vss sg13g2_buf_1
ain    [rst_n ready det_b range] [rst_d ready_d det_d range_d] sense_model

aseq   [rst_d clock ready_d det_d range_d] [pwr_q arm_q wake_q] sequencer_model

aout   [pwr_q arm_q wake_q] [pwr_a arm_a wake_a] drive_model
xbufp  pwr_i   pwr_a   vdd_dig vss sg13g2_buf_1
xbufa  arm_i   arm_a   vdd_dig vss sg13g2_buf_1
xbufw  wake_i  wake_a  vdd_dig vss sg13g2_buf_1

.model clock_model     d_osc(cntl_array=[-1 1] freq_array=[1e6 1e6] duty_cycle=0.5
+                            init_phase=0 rise_delay=1n fall_delay=1n)
.model gate_model      d_and(rise_delay=1n fall_delay=1n input_load=1f)
.model sense_model     adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1n fall_delay=1n)
.model drive_model     dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+                            t_rise=1n t_fall=1n)
.model sequencer_model d_cosim(simulation="$ROOT/build/cosim/gw_seq_cosim.so" delay=1n)

.control
set num_threads=1
save v(vdd) v(vdd_dig) v(en) v(pwr) v(arm) v(wake) v(rst_n) v(ready) v(det) i(vvdd)
tran 200n 2300u
meas tran supply   avg v(vdd) from=1u to=2u
let half = 0.5*supply

* phase one
meas tran t_en     when v(en)=half rise=1
meas tran t_rst    when v(rst_n)=half rise=1
meas tran t_pwr    when v(pwr)=half rise=1
meas tran t_ready  when v(ready)=half rise=1
meas tran t_arm    when v(arm)=half rise=1
meas tran t_wake   when v(wake)=half rise=1
let pwr_after_en_us = (t_pwr - t_en)*1e6
let arm_after_ready_us = (t_arm - t_ready)*1e6
let wake_us = (t_wake - t_en)*1e6
let wake_after_tone_us = (t_wake - 100u)*1e6
echo "pwr_after_en_us = $&pwr_after_en_us"
echo "arm_after_ready_us = $&arm_after_ready_us"
echo "wake_us = $&wake_us"
echo "wake_after_tone_us = $&wake_after_tone_us"
meas tran rail_mv  avg v(vdd_dig) from=600u to=700u
let vdd_dig_drop_mv = (supply - rail_mv)*1e3
echo "vdd_dig_drop_mv = $&vdd_dig_drop_mv"

* phase two
meas tran wake_max max v(wake) from=1000u to=1850u
let wakes = wake_max gt half
echo "wakes = $&wakes"
meas tran t_arm2   when v(arm)=half rise=2
let arm2_us = t_arm2*1e6
echo "arm2_us = $&arm2_us"

* phase three
meas tran idd      avg i(vvdd) from=2050u to=2300u
let idd_na = -idd*1e9
echo "idd_na = $&idd_na"
meas tran pwr_down max v(pwr) from=1900u to=2300u
meas tran rail_down avg v(vdd_dig) from=2050u to=2300u
.endc
.end
