* ------------------------------------------------------------------------------
* chip_pins.sp     supply, enable at ten, trim code
* ------------------------------------------------------------------------------

vdd    vdd    0      {vdd}
ven    ens    0      pwl(0 0 {ten} 0 {ten + 10n} {vdd})
ren    ens    en     1k

.include benches/include/code.sp
