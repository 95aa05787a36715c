# =============================================================================
# test_bench_times.py    known-answer tests of the CPU time summary
# =============================================================================
import pytest

import bench_times


def write_run(root, bench, point, text, name="run.log"):
    folder = root / bench / point
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def test_runs_add_up_per_bench(tmp_path):
    write_run(tmp_path, "hold", "tt", "x = 1\nTotal analysis time (seconds) = 12.5\n")
    write_run(tmp_path, "hold", "ff", "Total analysis time (seconds) = 7.25\n")
    write_run(tmp_path, "write", "ss", "Total analysis time (seconds) = 0.5\n")
    assert bench_times.bench_times(tmp_path) == {"hold": (2, 19.75), "write": (1, 0.5)}


def test_command_benches_are_counted_beside_decks(tmp_path):
    write_run(tmp_path, "hold", "tt", "Total analysis time (seconds) = 2\n")
    write_run(tmp_path, "model", "tt", "failures = 0\ncpu_s = 61.5\n", name="command.log")
    write_run(tmp_path, "model", "ss", "cpu_s = 80\n", name="command.log")
    assert bench_times.bench_times(tmp_path) == {"hold": (1, 2.0), "model": (2, 141.5)}


@pytest.mark.parametrize("text", ["", "failures = 0\n", "cpu_s = abc\n", "cpu_s = -1\n",
                                  "cpu_s = nan\n", "cpu_s = 1\ncpu_s = 2\n"])
def test_a_command_without_one_good_time_fails(text):
    with pytest.raises(bench_times.TimeError):
        bench_times.command_seconds(text, "command")


def test_every_analysis_of_a_run_adds_up():
    text = "Total analysis time (seconds) = 0.25\nx = 2\nTotal analysis time (seconds) = 4\n"
    assert bench_times.run_seconds(text, "run") == 4.25


def test_elapsed_time_is_not_taken_for_cpu_time():
    text = "Total elapsed time (seconds) = 99\nTotal analysis time (seconds) = 3\n"
    assert bench_times.run_seconds(text, "run") == 3.0


@pytest.mark.parametrize("text", ["", "Total analysis time (seconds) = abc\n",
                                  "Total analysis time (seconds) = -1\n"])
def test_a_missing_or_garbled_time_fails(text):
    with pytest.raises(bench_times.TimeError):
        bench_times.run_seconds(text, "run")


def test_an_empty_or_absent_folder_fails(tmp_path):
    with pytest.raises(bench_times.TimeError):
        bench_times.bench_times(tmp_path)
    assert bench_times.main([str(tmp_path / "absent")]) == 1


def test_each_configuration_is_listed_apart(tmp_path, capsys):
    for name, seconds in (("escram", "2"), ("escram_column", "5")):
        write_run(tmp_path / name / "spec", "hold", "tt", f"Total analysis time (seconds) = {seconds}\n")
    folders = [str(tmp_path / name / "spec") for name in ("escram", "escram_column")]
    assert bench_times.main(folders) == 0
    printed = capsys.readouterr().out.split("\n")
    assert any(line.split() == ["escram/hold", "1", "2.0"] for line in printed)
    assert any(line.split() == ["escram_column/hold", "1", "5.0"] for line in printed)
    assert any(line.split() == ["total", "2", "7.0"] for line in printed)


def test_one_missing_folder_of_several_fails(tmp_path):
    write_run(tmp_path / "escram" / "spec", "hold", "tt", "Total analysis time (seconds) = 2\n")
    assert bench_times.main([str(tmp_path / "escram" / "spec"), str(tmp_path / "absent" / "spec")]) == 1
