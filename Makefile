# ------------------------------------------------------------------------------
# Makefile    builds, checks and runs the gatwake channel
# ------------------------------------------------------------------------------

COSIM_DIR   := build/cosim
RTL         := rtl/gw_seq.sv rtl/gw_seq_cosim.v
CONFIG      := signoff/gatwake.toml
CORE_CONFIG := signoff/gw_core.toml
REVIEW      := review/review.toml
TYPICAL     := tt_1p20V_27C
PYTHON      ?= python3

.PHONY: all cosim seq-netlist flow generated test typical signoff review crossings robustness operating-point lowpass-peak offset untrimmed second-draw clean

all: cosim

# ==============================================================================
# Sequencer library for d_cosim
# ==============================================================================
# vlnggen writes the library and its object folder into the working directory
# and names both after the last .v argument. ngspice exits 0 on failure, so the
# rule checks for the library itself.

cosim: $(COSIM_DIR)/gw_seq_cosim.so

$(COSIM_DIR)/gw_seq_cosim.so: $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen $(addprefix $(CURDIR)/,$(RTL))
	test -f $@

# ==============================================================================
# Synthesised sequencer
# ==============================================================================
# seq-netlist maps the RTL to the kit's cells with Yosys alone and writes the
# SPICE subcircuit that the power-down bench puts on vdd_dig. flow takes the
# RTL through the stock OpenROAD flow, as the bench flow of the sign-off does.

SEQ_NETLIST := build/seq/gw_seq.spice

seq-netlist: $(SEQ_NETLIST)

$(SEQ_NETLIST): rtl/gw_seq.sv tools/seq_netlist.py
	$(PYTHON) tools/seq_netlist.py build/seq

flow:
	$(PYTHON) flow/flow.py

# ==============================================================================
# Generated netlist
# ==============================================================================
# The committed MOS-C chains must equal what cells/gw_mosc.py writes.

generated:
	$(PYTHON) cells/gw_mosc.py
	git diff --exit-code -- cells/gw_mosc.spice

# ==============================================================================
# Sign-off
# ==============================================================================

signoff: cosim seq-netlist layout
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

test: generated cosim seq-netlist layout
	$(PYTHON) -m unittest discover -s tests -v
	$(PYTHON) tools/layout_rules.py build/gds/gw_core.gds
	@status=0; signoff run $(CORE_CONFIG) || status=$$?; \
	  signoff run $(CONFIG) || status=$$?; \
	  $(PYTHON) tools/bench_times.py build/signoff/gw_core/report.json \
	    build/signoff/gatwake/report.json || status=1; \
	  echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

typical: cosim layout
	signoff sim $(CONFIG) wake_25k --corner $(TYPICAL)

# ==============================================================================
# Sequencer testbenches (Icarus)
# ==============================================================================
# Each bench compiles the RTL again, so a patched copy is never judged by an
# older build. A bench whose figure line is missing fails, as does a failed
# compile or run.

LOGIC_DIR := build/logic

.PHONY: logic logic-bench logic-reset

# $(call logic_build,TESTBENCH)
define logic_build
	@mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -o $(LOGIC_DIR)/$(1).vvp tests/logic/$(1).sv rtl/gw_seq.sv
endef

# $(call logic_run,TESTBENCH,FIGURE)
define logic_run
	@mkdir -p $(LOGIC_DIR)
	@iverilog -g2012 -Wall -o $(LOGIC_DIR)/$(1).vvp tests/logic/$(1).sv rtl/gw_seq.sv
	@vvp -n $(LOGIC_DIR)/$(1).vvp > $(LOGIC_DIR)/$(1).log; status=$$?; \
	  cat $(LOGIC_DIR)/$(1).log; \
	  test $$status -eq 0 && grep -q '^$(2) = [0-9][0-9]*$$' $(LOGIC_DIR)/$(1).log
endef

logic:
	$(call logic_build,gw_seq_tb)
	$(call logic_build,gw_seq_reset_tb)

logic-bench:
	$(call logic_run,gw_seq_tb,failures)

logic-reset:
	$(call logic_run,gw_seq_reset_tb,unknown_outputs)

# ==============================================================================
# Layout rules of the drawn core
# ==============================================================================
# layout draws the core's GDS and its picture from the kit's PCells. rules
# prints the LU.b and wide-metal spacing counts of that GDS.

.PHONY: layout rules

layout:
	$(PYTHON) layout/gw_core.py

rules:
	$(PYTHON) tools/layout_rules.py build/gds/gw_core.gds

# ==============================================================================
# Review runs, outside CI
# ==============================================================================
# Each run's printout is kept under review/results/ with the command that made
# it, failures included.

# $(call records,FOLDER,BENCH:CORNER ...,EXTRA,SAMPLES,CONFIG,TAG) runs each
# bench at its corner and writes FOLDER/BENCH.CORNER[.TAG].txt, whose first
# line is the command. SAMPLES is the mismatch sample count, none when left
# out, and CONFIG the configuration, review/review.toml when left out. JOBS
# caps the cores of each run. signoff's summary line stops after a few dozen
# figures, so every figure that each run's log prints is appended below it.
define records
	mkdir -p $(1)
	@for run in $(2); do \
	  bench=$${run%%:*}; corner=$${run##*:}; \
	  out=$(1)/$$bench.$$corner$(if $(6),.$(6)).txt; \
	  command="signoff sim $(or $(5),$(REVIEW)) $$bench --corner $$corner --samples $(or $(4),0)$(if $(JOBS), -j $(JOBS))$(if $(3), $(3))"; \
	  echo "$$command" > $$out; \
	  $$command >> $$out 2>&1 || true; \
	  runs=$$(grep -o 'runs in [^ ]*' $$out | tail -n 1 | cut -d' ' -f3); \
	  for log in $$runs/$$bench/*/run.log; do \
	    test -f $$log || continue; \
	    echo "figures of $$(basename $$(dirname $$log))" >> $$out; \
	    grep -E '^[A-Za-z0-9_]+ = ' $$log >> $$out; \
	  done; \
	  echo "$$out"; \
	done
endef

REVIEW_RUNS := \
  common_mode:$(TYPICAL) \
  lowpass_rest:ss_1p08V_m20C \
  branch_current:ss_1p08V_m20C \
  branch_current:ff_1p32V_85C \
  detect_block:tt_1p20V_m20C \
  detect_block:$(TYPICAL) \
  detect_block:tt_1p20V_85C \
  detect_block:ss_1p08V_m20C \
  detect_block:ff_1p32V_85C \
  supply_ramp:$(TYPICAL) \
  supply_ramp:ss_1p08V_m20C \
  supply_ramp:ff_1p32V_85C \
  behaviour:$(TYPICAL)

review: cosim
	$(call records,review/results,$(REVIEW_RUNS))

# Each block's shortest bench at the crossings of supply, temperature and the
# resistor and capacitor corners that the specification's corners leave out.
CROSSINGS        := ss_1p08V_85C ff_1p08V_85C ss_1p08V_m20C_bcs ff_1p32V_85C_wcs
CROSSING_BENCHES := trim_25k trim_100k bias_block tune_block detect_block
CROSSING_RUNS    := $(foreach corner,$(CROSSINGS),$(addsuffix :$(corner),$(CROSSING_BENCHES)))

crossings: cosim
	$(call records,review/results/crossings,$(CROSSING_RUNS))

# Whole-channel wake for each stimulus case of the robustness decks, with the
# code that the search finds at each corner.
ROBUSTNESS_CORNERS := $(TYPICAL) ss_1p08V_m20C ff_1p32V_85C
ROBUSTNESS_RUNS    := $(foreach corner,$(ROBUSTNESS_CORNERS),robustness_25k:$(corner) robustness_100k:$(corner))
ROBUSTNESS_AT      := --at case=0,1,2,3,4,5,6,7,8,9,10,11,12,13

robustness: cosim
	$(call records,review/results/robustness,$(ROBUSTNESS_RUNS),$(ROBUSTNESS_AT))

# The channel's operating point from Newton, from node sets with the core
# outputs at each pair of rails, and from a power-up transient.
OPERATING_POINT_RUNS := operating_point:ss_1p08V_m20C operating_point:ff_1p32V_85C
OPERATING_POINT_AT   := --at start=0,1,2,3,4

operating-point:
	$(call records,review/results,$(OPERATING_POINT_RUNS),$(OPERATING_POINT_AT))

# Rest levels and the lowpass peak under a tone at f0, vin 10 mV either side
# of vcm, on twelve mismatch samples.
LOWPASS_PEAK_RUNS := lowpass_peak:ss_1p08V_m20C lowpass_peak:ff_1p32V_85C

lowpass-peak:
	$(call records,review/results,$(LOWPASS_PEAK_RUNS),,12)

# Trim search of both ranges with the source DC at -20 to +20 mV off vcm and
# with amp forced either way, and the servo's loop gain, at three corners;
# then thirty mismatch samples of another draw than CI's at the source DC of
# -10 and +10 mV.
OFFSET_CORNERS      := $(TYPICAL) ss_1p08V_m20C ff_1p32V_85C
OFFSET_RUNS         := $(foreach corner,$(OFFSET_CORNERS),offset:$(corner) servo_loop:$(corner))
OFFSET_SAMPLE_RUNS  := $(foreach corner,$(TYPICAL) ss_1p08V_m20C,offset_at_100k:$(corner) offset_at_25k:$(corner))
# the second draw: seed 7, the source's DC 10 mV either side of vcm
SEED7_DC_ENDS       := --seed 7 --at vin_offset=-0.01,0.01

offset:
	$(call records,review/results/offset,$(OFFSET_RUNS))
	$(call records,review/results/offset,$(OFFSET_SAMPLE_RUNS),$(SEED7_DC_ENDS),30)

# Code 8 over CI's twenty mismatch samples and thirty of another draw: the
# response at the target frequency, then the wake of every sample of both
# draws on both ranges, on the extracted core.
UNTRIMMED        := review/untrimmed.toml
UNTRIMMED_WAKES  := wake_25k_untrimmed:$(TYPICAL) wake_100k_untrimmed:$(TYPICAL)

untrimmed: cosim layout
	$(call records,review/results/untrimmed,untrimmed_screen:$(TYPICAL),,20,$(UNTRIMMED),ci_draw)
	$(call records,review/results/untrimmed,untrimmed_screen:$(TYPICAL),--seed 7,30,$(UNTRIMMED),seed7)
	$(call records,review/results/untrimmed,$(UNTRIMMED_WAKES),,20,$(UNTRIMMED),ci_draw)
	$(call records,review/results/untrimmed,$(UNTRIMMED_WAKES),--seed 7,30,$(UNTRIMMED),seed7)

# The rows with mismatch on a second draw (thirty samples of seed 7) at both
# ends of the source's DC range, 10 mV either side of vcm, at typical on the
# extracted core: Q of both ranges, the gain ratio at code 8, and the
# untrimmed wake and rejection.
SECOND_DRAW_RUNS  := $(foreach bench,trim_25k trim_100k untrimmed_screen \
                       wake_25k_untrimmed wake_100k_untrimmed \
                       reject_25k_untrimmed reject_100k_untrimmed,$(bench):$(TYPICAL))

second-draw: cosim layout
	$(call records,review/results/second_draw,$(SECOND_DRAW_RUNS),$(SEED7_DC_ENDS),30,$(CONFIG),seed7_dc10mV)

# Bandpass response and f0 over the codes at three corners, for the datasheet
.PHONY: response-plots

response-plots: cosim layout
	$(PYTHON) tools/response_plots.py

# ==============================================================================
# Channel model sweeps, outside CI
# ==============================================================================
# Every sweep first runs the model, detect_block and noise benches at tt, ss
# and ff into build/sweeps/, then writes its printout under
# review/results/model/ and its picture under doc/. sweeps runs the block
# benches once for all three.

.PHONY: sweeps sweep-wake sweep-false-wake sweep-reject

sweeps: layout
	$(PYTHON) model/sweeps.py all

sweep-wake: layout
	$(PYTHON) model/sweeps.py wake

sweep-false-wake: layout
	$(PYTHON) model/sweeps.py false-wake

sweep-reject: layout
	$(PYTHON) model/sweeps.py reject

clean:
	rm -rf build
