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

9. Power-down leakage of the OTRAs
==================================

With ``pwr`` low the channel drew 730 nA at ff, 1.32 V, 85 C (powerdown),
against 500 nA. Two paths were found (scratch runs of each block on its own
supply). The bias outputs floated one subthreshold VSG below vdd, so every
consumer's PMOS mirror leaked; gw_bias now pulls each output to vdd in
power-down. The long NMOS of the OTRAs leak about 10 nA per square with no
gate drive, so their sources return through a short-channel footer that
opens in power-down. Clamping the OTRA's internal nodes instead made the
common-gate devices conduct from the clamped drains (19 nA each) and was
dropped. The OTRAs went from 80 nA each to under 20 nA.

10. Bias current of the input branches
======================================

The common-gate replica in gw_tune is diode-connected, so its drain sits
about 0.2 V below the OTRA's common-gate drains, and the kit's drain-induced
barrier lowering then gave the OTRA branches twice the replica's density
(8.3 uA instead of 4 uA, 137 uW in power). The replica is now half the
OTRA device at a quarter of its current, and the NMOS reference diode of
the OTRA is 45% wider to bring the gain-stage currents back. Active power
is 98 uW at typical (power).

11. Power-down leakage of the bias blocks
=========================================

gw_bias drew 38.6 nA at ff and 85 C in power-down, because long NMOS with
the drain at vdd and the gate at 0 V leak about 3 nA each there. A
short-channel footer under every core NMOS source, opened in power-down,
brought it to 19 nA.

12. Tuning settling
===================

``va`` and ``vb`` slewed on 2 uA into their gate load and settled in about
15 us. A boost charges both until a replica copy at 75% of the final
current trips, which always stops short of the final level; a boost on
``vb`` alone overshot and left ``va`` behind through the string.

13. Ready flag too early at ff
=============================

``ready`` rose at 8.6 us at ff, before tuning settled at 9.6 us, because a
timer running at 1/Ibias speeds up more than the settling does. The timer
now trips at the bias current times the bias resistor, so its delay scales
as R C like the settling it waits for.

14. Ready glitch at enable
==========================

``ready`` pulsed at enable because a comparator node was left high in
power-down, and its later edge coupled a 1.3% dip into the bias through a
large load gate. The comparator nodes are clamped low in power-down and the
logic node carries 75 fF.

15. Reset detector follows VT
=============================

A MOS-only rail detector trips at a level that scales with the threshold
voltage: ss at -20 C over typical is 1.27, so 0.9 V at typical would become
1.14 V, above the 1.08 V supply. The trip is set to 0.82 V at typical so
that ss still releases (1.05 V at ss, 0.51 V at ff, supply_ramp). The
release is now judged against the level at which a kit flip-flop captures,
not against a fixed 0.9 V (note 34).

16. Detector chatter and regenerative edges
===========================================

``det`` chattered at its falling edge, because the output gate's Miller
charge fed back into the slowly swinging comparator output; 24 fF of
cap_cmim on that node stopped it. Hysteresis fed back from ``det`` through
a switched tap or sink made transients stop with "timestep too small" at
about one edge in a few hundred, so the hysteresis now comes from
cross-coupled loads inside the comparator, with 24 fF on the latch nodes.

17. Detector trip over temperature
==================================

With the signal follower at 1.4 times the pull-up current the trip rose
about 7 mV peak-to-peak from -20 to 85 C, because the valley offset grows
with temperature. At twice the pull-up current the drift is about 3 mV at
25 kHz. The architecture's 2.8 is not used.

18. Detector leakage
====================

A wide divider switch gated from the bias line leaked 264 nA at ff and
85 C. The switch is gated by ``arm`` and the block now leaks 38 nA.

19. Operating point latched at ss
=================================

At ss, 1.08 V, -20 C the operating point of the channel on the 100 kHz range
converges, for most codes, to a latched state with the lowpass output high
and the bandpass output low (trim_100k). The lowpass output then drives a
common-mode current through the G4 pairs that exceeds the bandpass OTRA's
branch current, which cuts its common-gate input off. A transient from
power-up settles to the proper state (bp and lp within 31 mV of vcm), so the
latch is a second DC solution, which the AC searches at ss find. Doubling
the branch current removed it for code 8 but not for code 4. The trim
searches at ss are therefore unreliable, and the rows that depend on them
are listed open. Note 31 shows that this state was no DC solution.

20. Transients stopped at comparator edges
==========================================

Whole-channel transients at typical stopped with "timestep too small" at
84 to 661 us, during a flip of the detector's first comparator stage, whose
PMOS loads were cross-coupled 7% wider than the diodes for 10 mV of
hysteresis. A tighter relative tolerance, a shunt on every node, a larger
gmin and MOS capacitors on the latch nodes each moved the failure to a
later edge or another mismatch sample, and an equal cross-coupled pair
still failed in one sample of four. Diode loads alone completed the runs
but lost so much gain that the trip rose above 180 mV peak-to-peak. The
cross-coupled pair is now 15% narrower than the diodes, which raises the
gain without regeneration: all four mismatch samples of both untrimmed
wake benches completed, and the trip is 88.0 and 88.6 mV peak-to-peak at
25 and 100 kHz (detect_block at typical). The comparator has no hysteresis
now, which is listed open.

21. Bench traps of the control language
=======================================

A ``meas`` result named like a node (``va``) shadowed ``v(va)`` in later
measures, which then read 0; measure results now carry a suffix. In
``.control``, ``let x = a > b`` and ``if a < b`` are read as redirections,
not comparisons; the decks use ``gt``, ``lt`` and ``eq``. A probe's AC
magnitude set with ``alter`` is lost at ``reset``, so the loop-gain bench
sets it again after each one.

22. Rail and reset edges without capacitance
============================================

gw_pwr's supply-ramp run stopped with "timestep too small" at the detector
trip, because its internal nets had no capacitance; every net now carries a
kit wire load. A bench load that stayed on after the header opened pulled
``vdd_dig`` below 0 V and stopped the run; the load is removed before
``en`` falls.

23. Output current limit against the latch
==========================================

A PMOS mirror of the bias in the OTRA follower's drain was tried against the
latched state of note 19. At 14 um it carried only 5% more than the
follower's sink at ss and -20 C, so the output stage starved and no code of
the 100 kHz range resonated. Between 18 and 28 um the latched state did not
go away but changed shape, with the gain stage at the rail and the output
at the balance of limit and sink, and the codes that resonated at ss varied
with the width. The limit was removed. The attempts are recorded with the
row f0_100k.

24. Operating point printed before an AC run
============================================

At ss, an ``op`` followed by ``ac`` in one deck gave a lowpass DC gain of
0.012 where a DC sweep around the same operating point gave 2.2, and the
same AC run without the preceding ``op`` gave 2.2 as well. A deck that
needs both must run the AC analysis first.

25. Trim replica in the transients
==================================

The trimmed wake and reject benches searched the code on a second analog
chain that stayed in the netlist, unpowered, through the transient, which
made each run six times slower than with a fixed code. The search now runs
on the channel itself with ``pwr`` pulled up through 1 Ohm, which is
released to 1 TOhm before the transient, and it starts at code 8 and stops
once the target is bracketed. wake_25k at typical took 35 s instead of
550 to 750 s and woke in 18.04 cycles at code 8, as before.

26. Transients stopped at the power-up edge
===========================================

With the extracted core, five whole-channel runs of one CI run stopped with
"timestep too small", four of them within 2 us of the clock edge that
raises ``pwr`` and one in start-up at ss. Each was preceded by "XSPICE time
is behind vtime": an analog step was rejected after d_cosim had advanced,
and d_cosim cannot step back. Rerun alone, the five decks completed with
20 ns of output delay on d_cosim and 200 ns bridge edges. The next whole
run with those values, which also had the reworked detector, stopped in 11
runs, 90 ns into the ``pwr`` ramp, and all ten of those that were rerun
alone with 1 ns values completed. Whether a run stops depends on the exact
step sequence, so the bridge values only move the failures around. The
benches keep 1 ns, and the cause stays open with the robustness grid.

27. Wire loads and the drawn core
=================================

The core and OTRA schematics carried ideal wire capacitors, which LVS
cannot match, so they were removed once the core was drawn and every row
runs on its extracted netlist. The layout's own coupling raised Q: the idle
capacitor banks coupled about 70 fF into the virtual grounds until the
array channels and trunks were reordered with vss between them. On the
extracted core Q of the 100 kHz range read 10.5 at tt and 12.3 at ss with
G3 at 0.23 um, and G3 is now 0.24 um.

28. Detector droop and its settling after arm
=============================================

The valley's pull-up drew 5.3 nA, not the 1.5 nA that its sizing gave,
because the 0.15 um trickle device carries far more than its width ratio
suggests. Five trickle diodes now give 1.07 nA and a droop of 1.2 to 2.6 mV
a cycle at 25 kHz (detect_block at the corners where it completes). The
held valley now settles as slowly as it droops: with a 100 mV tone the
first edge comes 343 to 493 us after ``arm`` instead of 83 to 153 us, which
is why samples 3 and 4 of wake_100k_untrimmed no longer wake. A fast
acquisition path after ``arm`` is still needed.

29. Trip spread between the comparator pairs
============================================

The threshold divider sat at a fixed fraction of vdd while the followers
sat at ``bp`` plus a gate voltage, so the comparator's two pairs worked up
to 0.15 V apart in common mode and the trip moved by -5 mV at ss and +18 mV
at ff. The divider, now centred at vdd/4, passes through copies of the
signal follower, which cut the trip's shift to 3 to 9 mV.

30. Hysteresis without regeneration
===================================

A current-starved inverter with series switches stopped the runs at the
first edge, and current steered into the comparator's internal nodes made
``det`` oscillate through the gate capacitance of a high-impedance node.
The hysteresis is a step of about 10 mV on the 10 pF hold node, applied
through 400 kOhm and 0.6 pF, about 250 ns after each ``det`` edge. Short
detector runs still stopped in about 2 of 60 at a comparator edge, with the
step path idle, against none of 60 for the detector without hysteresis, and
detect_block stops at three of five corners. A ``meas when`` search that
started close to an edge returned the edge before it, so the bench starts
that search from a trough.

31. The latched operating point was an unfinished transient
===========================================================

The latched state of notes 19 and 23 was no DC solution. At ss, 1.08 V and
-20 C Newton, gmin stepping and source stepping all failed on the whole
channel, and ngspice fell back to a transient from zero, which by default
stops after 10 us. The integrators were still slewing then: the Miller
capacitor of the lowpass OTRA carried 57 nA, and a transient started from
that state left it within 50 us (scratch runs of trim_100k's channel at code
8, schematic core, commit b853681). A fallback of 2 ms gave the settled state
but took 45 s to 4 minutes an operating point and itself stopped with
"timestep too small" in some codes. On the extracted core, 17 of 32 operating
points of both ranges at ss fell back, none with ideal capacitors in place of
the kit's MIM model, which puts 55 mOhm in series with the top plate, and none
with the integrating capacitors' top plates turned to the outputs (scratch
sweeps). The top plates now face the outputs, and trim_25k and trim_100k at
ss_1p08V_m20C, 28 runs with their mismatch samples, had no fallback, nor had
wake_25k and wake_100k there (commit b3d0f65). The schematic core still falls
back at ss, with either capacitor and either orientation, so the mechanism is
not understood and the benches keep a 1 pS shunt and a 2 ms fallback as
guards.

32. Gain margin of the core OTRAs
=================================

Above about 30 MHz the Miller loop around the gain stage and follower no
longer holds the OTRA's output, and the current that Cc carries from z
straight into the output, with the follower's lag into the MOS-C load,
brought the integrator loops back to a gain near 1 at 90 MHz. Doubling Cc
gained only 2 dB, while Cc fed from an ideal copy of the output gave 14.7 dB
(scratch AC runs, schematic core). Each OTRA output now has a series RC to
vss, 2.2 kOhm in rppd and two 1.5 pF units, which damps that node there and
carries no current at f0, and the nulling resistor went from 2 to 3.2 kOhm.
loops gives 14.0 to 14.5 dB at tt, 12.3 to 13.4 dB at ff and 15.4 to 16.1 dB
at ss on the schematic core.

33. Detector stops and acquisition after arm
============================================

The hysteresis step fed from ``detn`` through about 250 ns, about as long
as the benches' time steps, so the step began while the comparator was
still switching and the loop closed within one simulator step. The step now
comes from an inverter behind an RC on ``det``, about 0.3 us after the edge,
and detect_block completes at all five review corners. The held valley's
final approach after ``arm`` is set by the 1 nA pull-up and took about
400 us. For about 50 us after ``arm`` ten extra pull-up units and ten extra
follower units at the same density speed it about elevenfold without moving
the level, and the first edge with 100 mV peak-to-peak now comes 26 to
67 us after ``arm`` (detect_block, schematic).

34. Reset release against flip-flop capture
===========================================

At ss and -20 C ``rst_n`` rose at 1.04 V of ``vdd_dig``, only 38 mV below the
rail, and the supply-ramp run stopped at the trip. The stop came from the
fast ``rst_n`` edge driven from vdd into twenty reset pins on the lagging
``vdd_dig``, so the reset pull-up is now a weak long PMOS. The sense device
went from 0.7 to 4 um, and supply_ramp now finds the lowest ``vdd_dig`` at
which a kit sg13g2_dfrbp_1 captures and holds. Wire loads added at the same
time on every net of the rail detector and the isolation gates made settle
at tt, wake_25k at ff and one sample of wake_25k_untrimmed stop with
"timestep too small" in the CI run of commit 8f60ef6, and all three
completed once those loads were removed, so they were. ``rst_n`` rises 0.28 to
0.47 V above that level and 0.14 V below the rail at ss (supply_ramp,
schematic, three corners).

35. Q of the two ranges
=======================

With the operating point settled at ss, Q of the 100 kHz range read 12.65
there against 10.6 at tt, because the OTRAs' lag raises Q in proportion to
f0 and the lag is largest at ss and -20 C. The 25 kHz range reads 7.6 to
8.4. G3 went from 0.24 to 0.26 um, which gives Q of 11.6 at ss and 9.8 at tt
on the 100 kHz range and 7.6 to 7.8 on the 25 kHz range (trim_*, extracted
core, commit b3d0f65). One sample of wake_25k_untrimmed at tt then did not
wake in the CI run of commit 0b56d6c, and G1 went from 2.14 to 2.32 um to
bring the centre gain G1c/G3, which the wider G3 had cut by 8%, back to 25.
The stretch window of 9 to 11 is missed on the 25 kHz range and at ss on
the 100 kHz range. A branch current that holds over corners would cut the
lag at ss (replica_current).

36. Trip spread of the comparator
=================================

Sample 4 of wake_25k_untrimmed at tt did not wake with 103 mV peak-to-peak
at ``bp``: in a rerun of that sample, sig - hold peaked 18.7 mV above
refhi - reflo each cycle and the comparator never switched. detect_block
with the kit's mismatch models on eight samples at tt gave trips of 68 to
104 mV peak-to-peak, about 13 mV one sigma against 84 mV. The two pairs'
tails (1 um2) set each pair's gain in weak inversion, and the 1 um2 loads
with their cross-coupled pair reach the input almost whole. Tails of 16 um2
and loads of 9 um2 brought the eight samples to 72 to 90 mV (scratch runs
of detect_block at tt with mismatch, cells of commit 3e1589a plus this
change). Input devices of four times the area were tried as well and raised
the trip at 100 kHz by 6 mV, because their gates slowed the 14 nA
followers, so the inputs stay at 10 um2. detect_block gives a trip at the
input of 0.92 to 1.33 mV at tt, ss and ff (schematic), and the four samples
of wake_25k_untrimmed woke in 18.0 to 23.2 cycles at tt.

37. Preamplifier offset
=======================

The preamplifier's output rests at the offset current of its input branches
over G2, and G2 is 0.5 uS, so 1% of its 1 uA sinks moves the output by
20 mV. Over 30 samples at tt its rest spread 26 mV one sigma (scratch runs
of bias, tune and preamplifier, schematic), with the sinks the largest part,
then the common-gate pair and the mirror; the 18 mV of the first build came
from eight samples. With mismatch off the output rested 11 mV high, because
the gain stage's sink carried less than the mirror delivered, and the gain
stage went from 2 to 3.8 um, which brings that near zero at tt and to
-3.5 mV at ff. Sinks four devices long, a wider common-gate pair, a mirror
of four times the area and a wider gain stage cut the spread only to 14 mV
at ss and ff over 20 samples, and the area for 9 mV would bring the
mirror's pole toward the loop's 320 kHz bandwidth. An offset null before
``arm`` is the remaining fix (offset_null). The offset also reaches Q: in
sample 3 of trim_100k at tt the preamplifier rests 36 mV low and lp 62 mV
low, and Q reads 4.93 (CI run of commit 98700e5, extracted core). With vin
18 mV above vcm the same deck gives 8.32, and 18 mV below 3.06.

38. Conductance servo in the tuning
===================================

The MOS-C pair's conductance per volt of dV halves from -20 to 85 C, while
the beta multiplier's current rises only 1.5 times, so with the string fed
from a copy of that current f0 at code 8 fell to 12.1 kHz at ss, 1.08 V and
85 C, and at 1.08 V the string source also ran out of room (scratch
operating points of gw_bias, gw_tune and one unit pair, schematic). The
string current now comes from a servo that holds a replica pair, driven from
a replica of tap 8, at the conductance of an rppd reference in parallel with
its b device. Both drains are fed through equal resistors and an amplifier
brings them together. The VT replica is fed from vdd through a resistor, so
vb no longer rises with the bias current at 85 C. The loop has a second
stable state with vb pulled below the replica pair's threshold, where the
drains compare the wrong way. A current limit that hid it also held the
servo's drive in triode and left the loop open at ss, 1.08 V and 85 C, so
it was replaced by a guard that pulls the servo down only while the VT
replica sits far below its working level. The loop has 32 to 51 dB of DC
gain, 62 to 75 degrees of phase margin and 11 to 19 dB of gain margin at
tt, ss, ff and ss at 85 C (scratch AC runs with the loop opened at the
string sources' gates). Untrimmed f0 at code 8 now spreads more over the
corners, as 1/(R C) does: 20.5 to 34.6 kHz over the corners and crossings
of the 25 kHz range, all reached within 2.2% by codes 1 to 12 (trim_25k of
review/review.toml, schematic, cells of commit 5f905df).

39. Transient stops as Newton divergence
========================================

A stop of wake_25k at ss was reproduced in a copy of its run folder and
read inside the simulator. On the first failed step Newton ran the node
voltages to tens and then thousands of volts, and every shorter retry began
from that diverged solution, most of whose entries were then NaN, so all
retries failed down to the minimum step. No model evaluation reported
limiting, and the co-simulation's rollback ("XSPICE time is behind vtime")
only shifts the time points: with a 0.5 us co-simulation delay it was gone
and runs still stopped. Two steps made Newton diverge. The dac_bridge marks
only the start of its 1 ns ramp, so the step after a sequencer edge spanned
the whole swing and the gates behind it; a second bridge fed one ramp later
now marks each ramp's end. The detector's falling edge came inside 0.35 to
0.5 us steps. The whole-channel transients now take steps of at most
0.1 us, because 0.2 us still stopped reject_25k and the 1 mV wake runs of
both ranges at ss, and a CI run then takes 102 to 112 core-minutes instead
of 62. The supply ramp of startup stopped at tt and -20 C with 0.5 us steps
and completed with 0.2 us; it later stopped at tt and 85 C 0.86 ms into
the ramp with 0.2 us (clean-clone CI run of commit 95e7f75), and now also
takes steps of at most 0.1 us. That is a mitigation, not a removal: the review deck
operating_point stopped at ss and ff as ``pwr`` crossed about 0.5 V in a
10 us ramp, without the sequencer, and a copy of it with only bias, tuning
and preamplifier still stops with 0.1 us steps (scratch runs, schematic),
and with those steps the whole deck completes at ss and stops at ff, 16.4 us
into its power-up (review printouts of commit 60f0a1b). Any step on which
Newton diverges ends a run in this simulator, so which run stops still
depends on its step sequence.

40. Integrating capacitance of the channel model
================================================

The model's first integrator stage drove a test current into one OTRA with
its capacitor bank and nothing else, and gave C + Cp of 4.82 pF on the
100 kHz range. Its f0 then stood 4 to 7% above the transistor chain's on
that range and within 1.5% on the 25 kHz range (model, tt_1p20V_27C,
schematic and extracted core, scratch runs). The core alone, driven at its
input, put the lowpass integrator's C + Cp within 0.7% of the stage's
figure, and the bandpass integrator's 6.5% above it. The bandpass OTRA's
inputs carry the input pair and G4 (about 44 uS a side against the common
gate's 83 uS), so the capacitor's current and the pairs' currents divide
between the input devices and the pairs unequally. Each integrator stage
now carries every pair that the core puts on its inputs and output, and
the pair that feeds it in the core is driven from the test source, so
1/H = (s C + G)/G4 gives C/G4 with that loading. A second failure came
with it: with only G3 for DC feedback, the bandpass stage's output rested
at 0.65 V, so 1 MOhm and 1 kH now hold each stage's output near vsg at DC,
and their admittance is taken out of the result. The drawn core adds wire
capacitance between the integrators' nets, and the OTRAs' inner nets,
which moved f0 of the 100 kHz range 1.2% (the extracted core with and
without its wire capacitors, scratch AC runs at tt). The stage decks take
those capacitors from the extracted netlist onto the matching nets.
The model's f0 then lies within 0.7 to 2.9% of the chain's at the three
corners (model bench, extracted core, model code of commit c025019). Q and the
centre gain are read from the core's own AC run, because the stage's real
part put Q of the 100 kHz range 20% low.

41. Detector blinded by a level step after arm
==============================================

On a 1 ms supply ramp at ss, ``arm`` rose with the supply at 0.93 V. The
held valley was then acquired at the level of that supply, about 0.12 V
below its final value, and afterwards its pull-up climbed only about 0.1 V
a millisecond, so ``det`` stayed high with no edge and the 100 kHz range
woke 68 cycles after the ramp (ramp_wake of review/review.toml, ss,
schematic, sequencer of commit acbcef6). A step of the input's DC or the
settling of the DC servo leaves the valley low in the same way. The
sequencer now drops ``arm`` for 32 clocks whenever the synchronised ``det``
has stayed high for longer than the longest period of the window (50 clocks
at 25 kHz, 12 at 100 kHz), which lets the tracking pull-up lift the valley
and starts a new acquisition window, and the count starts again. The same
run then woke 8.5 cycles after the ramp on the 100 kHz range and 15.2 on
the 25 kHz range (ramp_wake, ss, schematic, commit 7223951). The 32 clocks
cover a lift of 0.15 V at half the typical tracking current; the tracking
current itself was not measured.

42. Yosys's SPICE writer and the kit's cell pin order
=====================================================

Yosys's write_spice wrote each kit cell's pins in Liberty order and without
supplies (a flip-flop as clock, data, reset and output, where the kit's
subcircuit sg13g2_dfrbpq_1 is ``Q CLK D RESET_B VDD VSS``), which would
have wired the synthesised sequencer wrongly in the power-down bench
without an error. tools/seq_netlist.py writes the netlist itself in the order of each
cell's subcircuit in the kit's netlist, adds the supplies, and fails on any
pin it cannot place (tests/test_seq_netlist.py).

43. Threshold at the source above its window at ff
==================================================

The comparator's trip is a supply ratio, 93 mV peak-to-peak at ff and
1.32 V on the 25 kHz range against 72 mV at ss and 1.08 V (detect_block of
review/review.toml, schematic), while the centre gain from the source to
``bp`` is 32 to 35, below the 39 that the threshold budget assumed. The
trip referred to the source, half the peak-to-peak trip and one cycle of
droop over the model's centre gain at the best code, is 1.05 to 1.52 mV on
the 25 kHz range and 0.99 to 1.47 mV on the 100 kHz range over the three
corners, so at ff it is above the 1.4 mV of the threshold window
(make sweeps, review/results/model, block runs of commit d01577a). A 2 mV
tone still wakes at every corner with a probability of 1.000 in the model
and within 40 cycles on transistors. Raising the centre gain to about 39
and lowering the trip ratio to centre the window were not done; the item
stays open (trip_window).

44. Noise margin of the 100 kHz range
=====================================

The noise bench puts 225 uV rms in the 100 kHz passband at the source at
typical (175 to 275 uV over the corners), so the trip stands only 5.3 to
5.7 sigma above the noise on that range, against about 10 sigma on the
25 kHz range. The model saw no false wake in 0.27 hours of enabled time at
the lowest threshold, but with twice the noise it gave 1820 false wakes an
hour, and its analytic estimate at ff is about 20 an hour (make sweeps,
review/results/model). The OTRA's noise on the 100 kHz range should come
down by about 1.5 times; that was not done, and noise_budget stays open
with these figures.

45. DC servo of the preamplifier
================================

Q and the centre gain of the 100 kHz range fell steeply as ``amp`` rested
below ``vsg``, from the source's DC or from the preamplifier's own offset
(26 mV one sigma), and in two of 30 samples the bandpass OTRA died. A
servo (cells/gw_servo.spice) now integrates ``amp`` against ``vsg`` on
15 pF and steers a degenerated pair's 300 nA between the preamplifier
OTRA's inputs, with about 2 nA in its integrator after ``arm`` and 200 nA
more before it, so it settles before ``arm`` and leaves a high-pass corner
of 0.26 to 1.8 kHz afterwards. Several failures were met on the way
(scratch runs, schematic core). A weak-inversion mirror diode in its
integrator sat 2 to 3 UT above ground and its drain term put 5.6 mV on
``amp``; narrow stacked units cut that to 1 mV at tt, and 8 mV remain at
ff and 85 C. The pair's sources sat too low for the integrator's output to
rise at ff, which a long, narrow pair with its well at vdd mended. With
150 nA the correction ran short at ss and -20 C, where the bias falls to
0.56 times, so the pair's tail is 300 nA. A 10 um reset switch tunnelled
12 nA through its gate in power-down at ff and 85 C, and a 2 um one costs
3.5 nA. The fast mode's switch, driven straight from ``arm``, stopped the
ff transient at the ``arm`` edge, and it is now driven through 0.5 MOhm
and 1 pF. At 100 nA the fast mode left -13 mV of a 100 mV offset at
``arm`` at ss, and 200 nA leaves -2.5 mV. Left open: the core's swing at
f0 ripples ``va`` and ``vb``, and the input pair, which carries the
source's DC, turns that ripple into signal current, so the centre gain
still moves 9% at ss with 20 mV at the source (offset_gain); 1 nF of
ideal decoupling on ``va`` and ``vb`` removed the effect in a scratch run
and 10 pF halved it.

46. Untrimmed f0 spread against the detection margin
====================================================

One mismatch sample of a 20-sample draw at typical never woke untrimmed on
either range. Its f0 at code 8 stood 7.5% above nominal, and at Q of 8 to
10 that halved the gain at the target frequency, so a 2 mV tone stayed
under the trip although Q and the centre gain were normal. The bench
untrimmed_screen now screens CI's first twenty samples by AC at code 8 and
holds the gain at the target to 0.7 of the peak, the share that a 2 mV tone
needs while the trip referred to the source stays inside its window of
1.4 mV. On the cells of commit 4b789d1 it read 0.65 on the 25 kHz range
and 0.74 on the 100 kHz range, with f0 at code 8 spread 2.9% one sigma and
centred 2.2% above 25 kHz (untrimmed_screen, tt, extracted core, scratch
run).

Runs of the same samples with the kit's mismatch on one group of devices
at a time (``mm_ok=0`` on the rest, schematic core, scratch runs) gave
2.1% for the tuning servo's amplifier, 1.5% for the core's MOS-C pairs,
0.9% for the replica pair, 0.8% for the core's OTRAs and 0.6% for the
string sources. The servo compares the replica pair's drains, which sit
0.13 V above ``vsg``, and each device of the pair conducts about three
times G, so an offset between the drains counts about 30 times in f0 per
volt: 1 mV is 3%. The amplifier's input pair went from 32 to 512 um2 a
device and its mirror from 20 to 180 um2, the replica pair from four units
of 1 by 10 um to eight of 2 by 10 um, and each string source unit is two
8 by 8 um devices in series. G2 and G4 are now eight units of 0.77 by
10 um each instead of two (two chains of four, four chains of two), drawn
in ABBA rows of their own.

Three failures followed. The larger gates put poles near 400 kHz on the
replica tap and the drains, and the servo loop's phase margin fell to 8
degrees at typical with its 1.7 pF. The dominant capacitor is 9.6 pF, and
the loop has 64 to 78 degrees of phase margin and 12 to 23 dB of gain
margin at tt, ss and ff and at ss and ff with 1.08 V and 85 C (scratch AC
runs, loop opened at the string sources' gates). The tuning therefore
settles in 14 to 24 us rather than 6 to 7 us (settle), against 30 us.
Second, the larger pairs couple four times more of the core's swing into
``va`` and ``vb``, and ``va`` also sees the string below its tap and the
switches, so the ripple reached dV and, through pairs that carry DC, Q of
the 100 kHz range fell from 10.8 to 8.0 at ss with the source 20 mV below
``vcm`` (trim_100k, scratch run). A resistor of 83 kOhm in series with
``vb`` balances the two lines, and Q then moves by -9 to +9% at ss, 3% at
tt and -5 to +7% at ff for the source's DC of -20 to +20 mV (trim_100k
with ``--at vin_offset``, extracted core, scratch runs). A copy of the
string and switches in place of the resistor, which follows the code,
balanced no better at tt and ff and its operating point failed at ss,
so it was dropped. Third, the extracted core put the
ranges 3% away from 4:1 and code 8 at 25.49 and 98.97 kHz, so the cut
fixed unit went from 29.5 to 27.2 um and the reference resistor from 1870
to 1932 um, which puts code 8 at 24.97 and 100.0 kHz at typical.

On the cells of commit f86a152, over CI's draw, f0 at code 8 spread 1.7%
one sigma, the lowest ratio was 0.88 and 0.86 on the two ranges, and every
sample woke untrimmed in 17.96 to 18.19 cycles on the 25 kHz range and
22.95 to 27.25 cycles on the 100 kHz range; over a second draw of 30 samples
(seed 7) f0 spread 1.3% and the lowest ratio was 0.90 and 0.89 (``make
untrimmed``, extracted core). The datasheet gives the figures of the
present cells.

The larger servo capacitor also slows tuning, and ``ready`` again rises
before tuning is within 1% at three of the four crossings: by 1.85 us at
ff_1p08V_85C, 1.50 us at ss_1p08V_m20C_bcs and 0.84 us at ss_1p08V_85C
(tune_block, ``make crossings``, schematic core, cells of commit 27b8830).
The sequencer counts 40 clocks after ``ready`` before it arms the
detector, so ``arm`` still comes at least 38 us after tuning is within 1%.

47. Core loop margins on the drawn core
=======================================

The loops bench built the core from its schematic, so the drawn core's
wiring never reached the phase margins. The bench now opens each OTRA's
output inside the netlist that signoff simulates, the extraction where the
core is drawn, with the OTRA's own devices and wiring on the driving side
and everything else on the load side. On the cells of commit f86a152 it
read 37.1 and 41.5 degrees for the lowpass and bandpass OTRAs of the
25 kHz range at tt and 27.0 and 28.6 degrees at ff, with 8.4 dB of gain
margin there, against 60 to 62 degrees on the schematic (loops, extracted
core, scratch runs). The virtual grounds carry 170 to 380 fF of wiring and,
on the 25 kHz range, the bank nodes about 370 fF more, so the common-gate
input resistance puts a pole near the crossover of 13 to 18 MHz.

Runs on the extracted core at tt and ff (scratch) showed that more branch
current raises the crossover and loses margin at ff, that the nulling
resistor helps up to about 10 kOhm, and that a larger Miller capacitor
helps most. Cc went from 0.5 to 0.86 pF (24 um) and the nulling resistor
from 3.2 to 10.4 kOhm, which gives every core loop 57.8 degrees or more and
14.4 dB or more at tt, ss and ff (loops, extracted core). The larger Cc
raised Q of the 100 kHz range at ss from 10.3 to 11.8, so G3 went from
0.26 to 0.29 um with G1 from 2.32 to 2.59 um to hold the centre gain, and
Q now reads 8.2 to 9.8 there and 6.8 to 7.2 on the 25 kHz range (trim_*).
The larger Cc also moved the ranges off 4:1, and the cut unit went from
27.2 to 19.1 um and the reference resistor to 1928 um.

The channel model then missed its agreement on the 100 kHz range, 3.1% at
tt and 4.8% at ss. The core block alone agreed with the chain, and a core
whose passives came from the extraction and whose OTRAs came from the
schematic gave the schematic's f0, so the drawn OTRA differed from its
schematic: the schematic's common-gate devices were single 16 um fingers
and its mirrors 32 um ones, while the layout draws 8 um fingers, and the
width dependence of the kit's model moved f0 by 4% at ss. The schematic now
gives every wide device the drawn fingers, and the model lies within 0.6%
of the chain at the three corners (model). The model's 100 kHz integrator
stages also carry the idle bank with its tie, as the core does. The same
finding shows that the drawn core's input branches carry about 2.5 uA at
tt, 1.35 uA at ss and 4.3 uA at ff rather than the 4 uA planned at
typical (operating point of the core block, extracted, scratch runs).

48. TopVia1 at the end of a top-plate track
===========================================

Each Metal5 track that carries the capacitors' top plates ended 0.20 um
past its outermost via position, as the tracks that end at via-stack pads
do, but the TopVia1 that lands there is 0.42 um square. The via at the end
of each of the 17 top-plate tracks therefore stood 0.01 um outside Metal5,
against the 0.10 um enclosure of rule TV1.c. The kit's KLayout deck
measures that enclosure only along via edges that lie inside Metal5, so
neither signoff's DRC nor the kit's run_drc.py with its full rule set
reported it. A top-plate track now runs 0.31 um past its outermost TopVia1.
On the GDS of ``make layout`` a KLayout region check (scratch, outside CI)
finds no part of a TopVia1 grown by 0.10 um outside Metal5, and the kit's
run_drc.py (full rule set, density off) and signoff's DRC and LVS of the
core report nothing. Q of the 100 kHz range on the extracted core at tt
reads 8.0244 against 8.0245 before (core bench of gw_core, layout of
commit 04c6736).
