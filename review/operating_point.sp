operating point from Newton, from node sets at the rails and from power-up
* ------------------------------------------------------------------------------
* operating_point.sp    bp and lp at rest, three ways, both ranges
* ------------------------------------------------------------------------------
* start = 0 leaves the outputs near vcm for Newton and adds a power-up
* transient, pwr rising over 10 us from the powered-down state. start = 1 to
* 4 set bp and lp, and the gain nodes behind them, at the four pairs of rails.
* Figures carry the range and the code, so bp_rc_115 is bp on range 1 at
* code 15.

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
vpwr   pwr    0      dc {vdd} pwl(0 {vdd} 1 {vdd})
varm   arm    0      {vdd}
vrng   range  0      {vdd*rng}
vc3    c3     0      {vdd*b3}
vc2    c2     0      {vdd*b2}
vc1    c1     0      {vdd*b1}
vc0    c0     0      {vdd*b0}
vstart first  0      {start}

* ==============================================================================
* Front end: vcm through 50 kOhm
* ==============================================================================
efe    fe     0      vcm    0      1
rsrc   fe     vin    50k

.include benches/include/chain.sp

.nodeset v(bp)={bp0} v(lp)={lp0} v(xcore.xo1.o1)={o10} v(xcore.xo2.o1)={o20}

* the guards of the channel benches
.option rshunt=1e12

.control
set num_threads=1
optran 1 1 1 200n 2m 0
set worst = 0
op
let first_v = v(first)
setplot const
let plain = op1.first_v lt 0.5
foreach r 0 1
  foreach c 0 8 15
    alterparam rng = $r
    alterparam code = $c
    reset
    op
    let bp_op = v(bp)
    let lp_op = v(lp)
    set bpop = "$&bp_op"
    set lpop = "$&lp_op"
    echo "bp_rc_$r$c = $&bp_op"
    echo "lp_rc_$r$c = $&lp_op"
    if plain
      let vv = v(vdd)
      set rail = "$&vv"
      alter @vpwr[dc] = 0
      alter @vpwr[pwl] = [ 0 0 10u 0 20u $rail ]
      * steps of at most 0.1 us, as in the channel benches
      tran 1u 3m 0 0.1u
      meas tran bp_end avg v(bp) from=2.9m to=3m
      meas tran lp_end avg v(lp) from=2.9m to=3m
      let dbp = 1000*abs(bp_end - $bpop)
      let dlp = 1000*abs(lp_end - $lpop)
      echo "dbp_mv_rc_$r$c = $&dbp"
      echo "dlp_mv_rc_$r$c = $&dlp"
      if dbp gt $worst
        set worst = "$&dbp"
      end
      if dlp gt $worst
        set worst = "$&dlp"
      end
      alter @vpwr[dc] = $rail
    end
  end
end
if plain
  echo "power_up_difference_mv = $worst"
end
.endc
.end
