=============
Design review
=============

The plan of the channel was reviewed before design work began, and a second
set of cases was raised later from the specification and the plan. The table
keeps each failing case, its severity, the fix taken in the plan or the
design, and the bench or run that covers it. Runs named ``review`` are make
targets outside CI (``make review``), whose printouts are committed under
review/results/ with the command that made them.

1. Findings on the plan
=======================

The first ten findings were fixed in the plan before any circuit was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - The 50 kOhm source sees ga + gb of the input pair, about 5.4 G1, not
       G1. With G1 = 4 uS the tone fell to 0.48 at the input and 2 mV did
       not wake on the 100 kHz range.
     - G1 = 1 uS, G2 = 0.5 uS, bandpass centre gain 25.
     - trim_25k and trim_100k print the gain from the source to ``bp``
       (gain_vv) at every corner; wake_100k at ss.
   * - R2
     - high
     - The OTRA balances currents, not input voltages. The MOS-C pairs'
       common-mode current moved both virtual grounds and damped Q.
     - Common-mode loop on the OTRA's sinks, one inverting and one
       non-inverting integrator.
     - review common_mode: 1 uA into both inputs of each core OTRA
       (0.25 uA into the preamplifier's) and the input shift; the Q rows.
   * - R3
     - high
     - G was sized for 5 pF while Cp adds to it, so code 8 sat 8 to 16% low
       and ss needed more than the top tap.
     - 4.5 pF fixed plus 15 pF switched, Cc 0.5 pF, trim 0.70 to 1.40 in
       4.7% steps, code 8 centred at typical.
     - trim_* print the best code and f0 at code 8; wake_100k_untrimmed.
   * - R4
     - high
     - The preamplifier's bandwidth G2/(2 pi Cc) was 159 kHz with Cc = 1 pF.
     - Cc = 0.25 pF in the preamplifier.
     - loops prints the preamplifier's closed-loop bandwidth (amp_bw_hz).
   * - R5
     - high
     - At ss and -20 C a 1/(beta R^2) bias halves while the MOS-C
       common-mode current rises, and the input devices cut off on peaks.
     - Input branches biased from a replica MOS-C current.
     - review branch_current: largest excursion of each core OTRA input
       from ``vcm`` at ss -20 C and ff 85 C with 2 mV and 10 mV tones; a
       common-gate device that cut off would show as a large excursion.
   * - R6
     - medium
     - With ``vin`` 20 mV off ``vcm`` and 40 nA offset current the lowpass
       node rested at 0.44 V, where the G4 pair lost its overdrive at ss.
     - G2 = G/2, G4 = 2G, ``vin`` within 10 mV of ``vcm``, offset current
       10 nA at most.
     - review lowpass_rest: rest levels of ``amp``, ``bp``, ``lp`` and the
       headroom of ``vb`` with ``vin`` at ``vcm`` plus and minus 10 mV, ss.
   * - R7
     - medium
     - The valley follower conducts near the trough only, so the held level
       sits about 36 mV above the valley and the trip moved to 146 mV.
     - Signal follower biased at about 2.8 times the pull-up current.
     - detect_block: trip amplitude at -20, 27 and 85 C.
   * - R8
     - medium
     - With the crossover at 10 to 15 MHz, Q on the 100 kHz range rose 12 to
       22% and reached 12.9 at 3 sigma.
     - Crossover 22 MHz or more (Rin Cc at most 7.4 ns).
     - loops prints each crossover; q_100k at ss and ff; q_100k_mismatch.
   * - R9
     - medium
     - 34 whole-channel transients broke the CI time budget on 2 cores.
     - Clock as an XSPICE source into the co-simulated sequencer;
       reject_25k timed first.
     - CI prints each bench's wall time.
   * - R10
     - low
     - No bench saw the gated rail: ``rst_n`` could rise at 0.5 V.
     - ``rst_n`` from a ``vdd_dig`` detector that releases above the level
       at which a kit flip-flop captures and holds; twenty kit flip-flops on
       ``vdd_dig``.
     - supply_ramp prints the ``vdd_dig`` level where ``rst_n`` rises;
       powerdown at ff 85 C with the loaded rail.

2. Cases from the second review
===============================

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S1
     - high
     - 10 nA of OTRA offset current and a 22 MHz crossover cannot both be met
       with 4 uA input branches; a sized-for-speed mirror gives about 120 nA
       at 3 sigma, 240 mV at the preamplifier's output.
     - Preamplifier branches at 1 uA with long sinks and a large mirror.
       An offset null before ``arm`` is not built.
     - Mismatch run of the preamplifier's output rest level; the untrimmed
       mismatch rows.
   * - S2
     - high
     - The noise budget counted only the MOS-C pairs. The OTRA's sinks and
       mirrors add about 1.3 pA/rtHz, and no row limits noise.
     - Not fixed yet. The noise bench prints the input-referred figure.
     - noise (vin_25k_uv, vin_100k_uv).

3. Results of the runs
======================

The runs below were made on the schematic. The review runs' printouts are
under review/results/. The sign-off figures come from
``signoff run signoff/gatwake.toml`` as .ci/run ran it on a clean clone of
commit aeb298f.

.. list-table::
   :header-rows: 1
   :widths: 6 30 44 20

   * - No.
     - Run
     - Figure
     - Outcome
   * - R1
     - trim_25k, trim_100k
     - Gain from the source to ``bp`` at the best code: 37.3 and 42.2 (tt),
       40.1 and 51.5 (ss), 35.5 and 38.4 (ff).
     - holds at tt and ff; ss open
   * - R2
     - review common_mode, tt
     - Input shift 0.30 mV (bandpass OTRA), 0.34 mV (lowpass OTRA) for 1 uA
       common mode, 0.34 mV (preamplifier) for 0.25 uA. Common-mode input
       impedance at 100 kHz 0.82 and 0.91 kOhm, above the plan's 0.5 kOhm.
     - shift holds; impedance above plan
   * - R3
     - trim_25k, trim_100k
     - Best code at tt 8 on both ranges; f0 at code 8 is 24.98 kHz and
       99.41 kHz.
     - holds
   * - R4
     - loops
     - Preamplifier closed-loop bandwidth 316 kHz at tt.
     - holds
   * - R5
     - review branch_current, ss and ff
     - Largest excursion of a core OTRA input from ``vcm``: 1.1 mV at ss and
       2.4 mV at ff with a 10 mV tone, so no common-gate device cuts off.
     - holds
   * - R6
     - review lowpass_rest, ss
     - Lowpass rest -5.1 and +38.9 mV from ``vcm`` with ``vin`` at ``vcm``
       minus and plus 10 mV; ``vb`` stays 493 mV or more above the signal
       nodes.
     - holds
   * - R7
     - review detect_block, tt at -20, 27 and 85 C
     - Trip 83.0, 88.0 and 91.1 mV peak-to-peak at 25 kHz (83.7, 88.6 and
       92.0 at 100 kHz), against 87 plus or minus 5%.
     - holds at 27 C; -20 and 85 C are 4.6 and 5.7% off
   * - R8
     - loops
     - Crossover 23 to 25 MHz and phase margin 77 to 85 degrees at tt, 31 to
       34 MHz and 71 to 80 degrees at ff; at ss the 25 kHz loops cross at
       17 to 18 MHz with 82 to 83 degrees, and the 100 kHz bandpass loop
       has no crossing on the latched operating point.
     - holds at tt and ff; ss open
   * - R9
     - CI wall time
     - reject_25k at tt took 771 s (12.9 minutes) in the CI run of commit
       aeb298f, where the trim search on the replica chain costs most of the
       time beyond the transient; the whole run took 35 minutes on 8 cores.
     - open: above the 10-minute budget
   * - R10
     - review supply_ramp
     - ``rst_n`` rises at 0.74, 0.94 and 0.47 V of ``vdd_dig`` at tt, ss
       and ff, 0.41, 0.47 and 0.28 V above the capture level of a kit
       flip-flop, and every run completes (commit 379902a).
     - met (V8)
   * - S1
     - scratch mismatch run of the preamplifier, tt, 8 samples
     - Output rest spread 97 mV one sigma in the first cut, 18 mV after the
       changes of design note 5.
     - open (offset_null)
   * - S2
     - noise
     - 117 uV (25 kHz) and 208 uV (100 kHz) referred to the source at tt.
     - open (noise_budget)

Beyond the rows, one run at typical (review behaviour) gave these results:
a 100 mV tone at f0 saturates the channel and wakes it in 18.1 cycles,
``en`` falling clears ``wake``, a new ``en`` wakes again in 17.9 cycles, and
with no tone ``wake`` stays low for 100 cycles.

4. Findings on the first build
==============================

The first build was reviewed against the specification at its corners,
which gave the cases V1 to V16, and the plan was revised for them. The
table gives each case, the run that covers it and its outcome. Unless a
line says otherwise, figures come from ``signoff run signoff/gatwake.toml``
by .ci/run on a clean clone of commit 7cc0c17, with every row on the
extracted core, and open cases stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - No.
     - Severity
     - Failing case
     - Run
     - Outcome
   * - V1
     - high
     - A second, latched DC solution at ss on the 100 kHz range.
     - Scratch copies of trim_100k at tt, ss and ff, codes 0 to 15, with a
       limit on the follower's source current and with node sets.
     - Closed as a misreading. The state was the end of ngspice's 10 us
       transient fallback, not a DC solution (design note 31). With the
       integrating capacitors' top plates on the outputs the AC searches
       converge by Newton at ss, f0_100k reads 100.1 kHz and f0_25k
       24.7 kHz there, and wake_25k and wake_100k wake in 18.0 and 26.1
       cycles (trim_*, wake_*, ss_1p08V_m20C, extracted core, commit
       b3d0f65). The review deck operating_point compares the operating
       point with a power-up transient and with node sets at the rails.
   * - V2
     - medium
     - Operating points reached only through ngspice's transient fallback.
     - The notes of the sign-off run.
     - Partly closed. The 28 runs of trim_25k and trim_100k at ss had no
       fallback. The wake runs fall back once, at the start of the
       transient with the channel powered down, where a fallback of 100 us
       suffices because the bias and core carry no current. The schematic
       core still falls back at ss, for a reason not found (design note
       31).
   * - V3
     - high
     - No hysteresis at the comparator.
     - detect_block at five corners (review).
     - Hysteresis of 10.2 to 12.4 mV from a step that follows ``det``
       through an inverter about 0.3 us after each edge, and detect_block
       completes at all five corners with the trip at 0.92 to 1.21 mV at
       the input on the 25 kHz range (review printouts, commit 379902a,
       design note 33).
   * - V4
     - high
     - Whole-channel transients stop under other stimuli.
     - ``make robustness`` (13 stimuli, both ranges, tt, ss and ff) is
       written and was not run, and design note 26.
     - Mechanism found, mitigated, open. ``make robustness`` with 14
       stimuli (a 20 mV burst before ``arm`` added) ran 84 whole-channel
       runs on the schematic core (commit 8f60ef6, review/results/robustness).
       81 completed, and every completed run with at least 2 mV within 3%
       of f0 woke, in 17.6 to 26.7 cycles. A stop is Newton diverging on one
       step, after which ngspice starts every retry from the diverged
       solution (design note 39). Marking the end of each bridge ramp and
       shorter steps let the three stopped robustness cases and the CI
       stops complete when rerun alone; ``make robustness`` has not been
       rerun with those decks.
   * - V5
     - medium
     - q_100k_mismatch reached 12.64.
     - trim_100k with 12 samples.
     - G3 at 0.26 um. On the 100 kHz range Q is 9.8 at tt and 11.6 at ss,
       with samples from 7.5 to 10.5 at tt and 6.6 to 11.9 at ss; the
       25 kHz range reads 7.6 to 7.8 (trim_*, extracted core, commit
       b3d0f65, design note 35). The stretch window is missed on the
       25 kHz range and at ss on the 100 kHz range.
   * - V6
     - medium
     - About 3 dB of gain margin in the core loops.
     - loops, now printing the gain margin, with rows of the project's own
       at 10 dB.
     - A series RC on each OTRA output: 14.0 to 14.5 dB at tt, 12.3 to
       13.4 dB at ff and 15.4 to 16.1 dB at ss (loops, schematic core,
       design note 32). loops builds the core from its schematic, so the
       drawn core's wiring is not in these figures.
   * - V7
     - high
     - CI took 204 core-minutes.
     - tools/bench_times.py in CI.
     - Reopened. The trim search runs on the channel itself and stops once
       bracketed, and a wake run ends three cycles after ``wake``. The
       clean-clone CI run of commit 6fb4823 took 69.0 core-minutes, but
       the 0.1 us step cap against the transient stops brought the CI run of
       commit 98700e5 to 111.6 core-minutes and 16.0 minutes on 8 cores,
       and that of commit 88b21ec took 101.1 core-minutes and 14.1 minutes,
       with reject_25k at ss the longest run at 348 s (ci_cost).
   * - V8
     - low
     - ``rst_n`` released below the plan's 0.9 V.
     - supply_ramp (review), which now finds the ``vdd_dig`` at which a
       kit flip-flop captures and holds.
     - ``rst_n`` rises 0.41, 0.47 and 0.28 V above that level at tt, ss and
       ff, and the ss run completes (review printouts, commit 379902a,
       design note 34).
   * - V9
     - low
     - Preamplifier output offset 18 mV one sigma.
     - lowpass_rest (review).
     - Open. The spread is 26 mV one sigma over 30 samples (design note
       37). Sinks and mirror several times larger gave 14 mV, so the null
       is the remaining fix. The gain stage at 3.8 um removes the built-in
       11 mV.
   * - V10
     - high
     - Valley droop of 17 mV a cycle at ff and 85 C.
     - detect_block at five corners (review).
     - Droop 1.1 to 2.5 mV a cycle at 25 kHz at all five corners, and the
       first edge comes 26 to 67 us after ``arm`` with 100 mV peak-to-peak
       (detect_block, schematic, design note 33).
   * - V11
     - high
     - Input branches above every pair's current are unaffordable.
     - As V1.
     - No branch current was raised.
   * - V12
     - medium
     - Power after the fix of V1.
     - power at tt.
     - No fix of V1 added current.
   * - V13
     - medium
     - Lowpass peak with the preamplifier's offset.
     - lowpass_peak (review, ``make lowpass-peak``), 12 samples at ss and
       ff, vin at vcm and 10 mV either side.
     - Open. At ff the peak reaches 0.470 V, 4 of 12 samples above
       0.4 V; at ss one of 12 runs stopped in the transient operating
       point (review printouts, schematic, commit 60f0a1b). One sample of
       q_100k_mismatch reads Q 4.93 with its lowpass node 62 mV below vcm
       (pending row q_100k_mismatch).
   * - V14
     - medium
     - Stops reach the benches once the extracted core changes the steps.
     - The CI runs on the extracted core.
     - Seen: five runs stopped at the power-up edge in a whole run of
       commit 3208ff6 (design note 26). In the CI run of commit 6fb4823
       wake_25k and reject_25k at ss and one sample of wake_100k_untrimmed
       stopped. With ramp ends marked and steps of at most 0.1 us every
       run of the CI runs of commits 98700e5 and 88b21ec completed, and 0.2 us steps
       stopped three runs at ss (design note 39). Open (transient_stops).
   * - V15
     - low
     - The 100 core-minute budget was not shown.
     - tools/bench_times.py prints the total.
     - As V7.
   * - V16
     - high
     - f0 halves at ss, 1.08 V and 85 C.
     - trim_25k and trim_100k at the crossings (``make crossings``).
     - Closed. A servo holds a replica MOS-C pair at the conductance of an
       rppd reference (design note 38). At ss, 1.08 V and 85 C the best
       codes are 9 on both ranges, with 25.5 and 102.2 kHz, and every
       crossing is trimmed within 2.2% by codes 1 to 13 (``make crossings``,
       review/results/crossings, schematic, commit 1069216).

5. Findings on the corner closure
=================================

The build that closed the corners was reviewed with stimuli and a mismatch
draw that the benches do not use, which gave W1 to W9. The table gives each
case, the run that covers it and its outcome; runs named ``review`` use
review/review.toml and the schematic core, and the mismatch row runs in CI
on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - No.
     - Severity
     - Failing case
     - Run
     - Outcome
   * - W1
     - high
     - Q and centre gain of the 100 kHz range fell with the DC at the
       core's input, down to a dead channel in two of 30 samples.
     - offset (review, ``make offset``) at tt, ss and ff; trim_100k with
       its 12 mismatch samples (q_100k_mismatch).
     - Mended by a DC servo on the preamplifier (cells/gw_servo.spice).
       With the source's DC from -20 to +20 mV, ``amp`` rests within
       1.2 mV of ``vcm`` at tt and ss and 8.7 mV at ff, and Q stays at 7.2 to 7.5 (25 kHz) and 8.0 to 9.9
       (100 kHz) at the three corners; with ``amp`` forced 95 mV either way
       through the preamplifier's input the servo holds it and Q moves by
       less than 0.5% (review/results/offset, schematic, commit 45e1aa6).
       q_100k_mismatch reads 8.11 to 9.75 over CI's 12 samples (trim_100k,
       tt, extracted core, clean-clone CI run of commit fe12ce7), and the
       project's row q_100k_ss_dc holds Q of the 100 kHz range at ss with
       the source 20 mV below ``vcm``: 9.12 (trim_100k, extracted core,
       clean-clone CI run of commit ae2ce27). The centre gain still moves
       with the source's DC (offset_gain). The
       30-sample draws with another seed are not committed
       (offset_samples).
   * - W2
     - high
     - On a 1 ms supply ramp at ss the 100 kHz range woke 84 cycles after
       the ramp.
     - ramp_wake (review) at 0.2, 1 and 5 ms ramps and a DC step of 65 mV
       around ``arm``.
     - Mended in the sequencer (design note 41). At ss the 100 kHz range
       wakes 8.5, 24.5 and before the end of the ramp for 1, 0.2 and
       5 ms, the 25 kHz range 15.2, 17.1 and 2.2 cycles after it; at tt and
       ff the 1 ms ramp wakes the 100 kHz range 15.5 and 24.6 cycles after
       it; the DC steps wake in 23.0 to 28.0 cycles from enable
       (review/results/ramp_wake, schematic, sequencer of commit 7223951).
       The other corners of the 0.2 and 5 ms ramps were not run.
   * - W3
     - low
     - The crossing ff_1p32V_85C_wcs seemed to run with typical passives.
     - The run.sp of tune_block at that crossing.
     - Not a fault. review/review.toml has given that crossing its wcs
       keys since commit e7f6cc2, and the run loads res_wcs, cap_wcs and
       hbt_wcs. ``make crossings`` was not rerun after the servo.
   * - W4
     - medium
     - Every wake and reject transient reaches its operating point through
       the transient fallback with the channel powered down.
     - None yet.
     - Open (powerdown_nodes, ss_operating_point).
   * - W5
     - high
     - The acceptance could pass a repair whose range ends near 2 sigma.
     - offset (review) with ``amp`` forced 95 mV either way; offset_at_25k
       and offset_at_100k on 30 samples, seed 7, source DC at -10 and
       +10 mV.
     - The forced cases hold. The sample draws are open (offset_samples).
   * - W6
     - high
     - A relative gain figure hides a trip referred to the source above
       1.4 mV.
     - The model's threshold at the source from detect_block and the
       centre gain at each corner (``make sweeps``).
     - Found: 1.52 and 1.47 mV at ff on the two ranges (design note 43).
       Open (trip_window).
   * - W7
     - high
     - A correction of ``amp`` after ``arm`` rings ``bp`` and blinds the
       detector.
     - As W2; the servo runs fast until ``arm`` and slow after it.
     - Covered by the re-acquisition of W2. A 100 mV offset at ss settles
       to 2.5 mV by ``arm`` (servo_loop and offset, review).
   * - W8
     - high
     - A null that samples a node carrying the tone lands anywhere.
     - wake_* benches have the tone present from enable.
     - The servo averages continuously and samples nothing. Wake with the
       tone at four phases and with 10 mV at 3 f0 beside it was not run
       as its own case.
   * - W9
     - medium
     - Ties against floating nodes can leak into nanoampere budgets.
     - powerdown (CI), detect_block (review).
     - The servo adds one tie, on its own integrating capacitor, which
       holds both plates at ``vsg`` in power-down; no tie was added on
       ``hold``, the virtual grounds or the MOS-C gates. The rest is open
       with W4.

6. Findings on the signed-off build
===================================

Runs beyond the benches' own, after sign-off, found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - No.
     - Severity
     - Failing case
     - Run
     - Outcome
   * - S1
     - high
     - A mismatch sample at tt never woke untrimmed; f0 at code 8 stood
       7.5% high.
     - untrimmed_screen (CI); ``make untrimmed``.
     - Tuning servo and pairs enlarged, code 8 centred; lowest gain ratio
       0.83 (design note 46).
   * - S2
     - high
     - Core OTRA loops kept 27 to 41 degrees on the extracted core; loops
       measured the schematic.
     - loops, opened inside the extraction (CI).
     - Cc and nulling resistor raised, G3 and G1 widened; at least 57.8
       degrees (design note 47).
   * - S3
     - medium
     - The datasheet claimed under 100 uW at every corner and a wake after
       a DC fall after ``arm``, and never said when the code is chosen.
     - trim_100k, wake_100k_untrimmed at ss with ``--at``.
     - Datasheet corrected.
   * - S4
     - medium
     - The sign-off tables cited a run before the tuning and loop repairs;
       the source-DC row claimed gain within 9%.
     - the clean-clone CI run the tables name; trim_100k at ss with
       ``--at vin_offset``.
     - Tables regenerated, row corrected.
   * - S5
     - high
     - At ss, 1.08 V and 85 C, source DC 10 mV below ``vcm``, some
       100 kHz mismatch samples exceed the Q limit of 12.
     - trim_100k with mismatch at that crossing; no record is kept in
       review/results.
     - Open (offset_samples); datasheet section 4 states it.
