#!/usr/bin/env python3
# =============================================================================
# cell_leakage.py    leakage of the routed cells on transistors
# =============================================================================
"""Leakage of every standard-cell type in a routed netlist, from the kit's SPICE.

    cell_leakage.py RESULTS HEADER WORK [--vdd V] [--name NAME]

RESULTS holds the flow's 6_final.v and 6_final.def, HEADER a corner's model
header. A cell's leakage is vdd times its supply current, averaged over the
settled part of each input state and then over the states. Fill and tap
cells exist only in the DEF, so the instances are read from both files.
"""

import argparse
import bisect
import math
import os
import re
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import read_figures as figures  # noqa: E402

CELL_PREFIX  = "sky130_fd_sc_hd__"
CELL_SPICE   = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELL_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
SUPPLY_PINS  = ("VPWR", "VPB")
GROUND_PINS  = ("VGND", "VNB")

# -----------------------------------------------------------------------------
# Count
# -----------------------------------------------------------------------------
# A node between two off devices of a stack moves only on their leakage,
# and some states sat at a hundredth of their final current for 0.5 ms at
# sf 70 C before they rose. States of 100 ms and of 1 s gave the same
# leakage to 0.02% in every cell at tt and at sf.
SLOT_S          = 0.1
EDGE_S          = 100e-12
SETTLED_FROM    = 0.5            # share of a state before its settled part
LEAD_IN         = 4              # last states of the count, run first so flops start known
POINTS_PER_SLOT = 20
SETTLE_LIMIT    = 0.02           # change between the two halves of the settled part
SETTLE_FLOOR_A  = 1e-15          # below this a change is gmin and rounding


class CellLeakageError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Routed netlist
# -----------------------------------------------------------------------------
VERILOG_INSTANCE = re.compile(r"^\s*([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", re.MULTILINE)
VERILOG_KEYWORDS = {"module", "input", "output", "inout", "wire", "assign"}


def verilog_instances(text):
    """{instance: cell} of a flat gate-level netlist, escaped names without their backslash."""
    instances = {}
    for cell, name in VERILOG_INSTANCE.findall(text):
        if cell in VERILOG_KEYWORDS:
            continue
        name = name[1:] if name.startswith("\\") else name
        if name in instances:
            raise CellLeakageError(f"instance {name} appears twice in the netlist")
        instances[name] = cell
    if not instances:
        raise CellLeakageError("the netlist holds no cell instance")
    return instances


def def_components(text):
    """{instance: cell} of a DEF's COMPONENTS section, whose count must match its header."""
    found = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise CellLeakageError("the DEF holds no COMPONENTS section")
    components = {}
    for name, cell in re.findall(r"^\s*-\s+(\S+)\s+(\S+)", found.group(2), re.MULTILINE):
        components[re.sub(r"\\(.)", r"\1", name)] = cell
    if len(components) != int(found.group(1)):
        raise CellLeakageError(f"the DEF announces {found.group(1)} components and lists {len(components)}")
    return components


def routed_instances(verilog_text, def_text):
    """Every placed instance: the netlist's cells, and the fill and tap cells that only the DEF holds."""
    logic = verilog_instances(verilog_text)
    placed = def_components(def_text)
    for name, cell in logic.items():
        if placed.get(name) != cell:
            raise CellLeakageError(f"{name} is a {cell} in the netlist and a {placed.get(name)} in the DEF")

    # A DEF-only cell inside a block would be counted under top
    for name in placed.keys() - logic.keys():
        if "/" in name:
            raise CellLeakageError(f"{name} is placed inside a block but missing from the netlist")
    return placed


def block_of(name, blocks):
    """The block whose name leads an instance's own before a '/', else top."""
    head = name.split("/", 1)[0] if "/" in name else "top"
    return head if head in blocks else "top"


def counts_by_block(instances, blocks):
    """{block or top: Counter of cell types}."""
    counts = {name: Counter() for name in (*blocks, "top")}
    for name, cell in instances.items():
        counts[block_of(name, blocks)][cell] += 1
    return counts


def sum_over_instances(counts, leakage):
    """Leakage of a Counter of cell types, in the unit of the per-cell map."""
    missing = sorted(cell for cell in counts if cell not in leakage)
    if missing:
        raise CellLeakageError(f"no simulated leakage for {', '.join(missing)}")
    return sum(number * leakage[cell] for cell, number in counts.items())


# -----------------------------------------------------------------------------
# Kit views
# -----------------------------------------------------------------------------
def subcircuits(text):
    """{cell: ports} of the standard cells in the kit's SPICE."""
    found = re.findall(rf"^\.subckt\s+({CELL_PREFIX}\w+)[ \t]+([^\n]*)$", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise CellLeakageError("the cell SPICE holds no standard-cell subcircuit")
    return {cell: ports.split() for cell, ports in found}


def input_pins(liberty_text):
    """{cell: set of input pins} from a Liberty file."""
    starts = [(found.start(), found.group(1))
              for found in re.finditer(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', liberty_text, re.MULTILINE)]
    inputs = {}
    for index, (start, cell) in enumerate(starts):
        end = starts[index + 1][0] if index + 1 < len(starts) else len(liberty_text)
        body = liberty_text[start:end]
        pins = re.split(r'(?m)^\s*(?:pg_)?pin\s*\(\s*"?(\w+)"?\s*\)\s*\{', body)
        inputs[cell] = {pin for pin, group in zip(pins[1::2], pins[2::2])
                        if re.search(r'^\s*direction\s*:\s*"?input"?\s*;', group, re.MULTILINE)}
    return inputs


def cell_pins(cell, subckts, inputs):
    """(inputs, outputs) of a cell in port order, supplies left out."""
    if cell not in subckts:
        raise CellLeakageError(f"{cell} has no subcircuit in the kit's SPICE")
    signals = [pin for pin in subckts[cell] if pin not in SUPPLY_PINS + GROUND_PINS]
    if signals and cell not in inputs:
        raise CellLeakageError(f"{cell} has signal pins but no Liberty view to tell inputs from outputs")
    ins = [pin for pin in signals if pin in inputs.get(cell, set())]
    return ins, [pin for pin in signals if pin not in ins]


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def supply_column(index):
    return f"vcell{index}#branch"


def count_wave(bit, bits, vdd):
    """PWL points of one bit of the count; the count starts LEAD_IN states before its end."""
    states = 2 ** bits

    def level(slot):
        return vdd * (((slot - LEAD_IN) % states) >> bit & 1)

    points = [f"0 {level(0):g}"]
    for slot in range(1, LEAD_IN + states):
        if level(slot) != level(slot - 1):
            points.append(f"{slot * SLOT_S:.15g} {level(slot - 1):g} {slot * SLOT_S + EDGE_S:.15g} {level(slot):g}")
    return points


def leakage_deck(cells, subckts, inputs, header, cell_spice, vdd, data_file):
    """(deck, states): every cell on its own supply, input k of each on count bit k."""
    pins = {cell: cell_pins(cell, subckts, inputs) for cell in cells}
    bits = max((len(ins) for ins, _ in pins.values()), default=0)
    states = 2 ** bits
    lines = [f"* leakage of {len(cells)} standard-cell types over a {bits}-bit count",
             f".include {header}",
             f".include {cell_spice}",
             # Trapezoidal integration rings by microamps through the long
             # steps after an edge, so gear. An abstol far under its default
             # changed no figure at tt and stalled the ff run at one edge.
             ".option method=gear",
             ""]

    # count
    for bit in range(bits):
        lines.append(f"vbit{bit} bit{bit} 0 pwl({' '.join(count_wave(bit, bits, vdd))})")
    lines.append("")

    # cells
    for index, cell in enumerate(cells):
        ins, _ = pins[cell]
        nodes = []
        for port in subckts[cell]:
            if port in SUPPLY_PINS:
                nodes.append(f"s{index}")
            elif port in GROUND_PINS:
                nodes.append("0")
            elif port in ins:
                nodes.append(f"bit{ins.index(port)}")
            else:
                nodes.append(f"c{index}_{port.lower()}")
        lines.append(f"vcell{index} s{index} 0 {vdd:g}")
        lines.append(f"xcell{index} {' '.join(nodes)} {cell}")

    # run
    saved = " ".join(supply_column(index) for index in range(len(cells)))
    stop = (LEAD_IN + states + 0.01) * SLOT_S
    lines += ["",
              ".control",
              f"save {saved}",
              f"tran {EDGE_S:g} {stop:.15g} 0 {SLOT_S / POINTS_PER_SLOT:.15g}",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12",
              f"wrdata {data_file} {saved}",
              "rusage all",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines), states


def read_wrdata(text, columns):
    """(times, {column: values}) from ngspice's wrdata with one scale and vector names."""
    try:
        found = figures.parse(text, "the data file")
    except figures.FigureError as error:
        raise CellLeakageError(str(error)) from None
    names = list(found)
    if names[1:] != list(columns):
        raise CellLeakageError("the data file's header does not name the supplies asked for")
    if not all(math.isfinite(value) for values in found.values() for value in values):
        raise CellLeakageError("the data file holds a nan or inf")
    return found[names[0]], {name: found[name] for name in columns}


# -----------------------------------------------------------------------------
# Averaging
# -----------------------------------------------------------------------------
def window_mean(times, values, start, stop):
    """Mean of a piecewise-linear waveform over [start, stop]."""
    if not times[0] <= start < stop <= times[-1]:
        raise CellLeakageError(f"the window {start:g} to {stop:g} s is not inside the run, {times[0]:g} to {times[-1]:g} s")

    def at(time):
        right = bisect.bisect_left(times, time)
        if times[right] == time:
            return values[right]
        share = (time - times[right - 1]) / (times[right] - times[right - 1])
        return values[right - 1] + share * (values[right] - values[right - 1])

    inside = range(bisect.bisect_right(times, start), bisect.bisect_left(times, stop))
    points = [(start, at(start)), *((times[index], values[index]) for index in inside), (stop, at(stop))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def state_means(times, values, slot_s, first, count, low=SETTLED_FROM, high=1.0):
    """Mean of each of count states, from state first, over the share low to high of the state."""
    return [window_mean(times, values, (slot + low) * slot_s, (slot + high) * slot_s)
            for slot in range(first, first + count)]


def average_leakage(times, current, slot_s, first, count, vdd):
    """Leakage power: minus the supply current, averaged per settled state and over the states, times vdd."""
    means = state_means(times, current, slot_s, first, count)
    return -vdd * sum(means) / len(means)


def drift(times, current, slot_s, first, count):
    """Change of the state-averaged current between the halves of the settled part, over its limit.

    A state of a weak stack can still creep by a tenth of its own sub-pA
    current while the cell's average, which is what gets summed, holds still.
    """
    middle = (SETTLED_FROM + 1) / 2
    early = state_means(times, current, slot_s, first, count, SETTLED_FROM, middle)
    late = state_means(times, current, slot_s, first, count, middle, 1.0)
    early, late = sum(early) / count, sum(late) / count
    return abs(late - early) / (SETTLE_LIMIT * abs(late) + SETTLE_FLOOR_A)


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------
def simulate(cells, header, pdk_root, vdd, work, name):
    """{cell: leakage W} and the worst settling ratio, from one ngspice run in work."""
    cell_spice = Path(pdk_root) / CELL_SPICE
    subckts = subcircuits(cell_spice.read_text())
    inputs = input_pins((Path(pdk_root) / CELL_LIBERTY).read_text())
    cells = sorted(cells)
    data = Path(work) / f"{name}.txt"
    deck, states = leakage_deck(cells, subckts, inputs, Path(header).resolve(), cell_spice, vdd, data.name)

    data.unlink(missing_ok=True)
    try:
        log, _ = characterise.run_deck(name, deck, work)
    except characterise.CharacteriseError as error:
        raise CellLeakageError(str(error)) from None
    return leakage_from_data(run_output(0, log, data), cells, states, vdd)


def run_output(returncode, log, data):
    """The data file's text, once the run's exit code and log show no failure."""
    if returncode != 0 or re.search(r"(?mi)^\s*error|timestep too small|singular matrix", log):
        raise CellLeakageError(f"ngspice failed, see the log beside {data}")
    if not Path(data).is_file():
        raise CellLeakageError(f"ngspice wrote no {data}")
    return Path(data).read_text()


def leakage_from_data(text, cells, states, vdd, slot_s=SLOT_S):
    """{cell: leakage W} and the worst settling ratio (1 at the limit) from a leakage deck's data file."""
    columns = [supply_column(index) for index in range(len(cells))]
    times, currents = read_wrdata(text, columns)
    leakage, worst = {}, 0.0
    for cell, column in zip(cells, columns):
        leakage[cell] = average_leakage(times, currents[column], slot_s, LEAD_IN, states, vdd)
        if leakage[cell] < -SETTLE_FLOOR_A * vdd:
            raise CellLeakageError(f"{cell} returns {-leakage[cell]:.3g} W to its supply")
        ratio = drift(times, currents[column], slot_s, LEAD_IN, states)
        if ratio > 1:
            raise CellLeakageError(f"{cell} still drifts {ratio:.2f} times the limit over the settled part of its states")
        worst = max(worst, ratio)
    return leakage, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("results", type=Path)
    parser.add_argument("header", type=Path)
    parser.add_argument("work", type=Path)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--name", default="cell_leakage")
    args = parser.parse_args(argv)
    try:
        instances = routed_instances((args.results / "6_final.v").read_text(),
                                     (args.results / "6_final.def").read_text())
        args.work.mkdir(parents=True, exist_ok=True)
        leakage, drift = simulate(set(instances.values()), args.header, os.environ["PDK_ROOT"], args.vdd,
                                  args.work, args.name)
    except (CellLeakageError, OSError, KeyError) as error:
        print(f"cell_leakage.py: {error}", file=sys.stderr)
        return 1
    for cell, power in sorted(leakage.items()):
        print(f"{cell:40s} {power * 1e12:10.4f} pW")
    print(f"settle_ratio = {drift:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
