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
def stored_pattern(deck, macro="xmacro."):
    found = {(int(r), int(c)): int(bit) for c, r, bit in
             re.findall(rf"v\({re.escape(macro)}xcol(\d+)\.xcell(\d+)_sn\)=\{{vdd\*(\d)\}}", deck)}
    assert len(found) == 256
    return found


# The decks' loops count an error when a node of row and column is on the
# other side of half the supply from the checkerboard's bit (row + column) % 2.
SIDE_RULE = ["if (row + column) % 2 > 0.5", "  let {counter} = {counter} + (level lt half)", "else",
             "  let {counter} = {counter} + (level gt half)", "end"]


def loop_lines(deck, counter="errors"):
    return [line.strip() for line in deck.splitlines()], [line.format(counter=counter).strip() for line in SIDE_RULE]


def holds_in_order(lines, wanted):
    starts = [index for index, line in enumerate(lines) if line == wanted[0]]
    return any(lines[start:start + len(wanted)] == wanted for start in starts)


def test_the_decks_store_the_checkerboard_that_their_loops_expect():
    for deck, macro in ((joined(waves.standby_deck()), "xmacro."), (joined(waves.standby_deck(stop_cycle=True)), "xmacro."),
                        (joined(waves.sr_deck()), ""), (joined(waves.sr_leak_deck()), "")):
        stored = stored_pattern(deck, macro)
        assert all(bit == (row + column) % 2 for (row, column), bit in stored.items())


def test_standby_reads_every_column_of_each_row_in_the_order_of_sae():
    for stop_cycle in (False, True):
        deck = waves.standby_deck(stop_cycle=stop_cycle)
        lines, rule = loop_lines(deck)
        reads = waves.standby_reads(stop_cycle=stop_cycle)
        assert "compose rows_read values " + " ".join(map(str, reads)) in lines
        assert f"while read < {len(reads)}" in lines
        assert "meas tran t_sae when v(sae)=$&half fall=$&fall" in lines
        assert f"while column < {waves.COLUMNS}" in lines
        assert "set node = q{$&column}" in lines
        assert holds_in_order(lines, ["meas tran level find v($node) at=$&sample", *rule])


def test_standby_and_sr_check_every_storage_node():
    for deck, macro, at, counter in ((waves.standby_deck(), "xmacro.", "leak_from", "errors"),
                                     (waves.sr_deck(), "", "t_settled", "stored_errors")):
        lines, rule = loop_lines(deck, counter)
        assert f"while row < {waves.ROWS}" in lines and f"while column < {waves.COLUMNS}" in lines
        assert f"set node = {macro}xcol{{$&column}}.xcell{{$&row}}_sn" in lines
        assert holds_in_order(lines, [f"meas tran level find v($node) at=$&{at}", *rule])


def test_the_sr_logic_writes_back_the_checkerboard_of_the_decks():
    source = (ROOT / "benches" / "sr_cosim.sv").read_text()
    assert "return row % 2 ? 16'h5555 : 16'haaaa;" in source
    for row in range(2):
        word = 0x5555 if row % 2 else 0xaaaa
        assert all((word >> column) & 1 == (row + column) % 2 for column in range(waves.COLUMNS))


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
