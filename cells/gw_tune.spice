* ------------------------------------------------------------------------------
* gw_tune.spice    MOS-C gate voltages from a tapped rppd string
* ------------------------------------------------------------------------------
.subckt gw_tune vdd vss pwr ib code3 code2 code1 code0 vsg va vb vcg

* String length from vb to tap 8. dV at code 8 is 0.100 V at typical and scales
* with this length; the other taps keep their ratios.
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
* Wide PMOS run in weak inversion, so the string source keeps its current with
* 0.12 V across it at the top code.
xin     ib      ib      vdd    vdd   sg13_lv_pmos w=8u     l=4u    ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ weak inversion, low saturation voltage
xinoff  ib      pwr     vdd    vdd   sg13_lv_pmos w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstr    tap15   ib      vdd    vdd   sg13_lv_pmos w=8u     l=4u    ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ 1 uA string current
xfeed   vb      ib      vdd    vdd   sg13_lv_pmos w=8u     l=4u    ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ 1 uA, vb near 0.85 V with the string

* ==============================================================================
* VT replica
* ==============================================================================
* The MOS-C unit device, diode-connected, carries the feed and the string
* current, so vb sits one MOS-C VT plus about 0.35 V above vsg.
xrep    vb      vb      vsg    vss   sg13_lv_nmos w=1u     l=8u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ MOS-C unit device

* ==============================================================================
* Tap string
* ==============================================================================
xr0    vb      tap0    vss         rppd         w=0.5u   l={tap8_length*0.69096} b=0                             $ dV at code 0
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
* Start-up boost
* ==============================================================================
* The 30 pF on va and vb would take about 15 us to slew on the feed current
* alone. Both are charged until a copy of the replica at three quarters of its
* current trips, which is always short of the final level of either. The
* NAND returns to vsg because sense only falls to about 0.15 V above it.
xsnp    sense   ib      vdd    vdd   sg13_lv_pmos w=12u    l=4u    ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u   $ 1.5 uA, trips at 75% of replica current
xsnn    sense   vb      vsg    vss   sg13_lv_nmos w=1u     l=8u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsnoff  sense   pwr     vdd    vdd   sg13_lv_pmos w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xndp1   boost_n pwr     vdd    vdd   sg13_lv_pmos w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xndp2   boost_n sense   vdd    vdd   sg13_lv_pmos w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xndn1   boost_n pwr     stack  vss   sg13_lv_nmos w=0.5u   l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xndn2   stack   sense   vsg    vss   sg13_lv_nmos w=0.5u   l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbstb   vb      boost_n vdd    vdd   sg13_lv_pmos w=0.5u   l=2u    ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ about 10 uA
xbsta   va      boost_n vdd    vdd   sg13_lv_pmos w=0.5u   l=2u    ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ==============================================================================
* Common-gate replica
* ==============================================================================
* The current is a copy of the bias current, not a replica MOS-C current, so
* it falls by a third at ss and -20 C, where the MOS-C common-mode current
* rises.
xcg1    vcg     ib      vdd    vdd   sg13_lv_pmos w=8u     l=4u    ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ 1 uA
xcgd    vcg     vcg     vsg    vss   sg13_lv_nmos w=8u     l=2u    ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ half the OTRA common-gate device at a quarter of its current, because its drain sits 0.2 V lower

* ==============================================================================
* Wire loads
* ==============================================================================
xwib   ib      vss                 cparasitic   c=5f
xwvb   vb      vss                 cparasitic   c=20f
xwva   va      vss                 cparasitic   c=20f
xwvcg  vcg     vss                 cparasitic   c=10f
xwtop  tap15   vss                 cparasitic   c=5f

.ends gw_tune
