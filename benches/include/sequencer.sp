* ------------------------------------------------------------------------------
* sequencer.sp     co-simulated sequencer, 1 MHz clock and bridges
* ------------------------------------------------------------------------------
* The clock drives only the co-simulated sequencer, so it is an XSPICE
* oscillator and adds no analog time steps. The outputs reach the analog pins
* through bridges and kit buffers on the gated rail, and det enters through a
* kit buffer.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xbdet  detk   det    vdd_dig 0      sg13g2_buf_1

* clock
vclkc  clkc   0      0.5
aclk   clkc   clk_d  clock
.model clock d_osc cntl_array=[0 1] freq_array=[1meg 1meg] duty_cycle=0.5 init_phase=0
+ rise_delay=1n fall_delay=1n

* sequencer and bridges
ain    [rst_n ready detk range] [rst_d ready_d det_d range_d] tologic
.model tologic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n
aseq   [rst_d clk_d ready_d det_d range_d] [pwr_d arm_d wake_d] sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/gw_seq_cosim.so"
aout   [pwr_d arm_d wake_d] [pwr_a arm_a wake_a] toanalog
.model toanalog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* The bridge puts a breakpoint only where its ramp starts, so the next step
* could span the whole swing and the gates behind it, and Newton then ran off
* to NaN and never recovered. A copy of each output, one ramp later, into a
* second bridge marks the ramp's end as well.
aendp  pwr_d  pwr_e  ramp_end
aenda  arm_d  arm_e  ramp_end
aendw  wake_d wake_e ramp_end
.model ramp_end d_buffer rise_delay=1n fall_delay=1n
aend   [pwr_e arm_e wake_e] [pwr_m arm_m wake_m] toanalog

* output buffers on the gated rail
xbpwr  pwr_i  pwr_a  vdd_dig 0      sg13g2_buf_1
xbarm  arm_i  arm_a  vdd_dig 0      sg13g2_buf_1
xbwake wake_i wake_a vdd_dig 0      sg13g2_buf_1
