* ------------------------------------------------------------------------------
* gw_pwr.spice    sequencer rail header, reset detector, isolation
* ------------------------------------------------------------------------------
.subckt gw_pwr vdd vss en vdd_dig rst_n pwr_i arm_i wake_i pwr arm wake

* ==============================================================================
* Header
* ==============================================================================

xenp   en_b    en      vdd     vdd     sg13_lv_pmos w=1u   l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xenn   en_b    en      vss     vss     sg13_lv_nmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

xhead  vdd_dig en_b    vdd     vdd     sg13_lv_pmos w=8u   l=0.3u ng=4 ad=1.36p as=1.36p pd=13.4u ps=13.4u   $ 11 mV at 20 uA, L 0.3 for leakage

* ==============================================================================
* Rail detector
* ==============================================================================

* divider, each diode in its own well so the taps are fifths of vdd_dig
xdiv1  tap4    tap4    vdd_dig vdd_dig sg13_lv_pmos w=0.15u l=10u   ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdiv2  tap3    tap3    tap4    tap4    sg13_lv_pmos w=0.15u l=10u   ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdiv3  tap2    tap2    tap3    tap3    sg13_lv_pmos w=0.15u l=10u   ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdiv4  tap1    tap1    tap2    tap2    sg13_lv_pmos w=0.15u l=10u   ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdiv5  vss     vss     tap1    tap1    sg13_lv_pmos w=0.15u l=10u   ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* sense against reference sink
* The sense device sees four fifths of vdd_dig and the sink sees all of it, so
* sense wins only once its moderate-inversion current outgrows the long sink.
xsense sense   tap1    vdd_dig vdd_dig sg13_lv_pmos w=4u    l=10u   ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u   $ width sets the trip, 0.94 V at ss
xsink1 sense   vdd_dig sink1   vss     sg13_lv_nmos w=0.15u l=10u   ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ 80 um stack, sub-uA
xsink2 sink1   vdd_dig sink2   vss     sg13_lv_nmos w=0.15u l=10u   ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsink3 sink2   vdd_dig sink3   vss     sg13_lv_nmos w=0.15u l=10u   ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsink4 sink3   vdd_dig sink4   vss     sg13_lv_nmos w=0.15u l=10u   ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsink5 sink4   vdd_dig sink5   vss     sg13_lv_nmos w=0.15u l=10u   ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsink6 sink5   vdd_dig sink6   vss     sg13_lv_nmos w=0.15u l=10u   ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsink7 sink6   vdd_dig sink7   vss     sg13_lv_nmos w=0.15u l=10u   ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsink8 sink7   vdd_dig vss     vss     sg13_lv_nmos w=0.15u l=10u   ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* output buffer
xbufp1 sense_b sense   vdd_dig vdd_dig sg13_lv_pmos w=0.3u  l=0.5u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbufn1 sense_b sense   vss     vss     sg13_lv_nmos w=0.3u  l=0.5u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbufp2 ok      sense_b vdd_dig vdd_dig sg13_lv_pmos w=0.3u  l=0.2u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbufn2 ok      sense_b vss     vss     sg13_lv_nmos w=0.3u  l=0.2u  ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ==============================================================================
* Reset and isolation gates
* ==============================================================================
* Every gate is an AND on vdd with en at the bottom of the NAND stack, so a
* floating input from the collapsed rail draws no current while en is low.
* The reset pull-up is weak to slow the release edge. A fast edge into twenty
* reset pins on the lagging vdd_dig stopped the supply-ramp run at the trip.

xrstpa rst_b   en      vdd     vdd     sg13_lv_pmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrstpb rst_b   ok      vdd     vdd     sg13_lv_pmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrstna rst_b   ok      rst_s   vss     sg13_lv_nmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrstnb rst_s   en      vss     vss     sg13_lv_nmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrstp  rst_n   rst_b   vdd     vdd     sg13_lv_pmos w=0.15u l=2u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ weak, slow release edge
xrstn  rst_n   rst_b   vss     vss     sg13_lv_nmos w=1u   l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ holds rst_n low on a rising supply

xpwrpa pwr_b   en      vdd     vdd     sg13_lv_pmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpwrpb pwr_b   pwr_i   vdd     vdd     sg13_lv_pmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpwrna pwr_b   pwr_i   pwr_s   vss     sg13_lv_nmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpwrnb pwr_s   en      vss     vss     sg13_lv_nmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpwrp  pwr     pwr_b   vdd     vdd     sg13_lv_pmos w=1u   l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpwrn  pwr     pwr_b   vss     vss     sg13_lv_nmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

xarmpa arm_b   en      vdd     vdd     sg13_lv_pmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xarmpb arm_b   arm_i   vdd     vdd     sg13_lv_pmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xarmna arm_b   arm_i   arm_s   vss     sg13_lv_nmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xarmnb arm_s   en      vss     vss     sg13_lv_nmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xarmp  arm     arm_b   vdd     vdd     sg13_lv_pmos w=1u   l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xarmn  arm     arm_b   vss     vss     sg13_lv_nmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

xwakpa wake_b  en      vdd     vdd     sg13_lv_pmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xwakpb wake_b  wake_i  vdd     vdd     sg13_lv_pmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xwakna wake_b  wake_i  wake_s  vss     sg13_lv_nmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xwaknb wake_s  en      vss     vss     sg13_lv_nmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xwakp  wake    wake_b  vdd     vdd     sg13_lv_pmos w=1u   l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xwakn  wake    wake_b  vss     vss     sg13_lv_nmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ==============================================================================
* Wire loads
* ==============================================================================
* Loads on the divider, sink stack and gate nodes were tried and stopped
* three whole-channel runs with "timestep too small", so only these remain.

xwen    en      vss     cparasitic c=5f
xwenb   en_b    vss     cparasitic c=5f
xwdig   vdd_dig vss     cparasitic c=50f
xwsense sense   vss     cparasitic c=2f
xwok    ok      vss     cparasitic c=5f
xwrstb  rst_b   vss     cparasitic c=2f
xwrst   rst_n   vss     cparasitic c=20f
xwpwr   pwr     vss     cparasitic c=20f
xwarm   arm     vss     cparasitic c=20f
xwwake  wake    vss     cparasitic c=20f

.ends gw_pwr
