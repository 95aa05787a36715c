#!/usr/bin/env python3
# =============================================================================
# monitor_figures.py    retention monitor period, guard and power
# =============================================================================
"""Figures of the monitor bench from the files that its deck writes.

    monitor_figures.py [FOLDER]
    monitor_figures.py table BENCH_FOLDER

FOLDER (default $SIGNOFF_DIR) holds run.log and the deck's monitor_levels.dat
(DC sweep of the level from vdd down), monitor_trip.dat (the finer sweep
through the trip) and monitor_ramp.dat (capacitance ramp). The period is the
replica's fall from its re-armed level to the trip, the cell's retention the
worst storage node's fall from the same level to the lowest readable level,
each the integral of C(V) / I(V) dV. A missing file, column or figure, a
replica that never trips or is not re-armed, exits 1. The table command
prints the figures of every run under a bench folder of signoff sim, one run
a line, from each run's post.log.
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import retention  # noqa: E402

ROWS = 16

# The highest of the five corners' lowest readable levels, fs at 0 C and
# 1.62 V: 841.08 mV (Crossings, Lowest readable level). A cell is counted as
# lost when it falls below it at any corner.
READ_LEVEL_V = 0.84108

# The 4.5 sigma storage node's retention over the nominal column's, wbl parked
# high at sf, 70 C: 20 mismatch samples of the extracted column (datasheet,
# Retention to failure; make retention-table on 8c3282c).
TAIL_FACTOR = 0.9913

SWEEP_STEP_V = 0.02            # the deck's DC sweep, whose trip falls between two steps
RAMP_START_S = 100e-9          # the deck's capacitance ramp
RAMP_END_S = 2100e-9
CAP_STEP_V = 0.02              # capacitance read every 20 mV of the ramp
CAP_MARGIN_V = 0.02            # and not within this of its ends

# ngspice goes on after an operating point that it could not find, from
# whatever state it reached, so a run that logs one gives no figures.
FAILED_RUN = ("could not be simulated", "timestep too small")


class MonitorError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------
def load(path):
    """Columns of a wrdata file with wr_singlescale and wr_vecnames, in the file's order."""
    path = Path(path)
    if not path.exists():
        raise MonitorError(f"{path} does not exist")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MonitorError(f"{path} holds fewer than two rows")
    names = [name.lower() for name in lines[0].split()]
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise MonitorError(f"{path}, line {number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MonitorError(f"{path}, line {number}: not a number in '{line.strip()[:60]}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MonitorError(f"{path}, line {number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    return names[0], columns


def wanted(columns, name, path):
    if name not in columns:
        raise MonitorError(f"{path}: no column {name}")
    return columns[name]


def log_figure(values, name, path):
    if name not in values:
        raise MonitorError(f"{path}: no {name}")
    return values[name]


# -----------------------------------------------------------------------------
# Curves
# -----------------------------------------------------------------------------
def leak_curve(levels, currents, above=None):
    """[(V, A out of the node)] by rising level; a source's current into its + side is the node's outflow, negated."""
    points = sorted((level, -current) for level, current in zip(levels, currents)
                    if above is None or level > above)
    if len(points) < retention.MIN_LEVELS:
        raise MonitorError(f"{len(points)} levels, fewer than {retention.MIN_LEVELS}")
    return points


def cap_curve(time, levels, currents, leak):
    """[(V, F)] from the ramp: the source's push into the node less its leak, over the slope."""
    inside = [(t, v, -i) for t, v, i in zip(time, levels, currents) if RAMP_START_S < t < RAMP_END_S]
    if len(inside) < 2:
        raise MonitorError("the ramp holds fewer than two points")
    slope = (inside[-1][1] - inside[0][1]) / (inside[-1][0] - inside[0][0])
    if slope <= 0:
        raise MonitorError("the ramp does not rise")
    low, high = inside[0][1] + CAP_MARGIN_V, inside[-1][1] - CAP_MARGIN_V
    points = []
    level = low
    for _ in range(1000):
        if level > high:
            break
        pushed = retention.interpolated([(v, i) for _, v, i in inside], level)
        farads = (pushed - retention.interpolated(leak, level)) / slope
        if farads <= 0:
            raise MonitorError(f"capacitance at {level:.3f} V is not positive")
        points.append((level, farads))
        level += CAP_STEP_V
    if len(points) < 2:
        raise MonitorError("the ramp gives fewer than two capacitance points")
    return points


def energy_of_fall(leak, cap, power, high, low, intervals=retention.INTERVALS):
    """Joules drawn while a node falls from high to low: the integral of P(V) C(V) / I(V) dV."""
    width = (high - low) / intervals
    joules = 0.0
    for k in range(intervals):
        voltage = low + (k + 0.5) * width
        joules += retention.interpolated(power, voltage) * retention.interpolated(cap, voltage) * width \
            / retention.interpolated(leak, voltage)
    return joules


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def figures(folder):
    folder = Path(folder)
    log = folder / "run.log"
    values = retention.log_values(log)
    for line in log.read_text(errors="replace").splitlines():
        if any(failure in line for failure in FAILED_RUN):
            raise MonitorError(f"{log}: {line.strip()}")
    trip = log_figure(values, "trip_v", log)
    if trip > log_figure(values, "trip_dc_v", log) + SWEEP_STEP_V:
        raise MonitorError(f"{log}: the free run tripped more than a sweep step above the DC sweep's trip")
    rearmed = log_figure(values, "rearm_v", log)
    vdd = log_figure(values, "vdd_v", log)
    vwr = log_figure(values, "vwr_v", log)
    if log_figure(values, "req_start_v", log) < vdd / 2:
        raise MonitorError(f"{log}: the re-arm run did not start tripped")
    if log_figure(values, "req_end_v", log) > vdd / 2:
        raise MonitorError(f"{log}: req is still high after arm")
    log_figure(values, "trip_s", log)
    free_s = log_figure(values, "free_s", log)
    free_energy = log_figure(values, "free_energy_j", log)
    if not READ_LEVEL_V < trip < rearmed <= vdd + 1e-6:
        raise MonitorError(f"{log}: trip {trip:.4f} V and re-armed level {rearmed:.4f} V do not fit between "
                           f"the read level {READ_LEVEL_V:.4f} V and vdd {vdd:.4f} V")

    path = folder / "monitor_levels.dat"
    scale, columns = load(path)
    levels = columns[scale]
    power = sorted((level, -(vdd * i_vdd + vwr * i_vwr)) for level, i_vdd, i_vwr, req
                   in zip(levels, wanted(columns, "i(vmon_vdd)", path), wanted(columns, "i(vmon_vwr)", path),
                          wanted(columns, "v(req)", path)) if req < vdd / 2)
    rep_leak = leak_curve(levels, wanted(columns, "i(vrep_sense)", path))
    cell_leaks = [leak_curve(levels, wanted(columns, f"i(vforce{row})", path)) for row in range(ROWS)]

    path = folder / "monitor_ramp.dat"
    scale, ramp = load(path)
    time, ramp_levels = ramp[scale], wanted(ramp, "v(lvl)", path)
    rep_cap = cap_curve(time, ramp_levels, wanted(ramp, "i(vrep_sense)", path), rep_leak)
    cell_caps = [cap_curve(time, ramp_levels, wanted(ramp, f"i(vforce{row})", path), cell_leaks[row])
                 for row in range(ROWS)]

    period = retention.fall_time(rep_leak, rep_cap, rearmed, trip)
    cells = [retention.fall_time(leak, cap, rearmed, READ_LEVEL_V) for leak, cap in zip(cell_leaks, cell_caps)]
    worst = min(range(ROWS), key=cells.__getitem__)
    approach = energy_of_fall(rep_leak, rep_cap, power, rearmed, trip)
    return {"period_ms": period * 1e3, "retention_cell_ms": cells[worst] * 1e3, "retention_row": worst,
            "guard": TAIL_FACTOR * cells[worst] / period,
            "power_nw": (approach + free_energy) / (period + free_s) * 1e9,
            "approach_nw": approach / period * 1e9, "trip_mv": trip * 1e3, "rearm_mv": rearmed * 1e3,
            "rep_cap_ff": retention.interpolated(rep_cap, trip) * 1e15}


# -----------------------------------------------------------------------------
# Table of runs
# -----------------------------------------------------------------------------
TABLE_FIGURES = ["trip_mv", "rearm_mv", "period_ms", "retention_cell_ms", "guard", "power_nw"]


def run_figures(folder):
    """The figures that this script printed into a run's post.log."""
    path = Path(folder) / "post.log"
    values = retention.log_values(path)
    missing = [name for name in TABLE_FIGURES if name not in values]
    if missing:
        raise MonitorError(f"{path}: no {', '.join(missing)}")
    return values


def table_lines(bench_folder):
    """A line a run, and the number of runs that gave no figures, each named on its line."""
    bench_folder = Path(bench_folder)
    if not bench_folder.is_dir():
        raise MonitorError(f"{bench_folder} is not a folder")
    runs = sorted(path for path in bench_folder.iterdir() if path.is_dir())
    if not runs:
        raise MonitorError(f"{bench_folder} holds no runs")
    lines = ["run".ljust(32) + "".join(name.rjust(19) for name in TABLE_FIGURES)]
    failed = 0
    for run in runs:
        try:
            values = run_figures(run)
        except (MonitorError, retention.RetentionError) as error:
            lines.append(run.name.ljust(32) + f"  no figures: {error}")
            failed += 1
            continue
        lines.append(run.name.ljust(32) + "".join(f"{values[name]:19.6g}" for name in TABLE_FIGURES))
    return lines, failed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["table"]:
            if len(argv) != 2:
                raise MonitorError("table takes one bench folder")
            lines, failed = table_lines(argv[1])
            print("\n".join(lines))
            if failed:
                print(f"monitor_figures: {failed} runs gave no figures", file=sys.stderr)
            return 1 if failed else 0
        folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
        found = figures(folder)
    except (MonitorError, retention.RetentionError) as error:
        print(f"monitor_figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
