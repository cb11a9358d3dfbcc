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
        logic lint regs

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
	$(PYTHON) benches/blocks/tx_serialiser.py --corner $(CORNER)

bench-hybrid:
	$(PYTHON) benches/blocks/hybrid.py --corner $(CORNER)

bench-amp:
	$(PYTHON) benches/blocks/rx_amp_ac.py --corner $(CORNER)

bench-deser:
	$(PYTHON) benches/blocks/rx_deser.py --corner $(CORNER)

bench-clock:
	$(PYTHON) benches/blocks/rx_clock.py --corner $(CORNER)

bench-offset:
	$(PYTHON) benches/blocks/slicer_offset.py --corner $(CORNER)

blocks: bench-tx bench-hybrid bench-amp bench-deser bench-clock bench-offset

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
	$(call crossed-run,$(PYTHON) benches/blocks/tx_serialiser.py --corner $* --words 16 --folder $(CROSSED_DIR)/$*/run/tx_serialiser)

$(CROSSED_DIR)/%/hybrid.log:
	$(call crossed-run,$(PYTHON) benches/blocks/hybrid.py --corner $* --folder $(CROSSED_DIR)/$*/run/hybrid)

$(CROSSED_DIR)/%/rx_amp_ac.log:
	$(call crossed-run,$(PYTHON) benches/blocks/rx_amp_ac.py --corner $* --folder $(CROSSED_DIR)/$*/run/rx_amp_ac)

$(CROSSED_DIR)/%/rx_deser.log:
	$(call crossed-run,$(PYTHON) benches/blocks/rx_deser.py --corner $* --part prbs --sizes small --bits 88 --folder $(CROSSED_DIR)/$*/run/rx_deser)

$(CROSSED_DIR)/%/rx_clock.log:
	$(call crossed-run,$(PYTHON) benches/blocks/rx_clock.py --corner $* --codes 0-8 --workers 1 --work $(CROSSED_DIR)/$*/run/rx_clock)

# The slicer's input common mode is the amplifier's output at the same corner.
$(CROSSED_DIR)/%/slicer_offset.log: $(CROSSED_DIR)/%/rx_amp_ac.log
	$(call crossed-run,$(PYTHON) benches/blocks/slicer_offset.py --corner $* --part trim --workers 1 --cm $$($(PYTHON) tools/crossed_table.py --common-mode $<) --folder $(CROSSED_DIR)/$*/run/slicer_offset)

# signoff sim keeps one run folder for a bench, so rl runs one corner at a time.
$(CROSSED_DIR)/%/rl.log:
	$(call crossed-run,flock $(CROSSED_DIR)/rl.lock $(SIGNOFF) sim signoff/studies.toml rl --corner $*)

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
# Tests and sign-off
# ============================================================================

test: deps build
	$(PYTHON) -m pytest -q tests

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
