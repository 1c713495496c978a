"""Duty cycle and frequency of the whole modulator against its input, from the runs of make transfer.

    python3 -m drawnasync.transfer point [FOLDER]
    python3 -m drawnasync.transfer table [ROOT]

point reads transfer.dat in FOLDER ($SIGNOFF_DIR by default) and prints the figures of one run, with
the supply from $SIGNOFF_VDD. table reads every point's logs under ROOT/build, prints the table of
doc/transfer.rst, writes build/transfer/table.csv and names the commit checked out at ROOT in
build/transfer/commit.
"""

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

from .post import STARTUP_BOUND, band, plateaus
from .square import MeasurementError, edges, frequency_and_duty, read_table

INPUTS = [round(0.1 * step, 1) for step in range(-8, 9)]
OUTPUTS = ["v(xadsm.out1p)", "v(xadsm.out1n)", "v(xadsm.out2p)", "v(xadsm.out2n)"]
COLUMNS = ["time", "v(y)", "u"] + OUTPUTS
SETTLE = 12e-6
PERIODS = 8
CLIP_MARGIN = 0.2
FIELDS = ["u", "duty", "duty_error", "f_mhz", "f_ratio", "parabola", "wall_s", "failure"]


def name(u):
    """Name of the point at input u, as the Makefile spells it (m0.8, 0.0, p0.3)."""
    return ("m" if u < 0 else "p" if u > 0 else "") + f"{abs(u):.1f}"


def point(folder, vdd):
    table = read_table(Path(folder) / "transfer.dat", COLUMNS)
    time, output, stimulus = table["time"], table["v(y)"], table["u"]

    # the input's last level, held from its step to the end of the run
    level = round(float(stimulus[-1]), 3)
    found = plateaus(time, stimulus, level)
    if not found or found[-1][1] != time[-1]:
        raise MeasurementError(f"the input does not end on a stretch at u = {level:g}")
    held, stop = found[-1]
    start = max(held, STARTUP_BOUND) + SETTLE
    if stop <= start:
        raise MeasurementError(f"the run ends {(start - stop) * 1e6:.2f} us before the loop has settled")

    frequency, duty = frequency_and_duty(time, output, *band(vdd), start, stop, cycles=PERIODS)
    rising, _ = edges(time, output, *band(vdd))
    periods = numpy.count_nonzero((rising >= start) & (rising <= stop)) - 1

    figures = {
        "u": level,
        "duty": duty,
        "duty_error": duty - (1 + level) / 2,
        "f_mhz": frequency / 1e6,
        "periods": periods,
    }
    after = time >= max(held, STARTUP_BOUND)
    for stage in ("out1", "out2"):
        both = numpy.concatenate([table[f"v(xadsm.{stage}{side})"][after] for side in "pn"])
        figures[f"{stage}_low_v"] = float(both.min())
        figures[f"{stage}_high_v"] = float(both.max())
    return figures


def clipped(figures, vdd):
    """Which integrator output came within CLIP_MARGIN of a rail after the step, if any."""
    for stage in ("out1", "out2"):
        low, high = figures[f"{stage}_low_v"], figures[f"{stage}_high_v"]
        if low < CLIP_MARGIN or high > vdd - CLIP_MARGIN:
            return f"{stage} spans {low:.3f} to {high:.3f} V, within {CLIP_MARGIN} V of a rail"
    return None


def printed(text):
    return {key: float(value) for key, value in re.findall(r"^([a-z0-9_]+) = ([-+0-9.e]+)$", text, re.M)}


def collect(root, u):
    """One row of the table from the logs of the point at u: figures, run time and any failure."""
    root = Path(root)
    log = root / "build" / "transfer" / f"{name(u)}.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no such log, run make transfer")
    timed = re.search(r"^wall time: (\d+) s$", log.read_text(), re.M)
    if not timed:
        raise MeasurementError(f"{log}: no wall time")
    row = {"u": u, "wall_s": int(timed.group(1)), "failure": ""}

    runs = sorted(root.glob(f"build/signoff/plots-u{name(u)}.sim.transfer/spec/transfer/*/post.log"))
    if len(runs) != 1:
        row["failure"] = f"{len(runs)} post-processing logs, one expected"
        return row
    text = runs[0].read_text()
    figures = printed(text)
    complaint = re.search(r"^transfer: (.+)$", text, re.M)
    if complaint:
        row["failure"] = complaint.group(1)
    elif not {"u", "duty", "f_mhz"} <= figures.keys():
        row["failure"] = "no figures printed"
    elif abs(figures["u"] - u) > 1e-3:
        row["failure"] = f"the run was at u = {figures['u']:g}"
    if "duty" in figures and "f_mhz" in figures:
        row["duty"] = figures["duty"]
        row["duty_error"] = figures["duty"] - (1 + u) / 2
        row["f_mhz"] = figures["f_mhz"]
    return row


def head(root):
    """Short hash of the commit checked out at root."""
    try:
        result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True)
    except OSError as error:
        raise MeasurementError(f"git: {error}") from error
    if result.returncode:
        raise MeasurementError(f"{root}: no commit to name the sweep by: {result.stderr.strip()}")
    return result.stdout.strip()


def table(root):
    commit = head(root)
    rows = [collect(root, u) for u in INPUTS]
    zero = rows[INPUTS.index(0.0)]
    for row in rows:
        row["parabola"] = 1 - row["u"] ** 2
        if "f_mhz" in row and "f_mhz" in zero and not zero["failure"]:
            row["f_ratio"] = row["f_mhz"] / zero["f_mhz"]

    folder = Path(root) / "build" / "transfer"
    with open(folder / "table.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: row.get(key, "") for key in FIELDS})
    (folder / "commit").write_text(commit + "\n")
    return rows


def rst(rows):
    failed = any(row["failure"] for row in rows)
    titles = ["u", "D", "D - (1+u)/2", "f (MHz)", "f/f0", "1 - u^2"] + (["failure"] if failed else [])
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for index, title in enumerate(titles):
        lines.append(("   * - " if index == 0 else "     - ") + title)
    for row in rows:
        cells = [
            f"{row['u']:+.1f}" if row["u"] else "0.0",
            f"{row['duty']:.5f}" if "duty" in row else "failed",
            f"{row['duty_error']:+.5f}" if "duty_error" in row else "",
            f"{row['f_mhz']:.4f}" if "f_mhz" in row else "",
            f"{row['f_ratio']:.3f}" if "f_ratio" in row else "",
            f"{row['parabola']:.2f}",
        ] + ([row["failure"]] if failed else [])
        for index, cell in enumerate(cells):
            lines.append(("   * - " if index == 0 else "     - ") + cell)
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (1, 2) or argv[0] not in ("point", "table"):
        print(__doc__.strip(), file=sys.stderr)
        return 2

    if argv[0] == "table":
        try:
            rows = table(argv[1] if len(argv) > 1 else ".")
        except MeasurementError as error:
            print(f"transfer: {error}", file=sys.stderr)
            return 1
        print(rst(rows))
        for row in rows:
            if row["failure"]:
                print(f"u = {row['u']:+.1f} failed: {row['failure']}", file=sys.stderr)
        return 1 if any(row["failure"] for row in rows) else 0

    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = point(folder, vdd)
    except (KeyError, ValueError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    reason = clipped(figures, vdd)
    if reason:
        print(f"transfer: {reason}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
