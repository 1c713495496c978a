import math
from dataclasses import replace

import numpy
import pytest

from drawnasync import fit, model


def exact_frequency(parameters):
    """Limit cycle of ideal integrators with a delay t, from the triangle of x1 and the ramp of x2.

    Over a half period H, x1 falls from aH/2 to -aH/2 and x2 rises at b - k x1. The crossing of +Vh
    comes t before the switch, so b H = 2 Vh + 2 b t + k a t (H - t).
    """
    p = parameters
    a = p.reference / (p.r2 * p.c1)
    b = p.reference / (p.r4 * p.c2)
    k = 1 / (p.r3 * p.c2)
    t = p.delay
    half = (2 * p.hysteresis + 2 * b * t - k * a * t * t) / (b - k * a * t)
    return 1 / (2 * half)


def test_ideal_loop_runs_at_the_formula():
    parameters = model.Parameters.ideal()
    frequency, duty = model.limit_cycle(parameters, duration=100e-6)
    expected = 1 / (4 * parameters.hysteresis * parameters.r4 * parameters.c2 / 0.8)
    assert frequency == pytest.approx(expected, rel=1e-4)
    assert duty == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("u, expected", [(0.5, 0.75), (-0.5, 0.25)])
def test_duty_cycle_follows_the_input(u, expected):
    _, duty = model.limit_cycle(model.Parameters.ideal(), u=u, duration=60e-6)
    assert duty == pytest.approx(expected, abs=1e-3)


def test_doubled_delay_moves_f0_as_the_formula_says():
    single = model.Parameters.ideal(delay=20e-9)
    double = model.Parameters.ideal(delay=40e-9)
    f_single, _ = model.limit_cycle(single, duration=100e-6)
    f_double, _ = model.limit_cycle(double, duration=100e-6)
    assert f_single == pytest.approx(exact_frequency(single), rel=1e-4)
    assert f_double == pytest.approx(exact_frequency(double), rel=1e-4)
    # the step from one delay to the other, not only its end points
    assert f_single - f_double == pytest.approx(exact_frequency(single) - exact_frequency(double), rel=0.01)


def test_finite_gain_and_bandwidth_lower_f0():
    ideal, _ = model.limit_cycle(model.Parameters.ideal())
    slow = model.Parameters.ideal(gain1=1e3, gain2=1e3, pole1=5e3, pole2=5e3)
    finite, _ = model.limit_cycle(slow)
    assert finite < ideal * 0.99


def test_frequency_and_duty_of_a_known_square_wave():
    # 1 MHz, high for 0.3 us, starting high
    periods = numpy.arange(20) * 1e-6
    falls = periods + 0.3e-6
    rises = periods + 1e-6
    transitions = numpy.column_stack((falls, rises)).ravel()
    frequency, duty = model.frequency_and_duty(transitions, start_high=True, skipped=2)
    assert frequency == pytest.approx(1e6, rel=1e-9)
    assert duty == pytest.approx(0.3, rel=1e-9)

    # the same edges read as starting low swap the phases
    _, swapped = model.frequency_and_duty(transitions, start_high=False, skipped=2)
    assert swapped == pytest.approx(0.7, rel=1e-9)


def test_too_few_transitions_fail():
    with pytest.raises(ValueError):
        model.frequency_and_duty(numpy.array([1e-6, 2e-6, 3e-6]), start_high=True, skipped=0)


@pytest.mark.parametrize("u", [[], [0.0, float("nan")], [[0.0, 0.0]]])
def test_garbled_input_fails(u):
    with pytest.raises(ValueError):
        model.run(model.Parameters.ideal(), u)


@pytest.mark.parametrize("change", [{"r4": -1.0}, {"c2": 0.0}, {"hysteresis": float("nan")}, {"delay": -1e-9}])
def test_impossible_parameters_fail(change):
    with pytest.raises(ValueError):
        model.run(replace(model.Parameters.ideal(), **change), numpy.zeros(100))


def test_input_noise_has_its_density():
    period = 5e-9
    noise = model.input_noise(100e-9, period, 400_000, seed=3)
    # variance over the band below half the clock, 2 sigma^2 period = density^2
    assert math.sqrt(2 * noise.var() * period) == pytest.approx(100e-9, rel=0.01)
    assert numpy.array_equal(noise, model.input_noise(100e-9, period, 400_000, seed=3))


def test_comparator_levels_from_two_slopes():
    # 50 mV and 10 ns switch at 55 mV on a 0.5 V/us ramp and at 52.5 mV on 0.25 V/us
    hysteresis, delay = fit.comparator_levels(55e-3, 52.5e-3, 0.5e6)
    assert hysteresis == pytest.approx(50e-3, rel=1e-9)
    assert delay == pytest.approx(10e-9, rel=1e-9)
    # levels in the wrong order would need a negative delay
    with pytest.raises(ValueError):
        fit.comparator_levels(52.5e-3, 55e-3, 0.5e6)


def test_loop_slope_at_the_design_sizes():
    # 0.8 V/(230k 16p) from the dac, and the first integrator's triangle of 0.115 V through 200k 16p
    slope = fit.loop_slope(200e3, 200e3, 230e3, 8e-12, 16e-12)
    assert slope == pytest.approx(0.8 / (230e3 * 16e-12) + 0.115 / (200e3 * 16e-12), rel=1e-9)


def test_opamp_pole_keeps_the_gain_bandwidth():
    gain, pole = fit.opamp_pole(60.0, 20.0)
    assert gain == pytest.approx(1000.0)
    assert pole == pytest.approx(20e3)
    with pytest.raises(ValueError):
        fit.opamp_pole(60.0, 0.0)


def test_printed_figures_are_read_from_print_and_meas_lines():
    assert fit.PRINTED.match("gain_db = 7.4047496495e+01").groups()[:2] == ("gain_db", "7.4047496495e+01")
    assert fit.PRINTED.match("ugbw_mhz            =  2.735002e+01").group(2) == "2.735002e+01"
    assert fit.PRINTED.match("phase_deg = failed") is None


def test_compose_puts_the_corner_first(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "deck.sp").write_text("title\n.include spice/a.spice\n.control\nop\n.endc\n.end\n")
    text = fit.compose("benches/deck.sp", tmp_path, "/run/header.spice", "/run/cells.spice").splitlines()
    assert text[:3] == ["title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {tmp_path / 'spice/a.spice'}" in text
    assert text[text.index(".control") + 1] == "set num_threads=1"
