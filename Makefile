# =============================================================================
# Makefile    Escram build, benches, tests and sign-off
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/escram.toml
COLUMN  := signoff/column.toml
SPECS   := build/signoff/escram_column/spec build/signoff/escram/spec
CORNER  ?= tt

.PHONY: all setup tables netlists decks generated gds cosim test pattern bench crossings retention-spread \
        retention-table monitor-table leak-resolution \
        stop-cycle curves signoff cpu-times ci clean flow model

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
	$(PYTHON) scripts/layout_sense_latch.py --out build/gds/escram_sense_latch.gds

# The controller with the sequencers of the standby and reset benches, for
# d_cosim, and the standby sequencer's whole clock-stop cycle, outside CI
COSIM_VVP := build/cosim/escram_standby_cosim.vvp build/cosim/escram_reset_cosim.vvp \
             build/cosim/escram_stop_cycle_cosim.vvp build/cosim/escram_sr_cosim.vvp

cosim: $(COSIM_VVP)

build/cosim/escram_%_cosim.vvp: benches/%_cosim.sv rtl/escram_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

build/cosim/escram_sr_cosim.vvp: benches/sr_cosim.sv rtl/escram_logic.sv rtl/escram_ctrl.sv rtl/escram_selfrefresh.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

build/cosim/escram_stop_cycle_cosim.vvp: benches/standby_cosim.sv rtl/escram_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Pescram_standby_cosim.STOP_CYCLE=1 -o $@ $^

# The committed netlists and decks must equal what their generators write.
generated:
	$(PYTHON) scripts/write_netlists.py --check
	$(PYTHON) scripts/control_waves.py --check

# -----------------------------------------------------------------------------
# Tests and benches
# -----------------------------------------------------------------------------
test: setup generated
	$(PYTHON) -m pytest -q tests

pattern: setup generated gds
	$(SIGNOFF) sim $(CONFIG) pattern --corner $(CORNER) --samples 0

bench: setup generated gds cosim
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# The model bench at one corner: characterisation, the model's 8 ms hold in
# Icarus and the column's own, one ngspice thread.
model: setup generated gds
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0 -j 1 --out build/model_$(CORNER)

# -----------------------------------------------------------------------------
# Refresh controller
# -----------------------------------------------------------------------------
flow:
	$(SIGNOFF) sim $(CONFIG) flow --samples 0 -j 1 --out build/flow_bench

# -----------------------------------------------------------------------------
# Crossings, outside CI
# -----------------------------------------------------------------------------
# Each case is one signoff sim with its own --out folder and one ngspice
# thread, JOBS of them at once.
JOBS ?= 4

crossings: setup generated gds
	$(PYTHON) scripts/crossings.py --jobs $(JOBS)

# Retention spread: one cell's 8 ms hold over fixed seeds, against the lowest
# level that a fast read at fs, 0 C still reads as 1.
SAMPLES   ?= 200
RETENTION := build/retention
OWN       := benches/crossings.toml

retention-spread: setup generated gds
	$(SIGNOFF) sim $(OWN) read_level --corner fs --samples 0 -j 1 --out $(RETENTION)/read_level_fs
	$(SIGNOFF) sim $(OWN) retention_cell --corner sf,sf_cap_low --samples 0 -j 1 --out $(RETENTION)/nominal
	$(SIGNOFF) sim $(OWN) retention_cell --corner ff --at vdd=1.62 --samples 0 -j 1 --out $(RETENTION)/nominal_ff
	$(SIGNOFF) sim $(OWN) retention_cell --corner sf --samples $(SAMPLES) -j $(JOBS) --out $(RETENTION)/sf
	$(SIGNOFF) sim $(OWN) retention_cell --corner sf_cap_low --samples $(SAMPLES) -j $(JOBS) \
	    --out $(RETENTION)/sf_cap_low
	$(SIGNOFF) sim $(OWN) retention_cell --corner ff --at vdd=1.62 --samples $(SAMPLES) -j $(JOBS) \
	    --out $(RETENTION)/ff_1.62
	$(PYTHON) scripts/retention_spread.py --samples $(SAMPLES) \
	    --read-level $(RETENTION)/read_level_fs/spec/read_level/fs/run.log \
	    sf=$(RETENTION)/sf/spec/retention_cell sf_cap_low=$(RETENTION)/sf_cap_low/spec/retention_cell \
	    ff_1.62=$(RETENTION)/ff_1.62/spec/retention_cell

# -----------------------------------------------------------------------------
# Retention to failure, outside CI
# -----------------------------------------------------------------------------
# Each storage node of the extracted column forced through a series of levels,
# wbl low and parked high, at five cases; at 27 C and below with signoff's gmin
# and with 1e-18 S. The written 1 comes from the write bench and the lowest
# readable level from the read_level bench, each at the case's corner. One
# full hold at sf checks the figures, and the spread of 20 column samples and
# of 200 single cells at sf, wbl high, gives the 4.5 sigma cell.
TABLE       := build/retention_table

retention-table: setup generated gds
	$(SIGNOFF) sim $(OWN) write --corner sf,ff,tt,ss --samples 0 -j $(JOBS) --out $(TABLE)/write
	$(SIGNOFF) sim $(OWN) write --corner ff --at vdd=1.62 --samples 0 -j 1 --out $(TABLE)/write_ff
	$(SIGNOFF) sim $(OWN) read_level --corner sf,ff,tt,ss --samples 0 -j $(JOBS) --out $(TABLE)/read_level
	$(SIGNOFF) sim $(OWN) read_level --corner ff --at vdd=1.62 --samples 0 -j 1 --out $(TABLE)/read_level_ff
	$(SIGNOFF) sim $(OWN) retention_levels --corner sf,ff --at wbl_park=0,1 --samples 0 -j $(JOBS) \
	    --out $(TABLE)/levels_hot
	$(SIGNOFF) sim $(OWN) retention_levels --corner ff --at vdd=1.62 --at wbl_park=0,1 --samples 0 -j $(JOBS) \
	    --out $(TABLE)/levels_ff
	$(SIGNOFF) sim $(OWN) retention_levels --corner tt,ss --at wbl_park=0,1 --at gmin_low=0,1 --samples 0 \
	    -j $(JOBS) --out $(TABLE)/levels_cold
	$(PYTHON) scripts/retention.py table \
	    $(foreach case,sf ff,$(foreach park,0 1,$(case)_wbl_park_$(park)=$(TABLE)/levels_hot/spec/retention_levels/$(case)_wbl_park_$(park).0/run.log,$(TABLE)/read_level/spec/read_level/$(case)/run.log,$(TABLE)/write/spec/write/$(case)/run.log)) \
	    $(foreach park,0 1,ff_1.62_wbl_park_$(park)=$(TABLE)/levels_ff/spec/retention_levels/ff_vdd_1.62_wbl_park_$(park).0/run.log,$(TABLE)/read_level_ff/spec/read_level/ff_vdd_1.62/run.log,$(TABLE)/write_ff/spec/write/ff_vdd_1.62/run.log) \
	    $(foreach case,tt ss,$(foreach gmin,0 1,$(foreach park,0 1,$(case)_gmin_low_$(gmin)_wbl_park_$(park)=$(TABLE)/levels_cold/spec/retention_levels/$(case)_gmin_low_$(gmin).0_wbl_park_$(park).0/run.log,$(TABLE)/read_level/spec/read_level/$(case)/run.log,$(TABLE)/write/spec/write/$(case)/run.log))) \
	    | tee $(TABLE)/table.txt
	$(SIGNOFF) sim $(OWN) retention_hold --corner sf --samples 0 -j 1 --out $(TABLE)/hold
	$(PYTHON) scripts/retention.py check --hold $(TABLE)/hold/spec/retention_hold/sf/retention_hold.dat \
	    --levels $(TABLE)/levels_hot/spec/retention_levels/sf_wbl_park_1.0/run.log \
	    --read-level $(TABLE)/read_level/spec/read_level/sf/run.log --write $(TABLE)/write/spec/write/sf/run.log \
	    | tee $(TABLE)/check.txt
	$(SIGNOFF) sim $(OWN) retention_levels --corner sf --samples 20 -j $(JOBS) --out $(TABLE)/spread_column
	$(SIGNOFF) sim $(OWN) retention_cell_levels --corner sf --samples 0 -j 1 --out $(TABLE)/cell_nominal
	$(SIGNOFF) sim $(OWN) retention_cell_levels --corner sf --samples $(SAMPLES) -j $(JOBS) --out $(TABLE)/spread_cell
	$(PYTHON) scripts/retention.py spread --read-level $(TABLE)/read_level/spec/read_level/sf/run.log \
	    --write $(TABLE)/write/spec/write/sf/run.log \
	    --nominal $(TABLE)/levels_hot/spec/retention_levels/sf_wbl_park_1.0/run.log \
	    $(TABLE)/spread_column/spec/retention_levels | tee $(TABLE)/spread_column.txt
	$(PYTHON) scripts/retention.py spread --read-level $(TABLE)/read_level/spec/read_level/sf/run.log \
	    --write $(TABLE)/write/spec/write/sf/run.log \
	    --nominal $(TABLE)/cell_nominal/spec/retention_cell_levels/sf/run.log \
	    $(TABLE)/spread_cell/spec/retention_cell_levels | tee $(TABLE)/spread_cell.txt

# -----------------------------------------------------------------------------
# Retention monitor guard table and period curve, outside CI
# -----------------------------------------------------------------------------
# The monitor bench at the five corners and 0, 27 and 70 C, with signoff's gmin
# and with 1e-18 S, and its period at tt from 0 to 70 C.
MONITOR_TABLE := build/monitor_table
PERIOD_TEMPS  := 0,10,20,27,40,50,60,70

# A run that fails is named in the table, so the sims may fail and the table
# still prints; the table's own exit status reports the failures.
monitor-table: setup generated gds
	-$(SIGNOFF) sim $(OWN) monitor --corner tt,ss,ff,sf,fs --at temp=0,27,70 --at gmin_low=0,1 --samples 0 \
	    -j $(JOBS) --out $(MONITOR_TABLE)/guard
	-$(SIGNOFF) sim $(OWN) monitor --corner tt --at temp=$(PERIOD_TEMPS) --at gmin_low=0,1 --samples 0 \
	    -j $(JOBS) --out $(MONITOR_TABLE)/period
	$(PYTHON) scripts/datasheet_curves.py period doc/curve_monitor_period.png $(MONITOR_TABLE)/period/spec/monitor \
	    | tee $(MONITOR_TABLE)/period.txt
	$(PYTHON) scripts/monitor_figures.py table $(MONITOR_TABLE)/guard/spec/monitor > $(MONITOR_TABLE)/guard.txt; \
	    status=$$?; cat $(MONITOR_TABLE)/guard.txt; exit $$status

# The least leak that ngspice resolves, at ss with gmin 1e-18 S, cold and hot
leak-resolution: setup generated
	$(SIGNOFF) sim $(OWN) leak_resolution --corner ss --at temp=0,27,70 --at gmin_low=1 --samples 0 \
	    -j $(JOBS) --out build/leak_resolution

# -----------------------------------------------------------------------------
# Clock-stop cycle, outside CI
# -----------------------------------------------------------------------------
# The standby bench's sequencer through a whole stop cycle at tt: a user read,
# the burst before the stop, 10 us stopped and the burst after the restart.
stop-cycle: setup generated gds cosim
	$(SIGNOFF) sim $(OWN) stop_cycle --corner tt --samples 0 -j 1 --out build/stop_cycle

# -----------------------------------------------------------------------------
# Datasheet curves, outside CI
# -----------------------------------------------------------------------------
# The written level over the core supply at ss and fs with vwr at 3.0 V, and
# the read margin against the sense delay after the hold at ss (least margin)
# and fs (slow n, cold), and the storage-node droop of the model bench, model
# against extracted column, at the five corners. The PNGs are committed; the runs stay in build/curves.
CURVES := build/curves

curves: setup generated gds
	$(SIGNOFF) sim $(CONFIG) write --corner ss,fs --at vdd=1.62,1.8,1.98 --at vwr=3.0 --samples 0 \
	    -j $(JOBS) --out $(CURVES)/write
	$(SIGNOFF) sim $(CONFIG) hold --corner ss,fs --samples 0 -j $(JOBS) --out $(CURVES)/hold
	$(PYTHON) scripts/datasheet_curves.py write $(CURVES)/write/spec/values.csv doc/curve_write_level.png
	$(PYTHON) scripts/datasheet_curves.py margin doc/curve_read_margin.png \
	    ss 1.62 $(CURVES)/hold/spec/hold/ss/hold.dat fs 1.62 $(CURVES)/hold/spec/hold/fs/hold.dat
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss,ff,sf,fs --samples 0 -j $(JOBS) --out $(CURVES)/model
	$(PYTHON) scripts/datasheet_curves.py droop doc/curve_droop.png \
	    $(foreach corner,tt ss ff sf fs,$(corner) $(CURVES)/model/spec/model/$(corner))

# -----------------------------------------------------------------------------
# Sign-off
# -----------------------------------------------------------------------------
signoff: generated gds cosim
	status=0; $(SIGNOFF) run $(COLUMN) || status=1; $(SIGNOFF) run $(CONFIG) || status=1; exit $$status

cpu-times:
	$(PYTHON) scripts/bench_times.py $(SPECS)

ci: setup tables generated gds cosim
	$(PYTHON) -m pytest -q tests
	status=0; \
	$(SIGNOFF) run $(COLUMN) || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	echo "--- signoff/pending"; cat signoff/pending; \
	echo "--- CPU time of each bench"; $(PYTHON) scripts/bench_times.py $(SPECS) || status=1; \
	exit $$status

clean:
	rm -rf build
