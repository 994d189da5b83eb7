bias start-up on a slow supply ramp
* ------------------------------------------------------------------------------
* startup.sp       bias start-up after a slow supply ramp
* ------------------------------------------------------------------------------

.param code = 8
.param rng  = 0
.param ramp = 1m
.param ten  = 0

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

* enable held high while the supply ramps over 1 ms
* The ramp takes steps of at most 0.1 us. It stopped at tt and -20 C with
* 0.5 us steps, and at tt and 85 C with 0.2 us, 0.86 ms into the ramp
* (design notes, section 39).
save i(vsense)
tran 0.5u 1.2m 0 0.1u
meas tran ib_ramp find i(vsense) at=1.2m

* normal enable on a settled supply
alterparam ramp = 100n
alterparam ten = 5u
reset
save i(vsense)
tran 0.1u 200u 0 0.1u
meas tran ib_enable find i(vsense) at=200u
let start_ratio = tran1.ib_ramp/ib_enable
echo "start_ratio = $&start_ratio"
.endc

.end
