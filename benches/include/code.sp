* ------------------------------------------------------------------------------
* code.sp          range and trim code pins
* ------------------------------------------------------------------------------
* The deck sets code (0 to 15) and rng (0 for 25 kHz, 1 for 100 kHz).

.param b3   = {floor(code/8)}
.param b2   = {floor(code/4) - 2*floor(code/8)}
.param b1   = {floor(code/2) - 2*floor(code/4)}
.param b0   = {code - 2*floor(code/2)}

vrng   rngs   0      {vdd*rng}
rrng   rngs   range  1k
vc3    c3s    0      {vdd*b3}
vc2    c2s    0      {vdd*b2}
vc1    c1s    0      {vdd*b1}
vc0    c0s    0      {vdd*b0}
rc3    c3s    c3     1k
rc2    c2s    c2     1k
rc1    c1s    c1     1k
rc0    c0s    c0     1k
