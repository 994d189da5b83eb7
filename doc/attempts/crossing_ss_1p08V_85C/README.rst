Trim range at ss, 1.08 V and 85 C
=================================

At the crossing of ss, 1.08 V and 85 C (wcs resistors and capacitors)
trim_25k of review/review.toml, run with ``--samples 0`` on the schematic at
commit 582b07d, finds f0 of 12.1 kHz at code 8 and 16.8 kHz at code 15,
and trim_100k 48.3 and 66.7 kHz. The operating point of gw_tune there has
the top tap of the string at 1.019 V, 61 mV below the supply, so the string
source is in triode and carries 0.70 uA instead of 1 uA, and ``vb`` sits at
0.910 V against 0.850 V at typical.

1. Replica device twice as wide
-------------------------------

The VT replica that sets ``vb`` was widened from 1 um to 2 um, which lowers
``vb`` and gives the string its headroom back. f0 at code 8 on the 25 kHz
range became 41.0 kHz at tt_1p20V_27C, 37.8 kHz at ss_1p08V_m20C,
42.2 kHz at ff_1p32V_85C and 19.2 kHz at ss_1p08V_85C. The whole
characteristic moved up by 1.6 times and the crossing stayed at 0.47 of
typical, as before (0.48).

2. Replica device four times as wide
------------------------------------

At 4 um f0 at code 8 was 64.7 kHz at tt_1p20V_27C and 27.6 kHz at
ss_1p08V_85C, again 0.43 of typical.

Analysis
--------

The string's headroom is not what halves f0 at this crossing. The MOS-C
pairs' conductance follows the carrier mobility and the gate overdrive of
the ``vb`` device, and the tuning only copies VT, so the loss of mobility
at 85 C on the ss corner, with the lower overdrive that 1.08 V leaves, is
not compensated. A string current derived from a replica MOS-C conductance
(a constant-G loop), instead of a copy of the bias current, would hold G
over temperature and is the fix to build. Both changes were reverted.

3. Constant-G string current
----------------------------

A servo now holds a replica MOS-C pair at the tap 8 voltage at the
conductance of an rppd reference, and the string current follows from it,
so f0 goes as 1/(R C) and the codes only have to cover the resistor and
capacitor corners (design note 38). trim_25k and trim_100k of
review/review.toml, run with ``--samples 0`` on the schematic with the cells
of commit 5f905df, give at ss, 1.08 V and 85 C the best codes 9 and 9, with
25.47 and 101.9 kHz, and f0 at code 8 of 24.30 and 97.3 kHz. At the other
three crossings and the three corners of the specification every best code
lies between 1 and 13 and within 2.2% of its target.
