import numpy
import pytest

from drawnasync.bode import crossover
from drawnasync.square import MeasurementError


def loop(pole_ratio, crossing=20e6, start=1.0, stop=1e9):
    """An integrator with one more pole, scaled to cross 0 dB at crossing: phase margin atan(1/pole_ratio)."""
    frequency = numpy.logspace(numpy.log10(start), numpy.log10(stop), 361)
    pole = pole_ratio * crossing
    scale = crossing * numpy.sqrt(1 + (crossing / pole) ** 2)
    gain = scale / (1j * frequency) / (1 + 1j * frequency / pole)
    return frequency, 20 * numpy.log10(abs(gain)), numpy.degrees(numpy.angle(gain))


@pytest.mark.parametrize("pole_ratio", [0.5, 1.0, 2.0, 4.0])
def test_margin_of_known_loop(pole_ratio):
    found, phase, margin = crossover(*loop(pole_ratio))
    assert found == pytest.approx(20e6, rel=1e-2)
    assert margin == pytest.approx(numpy.degrees(numpy.arctan(pole_ratio)), abs=0.3)
    assert phase == pytest.approx(margin - 180, abs=0.3)


def test_last_fall_is_taken():
    frequency, gain, phase = loop(2.0)
    gain = numpy.where(frequency < 100, gain - 140, gain)
    found, _, _ = crossover(frequency, gain, phase)
    assert found == pytest.approx(20e6, rel=1e-2)


def test_wrapped_phase_beyond_minus_180_gives_negative_margin():
    frequency, gain, phase = loop(1.0)
    _, _, margin = crossover(frequency, gain, phase - 60)
    assert margin == pytest.approx(-15, abs=0.3)


@pytest.mark.parametrize("change", ["no crossing", "nan", "short", "falling frequency"])
def test_bad_input_fails(change):
    frequency, gain, phase = loop(2.0)
    if change == "no crossing":
        gain = gain + 200
    elif change == "nan":
        phase[100] = numpy.nan
    elif change == "short":
        phase = phase[:-1]
    else:
        frequency = frequency[::-1]
    with pytest.raises(MeasurementError):
        crossover(frequency, gain, phase)
