# =============================================================================
# test_latch_array.py    kit latch array bench, deck and figures
# =============================================================================
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import latch_array as bench

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
LOAD_OHMS = 1.8e9                     # 1 nA from vvdd, so 1.8 nW
WRONG = (5, 130, 255)


def stand_in_deck(wrong=WRONG, hold_ns=bench.HOLD_NS):
    """The bench's own analysis on sources: a resistor for the array, q levels from the checkerboard."""
    levels = [(bench.bit(index) ^ (index in wrong)) * VDD for index in range(bench.BITS)]
    control = bench.control()
    if hold_ns != bench.HOLD_NS:
        control = [line.replace(f" {bench.seconds(bench.HOLD_NS)} ", f" {bench.seconds(hold_ns)} ")
                   for line in control]
    return "\n".join(["latch array analysis on a resistor and sources",
                      f".param vdd={VDD}",
                      ".csparam vddc = {vdd}",
                      "vvdd vdd 0 {vdd}",
                      f"rload vdd 0 {LOAD_OHMS:g}",
                      *[f"vq{index} q{index} 0 {level:g}" for index, level in enumerate(levels)],
                      *control,
                      ".end"]) + "\n"


def run_stand_in(folder, **options):
    (folder / ".spiceinit").write_text(bench.SPICEINIT)
    (folder / "stand_in.sp").write_text(stand_in_deck(**options))
    done = subprocess.run(["ngspice", "-b", "stand_in.sp"], cwd=folder, capture_output=True, text=True)
    return done.stdout + done.stderr


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def test_checkerboard_is_the_macro_pattern():
    assert [bench.bit(index) for index in (0, 1, 15, 16, 17, 255)] == [0, 1, 1, 1, 0, 0]
    assert sum(bench.bit(index) for index in range(bench.BITS)) == bench.BITS // 2


def test_deck_names_its_writer_and_wires_every_latch_to_its_bit(tmp_path):
    text = bench.deck(tmp_path / "header.spice", tmp_path / "kit.spice")
    lines = text.splitlines()
    assert "scripts/latch_array.py" in lines[1]
    latches = [line.split() for line in lines if line.startswith("x")]
    assert len(latches) == bench.BITS
    for words in latches:
        index = int(words[0][1:])
        assert words[1] == ("d_odd" if bench.bit(index) else "d_even")
        assert words[2:7] == ["gate", "0", "0", "vdd", "vdd"]
        assert words[7:] == [f"q{index}", bench.CELL]


def test_times_past_the_pwl_are_in_seconds():
    assert bench.seconds(1e6) == "0.001"
    tran = next(line for line in bench.control() if line.startswith("tran "))
    assert tran == "tran 1e-09 0.01 0 0.0001"


# -----------------------------------------------------------------------------
# Analysis in ngspice, known answer
# -----------------------------------------------------------------------------
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_analysis_reads_the_known_power_and_wrong_bits(tmp_path):
    values = bench.figures(run_stand_in(tmp_path))
    assert values["leakage_nw"] == pytest.approx(VDD ** 2 / LOAD_OHMS * 1e9, rel=1e-4)
    assert values["errors"] == len(WRONG)
    assert values["bits_checked"] == bench.BITS
    assert bench.problems(values) == ["3 latches hold the wrong bit"]


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_a_hold_shorter_than_the_window_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.figures(run_stand_in(tmp_path, wrong=(), hold_ns=bench.WINDOW_NS[0] / 2))


# -----------------------------------------------------------------------------
# Figures from a log
# -----------------------------------------------------------------------------
def test_known_log_gives_its_figures():
    values = bench.figures((CASES / "latch_array_tt.log").read_text())
    assert values == {"leakage_nw": 2.05168, "leakage_early_nw": 2.05166, "leakage_late_nw": 2.05167,
                      "errors": 0, "bits_checked": 256}
    assert bench.problems(values) == []
    assert bench.report(values, 27.4) == ["leakage_nw = 2.0517", "leakage_pw_per_bit = 8.0144",
                                          "settle_pct = 0.000487", "errors = 0", "bits_checked = 256",
                                          "cpu_s = 27.4"]


@pytest.mark.parametrize("case", ["latch_array_garbled.log", "latch_array_short_hold.log"])
def test_a_broken_log_fails(case):
    with pytest.raises(bench.BenchError):
        bench.figures((CASES / case).read_text())


def test_a_repeated_figure_fails():
    log = (CASES / "latch_array_tt.log").read_text()
    with pytest.raises(bench.BenchError, match="printed 2 times"):
        bench.figures(log + "errors = 0\n")


def test_a_figure_that_is_no_number_fails():
    log = (CASES / "latch_array_tt.log").read_text().replace("leakage_nw = 2.05168", "leakage_nw = nan")
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.figures(log)


def test_unsettled_supply_and_a_short_count_are_problems():
    values = {"leakage_nw": 2.0, "leakage_early_nw": 2.1, "leakage_late_nw": 2.0, "errors": 0,
              "bits_checked": 255}
    found = bench.problems(values)
    assert len(found) == 2
    assert found[0] == "255 bits checked, not 256"
    assert re.match(r"the supply moved 5\.00% over the window", found[1])


def test_no_supply_power_is_a_problem():
    values = {"leakage_nw": -0.0, "leakage_early_nw": 0.0, "leakage_late_nw": 0.0, "errors": 0,
              "bits_checked": 256}
    assert bench.problems(values) == ["the supply delivered no power"]
    assert not any(line.startswith("settle_pct") for line in bench.report(values, 1.0))


# -----------------------------------------------------------------------------
# Command bench
# -----------------------------------------------------------------------------
def fake_ngspice(folder, output, status=0):
    """An ngspice on PATH that prints output and exits with status."""
    tools = folder / "tools"
    tools.mkdir()
    (tools / "output.log").write_text(output)
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{tools / 'output.log'}'\nexit {status}\n")
    script.chmod(0o755)
    return tools


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    kit = tmp_path / "pdk" / bench.KIT_SPICE
    kit.parent.mkdir(parents=True)
    kit.write_text("* kit stand-in\n")
    work = tmp_path / "run"
    work.mkdir()
    (work / "header.spice").write_text("* header\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    monkeypatch.setenv("SIGNOFF_HEADER", str(work / "header.spice"))

    def run(output, status=0):
        tools = fake_ngspice(tmp_path, output, status)
        monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
        return bench.main([])

    return run


def test_command_bench_prints_the_figures(signoff_run, capsys):
    assert signoff_run((CASES / "latch_array_tt.log").read_text()) == 0
    printed = capsys.readouterr().out
    assert "leakage_nw = 2.0517\n" in printed
    assert "errors = 0\n" in printed
    assert (Path(os.environ["SIGNOFF_DIR"]) / bench.DECK).exists()


@pytest.mark.parametrize("case", ["latch_array_garbled.log", "latch_array_short_hold.log"])
def test_command_bench_fails_on_a_broken_log(signoff_run, case):
    assert signoff_run((CASES / case).read_text()) == 1


def test_command_bench_fails_when_ngspice_fails(signoff_run):
    assert signoff_run((CASES / "latch_array_tt.log").read_text(), status=1) == 1


def test_command_bench_fails_on_wrong_bits(signoff_run, capsys):
    log = (CASES / "latch_array_tt.log").read_text().replace("errors = 0", "errors = 2")
    assert signoff_run(log) == 1
    assert "errors = 2\n" in capsys.readouterr().out


def test_command_bench_fails_without_the_kit(signoff_run, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert signoff_run((CASES / "latch_array_tt.log").read_text()) == 1
