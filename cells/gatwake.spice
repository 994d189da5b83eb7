* ------------------------------------------------------------------------------
* gatwake.spice    wake-up tone channel, top level
* ------------------------------------------------------------------------------
* The sequencer runs outside this netlist (co-simulated). Its ports here are
* vdd_dig, rst_n, ready and det towards it, and pwr_i, arm_i, wake_i from it.

.subckt gatwake vdd vss en range code3 code2 code1 code0 vin vcm wake
+ vdd_dig rst_n ready det pwr_i arm_i wake_i

xpwr  vdd vss en vdd_dig rst_n pwr_i arm_i wake_i pwr arm wake          gw_pwr
xbias vdd vss pwr vcm ready ib_tune ib_amp ib_bp ib_lp ib_det             gw_bias
xtune vdd vss pwr ib_tune code3 code2 code1 code0 vcm va vb vcg           gw_tune
xamp  vdd vss vin amp va vb ib_amp vcm vcg pwr arm                        gw_amp
xcore vdd vss amp bp lp range va vb ib_bp ib_lp vcm vcg pwr               gw_core
xdet  vdd vss bp arm det ib_det                                           gw_detect

.ends gatwake
