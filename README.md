# gatwake

gatwake is the wake-up tone channel of a sensor-node power-management chip on
IHP SG13G2 (sg13_lv MOS, 1.08 to 1.32 V, -20 to 85 C). The node's RF front end
delivers an on-off keyed envelope that carries the node's tone. The channel
amplifies it, selects the tone with a MOS-C Tow-Thomas bandpass built from
operational transresistance amplifiers (OTRAs), compares its peak-to-peak swing
with a threshold, and raises `wake` once sixteen tone periods in a row fall in
the period window of the selected range (25 kHz or 100 kHz). Every analog block
is a transistor-level SPICE netlist on the kit, and the sequencer is
synthesisable SystemVerilog, co-simulated in ngspice through d_cosim and
Verilator.

## 1. Block diagram

The figure shows the signal path and the control of the channel.

```
 en --> gw_pwr --vdd_dig, rst_n--> gw_seq (SystemVerilog) <-- clk 1 MHz
          ^  |                       |  ^   ^
          |  +--pwr, arm, wake <-----+  |   |
          |                      ready  |   | det
          v                             |   |
        gw_bias --ibias, vcm--> gw_tune --va, vb, vcg--+
                                  ^ code[3:0]          |
 vin --50k--> gw_amp (OTRA, x2) --> gw_core (Tow-Thomas, x25) --bp--> gw_detect
                                       ^ range                          |
                                                                det ----+
```

| Block | File | Function |
|---|---|---|
| gw_bias | cells/gw_bias.spice | beta-multiplier bias (rppd), start-up, `vcm` = 0.30 V, ready flag |
| gw_tune | cells/gw_tune.spice | rppd string with 16 taps and tap switch, string current from a conductance servo on a replica MOS-C pair, `vb`, `vcg` |
| gw_otra | cells/gw_otra.spice | common-gate MDCC input with common-mode loop, gain stage, follower |
| gw_mosc | cells/gw_mosc.spice | matched MOS-C pairs and their series chains (from cells/gw_mosc.py) |
| gw_amp | cells/gw_amp.spice | OTRA preamplifier, gain G1/G2 = 2 |
| gw_servo | cells/gw_servo.spice | DC servo of the preamplifier output, fast while `arm` is low (inside gw_amp) |
| gw_core | cells/gw_core.spice | two-OTRA Tow-Thomas bandpass, cap_cmim bank for the 4:1 range |
| gw_detect | cells/gw_detect.spice | valley holder, matched follower, comparator with hysteresis |
| gw_pwr | cells/gw_pwr.spice | header for `vdd_dig`, rail detector for `rst_n`, isolation gates |
| gw_seq | rtl/gw_seq.sv | settle, period count, re-acquisition and wake |
| model | model/gatwake_model.py | channel model, its block runs (model/blocks.py) and bench (model/model_bench.py) |
| gatwake | cells/gatwake.spice | top netlist, blocks only |

The pins of the IP are listed in the table below.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal (1.08 to 1.32 V) |
| en | in | channel enable; low is power-down |
| clk | in | 1 MHz clock to the sequencer; may stop while `en` is low |
| range | in | 0 selects the 25 kHz range, 1 the 100 kHz range |
| code[3:0] | in | f0 trim, code 8 untrimmed |
| vin | in | envelope from the front end, up to 50 kOhm, DC at `vcm` |
| vcm | out | signal ground, 0.30 V |
| wake | out | high once the tone is detected, until `en` falls |

## 2. Results

The table below is spec/table.md of `signoff run signoff/gatwake.toml`, run
by .ci/run on a clean clone of commit 2d1b572 with an empty HOME. gw_core is
drawn, and every transistor row runs on its extracted netlist (capacitance
only) with the other blocks as schematics; the loops bench opens each
OTRA's loop inside that netlist, so the core's loop rows are those of the
extracted core. signoff labels the rows "on the schematic" because not
every block is drawn. The model rows compare the channel model with the
transistor chain, and the logic rows come from Icarus and the stock flow.
The drawn core alone (`signoff run signoff/gw_core.toml`) passed DRC and
LVS in that run, and each configuration caught both of its planted faults.
Both runs ended SIGNOFF PASS, and every whole-channel transient completed.
The run took 152.4 core-minutes, over the budget of 100, and 22.1 minutes
on 8 cores, and its longest run took 515 s (reject_25k at ss). The
clean-clone run of commit 57c4124, which adds only a default-zero source
DC to six benches, gave the same table (SIGNOFF PASS) in 142.0
core-minutes and 21.0 minutes, longest run 510 s (reject_25k at ss); the
cost is an open item (ci_cost). The clean-clone run of commit 04c6736,
whose layout ends each top-plate track 0.11 um further past its last
TopVia1, again ended SIGNOFF PASS for both configurations, with no
transient stopped, every figure of the table within 0.02% of the value
shown, and both planted faults of each configuration caught; it took 205.0
core-minutes and 29.9 minutes on 8 cores, longest run 676 s (reject_25k at
ss). The items still open, which no row of the specification holds, are
in signoff/pending. The channel's datasheet, under doc/, gives each figure
at every corner with the run that made it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0, 25 kHz range, best of 16 codes | at least 23750, at most 26250 | 24479 | Hz | ss_1p08V_m20C | 24479 | 25000 | met on the schematic |
| f0, 100 kHz range, best of 16 codes | at least 95000, at most 105000 | 1.0163e+05 | Hz | ff_1p32V_85C | 99881 | 1.0163e+05 | met on the schematic |
| Q, 25 kHz range | at least 6, at most 12 | 6.7491 |  | ff_1p32V_85C | 6.7491 | 7.1247 | met on the schematic |
| Q, 100 kHz range | at least 6, at most 12 | 8.1107 |  | ff_1p32V_85C | 8.1107 | 9.2655 | met on the schematic |
| Q with mismatch, 25 kHz range | at least 6, at most 12 | 6.3347 |  | tt_1p20V_27C sample 7 | 6.3347 | 7.0711 | met on the schematic |
| Q with mismatch, 100 kHz range | at least 6, at most 12 | 6.8447 |  | tt_1p20V_27C sample 4 | 6.8447 | 9.5917 | met on the schematic |
| Q, 25 kHz range, stretch window | at least 9, at most 11 | 6.7491 |  | ff_1p32V_85C | 6.7491 | 7.1247 | missed on the schematic (stretch) |
| Q, 100 kHz range, stretch window | at least 9, at most 11 | 8.1107 |  | ff_1p32V_85C | 8.1107 | 9.2655 | missed on the schematic (stretch) |
| wake latency, 2 mV at 25 kHz | at most 40 | 18.062 | cycles | ff_1p32V_85C | 18.038 | 18.062 | met on the schematic |
| wake latency, 2 mV at 100 kHz | at most 40 | 27.95 | cycles | ss_1p08V_m20C | 24.95 | 27.95 | met on the schematic |
| whole channel wakes at typical | at most 40 | 18.038 | cycles | tt_1p20V_27C | 18.038 | 18.038 | met on the schematic |
| wake latency with mismatch, untrimmed, 25 kHz | at most 40 | 18.137 | cycles | tt_1p20V_27C sample 4 | 17.988 | 18.137 | met on the schematic |
| wake latency with mismatch, untrimmed, 100 kHz | at most 40 | 26.15 | cycles | tt_1p20V_27C sample 4 | 22.95 | 26.15 | met on the schematic |
| wake latency, 1 mV at 25 kHz | at most 40 | 45 | cycles | tt_1p20V_27C tone_mv=1 | 18.088 | 45 | missed on the schematic (stretch) |
| wake latency, 1 mV at 100 kHz | at most 40 | 45 | cycles | tt_1p20V_27C tone_mv=1 | 45 | 45 | missed on the schematic (stretch) |
| wakes from 10 mV at 75 kHz, 25 kHz range | at most 0 | 0 |  | tt_1p20V_27C | 0 | 0 | met on the schematic |
| wakes from 10 mV at 300 kHz, 100 kHz range | at most 0 | 0 |  | tt_1p20V_27C | 0 | 0 | met on the schematic |
| wakes at three times f0 with mismatch, untrimmed, 25 kHz | at most 0 | 0 |  | tt_1p20V_27C sample 1 | 0 | 0 | met on the schematic |
| wakes at three times f0 with mismatch, untrimmed, 100 kHz | at most 0 | 0 |  | tt_1p20V_27C sample 1 | 0 | 0 | met on the schematic |
| bias current within 1% of final after enable | at most 30 | 4.3776 | us | ss_1p08V_m20C | 3.0994 | 4.3776 | met on the schematic |
| tuning gate voltage within 1% of final after enable | at most 30 | 23.521 | us | ss_1p08V_m20C | 14.911 | 23.521 | met on the schematic |
| bias current after a slow supply ramp over its forced-start value | at least 0.99, at most 1.01 | 1.0004 |  | tt_1p20V_27C temp=-20 | 1 | 1.0004 | met on the schematic |
| active supply power | at most 130 | 96.324 | uW | tt_1p20V_27C | 96.324 | 96.324 | met on the schematic |
| power-down supply current at 85 C, clock stopped | at most 500 | 161.7 | nA | ff_1p32V_85C temp=85 | 14.492 | 161.7 | met on the schematic |
| phase margin, preamplifier loop | at least 45 | 85.001 | deg | ff_1p32V_85C | 85.001 | 85.867 | met on the schematic |
| phase margin, bandpass OTRA, 25 kHz range | at least 45 | 60.187 | deg | ff_1p32V_85C | 60.187 | 88.204 | met on the schematic |
| phase margin, lowpass OTRA, 25 kHz range | at least 45 | 57.782 | deg | ff_1p32V_85C | 57.782 | 82.2 | met on the schematic |
| phase margin, bandpass OTRA, 100 kHz range | at least 45 | 77.351 | deg | ff_1p32V_85C | 77.351 | 111.09 | met on the schematic |
| phase margin, lowpass OTRA, 100 kHz range | at least 45 | 73.877 | deg | ff_1p32V_85C | 73.877 | 97.844 | met on the schematic |
| model f0 against the transistors, 25 kHz range | at most 3 | 0.369 | % | ff_1p32V_85C | 0.024 | 0.369 | met on the schematic |
| model f0 against the transistors, 100 kHz range | at most 3 | 0.579 | % | ff_1p32V_85C | 0.03 | 0.579 | met on the schematic |
| input-referred noise in the 25 kHz passband, from .noise | no limit | 141.38 | uV | tt_1p20V_27C | 112.87 | 165.3 | measured on the schematic (stretch) |
| input-referred noise in the 100 kHz passband, from .noise | no limit | 247.9 | uV | tt_1p20V_27C | 194.48 | 280.96 | measured on the schematic (stretch) |
| self-checking sequencer bench, failed checks | at most 0 | 0 |  | tt_1p20V_27C | 0 | 0 | met |
| sequencer outputs unknown after reset (Icarus) | at most 0 | 0 |  | tt_1p20V_27C | 0 | 0 | met |
| routing violations after the stock flow | at most 0 | 0 |  | tt_1p20V_27C | 0 | 0 | met |
| worst setup slack, slow and fast, 5% derate | at least 0 | 798.87 | ns | tt_1p20V_27C | 798.87 | 798.87 | met |
| worst hold slack, slow and fast, 5% derate | at least 0 | 0.1 | ns | tt_1p20V_27C | 0.1 | 0.1 | met |
| gain margin, preamplifier loop | at least 10 | 36.895 | dB | ff_1p32V_85C | 36.895 | 41.731 | met on the schematic |
| gain margin, bandpass OTRA, 25 kHz range | at least 10 | 14.94 | dB | ff_1p32V_85C | 14.94 | 20.763 | met on the schematic |
| gain margin, lowpass OTRA, 25 kHz range | at least 10 | 14.354 | dB | ff_1p32V_85C | 14.354 | 21.095 | met on the schematic |
| gain margin, bandpass OTRA, 100 kHz range | at least 10 | 17.39 | dB | ff_1p32V_85C | 17.39 | 22.009 | met on the schematic |
| gain margin, lowpass OTRA, 100 kHz range | at least 10 | 16.392 | dB | ff_1p32V_85C | 16.392 | 22.499 | met on the schematic |
| best-code f0, 25 kHz range, ss at 1.08 V and 85 C | at least 23750, at most 26250 | 24418 | Hz | ss_1p08V_m20C temp=85 | 24418 | 24418 | met on the schematic |
| best-code f0, 100 kHz range, ss at 1.08 V and 85 C | at least 95000, at most 105000 | 1.0003e+05 | Hz | ss_1p08V_m20C temp=85 | 1.0003e+05 | 1.0003e+05 | met on the schematic |
| Q, 100 kHz range, ss, source DC 20 mV below vcm | at least 6, at most 12 | 8.3326 |  | ss_1p08V_m20C vin_offset=-0.02 | 8.3326 | 8.3326 | met on the schematic |
| gain at 25 kHz over the peak gain, code 8, with mismatch | at least 0.7 | 0.86796 |  | tt_1p20V_27C sample 4 | 0.86796 | 0.99945 | met on the schematic |
| gain at 100 kHz over the peak gain, code 8, with mismatch | at least 0.7 | 0.82595 |  | tt_1p20V_27C sample 14 | 0.82595 | 0.9988 | met on the schematic |

## 3. Use

Two commands cover normal use. The first runs the whole channel at typical
with a 2 mV tone at 25 kHz and prints the wake latency. The second is the
test that CI runs: it checks that the generated MOS-C chains are current,
builds the sequencer library, the synthesised sequencer's netlist and the
core's layout, runs the unit tests and the layout rule counts, signs off the
drawn core with its two planted faults and then the whole channel, and prints
each bench's wall time, the total core-minutes and the open items.

```
make typical
make test
```

Longer records run outside CI and write their printouts under
review/results/: `make review` (the review cases), `make crossings` (each
block's shortest bench at the crossings of supply, temperature and the
resistor and capacitor corners) and `make robustness` (whole-channel wake
under fourteen stimuli beyond the benches' own). `make operating-point`
solves the channel's rest from node sets at the rails and from power-up, and
`make lowpass-peak` prints the rest levels and the lowpass peak on twelve
mismatch samples at ss and ff. `make offset` runs the trim search of both
ranges with the source's DC from 20 mV below to 20 mV above `vcm` and with
`amp` forced either way at three corners, and on thirty mismatch samples of
another seed than CI's at 10 mV either side. It also prints the loop gain
of the preamplifier's DC servo at codes 0, 8 and 15 with `arm` high and low. `JOBS=N` caps the cores of each record.
These review runs use the schematic core. `make layout` draws the core
into build/gds/ and its picture into doc/, and `make rules` prints the
layout's latch-up and wide-metal spacing counts. `make logic-bench` runs
the sequencer's self-checking testbench in Icarus and prints its failed
checks, and `make logic-reset` prints the outputs left unknown after reset.

`make sweeps` runs the model, detect_block and noise benches at tt, ss and
ff and then sweeps the channel model's time-domain channel: the wake
probability against the tone's amplitude at the highest and lowest threshold,
the false-wake rate with noise alone, and the smallest interferer that wakes
the channel against its frequency. Each sweep also has its own target
(`sweep-wake`, `sweep-false-wake`, `sweep-reject`), and each writes a printout
under review/results/model/ and a picture under doc/. The whole set takes
about 15 minutes. These figures are the model's, not a transistor-level
simulation's.

`make untrimmed` screens the gain at the target frequency at code 8 over
CI's twenty mismatch samples and thirty of another draw (seed 7), and runs
the untrimmed wake of every sample of both draws on both ranges, on the
extracted core at typical (review/untrimmed.toml), with the printouts under
review/results/untrimmed/.

`make second-draw` runs every row with mismatch on a second draw, thirty
samples of seed 7, with the source's DC 10 mV below and 10 mV above `vcm`:
the trim searches of both ranges, the untrimmed screen, and the untrimmed
wake and rejection of both ranges, on the extracted core at typical
(signoff/gatwake.toml), with the printouts under
review/results/second_draw/. It took about 12 core-hours, 93 minutes on
8 cores.

`make response-plots` runs the whole chain's AC response at every code on
the extracted core at tt, ss and ff (review/response.toml) and draws the
datasheet's response and f0-against-code pictures, with f0 at every code
under review/results/response/.

`make seq-netlist` synthesises the sequencer with Yosys to the kit's
standard cells and writes build/seq/gw_seq.spice, which the power-down bench
puts on `vdd_dig` in place of the co-simulated model. `make flow` takes the
sequencer through the stock OpenROAD flow in build/flow/ and prints its
routing violations and its worst setup and hold slack over the slow and fast
Liberty corners, as the sign-off's bench `flow` does.

The views that exist are the schematics of every block, the drawn and
extracted gw_core, the RTL of the sequencer, its netlist from synthesis and
its layout from the stock flow. No other block is drawn.

## 4. Testbenches

The decks under benches/ and review/ are plain ngspice decks written by hand.
The loops bench (benches/loops.py) is a command bench instead: it opens each
OTRA's output inside the netlist that signoff hands it, so the core loops run
on the drawn core's extraction, and measures each loop by double injection.
Each holds its own parameters, stimulus and measures, and takes the parts
that several decks share from benches/include/ through `.include` lines.
Include paths are given from the project root, where signoff runs every deck.
The include files are listed in the table below.

| File | Contents | Needs from the deck |
|---|---|---|
| code.sp | range and trim code pins, each through 1 kOhm | `code`, `rng` |
| pins.sp | supply, `pwr` and `arm` held high, and code.sp | `code`, `rng` |
| chip_pins.sp | supply, `en` rising at `ten`, and code.sp | `code`, `rng`, `ten` |
| front_end.sp | `vcm` buffer to `fe` and the 50 kOhm source resistance from `src` | `vtone` from `src` to `fe` |
| chain.sp | bias, tuning, preamplifier, core and detector for AC runs | pins.sp or its equal |
| blocks.sp | the blocks wired as in the top netlist, the core's bias sensed by `vsense` | sequencer.sp |
| sequencer.sp | co-simulated sequencer, 1 MHz clock, bridges and kit buffers | the library from `make cosim` |
| chip.sp | top netlist instance and sequencer.sp | chip_pins.sp or its equal |
| pwr_hold.sp | `pwr` held high for the code search, released by `search_on` = 0 | chip.sp |
| search.sp | `.control` script of the trim code search | vector `target_hz`, variable `bandpass` |

search.sp is a `.control` block of its own, so a deck closes its `.control`
block before the `.include` line and opens another after it. ngspice runs
the blocks in the order of the deck. Vectors that must outlive an analysis,
`target_hz` among them, must be made before the deck's first analysis, so
that they sit in the constant plot.

## 5. Tools

The project needs these tools on the machine.

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a run that ends in SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and d_cosim | every simulation |
| Verilator | the co-simulated sequencer (`ngspice vlnggen`) |
| Yosys with read_slang | synthesis of the sequencer |
| OpenROAD-flow-scripts under `$FLOW_HOME` | the sequencer's place and route on ihp-sg13g2 |
| Icarus Verilog | the sequencer's testbench and reset test |
| Python 3 with the klayout module and NumPy | generator of the MOS-C chains, the layout script, the model, tools and tests; matplotlib as well for `make sweeps` and `make response-plots` |
| KLayout, Magic and Netgen | DRC, extraction and LVS of the drawn core, run by signoff |
| IHP SG13G2 kit under `$PDK_ROOT` | models, standard cells, PCells and rule decks |

Every figure not yet met and every part not built yet stands in
signoff/pending, which `make test` prints.
