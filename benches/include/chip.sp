* ------------------------------------------------------------------------------
* chip.sp          whole channel with the co-simulated sequencer
* ------------------------------------------------------------------------------

.include cells/gatwake.spice

xchip  vdd 0 en range c3 c2 c1 c0 vin vcm wake vdd_dig rst_n ready det
+      pwr_i arm_i wake_i gatwake

.include benches/include/sequencer.sp
