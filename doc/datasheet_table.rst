.. Written by tools/datasheet_table.py from the sign-off run of commit ae2ce27; do not edit.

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
     - 2.448e+04
     - 2.451e+04
     - 2.548e+04
     - transistors, extracted core
   * - f0, 100 kHz range, best of 16 codes
     - 95000 to 105000
     - Hz
     - 9.982e+04
     - 9.895e+04
     - 1.001e+05
     - transistors, extracted core
   * - Q, 25 kHz range
     - 6 to 12
     - 
     - 7.546
     - 7.86
     - 7.497
     - transistors, extracted core
   * - Q, 100 kHz range
     - 6 to 12
     - 
     - 8.958
     - 9.728
     - 8.727
     - transistors, extracted core
   * - Q with mismatch, 25 kHz range
     - 6 to 12
     - 
     - 7.124 to 7.834
     - not run
     - not run
     - transistors, extracted core
   * - Q with mismatch, 100 kHz range
     - 6 to 12
     - 
     - 8.107 to 9.748
     - not run
     - not run
     - transistors, extracted core
   * - Q, 25 kHz range, stretch window (stretch)
     - 9 to 11
     - 
     - 7.546
     - 7.86
     - 7.497
     - transistors, extracted core
   * - Q, 100 kHz range, stretch window (stretch)
     - 9 to 11
     - 
     - 8.958
     - 9.728
     - 8.727
     - transistors, extracted core
   * - wake latency, 2 mV at 25 kHz
     - at most 40
     - cycles
     - 18.09
     - 18.04
     - 18.01
     - transistors, extracted core
   * - wake latency, 2 mV at 100 kHz
     - at most 40
     - cycles
     - 26.05
     - 23.95
     - 22.95
     - transistors, extracted core
   * - whole channel wakes at typical
     - at most 40
     - cycles
     - 18.09
     - not run
     - not run
     - transistors, extracted core
   * - wake latency with mismatch, untrimmed, 25 kHz
     - at most 40
     - cycles
     - 17.94 to 18.09
     - not run
     - not run
     - transistors, extracted core
   * - wake latency with mismatch, untrimmed, 100 kHz
     - at most 40
     - cycles
     - 24.95 to 26.15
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
     - 4.374
     - 3.102
     - transistors, extracted core
   * - tuning gate voltage within 1% of final after enable
     - at most 30
     - us
     - 6.26
     - 6.875
     - 6.13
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
     - 96.43
     - not run
     - not run
     - transistors, extracted core
   * - power-down supply current at 85 C, clock stopped
     - at most 500
     - nA
     - 44.07
     - 14.14
     - 161.5
     - transistors, extracted core
   * - phase margin, preamplifier loop
     - at least 45
     - deg
     - 85.44
     - 85.04
     - 85.13
     - transistors, extracted core
   * - phase margin, bandpass OTRA, 25 kHz range
     - at least 45
     - deg
     - 61.62
     - 71.34
     - 51.39
     - transistors, extracted core
   * - phase margin, lowpass OTRA, 25 kHz range
     - at least 45
     - deg
     - 64.04
     - 72.57
     - 54.73
     - transistors, extracted core
   * - phase margin, bandpass OTRA, 100 kHz range
     - at least 45
     - deg
     - 70.47
     - 80.38
     - 60.29
     - transistors, extracted core
   * - phase margin, lowpass OTRA, 100 kHz range
     - at least 45
     - deg
     - 69.77
     - 78.2
     - 60.83
     - transistors, extracted core
   * - model f0 against the transistors, 25 kHz range
     - at most 3
     - %
     - 0.673
     - 0.67
     - 0.351
     - model against chain
   * - model f0 against the transistors, 100 kHz range
     - at most 3
     - %
     - 2.062
     - 2.888
     - 1.196
     - model against chain
   * - input-referred noise in the 25 kHz passband, from .noise (stretch)
     - none
     - uV
     - 131.3
     - 103.4
     - 158.1
     - .noise estimate
   * - input-referred noise in the 100 kHz passband, from .noise (stretch)
     - none
     - uV
     - 229
     - 178.9
     - 272.9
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
     - 36.96
     - 39.34
     - 34.29
     - transistors, extracted core
   * - gain margin, bandpass OTRA, 25 kHz range
     - at least 10
     - dB
     - 13.78
     - 15.74
     - 11.86
     - transistors, extracted core
   * - gain margin, lowpass OTRA, 25 kHz range
     - at least 10
     - dB
     - 13.84
     - 15.81
     - 12.48
     - transistors, extracted core
   * - gain margin, bandpass OTRA, 100 kHz range
     - at least 10
     - dB
     - 14.67
     - 15.94
     - 12.88
     - transistors, extracted core
   * - gain margin, lowpass OTRA, 100 kHz range
     - at least 10
     - dB
     - 14.64
     - 16.01
     - 12.8
     - transistors, extracted core
   * - best-code f0, 25 kHz range, ss at 1.08 V and 85 C
     - 23750 to 26250
     - Hz
     - not run
     - 2.539e+04
     - not run
     - transistors, extracted core
   * - best-code f0, 100 kHz range, ss at 1.08 V and 85 C
     - 95000 to 105000
     - Hz
     - not run
     - 1.003e+05
     - not run
     - transistors, extracted core
   * - Q, 100 kHz range, ss, source DC 20 mV below vcm
     - 6 to 12
     - 
     - not run
     - 9.123
     - not run
     - transistors, extracted core
