import numpy
import pytest

from drawnasync.decimator import decimate, valid_cycles, word_count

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


@pytest.mark.parametrize("bits", [
    numpy.array([0, 1, 2, 1]),
    numpy.array([0, 1, -1, 1]),
    numpy.array([0.0, 1.0, 1.0]),
    numpy.ones((2, RATIO), dtype=numpy.uint8),
    numpy.array(["0", "1"]),
    [0, 1, 1, 0],
])
def test_garbled_input_fails(bits):
    with pytest.raises(ValueError):
        decimate(bits)
