import os

from drawnasync import walltime


def run_folder(root, configuration, bench, corner, start, stop, log="run.log", kind="spec"):
    folder = root / configuration / kind / bench / corner
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text("ngspice run.sp\n")
    (folder / log).write_text("log\n")
    os.utime(folder / f"{log}.cmd", (start, start))
    os.utime(folder / log, (stop, stop))


def test_longest_and_sum_per_bench(tmp_path):
    run_folder(tmp_path, "drawnasync", "top", "tt_1v80_27", 1000, 1700)
    run_folder(tmp_path, "drawnasync", "top", "ss_1v62_125", 1000, 1900)
    run_folder(tmp_path, "opamp", "loop1", "tt_1v80_27", 1000, 1012)
    rows = walltime.table(walltime.runs(tmp_path)).splitlines()
    assert "| drawnasync | top | 2 | 900 | 1600 |" in rows
    assert "| opamp | loop1 | 1 | 12 | 12 |" in rows


def test_longest_does_not_depend_on_order(tmp_path):
    run_folder(tmp_path, "drawnasync", "top", "a", 1000, 1900)
    run_folder(tmp_path, "drawnasync", "top", "b", 1000, 1700)
    assert "| drawnasync | top | 2 | 900 | 1600 |" in walltime.table(walltime.runs(tmp_path)).splitlines()


def test_command_benches_and_faults(tmp_path):
    run_folder(tmp_path, "drawnasync", "model", "tt_1v80_27", 1000, 1300, log="command.log")
    folder = tmp_path / "drawnasync" / "faults" / "dead_startup"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("signoff\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / "run.log.cmd", (1000, 1000))
    os.utime(folder / "run.log", (1400, 1400))
    rows = walltime.table(walltime.runs(tmp_path)).splitlines()
    assert "| drawnasync | model | 1 | 300 | 300 |" in rows
    assert "| drawnasync | fault dead_startup | 1 | 400 | 400 |" in rows


def test_a_log_without_its_start_is_not_a_run(tmp_path):
    run_folder(tmp_path, "drawnasync", "top", "tt_1v80_27", 1000, 1700)
    (tmp_path / "drawnasync" / "spec" / "top" / "tt_1v80_27" / "run.log.cmd").unlink()
    assert walltime.runs(tmp_path) == []


def test_no_runs_fail(tmp_path, capsys):
    assert walltime.main([str(tmp_path)]) == 1
    assert "no bench runs" in capsys.readouterr().err
