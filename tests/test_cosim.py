# =============================================================================
# test_cosim.py    the d_cosim sequencers against the decks that run them
# =============================================================================
import re
import subprocess
from pathlib import Path

import control_waves as waves

ROOT = Path(__file__).resolve().parents[1]
SEQUENCERS = {"standby": ROOT / "benches" / "standby_cosim.sv", "reset": ROOT / "benches" / "reset_cosim.sv"}
DECKS = {"standby": waves.standby_deck, "reset": waves.reset_deck}


def joined(deck):
    """The deck with its continuation lines joined."""
    return re.sub(r"\n\+", " ", deck)


def port_widths(source, direction):
    return [int(msb) + 1 for msb in re.findall(rf"{direction}\s+logic\s+\[(\d+):0\]", source.read_text())]


def bracket_lists(line):
    return [part.split() for part in re.findall(r"\[([^\]]*)\]", line)]


# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
def test_each_deck_passes_as_many_bits_as_its_sequencer_has():
    for name, source in SEQUENCERS.items():
        deck = joined(DECKS[name]())
        controller = next(line for line in deck.splitlines() if line.startswith("actrl "))
        inputs, outputs = bracket_lists(controller)
        assert [len(inputs)] == port_widths(source, "input"), name
        assert len(outputs) == sum(port_widths(source, "output")), name
        assert all(width <= 32 for width in port_widths(source, "output")), name


def test_each_sequencer_names_the_vvp_that_make_builds():
    for name, source in SEQUENCERS.items():
        deck = DECKS[name]()
        assert f"build/cosim/escram_{name}_cosim.vvp" in deck
        assert f"module escram_{name}_cosim" in source.read_text()


# -----------------------------------------------------------------------------
# Stored data against the checks
# -----------------------------------------------------------------------------
def test_standby_stores_the_pattern_that_its_reads_expect():
    deck = joined(waves.standby_deck())
    stored = {(int(r), int(c)): int(bit) for c, r, bit in
              re.findall(r"v\(xmacro\.xcol(\d+)\.xcell(\d+)_sn\)=\{vdd\*(\d)\}", deck)}
    assert len(stored) == 256
    checks = re.findall(r"let errors = errors \+ \(q(\d+)_c(\d+) (lt|gt) half\)", deck)
    reads = waves.standby_reads()
    assert len(checks) == len(reads) * waves.COLUMNS
    for number, column, test in checks:
        row = reads[int(number) - 1]
        expected = 1 if test == "lt" else 0
        assert stored[(row, int(column))] == expected


def test_standby_reads_three_bursts_of_every_row_and_one_user_read():
    reads = waves.standby_reads()
    assert len(reads) == 3 * waves.ROWS + 1
    assert reads[:16] == reads[17:33] == reads[33:] == list(range(16))
    assert reads[16] == 0


def test_reset_stores_a_1_in_row_0_and_expects_it_back():
    deck = joined(waves.reset_deck())
    assert "v(xcol.xcell0_sn)={vdd*1}" in deck
    assert all(f"v(xcol.xcell{row}_sn)={{vdd*0}}" in deck for row in range(1, waves.ROWS))
    assert "(sn_released lt half) + (q_reread lt half)" in deck


# -----------------------------------------------------------------------------
# Timing of the sequencers in Icarus
# -----------------------------------------------------------------------------
def run_sequencers(tmp_path):
    binary = tmp_path / "sequencers.vvp"
    sources = [ROOT / "tests" / "cases" / "cosim_sequencers_tb.sv", *SEQUENCERS.values(), ROOT / "rtl" / "escram_ctrl.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120, check=True)
    events = {}
    for bench, kind, time in re.findall(r"(?m)^(standby|reset) (mark|sae_fall) (\S+)$", done.stdout):
        events.setdefault((bench, kind), []).append(float(time))
    return events


def test_sequencers_end_inside_their_decks(tmp_path):
    events = run_sequencers(tmp_path)
    standby_marks = events[("standby", "mark")]
    assert len(standby_marks) == len(waves.MARKS)
    assert len(events[("standby", "sae_fall")]) == len(waves.standby_reads())
    assert max(standby_marks + events[("standby", "sae_fall")]) < waves.STANDBY_END_NS - 100
    # stop request, clock stopped, restart, end of burst: a burst of 16 slots of 200 ns between each pair but one
    stop, stopped, restart, end = standby_marks
    assert stopped - stop > 16 * 200 and end - restart > 16 * 200
    assert restart - stopped > waves.LEAK_SETTLE_NS
    reset_marks = events[("reset", "mark")]
    assert len(reset_marks) == 2 and reset_marks[1] - reset_marks[0] == 100.0
    assert events[("reset", "sae_fall")][1] < waves.RESET_END_NS - 20
