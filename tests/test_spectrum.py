import math

import numpy
import pytest

from drawnasync.modes import symmetric_sndr
from drawnasync.spectrum import power_spectrum, sndr


def tone_and_noise(count, rate, tone, amplitude, noise_db, seed):
    time = numpy.arange(count) / rate
    sigma = math.sqrt(amplitude ** 2 / 2 * 10 ** (-noise_db / 10))
    return amplitude * numpy.sin(2 * numpy.pi * tone * time) + numpy.random.default_rng(seed).normal(0.0, sigma, count)


def counted_bins(count, rate, tone, band, spread=3):
    resolution = rate / count
    centre, last = round(tone / resolution), int(band / resolution)
    return (centre - spread - (spread + 1)) + (last - (centre + spread))


def test_short_coherent_record_reads_its_noise():
    # 400 words hold the tone on bin 20; noise 90 dB under the tone, white over 10 kHz
    rate, count, tone, band = 20e3, 400, 1e3, 5e3
    samples = tone_and_noise(count, rate, tone, 0.5, 90.0, seed=11)
    expected = 90.0 + 10 * math.log10((count / 2) / counted_bins(count, rate, tone, band))
    assert sndr(samples, rate, tone, band) == pytest.approx(expected, abs=3.0)


def test_symmetric_window_would_read_leakage():
    # the same record through numpy.hanning reads about 20 dB low, which the test above must not
    rate, count, tone, band = 20e3, 400, 1e3, 5e3
    samples = tone_and_noise(count, rate, tone, 0.5, 90.0, seed=11)
    assert sndr(samples, rate, tone, band) - symmetric_sndr(samples, rate, tone, band) > 15.0


def test_tone_stays_in_its_bins():
    rate, count = 20e3, 400
    time = numpy.arange(count) / rate
    spectrum = power_spectrum(0.5 * numpy.sin(2 * numpy.pi * 1e3 * time))
    assert spectrum[19:22].sum() == pytest.approx(0.5 ** 2 / 2, rel=1e-9)
    assert spectrum[23:].max() < 1e-25


def test_sndr_of_a_known_tone_and_noise():
    rate, count = 20e3, 2000
    time = numpy.arange(count) / rate
    noise = numpy.random.default_rng(7).normal(0.0, 1e-3, count)
    samples = 0.5 * numpy.sin(2 * numpy.pi * 1e3 * time) + noise
    # white noise over 10 kHz, half of it below 5 kHz
    expected = 10 * math.log10((0.5 ** 2 / 2) / (1e-3 ** 2 / 2))
    assert sndr(samples, rate, 1e3, 5e3) == pytest.approx(expected, abs=0.5)
    # twice the noise amplitude costs 6 dB
    doubled = 0.5 * numpy.sin(2 * numpy.pi * 1e3 * time) + 2 * noise
    assert sndr(doubled, rate, 1e3, 5e3) == pytest.approx(expected - 6.02, abs=0.5)


def test_sndr_of_a_garbled_record_fails():
    rate = 20e3
    time = numpy.arange(2000) / rate
    samples = numpy.sin(2 * numpy.pi * 1e3 * time)
    samples[10] = float("nan")
    with pytest.raises(ValueError):
        sndr(samples, rate, 1e3, 5e3)
    with pytest.raises(ValueError):
        sndr(samples[:20], rate, 1e3, 5e3)
    with pytest.raises(ValueError):
        sndr(numpy.sin(2 * numpy.pi * 1e3 * time), rate, 1.003e3, 5e3)
