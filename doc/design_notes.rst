============
Design notes
============

Each note records one design failure met while building the channel, with
its cause and the fix taken. Figures name the bench and corner that gave
them; the runs were scratch runs at typical (tt, 1.2 V, 27 C) unless stated.

1. OTRA transresistance too low
===============================

The first OTRA drove its output from a common-source stage. The preamplifier
reached a gain of 1.16 instead of 2 from an ideal source, because the next
stage's MOS-C pair loads the output with ga + gb of about 30 to 50 uS, so the
common-source stage had a gain near 3 and Rm was about 3 MOhm. A source
follower now isolates the common-source node, and the gain is 1.95.

2. Common-gate output conductance in weak inversion
===================================================

At 4 uA the kit's NMOS in weak inversion showed gds of 2.3 to 3.8 uS at
0.4 V drain-source whatever its length (1 to 4 um, same W/L). The
high-impedance node of the OTRA therefore sits near 2 MOhm. The common-gate
devices were lengthened to 2 um and the follower carries the rest of the
gain.

3. Ringing from a large output PMOS
===================================

Sizing the output PMOS as the mirror doubled (W 32 um, L 8 um) to centre the
high-impedance node put a pole on that node, and the integrator loops showed
a resonance near 20 MHz with the phase past -180 degrees at |T| > 1. The
output PMOS is back at W 8 um, L 1 um, and its current source carries twice
the mirror current so the node still rests near the mirror's level.

4. Nulling resistor and high-frequency peaking
==============================================

With a 5 kOhm nulling resistor in series with Cc the loop gain of the core
OTRAs flattened above 30 MHz and came back to about 1.0 near 90 MHz at
-180 degrees. The resistor was shortened to about 2 kOhm (rppd, l = 4 um).
The phase margin is 80 to 90 degrees (loops bench), and the gain margin is
still only about 3 dB, which the corner runs must watch.

5. Output offset of the preamplifier
====================================

Eight mismatch samples of the first preamplifier gave a DC output spread of
97 mV (one sigma), about 48 nA of OTRA offset current over G2 = 0.5 uS. Long
sinks (L 10 um) and a larger PMOS mirror brought it to 38 mV, and running the
preamplifier's input branches at 1 uA, a quarter of the core's, brought it to
18 mV. The common-mode current there is a few tens of nA, so 1 uA is enough.

6. Q below design
=================

The core gave Q = 7.9 on the 25 kHz range and 8.4 on the 100 kHz range with
G3 = G/9. The OTRAs add damping of about that size, so G3 is drawn 18%
narrower than G/9.

7. Loop-gain probe corrupted by the tone source
===============================================

The first loop-gain runs read phase margins of -270 to +440 degrees: the
tone source still carried its AC magnitude, which the voltage and current
injections then saw. Its AC magnitude is now set to zero after each reset,
because reset restores the netlist's values.

8. Trim search before a transient
=================================

The sequencer holds the channel off at the operating point, so an AC search
on the transient netlist sees a dead channel. The trimmed transient benches
search the code on a second analog chain, which is unpowered before the
transient starts.
