"""Processor time of every bench of the signoff runs, sampled from /proc while they run.

    python3 -m drawnasync.cputime watch FOLDER RECORD    sample until stopped (SIGTERM or SIGINT)
    python3 -m drawnasync.cputime table FOLDER RECORD    the table of the record

ngspice prints no processor time of its own, and signoff runs it, so the watcher reads the user and
system time (utime + stime) of every process whose working folder, or whose SIGNOFF_DIR, lies under
FOLDER (build/signoff), every half second. Each process counts once, at its last sample, so a run is
short by at most the time since that sample. The record is a CSV of process, start tick, folder and
clock ticks, rewritten at each sample.
"""

import csv
import os
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")
PERIOD = 0.5


def folder_of(pid, root):
    """The folder under root that the process works for, or None."""
    try:
        environment = Path(f"/proc/{pid}/environ").read_bytes().split(b"\0")
    except OSError:
        environment = []
    for entry in environment:
        if entry.startswith(b"SIGNOFF_DIR="):
            candidate = Path(os.fsdecode(entry[len(b"SIGNOFF_DIR="):]))
            if candidate.is_relative_to(root):
                return candidate
    try:
        working = Path(os.readlink(f"/proc/{pid}/cwd"))
    except OSError:
        return None
    return working if working.is_relative_to(root) else None


def ticks_of(pid):
    """(start tick, utime + stime ticks) of a process, or None once it has gone."""
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    # the command name is in parentheses and may hold spaces, so the fields count from its end
    fields = text[text.rindex(")") + 2:].split()
    return int(fields[19]), int(fields[11]) + int(fields[12])


def sample(root, seen):
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit() or int(entry.name) == os.getpid():
            continue
        folder = folder_of(entry.name, root)
        if folder is None:
            continue
        found = ticks_of(entry.name)
        if found is not None:
            start, ticks = found
            seen[entry.name, start] = (str(folder.relative_to(root)), ticks)


def save(record, seen):
    partial = record.with_suffix(".part")
    with partial.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pid", "start", "folder", "ticks"])
        for (pid, start), (folder, ticks) in sorted(seen.items()):
            writer.writerow([pid, start, folder, ticks])
    partial.replace(record)


def watch(root, record):
    seen = {}
    stopping = []
    for number in (signal.SIGTERM, signal.SIGINT):
        signal.signal(number, lambda *_: stopping.append(True))
    while not stopping:
        sample(root, seen)
        save(record, seen)
        time.sleep(PERIOD)
    sample(root, seen)
    save(record, seen)
    return 0


def bench_of(folder):
    """(configuration, bench) of a run folder: spec/BENCH, faults/NAME, or the check's own folder."""
    parts = Path(folder).parts
    if len(parts) < 2:
        return parts[0] if parts else "?", "(configuration)"
    if parts[1] == "spec" and len(parts) > 2:
        return parts[0], parts[2]
    if parts[1] == "faults" and len(parts) > 2:
        return parts[0], f"fault {parts[2]}"
    return parts[0], parts[1]


def totals(record):
    with Path(record).open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{record}: no process was sampled")
    seconds = defaultdict(float)
    for row in rows:
        seconds[bench_of(row["folder"])] += int(row["ticks"]) / TICKS
    return seconds


def table(seconds):
    lines = ["| configuration | bench or check | processor time (s) |", "|---|---|---|"]
    for (configuration, bench), value in sorted(seconds.items(), key=lambda item: (item[0][0], -item[1])):
        lines.append(f"| {configuration} | {bench} | {value:.0f} |")
    lines.append(f"| all | | {sum(seconds.values()):.0f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3 or argv[0] not in ("watch", "table"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    root, record = Path(argv[1]).resolve(), Path(argv[2])
    if argv[0] == "watch":
        root.mkdir(parents=True, exist_ok=True)
        return watch(root, record)
    try:
        print(table(totals(record)))
    except (OSError, ValueError, KeyError) as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
