#!/usr/bin/env python3
# =============================================================================
# crossings.py    shortest benches at the crossings of the ranges
# =============================================================================
"""Run each block's shortest bench once at the crossings of supply, write
supply, temperature and process that the specification's ranges allow.

    crossings.py [--jobs 4] [--only NAME ...] [--list]

Every case runs `signoff sim` with its own --out folder under build/crossings,
so cases of the same bench can run at once. Each case prints signoff's own
output, then every figure of every run (nominal and samples) from the run logs.
A missed row is printed and the list goes on; the exit status is 1 only when a
case could not run (signoff refused it, or a run printed no figure).
"""

import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

CONFIG = "signoff/escram.toml"
OWN_CORNERS = "benches/crossings.toml"
OUT = Path("build/crossings")
# "name = number", or a measure's "name = number from= ... to= ..."
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s+[a-z]+=.*)?\s*$")
# The pattern's 512 sampled outputs feed its error count; they go to
# figures.csv but not to the console.
PER_BIT = re.compile(r"^q_r\d+_c\d+_t\d+$")


@dataclass(frozen=True)
class Case:
    name: str
    bench: str
    corner: str
    at: tuple = ()
    samples: int = 0
    config: str = CONFIG
    covers: str = ""

    def command(self, signoff="signoff"):
        words = [signoff, "sim", self.config, self.bench, "--corner", self.corner]
        for setting in self.at:
            words += ["--at", setting]
        return words + ["--samples", str(self.samples), "-j", "1", "--out", str(OUT / self.name)]


def _write_level():
    cases = []
    for corner in ("ss", "fs"):
        for vdd in ("1.62", "1.8", "1.98"):
            cases.append(Case(f"write_{corner}_vdd{vdd}_vwr3.0", "write", corner, (f"vdd={vdd}", "vwr=3.0"),
                              covers="T1, R3: written 1 at vwr 3.0 V over the core range"))
    for vwr in ("3.3", "3.45", "3.6"):
        cases.append(Case(f"write_ss_vdd1.98_vwr{vwr}", "write", "ss", ("vdd=1.98", f"vwr={vwr}"),
                          covers="T1: write supply that the written 1 needs at vdd 1.98 V"))
    cases.append(Case("write_fs_vdd1.98_vwr3.6", "write", "fs", ("vdd=1.98", "vwr=3.6"),
                      covers="T1: both supplies high, slow n"))
    return cases


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------
# Heavy cases first, so that the write runs fill the gaps at the end.
CASES = [
    Case("pattern_ff_vdd1.62", "pattern", "ff", ("vdd=1.62",), covers="fast and hot at low supply"),
    Case("pattern_ss_vdd1.98", "pattern", "ss", ("vdd=1.98",), covers="slow and cold at high supply"),
    Case("hold_ff_vdd1.62", "hold", "ff", ("vdd=1.62",), covers="fast and hot at low supply (access)"),
    Case("hold_sf_cap_low", "hold", "sf_cap_low", config=OWN_CORNERS,
         covers="passives against transistors: fast n, 70 C, cap low"),
    Case("hold_ss_wire1.3", "hold", "ss", ("wire_scale=1.3",), covers="passives against transistors: wires 1.3x"),
    Case("hold_ss_vref2k", "hold", "ss", ("vref_ohms=2k",), covers="T4 at 2 kohm; T3 held 0 at ss"),
    Case("hold_ss_vref5k", "hold", "ss", ("vref_ohms=5k",), covers="T4 at 5 kohm"),
    Case("hold_ss_vref10k", "hold", "ss", ("vref_ohms=10k",), covers="T4 at 10 kohm"),
    Case("hold_sf", "hold", "sf", covers="T3 held 0 at sf"),
    Case("write_ss_mismatch", "write", "ss", samples=30, covers="T2: worst of 16 cells, 30 samples"),
    Case("offset_ss_mismatch", "offset", "ss", samples=30, covers="sense latch, slow and cold"),
    Case("offset_sf_mismatch", "offset", "sf", samples=30, covers="sense latch, fast n, slow p, hot"),
    Case("wwl_ss_vwr3.6", "wwl", "ss", ("vwr=3.6",), covers="level shifter, slow and cold, vwr 3.6 V"),
    *_write_level(),
]


# -----------------------------------------------------------------------------
# Run logs
# -----------------------------------------------------------------------------
def figures(log):
    """The "name = number" lines of a run log, in order, the last value of a name kept."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def run_figures(folder):
    """A run's figures: the deck's own, then those of its post script."""
    found = figures(folder / "run.log")
    if (folder / "post.log").exists():
        found |= figures(folder / "post.log")
    return found


def run_key(folder):
    """Nominal runs before samples, samples in their number's order."""
    number = re.search(r"_sample_(\d+)$", folder.name)
    return (1, int(number.group(1)), folder.name) if number else (0, 0, folder.name)


def run_folders(case):
    bench = OUT / case.name / "spec" / case.bench
    if not bench.is_dir():
        return []
    return sorted((folder for folder in bench.iterdir() if (folder / "run.log").exists()), key=run_key)


def judge(status, folders, runs):
    """ran, missed (a row), or could not run."""
    if status not in (0, 1) or not folders or any(not found for found in runs.values()):
        return "could not run"
    return "ran, every row met" if status == 0 else "ran, a row missed"


# -----------------------------------------------------------------------------
# Running
# -----------------------------------------------------------------------------
def run_case(case, signoff):
    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / f"{case.name}.log", "w") as stream:
        process = subprocess.Popen(case.command(signoff), stdout=stream, stderr=subprocess.STDOUT)
        # wait4 gives this case's own CPU time, its ngspice runs included.
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    (OUT / f"{case.name}.json").write_text(json.dumps({"status": process.returncode,
                                                       "cpu": usage.ru_utime + usage.ru_stime}))
    return read_case(case)


def read_case(case):
    """A case's result from its folder, its log and the status that run_case kept."""
    kept = OUT / f"{case.name}.json"
    if not kept.exists():
        return {"status": None, "output": "not run", "runs": {}, "verdict": "could not run", "cpu": 0.0}
    state = json.loads(kept.read_text())
    folders = run_folders(case)
    runs = {folder.name: run_figures(folder) for folder in folders}
    return {"status": state["status"], "output": (OUT / f"{case.name}.log").read_text(errors="replace"),
            "runs": runs, "verdict": judge(state["status"], folders, runs), "cpu": state["cpu"]}


def report(case, result):
    lines = ["=" * 79, f"{case.name}: {case.covers}", "$ " + " ".join(case.command()),
             result["output"].rstrip()]
    for run, found in result["runs"].items():
        shown = {name: value for name, value in found.items() if not PER_BIT.match(name)}
        values = " ".join(f"{name}={value:.6g}" for name, value in shown.items()) or "no figure"
        lines.append(f"  {run}: {values}")
    lines.append(f"verdict: {result['verdict']} (signoff exit {result['status']}, CPU {result['cpu']:.0f} s)")
    return "\n".join(lines)


def write_table(results):
    """One line a run and figure, for the record."""
    with open(OUT / "figures.csv", "w") as table:
        table.write("case,run,figure,value\n")
        for name, result in results.items():
            for run, found in result["runs"].items():
                for figure, value in found.items():
                    table.write(f"{name},{run},{figure},{value:.6g}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=4, help="cases at once, one ngspice thread each")
    parser.add_argument("--only", nargs="+", metavar="NAME", help="run only these cases")
    parser.add_argument("--list", action="store_true", help="print the cases and their commands")
    parser.add_argument("--reread", action="store_true", help="report the last runs again without running")
    parser.add_argument("--signoff", default="signoff")
    options = parser.parse_args(argv)

    chosen = CASES
    if options.only:
        unknown = sorted(set(options.only) - {case.name for case in CASES})
        if unknown:
            parser.error("no such case: " + ", ".join(unknown))
        chosen = [case for case in CASES if case.name in options.only]
    if options.list:
        for case in chosen:
            print(f"{case.name:<26} " + " ".join(case.command(options.signoff)))
        return 0

    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        work = read_case if options.reread else lambda case: run_case(case, options.signoff)
        futures = {case.name: pool.submit(work, case) for case in chosen}
        results = {}
        for case in chosen:
            results[case.name] = futures[case.name].result()
            print(report(case, results[case.name]), flush=True)
    write_table(results)

    print("=" * 79)
    for case in chosen:
        result = results[case.name]
        print(f"{case.name:<26} {result['verdict']:<20} {result['cpu']:7.0f} s CPU")
    print(f"total CPU {sum(result['cpu'] for result in results.values()):.0f} s")
    return 1 if any(result["verdict"] == "could not run" for result in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
