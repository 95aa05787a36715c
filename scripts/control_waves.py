#!/usr/bin/env python3
# =============================================================================
# control_waves.py    control waveforms and checks for the macro benches
# =============================================================================
"""Type out the row operations of a bench as PWL sources and read checks.

    control_waves.py pattern [--out benches/pattern.sp]
    control_waves.py standby [--out benches/standby.sp]
    control_waves.py --check

The controller timing runs on a 50 ns clock, both edges, and each row
operation takes two clock cycles. Times are in ns throughout.
"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import generated  # noqa: E402
from write_netlists import COLUMN_PITCH_UM, COLUMNS, HOOKUP_UM, ROWS, WIRE_FF_PER_UM, macro_body, macro_ports  # noqa: E402

PERIOD_NS = 50.0
HALF_NS = PERIOD_NS / 2
EDGE_NS = 0.2                  # ramp of every control source's edge, 0 to 100%
NONOVERLAP_NS = 2.0            # pre_b falls this long after rwl and sae fall
SAMPLE_NS = 24.0               # q is read this long after sae falls, before the next operation
FAST_RWL_NS = 2.0              # fast read: rwl rises this long after precharge ends
FAST_SENSE_NS = 3.5            # fast read: t_rs, from rwl to sae, one value at every corner
LATE_SENSE_NS = 25.0           # the controller's sae, 25 ns after rwl
FAST_SAE_WIDTH_NS = 2.0        # sae and rwl stay high this long
FAST_PRECHARGE_NS = 6.0        # precharge before the next operation
START_NS = 20.0                # settling before the first operation
MAX_STEP_NS = 5.0              # ngspice's default is the print step, 0.1 ns
HOLD_MAX_STEP_US = 10.0        # an 8 ms hold in 800 steps; 1 us gave the same figures

# Self-refresh slot, in half periods of the sequencer's own oscillator from
# E0, a rising edge
SR_HALF_NS = 6.0               # the shortest half period, which the read at ss sets
SR_HALF_LIMITS_NS = (6.0, 25.0)
SR_EDGES = {"precharge_ends": 0,
            "rwl_rises":      1,
            "sae_rises":      2,
            "sense_ends":     3,
            "data_set":       4,
            "wwl_rises":      5,
            "wwl_falls":      10,
            "data_parked":    12,
            "next_slot":      14}

# Device bypass for the long decks: a device whose terminals have not moved is
# not evaluated again. It took 15 to 24% off the hold and 25% off the pattern
# and moved no hold figure by more than 1.3 mV; the offset search, where it
# moved the threshold by 0.7 mV and ran slower, does without it.
BYPASS = [".option bypass=1", ""]

# Source impedances of the controls, ohms
DRIVE_OHMS = {"wwl_en": 1000, "rwl_b": 1000, "d_b": 1000, "pre_b": 500, "sae": 500,
              "wwl": 500, "rwl": 1000,           # row lines driven directly, near the drivers' own
              "arm": 1000, "osc_en": 1000}       # the monitor's and the oscillator's enables

# Standby levels: wordlines low, wbl low (d_b high), rbl precharged (pre_b low).
# The controller parks wbl high (d_b low) between operations; a schedule made
# with park=PARKED follows it.
STANDBY = {"wwl_en": 0, "rwl_b": 1, "d_b": 1, "pre_b": 0, "sae": 0}
PARKED = 0
HELD = "held"                  # d_b level of a hold whose volts the deck sets

class WaveError(ValueError):
    pass


@dataclass
class Wave:
    """One control net as levels 0 and 1 that change at given times."""
    name: str
    level: int
    changes: list = field(default_factory=list)

    def set(self, time, level):
        if self.changes and time < self.changes[-1][0]:
            raise WaveError(f"{self.name}: a change at {time} ns comes before one at {self.changes[-1][0]} ns")
        if level not in (0, 1, HELD):
            raise WaveError(f"{self.name}: level {level} is not 0, 1 or the held level")
        last = self.changes[-1][1] if self.changes else self.level
        if level != last:
            self.changes.append((time, level))

    def at(self, time):
        """The level in force at a time, edges taken at their start."""
        level = self.level
        for when, new in self.changes:
            if when <= time:
                level = new
        return level

    def pwl(self, stamp, high="{vdd}", held=None):
        """PWL points, each change a ramp of EDGE_NS starting at its time."""
        def volts(level):
            if level == HELD:
                if held is None:
                    raise WaveError(f"{self.name}: a held level with no volts given")
                return held
            return high if level else "0"
        points = [f"0 {volts(self.level)}"]
        previous = self.level
        for time, level in self.changes:
            if time <= 0:
                raise WaveError(f"{self.name}: a change at {time} ns is not after the start")
            points.append(f"{stamp(time)} {volts(previous)}")
            points.append(f"{stamp(time + EDGE_NS)} {volts(level)}")
            previous = level
        return points


@dataclass
class Read:
    """A read check: q of a column sampled at a time, expected at a level.

    rwl and sae give the start of the read wordline and sense enable edges
    (ns), and end the time by which the next operation may begin.
    """
    time: float
    row: int
    column: int
    expected: int
    rwl: float = None
    sae: float = None
    end: float = None
    fast: bool = False


class Schedule:
    """The controls of the macro through a sequence of row operations."""

    def __init__(self, rows=ROWS, columns=COLUMNS, park=STANDBY["d_b"]):
        self.rows, self.columns = rows, columns
        self.standby = dict(STANDBY, d_b=park)
        self.waves = {}
        for name in ("wwl_en", "rwl_b", "pre_b", "sae", "d_b"):
            level = self.standby[name]
            if name in ("wwl_en", "rwl_b"):
                for row in range(rows):
                    self.waves[f"{name}{row}"] = Wave(f"{name}{row}", level)
            elif name == "d_b":
                for column in range(columns):
                    self.waves[f"{name}{column}"] = Wave(f"{name}{column}", level)
            else:
                self.waves[name] = Wave(name, level)
        self.reads = []
        self.time = START_NS
        self.operations = []
        self.hold_at = None
        self.hold_ns = 0.0
        self.held_volts = None

    def _row(self, row):
        if not 0 <= row < self.rows:
            raise WaveError(f"row {row} is outside 0 to {self.rows - 1}")

    def write(self, row, bits):
        """d_b on the clock rise, wwl for the next half cycle, d_b back to standby a cycle later."""
        self._row(row)
        if len(bits) != self.columns or any(bit not in (0, 1) for bit in bits):
            raise WaveError(f"a write takes {self.columns} bits of 0 or 1, not {bits}")
        start = self.time
        for column, bit in enumerate(bits):
            self.waves[f"d_b{column}"].set(start, 1 - bit)
        for column in range(self.columns):
            self.waves[f"d_b{column}"].set(start + PERIOD_NS + HALF_NS, self.standby["d_b"])
        self.waves[f"wwl_en{row}"].set(start + HALF_NS, 1)
        self.waves[f"wwl_en{row}"].set(start + PERIOD_NS, 0)
        self.operations.append(("write", row, start))
        self.time = start + 2 * PERIOD_NS

    def read(self, row, expected=None):
        """Precharge ends on the clock rise, rwl on the fall, sae on the next rise, all off on the next fall."""
        self._row(row)
        start = self.time
        self.waves["pre_b"].set(start, 1)
        self.waves[f"rwl_b{row}"].set(start + HALF_NS, 0)
        self.waves["sae"].set(start + PERIOD_NS, 1)
        self.waves[f"rwl_b{row}"].set(start + PERIOD_NS + HALF_NS, 1)
        self.waves["sae"].set(start + PERIOD_NS + HALF_NS, 0)
        self.waves["pre_b"].set(start + PERIOD_NS + HALF_NS + NONOVERLAP_NS, 0)
        self._expect(expected, row, start + PERIOD_NS + HALF_NS + SAMPLE_NS, start + HALF_NS,
                     start + PERIOD_NS, start + 2 * PERIOD_NS, fast=False)
        self.operations.append(("read", row, start))
        self.time = start + 2 * PERIOD_NS

    def read_fast(self, row, expected=None, sense_ns=FAST_SENSE_NS):
        """The benches' read: rwl 2 ns after precharge ends, sae sense_ns after rwl."""
        self._row(row)
        start = self.time
        rwl = start + FAST_RWL_NS
        sae = rwl + sense_ns
        off = sae + FAST_SAE_WIDTH_NS
        end = off + NONOVERLAP_NS + FAST_PRECHARGE_NS
        self.waves["pre_b"].set(start, 1)
        self.waves[f"rwl_b{row}"].set(rwl, 0)
        self.waves["sae"].set(sae, 1)
        self.waves[f"rwl_b{row}"].set(off, 1)
        self.waves["sae"].set(off, 0)
        self.waves["pre_b"].set(off + NONOVERLAP_NS, 0)
        self._expect(expected, row, end - 1.0, rwl, sae, end, fast=sense_ns == FAST_SENSE_NS)
        self.operations.append(("read_fast", row, start))
        self.time = end

    def slot(self, row, read=None, write=None, half_ns=SR_HALF_NS):
        """A self-refresh slot: read gives the bits that its read expects, write the bits written.

        Either part may be left out. q is sampled 1 ns before the data is set,
        where the sequencer takes it for the write-back.
        """
        self._row(row)
        low, high = SR_HALF_LIMITS_NS
        if not low <= half_ns <= high:
            raise WaveError(f"a half period of {half_ns} ns is outside {low:g} to {high:g} ns")
        if read is None and write is None:
            raise WaveError("a slot reads, writes or both")
        start = self.time

        def edge(name):
            return start + SR_EDGES[name] * half_ns

        if read is not None:
            self.waves["pre_b"].set(edge("precharge_ends"), 1)
            self.waves[f"rwl_b{row}"].set(edge("rwl_rises"), 0)
            self.waves["sae"].set(edge("sae_rises"), 1)
            self.waves[f"rwl_b{row}"].set(edge("sense_ends"), 1)
            self.waves["sae"].set(edge("sense_ends"), 0)
            self.waves["pre_b"].set(edge("data_set"), 0)
            self._expect(read, row, edge("data_set") - 1.0, edge("rwl_rises"), edge("sae_rises"),
                         edge("data_set"), fast=False)

        if write is not None:
            if len(write) != self.columns or any(bit not in (0, 1) for bit in write):
                raise WaveError(f"a write takes {self.columns} bits of 0 or 1, not {write}")
            for column, bit in enumerate(write):
                self.waves[f"d_b{column}"].set(edge("data_set"), 1 - bit)
            self.waves[f"wwl_en{row}"].set(edge("wwl_rises"), 1)
            self.waves[f"wwl_en{row}"].set(edge("wwl_falls"), 0)
            for column in range(self.columns):
                self.waves[f"d_b{column}"].set(edge("data_parked"), self.standby["d_b"])

        self.operations.append(("slot", row, start))
        self.time = edge("next_slot")

    def _expect(self, expected, row, sample, rwl, sae, end, fast):
        if expected is None:
            return
        if len(expected) != self.columns or any(bit not in (0, 1) for bit in expected):
            raise WaveError(f"a read checks {self.columns} bits of 0 or 1, not {expected}")
        self.reads += [Read(sample, row, column, bit, rwl, sae, end, fast) for column, bit in enumerate(expected)]

    def idle(self, duration):
        self.time += duration

    def hold(self, d_b_volts=None):
        """Clocks stopped for the deck's parameter thold, every control at its standby level.

        d_b_volts, an expression, sets d_b through the hold and after it, so
        that a parameter of the deck chooses the level of wbl.
        """
        if self.hold_at is not None:
            raise WaveError("a schedule holds once")
        for name, wave in self.waves.items():
            base = name.rstrip("0123456789")
            if base == "d_b" and d_b_volts:
                # the edge ends as the hold begins, so that it is not stretched over thold
                wave.set(self.time - EDGE_NS, HELD)
            else:
                wave.set(self.time, self.standby[base])
        self.hold_at = self.time
        self.held_volts = d_b_volts

    def seconds(self, time, thold=0.0):
        """A schedule time (ns) in seconds, the hold added once it has begun."""
        return time * 1e-9 + (thold if self.hold_at is not None and time > self.hold_at else 0.0)

    def stamp(self, time):
        """A PWL time: plain before the hold, an expression of thold after it."""
        if self.hold_at is not None and time > self.hold_at:
            return f"{{thold+{time * 1e-9:.6e}}}"
        return f"{time:g}n"

    @property
    def end(self):
        return self.time


def checkerboard(row, columns=COLUMNS, inverse=False):
    return [(row + column + inverse) % 2 for column in range(columns)]


def pattern_schedule():
    """A checkerboard written and read over every row, then its inverse, wbl parked high between."""
    schedule = Schedule(park=PARKED)
    for inverse in (False, True):
        for row in range(ROWS):
            schedule.write(row, checkerboard(row, inverse=inverse))
        for row in range(ROWS):
            schedule.read(row, checkerboard(row, inverse=inverse))
    return schedule


# -----------------------------------------------------------------------------
# Deck text
# -----------------------------------------------------------------------------
def direct_row(name, wave):
    """The row line that a row driver would give: wwl = wwl_en at vwr, rwl = not rwl_b."""
    base = name.rstrip("0123456789")
    row = name[len(base):]
    if base == "wwl_en":
        return f"wwl{row}", wave, "{vwr}"
    if base == "rwl_b":
        inverse = Wave(f"rwl{row}", 1 - wave.level, [(time, 1 - level) for time, level in wave.changes])
        return f"rwl{row}", inverse, "{vdd}"
    return name, wave, "{vdd}"


def source_lines(schedule, direct_rows=False):
    """PWL sources behind their drive resistance; with direct_rows, the row lines themselves."""
    lines = []
    for name, wave in schedule.waves.items():
        high = "{vdd}"
        if direct_rows:
            name, wave, high = direct_row(name, wave)
        drive = DRIVE_OHMS[name.rstrip("0123456789")]
        words = " ".join(wave.pwl(schedule.stamp, high, schedule.held_volts)).split()
        words[0], words[-1] = "pwl(" + words[0], words[-1] + ")"
        lines += generated.wrap(f"v{name} src_{name} 0", words)
        lines.append(f"r{name} src_{name} {name} {drive}")
    return lines


def check_lines(schedule):
    """Measures of q at each read, with an error count and a count of bits read."""
    lines = ["meas tran vdd_level find v(vdd) at=1n",
             "let half = vdd_level / 2", "let errors = 0", "let bits_read = 0"]
    for read in schedule.reads:
        name = f"q_r{read.row}_c{read.column}_t{int(read.time)}"
        lines.append(f"meas tran {name} find v(q{read.column}) at={read.time:g}n")
        wrong = "lt" if read.expected else "gt"
        lines.append(f"let errors = errors + ({name} {wrong} half)")
        lines.append("let bits_read = bits_read + 1")
    lines += ['echo "errors = $&errors"', 'echo "bits_read = $&bits_read"']
    return lines


def macro_instance():
    return generated.wrap("xmacro", macro_ports() + ["escram_macro"])


def macro_latches():
    return decided_latches({f"q{c}": "0" for c in range(COLUMNS)}, ["* Every q starts low."])


RULE = "* " + "-" * 77


def section(title):
    return [RULE, f"* {title}", RULE]


def supplies():
    return [*section("supplies"), "vvdd vdd 0 {vdd}", "vvwr vwr 0 {vwr}", "vvss vss 0 0", ""]


def reference():
    return [*section("reference"),
            "* From a 2 kohm source (vref_ohms), as the datasheet states.",
            "vvref src_vref 0 {vdd - vref_drop}", "rvref src_vref vref {vref_ohms}", ""]


def outside_wire(name, node):
    """A row wire or bus across the other 15 columns, plus its hookup."""
    length = (COLUMNS - 1) * COLUMN_PITCH_UM + HOOKUP_UM
    farads = length * WIRE_FF_PER_UM
    return f"{name} {node} 0 {{wire_scale*{farads:g}f}}   $ {length:g} um x {WIRE_FF_PER_UM} fF/um"


def column_rig(drivers=True):
    """One column with its row drivers, or without them, the other 15 columns' row loads and latches on vref."""
    if drivers:
        row_lines = [*section("row drivers"),
                     *[f"xwwl{r:<2} wwl_en{r:<2} wwl{r:<2} vdd vwr vss escram_wwl_driver" for r in range(ROWS)],
                     *[f"xrwl{r:<2} rwl_b{r:<2} rwl{r:<2} vdd vss escram_rwl_driver" for r in range(ROWS)], ""]
    else:
        row_lines = ["* The row lines come from sources through about a driver's output",
                     "* resistance (controls below), so that every block simulated here is drawn.", ""]
    lines = [*section("column under test"),
             *generated.wrap("xcol", [f"wwl{r}" for r in range(ROWS)] + [f"rwl{r}" for r in range(ROWS)]
                      + ["d_b0", "pre_b", "sae", "vref", "q", "wbl", "rbl", "vdd", "vss", "escram_column"]),
             "cload_q q 0 5f   $ a standard cell's input and its wire", "",
             *row_lines,
             *section("other columns' row loads"),
             "* Each row also carries 15 write gates (15 x 0.42 um, L 4 um) and 15",
             "* read-access gates (15 x 0.6 um, L 0.15 um) with their sources low.",
             *[f"xload_wwl{r:<2} vss wwl{r:<2} vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6.3 l=4 "
               f"ad=1.83 as=1.83 pd=13.2 ps=13.2" for r in range(ROWS)],
             *[f"xload_rwl{r:<2} vss rwl{r:<2} vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 "
               f"ad=2.61 as=2.61 pd=18.6 ps=18.6" for r in range(ROWS)], "",
             *section("wires"),
             "* The drawn column carries its own bitlines and its share of the row",
             "* wires and buses; the other 15 columns' shares and the hookup stay",
             "* estimated, scaled by wire_scale for the crossings.",
             *[outside_wire(f"cwire_wwl{r:<2}", f"wwl{r:<2}") for r in range(ROWS)],
             *[outside_wire(f"cwire_rwl{r:<2}", f"rwl{r:<2}") for r in range(ROWS)],
             *[outside_wire(f"cwire_{name:<5}", f"{name:<5}") for name in ("pre_b", "sae", "vref")], "",
             *section("other columns' latches on vref"),
             "* Their bitlines sit at the level of a read 1, 150 mV under vref; 15 x 40 fF",
             "* of bitline and 15 x 20 fF of vref MIM, as in the macro.",
             "vother src_other 0 {vdd - vref_drop - 0.15}", "rother src_other rbl_other 1k",
             "cother rbl_other 0 600f",
             "xvref_other vref vss sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8   $ 15 x 20 fF",
             *[f"xsense{k:<2} sae rbl_other vref q_other{k:<2} vdd vss escram_sense_latch" for k in range(1, COLUMNS)],
             *[f"cload_q_other{k:<2} q_other{k:<2} 0 5f" for k in range(1, COLUMNS)], "",
             *section("latch states"),
             *decided_latches({"q": "0", **{f"q_other{k}": "{vdd}" for k in range(1, COLUMNS)}},
                              ["* The column's q starts low, as in the offset bench, and the others",
                               "* high, as each of their reads leaves them."]), ""]
    return lines


def decided_latches(levels, note):
    """A .nodeset that starts each output latch at a level (node name to level), after a note."""
    return ["* Every output latch starts decided. The operating point would otherwise",
            "* leave a matched NOR latch with both inputs low at its metastable point,",
            "* both outputs near 0.8 V, drawing about 23 uA from vdd (tt) until some",
            "* step in the run tips it.", *note,
            *generated.wrap(".nodeset", [f"v({node})={level}" for node, level in levels.items()])]


def held_bits(row):
    return [1 - row % 2]


# wbl through the hold: low as the specification's retention row holds it
# (wbl_park 0), or parked high as the controller leaves it (wbl_park 1)
HOLD_D_B = "{vdd*(1-wbl_park)}"


def hold_schedule():
    """Alternate 1s and 0s down the column, read fresh, held, then held with the late sae."""
    schedule = Schedule(columns=1)
    for row in range(ROWS):
        schedule.write(row, held_bits(row))
    # q starts where the operating point left it; reading the last row first
    # makes every timed read below move q, so that each one gives an access time.
    schedule.read(ROWS - 1, held_bits(ROWS - 1))
    for row in range(ROWS):
        schedule.read_fast(row, held_bits(row))
    schedule.idle(20.0)
    schedule.hold(d_b_volts=HOLD_D_B)
    schedule.idle(20.0)
    for row in range(ROWS):
        schedule.read_fast(row, held_bits(row))
    for row in range(ROWS):
        schedule.read_fast(row, held_bits(row), sense_ns=LATE_SENSE_NS)
    return schedule


HOLD_NODES = ["rbl", "vref", "q", "sae", "xcol.xsense.out_rbl", "xcol.xsense.out_ref",
              "xcol.xcell0.sn", "xcol.xcell1.sn", "thold_probe"] + [f"rwl{r}" for r in range(ROWS)]


def hold_deck(drivers=True):
    """The hold bench; without drivers, for the drawn column's own configuration."""
    schedule = hold_schedule()
    if drivers:
        title = ["* Escram hold: one column written, held with clocks stopped, then read fast and late",
                 "* Generated by scripts/control_waves.py hold; edit the script, not this file."]
    else:
        title = ["* Escram column hold: the drawn column alone, row lines from sources, held and read",
                 "* Generated by scripts/control_waves.py column_hold; edit the script, not this file."]
    lines = [*title, "",
             ".param vref_drop=0.2", ".param vref_ohms=2k", ".param wire_scale=1", ".param thold=8m",
             ".param wbl_park=0", "",
             ".include ../cells/escram_column.spice", "", *BYPASS,
             *supplies(), *reference(), *column_rig(drivers),
             *section("controls"), *source_lines(schedule, direct_rows=not drivers), "",
             "* thold as a node, for the figures script",
             "vthold thold_probe 0 {thold}", "rthold thold_probe 0 1meg", "",
             "* The hold sets its own maximum step; the source edges set the breakpoints.",
             f".tran 0.1n {{thold+{(schedule.end + 5) * 1e-9:.6e}}} 0 {HOLD_MAX_STEP_US:g}u", "",
             ".control",
             "save " + " ".join(f"v({node})" for node in HOLD_NODES),
             "run",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             "wrdata hold.dat " + " ".join(f"v({node})" for node in HOLD_NODES),
             "rusage time",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


# The full hold that checks retention figures taken from leak currents: the
# hold bench's writes, then every storage node saved through a hold of
# seconds with wbl parked high, in steps of up to 1 ms once the edges are past.
FULL_HOLD_S = 1.6
FULL_HOLD_STEP_US = 1000.0


def full_hold_deck():
    schedule = hold_schedule()
    nodes = [f"xcol.xcell{row}.sn" for row in range(ROWS)] + ["thold_probe"]
    lines = ["* Escram retention hold: one column written 1s and 0s, held with wbl parked high for seconds",
             "* Generated by scripts/control_waves.py retention_hold; edit the script, not this file.", "",
             ".param vref_drop=0.2", ".param vref_ohms=2k", ".param wire_scale=1",
             f".param thold={FULL_HOLD_S:g}", ".param wbl_park=1", "",
             ".include ../cells/escram_column.spice", "", *BYPASS,
             *supplies(), *reference(), *column_rig(),
             *section("controls"), *source_lines(schedule), "",
             "* thold as a node, for the figures script",
             "vthold thold_probe 0 {thold}", "rthold thold_probe 0 1meg", "",
             f".tran 0.1n {{thold+{(schedule.hold_at + 10) * 1e-9:.6e}}} 0 {FULL_HOLD_STEP_US:g}u", "",
             ".control",
             "save " + " ".join(f"v({node})" for node in nodes),
             "run",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             "wrdata retention_hold.dat " + " ".join(f"v({node})" for node in nodes),
             "let hold_s = v(thold_probe)[0]", 'echo "hold_s = $&hold_s"',
             "rusage time",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transient_control(schedule, saved, checks):
    """The control block of a deck: save vdd and the measured nodes, run the schedule, check, time it."""
    return [".control",
            "save " + " ".join(["v(vdd)"] + saved),
            f"tran 0.1n {schedule.end + 5:g}n 0 {MAX_STEP_NS:g}n",
            *checks,
            "rusage time",
            ".endc", ".end"]


def write_schedule():
    schedule = Schedule(columns=1)
    for row in range(ROWS):
        schedule.write(row, [1])
    return schedule


def write_sr_schedule(half_ns=SR_HALF_NS):
    schedule = Schedule(columns=1)
    for row in range(ROWS):
        schedule.slot(row, write=[1], half_ns=half_ns)
    return schedule


WRITE_TITLE = ["* Escram write: a 1 written into every cell of one column, read at the storage node",
               "* Generated by scripts/control_waves.py write; edit the script, not this file."]
WRITE_SR_TITLE = ["* Escram write at the self-refresh slot: a 1 into every cell of one column, h = 6 ns",
                  "* Generated by scripts/control_waves.py write_sr; edit the script, not this file."]


def write_deck(schedule=None, title=WRITE_TITLE):
    """Each storage node read 1 ns before the next operation begins."""
    schedule = schedule or write_schedule()
    starts = [start for _, _, start in schedule.operations] + [schedule.end]
    settle = [(row, after - 1.0) for (_, row, _), after in zip(schedule.operations, starts[1:])]
    checks = ["meas tran vdd_level find v(vdd) at=1n", "let worst = 0"]
    for row, time in settle:
        checks.append(f"meas tran sn{row} find v(xcol.xcell{row}.sn) at={time:g}n")
        checks.append(f"let deficit = vdd_level - sn{row}")
        checks += ["if deficit gt worst", "let worst = deficit", "end"]
    checks += ["let deficit_mv = worst * 1000", 'echo "deficit_mv = $&deficit_mv"']
    lines = [*title, "",
             ".param vref_drop=0.2", ".param vref_ohms=2k", ".param wire_scale=1", "",
             ".include ../cells/escram_column.spice", "",
             *supplies(), *reference(), *column_rig(),
             *section("controls"), *source_lines(schedule), "",
             *transient_control(schedule, [f"v(xcol.xcell{row}.sn)" for row in range(ROWS)], checks)]
    return "\n".join(lines) + "\n"


def pattern_deck():
    schedule = pattern_schedule()
    lines = ["* Escram pattern: checkerboard and inverse over all 256 bits at the controller timing",
             "* Generated by scripts/control_waves.py pattern; edit the script, not this file.", "",
             ".param vref_drop=0.2", ".param vref_ohms=2k", "",
             ".include ../cells/escram_column.spice", ".include ../cells/escram_macro.spice", "", *BYPASS,
             *supplies(), *reference(), *section("macro"), *macro_instance(), "",
             "* output loads", "* Each q drives about 5 fF, a standard cell's input and its wire.",
             *[f"cload_q{c} q{c} 0 5f" for c in range(COLUMNS)], "",
             *section("latch states"), *macro_latches(), "",
             *section("controls"), *source_lines(schedule), "",
             *transient_control(schedule, [f"v(q{c})" for c in range(COLUMNS)], check_lines(schedule))]
    return "\n".join(lines) + "\n"


REFRESH_RATE = 4000            # row refreshes a second: 16 rows every 4 ms
LEAK_SETTLE_NS = 5000.0        # after the clock stops, before leakage is averaged
LEAK_WINDOW_NS = 5000.0        # leakage averaged over this
STANDBY_END_NS = 14000.0       # benches/standby_cosim.sv stops the clock at about 3.5 us
STOP_CYCLE_END_NS = 21000.0    # and ends its whole stop cycle at about 20.6 us
STOP_CYCLE_NS = 4.0e6          # the shortest clock-stop cycle that the datasheet allows
COSIM_DIR = "$ROOT/build/cosim"

# Marks of the sequencer in benches/standby_cosim.sv, by crossing of v(mark)
STANDBY_MARKS = {"release": 1, "clock_stopped": 2}
STOP_CYCLE_MARKS = {"stop_request": 1, "clock_stopped": 2, "restart": 3, "burst_end": 4}


def standby_reads(stop_cycle=False):
    """Rows read by the controller in the standby bench, in the order of sae's falls.

    The burst after reset; in the whole stop cycle also the user read of row 0,
    the burst before the stop and the burst after the restart. Bursts start at
    the refresh pointer, which no timed refresh moves from row 0 in 20.6 us.
    """
    burst = list(range(ROWS))
    return burst + [0] + burst + burst if stop_cycle else burst


def row_outputs():
    """The controller's row outputs as the sequencers pack them, {wwl_en, rwl_b}, MSB first."""
    return [f"wwl_en{r}" for r in reversed(range(ROWS))] + [f"rwl_b{r}" for r in reversed(range(ROWS))]


BRIDGE_MODELS = [f".model to_analog dac_bridge out_low=0 out_high={{vdd}} out_undef=0 t_rise={EDGE_NS:g}n "
                 f"t_fall={EDGE_NS:g}n",
                 ".model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}"]


def output_drives(outputs):
    """Each logic output from its bridge through its control's resistance, or, for a mark or status
    bit that the deck only measures, through 1 kohm onto 1 fF."""
    lines = []
    for name in outputs:
        base = name.rstrip("0123456789")
        if base in DRIVE_OHMS:
            lines.append(f"r{name} src_{name} {name} {DRIVE_OHMS[base]}")
        else:
            lines += [f"r{name} src_{name} {name} 1k", f"c{name} {name} 0 1f"]
    return lines


def cosim_lines(vvp, q_nodes, outputs):
    """A sequencer with escram_ctrl in d_cosim, its q from q_nodes and its outputs through the controls' resistances.

    q_nodes and outputs are analog nodes, MSB first, as ivlng maps each vector
    port; the outputs are the sequencer's output ports one after the other.
    """
    inputs = [f"dq{c}" for c in reversed(range(len(q_nodes)))]
    digital = [f"d{name}" for name in outputs]
    lines = [*section("refresh controller"),
             "* escram_ctrl and its sequencer run in Icarus (make cosim). Each d_cosim port",
             "* holds at most 32 bits, since ivlng passes one VPI word a port.",
             f'.model controller d_cosim simulation="ivlng" sim_args=["{COSIM_DIR}/{vvp}"]',
             "* The bridges' edges are the controls' 0.2 ns. An output that the RTL holds",
             "* unknown before its first clock edge drives 0 V, not the default 0.5 V",
             "* that would half-open the level shifters. The q bridge keeps its default",
             "* 1 ns delay, well inside the half cycle before q is sampled.",
             *BRIDGE_MODELS,
             *generated.wrap("aq [", q_nodes + ["]", "["] + inputs + ["]", "to_digital"]),
             *generated.wrap("actrl [", inputs + ["]", "["] + digital + ["]", "controller"]),
             *generated.wrap("adrive [", digital + ["]", "["] + [f"src_{name}" for name in outputs] + ["]", "to_analog"])]
    return lines + output_drives(outputs) + [""]


def checkerboard_ics():
    """Storage nodes of the extracted column (xcellR_sn) holding the checkerboard: wbl = not d_b, so sn = bit."""
    ics = [f"v(xmacro.xcol{c}.xcell{r}_sn)={{vdd*{bit}}}" for r in range(ROWS) for c, bit in enumerate(checkerboard(r))]
    return generated.wrap(".ic", ics)


def level_check(name, node, at, bit):
    """node at the time in vector at counts an error unless on bit's side of half the supply."""
    return [f"meas tran {name} find v({node}) at=$&{at}",
            f"let errors = errors + ({name} {'lt' if bit else 'gt'} half)"]


def side_check(node, at, counter="errors"):
    """Loop lines: the node named by the string variable node, at the time in vector at, counts an
    error unless on the side of half the supply that the checkerboard gives row and column."""
    return [f"meas tran level find v(${node}) at=$&{at}",
            "if (row + column) % 2 > 0.5",
            f"  let {counter} = {counter} + (level lt half)",
            "else",
            f"  let {counter} = {counter} + (level gt half)",
            "end"]


def read_checks(reads):
    """q read 2 ns before each fall of sae, where the controller takes it for the write-back."""
    return ["compose rows_read values " + " ".join(str(row) for row in reads),
            "let read = 0",
            f"while read < {len(reads)}",
            "  let fall = read + 1",
            "  meas tran t_sae when v(sae)=$&half fall=$&fall",
            "  let sample = t_sae - 2e-9",
            "  let row = rows_read[read]",
            "  let column = 0",
            f"  while column < {COLUMNS}",
            "    set node = q{$&column}",
            *[f"    {line}" for line in side_check("node", "sample")],
            "    let column = column + 1",
            "  end",
            "  let read = read + 1",
            "end"]


def stored_checks(at, macro="xmacro.", counter="errors"):
    """Every storage node on the side of half the supply that the checkerboard gives it."""
    return ["let row = 0",
            f"while row < {ROWS}",
            "  let column = 0",
            f"  while column < {COLUMNS}",
            f"    set node = {macro}xcol{{$&column}}.xcell{{$&row}}_sn",
            *[f"    {line}" for line in side_check("node", at, counter)],
            "    let column = column + 1",
            "  end",
            "  let row = row + 1",
            "end"]


def clock_stop_lines(marks):
    """The sequencer's marks, and leakage averaged over a window after the clock stops."""
    cross = "when v(mark)=$&half cross="
    return [*[f"meas tran t_{name} {cross}{number}" for name, number in marks.items()],
            f"let leak_from = t_clock_stopped + {LEAK_SETTLE_NS * 1e-9:g}",
            f"let leak_to = leak_from + {LEAK_WINDOW_NS * 1e-9:g}",
            "meas tran p_leak avg power from=$&leak_from to=$&leak_to"]


def burst_lines(name, start, end):
    """Energy of both supplies from mark start to mark end, less the leakage over it."""
    return [f"meas tran {name}_gross integ power from=$&t_{start} to=$&t_{end}",
            f"let {name} = {name}_gross - p_leak * (t_{end} - t_{start})"]


def standby_power_lines(burst):
    """Leakage plus a sixteenth of the burst at the controller's rate of row refreshes."""
    return [f"let e_row = {burst} / {ROWS}",
            f"let power_nw = (p_leak + e_row * {REFRESH_RATE}) * 1e9",
            "let leakage_nw = p_leak * 1e9", "let e_row_pj = e_row * 1e12"]


def standby_checks():
    """Leakage with the clock stopped, the burst after reset, its reads and its write-back."""
    return [*clock_stop_lines(STANDBY_MARKS), *burst_lines("e_burst", "release", "clock_stopped"),
            *standby_power_lines("e_burst"),
            'echo "leakage_nw = $&leakage_nw"', 'echo "e_row_pj = $&e_row_pj"', 'echo "power_nw = $&power_nw"',
            "let errors = 0", *read_checks(standby_reads()), *stored_checks("leak_from"),
            'echo "errors = $&errors"']


def stop_cycle_checks():
    """Leakage, the bursts before the stop and after the restart, and every read of the three bursts."""
    return [*clock_stop_lines(STOP_CYCLE_MARKS), *burst_lines("e_stop", "stop_request", "clock_stopped"),
            *burst_lines("e_restart", "restart", "burst_end"), *standby_power_lines("e_restart"),
            f"let stop_cycle_nw = power_nw + (e_stop + e_restart) / {STOP_CYCLE_NS * 1e-9:g} * 1e9",
            "let e_stop_pj = e_stop * 1e12", "let e_restart_pj = e_restart * 1e12",
            "let stop_cycle_pj = (e_stop + e_restart) * 1e12",
            *[f'echo "{name} = $&{name}"' for name in ("leakage_nw", "e_row_pj", "power_nw", "e_stop_pj",
                                                       "e_restart_pj", "stop_cycle_pj", "stop_cycle_nw")],
            "let errors = 0", *read_checks(standby_reads(stop_cycle=True)), 'echo "errors = $&errors"']


def standby_deck(stop_cycle=False):
    name, vvp, end = (("stop_cycle", "escram_stop_cycle_cosim.vvp", STOP_CYCLE_END_NS) if stop_cycle
                      else ("standby", "escram_standby_cosim.vvp", STANDBY_END_NS))
    title = ("a whole clock-stop cycle from the controller in d_cosim, its bursts' energy, every read" if stop_cycle
             else "the burst after reset from the controller in d_cosim, clock-stop leakage, read-back")
    checks = ["meas tran vdd_level find v(vdd) at=1n", "let half = vdd_level / 2",
              "let power = v(vdd) * (0 - i(vvdd)) + v(vwr) * (0 - i(vvwr))",
              *(stop_cycle_checks() if stop_cycle else standby_checks())]
    lines = [f"* Escram {name.replace('_', ' ')}: {title}",
             f"* Generated by scripts/control_waves.py {name}; edit the script, not this file.", "",
             ".param vref_drop=0.2", ".param vref_ohms=2k", "",
             ".include ../cells/escram_column.spice", ".include ../cells/escram_macro.spice", "",
             *supplies(), *reference(), *section("macro"), *macro_instance(), "",
             "* output loads", "* Each q drives about 5 fF, a standard cell's input and its wire.",
             *[f"cload_q{c} q{c} 0 5f" for c in range(COLUMNS)], "",
             *section("latch states"), *macro_latches(), "",
             *section("stored checkerboard"), *checkerboard_ics(), "",
             *cosim_lines(vvp, [f"q{c}" for c in reversed(range(COLUMNS))],
                          row_outputs() + [f"d_b{c}" for c in reversed(range(COLUMNS))] + ["pre_b", "sae", "mark"]),
             ".control",
             "save " + " ".join(["v(vdd)", "v(vwr)", "i(vvdd)", "i(vvwr)", "v(mark)", "v(sae)"]
                                + [f"v(q{c})" for c in range(COLUMNS)]
                                + ([] if stop_cycle else [f"v(xmacro.xcol{c}.xcell{r}_sn)" for r in range(ROWS) for c in range(COLUMNS)])),
             f"tran 0.1n {end:g}n 0 {MAX_STEP_NS:g}n",
             *checks, "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


RESET_END_NS = 700.0           # benches/reset_cosim.sv: reset at 362.5 ns, released at 462.5 ns, row 0 read by 650 ns


def reset_deck():
    """Reset halfway through the write-back of a 0 (design review R8), one column on transistors.

    wbl parks high, so a d_b released before wwl has fallen would write the
    row's 0s toward 1.
    """
    cross = "when v(mark)=$&half cross="
    sn = "xcol.xcell0_sn"
    checks = ["meas tran vdd_level find v(vdd) at=1n", "let half = vdd_level / 2",
              f"meas tran t_reset {cross}1", f"meas tran t_release {cross}2",
              f"meas tran sn_at_reset find v({sn}) at=$&t_reset",
              "* the burst after the release reads row 0 first: the second read of the run",
              "meas tran t_reread when v(sae)=$&half fall=2",
              "let sample = t_reread - 2e-9",
              "let errors = 0", *level_check("sn_released", sn, "t_release", 0),
              *level_check("q_reread", "q", "sample", 0),
              "let sn_at_reset_mv = sn_at_reset * 1000", "let sn_released_mv = sn_released * 1000",
              'echo "sn_at_reset_mv = $&sn_at_reset_mv"', 'echo "sn_released_mv = $&sn_released_mv"',
              'echo "errors = $&errors"']
    ics = [f"v(xcol.xcell{r}_sn)=0" for r in range(ROWS)]
    lines = ["* Escram reset: the controller in d_cosim reset halfway through writing back a 0 of row 0",
             "* Generated by scripts/control_waves.py reset; edit the script, not this file.", "",
             ".param vref_drop=0.2", ".param vref_ohms=2k", ".param wire_scale=1", "",
             ".include ../cells/escram_column.spice", "",
             *supplies(), *reference(), *column_rig(),
             *section("stored data"), "* Every row holds a 0.", *generated.wrap(".ic", ics), "",
             *cosim_lines("escram_reset_cosim.vvp", ["vss"] * (COLUMNS - 1) + ["q"], row_outputs() + ["d_b0", "pre_b", "sae", "mark"]),
             ".control",
             "save " + " ".join(["v(vdd)", "v(mark)", "v(sae)", "v(q)", f"v({sn})", "v(wwl0)", "v(wbl)"]),
             f"tran 0.1n {RESET_END_NS:g}n 0 {MAX_STEP_NS:g}n",
             *checks, "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Retention spread
# -----------------------------------------------------------------------------
def retention_schedule():
    """One cell written to 1, then the clocks stopped for thold."""
    schedule = Schedule(rows=1, columns=1)
    del schedule.waves["sae"]
    schedule.write(0, [1])
    schedule.idle(20.0)
    schedule.hold()
    schedule.idle(1.0)
    return schedule


def single_cell_rig():
    """One cell with its own drivers and precharge, the rest of its row and column lumped."""
    return [*section("cell under test"),
            "xcell wwl wbl rwl rbl vss escram_cell", "",
            *section("drivers"),
            "xwwl wwl_en0 wwl vdd vwr vss escram_wwl_driver",
            "xrwl rwl_b0 rwl vdd vss escram_rwl_driver",
            "xwbl d_b0 wbl vdd vss escram_wbl_driver",
            "xpre pre_b rbl vdd escram_precharge", "",
            *section("the other 15 cells of its row and column"),
            "* Lumped: 15 write gates on wwl, 15 read-access gates on rwl, 15 write",
            "* drains on wbl and 15 read-access drains on rbl, all off.",
            "xload_wwl vss wwl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6.3 l=4 ad=1.83 as=1.83 pd=13.2 ps=13.2",
            "xload_rwl vss rwl vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.6 ps=18.6",
            "xload_wbl wbl vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6.3 l=4 ad=1.83 as=1.83 pd=13.2 ps=13.2",
            "xload_rbl rbl vss vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.6 ps=18.6", "",
            *section("wires"),
            "cwire_wwl wwl 0 {wire_scale*18f}   $ 90 um x 0.2 fF/um",
            "cwire_rwl rwl 0 {wire_scale*18f}   $ 90 um x 0.2 fF/um",
            "cwire_wbl wbl 0 {wire_scale*18f}   $ 90 um x 0.2 fF/um",
            "cwire_rbl rbl 0 {wire_scale*18f}   $ 90 um x 0.2 fF/um", ""]


def retention_deck():
    schedule = retention_schedule()
    checks = [f"meas tran sn_written find v(xcell.sn) at={schedule.seconds(schedule.hold_at):.6e}",
              f"let held_at = thold_seconds + {schedule.end * 1e-9:.6e}",
              "meas tran sn_held find v(xcell.sn) at=$&held_at",
              "let sn_written_mv = sn_written * 1000", "let sn_held_mv = sn_held * 1000",
              "let droop_mv = (sn_written - sn_held) * 1000",
              'echo "sn_written_mv = $&sn_written_mv"', 'echo "sn_held_mv = $&sn_held_mv"',
              'echo "droop_mv = $&droop_mv"']
    lines = ["* Escram retention cell: one cell written to 1 through its drivers, then held",
             "* Generated by scripts/control_waves.py retention_cell; edit the script, not this file.", "",
             ".param wire_scale=1", ".param thold=8m", ".csparam thold_seconds={thold}", "",
             *supplies(), *single_cell_rig(),
             *section("controls"), *source_lines(schedule), "",
             "* The hold sets its own maximum step; the source edges set the breakpoints.",
             f".tran 0.1n {{thold+{(schedule.end + 1) * 1e-9:.6e}}} 0 {HOLD_MAX_STEP_US:g}u", "",
             ".control", "save v(xcell.sn)", "run", *checks, "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Leak current and capacitance of the storage nodes by level
# -----------------------------------------------------------------------------
# Every storage node is forced by a source at one level after another, every
# control at its standby level and wbl at the deck's wbl_park, and the
# source's current is the node's leak. A ramp of the sources then gives each
# node's capacitance. Levels at or above vdd - 20 mV are skipped, and vdd
# itself is the last level.
LEVELS_V = [-0.05, 0.0, 0.02, 0.04, 0.06, 0.08, 0.1, 0.15, 0.2, 0.3, 0.4,
            0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.9]
LEVEL_SETTLE_NS = 100.0        # the node's network settles well inside this
LEVEL_AVERAGE_NS = 100.0       # leak current averaged over this
RAMP_FROM_V = 0.3              # capacitance ramp, from this level to vdd
RAMP_START_NS = 100.0
RAMP_NS = 2000.0
GMIN_LOW = 1e-18               # outside signoff's options, where gmin would set the leak
CAP_LEVELS_FROM_V = 0.4        # capacitance taken at the levels from here up


def forced_nodes(single):
    return ["xcell.sn"] if single else [f"xcol.xcell{row}.sn" for row in range(ROWS)]


def forcing_lines(nodes):
    lines = [*section("forcing"),
             "* One source a storage node, on the node itself: its branch current is solved",
             "* directly, where a series resistor would leave a femtoampere in the rounding",
             "* of two node voltages. A level run holds every node still; the ramp run moves",
             "* them together, so their mutual capacitance carries no current."]
    for index, node in enumerate(nodes):
        lines.append(f"vforce{index} {node} 0 pwl(0 {{level}} {RAMP_START_NS:g}n {{level}} "
                     f"{RAMP_START_NS + RAMP_NS:g}n {{level_end}})")
    return lines + [""]


def level_run(index, level, count):
    """One level run: the level (a number, or $&vdd_value), then each node's leak current (A, out of the node)."""
    end = LEVEL_SETTLE_NS + LEVEL_AVERAGE_NS
    lines = [f"alterparam level = {level}", f"alterparam level_end = {level}", "reset", *gmin_lines(),
             f"tran 1n {end:g}n 0 20n", "rusage time", f'echo "level_{index} = {level}"']
    for node in range(count):
        lines += [f"meas tran current avg i(vforce{node}) from={LEVEL_SETTLE_NS:g}n to={end:g}n",
                  "let leak = -current", f'echo "leak_{node}_{index} = $&leak"']
    return lines


def gmin_lines():
    """gmin lowered after each reset, which restores the deck's options."""
    return ["if gmin_low_value > 0.5", f"  option gmin={GMIN_LOW:g}", "end"]


def levels_control(count):
    """The level runs up to vdd and the ramp."""
    lines = []
    for index, level in enumerate(LEVELS_V):
        lines += [f"if {level} lt vdd_value - 0.02", *["  " + line for line in level_run(index, level, count)], "end"]
    lines += level_run(len(LEVELS_V), "$&vdd_value", count)
    slope = f"((vdd_value - {RAMP_FROM_V}) / {RAMP_NS * 1e-9:g})"
    lines += ["* capacitance: the ramp current over the slope",
              f"alterparam level = {RAMP_FROM_V}", "alterparam level_end = $&vdd_value", "reset", *gmin_lines(),
              f"tran 1n {RAMP_START_NS + RAMP_NS + 10:g}n 0 5n", "rusage time"]
    for index, level in enumerate(LEVELS_V):
        if level < CAP_LEVELS_FROM_V:
            continue
        lines += [f"if {level} lt vdd_value - 0.02",
                  f"  let at = {RAMP_START_NS * 1e-9:g} + ({level} - {RAMP_FROM_V}) / {slope}"]
        for node in range(count):
            lines += [f"  meas tran current find i(vforce{node}) at=$&at",
                      f"  let cap = -current / {slope}", f'  echo "cap_{node}_{index} = $&cap"']
        lines.append("end")
    return lines


def levels_deck(single=False):
    """Leak current and capacitance of every storage node by level, one cell or the column."""
    nodes = forced_nodes(single)
    schedule = Schedule(rows=1 if single else ROWS, columns=1, park=HELD)
    schedule.held_volts = HOLD_D_B
    if single:
        del schedule.waves["sae"]
    name = "retention_cell_levels" if single else "retention_levels"
    what = "one cell with its drivers" if single else "the column"
    lines = [f"* Escram retention levels: {what}, each storage node forced by level, its leak and capacitance",
             f"* Generated by scripts/control_waves.py {name}; edit the script, not this file.", "",
             ".param vref_drop=0.2", ".param vref_ohms=2k", ".param wire_scale=1",
             ".param wbl_park=1", ".param gmin_low=0", ".param level=0", ".param level_end=0",
             ".csparam vdd_value={vdd}", ".csparam gmin_low_value={gmin_low}", ""]
    if single:
        lines += [*supplies(), *single_cell_rig()]
    else:
        lines += [".include ../cells/escram_column.spice", "", *supplies(), *reference(), *column_rig()]
    lines += [*forcing_lines(nodes),
              *section("controls"), "* Every control at its standby level; wbl at wbl_park.",
              *source_lines(schedule), "",
              ".control", "save " + " ".join(f"i(vforce{k})" for k in range(len(nodes))),
              *levels_control(len(nodes)), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Lowest readable level
# -----------------------------------------------------------------------------
LEVEL_STEPS = 12               # bisection steps, 0.3 mV over the starting range
LEVEL_LOW_V = 0.3              # starting bounds of the bisection; vdd is the upper one


def read_level_schedule():
    """A read of a stored 0 to set q low, then a fast read of cell 0."""
    schedule = Schedule(columns=1)
    schedule.read_fast(1, [0])
    schedule.read_fast(0, [1])
    return schedule


def level_rig(schedule, title):
    """The read level's column with cell 0 at sn_start and every other cell at 0."""
    ics = [f"v(xcol.xcell{row}.sn)=0" for row in range(1, ROWS)]
    return [*title, "",
            ".param vref_drop=0.2", ".param vref_ohms=2k", ".param wire_scale=1", ".param sn_start=1", "",
            ".include ../cells/escram_column.spice", "",
            *supplies(), *reference(), *column_rig(),
            *section("stored levels"),
            "* Cell 0 starts at sn_start, every other cell stores 0, so no other cell",
            "* helps rbl down.",
            ".ic v(xcol.xcell0.sn)={sn_start}", *generated.wrap(".ic", ics), "",
            *section("controls"), *source_lines(schedule), ""]


def level_search(stop_ns, sample_ns, started, prefix=""):
    """A bisection of sn_start: the low end read first, then vdd, then halves.

    started is a line that sets started, cell 0's level as its read begins.
    """
    low, high, ends_ok, ic_error = (prefix + name for name in ("low", "high", "ends_ok", "ic_error"))
    return [f"let trial = {LEVEL_LOW_V}",
            "let step = 0",
            f"while step < {LEVEL_STEPS + 2}",
            "  alterparam sn_start = $&trial",
            "  reset",
            f"  tran 0.1n {stop_ns:g}n 0 {MAX_STEP_NS:g}n",
            "  rusage time",
            "  let vdd_level = v(vdd)[0]",
            f"  {started}",
            f"  if abs(started - trial) gt {ic_error}",
            f"    let {ic_error} = abs(started - trial)",
            "  end",
            f"  meas tran q_read find v(q) at={sample_ns:g}n",
            "  let one = q_read gt (vdd_level / 2)",
            "  if step eq 0",
            f"    let {ends_ok} = {ends_ok} + (one eq 0)",
            f"    let {low} = trial",
            "    let trial = vdd_level",
            "  else",
            "    if step eq 1",
            f"      let {ends_ok} = {ends_ok} + one",
            f"      let {high} = trial",
            "    else",
            "      if one",
            f"        let {high} = trial",
            "      else",
            f"        let {low} = trial",
            "      end",
            "    end",
            f"    let trial = ({low} + {high}) / 2",
            "  end",
            "  let step = step + 1",
            "end"]


def level_figures(search, prefix="", suffix=""):
    """Echo the level found by a search whose variables carry prefix, or say why it found none."""
    name = f"read_level{suffix}"
    return [f"if {prefix}ends_ok eq 2",
            f"  let {name}_mv = {prefix}high * 1000",
            f"  let {name}_below_mv = {prefix}low * 1000",
            f'  echo "{name}_mv = $&{name}_mv"',
            f'  echo "{name}_below_mv = $&{name}_below_mv"',
            "else",
            f'  echo "{search}: {LEVEL_LOW_V} V did not read 0 or vdd did not read 1"',
            "end"]


def read_level_deck():
    schedule = read_level_schedule()
    read = schedule.reads[-1]
    title = ["* Escram read level: lowest storage-node level that a fast read still reads as 1",
             "* Generated by scripts/control_waves.py read_level; edit the script, not this file."]
    lines = [*level_rig(schedule, title),
             ".control",
             "save v(vdd) v(q) v(xcol.xcell0.sn)",
             "let vdd_level = 0",
             "let low = 0", "let high = 0", "let ic_error = 0", "let ends_ok = 0",
             "",
             "* ends of the range",
             "* Both ends are read first: the bisection needs a 0 at the low end and a 1",
             "* at vdd.",
             *level_search(schedule.end + 1, read.time, "let started = v(xcol.xcell0.sn)[0]"),
             "let ic_error_mv = ic_error * 1000",
             'echo "ic_error_mv = $&ic_error_mv"',
             *level_figures("read level search"),
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_level_sr_schedule(half_ns=SR_HALF_NS):
    """The read level's two fast reads, then the same two reads at the self-refresh slot."""
    schedule = read_level_schedule()
    schedule.slot(1, read=[0], half_ns=half_ns)
    schedule.slot(0, read=[1], half_ns=half_ns)
    return schedule


def read_level_sr_deck():
    schedule = read_level_sr_schedule()
    fast, slot = schedule.reads[1], schedule.reads[3]
    slot_start = schedule.operations[-1][2]
    title = ["* Escram read level at the self-refresh slot: lowest level read as 1, fast and h = 6 ns",
             "* Generated by scripts/control_waves.py read_level_sr; edit the script, not this file."]
    lines = [*level_rig(schedule, title),
             ".control",
             "save v(vdd) v(q) v(xcol.xcell0.sn)",
             "let vdd_level = 0",
             "let low = 0", "let high = 0", "let ic_error = 0", "let ends_ok = 0",
             "let sr_low = 0", "let sr_high = 0", "let sr_ic_error = 0", "let sr_ends_ok = 0",
             "",
             "* fast read",
             "* The run stops where the read level bench stops, so the slot's reads",
             "* after it change nothing.",
             *level_search(fast.end + 1, fast.time, "let started = v(xcol.xcell0.sn)[0]"),
             "",
             "* self-refresh read",
             "* Cell 0 was read once by the fast read before its slot, so its level",
             "* is checked as the slot begins.",
             *level_search(slot.end + 1, slot.time,
                           f"meas tran started find v(xcol.xcell0.sn) at={slot_start:g}n", prefix="sr_"),
             "",
             "* figures",
             "let ic_error_mv = ic_error * 1000",
             "let ic_error_sr_mv = sr_ic_error * 1000",
             'echo "ic_error_mv = $&ic_error_mv"',
             'echo "ic_error_sr_mv = $&ic_error_sr_mv"',
             *level_figures("fast read level search"),
             *level_figures("self-refresh read level search", prefix="sr_", suffix="_sr"),
             "if (ends_ok + sr_ends_ok) eq 4",
             "  let sr_excess_mv = (sr_high - high) * 1000",
             '  echo "sr_excess_mv = $&sr_excess_mv"',
             "end",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Model droop
# -----------------------------------------------------------------------------
MODEL_PATTERN = [1, 0]          # rows 0 and 1 of the column, as column 0 of the model's rows 0 and 1


def model_hold_schedule():
    """Rows 0 and 1 written at the controller timing, then the clocks stopped for thold."""
    schedule = Schedule(columns=1)
    for row, bit in enumerate(MODEL_PATTERN):
        schedule.write(row, [bit])
    schedule.idle(20.0)
    schedule.hold()
    schedule.idle(1.0)
    return schedule


def model_hold_deck():
    """The column and its drivers through the model bench's write and 8 ms hold, storage nodes saved."""
    schedule = model_hold_schedule()
    nodes = [f"v(xcol.xcell{row}.sn)" for row in range(len(MODEL_PATTERN))] + ["v(thold_probe)"]
    lines = ["* Escram model hold: rows 0 and 1 written through the drivers, then held",
             "* Generated by scripts/control_waves.py model_hold_deck for the model bench.", "",
             ".param vref_drop=0.2", ".param vref_ohms=2k", ".param wire_scale=1", ".param thold=8m", "",
             ".include ../cells/escram_column.spice", "",
             *supplies(), *reference(), *column_rig(),
             *section("controls"), *source_lines(schedule), "",
             "* thold as a node, for the figures script",
             "vthold thold_probe 0 {thold}", "rthold thold_probe 0 1meg", "",
             f".tran 0.1n {{thold+{(schedule.end + 1) * 1e-9:.6e}}} 0 {HOLD_MAX_STEP_US:g}u", "",
             ".control", "save " + " ".join(nodes), "run",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             "wrdata model_hold.dat " + " ".join(nodes), "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Retention monitor
# -----------------------------------------------------------------------------
# The monitor's replica node and every storage node of the column follow one
# level source, so one DC sweep from vdd down gives every leak current by
# level and the trip, where req rises. The nodes hang on the level through
# rforce: 1 Mohm in the sweep, 1 kohm for the capacitance ramp and open for
# the free run, which starts the replica just above the trip and lets it trip,
# and for the re-arm run, which starts it just under the trip and arms it.
MONITOR_SWEEP_LOW_V = 0.8      # under the highest of the corners' lowest readable levels
MONITOR_SWEEP_STEP_V = 0.02    # 10 mV took about 3 times as long and moved sf's guards by 0.06 at most
# The free run lasts the replica's fall by a sweep step and 30 mV at the trip's
# leak: it starts a step above the sweep's trip and trips up to 15 mV under it.
MONITOR_RUN_FALL_V = MONITOR_SWEEP_STEP_V + 0.03
MONITOR_RUN_MIN_US = 200.0     # and at least this, for the detector's own snap
MONITOR_ARM_NS = 50.0          # a write's wordline pulse, twice the write time
MONITOR_ARM_DELAY_US = 2.0     # from the re-arm run's start to arm
MONITOR_SETTLE_US = 10.0       # after arm falls
MONITOR_REARM_BELOW_V = 0.005  # the re-arm run's replica under the trip, so it starts tripped
MONITOR_REARM_STEP_NS = 20.0   # the re-arm run's largest step; the arm pulse's edges are breakpoints
MONITOR_NODES = ["xmon.rep", "xmon.a", "xmon.b", "req"]


def monitor_deck():
    schedule = Schedule(rows=ROWS, columns=1, park=HELD)
    schedule.held_volts = HOLD_D_B
    currents = [f"i(vforce{row})" for row in range(ROWS)] + ["i(vrep_sense)", "i(vmon_vdd)", "i(vmon_vwr)"]
    voltages = ["v(lvl)"] + [f"v({node})" for node in MONITOR_NODES]
    ramp_end = RAMP_START_NS + RAMP_NS
    arm_end = MONITOR_ARM_NS + 0.2
    lines = ["* Escram retention monitor: replica and cell leak by level, the trip, one trip and re-arm",
             "* Generated by scripts/control_waves.py monitor; edit the script, not this file.", "",
             ".param vref_drop=0.2", ".param vref_ohms=2k", ".param wire_scale=1",
             ".param wbl_park=1", ".param gmin_low=0", ".param rforce=1meg", ".param rep_start=0",
             ".param a_start=0", ".param b_start={vdd}",
             ".param t_arm=1", ".csparam vdd_value={vdd}", ".csparam vwr_value={vwr}",
             ".csparam gmin_low_value={gmin_low}", "",
             ".include ../cells/escram_column.spice", ".include ../cells/escram_retention_monitor.spice", "",
             *supplies(), *reference(), *column_rig(),
             *section("monitor"),
             "* On supplies of its own, so that its power is read apart from the column's.",
             "vmon_vdd mon_vdd 0 {vdd}", "vmon_vwr mon_vwr 0 {vwr}",
             "xmon arm req mon_vdd mon_vwr vss escram_retention_monitor",
             "cload_req req 0 5f   $ a standard cell's input and its wire",
             f"varm src_arm 0 pwl(0 0 {{t_arm}} 0 {{t_arm+0.2n}} {{vdd}} {{t_arm+{MONITOR_ARM_NS:g}n}} {{vdd}} "
             f"{{t_arm+{arm_end:g}n}} 0)",
             "rarm src_arm arm 1000", "",
             *section("levels"),
             "* Each node hangs on the level through rforce, because a source on the node",
             "* itself gives its current in steps of a few 1e-18 A. The devices' leak is",
             "* resolved no better than about 3e-18 A a unit (leak_resolution bench), the",
             "* whole leak at 0 C with gmin at 1e-18 S.",
             f"vlevel lvl 0 dc 0 pwl(0 {RAMP_FROM_V} {RAMP_START_NS:g}n {RAMP_FROM_V} {ramp_end:g}n {{vdd}})",
             *[f"vforce{row} feed{row} lvl 0" for row in range(ROWS)],
             *[f"rforce{row} feed{row} xcol.xcell{row}.sn {{rforce}}" for row in range(ROWS)],
             "vrep_sense rep_feed lvl 0", "rforce_rep rep_feed xmon.rep {rforce}", "",
             *section("controls"), "* Every control at its standby level; wbl at wbl_park.",
             *source_lines(schedule), "",
             "* The sweep starts with the detector untripped. The transient runs set its",
             "* state as well as the replica's level, because a bistable operating point",
             "* may land on either side.",
             ".nodeset v(xmon.a)=0 v(xmon.b)={vdd} v(req)=0",
             ".ic v(xmon.rep)={rep_start} v(xmon.a)={a_start} v(xmon.b)={b_start}", "",
             ".control",
             "save " + " ".join(currents + voltages),
             "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             "* Each analysis opens a new plot, and only vectors made before the first",
             "* one (in the const plot) last through them.",
             'echo "vdd_v = $&vdd_value"', 'echo "vwr_v = $&vwr_value"',
             "let half = vdd_value / 2", "let trip_level = 0", "let trip_current = 0", "let rep_cap = 0",
             "let start = 0", "let run = 0", "let below = 0", "let free_energy = 0", "let free_s = 0", "",
             "* leak and supply currents by level, and the trip",
             *gmin_lines(),
             f"dc vlevel $&vdd_value {MONITOR_SWEEP_LOW_V} -{MONITOR_SWEEP_STEP_V:g}",
             "rusage time",
             "wrdata monitor_levels.dat " + " ".join(currents + voltages),
             "meas dc trip_dc when v(req)=$&half rise=1",
             "meas dc trip_leak find i(vrep_sense) at=$&trip_dc",
             "let trip_level = trip_dc", "let trip_current = -trip_leak",
             'echo "trip_dc_v = $&trip_level"', "",
             "* capacitance: the ramp current less the leak, over the slope",
             "alterparam rforce = 1k", f"alterparam rep_start = {RAMP_FROM_V}",
             "alterparam a_start = $&vdd_value", "alterparam b_start = 0", "reset", *gmin_lines(),
             f"tran 1n {ramp_end + 10:g}n 0 5n",
             "rusage time",
             "wrdata monitor_ramp.dat " + " ".join(currents[:ROWS + 1]) + " v(lvl)",
             f"let ramp_slope = (vdd_value - {RAMP_FROM_V}) / {RAMP_NS * 1e-9:g}",
             'echo "ramp_slope = $&ramp_slope"',
             f"let trip_at = {RAMP_START_NS * 1e-9:g} + (trip_level - {RAMP_FROM_V}) / ramp_slope",
             "meas tran trip_ramp find i(vrep_sense) at=$&trip_at",
             "let rep_cap = -trip_ramp / ramp_slope", "",
             "* free run to the trip",
             "* From one step of the sweep above its trip, which the sweep found untripped.",
             f"let start = trip_level + {MONITOR_SWEEP_STEP_V:g}",
             f"let run = rep_cap * {MONITOR_RUN_FALL_V:g} / trip_current"
             f" + {MONITOR_RUN_MIN_US * 1e-6:g}",
             "* arm stays low for twice the run, since a slow replica outlasts the",
             "* default 1 s",
             "let arm_late = run * 2",
             "alterparam rforce = 1e18", "alterparam rep_start = $&start", "alterparam t_arm = $&arm_late",
             "alterparam a_start = 0", "alterparam b_start = $&vdd_value", "reset", *gmin_lines(),
             "* Gear integration: trapezoidal rang at 2 uA on the supplies after arm,",
             "* which the energy integral would take for a draw.",
             "option method=gear",
             "tran 1u $&run 0 $&run",
             "rusage time",
             "meas tran trip_t when v(req)=$&half rise=1",
             "meas tran trip_rep find v(xmon.rep) at=$&trip_t",
             "meas tran charge_vdd integ i(vmon_vdd)",
             "meas tran charge_vwr integ i(vmon_vwr)",
             "let free_energy = -(vdd_value * charge_vdd + vwr_value * charge_vwr)",
             "let free_s = time[length(time) - 1]",
             'echo "trip_s = $&trip_t"',
             "* The detector lags a falling replica, most when cold, so the trip that",
             "* counts is the free run's.",
             'echo "trip_v = $&trip_rep"', "",
             "* re-arm: a short run, because after a quiet stretch of seconds ngspice",
             "* merges the arm pulse's breakpoints and the boost is lost. It keeps",
             "* signoff's gmin, whose 1.5 fA a junction moves nothing in 12 us, because",
             "* at 1e-18 S the tripped detector's operating point may not converge.",
             f"let below = trip_rep - {MONITOR_REARM_BELOW_V:g}",
             f"alterparam rep_start = $&below", f"alterparam t_arm = {MONITOR_ARM_DELAY_US:g}u",
             "alterparam a_start = $&vdd_value", "alterparam b_start = 0", "reset",
             "option method=gear",
             f"tran 1n {MONITOR_ARM_DELAY_US + (arm_end * 1e-3) + MONITOR_SETTLE_US:g}u 0 {MONITOR_REARM_STEP_NS:g}n",
             "rusage time",
             "let last = length(time) - 1",
             "let rearm_v = v(xmon.rep)[last]", "let req_start = v(req)[0]", "let req_end = v(req)[last]",
             "meas tran charge_vdd integ i(vmon_vdd)",
             "meas tran charge_vwr integ i(vmon_vwr)",
             "let free_energy = free_energy - (vdd_value * charge_vdd + vwr_value * charge_vwr)",
             "let free_s = free_s + time[last]",
             'echo "req_start_v = $&req_start"',
             'echo "rearm_v = $&rearm_v"', 'echo "req_end_v = $&req_end"',
             'echo "free_s = $&free_s"', 'echo "free_energy_j = $&free_energy"',
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Self-refresh bench
# -----------------------------------------------------------------------------
# escram_logic in d_cosim through one self-refresh (benches/sr_cosim.sv), its
# marks by crossing of v(mark)
SR_MARKS = {"handed": 1, "tripped": 2, "burst_over": 3, "settled": 4}
SR_END_US = 80.0               # a bound only: the run stops once the logic is done
SR_MAX_STEP_NS = 25.0
SR_ERROR_BITS = 9

# Each block on a supply of its own, so that its power is read apart
SR_MACRO_SUPPLIES = {"columns": "col_vdd", "wwl_vdd": "wwl_vdd", "wwl_vwr": "wwl_vwr", "rwl": "rwl_vdd"}
SR_SOURCES = {"vcol": ("col_vdd", "vdd"), "vwwl_vdd": ("wwl_vdd", "vdd"), "vwwl_vwr": ("wwl_vwr", "vwr"),
              "vrwl": ("rwl_vdd", "vdd"), "vosc": ("osc_vdd", "vdd"), "vmon_vdd": ("mon_vdd", "vdd"),
              "vmon_vwr": ("mon_vwr", "vwr"), "vref_supply": ("ref_vdd", "vdd")}


def sr_outputs():
    """escram_sr_cosim's output ports one after the other, MSB first."""
    return (row_outputs() + [f"d_b{c}" for c in reversed(range(COLUMNS))] + ["pre_b", "sae"]
            + [f"err{k}" for k in reversed(range(SR_ERROR_BITS))] + ["done", "pull", "mark", "vref_en", "arm", "osc_en"])


def sr_logic_lines():
    inputs = ["clk_in", "osc_clk", "req"] + [f"q{c}" for c in reversed(range(COLUMNS))]
    digital_in = [f"d{name}" for name in inputs]
    outputs = sr_outputs()
    digital_out = [f"d{name}" for name in outputs]
    lines = [*section("logic"),
             "* escram_logic runs in Icarus (make cosim). Each d_cosim port holds at most",
             "* 32 bits, since ivlng passes one VPI word a port. The controller's 20 MHz",
             "* clock comes from here, so that its edges are breakpoints of the steps.",
             f"vclk clk_in 0 pulse(0 {{vdd}} {HALF_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n {HALF_NS - EDGE_NS:g}n {PERIOD_NS:g}n)",
             f'.model logic d_cosim simulation="ivlng" sim_args=["{COSIM_DIR}/escram_sr_cosim.vvp"]',
             *BRIDGE_MODELS,
             "* req reaches the logic 20 ns after it crosses, once the detector has",
             "* snapped. The logic answers at once, and ngspice cut its steps through",
             "* the snap back behind the time that the logic had already run to.",
             ".model to_digital_late adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20n fall_delay=20n",
             *generated.wrap("asense [", [name for name in inputs if name != "req"] + ["]", "["]
                             + [name for name in digital_in if name != "dreq"] + ["]", "to_digital"]),
             "areq [ req ] [ dreq ] to_digital_late",
             *generated.wrap("alogic [", digital_in + ["]", "["] + digital_out + ["]", "logic"]),
             *generated.wrap("adrive [", digital_out + ["]", "["] + [f"src_{name}" for name in outputs] + ["]", "to_analog"])]
    return lines + output_drives(outputs) + [""]


def reference_divider():
    """The system's reference: a divider whose source impedance is the 10 kohm that the datasheet
    allows, its top branch conducting in proportion to vref_en, so that it opens smoothly."""
    return [*section("reference"),
            "* The system's reference, on only while vref_en is high: a divider whose",
            "* source impedance is the 10 kohm that the datasheet allows. Its top branch",
            "* conducts in proportion to vref_en, so it opens over vref_en's edge.",
            ".param ref_top_siemens={(vdd-vref_drop)/(vref_ohms*vdd)}",
            "bref_top ref_vdd vref i=(v(ref_vdd)-v(vref))*ref_top_siemens*v(vref_en)/vdd",
            "rref_bottom vref 0 {vref_ohms*vdd/vref_drop}", ""]


def sr_checkerboard_ics():
    ics = [f"v(xcol{c}.xcell{r}_sn)={{vdd*{bit}}}" for r in range(ROWS) for c, bit in enumerate(checkerboard(r))]
    return generated.wrap(".ic", ics)


def each_supply(sources, body):
    """A foreach loop a supply level over the sources on it, body run with the source's power as power."""
    lines = []
    for level in ("vdd", "vwr"):
        names = [name for name, (_, supply) in sources.items() if supply == level]
        lines += [f"foreach name {' '.join(names)}", f"  let power = {level}_value * (0 - i($name))",
                  *[f"  {line}" for line in body], "end"]
    return lines


def sr_checks():
    lines = ["let half = vdd_value / 2",
             *[f"meas tran t_{name} when v(mark)=$&half cross={number}" for name, number in SR_MARKS.items()],
             "let burst_s = t_settled - t_tripped",
             'echo "burst_s = $&burst_s"', "",
             "* each supply's energy from the trip until the macro has settled after the burst"]
    lines += each_supply(SR_SOURCES, ["meas tran gross integ power from=$&t_tripped to=$&t_settled",
                                      "let energy = gross * 1e12",
                                      'echo "burst_{$name}_pj = $&energy"'])
    lines += ["",
              "* every storage node after the burst, on its side of half the supply",
              "let stored_errors = 0",
              *stored_checks("t_settled", macro="", counter="stored_errors"), "",
              "* write-backs of both bursts, counted by the logic",
              "let last = length(time) - 1",
              "let written_errors = 0",
              "let weight = 1",
              "let bit = 0",
              f"while bit < {SR_ERROR_BITS}",
              "  set node = err{$&bit}",
              "  let level = v($node)",
              "  let written_errors = written_errors + weight * (level[last] gt half)",
              "  let weight = weight * 2",
              "  let bit = bit + 1",
              "end",
              "let unfinished = v(done)[last] lt half",
              f"let errors = stored_errors + written_errors + {ROWS * COLUMNS} * unfinished",
              'echo "stored_errors = $&stored_errors"', 'echo "written_errors = $&written_errors"',
              'echo "unfinished = $&unfinished"', 'echo "errors = $&errors"']
    return lines


def sr_deck():
    supplies = [f"{name} {node} 0 {{{level}}}" for name, (node, level) in SR_SOURCES.items()]
    saved = ([f"i({name})" for name in SR_SOURCES] + ["v(mark)", "v(done)"]
             + [f"v(err{k})" for k in range(SR_ERROR_BITS)]
             + [f"v(xcol{c}.xcell{r}_sn)" for r in range(ROWS) for c in range(COLUMNS)])
    lines = ["* Escram self-refresh: escram_logic in d_cosim through one self-refresh of the macro, "
             "monitor and oscillator on transistors",
             "* Generated by scripts/control_waves.py sr; edit the script, not this file.", "",
             ".param vref_drop=0.2", ".param vref_ohms=10k", ".param pull_drop=0.75",
             ".csparam vdd_value={vdd}", ".csparam vwr_value={vwr}", "",
             ".include ../cells/escram_column.spice", "",
             *section("supplies"),
             "* One source a block, so that each block's power is read apart.",
             *supplies, "vvss vss 0 0", "",
             *reference_divider(),
             *section("macro"), *macro_body(SR_MACRO_SUPPLIES), "",
             "* output loads", "* Each q drives about 5 fF, a standard cell's input and its wire.",
             *[f"cload_q{c} q{c} 0 5f" for c in range(COLUMNS)], "",
             *section("latch states"), *macro_latches(), "",
             *section("stored checkerboard"), *sr_checkerboard_ics(), "",
             *section("oscillator and monitor"),
             "xosc osc_en osc_clk osc_vdd vss escram_refresh_osc",
             "cload_osc osc_clk 0 5f   $ the sequencer's clock tree input",
             "xmon arm req mon_vdd mon_vwr vss escram_retention_monitor",
             "cload_req req 0 5f   $ a standard cell's input and its wire", "",
             "* While pull is high the replica is pulled through 10 kohm to well below",
             "* its trip at every corner (0.35 to 0.54 V under vdd), standing in for the",
             "* period's slow approach, which the monitor bench times. A switch model",
             "* that opens in one step stalled the Newton iterations at the trip.",
             "vpull pull_level 0 {vdd-pull_drop}",
             "bpull xmon.rep pull_level i=(v(xmon.rep)-v(pull_level))*1e-4*v(pull)/vdd", "",
             *sr_logic_lines(),
             *BYPASS,
             ".control",
             "save " + " ".join(saved),
             "* done rises to vdd; 1.5 V is above half of every corner's vdd and below the lowest vdd",
             "stop when v(done) > 1.5",
             f"tran 1n {SR_END_US:g}u 0 {SR_MAX_STEP_NS:g}n",
             *sr_checks(), "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Parked leakage of the same blocks: no logic, every control at its standby
# level from a source, the oscillator stopped and the reference off
SR_LEAK_END_US = 200.0
SR_LEAK_STEP_US = 2.0
SR_LEAK_WINDOWS_US = {"early": (100.0, 150.0), "late": (150.0, 200.0)}
SR_PARKED = {"wwl_en": "0", "rwl_b": "{vdd}", "d_b": "0", "pre_b": "0", "sae": "0"}


def sr_leak_deck():
    sources = {name: value for name, value in SR_SOURCES.items() if not name.startswith("vmon")}
    controls = ([f"wwl_en{r}" for r in range(ROWS)] + [f"rwl_b{r}" for r in range(ROWS)]
                + [f"d_b{c}" for c in range(COLUMNS)] + ["pre_b", "sae"])
    control_lines = []
    for name in controls:
        base = name.rstrip("0123456789")
        control_lines += [f"v{name} src_{name} 0 {SR_PARKED[base]}", f"r{name} src_{name} {name} {DRIVE_OHMS[base]}"]
    windows = []
    for window, (start, end) in SR_LEAK_WINDOWS_US.items():
        windows += each_supply(sources, [f"meas tran leak avg power from={start:g}u to={end:g}u",
                                         "let leak_nw = leak * 1e9",
                                         f'echo "leak_{window}_{{$name}}_nw = $&leak_nw"'])
    lines = ["* Escram parked leakage: the macro's blocks, the oscillator and the reference, "
             "each on its own supply, between self-refresh bursts",
             "* Generated by scripts/control_waves.py sr_leak; edit the script, not this file.", "",
             ".param vref_drop=0.2", ".param vref_ohms=10k",
             ".csparam vdd_value={vdd}", ".csparam vwr_value={vwr}", "",
             ".include ../cells/escram_column.spice", "",
             *section("supplies"),
             *[f"{name} {node} 0 {{{level}}}" for name, (node, level) in sources.items()], "vvss vss 0 0", "",
             *reference_divider(), "* Off, as between bursts.", "vvref_en vref_en 0 0", "",
             *section("macro"), *macro_body(SR_MACRO_SUPPLIES), "",
             "* output loads", *[f"cload_q{c} q{c} 0 5f" for c in range(COLUMNS)], "",
             *section("latch states"),
             "* Every output latch held low through the operating point. At ss a",
             "* .nodeset left each one at its metastable point, 0.73 V, drawing 3.4 uW,",
             "* and with nothing switching here no step ever tips it.",
             *generated.wrap(".ic", [f"v(q{c})=0" for c in range(COLUMNS)]), "",
             *section("stored checkerboard"), *sr_checkerboard_ics(), "",
             *section("oscillator"),
             "vosc_en osc_en 0 0",
             "xosc osc_en osc_clk osc_vdd vss escram_refresh_osc",
             "cload_osc osc_clk 0 5f", "",
             *section("controls"),
             "* Every control at its standby level, wbl parked high.",
             *control_lines, "",
             *BYPASS,
             ".control",
             "save " + " ".join(f"i({name})" for name in sources),
             f"tran 1u {SR_LEAK_END_US:g}u 0 {SR_LEAK_STEP_US:g}u",
             *windows, "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


DECKS = {"standby": (standby_deck, "benches/standby.sp"),
         "stop_cycle": (lambda: standby_deck(stop_cycle=True), "benches/stop_cycle.sp"),
         "reset": (reset_deck, "benches/reset_write.sp"),
         "pattern": (pattern_deck, "benches/pattern.sp"),
         "hold": (hold_deck, "benches/hold.sp"),
         "column_hold": (lambda: hold_deck(drivers=False), "benches/column_hold.sp"),
         "write": (write_deck, "benches/write.sp"),
         "write_sr": (lambda: write_deck(write_sr_schedule(), WRITE_SR_TITLE), "benches/write_sr.sp"),
         "retention_cell": (retention_deck, "benches/retention_cell.sp"),
         "read_level": (read_level_deck, "benches/read_level.sp"),
         "read_level_sr": (read_level_sr_deck, "benches/read_level_sr.sp"),
         "retention_levels": (levels_deck, "benches/retention_levels.sp"),
         "retention_hold": (full_hold_deck, "benches/retention_hold.sp"),
         "retention_cell_levels": (lambda: levels_deck(single=True), "benches/retention_cell_levels.sp"),
         "monitor": (monitor_deck, "benches/monitor.sp"),
         "sr": (sr_deck, "benches/sr.sp"),
         "sr_leak": (sr_leak_deck, "benches/sr_leak.sp")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("deck", nargs="?", choices=sorted(DECKS))
    parser.add_argument("--out")
    parser.add_argument("--check", action="store_true", help="compare the committed decks with fresh output")
    options = parser.parse_args(argv)
    chosen = [options.deck] if options.deck else sorted(DECKS)
    files = {Path(options.out or DECKS[name][1]): DECKS[name][0]() for name in chosen}
    return generated.write_or_check(files, options.check, "control_waves")


if __name__ == "__main__":
    sys.exit(main())
