Q of the drawn core
* ------------------------------------------------------------------------------
* core.sp          Q of the core alone, 100k range, code 8
* ------------------------------------------------------------------------------

* ==============================================================================
* Supply, logic pins and trim code
* ==============================================================================
vdd    vdd    0      {vdd}
vpwr   pwrs   0      {vdd}
rpwr   pwrs   pwr    1k
vrng   rngs   0      {vdd}
rrng   rngs   range  1k
vc3    c3s    0      {vdd}
rc3    c3s    c3     1k
rc2    c2     0      1k
rc1    c1     0      1k
rc0    c0     0      1k

* ==============================================================================
* Tone on vcm straight into the core
* ==============================================================================
efe    fe     0      vcm    0      1
vtone  in     fe     dc 0 ac 1

* ==============================================================================
* Blocks
* ==============================================================================
* The bias and tuning blocks are not drawn, so they come in as schematics
* and feed the drawn core like a fixture.
.include cells/gw_bias.spice
.include cells/gw_tune.spice
xbias  vdd 0 pwr vcm ready ib_tune ib_amp ib_bp ib_lp ib_det           gw_bias
xtune  vdd 0 pwr ib_tune c3 c2 c1 c0 vcm va vb vcg                     gw_tune
xcore  vdd 0 in bp lp range va vb ib_bp ib_lp vcm vcg pwr             gw_core

* Q from the half-power points of the bandpass output, as in the trim search
.control
set num_threads=1
ac dec 200 25000.0 400000.0
let g = mag(v(bp))
meas ac gmax max g
let gh = gmax/sqrt(2)
meas ac flo when g=gh rise=1
meas ac fhi when g=gh fall=1
let f0 = sqrt(flo*fhi)
let q = f0/(fhi - flo)
echo "q_100k = $&q"
echo "f0_100k_hz = $&f0"
echo "gain_100k_vv = $&gmax"
.endc
.end
