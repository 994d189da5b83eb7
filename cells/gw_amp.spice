* ------------------------------------------------------------------------------
* gw_amp.spice    OTRA preamplifier, gain G1/G2 = 2
* ------------------------------------------------------------------------------
.include cells/gw_otra.spice
.include cells/gw_mosc.spice
.include cells/gw_servo.spice

.subckt gw_amp vdd vss vin out va vb ib vsg vcg pwr arm
xnet  vss  vin  out  inp  inn  va   vb   gw_amp_net
* Cc 0.25 pF, closed-loop bandwidth G2/Cc of 320 kHz. Input branches at 1 uA,
* a quarter of the core's, because the common-mode current here is small and
* the offset current over G2 sets the output's rest level.
* wo1 is 3.8 um, not 2 um, because the extra gain-stage current nulls the
* systematic output offset: 11 mV at 2 um, 4.5 mV at 3 um, -1.3 mV at 4 um (tt).
xotra vdd  vss  inp  inn  out  ib  vsg  vcg  pwr  gw_otra cw=12.9u ibr=1 lcg=4u wo1=3.8u wsf=4u
xsrv  vdd  vss  out  inp  inn  ib   vsg  arm  pwr  gw_servo
.ends gw_amp

* ==============================================================================
* Passive network
* ==============================================================================
* Kept apart from the OTRA so the loop-gain bench can open its output.

.subckt gw_amp_net vss vin out inp inn va vb

* G1 = 1 uS, small so the 50 kOhm source keeps 0.79 of the tone
xg1   vin  inp  inn  va  vb  vss  gw_mosc3 w=0.5u l=6.8u
* G2 = 0.5 uS, the G1 chain doubled, feedback to the inverting input
xg2   out  inn  inp  va  vb  vss  gw_mosc6 w=0.5u l=6.8u
xwi   vin  vss  cparasitic c=20f
xwo   out  vss  cparasitic c=20f

.ends gw_amp_net
