import numpy
import pytest

from drawnasync.decimator import channel, decimate, dual_edge_counts, valid_cycles, word_count

RATIO = 10000

# as in rtl/: a bit at y reaches the decimated total after the two sampler flops and the
# three integrators, and valid shows the word five clocks after the decimation instant
LATENCY = 5
OUTPUT_DELAY = 5


def clocks(words):
    """Shortest stream that gives this many words."""
    return words * RATIO + OUTPUT_DELAY + 1


def boxcars():
    boxcar = numpy.ones(RATIO, dtype=numpy.int64)
    return numpy.convolve(numpy.convolve(boxcar, boxcar), boxcar)


def fir_words(bits, count):
    """The words as a direct sinc-cubed FIR filter evaluated at each decimation instant."""
    response = boxcars()
    words = []
    for word in range(1, count + 1):
        end = word * RATIO - LATENCY
        start = max(0, end - len(response) + 1)
        window = bits[start:end + 1][::-1].astype(numpy.int64)
        words.append(int(numpy.dot(response[:len(window)], window)))
    return numpy.array(words, dtype=numpy.int64)


def square(length, period, high):
    return (numpy.arange(length) % period < high).astype(numpy.uint8)


def test_all_ones_settle_to_the_full_scale():
    words = decimate(numpy.ones(clocks(8), dtype=numpy.uint8))
    assert len(words) == 8
    assert words[0] == (RATIO - 4) * (RATIO - 3) * (RATIO - 2) // 6
    assert numpy.all(words[3:] == RATIO**3)


def test_all_zeros():
    assert numpy.all(decimate(numpy.zeros(clocks(5), dtype=numpy.uint8)) == 0)


@pytest.mark.parametrize("position", [0, 1, 5, 4321, RATIO - 6, RATIO - 5, RATIO - 4, 2 * RATIO + 17])
def test_single_one_gives_the_impulse_response(position):
    bits = numpy.zeros(clocks(7), dtype=numpy.uint8)
    bits[position] = 1
    words = decimate(bits)

    response = boxcars()
    expected = numpy.zeros(len(words), dtype=numpy.int64)
    for index in range(len(words)):
        tap = (index + 1) * RATIO - LATENCY - position
        if 0 <= tap < len(response):
            expected[index] = response[tap]
    assert numpy.array_equal(words, expected)
    assert words.sum() == RATIO**2


def test_random_stream_matches_the_fir_filter():
    bits = (numpy.random.default_rng(7).random(clocks(9)) < 0.37).astype(numpy.uint8)
    words = decimate(bits)
    assert len(words) == 9
    assert numpy.array_equal(words, fir_words(bits, 9))


@pytest.mark.parametrize("high, period", [(25, 100), (3, 4), (1, 2), (7, 8)])
def test_duty_cycle_gives_its_word(high, period):
    words = decimate(square(clocks(12), period, high))
    assert numpy.all(words[3:] == RATIO**3 * high // period)


def test_long_stream_stays_exact_through_integrator_wrap():
    # 2e7 clocks take the third integrator through 2**41 many times
    words = decimate(square(20_000_000, 8, 3))
    assert len(words) == word_count(20_000_000) == 1999
    assert numpy.all(words[3:] == RATIO**3 * 3 // 8)


def test_valid_timing():
    assert word_count(RATIO + 5) == 0
    assert word_count(RATIO + 6) == 1
    assert word_count(3 * RATIO + 6) == 3
    assert numpy.array_equal(valid_cycles(3), [RATIO + 5, 2 * RATIO + 5, 3 * RATIO + 5])
    assert len(decimate(numpy.zeros(RATIO + 5, dtype=numpy.uint8))) == 0
    assert len(decimate(numpy.zeros(RATIO + 6, dtype=numpy.uint8))) == 1


def test_output_type():
    words = decimate(numpy.ones(clocks(4), dtype=bool))
    assert words.dtype == numpy.int64
    assert numpy.array_equal(words, decimate(numpy.ones(clocks(4), dtype=numpy.int32)))


@pytest.mark.parametrize("ratio", [10000, 5000, 2500, 1250])
def test_every_rate_settles_to_its_full_scale(ratio):
    words = decimate(numpy.full(6 * ratio + OUTPUT_DELAY + 1, 2, dtype=numpy.uint8), ratio)
    assert len(words) == 6
    assert numpy.all(words[3:] == 2 * ratio**3)


def test_dual_edge_count_takes_the_falling_sample_before_each_rising_one():
    # rising, falling, rising, falling, ...
    halves = numpy.array([1, 1, 0, 1, 1, 0, 0, 0], dtype=numpy.uint8)
    assert numpy.array_equal(dual_edge_counts(halves), [1, 1, 2, 0])


def halves_of(bits):
    return numpy.repeat(numpy.asarray(bits, dtype=numpy.uint8), 2)


def test_default_mode_shows_the_words_from_the_fourth_unchanged():
    bits = (numpy.random.default_rng(3).random(clocks(9)) < 0.61).astype(numpy.uint8)
    halves = halves_of(bits)
    halves[1::2] = numpy.random.default_rng(4).integers(0, 2, bits.size)
    shown = channel(halves)
    assert numpy.array_equal(shown.words, decimate(bits)[3:])
    assert numpy.array_equal(shown.cycles, valid_cycles(9)[3:])
    assert not shown.over.any()


def test_mode_change_restarts_the_filter():
    # edges 0 to 1 at clock 20000 at rate 3, y high throughout
    ratio = 1250
    edges = numpy.zeros(40_000, dtype=numpy.uint8)
    edges[20_000:] = 1
    shown = channel(numpy.ones(80_000, dtype=numpy.uint8), edges, 3)

    before = shown.cycles < 20_001
    assert numpy.array_equal(shown.cycles[before], ratio * numpy.arange(4, 16) + 5)
    assert numpy.all(shown.words[before] == ratio**3)
    assert numpy.array_equal(shown.cycles[~before], 20_001 + ratio * numpy.arange(4, 16) + 6)
    assert numpy.all(shown.words[~before] == 2 * ratio**3)


def held(start, length):
    """y as a square wave of 100 clocks at rate 3, held high from start for length clocks."""
    bits = (numpy.arange(12_600) // 50 % 2).astype(numpy.uint8)
    bits[start:start + length] = 1
    bits[start + length:start + length + 50] = 0
    return halves_of(bits)


@pytest.mark.parametrize("length, recovery, flagged", [
    (720, 0, []),
    (720, 2000, []),
    (721, 0, [4, 5, 6]),
    (800, 0, [4, 5, 6]),
    # the recovery time reaches into the fifth word's period
    (800, 2000, [4, 5, 6, 7]),
])
def test_over_flags_the_words_of_an_over_long_dwell(length, recovery, flagged):
    # held from clock 3050: its first disturbed clock, 722 clocks later, goes into the fourth word's
    # period (clocks 3748 to 4997 of the counts), and so does the clock after it ends
    shown = channel(held(3050, length), 0, 3, over_cycles=720, recovery_cycles=recovery)
    assert numpy.array_equal(numpy.flatnonzero(shown.over) + 4, flagged)


@pytest.mark.parametrize("bits", [
    numpy.array([0, 1, 3, 1]),
    numpy.array([0, 1, -1, 1]),
    numpy.array([0.0, 1.0, 1.0]),
    numpy.ones((2, RATIO), dtype=numpy.uint8),
    numpy.array(["0", "1"]),
    [0, 1, 1, 0],
])
def test_garbled_input_fails(bits):
    with pytest.raises(ValueError):
        decimate(bits)


@pytest.mark.parametrize("halves, edges, rate", [
    (numpy.array([0, 1, 2, 1]), 0, 0),
    (numpy.array([0, 1, 1]), 0, 0),
    (numpy.array([0, 1, 1, 0]), 2, 0),
    (numpy.array([0, 1, 1, 0]), 0, 4),
    (numpy.array([0, 1, 1, 0]), numpy.array([0, 1, 0]), 0),
])
def test_garbled_channel_input_fails(halves, edges, rate):
    with pytest.raises(ValueError):
        channel(halves, edges, rate)


def test_unknown_ratio_fails():
    with pytest.raises(ValueError):
        decimate(numpy.ones(clocks(4), dtype=numpy.uint8), 3000)
