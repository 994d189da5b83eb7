* ------------------------------------------------------------------------------
* pwr_hold.sp      bias enable held on for the code search
* ------------------------------------------------------------------------------
* The sequencer holds pwr low at the operating point, so pwr is pulled high
* through 1 Ohm while the code is searched. The deck sets search_on to 0
* before its transient, which releases pwr to 1 TOhm.

.param search_on = 1
vforce force  0      {vdd}
rforce force  xchip.pwr {1 + 1e12*(1 - search_on)}
