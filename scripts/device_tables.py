#!/usr/bin/env python3
# =============================================================================
# device_tables.py    gm/ID, off-current and delay tables from ngspice
# =============================================================================
"""Write the sizing tables of the Escram blocks into build/tables.

    device_tables.py [--out build/tables] [--only gmid|ioff|delay] [--jobs N]

Every table is a CSV file with a header line. The sweeps use the kit's
combined model library and lower gmin to 1e-15 S, because ngspice's default
of 1e-12 S across every junction is larger than the storage node's leakage.
"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

LIBRARY = "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# -----------------------------------------------------------------------------
# Devices and lengths in use
# -----------------------------------------------------------------------------
# name: (polarity, lengths in um, gate sweep top in V, drain bias for gm/ID in V,
#        drain bias for the off current in V)
DEVICES = {
    "nfet_01v8":      ("n", [0.15, 0.3, 0.5], 1.8, 0.9, 1.8),
    "pfet_01v8":      ("p", [0.15, 0.2, 0.3, 0.5], 1.8, 0.9, 1.8),
    "nfet_g5v0d10v5": ("n", [0.5, 1.0, 2.0, 4.0],  3.3, 1.65, 1.62),
    "pfet_g5v0d10v5": ("p", [0.5, 1.0],       3.3, 1.65, 3.3),
}
WIDTH_UM = 1.0
OFF_CORNERS = ["tt", "ss", "ff", "sf", "fs"]
OFF_TEMPERATURES = [27, 70]

# Inverters for the delay tables: (name, nfet, pfet, W_n, W_p, L, supply, loads in fF)
INVERTERS = [
    ("inv_01v8", "nfet_01v8", "pfet_01v8", 0.42, 1.0, 0.15, 1.8, [2, 5, 10, 20, 50, 100, 200]),
    ("inv_01v8_x4", "nfet_01v8", "pfet_01v8", 1.68, 4.0, 0.15, 1.8, [10, 20, 50, 100, 200, 500]),
    ("inv_g5v0", "nfet_g5v0d10v5", "pfet_g5v0d10v5", 1.0, 2.0, 0.5, 3.3, [10, 20, 50, 100, 200, 500]),
    ("inv_g5v0_x4", "nfet_g5v0d10v5", "pfet_g5v0d10v5", 4.0, 8.0, 0.5, 3.3, [50, 100, 200, 500, 1000]),
]


class TableError(RuntimeError):
    pass


def junctions(width):
    """Drain or source area and perimeter of a single-finger device, 0.29 um of diffusion."""
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def header(corner, temperature):
    library = LIBRARY.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk"))
    return f".lib {library} {corner}\n.option gmin=1e-15\n.temp {temperature}\n"


def run_ngspice(deck, folder, name):
    """Run one deck in batch mode and return its log. Any ngspice error raises TableError."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)|Timestep too small|failed", log):
        raise TableError(f"ngspice failed on {path}: see {folder / (name + '.log')}")
    return log


def read_values(log):
    """Every 'name = number' line that a deck echoed."""
    values = {}
    for name, number in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log):
        values[name] = float(number)
    return values


def read_columns(path):
    """A wrdata file written with wr_singlescale and wr_vecnames, as a dict of columns."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise TableError(f"{path}: a row has {len(words)} values for {len(names)} columns")
        for name, word in zip(names, words):
            columns[name].append(float(word))
    if not columns[names[0]]:
        raise TableError(f"{path} holds no rows")
    return columns


def write_csv(path, names, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(names)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


# -----------------------------------------------------------------------------
# gm/ID
# -----------------------------------------------------------------------------
def gmid_deck(device, polarity, lengths, top, vds):
    """One sweep of a shared gate over a device of each length."""
    model = f"sky130_fd_pr__{device}"
    sign = 1 if polarity == "n" else -1
    lines, saves, lets, names = [], [], [], []
    for index, length in enumerate(lengths):
        inner = f"@m.xm{index}.m{model}"
        lines.append(f"xm{index} d{index} g 0 0 {model} w={WIDTH_UM} l={length} {junctions(WIDTH_UM)}")
        lines.append(f"vd{index} d{index} 0 {sign * vds}")
        saves += [f"{inner}[{name}]" for name in ("id", "gm", "gds", "vth", "cgg")]
        for name in ("id", "gm", "gds", "vth", "cgg"):
            lets.append(f"let {name}{index} = abs({inner}[{name}])")
            names.append(f"{name}{index}")
    body = "\n".join(lines)
    return f"""* gm/ID sweep {device}
{header('tt', 27)}
{body}
vg g 0 0
.control
save v(g) {' '.join(saves)}
dc vg 0 {sign * top} {sign * 0.01}
let vgs = abs(v(g))
{chr(10).join(lets)}
set wr_singlescale
set wr_vecnames
wrdata gmid.dat vgs {' '.join(names)}
.endc
.end
"""


def gmid_table(out, device):
    polarity, lengths, top, vds, _ = DEVICES[device]
    folder = out / "runs" / f"gmid_{device}"
    run_ngspice(gmid_deck(device, polarity, lengths, top, vds), folder, "gmid")
    data = read_columns(folder / "gmid.dat")
    for index, length in enumerate(lengths):
        rows = []
        columns = [data["vgs"]] + [data[f"{name}{index}"] for name in ("id", "gm", "gds", "vth", "cgg")]
        for vgs, current, gm, gds, vth, cgg in zip(*columns):
            if current <= 0 or cgg <= 0:
                continue
            rows.append((vgs, current / WIDTH_UM, gm / current, gds / WIDTH_UM, gm / (2 * math.pi * cgg), vth))
        write_csv(out / f"gmid_{device}_{length:g}.csv",
                  ["vgs_v", "id_per_um_a", "gm_id_per_v", "gds_per_um_s", "ft_hz", "vth_v"], rows)


# -----------------------------------------------------------------------------
# Off current
# -----------------------------------------------------------------------------
def ioff_deck(corner, temperature):
    """Every device and length, gate at its source, at one corner and temperature."""
    lines, echoes = [], []
    for device, (polarity, lengths, _, _, vds) in DEVICES.items():
        model = f"sky130_fd_pr__{device}"
        for index, length in enumerate(lengths):
            tag = f"{device}_{index}"
            if polarity == "n":
                lines.append(f"x{tag} d{tag} 0 0 0 {model} w={WIDTH_UM} l={length} {junctions(WIDTH_UM)}")
                lines.append(f"v{tag} d{tag} 0 {vds}")
            else:
                lines.append(f"x{tag} d{tag} s{tag} s{tag} s{tag} {model} w={WIDTH_UM} l={length} {junctions(WIDTH_UM)}")
                lines.append(f"vs{tag} s{tag} 0 {vds}")
                lines.append(f"v{tag} d{tag} 0 0")
            echoes.append(f'echo "ioff_{tag} = $&i(v{tag})"')
    return f"""* off currents {corner} {temperature} C
{header(corner, temperature)}
{chr(10).join(lines)}
.control
op
{chr(10).join(echoes)}
.endc
.end
"""


def ioff_run(out, corner, temperature):
    folder = out / "runs" / f"ioff_{corner}_{temperature}"
    values = read_values(run_ngspice(ioff_deck(corner, temperature), folder, "ioff"))
    rows = []
    for device, (_, lengths, _, _, vds) in DEVICES.items():
        for index, length in enumerate(lengths):
            name = f"ioff_{device}_{index}"
            if name not in values:
                raise TableError(f"{folder}: no off current printed for {device} L={length}")
            rows.append((device, length, corner, temperature, vds, abs(values[name]) / WIDTH_UM))
    return rows


# -----------------------------------------------------------------------------
# Inverter delay against load
# -----------------------------------------------------------------------------
def delay_deck(inverter):
    """One inverter for each load, all driven by one input edge."""
    name, nfet, pfet, wn, wp, length, supply, loads = inverter
    lines, echoes = [], []
    for index, load in enumerate(loads):
        lines.append(f"xn{index} out{index} in 0 0 sky130_fd_pr__{nfet} w={wn} l={length} {junctions(wn)}")
        lines.append(f"xp{index} out{index} in vdd vdd sky130_fd_pr__{pfet} w={wp} l={length} {junctions(wp)}")
        lines.append(f"cload{index} out{index} 0 {load}f")
        half = supply / 2
        echoes.append(f"meas tran tphl{index} trig v(in) val={half} rise=1 targ v(out{index}) val={half} fall=1")
        echoes.append(f"meas tran tplh{index} trig v(in) val={half} fall=1 targ v(out{index}) val={half} rise=1")
        echoes.append(f'echo "tphl{index} = $&tphl{index}"')
        echoes.append(f'echo "tplh{index} = $&tplh{index}"')
    return f"""* inverter delay {name}
{header('tt', 27)}
vdd vdd 0 {supply}
vin in 0 pwl(0 0 1n 0 1.1n {supply} 11n {supply} 11.1n 0 22n 0)
{chr(10).join(lines)}
.control
tran 2p 22n
{chr(10).join(echoes)}
.endc
.end
"""


def delay_table(out, inverter):
    folder = out / "runs" / f"delay_{inverter[0]}"
    values = read_values(run_ngspice(delay_deck(inverter), folder, "delay"))
    rows = []
    for index, load in enumerate(inverter[-1]):
        if f"tphl{index}" not in values or f"tplh{index}" not in values:
            raise TableError(f"{folder}: no delay printed for {load} fF")
        rows.append((load, values[f"tphl{index}"] * 1e12, values[f"tplh{index}"] * 1e12))
    write_csv(out / f"delay_{inverter[0]}.csv", ["load_ff", "tphl_ps", "tplh_ps"], rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--only", choices=["gmid", "ioff", "delay"])
    parser.add_argument("--jobs", type=int, default=4)
    options = parser.parse_args(argv)
    out = Path(options.out)
    jobs = []
    if options.only in (None, "gmid"):
        jobs += [(gmid_table, out, device) for device in DEVICES]
    if options.only in (None, "delay"):
        jobs += [(delay_table, out, inverter) for inverter in INVERTERS]
    if options.only in (None, "ioff"):
        jobs += [(ioff_run, out, corner, temperature) for corner in OFF_CORNERS for temperature in OFF_TEMPERATURES]
    try:
        with ThreadPoolExecutor(options.jobs) as pool:
            results = [pool.submit(*job) for job in jobs]
            done = [result.result() for result in results]
    except TableError as error:
        print(f"device_tables: {error}", file=sys.stderr)
        return 1
    if options.only in (None, "ioff"):
        rows = [row for job, result in zip(jobs, done) if job[0] is ioff_run for row in result]
        with open(out / "ioff.csv", "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["device", "l_um", "corner", "temp_c", "vds_v", "ioff_per_um_a"])
            for row in rows:
                writer.writerow([*row[:5], f"{row[5]:.4g}"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
