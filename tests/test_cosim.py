# =============================================================================
# test_cosim.py    the d_cosim sequencers against the decks that run them
# =============================================================================
import re
from pathlib import Path

import control_waves as waves
import ctrl_bench

ROOT = Path(__file__).resolve().parents[1]
SEQUENCERS = {"standby": ROOT / "benches" / "standby_cosim.sv", "stop_cycle": ROOT / "benches" / "standby_cosim.sv",
              "reset": ROOT / "benches" / "reset_cosim.sv"}
DECKS = {"standby": waves.standby_deck, "stop_cycle": lambda: waves.standby_deck(stop_cycle=True),
         "reset": waves.reset_deck}
MAKEFILE = ROOT / "Makefile"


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


def test_each_deck_names_a_vvp_that_make_builds_from_its_sequencer():
    makefile = MAKEFILE.read_text()
    for name, source in SEQUENCERS.items():
        vvp = f"escram_{name}_cosim.vvp"
        assert f"build/cosim/{vvp}" in DECKS[name]()
        assert vvp in makefile
    assert "build/cosim/escram_stop_cycle_cosim.vvp: benches/standby_cosim.sv" in makefile
    assert "-Pescram_standby_cosim.STOP_CYCLE=1" in makefile


# -----------------------------------------------------------------------------
# Stored data against the checks
# -----------------------------------------------------------------------------
def stored_pattern(deck):
    found = {(int(r), int(c)): int(bit) for c, r, bit in
             re.findall(r"v\(xmacro\.xcol(\d+)\.xcell(\d+)_sn\)=\{vdd\*(\d)\}", deck)}
    assert len(found) == 256
    return found


def test_standby_stores_the_pattern_that_its_reads_expect():
    for stop_cycle in (False, True):
        deck = joined(waves.standby_deck(stop_cycle=stop_cycle))
        stored = stored_pattern(deck)
        checks = re.findall(r"let errors = errors \+ \(q(\d+)_c(\d+) (lt|gt) half\)", deck)
        reads = waves.standby_reads(stop_cycle=stop_cycle)
        assert len(checks) == len(reads) * waves.COLUMNS
        for number, column, test in checks:
            row = reads[int(number) - 1]
            assert stored[(row, int(column))] == (1 if test == "lt" else 0)


def test_standby_checks_every_storage_node_after_the_write_back():
    deck = joined(waves.standby_deck())
    stored = stored_pattern(deck)
    checks = re.findall(r"let errors = errors \+ \(sn_r(\d+)_c(\d+) (lt|gt) half\)", deck)
    assert len(checks) == 256
    for row, column, test in checks:
        assert stored[(int(row), int(column))] == (1 if test == "lt" else 0)
    for row, column in stored:
        assert f"meas tran sn_r{row}_c{column} find v(xmacro.xcol{column}.xcell{row}_sn) at=$&leak_from" in deck


def test_standby_reads_one_burst_and_the_stop_cycle_three_and_a_user_read():
    assert waves.standby_reads() == list(range(16))
    reads = waves.standby_reads(stop_cycle=True)
    assert len(reads) == 3 * waves.ROWS + 1
    assert reads[:16] == reads[17:33] == reads[33:] == list(range(16))
    assert reads[16] == 0


def test_reset_stores_a_0_in_row_0_and_expects_it_back():
    deck = joined(waves.reset_deck())
    assert all(f"v(xcol.xcell{row}_sn)=0" in deck for row in range(waves.ROWS))
    assert "let errors = errors + (sn_released gt half)" in deck
    assert "let errors = errors + (q_reread gt half)" in deck


# -----------------------------------------------------------------------------
# Timing of the sequencers in Icarus
# -----------------------------------------------------------------------------
def run_sequencers(tmp_path):
    sources = [ROOT / "tests" / "cases" / "cosim_sequencers_tb.sv", *set(SEQUENCERS.values()), ROOT / "rtl" / "escram_ctrl.sv"]
    output = ctrl_bench.run_icarus(tmp_path, "sequencers", sources)
    events = {}
    for bench, kind, time in re.findall(r"(?m)^(standby|stop_cycle|reset) (mark|sae_fall) (\S+)$", output):
        events.setdefault((bench, kind), []).append(float(time))
    return events


def test_sequencers_end_inside_their_decks(tmp_path):
    events = run_sequencers(tmp_path)

    # release, clock stopped after one burst, then leakage to the deck's end
    release, stopped = events[("standby", "mark")]
    assert len(events[("standby", "sae_fall")]) == len(waves.standby_reads())
    assert 16 * 200 < stopped - release < 2 * 16 * 200
    assert stopped + waves.LEAK_SETTLE_NS + waves.LEAK_WINDOW_NS <= waves.STANDBY_END_NS

    # stop request, clock stopped, restart, end of the burst
    marks = events[("stop_cycle", "mark")]
    assert len(marks) == len(waves.STOP_CYCLE_MARKS)
    assert len(events[("stop_cycle", "sae_fall")]) == len(waves.standby_reads(stop_cycle=True))
    assert max(marks + events[("stop_cycle", "sae_fall")]) < waves.STOP_CYCLE_END_NS - 100
    stop, stopped, restart, end = marks
    assert stopped - stop > 16 * 200 and end - restart > 16 * 200
    assert restart - stopped >= waves.LEAK_SETTLE_NS + waves.LEAK_WINDOW_NS

    # reset and release 100 ns apart, row 0 read again before the deck ends
    reset_marks = events[("reset", "mark")]
    assert len(reset_marks) == 2 and reset_marks[1] - reset_marks[0] == 100.0
    assert events[("reset", "sae_fall")][1] < waves.RESET_END_NS - 20
