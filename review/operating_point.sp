operating point from Newton, from node sets at the rails and from power-up
* ------------------------------------------------------------------------------
* operating_point.sp    bp and lp at rest, three ways, both ranges
* ------------------------------------------------------------------------------
* start = 0 leaves the outputs near vcm for Newton and adds a power-up
* transient from zero. start = 1 to 4 set bp and lp, and the gain nodes
* behind them, at the four pairs of rails.

.param code  = 8
.param rng   = 1
.param start = 0
.param b3    = {floor(code/8)}
.param b2    = {floor(code/4) - 2*floor(code/8)}
.param b1    = {floor(code/2) - 2*floor(code/4)}
.param b0    = {code - 2*floor(code/2)}
.param bp0   = {start == 0 ? 0.31 : start < 3 ? 0.05 : 0.9}
.param lp0   = {start == 0 ? 0.31 : start == 1 || start == 3 ? 0.05 : 0.9}
.param o10   = {start == 0 ? 0.6 : start < 3 ? 0 : vdd}
.param o20   = {start == 0 ? 0.6 : start == 1 || start == 3 ? 0 : vdd}

* ==============================================================================
* Supply, logic pins and trim code
* ==============================================================================
vdd    vdd    0      {vdd}
vpwr   pwr    0      {vdd}
varm   arm    0      {vdd}
vrng   range  0      {vdd*rng}
vc3    c3     0      {vdd*b3}
vc2    c2     0      {vdd*b2}
vc1    c1     0      {vdd*b1}
vc0    c0     0      {vdd*b0}

* ==============================================================================
* Front end: vcm through 50 kOhm
* ==============================================================================
efe    fe     0      vcm    0      1
rsrc   fe     vin    50k

* ==============================================================================
* Channel blocks
* ==============================================================================
xbias  vdd 0 pwr vcm ready ib_tune ib_amp ib_bp ib_lp ib_det           gw_bias
xtune  vdd 0 pwr ib_tune c3 c2 c1 c0 vcm va vb vcg                     gw_tune
xamp   vdd 0 vin amp va vb ib_amp vcm vcg pwr                          gw_amp
xcore  vdd 0 amp bp lp range va vb ib_bp ib_lp vcm vcg pwr            gw_core
xdet   vdd 0 bp arm det ib_det                                         gw_detect

.nodeset v(bp)={bp0} v(lp)={lp0} v(xcore.xo1.o1)={o10} v(xcore.xo2.o1)={o20}

.control
set num_threads=1
let worst = 0
foreach r 0 1
  foreach c 0 8 15
    alterparam rng = $r
    alterparam code = $c
    reset
    op
    let bp_op = v(bp)
    let lp_op = v(lp)
    echo "bp_r$r"_c"$c = $&bp_op"
    echo "lp_r$r"_c"$c = $&lp_op"
    if start eq 0
      tran 1u 3m 0 1u uic
      meas tran bp_end avg v(bp) from=2.9m to=3m
      meas tran lp_end avg v(lp) from=2.9m to=3m
      let dbp = 1000*abs(bp_end - bp_op)
      let dlp = 1000*abs(lp_end - lp_op)
      echo "dbp_mv_r$r"_c"$c = $&dbp"
      echo "dlp_mv_r$r"_c"$c = $&dlp"
      if dbp gt worst
        let worst = dbp
      end
      if dlp gt worst
        let worst = dlp
      end
    end
  end
end
echo "power_up_difference_mv = $&worst"
.endc
.end
