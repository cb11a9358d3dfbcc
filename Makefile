# ============================================================================
# Makefile  Builds, benches and sign-off of fesduplex-lane
# ============================================================================

PYTHON  ?= python3
CORNER  ?= tt
SIGNOFF ?= signoff
CONFIG   = signoff/lane.toml
export PYTHONDONTWRITEBYTECODE = 1

.PHONY: all deps lane check test signoff pending build gmid channel plots \
        bench-tx bench-hybrid bench-amp bench-deser bench-clock bench-offset blocks clean

all: build

# ============================================================================
# Set-up
# ============================================================================

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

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

plots:
	$(PYTHON) tools/plot_channel.py --out doc/plots/channel_loss.png

# ============================================================================
# Lane and block benches
# ============================================================================

lane: deps build
	$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER)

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
