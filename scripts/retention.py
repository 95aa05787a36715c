#!/usr/bin/env python3
# =============================================================================
# retention.py    retention to failure from leak currents by level
# =============================================================================
"""Retention of held 1s and the level of held 0s, from forced-level runs.

    retention.py table NAME=LEVELS,READ_LEVEL,WRITE ...
    retention.py spread --read-level LOG --write LOG --nominal LOG FOLDER
    retention.py check --levels LOG --read-level LOG --write LOG --hold DATA

LEVELS is the run log of a retention_levels or retention_cell_levels deck,
which prints level_K, leak_N_K (A out of node N at level K) and cap_N_K (F).
READ_LEVEL is a read_level bench log (read_level_mv), WRITE a write bench log
(deficit_mv: the lowest written 1 is vdd less it). A 1 is held from the
lowest written 1 down to the lowest readable level, t = integral of
C(V) / I(V) dV; a held 0 rises to the level where its leak current changes
sign. A missing run, figure or level, or a leak that does not flow out of the
node over the range, exits 1.
"""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import read_figures as figures  # noqa: E402

SIGMAS = 4.5
INTERVALS = 2000                 # integration steps over the held range
MIN_LEVELS = 8                   # level runs that a node must have
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class RetentionError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------
def log_values(path):
    """Every 'name = number' line of a run log; a line of that shape with no number fails."""
    path = Path(path)
    if not path.exists():
        raise RetentionError(f"{path} does not exist")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if not math.isfinite(value):
            raise RetentionError(f"{path}: {match.group(1)} is {value}")
        values[match.group(1)] = value
    return values


def one_value(path, name):
    values = log_values(path)
    if name not in values:
        raise RetentionError(f"{path}: no {name}")
    return values[name]


def curves(path):
    """Per node, its leak curve [(V, A)] and capacitance curve [(V, F)], levels rising."""
    values = log_values(path)
    levels = {int(key[6:]): value for key, value in values.items() if re.fullmatch(r"level_\d+", key)}
    if len(levels) < MIN_LEVELS:
        raise RetentionError(f"{path}: {len(levels)} levels, fewer than {MIN_LEVELS}")
    nodes = sorted({int(match[1]) for key in values if (match := re.fullmatch(r"leak_(\d+)_\d+", key))})
    if not nodes or nodes != list(range(len(nodes))):
        raise RetentionError(f"{path}: leak currents of nodes {nodes}, not 0 to N-1")
    order = sorted(levels, key=levels.get)
    if any(levels[b] - levels[a] < 1e-6 for a, b in zip(order, order[1:])):
        raise RetentionError(f"{path}: two level runs at the same level")
    found = []
    for node in nodes:
        leak, cap = [], []
        for index in order:
            key = f"leak_{node}_{index}"
            if key not in values:
                raise RetentionError(f"{path}: no {key} for level {levels[index]:g} V")
            leak.append((levels[index], values[key]))
            if f"cap_{node}_{index}" in values:
                cap.append((levels[index], values[f"cap_{node}_{index}"]))
        if len(cap) < 2 or any(farads <= 0 for _, farads in cap):
            raise RetentionError(f"{path}: node {node} has {len(cap)} capacitance points, or one not positive")
        found.append((leak, cap))
    return found


def top_level(path):
    """The highest level forced, vdd."""
    values = log_values(path)
    levels = [value for key, value in values.items() if re.fullmatch(r"level_\d+", key)]
    if not levels:
        raise RetentionError(f"{path}: no levels")
    return max(levels)


# -----------------------------------------------------------------------------
# Curves
# -----------------------------------------------------------------------------
def interpolated(points, voltage):
    """Linear between points, held at the ends."""
    if voltage <= points[0][0]:
        return points[0][1]
    for (v0, y0), (v1, y1) in zip(points, points[1:]):
        if voltage <= v1:
            return y0 + (y1 - y0) * (voltage - v0) / (v1 - v0)
    return points[-1][1]


def fall_time(leak, cap, high, low, intervals=INTERVALS):
    """Seconds for a node to fall from high to low: the integral of C(V) / I(V) dV."""
    if high <= low:
        raise RetentionError(f"the start ({high:.4f} V) is not above the end ({low:.4f} V)")
    if low < leak[0][0] or high > leak[-1][0] + 1e-9:
        raise RetentionError(f"{low:.3f} to {high:.3f} V is outside the levels run, "
                             f"{leak[0][0]:.3f} to {leak[-1][0]:.3f} V")
    width = (high - low) / intervals
    seconds = 0.0
    for k in range(intervals):
        voltage = low + (k + 0.5) * width
        current = interpolated(leak, voltage)
        if current <= 0:
            raise RetentionError(f"no leak out of the node at {voltage:.3f} V ({current:.3g} A)")
        seconds += interpolated(cap, voltage) * width / current
    return seconds


def zero_level(leak):
    """The level where a held 0 stops rising: the first sign change of the leak from into to out of the node."""
    for (v0, i0), (v1, i1) in zip(leak, leak[1:]):
        if i0 < 0 <= i1:
            return v0 + (v1 - v0) * (-i0) / (i1 - i0)
    if leak[0][1] >= 0:
        return leak[0][0]
    raise RetentionError("the leak flows into the node at every level: a held 0 has no resting level")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def held_range(read_log, write_log, vdd):
    """(lowest written 1, lowest readable level), V."""
    written = vdd - one_value(write_log, "deficit_mv") * 1e-3
    readable = one_value(read_log, "read_level_mv") * 1e-3
    if not 0 < readable < written <= vdd + 1e-9:
        raise RetentionError(f"readable level {readable:.4f} V and written 1 {written:.4f} V do not fit under "
                             f"vdd {vdd:.4f} V")
    return written, readable


def case_figures(levels_log, read_log, write_log):
    """Retention of every node's 1, the worst, and the highest resting level of a 0."""
    nodes = curves(levels_log)
    written, readable = held_range(read_log, write_log, top_level(levels_log))
    times = [fall_time(leak, cap, written, readable) for leak, cap in nodes]
    zeros = [zero_level(leak) for leak, _ in nodes]
    worst = min(range(len(times)), key=times.__getitem__)
    return {"written_mv": written * 1e3, "read_level_mv": readable * 1e3,
            "retention_s": times[worst], "retention_node": worst,
            "retention_best_s": max(times), "zero_level_mv": max(zeros) * 1e3,
            "times": times, "zeros": zeros}


def spread(times, nominal):
    """Statistics of retention times under mismatch, lognormal, and the 4.5 sigma time over the nominal one."""
    if len(times) < 2:
        raise RetentionError(f"{len(times)} retention times give no spread")
    if nominal <= 0 or min(times) <= 0:
        raise RetentionError("a retention time is not positive")
    logs = [math.log(time) for time in times]
    mean = sum(logs) / len(logs)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in logs) / (len(logs) - 1))
    tail = math.exp(mean - SIGMAS * sigma)
    return {"count": len(times), "nominal_s": nominal, "median_s": math.exp(mean), "log_sigma": sigma,
            "worst_s": min(times), "best_s": max(times), "tail_s": tail, "tail_factor": tail / nominal}


def sample_logs(folder):
    """The run logs of a bench folder's mismatch samples, by sample number, 1 to N without a gap."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RetentionError(f"{folder} is not a folder")
    logs = {}
    for run in folder.iterdir():
        match = re.search(r"_sample_(\d+)$", run.name)
        if match:
            logs[int(match.group(1))] = run / "run.log"
    if not logs or sorted(logs) != list(range(1, len(logs) + 1)):
        raise RetentionError(f"{folder}: samples {sorted(logs)[:3]}... are not 1 to N")
    return logs


def hold_check(data_path, levels_log, read_log, write_log):
    """A full hold against the prediction: each 1's time to the readable level and each 0's highest level."""
    columns = figures.load(data_path)
    time = figures.time_axis(columns)
    thold = figures.column(columns, "thold_probe")[0]
    nodes = curves(levels_log)
    written, readable = held_range(read_log, write_log, top_level(levels_log))
    start = max(time[0], time[-1] - thold)
    rows = []
    for row, (leak, cap) in enumerate(nodes):
        sn = figures.column(columns, f"xcol.xcell{row}.sn")
        level = figures.value_at(time, sn, start)
        if level > readable + 0.1:
            crossed = figures.crossing(time, sn, readable, start, time[-1], rising=False)
            if crossed is None:
                raise RetentionError(f"row {row}'s 1 did not reach {readable:.3f} V in the hold")
            rows.append(("one", row, crossed - start, fall_time(leak, cap, level, readable)))
        else:
            highest = -figures.window_minimum(time, [-value for value in sn], start, time[-1])
            rows.append(("zero", row, highest, zero_level(leak)))
    return rows


# -----------------------------------------------------------------------------
# Commands
# -----------------------------------------------------------------------------
def table(pairs):
    lines = []
    for pair in pairs:
        name, equals, paths = pair.partition("=")
        parts = paths.split(",")
        if not equals or not name or len(parts) != 3:
            raise RetentionError(f"'{pair}' is not NAME=LEVELS,READ_LEVEL,WRITE")
        found = case_figures(*parts)
        for index, seconds in enumerate(found["times"]):
            lines.append(f"# {name}: node {index:2d} holds a 1 for {seconds:.5g} s; a 0 rests at "
                         f"{found['zeros'][index] * 1e3:.2f} mV")
        for key in ("written_mv", "read_level_mv", "retention_s", "retention_node", "retention_best_s",
                    "zero_level_mv"):
            value = found[key]
            lines.append(f"{name}.{key} = {value}" if isinstance(value, int) else f"{name}.{key} = {value:.6g}")
    return lines


def spread_command(options):
    written, readable = held_range(options.read_level, options.write, top_level(options.nominal))
    nominal = min(fall_time(leak, cap, written, readable) for leak, cap in curves(options.nominal))
    times = []
    lines = []
    for sample, log in sorted(sample_logs(options.folder).items()):
        held = [fall_time(leak, cap, written, readable) for leak, cap in curves(log)]
        lines.append(f"# sample {sample:3d}: shortest {min(held):.5g} s of {len(held)} nodes")
        times += held
    for key, value in spread(times, nominal).items():
        lines.append(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.6g}")
    return lines


def check_command(options):
    lines, differences = [], []
    rows = hold_check(options.hold, options.levels, options.read_level, options.write)
    for kind, row, simulated, predicted in rows:
        if kind == "one":
            lines += [f"one_{row}_s = {simulated:.6g}", f"one_{row}_predicted_s = {predicted:.6g}"]
            differences.append(100 * (predicted - simulated) / simulated)
        else:
            lines += [f"zero_{row}_mv = {simulated * 1e3:.3f}", f"zero_{row}_predicted_mv = {predicted * 1e3:.3f}"]
    if not differences:
        raise RetentionError("the hold lost no 1 to compare")
    ones = [(simulated, predicted) for kind, _, simulated, predicted in rows if kind == "one"]
    lines += [f"ones_shortest_s = {min(simulated for simulated, _ in ones):.6g}",
              f"ones_shortest_predicted_s = {min(predicted for _, predicted in ones):.6g}",
              f"prediction_error_largest_pct = {max(differences, key=abs):.3f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    table_parser = commands.add_parser("table")
    table_parser.add_argument("cases", nargs="+", metavar="NAME=LEVELS,READ_LEVEL,WRITE")
    spread_parser = commands.add_parser("spread")
    spread_parser.add_argument("--read-level", required=True)
    spread_parser.add_argument("--write", required=True)
    spread_parser.add_argument("--nominal", required=True, help="levels log of the nominal run")
    spread_parser.add_argument("folder", help="bench folder of the mismatch samples")
    check_parser = commands.add_parser("check")
    for name in ("--levels", "--read-level", "--write", "--hold"):
        check_parser.add_argument(name, required=True)
    options = parser.parse_args(argv)
    try:
        if options.command == "table":
            lines = table(options.cases)
        elif options.command == "spread":
            lines = spread_command(options)
        else:
            lines = check_command(options)
    except (RetentionError, figures.FigureError) as error:
        print(f"retention: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
