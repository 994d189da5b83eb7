* ------------------------------------------------------------------------------
* pins.sp          supply, pwr and arm held high, trim code
* ------------------------------------------------------------------------------

vdd    vdd    0      {vdd}
vpwr   pwrs   0      {vdd}
rpwr   pwrs   pwr    1k
varm   arms   0      {vdd}
rarm   arms   arm    1k

.include benches/include/code.sp
