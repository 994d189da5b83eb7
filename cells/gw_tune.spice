* ------------------------------------------------------------------------------
* gw_tune.spice    MOS-C gate voltages from a tapped rppd string
* ------------------------------------------------------------------------------
.subckt gw_tune vdd vss pwr ib code3 code2 code1 code0 vsg va vb vcg

* String length from vb to tap 8. The servo sets dV at tap 8, and this length
* sets the string current, about 1 uA at typical.
.param tap8_length=196.9u

* ==============================================================================
* Enable and code inverters
* ==============================================================================
xenp    pwr_n   pwr     vdd    vdd   sg13_lv_pmos w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xenn    pwr_n   pwr     vss    vss   sg13_lv_nmos w=0.15u  l=0.13u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u
xc0p    code0_n code0   vdd    vdd   sg13_lv_pmos w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xc0n    code0_n code0   vss    vss   sg13_lv_nmos w=0.15u  l=0.13u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u
xc1p    code1_n code1   vdd    vdd   sg13_lv_pmos w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xc1n    code1_n code1   vss    vss   sg13_lv_nmos w=0.15u  l=0.13u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u
xc2p    code2_n code2   vdd    vdd   sg13_lv_pmos w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xc2n    code2_n code2   vss    vss   sg13_lv_nmos w=0.15u  l=0.13u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u
xc3p    code3_n code3   vdd    vdd   sg13_lv_pmos w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xc3n    code3_n code3   vss    vss   sg13_lv_nmos w=0.15u  l=0.13u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u

* ==============================================================================
* Bias mirror
* ==============================================================================
xin     ib      ib      vdd    vdd   sg13_lv_pmos w=8u     l=4u    ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ weak inversion, 1 uA reference
xinoff  ib      pwr     vdd    vdd   sg13_lv_pmos w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ==============================================================================
* VT replica
* ==============================================================================
* The feed is a resistor from vdd, so the replica current does not rise with
* temperature as the bias current does. Near 1.4 uA the unit device sits close
* to its zero-temperature-coefficient point, and vrep stays near 0.85 V from
* -20 to 85 C at ss, which leaves the string room at 1.08 V and 85 C.
* The main string's current leaves vb through a copy (xsk). When the string
* source runs short of room the copy takes more than the string delivers, and
* vb sinks below vrep through xrtie while the replica pair on vrep keeps its
* bias.
xfsw    feed    pwr_n   vdd    vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ opens the feed in power-down
xrfeed  feed    vrep    vss         rppd         w=0.5u   l=310u   b=0                                           $ 1.4 uA at ss and 1.08 V
xrep    vrep    vrep    vsg    vss   sg13_lv_nmos w=1u     l=8u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ MOS-C unit device
xrtie   vrep    vbs     vss         rppd         w=0.5u   l=38u    b=0                                           $ 20 kOhm, room for vb to sink

* ==============================================================================
* Tap string
* ==============================================================================
xr0    vbs     tap0    vss         rppd         w=0.5u   l={tap8_length*0.69096} b=0                             $ dV at code 0
xr1    tap0    tap1    vss         rppd         w=0.5u   l={tap8_length*0.03268} b=0
xr2    tap1    tap2    vss         rppd         w=0.5u   l={tap8_length*0.03422} b=0
xr3    tap2    tap3    vss         rppd         w=0.5u   l={tap8_length*0.03584} b=0
xr4    tap3    tap4    vss         rppd         w=0.5u   l={tap8_length*0.03754} b=0
xr5    tap4    tap5    vss         rppd         w=0.5u   l={tap8_length*0.03931} b=0
xr6    tap5    tap6    vss         rppd         w=0.5u   l={tap8_length*0.04117} b=0
xr7    tap6    tap7    vss         rppd         w=0.5u   l={tap8_length*0.04312} b=0
xr8    tap7    tap8    vss         rppd         w=0.5u   l={tap8_length*0.04516} b=0
xr9    tap8    tap9    vss         rppd         w=0.5u   l={tap8_length*0.04729} b=0
xr10   tap9    tap10   vss         rppd         w=0.5u   l={tap8_length*0.04953} b=0
xr11   tap10   tap11   vss         rppd         w=0.5u   l={tap8_length*0.05187} b=0
xr12   tap11   tap12   vss         rppd         w=0.5u   l={tap8_length*0.05433} b=0
xr13   tap12   tap13   vss         rppd         w=0.5u   l={tap8_length*0.05690} b=0
xr14   tap13   tap14   vss         rppd         w=0.5u   l={tap8_length*0.05959} b=0
xr15   tap14   tap15   vss         rppd         w=0.5u   l={tap8_length*0.06240} b=0

* The core's pairs couple their drains' swing into both gate lines alike,
* but va sees the string below its tap and the switches as well, so the
* swing reached dV and, through a pair that carries DC, moved Q with the
* source's DC. A resistor in series with vb balances the two lines.
xrbal   vbs     vb      vss         rppd         w=0.5u   l=160u   b=0                                           $ 83 kOhm, least Q movement over tt, ss and ff

* ==============================================================================
* Tap switch
* ==============================================================================
* PMOS only: at ss, 1.08 V and -20 C the taps sit too close to vdd for NMOS.
* code0
xsa0    a0      code0   tap0   vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ PMOS conducts at 0.85 to 1.0 V
xsa1    a0      code0_n tap1   vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsa2    a1      code0   tap2   vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsa3    a1      code0_n tap3   vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsa4    a2      code0   tap4   vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsa5    a2      code0_n tap5   vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsa6    a3      code0   tap6   vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsa7    a3      code0_n tap7   vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsa8    a4      code0   tap8   vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsa9    a4      code0_n tap9   vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsa10   a5      code0   tap10  vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsa11   a5      code0_n tap11  vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsa12   a6      code0   tap12  vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsa13   a6      code0_n tap13  vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsa14   a7      code0   tap14  vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsa15   a7      code0_n tap15  vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* code1
xsb0    b0      code1   a0     vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsb1    b0      code1_n a1     vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsb2    b1      code1   a2     vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsb3    b1      code1_n a3     vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsb4    b2      code1   a4     vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsb5    b2      code1_n a5     vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsb6    b3      code1   a6     vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsb7    b3      code1_n a7     vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* code2
xsc0    c0      code2   b0     vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsc1    c0      code2_n b1     vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsc2    c1      code2   b2     vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsc3    c1      code2_n b3     vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* code3
xsva0   va      code3   c0     vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsva1   va      code3_n c1     vdd   sg13_lv_pmos w=1u     l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ==============================================================================
* Conductance servo
* ==============================================================================
* A replica pair at the tap 8 voltage is held at G = 1/R_ref, and the string
* current follows from it, so f0 goes as 1/(R C) at every corner. Device a,
* and device b with R_ref beside it, each take their drain current through an
* equal resistor from the feed, and the amplifier sets the string current
* until both drains meet. Amplifier offset and feed mismatch count three to
* four times over, because the pair's own conductance is that many times G,
* hence the long devices and the resistor feeds.

* replica string, half the current on twice the length, so its top sits near
* tap15 and both string sources see about the same drain voltage
xrra    vrep    replica_tap vss     rppd         w=0.5u   l={2*tap8_length}         b=0                         $ tap 8 voltage
xrrb    replica_tap replica_top vss rppd         w=0.5u   l={2*tap8_length*0.38191} b=0                         $ rest of the string

* replica pair, eight units in series on each side
xpa1    drain_a replica_tap pa1    vss   sg13_lv_nmos w=2u     l=10u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ 1/40 as before, four times the area for matching
xpa2    pa1     replica_tap pa2    vss   sg13_lv_nmos w=2u     l=10u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpa3    pa2     replica_tap pa3    vss   sg13_lv_nmos w=2u     l=10u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpa4    pa3     replica_tap pa4    vss   sg13_lv_nmos w=2u     l=10u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpa5    pa4     replica_tap pa5    vss   sg13_lv_nmos w=2u     l=10u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpa6    pa5     replica_tap pa6    vss   sg13_lv_nmos w=2u     l=10u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpa7    pa6     replica_tap pa7    vss   sg13_lv_nmos w=2u     l=10u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpa8    pa7     replica_tap vsg    vss   sg13_lv_nmos w=2u     l=10u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpb1    drain_b vrep        pb1    vss   sg13_lv_nmos w=2u     l=10u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpb2    pb1     vrep        pb2    vss   sg13_lv_nmos w=2u     l=10u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpb3    pb2     vrep        pb3    vss   sg13_lv_nmos w=2u     l=10u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpb4    pb3     vrep        pb4    vss   sg13_lv_nmos w=2u     l=10u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpb5    pb4     vrep        pb5    vss   sg13_lv_nmos w=2u     l=10u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpb6    pb5     vrep        pb6    vss   sg13_lv_nmos w=2u     l=10u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpb7    pb6     vrep        pb7    vss   sg13_lv_nmos w=2u     l=10u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpb8    pb7     vrep        vsg    vss   sg13_lv_nmos w=2u     l=10u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrref   drain_b vsg     vss         rppd         w=0.5u   l=1928u  b=0                                           $ sets G, code 8 centred at typical
xrfa    feed    drain_a vss         rppd         w=0.5u   l=3327u  b=0                                           $ 0.45 uA, drains about 0.13 V above vsg
xrfb    feed    drain_b vss         rppd         w=0.5u   l=3327u  b=0

* amplifier
* Each load is a self-cascode. The long bottom pair sets the current and the
* wide top device keeps the output off the bottom pair's drain, which lifts
* the output resistance and with it the servo loop gain.
xotail  tail    ib      vdd    vdd   sg13_lv_pmos w=4u     l=4u    ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u     $ half the bias current
xoina   mirror  drain_a tail   tail  sg13_lv_pmos w=64u    l=8u    ng=8 ad=21.8p as=21.8p pd=128.7u ps=128.7u   $ 512 um2 each: the drains' offset counts about 30 times in f0
xoinb   servo   drain_b tail   tail  sg13_lv_pmos w=64u    l=8u    ng=8 ad=21.8p as=21.8p pd=128.7u ps=128.7u
xomd1   mirror  mirror  md1    vss   sg13_lv_nmos w=10u    l=4u    ng=1 ad=3.4p  as=3.4p  pd=20.68u ps=20.68u   $ top, fifty times the bottom W/L
xomd2   md1     mirror  md2    vss   sg13_lv_nmos w=3u     l=10u   ng=1 ad=1.02p as=1.02p pd=6.68u  ps=6.68u    $ bottom, 1/20 in six units for matching
xomd3   md2     mirror  md3    vss   sg13_lv_nmos w=3u     l=10u   ng=1 ad=1.02p as=1.02p pd=6.68u  ps=6.68u
xomd4   md3     mirror  md4    vss   sg13_lv_nmos w=3u     l=10u   ng=1 ad=1.02p as=1.02p pd=6.68u  ps=6.68u
xomd5   md4     mirror  md5    vss   sg13_lv_nmos w=3u     l=10u   ng=1 ad=1.02p as=1.02p pd=6.68u  ps=6.68u
xomd6   md5     mirror  md6    vss   sg13_lv_nmos w=3u     l=10u   ng=1 ad=1.02p as=1.02p pd=6.68u  ps=6.68u
xomd7   md6     mirror  vss    vss   sg13_lv_nmos w=3u     l=10u   ng=1 ad=1.02p as=1.02p pd=6.68u  ps=6.68u
xomo1   servo   mirror  mo1    vss   sg13_lv_nmos w=10u    l=4u    ng=1 ad=3.4p  as=3.4p  pd=20.68u ps=20.68u
xomo2   mo1     mirror  mo2    vss   sg13_lv_nmos w=3u     l=10u   ng=1 ad=1.02p as=1.02p pd=6.68u  ps=6.68u
xomo3   mo2     mirror  mo3    vss   sg13_lv_nmos w=3u     l=10u   ng=1 ad=1.02p as=1.02p pd=6.68u  ps=6.68u
xomo4   mo3     mirror  mo4    vss   sg13_lv_nmos w=3u     l=10u   ng=1 ad=1.02p as=1.02p pd=6.68u  ps=6.68u
xomo5   mo4     mirror  mo5    vss   sg13_lv_nmos w=3u     l=10u   ng=1 ad=1.02p as=1.02p pd=6.68u  ps=6.68u
xomo6   mo5     mirror  mo6    vss   sg13_lv_nmos w=3u     l=10u   ng=1 ad=1.02p as=1.02p pd=6.68u  ps=6.68u
xomo7   mo6     mirror  vss    vss   sg13_lv_nmos w=3u     l=10u   ng=1 ad=1.02p as=1.02p pd=6.68u  ps=6.68u
xcserv  servo   zero                cap_cmim     w=80u l=80u                                                     $ dominant pole, 9.6 pF, below the poles of the replica tap and the drains
xrzero  zero    vss     vss         rppd         w=0.5u   l=288.5u b=0                                           $ 150 kOhm, zero near 150 kHz for gain margin
xsvoff  servo   pwr_n   vss    vss   sg13_lv_nmos w=0.3u   l=2u    ng=1 ad=0.1p  as=0.1p  pd=1.28u ps=1.28u     $ long, leaks little at ff

* string sources
xcs1    string_gate servo cs   vss   sg13_lv_nmos w=2u     l=10u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ long, matched to the copy on vb
xcs2    cs      servo   vss    vss   sg13_lv_nmos w=2u     l=10u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsdio   string_gate string_gate vdd vdd sg13_lv_pmos w=4u l=8u     ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u     $ one unit, half the string current
xstra1  stra    string_gate vdd    vdd   sg13_lv_pmos w=8u     l=8u    ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ two units, 1 uA at typical
xstra2  tap15   string_gate stra   vdd   sg13_lv_pmos w=8u     l=8u    ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ each unit two devices in series, four times the diode's area: the ratio sets dV
xstrb1  strb    string_gate vdd    vdd   sg13_lv_pmos w=8u     l=8u    ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xstrb2  tap15   string_gate strb   vdd   sg13_lv_pmos w=8u     l=8u    ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xstrr1  strr    string_gate vdd    vdd   sg13_lv_pmos w=8u     l=8u    ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ one unit
xstrr2  replica_top string_gate strr vdd sg13_lv_pmos w=8u     l=8u    ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xsgoff  string_gate pwr vdd    vdd   sg13_lv_pmos w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* copy of the main string current
xsk1    vbs     servo   sk     vss   sg13_lv_nmos w=4u     l=10u   ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u     $ twice xcs, the main string
xsk2    sk      servo   vss    vss   sg13_lv_nmos w=4u     l=10u   ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* latch guard
* The servo has a second stable state. If the string source runs out of room,
* xsk pulls vb and vrep down until the b pair turns off and device a
* saturates below the current R_ref draws, so the drains compare the wrong
* way and the servo stays at full drive. xltd copies the VT replica, so sense
* rises only when vrep falls well below its working value, and xltpull then
* pulls servo down to vsg and the string current with it. At power-up it
* keeps the servo low until vrep has risen.
xltd    sense   vrep    vsg    vss   sg13_lv_nmos w=1u     l=8u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ same as xrep, carries the replica current
xltp    sense   ib      vdd    vdd   sg13_lv_pmos w=1u     l=4u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ 1/8 of the bias current
xltpull servo   sense   vsg    vss   sg13_lv_nmos w=0.3u   l=5u    ng=1 ad=0.1p  as=0.1p  pd=1.28u ps=1.28u     $ off at zero VGS, long so the operating point converges

* ==============================================================================
* Common-gate replica
* ==============================================================================
* The current is a copy of the bias current, not a replica MOS-C current, so
* it falls by a third at ss and -20 C, where the MOS-C common-mode current
* rises.
xcg1    vcg     ib      vdd    vdd   sg13_lv_pmos w=8u     l=4u    ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ 1 uA
xcgd    vcg     vcg     vsg    vss   sg13_lv_nmos w=8u     l=2u    ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ one finger of the OTRA common-gate device, whose drain sits 0.2 V higher

* ==============================================================================
* Wire loads
* ==============================================================================
xwib   ib      vss                 cparasitic   c=5f
xwvb   vb      vss                 cparasitic   c=20f
xwva   va      vss                 cparasitic   c=20f
xwvcg  vcg     vss                 cparasitic   c=10f
xwtop  tap15   vss                 cparasitic   c=5f

.ends gw_tune
