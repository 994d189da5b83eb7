settling of bias and tuning after enable
* ------------------------------------------------------------------------------
* settle.sp        bias and tuning settling from enable
* ------------------------------------------------------------------------------

.param code = 8
.param rng  = 0
.param ramp = 10n
.param ten  = 5u

* supply and enable ramps
vdd    vdd    0      pwl(0 0 {ramp} {vdd})
ven    ens    0      pwl(0 0 {ten} 0 {ten + ramp} {vdd})
ren    ens    en     1k
.include benches/include/code.sp

.include benches/include/front_end.sp
vtone  src    fe     dc 0

.include benches/include/blocks.sp
.include benches/include/sequencer.sp

.control
set num_threads=1
optran 1 1 1 200n 100u 0

save i(vsense) v(va) v(vb) v(ready)
tran 0.1u 150u 0 0.1u
meas tran ib_end find i(vsense) at=150u
meas tran va_end find v(va) at=150u
meas tran vb_end find v(vb) at=150u
let err_ib = abs(i(vsense)/ib_end - 1)
let err_va = abs(v(va)/va_end - 1)
let err_vb = abs(v(vb)/vb_end - 1)
meas tran t_ib when err_ib=0.01 cross=last
meas tran t_va when err_va=0.01 cross=last
meas tran t_vb when err_vb=0.01 cross=last
meas tran t_ready when v(ready)=0.6 rise=1
let bias_us = 1e6*t_ib - 5
let tune_us = 1e6*max(t_va, t_vb) - 5
let ready_us = 1e6*t_ready - 5
echo "bias_us = $&bias_us"
echo "tune_us = $&tune_us"
echo "ready_us = $&ready_us"
.endc

.end
