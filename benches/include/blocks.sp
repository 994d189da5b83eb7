* ------------------------------------------------------------------------------
* blocks.sp        channel blocks wired as the top netlist
* ------------------------------------------------------------------------------
* The bias current of the core's bandpass OTRA is read through vsense, so the
* blocks are placed here one by one instead of through the top netlist.

xpwr   vdd 0 en vdd_dig rst_n pwr_i arm_i wake_i pwr arm wake          gw_pwr
xbias  vdd 0 pwr vcm ready ib_tune ib_amp ib_bp ib_lp ib_det           gw_bias
xtune  vdd 0 pwr ib_tune c3 c2 c1 c0 vcm va vb vcg                     gw_tune
xamp   vdd 0 vin amp va vb ib_amp vcm vcg pwr arm                      gw_amp
xcore  vdd 0 amp bp lp range va vb ib_sense ib_lp vcm vcg pwr          gw_core
xdet   vdd 0 bp arm det ib_det                                         gw_detect
vsense ib_bp  ib_sense 0
