* ------------------------------------------------------------------------------
* gw_detect.spice    valley detector and comparator with hysteresis
* ------------------------------------------------------------------------------
.subckt gw_detect vdd vss bp arm det ib

* ==============================================================================
* Bias
* ==============================================================================
* 1 uA from the ib pin, half of it to the NMOS bias line
xpb    ib   ib   vdd  vdd  sg13_lv_pmos w=2u    l=2u  ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xpn    nb   ib   vdd  vdd  sg13_lv_pmos w=1u    l=2u  ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xnb    nb   nb   vss  vss  sg13_lv_nmos w=1u    l=2u  ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
* bias decoupling keeps comparator edges off the mirrors
xcib   ib   vdd  cap_cmim w=8u l=8u
xcnb   nb   vss  cap_cmim w=8u l=8u
* trickle line of about 43 nA (29 to 57 nA over corners); the pull-up takes
* 1/50 of it and each follower 8/50
xnt    pt   nb   vss  vss  sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u  ps=0.98u
xpt1   pt   pt   vdd  vdd  sg13_lv_pmos w=10u   l=10u ng=1 ad=3.4p   as=3.4p   pd=20.68u ps=20.68u
xpt2   pt   pt   vdd  vdd  sg13_lv_pmos w=10u   l=10u ng=1 ad=3.4p   as=3.4p   pd=20.68u ps=20.68u
xpt3   pt   pt   vdd  vdd  sg13_lv_pmos w=10u   l=10u ng=1 ad=3.4p   as=3.4p   pd=20.68u ps=20.68u
xpt4   pt   pt   vdd  vdd  sg13_lv_pmos w=10u   l=10u ng=1 ad=3.4p   as=3.4p   pd=20.68u ps=20.68u
xpt5   pt   pt   vdd  vdd  sg13_lv_pmos w=10u   l=10u ng=1 ad=3.4p   as=3.4p   pd=20.68u ps=20.68u

* ==============================================================================
* Followers
* ==============================================================================
* valley follower, 0.7 to 1.6 nA pull-up into 10 pF; the follower conducts
* over part of each cycle, so the droop stays under 3 mV in 40 us
xpu    hold pt   vdd  vdd  sg13_lv_pmos w=1u    l=10u ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xfh    vss  bp   hold hold sg13_lv_pmos w=4u    l=1u  ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
xch1   hold vss  cap_cmim w=41u l=41u
xch2   hold vss  cap_cmim w=41u l=41u
xch3   hold vss  cap_cmim w=41u l=41u
xch4   hold vss  cap_cmim w=41u l=41u
* Hysteresis: while det is high the held valley steps down by vdd times
* 96 fF over 10.2 pF, about 10 mV, so the step is a supply ratio like the
* threshold. The step comes from an inverter behind 800 kOhm and 0.5 pF on det,
* about 0.3 us after the edge, when the comparator has finished its swing. Fed
* from the RC alone it began within the edge and, with the simulator's 0.25 to
* 0.4 us steps, closed a loop that regenerated within one step.
xrh    det  hfil vss  rppd w=0.5u l=1540u
xchf   hfil vss  cap_cmim w=18.5u l=18.5u
xhp    hyst hfil vdd  vdd  sg13_lv_pmos w=0.5u  l=1u  ng=1 ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
xhn    hyst hfil vss  vss  sg13_lv_nmos w=0.5u  l=1u  ng=1 ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
xchc   hyst hold cap_cmim w=8u l=8u

* signal follower, four follower units at twice the pull-up density; the ratio
* of 2 cancels the temperature drift of the valley offset at the trip
xsb    sig  pt   vdd  vdd  sg13_lv_pmos w=8u    l=10u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u
xfs    vss  bp   sig  sig  sg13_lv_pmos w=16u   l=1u  ng=1 ad=5.44p  as=5.44p  pd=32.68u ps=32.68u

* 100 nA tracking pull-up while disarmed, so a start-up dip is not held
xtc    track ib   vdd  vdd  sg13_lv_pmos w=0.2u  l=2u  ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xts    hold  arm  track vdd  sg13_lv_pmos w=0.15u l=2u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ==============================================================================
* Acquisition after arm
* ==============================================================================
* For about 50 us after arm rises the valley has ten more pull-up units and
* ten more follower units. Near its level the held valley settles with
* C nUT / I, about 400 us on the pull-up alone and eleven times faster with the
* extra pair, which keeps the current density and so the level. The pull-up's
* switch is the wider one, so at the window's end the extra follower goes off
* first and the valley ends a few mV high, never low: a low valley let a tone
* between the release and the trip start toggling.
xwr    win  arm  vdd  vdd  sg13_lv_pmos w=0.5u  l=1u  ng=1 ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
xwp    wd   pt   vdd  vdd  sg13_lv_pmos w=10u   l=10u ng=1 ad=3.4p   as=3.4p   pd=20.68u ps=20.68u
xwd    wd   wd   vss  vss  sg13_lv_nmos w=1u    l=10u ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xwn    win  wd   vss  vss  sg13_lv_nmos w=1u    l=10u ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
* ramp of about 10 nA into 2.4 pF, timed from the trickle line like the pull-up
xcw    win  vss  cap_cmim w=40u l=40u

* window pull-up, ten pull-up units
xbp    bu   pt   vdd  vdd  sg13_lv_pmos w=10u   l=10u ng=1 ad=3.4p   as=3.4p   pd=20.68u ps=20.68u
xbsp   bu   win  hold vss  sg13_lv_nmos w=4u    l=1u  ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u

* window follower, ten follower units
xbsf   hold win  bs   vss  sg13_lv_nmos w=1u    l=1u  ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xbf1   vss  bp   bs   bs   sg13_lv_pmos w=10u   l=1u  ng=1 ad=3.4p   as=3.4p   pd=20.68u ps=20.68u
xbf2   vss  bp   bs   bs   sg13_lv_pmos w=10u   l=1u  ng=1 ad=3.4p   as=3.4p   pd=20.68u ps=20.68u
xbf3   vss  bp   bs   bs   sg13_lv_pmos w=10u   l=1u  ng=1 ad=3.4p   as=3.4p   pd=20.68u ps=20.68u
xbf4   vss  bp   bs   bs   sg13_lv_pmos w=10u   l=1u  ng=1 ad=3.4p   as=3.4p   pd=20.68u ps=20.68u

* ==============================================================================
* Threshold divider
* ==============================================================================
* about 1 uA; divhi - divlo is 0.0563 vdd, centred at vdd/4 near the rest
* level of bp
xrt    vdd    divhi  vss  rppd w=0.5u l=1665.3u
xrv    divhi  divlo  vss  rppd w=0.5u l=130.0u
xrb    divlo  rbase  vss  rppd w=0.5u l=511.8u
* divider runs only while armed, which also keeps it off in power-down
xrs    rbase  arm    vss  vss  sg13_lv_nmos w=1u  l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* The references pass through copies of the signal follower, so both pairs
* sit at one common mode at every corner. With the divider fed straight in, the
* pairs' common modes parted by up to 0.15 V and the trip moved 10% with the
* process.
xsh    refhi pt   vdd  vdd  sg13_lv_pmos w=8u    l=10u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u
xfrh   vss  divhi refhi refhi sg13_lv_pmos w=16u l=1u  ng=1 ad=5.44p  as=5.44p  pd=32.68u ps=32.68u
xsl    reflo pt   vdd  vdd  sg13_lv_pmos w=8u    l=10u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u
xfrl   vss  divlo reflo reflo sg13_lv_pmos w=16u l=1u  ng=1 ad=5.44p  as=5.44p  pd=32.68u ps=32.68u

* ==============================================================================
* Comparator
* ==============================================================================
* Two pairs compare sig - hold with refhi - reflo. In weak inversion a
* tail mismatch scales one pair's gain against the other's, so the tails are
* long and wide. The longer channel draws more from the same bias line, and
* the detector takes 0.7 uA more at typical.
xt1    t1   nb   vss  vss  sg13_lv_nmos w=2u    l=8u  ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u     $ 16 um2 for matching
xt2    t2   nb   vss  vss  sg13_lv_nmos w=2u    l=8u  ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xa1    x    sig  t1   vss  sg13_lv_nmos w=5u    l=2u  ng=1 ad=1.7p   as=1.7p   pd=10.68u ps=10.68u   $ larger gates slowed the 14 nA followers at 100 kHz
xb1    y    hold t1   vss  sg13_lv_nmos w=5u    l=2u  ng=1 ad=1.7p   as=1.7p   pd=10.68u ps=10.68u
xa2    x    reflo t2  vss  sg13_lv_nmos w=5u    l=2u  ng=1 ad=1.7p   as=1.7p   pd=10.68u ps=10.68u
xb2    y    refhi t2  vss  sg13_lv_nmos w=5u    l=2u  ng=1 ad=1.7p   as=1.7p   pd=10.68u ps=10.68u
* Diode loads with a cross-coupled pair 15% narrower: gain about 7 times a
* diode load's, no regeneration. The hysteresis is the step on the hold node,
* because a cross-coupled pair wide enough for it stopped whole-channel
* transients at its regenerative flips. The loads' own mismatch reaches the
* input almost whole, so they are 9 um2 each: at 1 um2 the trip spread 13 mV
* peak-to-peak one sigma over eight samples at typical.
xdx    x    x    vdd  vdd  sg13_lv_pmos w=3u    l=3u  ng=1 ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u     $ 9 um2 for matching
xdy    y    y    vdd  vdd  sg13_lv_pmos w=3u    l=3u  ng=1 ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
xkx    x    y    vdd  vdd  sg13_lv_pmos w=2.55u l=3u  ng=1 ad=0.87p  as=0.87p  pd=5.78u  ps=5.78u     $ 85% of the diode
xky    y    x    vdd  vdd  sg13_lv_pmos w=2.55u l=3u  ng=1 ad=0.87p  as=0.87p  pd=5.78u  ps=5.78u
* slow the latch nodes
xcx    x    vss  cap_cmim w=4u l=4u
xcy    y    vss  cap_cmim w=4u l=4u
xoy    om   y    vdd  vdd  sg13_lv_pmos w=2u    l=1u  ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xox    cmp  x    vdd  vdd  sg13_lv_pmos w=2u    l=1u  ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
xom    om   om   vss  vss  sg13_lv_nmos w=1u    l=1u  ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xoc    cmp  om   vss  vss  sg13_lv_nmos w=1u    l=1u  ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
* swamps the gate Miller charge of the output gate, which otherwise makes det
* chatter, and slows cmp, which made runs with long time steps stop less often
xcc    cmp  vss  cap_cmim w=10u l=10u

* ==============================================================================
* Output gate
* ==============================================================================
* arm breaks the NMOS stack, so a floating cmp draws nothing in power-down
xgpa   detn arm  vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgpc   detn cmp  vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgnc   detn cmp  gs   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgna   gs   arm  vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xop    det  detn vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.38p as=0.38p pd=2.92u ps=2.92u
xon    det  detn vss  vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.25p as=0.25p pd=2.16u ps=2.16u

* ==============================================================================
* Wire loads
* ==============================================================================
xwbp   bp    vss cparasitic c=5f
xwsig  sig   vss cparasitic c=10f
xwx    x     vss cparasitic c=2f
xwy    y     vss cparasitic c=2f
xwom   om    vss cparasitic c=2f
xwcmp  cmp   vss cparasitic c=2f
xwref  refhi vss cparasitic c=3f
xwdet  det   vss cparasitic c=3f
xwtr   track vss cparasitic c=1f
xwib   ib    vss cparasitic c=10f
xwdn   detn  vss cparasitic c=1f
xwt1   t1    vss cparasitic c=2f
xwt2   t2    vss cparasitic c=2f
xwgs   gs    vss cparasitic c=1f
xwpt   pt    vss cparasitic c=5f
xwhold hold  vss cparasitic c=5f
xwrl   reflo vss cparasitic c=3f
xwrb   rbase vss cparasitic c=1f
xwnb   nb    vss cparasitic c=2f
xwhy   hyst  vss cparasitic c=2f
xwhf   hfil  vss cparasitic c=2f
xwwin  win   vss cparasitic c=2f
xwwd   wd    vss cparasitic c=2f
xwbu   bu    vss cparasitic c=2f
xwbs   bs    vss cparasitic c=5f
xwdh   divhi vss cparasitic c=3f
xwdl   divlo vss cparasitic c=3f
.ends gw_detect
