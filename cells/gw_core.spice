* ------------------------------------------------------------------------------
* gw_core.spice    two-OTRA Tow-Thomas bandpass with range bank
* ------------------------------------------------------------------------------
.include cells/gw_otra.spice
.include cells/gw_mosc.spice

.subckt gw_core vdd vss in bp lp range va vb ib_bp ib_lp vsg vcg pwr
xnet  vdd  vss  in   bp   lp   p1   n1   p2   n2   range va vb vsg gw_core_net
xo1   vdd  vss  p1   n1   bp   ib_bp vsg vcg pwr gw_otra
xo2   vdd  vss  p2   n2   lp   ib_lp vsg vcg pwr gw_otra
.ends gw_core

* ==============================================================================
* Passive network
* ==============================================================================
* Kept apart from the OTRAs so the loop-gain bench can open each OTRA output.

.subckt gw_core_net vdd vss in bp lp p1 n1 p2 n2 range va vb vsg

* ==============================================================================
* Bandpass integrator (lossy, inverting from lp)
* ==============================================================================
* G1c = 25 G3 = 10.5 uS, centre gain 25, widened with G3
xg1   in   p1   n1   va   vb   vss  gw_mosc  w=2.59u l=10u
* G3 about G/8, three thirds of a unit in series. The OTRAs' lag raises Q
* on the 100 kHz range, most at ss, and G3 is sized so that Q there stays
* below 12 at 1.08 V and 85 C too while the 25 kHz range stays above 6.5.
xg3   bp   n1   p1   va   vb   vss  gw_mosc3 w=0.29u  l=10u
* G4 = 2G, four chains of two units in parallel. Eight units against two
* halve the pairs' part of the f0 spread at code 8.
xg4a  lp   n1   p1   va   vb   vss  gw_mosc2 w=0.77u l=10u
xg4b  lp   n1   p1   va   vb   vss  gw_mosc2 w=0.77u l=10u
xg4c  lp   n1   p1   va   vb   vss  gw_mosc2 w=0.77u l=10u
xg4d  lp   n1   p1   va   vb   vss  gw_mosc2 w=0.77u l=10u

* ==============================================================================
* Lowpass integrator (lossless, non-inverting)
* ==============================================================================
* G2 = G/2, two chains of four units in parallel; unit G = 3.14 uS at
* dV = 0.1 V
xg2a  bp   p2   n2   va   vb   vss  gw_mosc4 w=0.77u l=10u
xg2b  bp   p2   n2   va   vb   vss  gw_mosc4 w=0.77u l=10u

* ==============================================================================
* Integrating capacitors
* ==============================================================================
* C + Cp = 5 pF on the 100 kHz range, plus 15 pF switched on the 25 kHz
* range, in units of 1.5 pF. Cc, the OTRA's own strays and the drawn core's
* wiring add about 1.5 pF to the fixed part, so one fixed unit is cut to
* 0.55 pF to keep the ranges 4:1 on the extracted core (untrimmed_screen).
* Switches sit on the virtual-ground side, where the voltage is constant.
* Top plates face the outputs. The kit's MIM model puts 55 mOhm in series
* with the top plate, and on the virtual grounds that node made Newton fail
* on the extracted channel's operating point at ss and -20 C. The bottom
* plate's Metal5 parasitic, about 1% of the bank, loads the common-gate
* inputs with a pole above 100 MHz.
xc1f1 bp   n1   cap_cmim w=31.5u l=31.5u
xc1f2 bp   n1   cap_cmim w=31.5u l=31.5u
xc1f3 bp   n1   cap_cmim w=19.1u l=19.1u
xc1s1 bp   s1   cap_cmim w=31.5u l=31.5u
xc1s2 bp   s1   cap_cmim w=31.5u l=31.5u
xc1s3 bp   s1   cap_cmim w=31.5u l=31.5u
xc1s4 bp   s1   cap_cmim w=31.5u l=31.5u
xc1s5 bp   s1   cap_cmim w=31.5u l=31.5u
xc1s6 bp   s1   cap_cmim w=31.5u l=31.5u
xc1s7 bp   s1   cap_cmim w=31.5u l=31.5u
xc1s8 bp   s1   cap_cmim w=31.5u l=31.5u
xc1s9 bp   s1   cap_cmim w=31.5u l=31.5u
xc1s0 bp   s1   cap_cmim w=31.5u l=31.5u
xc2f1 lp   n2   cap_cmim w=31.5u l=31.5u
xc2f2 lp   n2   cap_cmim w=31.5u l=31.5u
xc2f3 lp   n2   cap_cmim w=19.1u l=19.1u
xc2s1 lp   s2   cap_cmim w=31.5u l=31.5u
xc2s2 lp   s2   cap_cmim w=31.5u l=31.5u
xc2s3 lp   s2   cap_cmim w=31.5u l=31.5u
xc2s4 lp   s2   cap_cmim w=31.5u l=31.5u
xc2s5 lp   s2   cap_cmim w=31.5u l=31.5u
xc2s6 lp   s2   cap_cmim w=31.5u l=31.5u
xc2s7 lp   s2   cap_cmim w=31.5u l=31.5u
xc2s8 lp   s2   cap_cmim w=31.5u l=31.5u
xc2s9 lp   s2   cap_cmim w=31.5u l=31.5u
xc2s0 lp   s2   cap_cmim w=31.5u l=31.5u

* ==============================================================================
* Range switches
* ==============================================================================
* about 150 Ohm on, so the 15 pF adds no pole below 50 MHz
xsw1  s1   rangeb n1  vss  sg13_lv_nmos w=10u  l=0.13u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u
xsw2  s2   rangeb n2  vss  sg13_lv_nmos w=10u  l=0.13u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u
* weak ties hold the idle bank at vsg on the 100 kHz range
xtie1 s1   range  vsg  vss  sg13_lv_nmos w=0.15u l=2u   ng=1 ad=0.05p as=0.05p pd=0.98u  ps=0.98u
xtie2 s2   range  vsg  vss  sg13_lv_nmos w=0.15u l=2u   ng=1 ad=0.05p as=0.05p pd=0.98u  ps=0.98u
xinp  rangeb range vdd vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u
xinn  rangeb range vss vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u  ps=1.68u

.ends gw_core_net
