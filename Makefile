# =============================================================================
# Makefile    Escram build, benches, tests and sign-off
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/escram.toml
CORNER  ?= tt

.PHONY: all setup tables netlists decks generated test pattern bench signoff cpu-times ci clean

all: generated tables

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
signoff: generated
	$(SIGNOFF) run $(CONFIG)

cpu-times:
	$(PYTHON) scripts/bench_times.py build/signoff/escram/spec

ci: setup tables generated
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; \
	echo "--- CPU time of each bench"; $(PYTHON) scripts/bench_times.py build/signoff/escram/spec || status=1; \
	exit $$status

clean:
	rm -rf build
