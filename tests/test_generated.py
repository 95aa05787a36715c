# =============================================================================
# test_generated.py    writing and checking generated files
# =============================================================================
import generated


def test_check_names_a_stale_or_missing_file_and_writes_nothing(tmp_path, capsys):
    current, stale, missing = tmp_path / "a.sp", tmp_path / "b.sp", tmp_path / "c.sp"
    current.write_text("one\n")
    stale.write_text("old\n")
    files = {current: "one\n", stale: "new\n", missing: "three\n"}
    assert generated.write_or_check(files, True, "gen") == 1
    message = capsys.readouterr().err
    assert str(stale) in message and str(missing) in message and str(current) not in message
    assert stale.read_text() == "old\n" and not missing.exists()


def test_write_then_check_passes(tmp_path):
    files = {tmp_path / "a.sp": "one\n", tmp_path / "b.sp": "two\n"}
    assert generated.write_or_check(files, False, "gen") == 0
    assert generated.write_or_check(files, True, "gen") == 0
    assert (tmp_path / "b.sp").read_text() == "two\n"
