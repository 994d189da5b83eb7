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
devices, draws under 100 uW while enabled and under 200 nA in power-down.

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
       while ``en`` is high
   * - vin
     - in
     - envelope from the front end through up to 50 kOhm, DC at ``vcm``
       within 20 mV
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
the bias block raises ``ready``. The sequencer waits 40 more clocks and
asserts ``arm``. While ``arm`` is low the detector's held valley tracks the
bandpass output, and for about 50 us after ``arm`` rises it is acquired
quickly; it then holds the negative peak and droops up slowly.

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

.. include:: datasheet_characteristics.rst

5. Frequency response and trim
==============================

.. include:: datasheet_response.rst

6. Detection
============

.. include:: datasheet_detection.rst

7. Behaviour beyond the specification
=====================================

.. include:: datasheet_behaviour.rst

8. Layout of the core
=====================

The Tow-Thomas core is drawn from the kit's PCells by layout/gw_core.py.
Each MOS-C pair is interdigitated with dummies, and the pairs that set Q
and gain share common-centroid groups. The 26 unit capacitors of both
integrators form one common-centroid array with a ring of dummies, and the
OTRAs' input devices, sinks and mirrors are matched pairs. The figure shows
the drawn core (``make layout``).

.. image:: gw_core_layout.png
   :width: 90%

The core passes the kit's DRC with no error and matches its schematic in
LVS, and every row of section 4 that runs on transistors simulates the core
from its extraction (capacitance only). The other blocks are schematics
with estimated wire loads.
