* ------------------------------------------------------------------------------
* bias_block.sp    gw_bias enable, settling, load and start-up
* ------------------------------------------------------------------------------

* ==============================================================================
* Enable case
* ==============================================================================
* The block has its own supply meter, so idle current excludes the loads.
vsupa  supa   0      {vdd}
vmeta  supa   vdda   0
vload  vddl   0      {vdd}
vpwr   pwrsrc 0      pwl(0 0 20u 0 20.01u {vdd})
rpwr   pwrsrc pwra   1k
xa     vdda   0      pwra   vsga   rdya   tna    ampa   bpa    lpa    deta   gw_bias

* consumer diodes
vmtna  dtna   tna    0
xltna  dtna   dtna   vddl   vddl   sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vmampa dampa  ampa   0
xlampa dampa  dampa  vddl   vddl   sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vmbpa  dbpa   bpa    0
xlbpa  dbpa   dbpa   vddl   vddl   sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vmlpa  dlpa   lpa    0
xllpa  dlpa   dlpa   vddl   vddl   sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vmdeta ddeta  deta   0
xldeta ddeta  ddeta  vddl   vddl   sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Current into vsg stands for the replicas that return their current there:
* 4 uA, then 10 uA, then 2 uA drawn out, then none.
isga   0      vsga   pwl(0 4u 60u 4u 60.1u 10u 70u 10u 70.1u -2u 80u -2u 80.1u 0 90u 0)
xrdya  rdya   0      cparasitic c=10f

* ==============================================================================
* Supply ramp case
* ==============================================================================
* pwr follows the supply, as when the block sits on an always-on rail.
vsupb  vddb   0      pwl(0 0 1m {vdd})
rpwrb  vddb   pwrb   1k
xb     vddb   0      pwrb   vsgb   rdyb   tnb    ampb   bpb    lpb    detb   gw_bias
vmtnb  dtnb   tnb    0
xltnb  dtnb   dtnb   vddb   vddb   sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
isgb   0      vsgb   4u

.control
set num_threads=1
save v(supa) i(vmeta) i(vmtna) i(vmampa) i(vmbpa) i(vmlpa) i(vmdeta) i(vmtnb) v(vsga) v(rdya) v(vsgb) v(xa.degen) v(xa.ngate) v(xa.level) v(xa.target) v(xa.timer)
tran 20n 1.05m 0 50n

* currents
meas tran ibias     avg i(vmtna)  from=55u to=58u
meas tran ib_amp    avg i(vmampa) from=55u to=58u
meas tran ib_bp     avg i(vmbpa)  from=55u to=58u
meas tran ib_lp     avg i(vmlpa)  from=55u to=58u
meas tran ib_det    avg i(vmdeta) from=55u to=58u
meas tran iddq      avg i(vmeta)  from=10u to=19u
meas tran idd_on    avg i(vmeta)  from=55u to=58u
meas tran degen     avg v(xa.degen) from=55u to=58u
meas tran ngate     avg v(xa.ngate) from=55u to=58u
meas tran level     avg v(xa.level) from=55u to=58u
meas tran target    avg v(xa.target) from=55u to=58u

* signal ground under load
meas tran vsg       avg v(vsga)   from=57u to=58u
meas tran vsg_in10  avg v(vsga)   from=69u to=70u
meas tran vsg_out2  avg v(vsga)   from=79u to=80u
meas tran vsg_idle  avg v(vsga)   from=89u to=90u
meas tran vsg_off   avg v(vsga)   from=15u to=19u
let shift_in10_mv  = 1000*(vsg_in10 - vsg)
let shift_out2_mv  = 1000*(vsg_out2 - vsg)
let shift_idle_mv  = 1000*(vsg_idle - vsg)

* settling after enable
let tw = time
let win = (tw gt 20u) * (tw lt 59u)
let ia = vmtna#branch
let ibad = win * (abs(ia - ibias) gt 0.01*abs(ibias))
let va = v(vsga)
let vbad = win * (abs(va - vsg) gt 0.01*abs(vsg))
let bias_us = 1e6*(vecmax(tw*ibad) - 20u)
let vsg_us  = 1e6*(vecmax(tw*vbad) - 20u)
let vhalf = 0.5*vecmax(v(supa))
meas tran tready when v(rdya)=$&vhalf rise=1
let ready_us = 1e6*(tready - 20u)
meas tran rdy_off   max v(rdya) from=1u to=19u

* start-up from a supply ramp
meas tran ibias_ramp avg i(vmtnb) from=1.04m to=1.05m
meas tran vsg_ramp   avg v(vsgb)  from=1.04m to=1.05m
let start_ratio = ibias_ramp/ibias

let iddq_na = 1e9*iddq
let idd_on_ua = 1e6*idd_on
let ibias_ua = 1e6*ibias
echo "ibias_ua = $&ibias_ua"
echo "ib_amp = $&ib_amp"
echo "ib_bp = $&ib_bp"
echo "ib_lp = $&ib_lp"
echo "ib_det = $&ib_det"
echo "degen = $&degen"
echo "ngate = $&ngate"
echo "level = $&level"
echo "target = $&target"
echo "vsg = $&vsg"
echo "shift_in10_mv = $&shift_in10_mv"
echo "shift_out2_mv = $&shift_out2_mv"
echo "shift_idle_mv = $&shift_idle_mv"
echo "vsg_off = $&vsg_off"
echo "bias_us = $&bias_us"
echo "vsg_us = $&vsg_us"
echo "ready_us = $&ready_us"
echo "rdy_off = $&rdy_off"
echo "start_ratio = $&start_ratio"
echo "vsg_ramp = $&vsg_ramp"
echo "idd_on_ua = $&idd_on_ua"
echo "iddq_na = $&iddq_na"
.endc
.end
