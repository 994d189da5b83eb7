* ------------------------------------------------------------------------------
* tune_block.sp    gw_tune with gw_bias: taps, settling, power-down
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies and controls
* ==============================================================================
vsup   sup    0      {vdd}
vmeter sup    vdda   0
vload  vddl   0      {vdd}
vpwr   pwrsrc 0      pwl(0 0 20u 0 20.01u {vdd})
rpwr   pwrsrc pwr    1k

* code 8 until 70 us, then 15, then 0
vc3    c3src  0      pwl(0 {vdd} 70u {vdd} 70.01u {vdd} 100u {vdd} 100.01u 0)
vc2    c2src  0      pwl(0 0 70u 0 70.01u {vdd} 100u {vdd} 100.01u 0)
vc1    c1src  0      pwl(0 0 70u 0 70.01u {vdd} 100u {vdd} 100.01u 0)
vc0    c0src  0      pwl(0 0 70u 0 70.01u {vdd} 100u {vdd} 100.01u 0)
rc3    c3src  code3  1k
rc2    c2src  code2  1k
rc1    c1src  code1  1k
rc0    c0src  code0  1k

* ==============================================================================
* Blocks
* ==============================================================================
xb     vdda   0      pwr    vsg    ready  ibt    amp    bp     lp     det    gw_bias
vmib   ibt    ibtune 0
xt     vdda   0      pwr    ibtune code3  code2  code1  code0  vsg    va     vb     vcg    gw_tune

* ==============================================================================
* Loads
* ==============================================================================
cva    va     0      15p
cvb    vb     0      15p
cvcg   vcg    0      0.5p
isg    0      vsg    4u
crdy   ready  0      10f
xlamp  amp    amp    vddl   vddl   sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlbp   bp     bp     vddl   vddl   sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xllp   lp     lp     vddl   vddl   sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xldet  det    det    vddl   vddl   sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.control
set num_threads=1
save v(sup) i(vmeter) i(vmib) v(vsg) v(va) v(vb) v(vcg) v(ready) v(xt.tap15) @n.xt.xrep.nsg13_lv_nmos[ids] @n.xt.xcgd.nsg13_lv_nmos[ids]
+ v(xt.tap0) v(xt.tap1) v(xt.tap2) v(xt.tap3) v(xt.tap4) v(xt.tap5) v(xt.tap6) v(xt.tap7)
+ v(xt.tap8) v(xt.tap9) v(xt.tap10) v(xt.tap11) v(xt.tap12) v(xt.tap13) v(xt.tap14)
tran 20n 130u 0 50n

* static figures at code 8
meas tran ibias    avg i(vmib)  from=66u to=69u
meas tran vsg_dc   avg v(vsg)   from=66u to=69u
meas tran vb_dc    avg v(vb)    from=66u to=69u
meas tran va_dc    avg v(va)    from=66u to=69u
meas tran vcg_dc   avg v(vcg)   from=66u to=69u
meas tran irep     avg @n.xt.xrep.nsg13_lv_nmos[ids] from=66u to=69u
meas tran icg      avg @n.xt.xcgd.nsg13_lv_nmos[ids] from=66u to=69u
meas tran idd_on   avg i(vmeter) from=66u to=69u
meas tran idd_off  avg i(vmeter) from=10u to=19u
let dv8 = va_dc - vb_dc

* every tap, ratios of neighbours
let k = 0
let rmin = 10
let rmax = 0
meas tran t0 avg v(xt.tap0) from=66u to=69u
let dprev = t0 - vb_dc
let d0 = dprev
while k < 15
  let k = k + 1
  let kk = k
  meas tran tk avg v(xt.tap$&kk) from=66u to=69u
  let dk = tk - vb_dc
  let r = dk/dprev
  if r < rmin
    let rmin = r
  end
  if r > rmax
    let rmax = r
  end
  let dprev = dk
end
let d15 = dprev

* selected taps at the ends
meas tran va15     avg v(va)    from=97u to=100u
meas tran vb15     avg v(vb)    from=97u to=100u
meas tran top15    avg v(xt.tap15) from=97u to=100u
meas tran va0      avg v(va)    from=127u to=130u
meas tran vb0      avg v(vb)    from=127u to=130u
let dv15 = va15 - vb15
let dv0 = va0 - vb0
let headroom = vecmax(v(sup)) - top15

* settling after enable
let tw = time
let win = (tw gt 20u) * (tw lt 69u)
let ia = -vmib#branch
let vaw = v(va)
let vbw = v(vb)
let ibad = win * (abs(ia + ibias) gt 0.01*abs(ibias))
let abad = win * (abs(vaw - va_dc) gt 0.01*va_dc)
let bbad = win * (abs(vbw - vb_dc) gt 0.01*vb_dc)
let bias_us = 1e6*(vecmax(tw*ibad) - 20u)
let va_us = 1e6*(vecmax(tw*abad) - 20u)
let vb_us = 1e6*(vecmax(tw*bbad) - 20u)
let tune_us = va_us
if vb_us > tune_us
  let tune_us = vb_us
end
let vhalf = 0.5*vecmax(v(sup))
meas tran tready when v(ready)=$&vhalf rise=1
let ready_us = 1e6*(tready - 20u)
let ready_margin_us = ready_us - tune_us
meas tran vb_peak  max v(vb)    from=20u to=69u

let ibias_ua = -1e6*ibias
let irep_ua = 1e6*irep
let icg_ua = 1e6*icg
let idd_on_ua = 1e6*idd_on
let idd_off_na = 1e9*idd_off
echo "ibias_ua = $&ibias_ua"
echo "vsg = $&vsg_dc"
echo "vb = $&vb_dc"
echo "va = $&va_dc"
echo "vcg = $&vcg_dc"
echo "dv8 = $&dv8"
echo "dv0 = $&dv0"
echo "dv15 = $&dv15"
echo "tap_dv0 = $&d0"
echo "tap_dv15 = $&d15"
echo "ratio_min = $&rmin"
echo "ratio_max = $&rmax"
echo "headroom = $&headroom"
echo "irep_ua = $&irep_ua"
echo "icg_ua = $&icg_ua"
echo "bias_us = $&bias_us"
echo "va_us = $&va_us"
echo "vb_us = $&vb_us"
echo "tune_us = $&tune_us"
echo "ready_us = $&ready_us"
echo "ready_margin_us = $&ready_margin_us"
echo "vb_peak = $&vb_peak"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_na = $&idd_off_na"
.endc
.end
