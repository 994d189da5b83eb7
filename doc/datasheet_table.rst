.. Written by tools/datasheet_table.py from the sign-off run of commit 2d1b572; do not edit.

.. list-table::
   :header-rows: 1
   :widths: 30 12 7 10 10 10 16

   * - Row
     - Limit
     - Unit
     - tt
     - ss
     - ff
     - From
   * - f0, 25 kHz range, best of 16 codes
     - 23750 to 26250
     - Hz
     - 2.5e+04
     - 2.448e+04
     - 2.493e+04
     - transistors, extracted core
   * - f0, 100 kHz range, best of 16 codes
     - 95000 to 105000
     - Hz
     - 9.988e+04
     - 1.005e+05
     - 1.016e+05
     - transistors, extracted core
   * - Q, 25 kHz range
     - 6 to 12
     - 
     - 6.846
     - 7.125
     - 6.749
     - transistors, extracted core
   * - Q, 100 kHz range
     - 6 to 12
     - 
     - 8.158
     - 9.266
     - 8.111
     - transistors, extracted core
   * - Q with mismatch, 25 kHz range
     - 6 to 12
     - 
     - 6.335 to 7.071
     - not run
     - not run
     - transistors, extracted core
   * - Q with mismatch, 100 kHz range
     - 6 to 12
     - 
     - 6.845 to 9.592
     - not run
     - not run
     - transistors, extracted core
   * - Q, 25 kHz range, stretch window (stretch)
     - 9 to 11
     - 
     - 6.846
     - 7.125
     - 6.749
     - transistors, extracted core
   * - Q, 100 kHz range, stretch window (stretch)
     - 9 to 11
     - 
     - 8.158
     - 9.266
     - 8.111
     - transistors, extracted core
   * - wake latency, 2 mV at 25 kHz
     - at most 40
     - cycles
     - 18.04
     - 18.04
     - 18.06
     - transistors, extracted core
   * - wake latency, 2 mV at 100 kHz
     - at most 40
     - cycles
     - 25.05
     - 27.95
     - 24.95
     - transistors, extracted core
   * - whole channel wakes at typical
     - at most 40
     - cycles
     - 18.04
     - not run
     - not run
     - transistors, extracted core
   * - wake latency with mismatch, untrimmed, 25 kHz
     - at most 40
     - cycles
     - 17.99 to 18.14
     - not run
     - not run
     - transistors, extracted core
   * - wake latency with mismatch, untrimmed, 100 kHz
     - at most 40
     - cycles
     - 22.95 to 26.15
     - not run
     - not run
     - transistors, extracted core
   * - wake latency, 1 mV at 25 kHz (stretch)
     - at most 40
     - cycles
     - 45
     - 18.09
     - 45
     - transistors, extracted core
   * - wake latency, 1 mV at 100 kHz (stretch)
     - at most 40
     - cycles
     - 45
     - 45
     - 45
     - transistors, extracted core
   * - wakes from 10 mV at 75 kHz, 25 kHz range
     - at most 0
     - 
     - 0
     - 0
     - 0
     - transistors, extracted core
   * - wakes from 10 mV at 300 kHz, 100 kHz range
     - at most 0
     - 
     - 0
     - 0
     - 0
     - transistors, extracted core
   * - wakes at three times f0 with mismatch, untrimmed, 25 kHz
     - at most 0
     - 
     - 0
     - not run
     - not run
     - transistors, extracted core
   * - wakes at three times f0 with mismatch, untrimmed, 100 kHz
     - at most 0
     - 
     - 0
     - not run
     - not run
     - transistors, extracted core
   * - bias current within 1% of final after enable
     - at most 30
     - us
     - 3.278
     - 4.378
     - 3.099
     - transistors, extracted core
   * - tuning gate voltage within 1% of final after enable
     - at most 30
     - us
     - 17.98
     - 23.52
     - 14.91
     - transistors, extracted core
   * - bias current after a slow supply ramp over its forced-start value
     - 0.99 to 1.01
     - 
     - 1
     - 1
     - 1
     - transistors, extracted core
   * - active supply power
     - at most 130
     - uW
     - 96.32
     - not run
     - not run
     - transistors, extracted core
   * - power-down supply current at 85 C, clock stopped
     - at most 500
     - nA
     - 44.18
     - 14.49
     - 161.7
     - transistors, extracted core
   * - phase margin, preamplifier loop
     - at least 45
     - deg
     - 85.87
     - 85.74
     - 85
     - transistors, extracted core
   * - phase margin, bandpass OTRA, 25 kHz range
     - at least 45
     - deg
     - 76.08
     - 88.2
     - 60.19
     - transistors, extracted core
   * - phase margin, lowpass OTRA, 25 kHz range
     - at least 45
     - deg
     - 70.72
     - 82.2
     - 57.78
     - transistors, extracted core
   * - phase margin, bandpass OTRA, 100 kHz range
     - at least 45
     - deg
     - 95.21
     - 111.1
     - 77.35
     - transistors, extracted core
   * - phase margin, lowpass OTRA, 100 kHz range
     - at least 45
     - deg
     - 87.16
     - 97.84
     - 73.88
     - transistors, extracted core
   * - model f0 against the transistors, 25 kHz range
     - at most 3
     - %
     - 0.15
     - 0.024
     - 0.369
     - model against chain
   * - model f0 against the transistors, 100 kHz range
     - at most 3
     - %
     - 0.03
     - 0.323
     - 0.579
     - model against chain
   * - input-referred noise in the 25 kHz passband, from .noise (stretch)
     - none
     - uV
     - 141.4
     - 112.9
     - 165.3
     - .noise estimate
   * - input-referred noise in the 100 kHz passband, from .noise (stretch)
     - none
     - uV
     - 247.9
     - 194.5
     - 281
     - .noise estimate
   * - self-checking sequencer bench, failed checks
     - at most 0
     - 
     - 0
     - not run
     - not run
     - RTL, Icarus
   * - sequencer outputs unknown after reset (Icarus)
     - at most 0
     - 
     - 0
     - not run
     - not run
     - RTL, Icarus
   * - routing violations after the stock flow
     - at most 0
     - 
     - 0
     - not run
     - not run
     - stock flow
   * - worst setup slack, slow and fast, 5% derate
     - at least 0
     - ns
     - 798.9
     - not run
     - not run
     - stock flow
   * - worst hold slack, slow and fast, 5% derate
     - at least 0
     - ns
     - 0.1
     - not run
     - not run
     - stock flow
   * - gain margin, preamplifier loop
     - at least 10
     - dB
     - 39.98
     - 41.73
     - 36.9
     - transistors, extracted core
   * - gain margin, bandpass OTRA, 25 kHz range
     - at least 10
     - dB
     - 18.09
     - 20.76
     - 14.94
     - transistors, extracted core
   * - gain margin, lowpass OTRA, 25 kHz range
     - at least 10
     - dB
     - 17.69
     - 21.09
     - 14.35
     - transistors, extracted core
   * - gain margin, bandpass OTRA, 100 kHz range
     - at least 10
     - dB
     - 19.53
     - 22.01
     - 17.39
     - transistors, extracted core
   * - gain margin, lowpass OTRA, 100 kHz range
     - at least 10
     - dB
     - 19.26
     - 22.5
     - 16.39
     - transistors, extracted core
   * - best-code f0, 25 kHz range, ss at 1.08 V and 85 C
     - 23750 to 26250
     - Hz
     - not run
     - 2.442e+04
     - not run
     - transistors, extracted core
   * - best-code f0, 100 kHz range, ss at 1.08 V and 85 C
     - 95000 to 105000
     - Hz
     - not run
     - 1e+05
     - not run
     - transistors, extracted core
   * - Q, 100 kHz range, ss, source DC 20 mV below vcm
     - 6 to 12
     - 
     - not run
     - 8.333
     - not run
     - transistors, extracted core
   * - gain at 25 kHz over the peak gain, code 8, with mismatch
     - at least 0.7
     - 
     - 0.868 to 0.9994
     - not run
     - not run
     - transistors, extracted core
   * - gain at 100 kHz over the peak gain, code 8, with mismatch
     - at least 0.7
     - 
     - 0.8259 to 0.9988
     - not run
     - not run
     - transistors, extracted core
