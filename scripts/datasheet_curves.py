#!/usr/bin/env python3
# =============================================================================
# datasheet_curves.py    the datasheet's curves from recorded runs
# =============================================================================
"""Draw the datasheet's curves from the run folders that `make curves` fills.

    datasheet_curves.py margin OUT.png CORNER VDD HOLD_DAT [CORNER VDD HOLD_DAT ...]
    datasheet_curves.py write VALUES_CSV OUT.png
    datasheet_curves.py droop OUT.png CORNER RUN_FOLDER [CORNER RUN_FOLDER ...]
    datasheet_curves.py period OUT.png MONITOR_BENCH_FOLDER

Each command prints the figures that it plots, so the datasheet can quote
them, and exits 1 on a missing or garbled input.
"""

import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import control_waves  # noqa: E402
import read_figures  # noqa: E402
from read_figures import FigureError  # noqa: E402

SENSE_DELAYS_NS = [0.1 * step for step in range(0, 61)]       # 0 to 6 ns


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------
def new_axes():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(figsize=(5.0, 3.2), dpi=110)


def save(figure, axes, out, **legend):
    axes.legend(**legend)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


# -----------------------------------------------------------------------------
# Read margin against the sense delay
# -----------------------------------------------------------------------------
def margin_against_delay(columns, schedule, vdd, thold, delays_ns=SENSE_DELAYS_NS):
    """Worst bitline distance from vref (V) at each delay after rwl rise, over the late reads after the hold.

    The late reads leave sae low for 25 ns, so the bitline moves undisturbed by
    the latch over the whole range. Returns {1: [...], 0: [...]}, one value a delay.
    """
    time = read_figures.time_axis(columns)
    rbl, vref = read_figures.column(columns, "rbl"), read_figures.column(columns, "vref")
    late = [read for read in schedule.reads
            if schedule.hold_at is not None and read.rwl > schedule.hold_at and not read.fast
            and read.sae - read.rwl > max(delays_ns)]
    if not late:
        raise FigureError("the schedule has no late read after the hold that spans the delays")
    worst = {0: [math.inf] * len(delays_ns), 1: [math.inf] * len(delays_ns)}
    for read in late:
        rwl = read_figures.column(columns, f"rwl{read.row}")
        start, end = schedule.seconds(read.rwl, thold), schedule.seconds(read.end, thold)
        rise = read_figures.crossing(time, rwl, vdd / 2, start, end, rising=True)
        if rise is None:
            raise FigureError(f"row {read.row}: rwl does not rise in the read at {start:.6g} s")
        for index, delay in enumerate(delays_ns):
            when = rise + delay * 1e-9
            distance = read_figures.value_at(time, vref, when) - read_figures.value_at(time, rbl, when)
            margin = distance if read.expected else -distance
            worst[read.expected][index] = min(worst[read.expected][index], margin)
    for value, margins in worst.items():
        if any(math.isinf(margin) for margin in margins):
            raise FigureError(f"no late read of a stored {value}")
    return worst


def plot_margin(curves, delays_ns, out):
    """curves: {corner: worst}, as margin_against_delay gives."""
    figure, axes = new_axes()
    for corner, worst in curves.items():
        axes.plot(delays_ns, [1000 * value for value in worst[1]], label=f"{corner}, stored 1 (vref - rbl)")
        axes.plot(delays_ns, [1000 * value for value in worst[0]], linestyle="--",
                  label=f"{corner}, stored 0 (rbl - vref)")
    axes.axhline(100, color="grey", linestyle="-.", linewidth=0.8, label="read margin limit")
    axes.axvline(control_waves.FAST_SENSE_NS, color="grey", linestyle=":", linewidth=0.8, label="fast read's sae")
    axes.set_xlabel("sense delay after rwl rise (ns)")
    axes.set_ylabel("worst read margin (mV)")
    axes.set_title("Read margin after the 8 ms hold, 16 cells")
    save(figure, axes, out, fontsize=7)


# -----------------------------------------------------------------------------
# Written level against the core supply
# -----------------------------------------------------------------------------
WHERE = re.compile(r"^(?P<corner>\w+) vdd=(?P<vdd>[0-9.]+) vwr=(?P<vwr>[0-9.]+)$")


def write_levels(path, row="write_level"):
    """{(corner, vwr): [(vdd, deficit_mv), ...]} from a values.csv that signoff sim left."""
    path = Path(path)
    if not path.exists():
        raise FigureError(f"{path} does not exist")
    levels = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise FigureError(f"{path} has no row, where and value columns")
        for record in reader:
            if record["row"] != row:
                continue
            match = WHERE.match(record["where"].strip())
            if match is None:
                raise FigureError(f"{path}: '{record['where']}' is not 'CORNER vdd=V vwr=V'")
            try:
                value = float(record["value"])
            except ValueError:
                raise FigureError(f"{path}: '{record['value']}' is not a number") from None
            key = (match["corner"], float(match["vwr"]))
            levels.setdefault(key, []).append((float(match["vdd"]), value))
    if not levels:
        raise FigureError(f"{path} holds no {row} row")
    return {key: sorted(points) for key, points in levels.items()}


def plot_write(levels, out):
    figure, axes = new_axes()
    for (corner, vwr), points in sorted(levels.items()):
        axes.plot([vdd for vdd, _ in points], [deficit for _, deficit in points], marker="o",
                  label=f"{corner}, 0 C, vwr {vwr:g} V")
    axes.axhline(200, color="grey", linestyle="--", linewidth=0.8, label="write level limit")
    axes.set_xlabel("core supply vdd (V)")
    axes.set_ylabel("written 1 below vdd (mV)")
    axes.set_title("Written 1 after kickback")
    save(figure, axes, out, fontsize=7)


# -----------------------------------------------------------------------------
# Storage-node droop, model against extracted column
# -----------------------------------------------------------------------------
HOLD_POINTS = 41


def droop_curves(columns, schedule, params, points=HOLD_POINTS, row=0):
    """Droop of a written 1 (V) at evenly spaced times of the hold (s), column and model.

    The column's comes from the model bench's own column hold; the model's from
    its equation integrated from its written level with the same parameters.
    """
    import characterise

    time = read_figures.time_axis(columns)
    thold = read_figures.column(columns, "thold_probe")[0]
    if not 0 < thold < 1:
        raise FigureError(f"thold of {thold} s is not a hold time")
    if schedule.hold_at is None:
        raise FigureError("the schedule has no hold")
    sn = read_figures.column(columns, f"xcol.xcell{row}.sn")
    start = schedule.seconds(schedule.hold_at)
    level = read_figures.value_at(time, sn, start)
    marks = [thold * index / (points - 1) for index in range(points)]
    column = [level - read_figures.value_at(time, sn, start + mark) for mark in marks]
    model = [params["v_write1"] - characterise.held_level(params, params["v_write1"], mark) for mark in marks]
    return marks, column, model


def plot_droop(curves, out):
    figure, axes = new_axes()
    for index, (corner, (marks, column, model)) in enumerate(curves.items()):
        color = f"C{index}"
        axes.plot([1000 * mark for mark in marks], [1000 * value for value in column], color=color,
                  label=f"{corner}, extracted column")
        axes.plot([1000 * mark for mark in marks], [1000 * value for value in model], color=color, linestyle="--",
                  label=f"{corner}, model")
    axes.set_xlabel("hold (ms)")
    axes.set_ylabel("droop of a written 1 (mV)")
    axes.set_title("Storage-node droop, clocks stopped, wbl low")
    save(figure, axes, out, fontsize=6, ncol=2)


# -----------------------------------------------------------------------------
# Monitor period against temperature
# -----------------------------------------------------------------------------
# signoff names a run by its corner and then each swept parameter, in any order
RUN_PARAM = re.compile(r"_(temp|gmin_low)_(-?[0-9]+(?:\.[0-9]+)?)")
RUN_NAME = re.compile(rf"^(?P<corner>[a-z]+)(?P<params>(?:{RUN_PARAM.pattern})+)$")


def monitor_periods(bench_folder):
    """{(corner, gmin_low): [(temp, period_ms), ...]} from the runs of a monitor bench folder."""
    import monitor_figures

    bench_folder = Path(bench_folder)
    if not bench_folder.is_dir():
        raise FigureError(f"{bench_folder} is not a folder")
    periods = {}
    for run in sorted(path for path in bench_folder.iterdir() if path.is_dir()):
        match = RUN_NAME.match(run.name)
        params = dict(RUN_PARAM.findall(match["params"])) if match else {}
        if "temp" not in params or params.get("gmin_low", "0.0") not in ("0.0", "1.0"):
            raise FigureError(f"{run.name} is not CORNER with _temp_T and, if swept, _gmin_low_0.0 or _gmin_low_1.0")
        try:
            values = monitor_figures.run_figures(run)
        except (monitor_figures.MonitorError, monitor_figures.retention.RetentionError) as error:
            print(f"no period from {run.name}: {error}")
            continue
        key = (match["corner"], int(float(params.get("gmin_low", "0.0"))))
        periods.setdefault(key, []).append((float(params["temp"]), values["period_ms"]))
    if not periods:
        raise FigureError(f"{bench_folder} holds no runs")
    return {key: sorted(points) for key, points in periods.items()}


def plot_period(periods, out):
    figure, axes = new_axes()
    for (corner, gmin_low), points in sorted(periods.items()):
        gmin = "1e-18 S" if gmin_low else "1e-15 S"
        axes.plot([temp for temp, _ in points], [period / 1000 for _, period in points], marker="o",
                  linestyle="--" if gmin_low else "-", label=f"{corner}, gmin {gmin}")
    axes.set_yscale("log")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("monitor period (s)")
    axes.set_title("Retention monitor period")
    save(figure, axes, out, fontsize=7)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["margin"] and len(argv) >= 5 and (len(argv) - 2) % 3 == 0:
            curves = {}
            for start in range(2, len(argv), 3):
                corner, vdd, data = argv[start], float(argv[start + 1]), argv[start + 2]
                columns = read_figures.load(data)
                thold = read_figures.column(columns, "thold_probe")[0]
                worst = margin_against_delay(columns, control_waves.hold_schedule(), vdd, thold)
                for index in range(0, len(SENSE_DELAYS_NS), 5):
                    print(f"margin at {corner}, {SENSE_DELAYS_NS[index]:.1f} ns: stored 1 "
                          f"{worst[1][index] * 1000:.2f} mV, stored 0 {worst[0][index] * 1000:.2f} mV")
                curves[corner] = worst
            plot_margin(curves, SENSE_DELAYS_NS, argv[1])
        elif argv[:1] == ["write"] and len(argv) == 3:
            levels = write_levels(argv[1])
            for (corner, vwr), points in sorted(levels.items()):
                for vdd, deficit in points:
                    print(f"written 1 at {corner}, vwr {vwr:g} V, vdd {vdd:g} V: {deficit:.2f} mV below vdd")
            plot_write(levels, argv[2])
        elif argv[:1] == ["droop"] and len(argv) >= 4 and len(argv) % 2 == 0:
            import characterise

            curves = {}
            for start in range(2, len(argv), 2):
                corner, folder = argv[start], Path(argv[start + 1])
                params = characterise.read_params(folder / "params.txt")
                columns = read_figures.load(folder / "model_hold.dat")
                marks, column, model = droop_curves(columns, control_waves.model_hold_schedule(), params)
                print(f"droop after {marks[-1] * 1000:g} ms at {corner}: extracted column {column[-1] * 1000:.3f} mV, "
                      f"model {model[-1] * 1000:.3f} mV")
                curves[corner] = (marks, column, model)
            plot_droop(curves, argv[1])
        elif argv[:1] == ["period"] and len(argv) == 3:
            periods = monitor_periods(argv[2])
            for (corner, gmin_low), points in sorted(periods.items()):
                for temp, period in points:
                    print(f"monitor period at {corner}, {temp:g} C, gmin {'1e-18' if gmin_low else '1e-15'} S: "
                          f"{period:.1f} ms")
            plot_period(periods, argv[1])
        else:
            print(__doc__.strip().split("\n\n")[1], file=sys.stderr)
            return 2
    except (FigureError, ValueError, OSError, RuntimeError) as error:
        print(f"datasheet_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
