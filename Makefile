# =============================================================================
# Makefile    Escram build, benches, tests and sign-off
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/escram.toml
COLUMN  := signoff/column.toml
SPECS   := build/signoff/escram_column/spec build/signoff/escram/spec
CORNER  ?= tt

.PHONY: all setup tables netlists decks generated gds test pattern bench signoff cpu-times ci clean

all: generated tables gds

# -----------------------------------------------------------------------------
# Set-up
# -----------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# -----------------------------------------------------------------------------
# Generated sources
# -----------------------------------------------------------------------------
tables:
	$(PYTHON) scripts/device_tables.py --out build/tables --jobs 8

netlists:
	$(PYTHON) scripts/write_netlists.py

decks:
	$(PYTHON) scripts/control_waves.py

gds:
	$(PYTHON) scripts/draw_column.py --out build/gds/escram_column.gds

# The committed netlists and decks must equal what their generators write.
generated:
	$(PYTHON) scripts/write_netlists.py --check
	$(PYTHON) scripts/control_waves.py --check

# -----------------------------------------------------------------------------
# Tests and benches
# -----------------------------------------------------------------------------
test: setup generated
	$(PYTHON) -m pytest -q tests

pattern: setup generated
	$(SIGNOFF) sim $(CONFIG) pattern --corner $(CORNER) --samples 0

bench: setup generated
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# -----------------------------------------------------------------------------
# Sign-off
# -----------------------------------------------------------------------------
signoff: generated gds
	status=0; $(SIGNOFF) run $(COLUMN) || status=1; $(SIGNOFF) run $(CONFIG) || status=1; exit $$status

cpu-times:
	$(PYTHON) scripts/bench_times.py $(SPECS)

ci: setup tables generated gds
	$(PYTHON) -m pytest -q tests
	status=0; \
	$(SIGNOFF) run $(COLUMN) || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	echo "--- signoff/pending"; cat signoff/pending; \
	echo "--- CPU time of each bench"; $(PYTHON) scripts/bench_times.py $(SPECS) || status=1; \
	exit $$status

clean:
	rm -rf build
