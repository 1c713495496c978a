"""Prints the crossings table of doc/crossings.rst from the runs that make crossings leaves in build/."""

import re
import sys
from pathlib import Path

CORNERS = ["ss_1v62_m40", "ff_1v62_125", "ss_rclow_1v62_m40", "ss_rclow_1v62_125", "ff_rchigh_1v98_m40", "ff_rchigh_1v98_125"]
FIGURES = [
    ("f0 (MHz)", "top", "f0_mhz", "{:.3f}"),
    ("D at u = 0", "top", "duty_zero", "{:.4f}"),
    ("D at u = +0.5", "top", "duty_p05", "{:.4f}"),
    ("D at u = -0.5", "top", "duty_m05", "{:.4f}"),
    ("f/f0 at u = +0.5", "top", "f_ratio_p05", "{:.3f}"),
    ("power (mW)", "top", "power_mw", "{:.3f}"),
    ("op-amp 1 gain (dB)", "loop1", "gain_db", "{:.1f}"),
    ("op-amp 1 UGBW (MHz)", "loop1", "ugbw_mhz", "{:.1f}"),
    ("phase margin 1 (deg)", "loop1", "pm_deg", "{:.1f}"),
    ("phase margin 2 (deg)", "loop2", "pm_deg", "{:.1f}"),
    ("CMFB margin 1 (deg)", "loop1", "cm_pm_deg", "{:.1f}"),
    ("CMFB margin 2 (deg)", "loop2", "cm_pm_deg", "{:.1f}"),
    ("tail headroom 1 (mV)", "loop1", "tail_margin_mv", "{:.0f}"),
    ("half hysteresis (mV)", "comparator", "vh_mv", "{:.2f}"),
    ("comparator delay (ns)", "comparator", "delay_ns", "{:.1f}"),
    ("DAC switch Ron (kOhm)", "comparator", "ron_kohm", "{:.2f}"),
    ("bias current (uA)", "startup", "i_run_ua", "{:.2f}"),
    ("bias settling (us)", "startup", "settle_us", "{:.2f}"),
]


def printed(root, corner, bench):
    """Every 'name = value' line of one bench's run and post-processing logs at one corner."""
    logs = sorted(Path(root).glob(f"build/signoff/crossings-{corner}.sim.*/spec/{bench}/{corner}/run.log"))
    if len(logs) != 1:
        raise SystemExit(f"{corner}: {len(logs)} run logs of {bench}, one expected")
    found = {}
    for log in (logs[0], logs[0].with_name("post.log")):
        if log.is_file():
            found.update(re.findall(r"^([a-z0-9_]+)\s*=\s*([-+0-9.e]+)", log.read_text(), re.M))
    return found


def verdict(root, corner):
    path = Path(root) / f"build/crossings/{corner}.log"
    if not path.is_file():
        raise SystemExit(f"{path}: no such log")
    text = path.read_text()
    missed = sorted(set(re.findall(r"^row (\w+), (?:missed|not measured)", text, re.M)))
    if missed:
        return "missed: " + ", ".join(missed)
    return "every row met" if "Not a sign-off" in text else "unfinished"


def main(root):
    columns = []
    for corner in CORNERS:
        runs = {bench: printed(root, corner, bench) for bench in {bench for _, bench, _, _ in FIGURES}}
        values = []
        for _, bench, name, style in FIGURES:
            value = runs[bench].get(name)
            values.append("not printed" if value is None else style.format(float(value)))
        columns.append(values + [verdict(root, corner)])
    print(".. list-table::\n   :header-rows: 1\n   :stub-columns: 1\n")
    print("   * - figure")
    for corner in CORNERS:
        print(f"     - {corner}")
    for index, title in enumerate([title for title, *_ in FIGURES] + ["rows"]):
        print(f"   * - {title}")
        for column in columns:
            print(f"     - {column[index]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "."))
