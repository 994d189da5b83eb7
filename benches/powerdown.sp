power-down current of the whole channel
* ------------------------------------------------------------------------------
* powerdown.sp     supply current with en low, clock stopped
* ------------------------------------------------------------------------------

.param code    = 8
.param rng     = 0
.param tone_mv = 0
.param ftone   = 25k
.param ten     = 1

.include benches/include/chip_pins.sp
.include benches/include/front_end.sp
vtone  src    fe     dc 0 ac 1 sin(0 {tone_mv*1m} {ftone})

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/gatwake.spice
.include $ROOT/build/seq/gw_seq.spice

xchip  vdd 0 en range c3 c2 c1 c0 vin vcm wake vdd_dig rst_n ready det
+      pwr_i arm_i wake_i gatwake

* ==============================================================================
* Sequencer, synthesised to kit cells on the gated rail
* ==============================================================================
* The synthesised sequencer loads vdd_dig itself, so its leakage is that of
* the real cells. With the clock stopped and rst_n low it has no event to
* co-simulate, so it stands in for the co-simulated model as well.
vclk   clk    0      0
xseq   clk rst_n ready det range pwr_i arm_i wake_i vdd_dig 0          gw_seq

.control
set num_threads=1
optran 1 1 1 200n 100u 0
save i(vdd)
tran 1u 400u 0 1u
meas tran idd avg i(vdd) from=200u to=400u
let idd_na = -1e9*idd
echo "idd_na = $&idd_na"
.endc

.end
