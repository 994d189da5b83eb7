* ------------------------------------------------------------------------------
* gw_bias.spice    beta-multiplier bias, signal ground and ready flag
* ------------------------------------------------------------------------------
.subckt gw_bias vdd vss pwr vsg ready ib_tune ib_amp ib_bp ib_lp ib_det

* ==============================================================================
* Enable
* ==============================================================================
xenp    pwr_n   pwr     vdd    vdd   sg13_lv_pmos w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xenn    pwr_n   pwr     vss    vss   sg13_lv_nmos w=0.15u  l=0.13u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u     $ short channel leaks least

* Long NMOS leak about 0.3 nA per square at ff and 85 C with the gate at 0 V,
* so every NMOS source of the core returns through this footer, which opens in
* power-down and lets the sources float up.
xfoot   foot    pwr     vss    vss   sg13_lv_nmos w=4u     l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u     $ 2 mV drop at 11 uA

* ==============================================================================
* Beta multiplier
* ==============================================================================
* Both NMOS run at 0.17 to 0.22 V overdrive, so the current goes as
* 1/(beta R^2) and ngate barely moves with temperature.
xmp1    ngate   pgate   vdd    vdd   sg13_lv_pmos w=2u     l=4u    ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ long for output resistance
xmp2    pgate   pgate   vdd    vdd   sg13_lv_pmos w=2u     l=4u    ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn1    ngate   ngate   foot   vss   sg13_lv_nmos w=1u     l=8u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ 0.22 V overdrive at typical
xmn2a   pgate   ngate   degen  vss   sg13_lv_nmos w=1u     l=8u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ K = 4, repeated units
xmn2b   pgate   ngate   degen  vss   sg13_lv_nmos w=1u     l=8u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn2c   pgate   ngate   degen  vss   sg13_lv_nmos w=1u     l=8u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn2d   pgate   ngate   degen  vss   sg13_lv_nmos w=1u     l=8u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrb    degen   foot    vss         rppd         w=0.5u   l=226u   b=0                                           $ 1.0 uA at typical

* off state
xoffp   pgate   pwr     vdd    vdd   sg13_lv_pmos w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xoffn   ngate   pwr_n   vss    vss   sg13_lv_nmos w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ==============================================================================
* Start-up
* ==============================================================================
* kick pulls pgate down until the loop carries current, then xsu2 holds it low.
xsu1a   kick    pwr_n   kmid   vdd   sg13_lv_pmos w=0.15u  l=10u   ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u     $ about 0.1 uA pull-up
xsu1b   kmid    pwr_n   vdd    vdd   sg13_lv_pmos w=0.15u  l=10u   ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u
xsu2    kick    ngate   foot   vss   sg13_lv_nmos w=1u     l=8u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsu3    pgate   kick    foot   vss   sg13_lv_nmos w=0.5u   l=1u    ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ off leakage under 1% of bias
xsu4    kick    pwr_n   vss    vss   sg13_lv_nmos w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ==============================================================================
* Bias outputs
* ==============================================================================
xotune  ib_tune ngate   foot   vss   sg13_lv_nmos w=1u     l=8u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ matched to xmn1
xoamp   ib_amp  ngate   foot   vss   sg13_lv_nmos w=1u     l=8u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xobp    ib_bp   ngate   foot   vss   sg13_lv_nmos w=1u     l=8u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xolp    ib_lp   ngate   foot   vss   sg13_lv_nmos w=1u     l=8u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xodet   ib_det  ngate   foot   vss   sg13_lv_nmos w=1u     l=8u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* In power-down the outputs are pulled to vdd, so every consumer's PMOS mirror
* sits at zero VSG. Left floating they settle one subthreshold VSG below vdd
* and the mirrors leak hundreds of nA at ff and 85 C.
xputune ib_tune pwr     vdd    vdd   sg13_lv_pmos w=0.3u   l=0.13u ng=1 ad=0.1p  as=0.1p  pd=1.28u ps=1.28u
xpuamp  ib_amp  pwr     vdd    vdd   sg13_lv_pmos w=0.3u   l=0.13u ng=1 ad=0.1p  as=0.1p  pd=1.28u ps=1.28u
xpubp   ib_bp   pwr     vdd    vdd   sg13_lv_pmos w=0.3u   l=0.13u ng=1 ad=0.1p  as=0.1p  pd=1.28u ps=1.28u
xpulp   ib_lp   pwr     vdd    vdd   sg13_lv_pmos w=0.3u   l=0.13u ng=1 ad=0.1p  as=0.1p  pd=1.28u ps=1.28u
xpudet  ib_det  pwr     vdd    vdd   sg13_lv_pmos w=0.3u   l=0.13u ng=1 ad=0.1p  as=0.1p  pd=1.28u ps=1.28u

* ==============================================================================
* Signal ground reference
* ==============================================================================
* A diode at half the density of xmn1 moves least over the process and
* temperature corners, because its overdrive still rises as 1/(beta R) while
* VT falls. The divider scales it to 0.30 V.
xrfp1   level   pgate   vdd    vdd   sg13_lv_pmos w=2u     l=4u    ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ 2 uA into diode and divider
xrfp2   level   pgate   vdd    vdd   sg13_lv_pmos w=2u     l=4u    ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrfn    level   level   foot   vss   sg13_lv_nmos w=1.5u   l=4u    ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u     $ half the density of xmn1
xrdt   level   target  vss         rppd         w=0.5u   l=244u   b=0                                           $ ratio 0.83 sets 0.30 V
xrdb   target  foot    vss         rppd         w=0.5u   l=1196u  b=0

* ==============================================================================
* Signal ground buffer
* ==============================================================================
xbt1    tail    pgate   vdd    vdd   sg13_lv_pmos w=2u     l=4u    ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ 1 uA tail
xbina   fold    vsg     tail   tail  sg13_lv_pmos w=4u     l=1u    ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u     $ weak inversion for gain
xbinb   drive   target  tail   tail  sg13_lv_pmos w=4u     l=1u    ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xbmf    fold    fold    foot   vss   sg13_lv_nmos w=1u     l=2u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbmd    drive   fold    foot   vss   sg13_lv_nmos w=1u     l=2u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbsink  vsg     drive   vss    vss   sg13_lv_nmos w=8u     l=1u    ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ sinks up to 14 uA
xbpu1   vsg     pgate   vdd    vdd   sg13_lv_pmos w=2u     l=4u    ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ 4 uA pull-up sources the load
xbpu2   vsg     pgate   vdd    vdd   sg13_lv_pmos w=2u     l=4u    ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbpu3   vsg     pgate   vdd    vdd   sg13_lv_pmos w=2u     l=4u    ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbpu4   vsg     pgate   vdd    vdd   sg13_lv_pmos w=2u     l=4u    ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbcc   drive   vsg                 cap_cmim     w=26u l=26u                                                     $ 1 pF Miller
xbcl   vsg     vss                 cap_cmim     w=58u l=58u                                                     $ 5 pF decoupling
xvsgoff vsg     pwr_n   vss    vss   sg13_lv_nmos w=1u     l=0.5u  ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ==============================================================================
* Ready flag
* ==============================================================================
* The timer charges on a small copy of the bias current and trips at degen,
* which is the bias current times xrb, so the delay goes as R C like the
* settling it waits for. The wider xcmpt holds trip high while both inputs
* are still at 0 V. The weak load and xdlc make done rise over about 0.3 us,
* long after trip has risen, so ready cannot pulse at power-up.
xtmp1   timer   pgate   tm1    vdd   sg13_lv_pmos w=0.5u   l=10u   ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ about 30 nA
xtmp2   tm1     pgate   tm2    vdd   sg13_lv_pmos w=0.5u   l=10u   ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtmp3   tm2     pgate   tm3    vdd   sg13_lv_pmos w=0.5u   l=10u   ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtmp4   tm3     pgate   vdd    vdd   sg13_lv_pmos w=0.5u   l=10u   ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtmc   timer   vss                 cap_cmim     w=49u l=49u                                                     $ 3.6 pF, 18 us at typical
xtmoff  timer   pwr_n   vss    vss   sg13_lv_nmos w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* comparator
xcmtl   ctail   pgate   vdd    vdd   sg13_lv_pmos w=2u     l=4u    ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcmpt   trip    timer   ctail  ctail sg13_lv_pmos w=4u     l=1u    ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u     $ twice xcmpr, 25 mV offset
xcmpr   cfold   degen   ctail  ctail sg13_lv_pmos w=2u     l=1u    ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcmpm   cfold   cfold   foot   vss   sg13_lv_nmos w=1u     l=2u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcmpo   trip    cfold   foot   vss   sg13_lv_nmos w=1u     l=2u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcmtof  trip    pwr_n   vss    vss   sg13_lv_nmos w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcmfof  cfold   pwr_n   vss    vss   sg13_lv_nmos w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* level shift to logic
xdln    done    trip    vss    vss   sg13_lv_nmos w=1u     l=1u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdlp    done    pgate   vdd    vdd   sg13_lv_pmos w=0.15u  l=2u    ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u     $ small gate keeps pgate quiet
xdlof   done    pwr_n   vss    vss   sg13_lv_nmos w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdlc   done    vss                 cap_cmim     w=7u l=7u                                                       $ 75 fF slows done
xrd1p   done_n  done    vdd    vdd   sg13_lv_pmos w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrd1n   done_n  done    vss    vss   sg13_lv_nmos w=0.15u  l=0.13u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u
xrd2p   ready   done_n  vdd    vdd   sg13_lv_pmos w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrd2n   ready   done_n  vss    vss   sg13_lv_nmos w=0.5u   l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ==============================================================================
* Wire loads
* ==============================================================================
xwpg   pgate   vss                 cparasitic   c=5f
xwng   ngate   vss                 cparasitic   c=5f
xwvsg  vsg     vss                 cparasitic   c=10f
xwtg   target  vss                 cparasitic   c=2f
xwrdy  ready   vss                 cparasitic   c=2f

.ends gw_bias
