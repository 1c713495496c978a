"""Bit- and cycle-exact model of adsm_digital in rtl/: the samplers, the sinc-cubed decimator and over."""

from typing import NamedTuple

import numpy

RATIO = 10000
WIDTH = 41
MASK = (1 << WIDTH) - 1

# decimation by rate[1:0] = 0, 1, 2 and 3
RATIOS = (RATIO, RATIO // 2, RATIO // 4, RATIO // 8)

# the m-th decimated total holds the counts up to clock m RATIO - LATENCY, behind the two
# sampler flops and the three integrators
LATENCY = 5

# each integrator and comb works in PARTS parts, each part one clock behind the one below
PARTS = 3

# valid shows the m-th word after clock m RATIO + OUTPUT_DELAY: part p of comb c works at
# clock m RATIO + c - 1 + p, and the output register takes the word one clock after the last
OUTPUT_DELAY = PARTS + 2

# words 1 to FILL after a restart reach back before it, so valid stays low for them
FILL = 3

# the dual-edge count
COUNT_MAX = 2

# the dwell bound and the recovery time of over, as times and the clock that counts them. the
# overload bench recovered within 17.7 zero-input periods, 24 us at the slowest corner's f0
CLOCK_MHZ = 200
OVER_NS = 3600
RECOVERY_NS = 25000


def cycles(time_ns, clock_mhz=CLOCK_MHZ):
    """A time in whole cycles of the clock, rounded down as the RTL's parameters are."""
    return time_ns * clock_mhz // 1000


OVER_CYCLES = cycles(OVER_NS)
RECOVERY_CYCLES = cycles(RECOVERY_NS)


class Words(NamedTuple):
    """The words that valid shows: the clock after which each shows, its value and its over flag."""
    cycles: numpy.ndarray
    words: numpy.ndarray
    over: numpy.ndarray


def check_counts(counts, top=COUNT_MAX, name="counts"):
    """The counts as a one-dimensional array, or ValueError if any is not an integer from 0 to top."""
    if not isinstance(counts, numpy.ndarray):
        raise ValueError(f"{name} must be a numpy array")
    if counts.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {counts.shape}")
    if counts.dtype.kind not in "biu":
        raise ValueError(f"{name} must be integers or booleans, not {counts.dtype}")
    if counts.size and (counts.min() < 0 or counts.max() > top):
        raise ValueError(f"{name} must lie from 0 to {top}")
    return counts


def check_bits(bits):
    """The bits as a one-dimensional array, or ValueError if they are not all 0 or 1."""
    return check_counts(bits, 1, "bits")


def check_ratio(ratio):
    if ratio not in RATIOS:
        raise ValueError(f"the decimation must be one of {RATIOS}, not {ratio}")
    return ratio


def word_count(clocks, ratio=RATIO):
    """Number of words, hidden ones included, that come within the given number of clocks after reset."""
    return max(0, (clocks - 1 - OUTPUT_DELAY) // check_ratio(ratio))


def valid_cycles(count, ratio=RATIO):
    """Clock index, counted from the first edge after reset, after which each word comes."""
    return check_ratio(ratio) * numpy.arange(1, count + 1, dtype=numpy.int64) + OUTPUT_DELAY


def dual_edge_counts(halves):
    """Per-clock counts of y sampled every half clock (even indices at rising edges, odd at falling).

    Each rising sample is paired with the falling sample half a clock before it, as the retiming flop
    pairs them. The first rising sample has none before it in the record and counts alone.
    """
    halves = check_counts(halves, 1, "halves")
    if halves.size % 2:
        raise ValueError(f"{halves.size} half clocks are not whole clocks")
    counts = halves[0::2].astype(numpy.uint8)
    counts[1:] += halves[1:-1:2].astype(numpy.uint8)
    return counts


def filter_totals(counts, ends):
    """Third integrator's totals of the counts up to each end index, modulo 2**64."""
    integrated = numpy.cumsum(counts, dtype=numpy.uint64)
    numpy.cumsum(integrated, out=integrated)
    numpy.cumsum(integrated, out=integrated)
    return integrated[ends]


def combs(totals):
    """The three combs, with their delays reset to zero, modulo 2**WIDTH."""
    words = totals
    for _ in range(3):
        words = numpy.diff(words, prepend=numpy.uint64(0))
    return (words & numpy.uint64(MASK)).astype(numpy.int64)


def decimate(counts, ratio=RATIO):
    """Every word of the decimator from reset, hidden ones included, for the count at each clock.

    counts[k] is what the samplers give for the k-th rising edge after reset: y at that edge (0 or 1)
    with edges = 0, or that plus y at the falling edge before it (0 to 2) with edges = 1.
    """
    counts = check_counts(counts)
    count = word_count(counts.size, ratio)
    if count == 0:
        return numpy.zeros(0, dtype=numpy.int64)
    return combs(filter_totals(counts, ratio * numpy.arange(1, count + 1) - LATENCY))


def mode_array(values, clocks, top, name):
    values = numpy.asarray(values)
    if values.ndim == 0:
        values = numpy.full(clocks, values)
    values = check_counts(values, top, name)
    if values.size != clocks:
        raise ValueError(f"{name} has {values.size} clocks, y has {clocks}")
    return values.astype(numpy.int64)


def disturbed(rising, over_cycles=OVER_CYCLES, recovery_cycles=RECOVERY_CYCLES):
    """The dwell monitor's disturbed flag in each clock from the reset edge on (index 0 is that edge).

    rising[k] is y at the k-th rising edge after reset, which the sampler shows two edges later.
    """
    clocks = rising.size
    time = numpy.arange(-1, clocks, dtype=numpy.int64)
    sample = numpy.zeros(clocks + 1, dtype=numpy.int8)
    sample[2:] = rising[:clocks - 1]

    moved = numpy.zeros(clocks + 1, dtype=bool)
    moved[1:] = sample[1:] != sample[:-1]

    # clocks since the last move, held at the bound
    last_move = numpy.maximum.accumulate(numpy.where(moved, time, -2))
    before = numpy.concatenate(([-2], last_move[:-1]))
    stuck = numpy.minimum(time - 1 - before, over_cycles) >= over_cycles

    # the recovery count, loaded where an over-long dwell ends
    far = -(recovery_cycles + 2)
    last_load = numpy.maximum.accumulate(numpy.where(moved & stuck, time, far))
    loaded = numpy.concatenate(([far], last_load[:-1]))
    recovering = time - loaded <= recovery_cycles
    return stuck | recovering


def restarts(edges, rate):
    """Edges at which the decimator restarts: the reset edge (-1), and the edge after each mode change."""
    changed = numpy.flatnonzero((edges[1:] != edges[:-1]) | (rate[1:] != rate[:-1])) + 2
    return numpy.concatenate(([-1], changed))


def channel(halves, edges=0, rate=0, over_cycles=OVER_CYCLES, recovery_cycles=RECOVERY_CYCLES):
    """The words that valid shows for y every half clock from reset and the modes at each clock.

    halves holds y at each rising edge after reset (even indices) and at the falling edge after it
    (odd), with y low at the falling edge before the first. edges and rate are the inputs at each
    rising edge, held through reset at their first value, or one value for the whole record.
    """
    halves = check_counts(halves, 1, "halves")
    if halves.size % 2:
        raise ValueError(f"{halves.size} half clocks are not whole clocks")
    clocks = halves.size // 2
    edges = mode_array(edges, clocks, 1, "edges")
    rate = mode_array(rate, clocks, 3, "rate")

    # the count after each edge from the reset edge on, which the first integrator adds at the next
    rising = halves[0::2].astype(numpy.int64)
    falling = numpy.concatenate(([0], halves[1:-1:2])).astype(numpy.int64)
    entering = numpy.zeros(clocks + 1, dtype=numpy.int64)
    entering[2:] = rising[:-1] + edges[1:] * falling[:-1]

    flagged = disturbed(rising, over_cycles, recovery_cycles)
    flagged_total = numpy.concatenate(([0], numpy.cumsum(flagged)))

    found = Words([], [], [])
    starts = restarts(edges, rate)
    for index, start in enumerate(starts):
        end = starts[index + 1] if index + 1 < len(starts) else clocks
        ratio = RATIOS[rate[max(start - 1, 0)]]
        last = min(end - 1, clocks - 1)
        count = (last - start - OUTPUT_DELAY - 1) // ratio
        if count <= FILL:
            continue

        # words of this segment, the counts taken from the restart edge on
        numbers = numpy.arange(1, count + 1)
        words = combs(filter_totals(entering[start + 1:], numbers * ratio - 3))

        # over: a disturbed clock among those whose counts went into the word's three periods
        first = numpy.maximum(start + (numbers - 3) * ratio - 2, -1) + 1
        final = start + numbers * ratio - 3 + 1
        over = flagged_total[final + 1] - flagged_total[first] > 0

        shown = numbers > FILL
        found.cycles.append(start + numbers[shown] * ratio + OUTPUT_DELAY + 1)
        found.words.append(words[shown])
        found.over.append(over[shown])

    if not found.cycles:
        return Words(numpy.zeros(0, dtype=numpy.int64), numpy.zeros(0, dtype=numpy.int64), numpy.zeros(0, dtype=bool))
    return Words(*(numpy.concatenate(part) for part in found))
