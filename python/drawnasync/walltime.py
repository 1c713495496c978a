"""Wall time of every bench in the signoff runs under a folder, from the files that each run leaves.

    python3 -m drawnasync.walltime [FOLDER]

A run of a deck (FOLDER/CONFIG/spec/BENCH/CORNER[/SAMPLE]) leaves run.log.cmd when it starts and
run.log, written until it ends, and a command bench leaves command.log.cmd and command.log, so the
difference of their modification times is the run's wall time. A planted fault's whole run
(FOLDER/CONFIG/faults/NAME) leaves run.log.cmd and run.log in the same way. FOLDER defaults to
build/signoff. Prints a table of each configuration's benches and faults with their count of runs, the
longest run and the sum of all runs, and fails where no run is found.
"""

import sys
from collections import defaultdict
from pathlib import Path


def runs(folder):
    """(configuration, bench, seconds) of every run under folder."""
    found = []
    logs = [*Path(folder).glob("*/spec/*/**/run.log"), *Path(folder).glob("*/spec/*/**/command.log"),
            *Path(folder).glob("*/faults/*/run.log")]
    for log in sorted(logs):
        started = log.with_name(log.name + ".cmd")
        if not started.is_file():
            continue
        parts = log.relative_to(folder).parts
        bench = parts[2] if parts[1] == "spec" else f"fault {parts[2]}"
        found.append((parts[0], bench, max(0.0, log.stat().st_mtime - started.stat().st_mtime)))
    return found


def table(found):
    grouped = defaultdict(list)
    for configuration, bench, seconds in found:
        grouped[configuration, bench].append(seconds)
    lines = ["| configuration | bench | runs | longest run (s) | all runs (s) |", "|---|---|---|---|---|"]
    for (configuration, bench), times in sorted(grouped.items()):
        lines.append(f"| {configuration} | {bench} | {len(times)} | {max(times):.0f} | {sum(times):.0f} |")
    return "\n".join(lines)


def main(argv):
    folder = Path(argv[0] if argv else "build/signoff")
    found = runs(folder)
    if not found:
        print(f"walltime: no bench runs under {folder}", file=sys.stderr)
        return 1
    print(table(found))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
