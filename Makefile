# ============================================================================
# Makefile  Builds, benches and sign-off of fesduplex-lane
# ============================================================================

PYTHON  ?= python3
CORNER  ?= tt
SIGNOFF ?= signoff
CONFIG   = signoff/lane.toml
export PYTHONDONTWRITEBYTECODE = 1

.PHONY: all deps lane model check test signoff pending build gmid channel plots \
        plot-channel plot-model plot-training plot-params \
        bench-tx bench-hybrid bench-amp bench-deser bench-clock bench-offset blocks clean \
        logic lint regs drift drift-lane

all: build

# ============================================================================
# Set-up
# ============================================================================

deps:
	PYTHON=$(PYTHON) tools/install.sh

# ============================================================================
# Generated sources
# ============================================================================
# Committed outputs are rebuilt here so that a change of generator shows up
# as a diff.

build: channel

channel:
	$(PYTHON) -m fesduplex.channel --out benches/models/channel.sp

gmid:
	$(PYTHON) tools/gmid.py --out gmid

# ============================================================================
# Datasheet plots
# ============================================================================
# The model plots and the training trace need PARAMS, the Parameters file
# (.npz) the model bench wrote. The bench trains at the phase where the
# smaller eye is worst and keeps it as phase_ui in its codes.json, so give
# that as PHASE_UI to train as the bench did.

PLOTS     = doc/plots
PLOT_RUN  = build/plots
PHASE_UI ?= 0.0

plots: plot-params plot-channel plot-model plot-training

plot-channel:
	$(PYTHON) tools/plot_channel.py --out $(PLOTS)/channel_loss.png

plot-params:
	@test -n "$(PARAMS)" || { echo "plots: PARAMS=<Parameters file (.npz) of the model bench> is needed for the model plots and the training trace" >&2; exit 2; }
	@test -f "$(PARAMS)" || { echo "plots: no Parameters file at $(PARAMS)" >&2; exit 2; }

plot-model: plot-params
	$(PYTHON) tools/plot_model.py $(PARAMS) --out $(PLOTS) --phase $(PHASE_UI)

plot-training: plot-params
	@mkdir -p $(PLOT_RUN)
	$(PYTHON) tb/train.py --params $(PARAMS) --phase-ui $(PHASE_UI) \
		--out $(PLOT_RUN)/codes.json --trace $(PLOT_RUN)/trace.json
	$(PYTHON) tools/plot_training.py $(PLOT_RUN)/trace.json --out $(PLOTS)/training_trace.png

# ============================================================================
# Lane and block benches
# ============================================================================

lane: deps build
	$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER)

model: deps build
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

bench-tx:
	$(SIGNOFF) sim $(STUDIES) tx_serialiser --corner $(CORNER)

bench-hybrid:
	$(SIGNOFF) sim $(STUDIES) hybrid --corner $(CORNER)

bench-amp:
	$(SIGNOFF) sim $(STUDIES) rx_amp_ac --corner $(CORNER)

bench-deser:
	$(SIGNOFF) sim $(STUDIES) rx_deser rx_deser_vos -j 1 --corner $(CORNER)

bench-clock:
	$(SIGNOFF) sim $(STUDIES) rx_clock --corner $(CORNER)

# The clock load is a deck, and the searches over seeds and codes stay in
# the Python bench.
bench-offset:
	$(SIGNOFF) sim $(STUDIES) slicer_offset --corner $(CORNER)
	$(PYTHON) benches/blocks/slicer_offset.py --corner $(CORNER)

blocks: bench-tx bench-hybrid bench-amp bench-deser bench-clock bench-offset

# ============================================================================
# Drift after training
# ============================================================================
# Codes trained at one corner are run at another and at the ends of the
# supply. The model bench runs at tt_lv and tt_hv here. The locked corners'
# Parameters and codes come from a sign-off run folder, DRIFT_RUN. A study
# corner already copied to build/drift is not run again.

STUDIES     = benches/studies/studies.toml
DRIFT_RUN  ?= build/signoff/lane/spec/model
DRIFT       = build/drift

define drift_case
	$(PYTHON) benches/studies/drift.py --params $(1)/params.npz --codes $(2)/codes.json \
		--own-codes $(1)/codes.json > $(DRIFT)/$(3).part
	mv $(DRIFT)/$(3).part $(DRIFT)/$(3).txt
endef

drift: deps build $(DRIFT)/tt_lv/params.npz $(DRIFT)/tt_hv/params.npz
	@for corner in tt ss_hot ss_cold; do \
	  for name in params.npz codes.json; do \
	    test -f $(DRIFT_RUN)/$$corner/$$name || { echo "drift: no $$name of $$corner in $(DRIFT_RUN)" >&2; exit 2; }; \
	  done; \
	done
	@mkdir -p $(DRIFT)
	$(call drift_case,$(DRIFT_RUN)/ss_hot,$(DRIFT_RUN)/ss_cold,ss_cold_codes_at_ss_hot)
	$(call drift_case,$(DRIFT_RUN)/ss_cold,$(DRIFT_RUN)/ss_hot,ss_hot_codes_at_ss_cold)
	$(call drift_case,$(DRIFT)/tt_lv,$(DRIFT_RUN)/tt,tt_codes_at_tt_lv)
	$(call drift_case,$(DRIFT)/tt_hv,$(DRIFT_RUN)/tt,tt_codes_at_tt_hv)
	@grep -H -E "^(drift_ps|margin_early_ps|margin_late_ps|stat_eye_mv|over_margin) " $(DRIFT)/*.txt

# The model bench misses the slicer_offset row away from tt, because the
# mismatch loop runs at tt only, so signoff sim exits 1 at the study corners.
# Its status is printed and the Parameters and codes are checked instead.
$(DRIFT)/%/params.npz:
	$(SIGNOFF) sim $(STUDIES) model --corner $* --out $(DRIFT)/sim-$*; \
	  echo "drift: signoff sim model at $* exited $$?" >&2
	@for name in params.npz codes.json command.log; do \
	  test -f $(DRIFT)/sim-$*/spec/model/$*/$$name || \
	    { echo "drift: the model bench at $* left no $$name in $(DRIFT)/sim-$*" >&2; exit 1; }; \
	done
	@mkdir -p $(@D)
	cp $(DRIFT)/sim-$*/spec/model/$*/params.npz $(DRIFT)/sim-$*/spec/model/$*/codes.json \
	  $(DRIFT)/sim-$*/spec/model/$*/command.log $(@D)/

# The transistor lane at DRIFT_CORNER with the codes of another corner
drift-lane: deps build
	@test -f "$(DRIFT_CODES)" || { echo "drift-lane: DRIFT_CODES=<codes JSON of the trained corner> is needed" >&2; exit 2; }
	@test -n "$(DRIFT_CORNER)" || { echo "drift-lane: DRIFT_CORNER=<corner to run at> is needed" >&2; exit 2; }
	$(SIGNOFF) sim $(STUDIES) lane --corner $(DRIFT_CORNER) -D lane_args="--codes $(abspath $(DRIFT_CODES))"

# ============================================================================
# Energy by block
# ============================================================================
# The duplex deck of the lane bench with a supply resistor on every block, at
# the codes and phase of a sign-off run's codes.json (CODES). One ngspice run
# after the start-state run. The table is written with its commit and corner.

ENERGY_DIR = build/energy
ENERGY_CSV = doc/results/energy_blocks.csv

.PHONY: energy-blocks

energy-blocks:
	@test -f "$(CODES)" || { echo "energy-blocks: CODES=<codes.json of a sign-off lane run> is needed" >&2; exit 2; }
	$(PYTHON) benches/studies/energy_blocks.py --codes $(abspath $(CODES)) --corner $(CORNER) \
		--folder $(ENERGY_DIR) --csv $(ENERGY_CSV)

# ============================================================================
# Timing mismatch
# ============================================================================
# Twenty fixed seeds at tt, two simulations at once, each seed in its own
# folder under build/mismatch_timing. MISMATCH_CELLS narrows the mismatch to
# some cells of the loops, to find which devices dominate.

MISMATCH_CELLS ?=

.PHONY: mismatch-timing

mismatch-timing:
	$(PYTHON) benches/blocks/timing_mismatch.py --workers 2 $(if $(MISMATCH_CELLS),--cells $(MISMATCH_CELLS))

# ============================================================================
# Crossed corners
# ============================================================================
# Each block bench runs once at every corner of CROSSED, in its short mode,
# and the table is collected from the logs. Every bench drives one ngspice
# run at a time, so CROSSED_JOBS is the number of runs at once. A log is kept
# until crossed-clean, so an interrupted run resumes where it stopped.

CROSSED      ?= xs_cold_hv xf_hot_lv xf_cold_khi xs_hot_klo xs_cold_klo
CROSSED_JOBS ?= 2
CROSSED_DIR   = build/crossed
CROSSED_CSV   = doc/results/crossed_corners.csv
CROSSED_BENCH = rl rx_amp_ac slicer_offset hybrid tx_serialiser rx_clock rx_deser
CROSSED_LOGS  = $(foreach bench,$(CROSSED_BENCH),$(foreach corner,$(CROSSED),$(CROSSED_DIR)/$(corner)/$(bench).log))
CROSSED_TIME  = run_exit %x\nrun_user_s %U\nrun_sys_s %S\nrun_wall_s %e

.PHONY: crossed crossed-logs crossed-clean

crossed:
	$(MAKE) -j$(CROSSED_JOBS) crossed-logs
	$(PYTHON) tools/crossed_table.py $(CROSSED_DIR) --corners "$(CROSSED)" --out $(CROSSED_CSV)

crossed-logs: $(CROSSED_LOGS)

crossed-clean:
	rm -rf $(CROSSED_DIR)

# The log is written under a temporary name and kept only when the bench
# returns, failing or not, so a killed run leaves no log behind.
define crossed-run
	@mkdir -p $(dir $@)
	@echo "run_commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches fesduplex signoff || echo -dirty)" > $@.part
	@echo 'run_command $(strip $(1))' >> $@.part
	-/usr/bin/time -a -o $@.part -f '$(CROSSED_TIME)' $(1) >> $@.part 2>&1
	@mv $@.part $@
endef

# Short modes, chosen from their CPU cost at one crossed corner. The
# deserialiser compares 80 bits at the small swing only, so its own 127-bit
# check prints a failure that the table does not judge. The clock bench
# sweeps dly 0 to 8 and leaves the range to the full sweep.
$(CROSSED_DIR)/%/tx_serialiser.log:
	$(call crossed-run,tools/crossed_deck.sh tx_serialiser $* $(CROSSED_DIR)/$*/run/tx_serialiser --at words=16)

$(CROSSED_DIR)/%/hybrid.log:
	$(call crossed-run,tools/crossed_deck.sh hybrid $* $(CROSSED_DIR)/$*/run/hybrid)

$(CROSSED_DIR)/%/rx_amp_ac.log:
	$(call crossed-run,tools/crossed_deck.sh rx_amp_ac $* $(CROSSED_DIR)/$*/run/rx_amp_ac)

$(CROSSED_DIR)/%/rx_deser.log:
	$(call crossed-run,tools/crossed_deck.sh rx_deser $* $(CROSSED_DIR)/$*/run/rx_deser --at bits=88 --at large=0)

$(CROSSED_DIR)/%/rx_clock.log:
	$(call crossed-run,tools/crossed_deck.sh rx_clock $* $(CROSSED_DIR)/$*/run/rx_clock --at last_code=8)

# The slicer's input common mode is the amplifier's output at the same corner.
$(CROSSED_DIR)/%/slicer_offset.log: $(CROSSED_DIR)/%/rx_amp_ac.log
	$(call crossed-run,$(PYTHON) benches/blocks/slicer_offset.py --corner $* --part trim --workers 1 --cm $$($(PYTHON) tools/crossed_table.py --common-mode $<) --folder $(CROSSED_DIR)/$*/run/slicer_offset)

# signoff sim keeps one run folder for a bench, so rl runs one corner at a time.
$(CROSSED_DIR)/%/rl.log:
	$(call crossed-run,flock $(CROSSED_DIR)/rl.lock $(SIGNOFF) sim benches/studies/studies.toml rl --corner $*)

# ============================================================================
# Logic
# ============================================================================

RTL         = rtl/lane_pkg.sv $(filter-out rtl/lane_pkg.sv,$(sort $(wildcard rtl/*.sv)))
REGS_HEADER ?= bringup/lane_regs.h

lint:
	verilator --lint-only -Wall --top-module link_top $(RTL)

logic: deps lint
	$(PYTHON) tb/logic_bench.py

# The header is written by peakrdl-cheader and committed with this banner.
regs:
	@mkdir -p $(dir $(REGS_HEADER)) build
	$(PYTHON) -c "from systemrdl import RDLCompiler; \
	from peakrdl_cheader.exporter import CHeaderExporter; \
	compiler = RDLCompiler(); compiler.compile_file('rtl/lane_regs.rdl'); \
	CHeaderExporter().export(compiler.elaborate('link_regs'), 'build/lane_regs.h')"
	{ echo '// ============================================================================'; \
	  echo '// lane_regs.h  Generated by peakrdl-cheader from rtl/lane_regs.rdl'; \
	  echo '// ============================================================================'; \
	  echo; cat build/lane_regs.h; } > $(REGS_HEADER)

# ============================================================================
# Layout of the lane controller
# ============================================================================
# FLOW_CORES is the flow's NUM_CORES. The plot is drawn from the run's
# 6_final.gds with the klayout module of PYTHON_EXE.

FLOW_RUN   ?= build/flow
FLOW_CORES ?= 4
PYTHON_EXE ?= $(PYTHON)

.PHONY: flow flow-rows flow-fault plot-layout

flow:
	NUM_CORES=$(FLOW_CORES) flow/run_flow.sh $(FLOW_RUN)

# The flow bench sets its own four cores. signoff's --only picks checks, not
# faults, so flow-fault plants every fault of the configuration.
flow-rows:
	$(SIGNOFF) sim $(CONFIG) flow --out build/flow-rows

flow-fault:
	$(SIGNOFF) run $(CONFIG) --only faults

plot-layout:
	$(PYTHON_EXE) tools/plot_layout.py $(FLOW_RUN) --out $(PLOTS)/routed_controller.png

# ============================================================================
# Bring-up
# ============================================================================
# The program and the Verilated link tops are built in BRINGUP_RUN, and the
# sequence runs on the model's register view and on the Verilated logic.

BRINGUP_RUN ?= build/bringup

.PHONY: bringup

bringup: deps
	$(PYTHON) bringup/bench.py --folder $(BRINGUP_RUN)

# ============================================================================
# Tests and sign-off
# ============================================================================

# One worker a core, and every test of a file on the same worker, so a
# module's fixtures (the bring-up build) run once.
TEST_WORKERS ?= auto

test: deps build
	$(PYTHON) -m pytest -q -n $(TEST_WORKERS) --dist loadfile tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# The pending list is printed whatever the verdict, so a failing run still
# shows what was already known to be open.
check: test
	$(SIGNOFF) run $(CONFIG); status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# ============================================================================
# Study corners with every wire load doubled
# ============================================================================
# Outside CI. The lane bench repeats the model bench's block runs and prints
# the same figures, so it runs alone here and margin_table.py reads the
# model rows from its log. Each lane run keeps two simulations going, so the
# default of two corners at once takes about four cores.

STUDIES        = benches/studies/studies.toml
WIRE2_CORNERS  = tt_w2 ss_hot_w2 ss_cold_w2 ff_cold_w2
WIRE2_BENCHES ?= lane rl
WIRE2_JOBS    ?= 2
WIRE2_RUN     ?= build/wire2
WIRE1_RUN     ?= build/signoff/lane
MARGINS       ?= $(WIRE2_RUN)/margins.rst

.PHONY: wire2 wire2-runs $(addprefix wire2-,$(WIRE2_CORNERS)) margin-table plot-margins

wire2: deps build
	$(MAKE) -k -j $(WIRE2_JOBS) wire2-runs

wire2-runs: $(addprefix wire2-,$(WIRE2_CORNERS))

# The exit status and wall time are kept beside each run's log, so a corner
# that failed still leaves its record while the others go on.
$(addprefix wire2-,$(WIRE2_CORNERS)): wire2-%:
	@mkdir -p $(WIRE2_RUN)
	@start=$$(date +%s); \
	$(SIGNOFF) sim $(STUDIES) $(WIRE2_BENCHES) -j 1 --corner $* --out $(WIRE2_RUN)/$* \
		> $(WIRE2_RUN)/$*.log 2>&1; status=$$?; \
	echo "corner $* folder $(WIRE2_RUN)/$* exit $$status wall_s $$(( $$(date +%s) - start ))" \
		| tee $(WIRE2_RUN)/$*.status; \
	exit $$status

margin-table:
	$(PYTHON) tools/margin_table.py --wire1 $(WIRE1_RUN) \
		--wire2 $(addprefix $(WIRE2_RUN)/,$(WIRE2_CORNERS)) --out $(MARGINS)

plot-margins:
	$(PYTHON) tools/plot_margins.py --wire1 $(WIRE1_RUN) \
		--wire2 $(addprefix $(WIRE2_RUN)/,$(WIRE2_CORNERS)) --out $(PLOTS)/margin_scan.png

# ============================================================================
# Corner plots of the model
# ============================================================================
# RUN is a bench folder with one folder per corner, each holding the
# params.npz and codes.json of that corner (spec/lane or spec/model of a
# sign-off run). Give CORNER_LIST and PLOT_SUFFIX for the study corners.

CORNER_LIST ?= tt ss_hot ss_cold ff_cold
PLOT_SUFFIX ?=

.PHONY: plots-corners

plots-corners:
	@test -n "$(RUN)" || { echo "plots-corners: RUN=<bench folder with <corner>/params.npz> is needed" >&2; exit 2; }
	$(PYTHON) tools/plot_corners.py $(RUN) --corners $(CORNER_LIST) --out $(PLOTS) --suffix "$(PLOT_SUFFIX)"
