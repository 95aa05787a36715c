#!/usr/bin/env python3
# =============================================================================
# bench_times.py    CPU time of each bench from ngspice's run logs
# =============================================================================
"""Sum ngspice's analysis time over every run of each bench.

    bench_times.py SPEC_FOLDER [SPEC_FOLDER ...]

Each SPEC_FOLDER (build/signoff/NAME/spec, one a configuration) holds one
folder a bench and one a run below it, each with a run.log of a deck or a
command.log of a command bench (signoff's layout); benches are listed as
NAME/BENCH. Every analysis in a deck is followed by 'rusage time', whose line
"Total analysis time (seconds) = X" gives the CPU time of that analysis alone
(ngspice starts it again after each reset); a run's time is the sum of its
lines. Parsing the deck and writing output are not in it. A command bench
prints its children's CPU time once, as "cpu_s = X". A run without its line,
or with a garbled one, exits 1.
"""

import re
import sys
from pathlib import Path

LINE = re.compile(r"(?m)^Total analysis time \(seconds\) = (\S+)\s*$")
COMMAND_LINE = re.compile(r"(?m)^cpu_s = (\S+)\s*$")


class TimeError(ValueError):
    pass


def run_seconds(text, where):
    found = LINE.findall(text)
    if not found:
        raise TimeError(f"{where}: no 'Total analysis time' line")
    try:
        seconds = [float(word) for word in found]
    except ValueError:
        raise TimeError(f"{where}: '{found}' is not a time") from None
    if any(value < 0 for value in seconds):
        raise TimeError(f"{where}: a negative time")
    return sum(seconds)


def command_seconds(text, where):
    found = COMMAND_LINE.findall(text)
    if len(found) != 1:
        raise TimeError(f"{where}: {len(found)} 'cpu_s' lines, not one")
    try:
        seconds = float(found[0])
    except ValueError:
        raise TimeError(f"{where}: '{found[0]}' is not a time") from None
    if not seconds >= 0:
        raise TimeError(f"{where}: a negative time")
    return seconds


def bench_times(folder):
    """{bench: (runs, seconds)} over every run folder with a run.log or a command.log."""
    folder = Path(folder)
    if not folder.is_dir():
        raise TimeError(f"{folder} is not a folder")
    times = {}
    logs = [(log, run_seconds) for log in folder.glob("*/*/run.log")]
    logs += [(log, command_seconds) for log in folder.glob("*/*/command.log")]
    for log, seconds_of in sorted(logs):
        bench = log.parent.parent.name
        runs, seconds = times.get(bench, (0, 0.0))
        times[bench] = (runs + 1, seconds + seconds_of(log.read_text(errors="replace"), log))
    if not times:
        raise TimeError(f"{folder} holds no run logs")
    return times


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: bench_times.py SPEC_FOLDER [SPEC_FOLDER ...]", file=sys.stderr)
        return 2
    times = {}
    try:
        for folder in argv:
            configuration = Path(folder).resolve().parent.name
            times |= {f"{configuration}/{bench}": value for bench, value in bench_times(folder).items()}
    except TimeError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<22} {'runs':>5} {'cpu_s':>10}")
    for bench, (runs, seconds) in times.items():
        print(f"{bench:<22} {runs:>5} {seconds:>10.1f}")
    total = sum(seconds for _, seconds in times.values())
    print(f"{'total':<22} {sum(runs for runs, _ in times.values()):>5} {total:>10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
