import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from drawnasync import cputime


def test_bench_of_each_kind_of_folder():
    assert cputime.bench_of("drawnasync/spec/top/tt_1v80_27") == ("drawnasync", "top")
    assert cputime.bench_of("drawnasync/spec/mismatch/ss_1v62_125/7") == ("drawnasync", "mismatch")
    assert cputime.bench_of("bias/faults/latch_source/copy") == ("bias", "fault latch_source")
    assert cputime.bench_of("adsm/cells/adsm") == ("adsm", "cells")


def test_totals_add_processes_by_bench(tmp_path):
    record = tmp_path / "record.csv"
    record.write_text("pid,start,folder,ticks\n"
                      f"10,5,drawnasync/spec/top/tt_1v80_27,{30 * cputime.TICKS}\n"
                      f"11,6,drawnasync/spec/top/ss_1v62_m40,{12 * cputime.TICKS}\n"
                      f"12,7,opamp/spec/loop1/tt_1v80_27,{2 * cputime.TICKS}\n")
    seconds = cputime.totals(record)
    assert seconds["drawnasync", "top"] == pytest.approx(42)
    assert seconds["opamp", "loop1"] == pytest.approx(2)
    assert "| all | | 44 |" in cputime.table(seconds)


def test_totals_fail_on_an_empty_record(tmp_path):
    record = tmp_path / "record.csv"
    record.write_text("pid,start,folder,ticks\n")
    with pytest.raises(ValueError):
        cputime.totals(record)
    assert cputime.main(["table", str(tmp_path), str(tmp_path / "missing.csv")]) == 1


def test_watcher_charges_a_busy_process_to_its_bench(tmp_path):
    root, record = tmp_path / "signoff", tmp_path / "record.csv"
    folder = root / "drawnasync" / "spec" / "top" / "tt_1v80_27"
    folder.mkdir(parents=True)
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    environment = dict(os.environ, PYTHONPATH=str(Path(cputime.__file__).parents[1]))
    watcher = subprocess.Popen([sys.executable, "-m", "drawnasync.cputime", "watch", str(root), str(record)], env=environment)
    spin = "import time\nstop = time.process_time() + 1.5\nwhile time.process_time() < stop: pass\n"
    try:
        time.sleep(1)
        subprocess.run([sys.executable, "-c", spin], cwd=folder, check=True)
        subprocess.run([sys.executable, "-c", spin], cwd=elsewhere, check=True)
    finally:
        watcher.send_signal(signal.SIGTERM)
        watcher.wait(timeout=10)
    seconds = cputime.totals(record)
    assert list(seconds) == [("drawnasync", "top")]
    assert seconds["drawnasync", "top"] == pytest.approx(1.5, abs=0.6)
