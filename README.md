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
| gw_tune | cells/gw_tune.spice | rppd string with 16 taps and tap switch, `vb` from a MOS-C replica, `vcg` |
| gw_otra | cells/gw_otra.spice | common-gate MDCC input with common-mode loop, gain stage, follower |
| gw_mosc | cells/gw_mosc.spice | matched MOS-C pairs and their series chains (from cells/gw_mosc.py) |
| gw_amp | cells/gw_amp.spice | OTRA preamplifier, gain G1/G2 = 2 |
| gw_core | cells/gw_core.spice | two-OTRA Tow-Thomas bandpass, cap_cmim bank for the 4:1 range |
| gw_detect | cells/gw_detect.spice | valley holder, matched follower, comparator with hysteresis |
| gw_pwr | cells/gw_pwr.spice | header for `vdd_dig`, rail detector for `rst_n`, isolation gates |
| gw_seq | rtl/gw_seq.sv | settle, period count and wake |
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

RESULTS

## 3. Use

Two commands cover normal use. The first runs the whole channel at typical
with a 2 mV tone at 25 kHz and prints the wake latency. The second is the
test that CI runs: it checks that the generated decks are current, builds the
sequencer library, runs the unit tests and the whole sign-off, and prints each
bench's wall time and the open items.

```
make typical
make test
```

`make review` runs the review cases outside CI and writes their printouts to
review/results/.

## 4. Tools

The project needs these tools on the machine.

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a run that ends in SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and d_cosim | every simulation |
| Verilator | the co-simulated sequencer (`ngspice vlnggen`) |
| Python 3 | generators of the decks and the MOS-C chains, tools and tests |
| IHP SG13G2 kit under `$PDK_ROOT` | models, standard cells |

Every figure not yet met and every part not built yet stands in
signoff/pending, which `make test` prints.
