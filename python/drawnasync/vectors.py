"""Stimuli and expected words of the decimator benches, from the behavioural model and the model's decimator."""

from pathlib import Path

import numpy

from .decimator import FILL, OUTPUT_DELAY, OVER_CYCLES, RATIOS, RECOVERY_CYCLES, channel

COMMAND = "PYTHONPATH=python python3 -m drawnasync.vectors"
CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"

# 64 half clocks a line of a y file
LINE = 64

# the default mode runs for 40 words, of which the last 37 are shown
DEFAULT_CLOCKS = 400_064

# shown words for each mode other than the default, by rate
SHOWN = (7, 13, 17, 29)

# a control of the schedule: edges in bit 2, rate in bits 1 and 0, and the end of a case in bit 3
END = 8

# the control cases follow the eight mode cases, numbered edges x 4 + rate
CHANGE, DWELL, LIMIT = 8, 9, 10

# square wave of the dwell case, in clocks
HALF_PERIOD = 50


def slowest_corner():
    """The model fitted at ss_1v62_125, from the table "Model parameters at each corner" (CI run of 0291572)."""
    from .model import Parameters

    return Parameters(r1=238.3e3, r2=238.2e3, r3=237.3e3, r4=273.8e3, c1=8.996e-12, c2=17.98e-12,
                      gain1=10 ** (71.61 / 20), gain2=10 ** (73.55 / 20), pole1=5.146e3, pole2=4.14e3,
                      hysteresis=49.91e-3, offset=0.8991e-3, delay=13.86e-9, noise_density=274.5e-9)


def mode_clocks(edges, rate):
    if (edges, rate) == (0, 0):
        return DEFAULT_CLOCKS
    return (FILL + SHOWN[rate]) * RATIOS[rate] + OUTPUT_DELAY + 1


def refill(rate):
    """Clocks from a mode change at the inputs to its first shown word, and a few clocks more."""
    return (FILL + 1) * RATIOS[rate] + OUTPUT_DELAY + 10


def levels(runs):
    """y at every half clock for runs of (level, clocks), each level held for whole clocks."""
    for (first, _), (second, _) in zip(runs, runs[1:]):
        if first == second:
            raise ValueError("neighbouring runs of the same level would merge into one dwell")
    return numpy.repeat(numpy.array([level for level, _ in runs], dtype=numpy.uint8),
                        [2 * clocks for _, clocks in runs])


def square(clocks, first):
    """Runs of a square wave of HALF_PERIOD clocks a level that fill the given clocks, starting at the given level."""
    runs = [((first + index) % 2, HALF_PERIOD) for index in range(clocks // HALF_PERIOD)]
    if clocks % HALF_PERIOD:
        runs.append(((first + len(runs)) % 2, clocks % HALF_PERIOD))
    return runs


def dwell_case():
    """A square wave with held stretches around and beyond the bound, first at rate 3, then at rate 0."""
    runs = square(10_000, 0)
    for held in (OVER_CYCLES - 5, OVER_CYCLES, OVER_CYCLES + 1, 3000, 900):
        level = 1 - runs[-1][0]
        runs.append((level, held))
        # the gap is shorter than the recovery time, so that the next over-long stretch reloads it
        runs += square(3000, 1 - level)

    # The next stretch starts where its first disturbed clock is the first of a period, and its
    # recovery time ends on the last clock of another, so that a flag one clock early or late
    # moves into another word. The square waves around it keep its words apart from the others.
    ratio = RATIOS[3]
    start = sum(clocks for _, clocks in runs)
    gap = (-(OVER_CYCLES + 5) - start) % ratio + 4 * ratio
    held = (-(start + gap + RECOVERY_CYCLES + 5)) % ratio
    while held <= OVER_CYCLES:
        held += ratio
    runs += square(gap, 1 - runs[-1][0])
    runs.append((1 - runs[-1][0], held))
    runs += square(RECOVERY_CYCLES + 4 * ratio, 1 - runs[-1][0])
    change = sum(clocks for _, clocks in runs)

    runs += square(refill(0) + 5000, 1 - runs[-1][0])
    runs.append((1 - runs[-1][0], 1000))
    runs += square(30_000, 1 - runs[-1][0])
    return levels(runs), [(0, 1, 3), (change, 0, 0)]


def limit_case():
    """y of the slowest corner's model at u = 0.8, a slow ramp down, then u = -0.8, at edges 1 and rate 3."""
    from .model import CLOCK, run

    # the loop first settles for 20 us, which the record leaves out
    settle, held, ramp = 4000, 40_000, 10_000
    u = numpy.concatenate((numpy.full(2 * (settle + held), 0.8), numpy.linspace(0.8, -0.8, 2 * ramp),
                           numpy.full(2 * held, -0.8)))
    halves, _ = run(slowest_corner(), u, period=0.5 / CLOCK, seed=2)
    return halves[2 * settle:], [(0, 1, 3)]


def change_case(halves):
    """Mode changes mid-word, during a refill, on consecutive clocks, and at and after a word, on the model's y."""

    def shown(clock, rate, word=1):
        # the clock after which the given shown word comes, for a change at the inputs before clock
        return clock + 1 + (FILL + word) * RATIOS[rate] + OUTPUT_DELAY + 1

    schedule = [(0, 0, 0), (45_000, 1, 0), (76_234, 1, 3), (101_234, 0, 2), (101_235, 0, 3)]

    # one restart on the clock of a shown word, the next on the clock after one
    on_word = shown(101_235, 3, 3) - 1
    after_word = shown(on_word, 1)
    last = after_word + 21_000
    schedule += [(on_word, 1, 1), (after_word, 1, 2), (last, 0, 0)]
    return halves[:2 * (shown(last, 0, 3) + 1)], schedule


def model_tone(clocks):
    from .model import CLOCK, Parameters, sampled_output

    return sampled_output(Parameters.design(), amplitude=0.5, frequency=1e3, clocks=2 * clocks, seed=1,
                          period=0.5 / CLOCK)


def schedule_arrays(schedule, clocks):
    """Per-clock edges and rate of a schedule of (clock, edges, rate), each held until the next."""
    edges = numpy.zeros(clocks, dtype=numpy.uint8)
    rate = numpy.zeros(clocks, dtype=numpy.uint8)
    for clock, mode_edges, mode_rate in schedule:
        edges[clock:] = mode_edges
        rate[clock:] = mode_rate
    return edges, rate


def longest_dwell(halves):
    """Longest run of equal rising-edge samples, leaving out the runs cut by the record's ends."""
    rising = halves[0::2].astype(numpy.int8)
    moves = numpy.flatnonzero(numpy.diff(rising)) + 1
    return int(numpy.diff(moves).max())


def write_y(path, halves, source):
    if halves.size % LINE:
        halves = numpy.concatenate((halves, numpy.zeros(LINE - halves.size % LINE, dtype=numpy.uint8)))
    lines = numpy.packbits(halves.astype(numpy.uint8), bitorder="little").view("<u8")
    with open(path, "w") as file:
        file.write(f"// generated by {COMMAND}: y at every half clock after reset from {source},"
                   f" {LINE} half clocks a line, the first in the lowest bit, rising edges at even indices\n")
        file.writelines(f"{line:016x}\n" for line in lines)


def write(folder=CASES):
    """Write every y file, the schedule and the expected words. Returns the summary lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tone = model_tone(DEFAULT_CLOCKS)
    dwell, dwell_schedule = dwell_case()
    limit, limit_schedule = limit_case()
    change, change_schedule = change_case(tone)

    cases = []
    for edges in (0, 1):
        for rate in range(4):
            cases.append((4 * edges + rate, tone[:2 * mode_clocks(edges, rate)], [(0, edges, rate)]))
    cases += [(CHANGE, change, change_schedule), (DWELL, dwell, dwell_schedule), (LIMIT, limit, limit_schedule)]

    schedule_lines, word_lines, summary = [], [], []
    for case, halves, schedule in cases:
        clocks = halves.size // 2
        edges, rate = schedule_arrays(schedule, clocks)
        found = channel(halves, edges, rate)
        schedule_lines += [f"{case:x} {clock:08x} {4 * mode_edges + mode_rate:x}"
                           for clock, mode_edges, mode_rate in schedule]
        schedule_lines.append(f"{case:x} {clocks:08x} {END:x}")
        word_lines += [f"{case:x} {cycle:08x} {word:011x} {int(over)}"
                       for cycle, word, over in zip(found.cycles, found.words, found.over)]
        if case == LIMIT:
            flagged_at_limit = int(found.over.sum())
        summary.append(f"case {case}: {clocks} clocks, {len(schedule)} modes, {len(found.words)} words,"
                       f" {found.over.sum()} with over")

    write_y(folder / "decimator_y.hex", tone,
            "the behavioural model (design parameters, amplitude 0.5, 1 kHz, seed 1)")
    write_y(folder / "decimator_dwell_y.hex", dwell,
            f"a square wave of {2 * HALF_PERIOD} clocks with held stretches")
    write_y(folder / "decimator_limit_y.hex", limit,
            "the behavioural model at the parameters fitted at ss_1v62_125 (u = 0.8, a ramp, u = -0.8, seed 2)")

    with open(folder / "decimator_schedule.hex", "w") as file:
        file.write(f"// generated by {COMMAND}: case, clock from which the mode holds (edges x 4 + rate),"
                   f" and the case's length with control {END:x}\n")
        file.writelines(line + "\n" for line in schedule_lines)

    with open(folder / "decimator_words.hex", "w") as file:
        file.write(f"// generated by {COMMAND}: case, clock after which valid shows the word, the word and over,"
                   " from drawnasync.decimator\n")
        file.writelines(line + "\n" for line in word_lines)

    longest = longest_dwell(limit)
    summary.append(f"longest dwell at |u| = 0.8 on the slowest corner's model: {longest} clocks,"
                   f" {OVER_CYCLES - longest} below the bound of {OVER_CYCLES}")
    if longest > OVER_CYCLES or flagged_at_limit:
        raise ValueError(f"the model at |u| = 0.8 dwells {longest} clocks and raises over in {flagged_at_limit} words")
    return summary


def main():
    for line in write():
        print(line)
    print(f"written to {CASES}")


if __name__ == "__main__":
    main()
