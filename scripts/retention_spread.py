#!/usr/bin/env python3
# =============================================================================
# retention_spread.py    droop statistics of the single-cell hold
# =============================================================================
"""Droop of one cell over the 8 ms hold across mismatch samples, against the
lowest storage-node level that a fast read still reads as 1.

    retention_spread.py --samples 200 --read-level LOG CORNER=FOLDER ...

LOG is the run log of the read_level bench. Each FOLDER is a retention_cell
bench folder of `signoff sim --samples N` (spec/retention_cell), whose sample
runs are the folders named *_sample_K. Every sample must print droop_mv,
sn_written_mv and sn_held_mv; a missing run, figure or number exits 1.
"""

import argparse
import math
import re
import sys
from pathlib import Path

SIGMAS = 4.5
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
NEEDED = ("droop_mv", "sn_written_mv", "sn_held_mv")


class SpreadError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------
def log_figures(path, needed):
    """The named figures of a run log, each a finite number."""
    path = Path(path)
    if not path.exists():
        raise SpreadError(f"{path} does not exist")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in needed:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SpreadError(f"{path}: {match.group(1)} is not a number ('{match.group(2)}')") from None
            if not math.isfinite(value):
                raise SpreadError(f"{path}: {match.group(1)} is {value}")
            found[match.group(1)] = value
    missing = [name for name in needed if name not in found]
    if missing:
        raise SpreadError(f"{path}: no {', '.join(missing)}")
    return found


def samples(folder, expected):
    """Figures of each sample run of a bench folder, by sample number."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SpreadError(f"{folder} is not a folder")
    runs = {}
    for run in folder.iterdir():
        match = re.search(r"_sample_(\d+)$", run.name)
        if match:
            runs[int(match.group(1))] = log_figures(run / "run.log", NEEDED)
    if sorted(runs) != list(range(1, expected + 1)):
        raise SpreadError(f"{folder}: samples {min(runs, default=0)} to {max(runs, default=0)} "
                          f"({len(runs)} runs), not 1 to {expected}")
    return runs


# -----------------------------------------------------------------------------
# Statistics
# -----------------------------------------------------------------------------
def mean_sigma(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise SpreadError(f"{len(values)} values give no standard deviation")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def spread(runs, read_level_mv):
    """Droop and held-level statistics of the samples, and their margin over the read level (mV)."""
    order = sorted(runs)
    droop = [runs[k]["droop_mv"] for k in order]
    held = [runs[k]["sn_held_mv"] for k in order]
    written = [runs[k]["sn_written_mv"] for k in order]
    droop_mean, droop_sigma = mean_sigma(droop)
    held_mean, held_sigma = mean_sigma(held)
    worst_droop = max(range(len(order)), key=lambda index: droop[index])
    worst_held = min(range(len(order)), key=lambda index: held[index])
    held_tail = held_mean - SIGMAS * held_sigma
    # Subthreshold leakage is exponential in threshold, so the droop leans
    # lognormal; its tail is given as well, the larger of the two governs.
    lognormal = None
    if min(droop) > 0:
        log_mean, log_sigma = mean_sigma([math.log(value) for value in droop])
        lognormal = math.exp(log_mean + SIGMAS * log_sigma)
    figures = {"samples": len(order),
            "written_mean_mv": sum(written) / len(written),
            "droop_mean_mv": droop_mean,
            "droop_sigma_mv": droop_sigma,
            "droop_worst_mv": droop[worst_droop],
            "droop_worst_sample": order[worst_droop],
            "droop_4p5sigma_mv": droop_mean + SIGMAS * droop_sigma,
            "droop_4p5sigma_lognormal_mv": lognormal,
            "held_mean_mv": held_mean,
            "held_sigma_mv": held_sigma,
            "held_worst_mv": held[worst_held],
            "held_worst_sample": order[worst_held],
            "held_4p5sigma_mv": held_tail,
            "read_level_mv": read_level_mv,
            "droop_allowed_mv": sum(written) / len(written) - read_level_mv,
            "margin_4p5sigma_mv": held_tail - read_level_mv,
            "margin_worst_mv": held[worst_held] - read_level_mv}
    if lognormal is None:
        del figures["droop_4p5sigma_lognormal_mv"]
    else:
        figures["margin_4p5sigma_lognormal_mv"] = figures["droop_allowed_mv"] - lognormal
    return figures


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
def report(corner, runs, figures):
    lines = [f"# {corner}: droop of each sample, mV (written level, held level)"]
    for k in sorted(runs):
        run = runs[k]
        lines.append(f"# sample {k:3d}: {run['droop_mv']:8.3f}   ({run['sn_written_mv']:.2f}, {run['sn_held_mv']:.2f})")
    for name, value in figures.items():
        text = f"{value}" if isinstance(value, int) else f"{value:.3f}"
        lines.append(f"{corner}.{name} = {text}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--samples", type=int, required=True, help="sample runs that each folder must hold")
    parser.add_argument("--read-level", required=True, help="run log of the read_level bench")
    parser.add_argument("corners", nargs="+", metavar="CORNER=FOLDER")
    options = parser.parse_args(argv)
    try:
        level = log_figures(options.read_level, ("read_level_mv",))["read_level_mv"]
        print(f"read_level_mv = {level:.3f}")
        for pair in options.corners:
            corner, equals, folder = pair.partition("=")
            if not equals or not corner or not folder:
                raise SpreadError(f"'{pair}' is not CORNER=FOLDER")
            runs = samples(folder, options.samples)
            for line in report(corner, runs, spread(runs, level)):
                print(line)
    except SpreadError as error:
        print(f"retention_spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
