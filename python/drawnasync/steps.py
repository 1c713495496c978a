"""Whether the whole-loop benches' figures have converged in their maximum time step.

    python3 -m drawnasync.steps CONFIG FOLDER

FOLDER holds BENCH.CORNER.coarse.log and BENCH.CORNER.fine.log, the output of `signoff sim` at the
benches' maximum step and at a quarter of it. Every figure that a row of CONFIG (and the files it
includes) judges must move by at most a tenth of its margin, the distance from the coarse figure to
the row's nearest bound. The start-up time moves in whole periods, so its row is compared through
startup_crossing_us, the interpolated time at which the per-period errors cross their bounds.
Prints a table and fails where a figure moves more, or where a log lacks a figure.
"""

import re
import sys
import tomllib
from pathlib import Path

# figures that move in whole periods, compared through their interpolated twin
INTERPOLATED = {"top.startup_us": "top.startup_crossing_us"}


def rows(config):
    """figure -> (min, max) of every binding row in config and what it includes."""
    found = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        data = tomllib.loads(path.read_text())
        if "include" in data:
            pending.append(Path(data["include"]))
        for row in data.get("spec", []):
            if row.get("stretch"):
                continue
            low, high = found.get(row["figure"], (None, None))
            if "min" in row:
                low = row["min"] if low is None else max(low, row["min"])
            if "max" in row:
                high = row["max"] if high is None else min(high, row["max"])
            found[row["figure"]] = low, high
    return found


def figures(log, bench):
    """name -> value of the bench's figure line in a signoff sim log."""
    # signoff sim names each --at setting after the corner, as in "top tt_1v80_27 tmax=5e-10: ..."
    pattern = re.compile(rf"^{re.escape(bench)} \S+(?: \S+=\S+)*: (.*)$", re.M)
    found = pattern.findall(Path(log).read_text(errors="replace"))
    if len(found) != 1:
        raise ValueError(f"{log}: {len(found)} figure lines of {bench}, one expected")
    return {name: float(value) for name, value in (item.split("=") for item in found[0].split(", "))}


def compare(config, folder):
    limits = rows(config)
    lines, failed = [], False
    coarse_logs = sorted(Path(folder).glob("*.coarse.log"))
    if not coarse_logs:
        raise ValueError(f"{folder}: no coarse runs")
    for coarse_log in coarse_logs:
        bench, corner = coarse_log.name.split(".")[:2]
        fine_log = coarse_log.with_name(f"{bench}.{corner}.fine.log")
        coarse, fine = figures(coarse_log, bench), figures(fine_log, bench)
        for figure, (low, high) in sorted(limits.items()):
            if not figure.startswith(bench + "."):
                continue
            name = figure.split(".", 1)[1]
            moved = INTERPOLATED.get(figure, figure).split(".", 1)[1]
            if name not in coarse or moved not in coarse or moved not in fine:
                raise ValueError(f"{coarse_log}: no figure {name} or {moved}")
            margin = min(bound for bound in (coarse[name] - low if low is not None else None,
                                             high - coarse[name] if high is not None else None) if bound is not None)
            move = abs(fine[moved] - coarse[moved])
            ok = move <= margin / 10
            failed |= not ok
            lines.append(f"| {bench} | {corner} | {moved} | {coarse[moved]:.6g} | {fine[moved]:.6g} | {move:.3g} | "
                         f"{margin / 10:.3g} | {'within' if ok else 'MOVED'} |")
    header = ["| bench | corner | figure | maximum step | a quarter of it | move | tenth of margin | |", "|---|---|---|---|---|---|---|---|"]
    return "\n".join(header + lines), failed


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        text, failed = compare(*argv)
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1
    print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
