* ------------------------------------------------------------------------------
* chain.sp         analog chain of the channel for AC runs
* ------------------------------------------------------------------------------

xbias  vdd 0 pwr vcm ready ib_tune ib_amp ib_bp ib_lp ib_det           gw_bias
xtune  vdd 0 pwr ib_tune c3 c2 c1 c0 vcm va vb vcg                     gw_tune
xamp   vdd 0 vin amp va vb ib_amp vcm vcg pwr arm                      gw_amp
xcore  vdd 0 amp bp lp range va vb ib_bp ib_lp vcm vcg pwr            gw_core
xdet   vdd 0 bp arm det ib_det                                         gw_detect
