Gain margin of the core OTRA loops
==================================

The rows gm_bp_25k, gm_lp_25k, gm_bp_100k and gm_lp_100k ask for 10 dB. The
loops bench reads 5.0, 4.6, 5.5 and 5.2 dB at tt_1p20V_27C on the schematic
(commit 9deaba7 with the gain margin added to loops), with crossover at 23
to 25 MHz and 77 to 85 degrees of phase margin. The preamplifier's loop has
32 dB.

1. Miller capacitor doubled
---------------------------

The core OTRAs' Cc was raised from 18.2 um to 25.7 um square (twice the
area). loops at tt_1p20V_27C then read 7.0, 6.2, 7.5 and 6.8 dB, so halving
the crossover frequency gained only about 2 dB, and the loop gain near
90 MHz comes from a path that Cc does not set. The change was not kept.

2. Series RC on each OTRA output
--------------------------------

A series RC from each OTRA output to vss (2.2 kOhm in rppd, two 1.5 pF units)
with the nulling resistor at 3.2 kOhm gave 14.2, 14.0, 14.5 and 14.3 dB at
tt_1p20V_27C and 12.4, 12.3, 13.4 and 13.2 dB at ff_1p32V_85C (loops,
schematic core), with 62 to 71 and 52 to 62 degrees of phase margin. The
change was kept (design note 32), and the rows are met.
