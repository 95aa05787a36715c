# =============================================================================
# test_offset.py    decision rule of the sense latch offset search
# =============================================================================
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "offset.sp"
CELLS = ["escram_cell", "escram_precharge", "escram_wbl_driver", "escram_sense_latch", "escram_column"]

# The offset search alone, at ss on nominal devices, bisected 28 times over
# +-150 mV: its last steps come within nanovolts of the flip, where the latch
# cannot decide in 3 ns.
CASE_LOW, CASE_HIGH, CASE_STEPS = -0.15, 0.15, 28

MODELS = ["continuous/parameters_fet_ss.spice", "continuous/parameters_res_high.spice",
          "continuous/parameters_cap_high.spice", "continuous/models_global.spice",
          "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
          "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
          "corners/ss.spice", "corners/ss/specialized_cells.spice",
          "rescap/res_high__cap_high.spice", "rescap/res_high__cap_high__lin.spice"]

# signoff's start-up file for sky130; ngbehavior=hsa changes the mismatch draw
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
def figures(log, names):
    """Each named figure, printed exactly once as 'name = number'."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^{name}\s*=\s*(.*?)\s*$", log)
        assert len(lines) == 1, f"{name} printed {len(lines)} times"
        try:
            value = float(lines[0])
        except ValueError:
            raise AssertionError(f"{name} is not a number: '{lines[0]}'") from None
        assert math.isfinite(value), f"{name} = {lines[0]}"
        found[name] = value
    return found


def case_deck(reads_allowed):
    """The offset bench on the committed schematic netlists, its offset search alone, bisected finely."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    title, body = DECK.read_text().split("\n", 1)
    header = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
              ".param process_mc_factor=1", ".param mismatch_factor=1",
              *[f".include {kit / name}" for name in MODELS],
              ".option gmin=1e-15 klu num_threads=1", ".temp 0", ".param vdd=1.62", ".param vwr=3.0",
              *[f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in CELLS],
              "* The schematic column has almost no read bitline capacitance, and the",
              "* latch's kickback through the 10 kohm feed then decides every read; the",
              "* drawn column carries about 40 fF.",
              "cbitline_test rbl_pin 0 40f"]
    body = body.replace(".include ../cells/escram_column.spice", "")
    settings = {"search_low": CASE_LOW, "search_high": CASE_HIGH, "steps": CASE_STEPS,
                "searches": 1, "reads_allowed": reads_allowed}
    for name, value in settings.items():
        body, count = re.subn(rf"(?m)^let {name}\s*=.*$", f"let {name} = {value!r}", body)
        assert count == 1, f"the deck sets {name} {count} times"
    return "\n".join([title, *header, body])


def run_case(folder, reads_allowed):
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "offset.sp").write_text(case_deck(reads_allowed))
    done = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    (folder / "offset.log").write_text(log)
    assert done.returncode == 0, f"ngspice failed: see {folder / 'offset.log'}"
    assert not re.search(r"(?m)^\s*(Error|error:)|Timestep too small", log), f"see {folder / 'offset.log'}"
    return log


# -----------------------------------------------------------------------------
# Decision rule
# -----------------------------------------------------------------------------
def test_steps_at_the_flip_are_read_again_and_decide(tmp_path):
    log = run_case(tmp_path, reads_allowed=3)
    found = figures(log, ["offset_mv", "late_reads", "split_decisions"])
    assert re.search(r"offset step \d+ undecided at sae 3 ns", log)
    assert found["late_reads"] >= 1
    assert abs(found["offset_mv"]) < 1000 * CASE_HIGH


def test_the_last_read_undecided_is_decided_by_the_split_sign(tmp_path):
    log = run_case(tmp_path, reads_allowed=1)
    found = figures(log, ["offset_mv", "late_reads", "split_decisions"])
    assert re.search(r"offset step \d+ decided by the split's sign at sae 3 ns", log)
    assert found["late_reads"] == 0
    assert found["split_decisions"] >= 1
    assert abs(found["offset_mv"]) < 1000 * CASE_HIGH


def test_both_rules_find_the_same_flip(tmp_path):
    first, second = tmp_path / "three", tmp_path / "one"
    first.mkdir()
    second.mkdir()
    three = figures(run_case(first, reads_allowed=3), ["offset_mv"])["offset_mv"]
    one = figures(run_case(second, reads_allowed=1), ["offset_mv"])["offset_mv"]
    assert abs(three - one) < 0.01


@pytest.mark.parametrize("log", ["late_reads = 0\n", "offset_mv = nan\n", "offset_mv = \n",
                                 "offset_mv = 1.2.3\n", "offset_mv = 1.0\noffset_mv = 2.0\n"])
def test_a_missing_or_garbled_offset_fails(log):
    with pytest.raises(AssertionError):
        figures(log, ["offset_mv"])
