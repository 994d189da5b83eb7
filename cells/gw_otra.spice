* ------------------------------------------------------------------------------
* gw_otra.spice    OTRA, common-gate MDCC and common-source gain stage
* ------------------------------------------------------------------------------
* vout = Rm (i(inp) - i(inn)), inputs held at vsg. The common-gate devices set
* the differential input resistance, and a common-mode loop on the sink gates
* holds the mean of the two inputs at vsg.

.subckt gw_otra vdd vss inp inn out ib vsg vcg pwr cw=24u rzl=20u ibr=4 lcg=2u wo1=8u wsf=6u

* Input branches are sized for ibr uA each, set by vcg through the
* common-gate pair; the 8 um fingers carry about 0.6 of it at typical.
.param wcg = {4u*ibr*lcg/2u}
.param wsk = {2u*ibr}
* fingers of at most 8 um, as the core is drawn; a 16 um finger moved f0
* of the 100 kHz range 4% through its width dependence
.param ncg = {ceil(wcg/8e-6 - 1e-3)}

* ==============================================================================
* Bias
* ==============================================================================
* pmos diode for the sunk bias current
xpb   ib   ib   vdd  vdd  sg13_lv_pmos w=2u   l=2u   ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u
* 1 uA into the nmos reference, 45% wider than a unit because its copies sit
* at higher drain voltage and the kit's DIBL raises their current
xpr   nb   ib   vdd  vdd  sg13_lv_pmos w=2u   l=2u   ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u
xnb   nb   nb   foot vss  sg13_lv_nmos w=1.45u l=4u  ng=1 ad=0.49p as=0.49p pd=3.58u  ps=3.58u

* Long NMOS leak about 10 nA per square at ff and 85 C with no gate drive, so
* their sources return through a short footer that opens in power-down.
xfoot foot pwr   vss  vss  sg13_lv_nmos w=10u   l=0.13u ng=2 ad=1.7p  as=3.4p  pd=10.68u ps=21.36u

* ==============================================================================
* Input stage
* ==============================================================================
* common gate, weak inversion at 4 uA: 1/gm about 12 kOhm sets Rin Cc
xcgp  xp   vcg  inp  vss  sg13_lv_nmos w={wcg} l={lcg} ng={ncg} ad={wcg*0.34u} as={wcg*0.34u} pd={2*wcg+0.68u} ps={2*wcg+0.68u}
xcgn  z    vcg  inn  vss  sg13_lv_nmos w={wcg} l={lcg} ng={ncg} ad={wcg*0.34u} as={wcg*0.34u} pd={2*wcg+0.68u} ps={2*wcg+0.68u}
* sinks, long for matching and low gm, at the density of the diode xcd
xskp  inp  vsk  foot vss  sg13_lv_nmos w={wsk} l=10u ng=1 ad={wsk*0.34u} as={wsk*0.34u} pd={2*wsk+0.68u} ps={2*wsk+0.68u}
xskn  inn  vsk  foot vss  sg13_lv_nmos w={wsk} l=10u ng=1 ad={wsk*0.34u} as={wsk*0.34u} pd={2*wsk+0.68u} ps={2*wsk+0.68u}
* pmos mirror, low VSG to leave the common-gate drain 0.2 V at ss
xldp  xp   xp   vdd  vdd  sg13_lv_pmos w=32u  l=8u   ng=4 ad=10.9p as=10.9p pd=64.7u  ps=64.7u
xldn  z    xp   vdd  vdd  sg13_lv_pmos w=32u  l=8u   ng=4 ad=10.9p as=10.9p pd=64.7u  ps=64.7u

* ==============================================================================
* Common-mode loop
* ==============================================================================
* 2 uA tail, pmos pair compares the mean of the inputs with vsg
xct1  ct   ib   vdd  vdd  sg13_lv_pmos w=2u   l=2u   ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u
xct2  ct   ib   vdd  vdd  sg13_lv_pmos w=2u   l=2u   ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u
xcip  cd   inp  ct   vdd  sg13_lv_pmos w=4u   l=1u   ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u
xcin  cd   inn  ct   vdd  sg13_lv_pmos w=4u   l=1u   ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u
xcr1  vsk  vsg  ct   vdd  sg13_lv_pmos w=4u   l=1u   ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u
xcr2  vsk  vsg  ct   vdd  sg13_lv_pmos w=4u   l=1u   ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u
* quarter of a sink, so vsk rests where the sinks carry 4 uA
xcd   cd   cd   foot vss  sg13_lv_nmos w=2u   l=10u  ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u
xcm   vsk  cd   foot vss  sg13_lv_nmos w=2u   l=10u  ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u
xccm  vsk  vss  cap_cmim w=8u l=8u

* ==============================================================================
* Gain stage and follower
* ==============================================================================
* The MOS-C pairs load out with up to 50 uS, so a follower keeps that load
* off the common-source node o1.
xpo   o1   z    vdd  vdd  sg13_lv_pmos w=8u   l=1u   ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xno1  o1   nb   foot vss  sg13_lv_nmos w={wo1} l=4u  ng=1 ad={wo1*0.34u} as={wo1*0.34u} pd={2*wo1+0.68u} ps={2*wo1+0.68u}
* follower, weak inversion, about 5 uA at wsf = 6 um
xsf   vdd  o1   out  vss  sg13_lv_nmos w=16u  l=1u   ng=2 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xno2  out  nb   foot vss  sg13_lv_nmos w={wsf} l=4u  ng=1 ad={wsf*0.34u} as={wsf*0.34u} pd={2*wsf+0.68u} ps={2*wsf+0.68u}
* Miller capacitor in cap_cmim so Cp follows the cap corner, 0.9 pF at the
* default cw. The drawn core's wiring on the virtual grounds puts a pole near
* the loops' crossover, so the core needs this Cc and a nulling resistor of
* about 10 kOhm at the default rzl, whose zero lies near the crossover.
xrz   zc   z    vss  rppd w=0.5u l={rzl}
xcc   out  zc   cap_cmim w={cw} l={cw}

* Above 30 MHz the Miller loop loses its hold on out, and the current that Cc
* carries from z straight into out, with the follower's lag into the MOS-C
* load, brought the integrator loops back to a gain near 1 at 90 MHz. A series
* RC from out damps that node there and carries no current at f0. About
* 2.2 kOhm and two unit cells (3 pF): one cell left the gain margin at ff near
* 10 dB, and a shorter resistor took the phase margin there toward 45 degrees.
xrs   out  damp vss  rppd w=0.5u l=4u
xcs1  damp vss  cap_cmim w=31.5u l=31.5u
xcs2  damp vss  cap_cmim w=31.5u l=31.5u

.ends gw_otra
