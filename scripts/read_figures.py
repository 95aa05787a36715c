#!/usr/bin/env python3
# =============================================================================
# read_figures.py    errors, access time and read margin of the hold bench
# =============================================================================
"""Print the hold bench's figures from the waveforms that its deck wrote.

    read_figures.py hold [DATA]

DATA defaults to hold.dat in $SIGNOFF_DIR. The read windows come from the
schedule in control_waves.py, the hold time from the deck's thold_probe.
Every figure is printed as "name = number"; a file that can't be read, or
a read whose edges are missing, exits 1.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import control_waves  # noqa: E402


class FigureError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------
def load(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise FigureError(f"{path} does not exist")
    return parse(path.read_text(), path)


def parse(text, path):
    """Columns of the text of a wrdata file, named path in its errors."""
    lines = [line for line in text.split("\n") if line.strip()]
    if len(lines) < 3:
        raise FigureError(f"{path} holds fewer than two rows")
    names = [name.lower() for name in lines[0].split()]
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise FigureError(f"{path}, line {number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FigureError(f"{path}, line {number}: not a number in '{line.strip()[:60]}'") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise FigureError(f"{path}: time runs backwards")
    return columns


def column(columns, node):
    """A node's column, by its schematic name (xcol.xsense.out_rbl) or, from an
    extracted column, by its flattened one (xcol.xsense_out_rbl)."""
    first, _, rest = node.partition(".")
    names = [node] + ([f"{first}.{rest.replace('.', '_')}"] if "." in rest else [])
    for name in names:
        key = f"v({name})".lower()
        if key in columns:
            return columns[key]
    raise FigureError(f"no column v({node}) in the waveforms, nor its extracted name")


def time_axis(columns):
    if "time" not in columns:
        raise FigureError("the waveforms have no time column")
    return columns["time"]


def value_at(time, values, when):
    """Linear interpolation of a waveform at a time inside the run."""
    if not time[0] <= when <= time[-1]:
        raise FigureError(f"{when:.6g} s is outside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[high]
    share = (when - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def crossing(time, values, level, start, end, rising):
    """The first time in [start, end] that a waveform crosses level in the given direction, or None."""
    previous = None
    for index, when in enumerate(time):
        if when < start:
            continue
        if when > end:
            break
        if previous is not None:
            before, after = values[previous], values[index]
            if (rising and before < level <= after) or (not rising and before > level >= after):
                share = (level - before) / (after - before)
                return time[previous] + share * (when - time[previous])
        previous = index
    return None


def window_minimum(time, values, start, end):
    """The smallest value of a waveform over [start, end], its edges included."""
    found = [value_at(time, values, start), value_at(time, values, end)]
    found += [value for when, value in zip(time, values) if start < when < end]
    return min(found)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def read_figures(columns, schedule, vdd, thold, by_value=False):
    """Errors, the worst access time of the fast reads (s) and the worst margin over the sense window (V).

    With by_value the margin is a dict of the worst margin of reads of 0 and of 1.
    """
    time = time_axis(columns)
    rbl, vref, q = column(columns, "rbl"), column(columns, "vref"), column(columns, "q")
    out_rbl, out_ref = column(columns, "xcol.xsense.out_rbl"), column(columns, "xcol.xsense.out_ref")
    split = [abs(a - b) for a, b in zip(out_rbl, out_ref)]
    half = vdd / 2
    errors, access, margin, undecided = 0, [], [], 0
    if not schedule.reads:
        raise FigureError("the schedule has no reads")
    for read in schedule.reads:
        rwl = column(columns, f"rwl{read.row}")
        seconds = [schedule.seconds(mark, thold) for mark in (read.rwl, read.sae, read.time, read.end)]
        start, sae_start, sample, end = seconds
        rwl_rise = crossing(time, rwl, half, start, end, rising=True)
        sae_rise = crossing(time, column(columns, "sae"), half, sae_start, end, rising=True)
        if rwl_rise is None or sae_rise is None:
            raise FigureError(f"row {read.row}: rwl or sae does not rise in the read at {start:.6g} s")
        decided = crossing(time, split, half, sae_rise, end, rising=True)
        if decided is None:
            undecided += 1
            decided = end
        wrong = (value_at(time, q, sample) < half) if read.expected else (value_at(time, q, sample) > half)
        errors += wrong
        difference = [(r - b) if read.expected else (b - r) for r, b in zip(vref, rbl)]
        margin.append((read.expected, window_minimum(time, difference, sae_rise, decided)))
        if read.fast:
            moved = crossing(time, q, half, rwl_rise, end, rising=bool(read.expected))
            access.append(None if moved is None else moved - rwl_rise)
    if by_value:
        worst = {}
        for expected, value in margin:
            worst[expected] = min(value, worst.get(expected, value))
        return errors, access, worst, undecided
    return errors, access, min(value for _, value in margin), undecided


def held_zero(columns, schedule, thold, row):
    """A stored 0's storage node (V) at the end of its write, when the hold begins and when it ends."""
    writes = [start for kind, written, start in schedule.operations if kind == "write" and written == row]
    if len(writes) != 1:
        raise FigureError(f"row {row} is written {len(writes)} times, not once")
    if schedule.hold_at is None:
        raise FigureError("the schedule has no hold")
    time, sn = time_axis(columns), column(columns, f"xcol.xcell{row}.sn")
    marks = [writes[0] + 2 * control_waves.PERIOD_NS - 1.0, schedule.hold_at, schedule.hold_at + 1.0]
    return [value_at(time, sn, schedule.seconds(mark, thold)) for mark in marks]


def held_errors(columns, schedule, vdd, thold):
    """Read errors after the hold, counted apart for stored 0s and stored 1s."""
    time, q = time_axis(columns), column(columns, "q")
    errors = {0: 0, 1: 0}
    held = [read for read in schedule.reads if schedule.hold_at is not None and read.rwl > schedule.hold_at]
    if not held:
        raise FigureError("the schedule has no read after a hold")
    for read in held:
        level = value_at(time, q, schedule.seconds(read.time, thold))
        errors[read.expected] += (level < vdd / 2) if read.expected else (level > vdd / 2)
    return errors[0], errors[1]


def hold_figures(path):
    columns = load(path)
    thold = column(columns, "thold_probe")[0]
    if not 0 < thold < 1:
        raise FigureError(f"thold of {thold} s is not a hold time")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not 1.0 < vdd < 2.5:
        raise FigureError("SIGNOFF_VDD does not give the core supply")
    schedule = control_waves.hold_schedule()
    errors, access, margins, undecided = read_figures(columns, schedule, vdd, thold, by_value=True)
    lines = [f"errors = {errors}", f"margin_mv = {min(margins.values()) * 1000:.2f}",
             *[f"margin_{'one' if value else 'zero'}_mv = {margins[value] * 1000:.2f}" for value in sorted(margins)],
             f"undecided_reads = {undecided}"]
    if access and all(value is not None for value in access):
        lines.append(f"t_access_ns = {max(access) * 1e9:.4f}")
    else:
        lines.append(f"# t_access_ns not printed: q did not move in {sum(value is None for value in access)} timed reads")
    sn = column(columns, "xcol.xcell0.sn")
    time = time_axis(columns)
    before = value_at(time, sn, schedule.seconds(schedule.hold_at))
    after = value_at(time, sn, schedule.seconds(schedule.hold_at + 1.0, thold))
    lines.append(f"droop_mv = {(before - after) * 1000:.2f}")

    # stored 0
    zero_row = next(row for row in range(control_waves.ROWS) if control_waves.held_bits(row) == [0])
    written, held_from, held_to = held_zero(columns, schedule, thold, zero_row)
    zero_errors, one_errors = held_errors(columns, schedule, vdd, thold)
    lines += [f"zero_written_mv = {written * 1000:.2f}", f"zero_hold_start_mv = {held_from * 1000:.2f}",
              f"zero_held_mv = {held_to * 1000:.2f}", f"held_zero_errors = {zero_errors}",
              f"held_one_errors = {one_errors}"]
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] != "hold":
        print("usage: read_figures.py hold [DATA]", file=sys.stderr)
        return 2
    default = Path(os.environ.get("SIGNOFF_DIR", ".")) / "hold.dat"
    try:
        for line in hold_figures(argv[1] if len(argv) > 1 else default):
            print(line)
    except FigureError as error:
        print(f"read_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
