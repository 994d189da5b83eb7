=========================================
gatwake wake-up tone channel, IHP SG13G2
=========================================

1. Description
==============

gatwake is the wake-up tone channel of a sensor-node power-management chip.
It takes the on-off keyed envelope that the node's RF front end delivers,
selects the node's tone with a MOS-C Tow-Thomas bandpass built from
operational transresistance amplifiers (OTRAs), compares the tone's
peak-to-peak swing with a threshold, and asserts ``wake`` once sixteen tone
periods in a row fall inside the period window of the selected range. It
runs from one 1.2 V supply (1.08 to 1.32 V) from -20 to 85 C on sg13_lv
devices, draws 96 uW while enabled at typical, more at the fast corner,
and under 200 nA in power-down.

Two ranges are offered, centred at 25 kHz and 100 kHz, with a 4-bit trim
code that moves f0 in 4.7% steps from 0.70 to 1.40 times its untrimmed
value. The resistors of the bandpass are matched NMOS pairs in the ohmic
region whose even and odd terms cancel, so the conductance is K (va - vb)
and f0 follows the tuning levels. A conductance servo sets those levels
against an rppd reference, so f0 follows 1/(R C) over temperature. A DC
servo holds the preamplifier's output at the signal ground, which keeps Q
and gain of the bandpass independent of the input's DC level and of the
preamplifier's offset.

2. Pins
=======

The pins of the IP are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 15 12 60

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V
   * - en
     - in
     - channel enable from the PMU; low is power-down
   * - clk
     - in
     - 1 MHz clock of the sequencer; may stop while ``en`` is low
   * - range
     - in
     - 0 selects the 25 kHz range, 1 the 100 kHz range; static while ``en``
       is high
   * - code[3:0]
     - in
     - f0 trim; code 8 is the untrimmed value, centred at typical; static
       while ``en`` is high; chosen at the supply and temperature of use; a
       code chosen at 1.2 V and 27 C fails to wake the 100 kHz range at ss,
       1.08 V and 85 C
   * - vin
     - in
     - envelope from the front end through up to 50 kOhm, DC at ``vcm``
       within 10 mV (Q and gain over 20 mV, section 7)
   * - vcm
     - out
     - signal ground, 0.30 V, for the front end's output stage
   * - wake
     - out
     - asserted once the tone is detected, until ``en`` falls

3. Operation
============

With ``en`` low the sequencer's rail ``vdd_dig`` is switched off, its reset
is held, and ``pwr``, ``arm`` and ``wake`` are forced low on the always-on
supply. The analog blocks draw only leakage.

When ``en`` rises, ``rst_n`` follows once ``vdd_dig`` is above the level at
which a kit flip-flop captures and holds, and the sequencer asserts ``pwr``
two clocks later. The bias, the tuning levels and the DC servo settle, and
the bias block raises ``ready``, at three crossings of supply, temperature
and passive corner up to 1.85 us before tuning is within 1% (design note
46). The sequencer waits 40 more clocks and asserts ``arm``. While ``arm``
is low the detector's held valley tracks the bandpass output, and for about
50 us after ``arm`` rises it is acquired quickly; it then holds the
negative peak and droops up slowly.

The comparator's output ``det`` rises once per tone cycle when the tone's
swing at the bandpass output exceeds the trip. The sequencer measures the
time between rising edges of ``det`` in clocks. A period inside the window
of the range counts; a period outside it, or no edge before the window
closes, clears the count. Sixteen counted periods assert ``wake``.

The windows are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Range
     - Window (clocks)
     - Accepted tone
   * - 0, 25 kHz
     - 30 to 50
     - 20.0 to 33.3 kHz
   * - 1, 100 kHz
     - 8 to 12
     - 83.3 to 125 kHz

Whenever ``det`` stays high for longer than the window's longest period,
which means the held valley sits too low (a supply still rising at
``arm``, a step of the input's DC, the settling of the DC servo), the
sequencer drops ``arm`` for 32 clocks and raises it again, which reopens
the acquisition, and the count starts again.

The channel amplifies 2 from the source to the preamplifier's output, 25 in
the bandpass, and rejects a tone at three times f0 by its amplitude, not by
the window: the bandpass attenuates 3 f0 by 1/sqrt(1 + 7.1 Q^2).

4. Characteristics
==================

The table gives every row of the specification and the channel's own rows
at the three corners of sign-off: tt at 1.20 V and 27 C, ss at 1.08 V and
-20 C with wcs resistors and capacitors, and ff at 1.32 V and 85 C with bcs
ones. A range of values is the spread over the mismatch samples at typical
or over the rows' own settings (temperature, tone amplitude). The last
column says where each figure comes from. Transistor figures are whole-
channel or block simulations with the drawn core from its extraction and
the other blocks as schematics with estimated wire loads; the loops bench
opens each OTRA's loop inside that netlist, so the core's phase and gain
margins are those of the extracted core. The noise is an
estimate from .noise, since ngspice has no periodic noise analysis and its
devices are silent in transient.

.. include:: datasheet_table.rst

The table comes from the clean-clone CI run of commit 2d1b572, in which
every row was met (SIGNOFF PASS). Stretch rows gate nothing. A 1 mV tone
woke the channel only on the 25 kHz range at ss, and the wake rows print
the run's length of 45 cycles where no wake came; the Q stretch window of
9 to 11 is met only on the 100 kHz range at ss.

CI's mismatch samples are fixed (twelve for Q, twenty for the gain ratio,
four for the untrimmed wake and rejection). The table below gives each of
those rows on a second draw of thirty samples (seed 7) at both ends of the
source's DC range, 10 mV below and above ``vcm``, as mean, one sigma and
the extreme sample (``make second-draw``, review/results/second_draw, tt,
extracted core, cells of commit 7fc23f4). Runs that stopped in ngspice
are left out and counted in the last column.

.. list-table::
   :header-rows: 1
   :widths: 28 12 24 24 12

   * - Row
     - Limit
     - -10 mV
     - +10 mV
     - Stopped
   * - Q, 25 kHz range
     - 6 to 12
     - 6.73, 0.23, lowest 6.30
     - 6.75, 0.24, lowest 6.33
     - none
   * - Q, 100 kHz range
     - 6 to 12
     - 7.79, 0.50, lowest 6.54, highest 8.82
     - 8.02, 0.53, lowest 6.66, highest 9.15
     - none
   * - Gain at 25 kHz over the peak, code 8
     - at least 0.7
     - 0.983, 0.023, lowest 0.893
     - 0.984, 0.023, lowest 0.894
     - none
   * - Gain at 100 kHz over the peak, code 8
     - at least 0.7
     - 0.978, 0.029, lowest 0.870
     - 0.973, 0.034, lowest 0.848
     - none
   * - Untrimmed wake, 25 kHz, cycles
     - at most 40
     - 18.03, 0.04, highest 18.11
     - 18.03, 0.04, highest 18.11
     - one at each end
   * - Untrimmed wake, 100 kHz, cycles
     - at most 40
     - 24.65, 0.97, highest 26.05
     - 24.46, 1.10, highest 27.05
     - two at +10 mV
   * - Wakes at three times f0, untrimmed, 25 kHz
     - at most 0
     - 0 in every run
     - 0 in every run
     - one at each end
   * - Wakes at three times f0, untrimmed, 100 kHz
     - at most 0
     - 0 in every run
     - 0 in every run
     - none

Every completed run met its row. The values split by the source's DC on the
100 kHz range: from -10 to +10 mV its Q rises 2.9% and its centre gain 4.3%
(34.7 to 36.2) on average, through the term of offset_gain, while f0 moves
by less than 0.1% and the 25 kHz range's Q by 0.3% and its gain by 2.1%.
Between samples, Q splits by the core's own mismatch: the lowest Q of each
range comes from one sample at both ends (70014 at 25 kHz, 70020 at 100
kHz), and the lowest ratio from the sample whose f0 at code 8 stands 3.4%
low (70011). At tt the Q of the 25 kHz range has the least margin: its mean
lies 3.1 sigma above the limit of 6, which a normal spread puts at about
one part in a thousand below it. The stops are sample 70001 at the enable
edge and samples 70004 and 70025 at a comparator edge (transient_stops).

On the 100 kHz range at ss, 1.08 V and 85 C, with the source's DC 10 mV
below ``vcm``, some mismatch samples exceed the Q limit of 12
(offset_samples).

5. Frequency response and trim
==============================

The bandpass's response from the 50 kOhm source to ``bp`` over the sixteen
codes at typical is shown below, and the second figure gives f0 against the
code at the three corners with the band of plus or minus 5% around each
target (``make response-plots``, review/results/response/f0_codes.txt,
extracted core).

.. image:: bandpass_response.png
   :width: 90%

.. image:: f0_codes.png
   :width: 90%

Each code step moves f0 by 4.7%, so the best code lies within 2.4% of the
target at any corner. The code must be chosen at the supply and temperature
of use. On ss with its own passives the 100 kHz range is best at code 12 at
1.2 V and 27 C and at code 9 at 1.08 V and 85 C, and with code 12 held at
1.08 V and 85 C a 2 mV tone at 100 kHz did not wake the channel within 45
cycles (trim_100k and wake_100k_untrimmed at ss with ``--at``, runs of
commit 32cc2b4). Untrimmed, code 8 puts f0 at 25.01 and 99.90 kHz at
typical, and mismatch spreads it 2.1% and 2.2% one sigma on the two ranges
over CI's twenty samples and 1.2% and 1.3% over thirty of a second draw.
The gain at the target then keeps at least 0.87 of the peak on the 25 kHz
range and 0.83 on the 100 kHz range, against the 0.7 that a 2 mV tone
needs while the trip referred to the source stays under 1.4 mV. Every
untrimmed run of CI's draw woke, in 17.99 to 18.14 cycles on the 25 kHz
range and 22.95 to 26.15 on the 100 kHz range; of the second draw's sixty
runs 57 woke and three stopped in ngspice before they could (``make
untrimmed``, review/results/untrimmed, extracted core, cells of commit
27b8830). At the crossings of supply, temperature and passive corner the
best code lies within 2.0% of the target with codes 1 to 12; at
ss_1p08V_m20C_bcs the 100 kHz range's search found no operating point at
code 8 and gives no figure (``make crossings``, review/results/crossings,
schematic core). Every MOS-C pair shares the tuning levels, so the
ideal Q and centre gain do not depend on the code. The peak gain still
rises from about 30 to 33 over the codes on the 25 kHz range and from
about 31 to 41 on the 100 kHz range at typical, where the OTRAs' excess
phase raises Q more at the higher codes' f0.

The DC servo holds the preamplifier's output within 1.2 mV of ``vcm`` at tt
and ss and within 8.7 mV at ff for a source DC from -20 to +20 mV (``make
offset``, review/results/offset, schematic core, not rerun since the
tuning changes). Section 7 gives Q and the centre gain over that DC range.

6. Detection
============

The channel model (model/gatwake_model.py) takes f0, Q and gain from block
simulations at each corner, the trip, release and droop from the detector
block, and the noise density from .noise, and runs the channel in time with
seeded noise. Its f0 agrees with the transistor chain within 3% (rows
model_f0_25k and model_f0_100k). The trip referred to the source is given
below, half the trip plus one cycle of droop over the centre gain at the
best code (``make sweeps``, review/results/model, block runs of commit
d7e55c6, extracted core). The trips are those of the detector alone, biased
at 1 uA; at ss the bias block gives less current and the 100 kHz trip is
higher.

.. list-table::
   :header-rows: 1
   :widths: 12 18 12 12 14 14

   * - Range
     - Corner
     - Gain
     - Trip (mVpp)
     - At the source (mV)
     - Noise (uV rms)
   * - 25 kHz
     - tt
     - 32.6
     - 82.7
     - 1.32
     - 131
   * - 25 kHz
     - ss
     - 35.5
     - 71.8
     - 1.04
     - 103
   * - 25 kHz
     - ff
     - 32.4
     - 93.1
     - 1.51
     - 158
   * - 100 kHz
     - tt
     - 34.5
     - 87.3
     - 1.28
     - 229
   * - 100 kHz
     - ss
     - 39.2
     - 76.8
     - 0.99
     - 179
   * - 100 kHz
     - ff
     - 34.1
     - 98.2
     - 1.46
     - 273

The threshold at ff lies above the 1.4 mV of the plan's threshold window,
because the trip is a supply ratio and the centre gain is below the
planned 39. A 2 mV tone still wakes at every corner. The probability of a
wake within 40 cycles against the tone's amplitude, with the noise of the
corner, is plotted below at the corners of the lowest and highest
threshold (2000 trials a point). At 2 mV it is 1.000 at both; the 50%
points lie near 1.0 to 1.1 mV at ss and 1.45 to 1.6 mV at ff.

.. image:: model_wake_probability.png
   :width: 90%

No false wake occurred in 0.27 hours of enabled time with noise alone at
the lowest threshold, which bounds the rate below 11 an hour. The
analytic estimate from the noise and the trip is far below one an hour on
the 25 kHz range and about 7 an hour at ss and 19 an hour at ff on the
100 kHz range, where the trip stands only 5.3 to 5.6 sigma above the
noise. The figure shows the rate against a scaled noise.

.. image:: model_false_wake.png
   :width: 90%

A tone at three times f0 is rejected by its amplitude: the bandpass brings
10 mV at 3 f0 down to about 0.45 mV at f0, and in the model no
interferer up to 100 mV at 3 f0 wakes either range. Wakes come only from
tones inside the period window, about 0.83 to 1.3 f0, as the figure shows.

.. image:: model_rejection.png
   :width: 90%

7. Behaviour beyond the specification
=====================================

The cases below were run on transistors beyond the specification's rows.

.. list-table::
   :header-rows: 1
   :widths: 35 45 20

   * - Case
     - Result
     - Run
   * - Supply ramp of 0.2, 1 and 5 ms with ``en`` tied to it and a 2 mV
       tone throughout, ss
     - wake within 25 cycles of the ramp's end; on the 5 ms ramp the
       100 kHz range wakes before the ramp ends. The detector is acquired again
       whenever ``det`` stays high past the window.
     - ramp_wake, review/results/ramp_wake
   * - Source DC stepping 65 mV at or before ``arm``, ss
     - wake 23 to 28 cycles from enable. A fall of the source's DC by
       65 mV after ``arm`` fails to wake the channel.
     - ramp_wake
   * - Source DC from -20 to +20 mV, 100 kHz range
     - for -20 and +20 mV, centre gain 0.89 and 1.13 times its value at
       ``vcm`` and Q -10 and +14% at ss; gain 0.96 and 1.04 times at tt and
       1.06 and 0.95 times at ff
     - trim_100k with ``--at vin_offset``, extracted core, runs of commit
       3cbe7bc
   * - Tone of 100 mV at f0, ``en`` cycled, silence for 100 cycles
     - wakes, clears with ``en``, wakes again; no wake in silence (before
       the DC servo)
     - behaviour, review/results
   * - Source of 5 to 50 kOhm, tone 1.5 to 100 mV, 0.9 to 1.1 f0, 10 mV at
       3 f0 beside the tone, 20 mV burst before ``arm``
     - every completed run with at least 2 mV within 3% of f0 woke
       (before the DC servo; not rerun since)
     - robustness, review/results/robustness
   * - A tone of the 25 kHz range on the 100 kHz range
     - never wakes; ``det`` stays high past the window each period, so the
       sequencer re-arms the detector once a period
     - logic_bench

Whole-channel transients can still stop in ngspice when Newton diverges on
one step and every shorter retry starts from the diverged solution. The
benches cap the step at 0.1 us, which has let every CI run complete, but a
stimulus that the benches do not use can still stop a run.

8. Layout of the core
=====================

The Tow-Thomas core is drawn from the kit's PCells by layout/gw_core.py.
Each MOS-C pair is interdigitated with dummies. G2 and G4, which set f0,
are built from unit devices in series chains, each in a row of its own
whose chains put their two sides in ABBA order, and G1 and G3, which set
gain and Q, share a common-centroid group. The 26 unit capacitors of both
integrators form one common-centroid array with a ring of dummies, and the
OTRAs' input devices, sinks and mirrors are matched pairs. The figure shows
the drawn core (``make layout``).

.. image:: gw_core_layout.png
   :width: 90%

The core passes the kit's DRC with no error and matches its schematic in
LVS, and every row of section 4 that runs on transistors simulates the core
from its extraction (capacitance only). The other blocks are schematics
with estimated wire loads.
