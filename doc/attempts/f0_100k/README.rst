f0_100k at ss_1p08V_m20C
========================

The row is missed at ss_1p08V_m20C because the channel's operating point on
the 100 kHz range has a second, latched solution there, which the AC search
of trim_100k finds. At ss and -20 C the core's input branches carry 2.3 uA
(3.7 uA at typical, vcg comes from a copy of the bias current), and an OTRA
output at a rail drives more than that through its MOS-C loads into the next
OTRA's inputs. The three attempts below were run on the schematic, from
commit 022456f with the change named in each, using a copy of the trim_100k
deck that runs one code (the AC sweep of the search, 25 to 400 kHz, then an
operating point). A healthy code shows a bandpass peak of 25 to 45 V/V near
its f0. None of the three changes was kept.

1. Source current limit in the OTRA follower
--------------------------------------------

A PMOS mirror of the OTRA's bias (W = 14 um, L = 2 um in the core, 10 um in
the preamplifier) was put in the follower's drain, so that an output at the
top rail could not source more than the mirror's current into its loads.

At ss_1p08V_m20C the mirror carried 4.34 uA against 4.13 uA in the follower's
sink, so the output stage was starved at rest. signoff sim of trim_100k at
ss_1p08V_m20C gave no f0 at any code (peak gain 0.01 V/V at 400 kHz for
code 8) and 2 of 12 mismatch samples failed in their operating point.

2. Width of the limit swept
---------------------------

The mirror was swept over 14, 18, 21, 24 and 28 um in the core (10 to 20 um
in the preamplifier) at tt, ss and ff, codes 0, 4, 8, 12 and 15 on the
100 kHz range and codes 0, 8 and 15 on the 25 kHz range.

At ff every width worked. At 28 um tt latched on the 100 kHz range (peak
0.07 to 0.15 V/V at codes 0, 8, 15). At ss only 21 um gave a peak at codes 0,
8 and 15, and a sweep of all 16 codes at 21 um then showed a peak of 28 to
55 V/V at codes 3, 5, 8, 11, 12, 13 and 14 and none at the other nine. A
limit turns the latched state into one where the gain stage rails and the
output sits at the balance of the limit and the sink, which is just as
self-consistent, so the width only moves which codes the solver lands on.

3. Node sets on the channel's outputs
-------------------------------------

Without the limit, ``.nodeset v(bp)=0.3 v(lp)=0.3 v(amp)=0.3`` was added to
the deck. At ss_1p08V_m20C codes 4, 8 and 12 still latched (peak 0.03 to
0.13 V/V) and codes 0 and 15 gave the same result as without the node sets.
At tt and ff all five codes gave a peak with or without them.

Analysis
--------

A clamp or limit on the output only changes the shape of the latched state
as long as the input branches at ss are weaker than the loads that a
saturated output can drive. The remaining candidates are a vcg that holds
the branch current over corners (a replica MOS-C current instead of a bias
copy), which raises the ss branches by about half, combined with a swing
clamp at vcm plus and minus about 150 mV, or a reset of each integrator
until ``ready`` together with a bench that starts the AC search from a
power-up transient. Neither was built in this round, so the row stays
pending with its best figure.

Later finding
-------------

The analysis above is wrong. The latched state was the end of ngspice's
transient fallback after 10 us, not a DC solution (design note 31). With the
integrating capacitors' top plates on the outputs, Newton converges at ss,
and f0_100k reads 100.1 kHz at ss_1p08V_m20C with code 12 (trim_100k,
extracted core, commit b3d0f65).
