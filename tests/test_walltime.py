import os

from drawnasync import walltime


def run_folder(root, configuration, bench, corner, start, stop):
    folder = root / configuration / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (stop, stop))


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


def test_no_runs_fail(tmp_path, capsys):
    assert walltime.main([str(tmp_path)]) == 1
    assert "no bench runs" in capsys.readouterr().err
