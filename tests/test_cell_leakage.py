# =============================================================================
# test_cell_leakage.py    leakage of the routed cells on transistors
# =============================================================================
import re
from collections import Counter
from pathlib import Path

import pytest

import cell_leakage as leak

CASES = Path(__file__).resolve().parent / "cases"
BLOCKS = ("controller", "sequencer")
COLUMNS = ["vcell0#branch", "vcell1#branch"]
VDD = 1.8
CASE_SLOT_S = 1e-3


def case(name):
    return (CASES / name).read_text()


def cell_views():
    return leak.subcircuits(case("cell_leakage_cells.spice")), leak.input_pins(case("cell_leakage_cells.lib"))


# -----------------------------------------------------------------------------
# Averaging
# -----------------------------------------------------------------------------
# The run case holds two cells over a one-bit count of 1 ms states: the
# lead-in, then state 0 and state 1. Each state opens with a 1 uA spike, then
# settles to its level: cell 0 at 2 and 4 pA, cell 1 at 1 pA throughout.
def run_case():
    return leak.read_wrdata(case("cell_leakage_run.txt"), COLUMNS)


def test_state_means_are_the_settled_levels():
    times, currents = run_case()
    means = leak.state_means(times, currents[COLUMNS[0]], CASE_SLOT_S, leak.LEAD_IN, 2)
    assert means == pytest.approx([-2e-12, -4e-12], rel=1e-9)


def test_leakage_is_vdd_times_the_mean_over_states():
    times, currents = run_case()
    assert leak.average_leakage(times, currents[COLUMNS[0]], CASE_SLOT_S, leak.LEAD_IN, 2, VDD) == \
        pytest.approx(VDD * 3e-12, rel=1e-9)
    assert leak.average_leakage(times, currents[COLUMNS[1]], CASE_SLOT_S, leak.LEAD_IN, 2, VDD) == \
        pytest.approx(VDD * 1e-12, rel=1e-9)


def test_a_window_over_the_edge_is_far_off():
    times, currents = run_case()
    means = leak.state_means(times, currents[COLUMNS[1]], CASE_SLOT_S, leak.LEAD_IN, 2, low=0.0)
    assert all(abs(mean) > 10 * 1e-12 for mean in means)


def test_ramp_mean_is_its_midpoint():
    times = [0.0, 1.0, 1.0, 3.0, 4.0]
    values = [0.0, 1.0, 1.0, 3.0, 4.0]
    assert leak.window_mean(times, values, 0.5, 3.5) == pytest.approx(2.0)


def test_a_window_past_the_run_fails():
    with pytest.raises(leak.CellLeakageError):
        leak.window_mean([0.0, 1.0], [0.0, 0.0], 0.5, 1.5)


def test_run_case_gives_both_cells():
    leakage, ratio = leak.leakage_from_data(case("cell_leakage_run.txt"), ["a", "b"], 2, VDD, CASE_SLOT_S)
    assert leakage["a"] == pytest.approx(5.4e-12, rel=1e-9)
    assert leakage["b"] == pytest.approx(1.8e-12, rel=1e-9)
    assert ratio < 0.01


def test_a_level_still_moving_fails():
    # cell 1 moves by a fifth at the end of every state
    lines = case("cell_leakage_run.txt").splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words[0] != "time" and (float(words[0]) / CASE_SLOT_S) % 1 > 0.99:
            lines[index] = f" {words[0]} {words[1]} -1.200000000000e-12"
    with pytest.raises(leak.CellLeakageError):
        leak.leakage_from_data("\n".join(lines) + "\n", ["a", "b"], 2, VDD, CASE_SLOT_S)


# -----------------------------------------------------------------------------
# ngspice output
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("garbled", [
    "",
    " time vcell0#branch\n 0 1\n 1 1\n",
    case("cell_leakage_run.txt").replace("-4.000000000000e-12", "nan", 1),
    case("cell_leakage_run.txt").replace("-4.000000000000e-12", "-4.0000e-1x", 1),
    case("cell_leakage_run.txt").replace("-4.000000000000e-12", "", 1),
    case("cell_leakage_run.txt").replace(" 5.000000000000e-03", " 4.000000000000e-03", 1),
    case("cell_leakage_run.txt").splitlines()[0] + "\n",
])
def test_garbled_data_fails(garbled):
    with pytest.raises(leak.CellLeakageError):
        leak.read_wrdata(garbled, COLUMNS)


def test_a_run_cut_short_fails():
    text = "\n".join(case("cell_leakage_run.txt").splitlines()[:40]) + "\n"
    with pytest.raises(leak.CellLeakageError):
        leak.leakage_from_data(text, ["a", "b"], 2, VDD, CASE_SLOT_S)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(leak.CellLeakageError):
        leak.run_output(0, "No. of Data Rows : 10\n", tmp_path / "missing.txt")


@pytest.mark.parametrize("returncode, log", [(1, ""), (0, "Error: unknown subckt\n"),
                                             (0, "doAnalyses: TRAN:  Timestep too small\n")])
def test_failed_run_fails(tmp_path, returncode, log):
    data = tmp_path / "run.txt"
    data.write_text(case("cell_leakage_run.txt"))
    with pytest.raises(leak.CellLeakageError):
        leak.run_output(returncode, log, data)


def test_clean_run_gives_its_data(tmp_path):
    data = tmp_path / "run.txt"
    data.write_text(case("cell_leakage_run.txt"))
    assert leak.run_output(0, "No. of Data Rows : 60\n", data) == case("cell_leakage_run.txt")


# -----------------------------------------------------------------------------
# Instances
# -----------------------------------------------------------------------------
def test_routed_instances_add_fill_and_tap():
    instances = leak.routed_instances(case("cell_leakage_final.v"), case("cell_leakage_final.def"))
    assert len(instances) == 7
    assert instances["controller/state[0]$_DFF_PN0_"] == "sky130_fd_sc_hd__nand2_1"
    assert instances["TAP_0"] == "sky130_fd_sc_hd__tapvpwrvgnd_1"


def test_counts_by_block():
    instances = leak.routed_instances(case("cell_leakage_final.v"), case("cell_leakage_final.def"))
    counts = leak.counts_by_block(instances, BLOCKS)
    assert counts["controller"] == Counter({"sky130_fd_sc_hd__nand2_1": 2})
    assert counts["sequencer"] == Counter({"sky130_fd_sc_hd__inv_1": 1})
    assert counts["top"] == Counter({"sky130_fd_sc_hd__nand2_1": 1, "sky130_fd_sc_hd__fill_8": 2,
                                     "sky130_fd_sc_hd__tapvpwrvgnd_1": 1})


def test_sum_over_unequal_counts():
    counts = Counter({"nand2": 3, "inv": 1, "fill": 5})
    leakage = {"nand2": 2e-12, "inv": 5e-12, "fill": 0.0, "unused": 1.0}
    assert leak.sum_over_instances(counts, leakage) == pytest.approx(11e-12)


def test_a_cell_without_leakage_fails():
    with pytest.raises(leak.CellLeakageError):
        leak.sum_over_instances(Counter({"nand2": 1, "nokit_cell": 1}), {"nand2": 2e-12})


def test_netlist_and_def_must_agree():
    text = case("cell_leakage_final.def").replace("sequencer/_201_ sky130_fd_sc_hd__inv_1",
                                                  "sequencer/_201_ sky130_fd_sc_hd__inv_2")
    with pytest.raises(leak.CellLeakageError):
        leak.routed_instances(case("cell_leakage_final.v"), text)


def test_def_count_must_match_its_header():
    text = case("cell_leakage_final.def").replace("COMPONENTS 7 ;", "COMPONENTS 8 ;")
    with pytest.raises(leak.CellLeakageError):
        leak.def_components(text)


def test_a_def_only_cell_inside_a_block_fails():
    text = case("cell_leakage_final.def").replace("- TAP_0 ", "- sequencer/TAP_0 ")
    with pytest.raises(leak.CellLeakageError):
        leak.routed_instances(case("cell_leakage_final.v"), text)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def test_deck_wires_each_cell_to_its_own_supply():
    subckts, inputs = cell_views()
    cells = ["sky130_fd_sc_hd__fill_8", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]
    deck, states = leak.leakage_deck(cells, subckts, inputs, "header.spice", "cells.spice", VDD, "run.txt")
    assert states == 4
    assert "xcell1 bit0 0 0 s1 s1 c1_y sky130_fd_sc_hd__inv_1" in deck
    assert "xcell2 bit0 bit1 0 0 s2 s2 c2_y sky130_fd_sc_hd__nand2_1" in deck
    assert "xcell0 0 0 s0 s0 sky130_fd_sc_hd__fill_8" in deck
    assert re.findall(r"(?m)^vcell\d+ s(\d+) 0 1\.8$", deck) == ["0", "1", "2"]


def test_count_holds_every_state_once():
    bits = 3
    waves = [leak.count_wave(bit, bits, 1.0) for bit in range(bits)]

    def level(points, time):
        numbers = [float(word) for word in " ".join(points).split()]
        pairs = list(zip(numbers[::2], numbers[1::2]))
        return [value for at, value in pairs if at <= time][-1]

    seen = [sum(int(level(wave, (slot + 0.5) * leak.SLOT_S)) << bit for bit, wave in enumerate(waves))
            for slot in range(leak.LEAD_IN, leak.LEAD_IN + 2 ** bits)]
    assert seen == list(range(2 ** bits))


def test_an_unknown_cell_fails():
    subckts, inputs = cell_views()
    with pytest.raises(leak.CellLeakageError):
        leak.leakage_deck(["sky130_fd_sc_hd__inv_1", "nokit_inv_1"], subckts, inputs, "h", "c", VDD, "run.txt")


def test_a_cell_with_pins_but_no_liberty_fails():
    subckts, inputs = cell_views()
    del inputs["sky130_fd_sc_hd__inv_1"]
    with pytest.raises(leak.CellLeakageError):
        leak.cell_pins("sky130_fd_sc_hd__inv_1", subckts, inputs)


def test_liberty_inputs():
    _, inputs = cell_views()
    assert inputs == {"sky130_fd_sc_hd__inv_1": {"A"}, "sky130_fd_sc_hd__nand2_1": {"A", "B"}}
