import numpy
import pytest

from drawnasync import decimator, modes


def test_law_of_white_time_quantisation():
    # 10 log(3 x 0.25/(16 x 1 MHz x 5 kHz x (5 ns)^2)) = 55.7 dB, and 6 dB for each halving of the step
    assert modes.law(1e6, 5e-9, 5e3, 0.5) == pytest.approx(55.74, abs=0.01)
    assert modes.law(1e6, 2.5e-9, 5e3, 0.5) - modes.law(1e6, 5e-9, 5e3, 0.5) == pytest.approx(6.02, abs=0.01)


def test_plain_filter_holds_counts_past_41_bits():
    # ten samples a clock held high read 10 R^3 once the filter has filled, beyond the 41-bit RTL
    words = modes.sinc3(numpy.full(50, 10), 5)
    assert list(words[3:]) == [10 * 5 ** 3] * 7
    assert 10 * 10000 ** 3 > decimator.MASK


def test_plain_filter_agrees_with_the_rtl_model_on_bits():
    bits = numpy.random.default_rng(3).integers(0, 2, 12 * 1250)
    # the RTL's word m ends LATENCY clocks before the decimation instant, the plain one at it
    shifted = modes.sinc3(numpy.concatenate((numpy.zeros(decimator.LATENCY - 1, dtype=int), bits)), 1250)
    assert list(decimator.decimate(bits, 1250)[3:10]) == list(shifted[3:10])
