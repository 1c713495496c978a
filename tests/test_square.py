import math

import numpy
import pytest

from drawnasync.square import MeasurementError, edges, frequency_and_duty, read_table
from waves import square


@pytest.mark.parametrize("frequency", [0.5e6, 1e6, 2e6])
def test_frequency(frequency):
    time, value = square(frequency, 0.5, 12 / frequency)
    found, _ = frequency_and_duty(time, value, 0.54, 1.26)
    assert found == pytest.approx(frequency, rel=1e-3)


@pytest.mark.parametrize("duty", [0.25, 0.5, 0.75, 0.3, 0.7])
def test_duty(duty):
    time, value = square(1e6, duty, 12e-6)
    _, found = frequency_and_duty(time, value, 0.54, 1.26)
    assert found == pytest.approx(duty, abs=2e-3)


def test_duty_does_not_depend_on_first_edge():
    for start_high in (False, True):
        time, value = square(1e6, 0.3, 12e-6, start_high=start_high)
        _, found = frequency_and_duty(time, value, 0.54, 1.26)
        assert found == pytest.approx(0.3, abs=2e-3)


def test_inverted_wave_gives_complement():
    time, value = square(1e6, 0.3, 12e-6)
    _, found = frequency_and_duty(time, 1.8 - value, 0.54, 1.26)
    assert found == pytest.approx(0.7, abs=2e-3)


def test_edge_times_are_interpolated():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = numpy.array([0.0, 0.0, 1.0, 1.0, 0.0])
    rising, falling = edges(time, value, 0.2, 0.8)
    assert rising == pytest.approx([1.5])
    assert falling == pytest.approx([3.5])


def test_ringing_inside_the_band_is_one_edge():
    time = numpy.arange(8.0)
    value = numpy.array([0.0, 0.45, 0.55, 0.45, 0.55, 1.0, 1.0, 1.0])
    rising, falling = edges(time, value, 0.2, 0.8)
    assert len(rising) == 1 and len(falling) == 0
    assert rising[0] == pytest.approx(3.5)


def test_window_limits_the_periods():
    time, value = square(1e6, 0.5, 20e-6)
    with pytest.raises(MeasurementError):
        frequency_and_duty(time, value, 0.54, 1.26, start=5e-6, stop=7.5e-6)
    found, _ = frequency_and_duty(time, value, 0.54, 1.26, start=5e-6, stop=15e-6)
    assert found == pytest.approx(1e6, rel=1e-3)


@pytest.mark.parametrize("value", [numpy.zeros(1000), numpy.full(1000, 1.8), numpy.full(1000, 0.9)])
def test_flat_input_fails(value):
    with pytest.raises(MeasurementError):
        frequency_and_duty(numpy.linspace(0, 1e-5, 1000), value, 0.54, 1.26)


def test_band_must_be_ordered():
    with pytest.raises(MeasurementError):
        edges([0, 1, 2], [0, 1, 0], 0.8, 0.2)


def write(path, text):
    path.write_text(text)
    return path


def test_table_reads_named_columns(tmp_path):
    path = write(tmp_path / "a.dat", " time v(y)\n0 0\n1e-9 1.8\n2e-9 0\n")
    table = read_table(path, ["time", "v(y)"])
    assert list(table["v(y)"]) == [0, 1.8, 0]


@pytest.mark.parametrize("text", [
    "",
    " time v(y)\n",
    " time v(y)\n0 0\n1e-9 abc\n2e-9 0\n",
    " time v(y)\n0 0\n1e-9 1.8 5\n2e-9 0\n",
    " time v(x)\n0 0\n1e-9 1.8\n2e-9 0\n",
    " time v(y)\n0 0\n2e-9 1.8\n1e-9 0\n",
    " time v(y)\n0 0\n1e-9 nan\n2e-9 0\n",
    " time v(y)\n0 0\n1e-9 1.8\n2e-9",
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_table(write(tmp_path / "a.dat", text), ["time", "v(y)"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "none.dat", ["time", "v(y)"])
