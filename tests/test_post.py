import math

import numpy
import pytest

from drawnasync import post
from drawnasync.square import MeasurementError, settled_from, settling_crossing
from waves import settling, square

VDD = 1.8


def stretches(parts, vdd=VDD):
    """Concatenate (u, frequency, duty, length) stretches into the columns of top.dat."""
    times, outputs, inputs, offset = [], [], [], 0.0
    for number, (level, frequency, duty, length) in enumerate(parts):
        time, value = square(frequency, duty, length, vdd=vdd, seed=number + 1)
        times.append(time[1:] + offset)
        outputs.append(value[1:])
        inputs.append(numpy.full(len(time) - 1, level * post.FULL_SCALE))
        offset += length
    return numpy.concatenate(times), numpy.concatenate(outputs), numpy.concatenate(inputs)


def save(path, columns, names):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def test_top_figures(tmp_path):
    save(tmp_path / "top.dat", stretches([(0, 1.0e6, 0.5, 28.5e-6), (0.5, 0.8e6, 0.75, 12e-6), (-0.5, 0.7e6, 0.25, 12e-6)]), ["time", "v(y)", "u"])
    figures = post.top(tmp_path, VDD)
    assert figures["f0_mhz"] == pytest.approx(1.0, rel=2e-3)
    assert figures["duty_p05"] == pytest.approx(0.75, abs=2e-3)
    assert figures["duty_m05"] == pytest.approx(0.25, abs=2e-3)
    assert figures["f_ratio_p05"] == pytest.approx(0.8, rel=3e-3)
    assert figures["f_m05_mhz"] == pytest.approx(0.7, rel=2e-3)


def test_top_keeps_plus_and_minus_apart(tmp_path):
    save(tmp_path / "top.dat", stretches([(0, 1.0e6, 0.5, 28.5e-6), (-0.5, 0.7e6, 0.3, 12e-6), (0.5, 0.8e6, 0.8, 12e-6)]), ["time", "v(y)", "u"])
    figures = post.top(tmp_path, VDD)
    assert figures["duty_p05"] == pytest.approx(0.8, abs=2e-3)
    assert figures["duty_m05"] == pytest.approx(0.3, abs=2e-3)


@pytest.mark.parametrize("duty", [0.503, 0.497])
def test_top_zero_input_error(tmp_path, duty):
    save(tmp_path / "top.dat", stretches([(0, 1.0e6, duty, 28.5e-6), (0.5, 0.8e6, 0.75, 12e-6), (-0.5, 0.7e6, 0.25, 12e-6)]), ["time", "v(y)", "u"])
    figures = post.top(tmp_path, VDD)
    assert figures["duty_zero"] == pytest.approx(duty, abs=2e-4)
    assert figures["duty_zero_error"] == pytest.approx(0.003, abs=2e-4)


def test_top_zero_input_error_fails_on_a_garbled_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    save(tmp_path / "top.dat", stretches([(0, 1.0e6, 0.5, 28.5e-6), (0.5, 0.8e6, 0.75, 12e-6), (-0.5, 0.7e6, 0.25, 12e-6)]), ["time", "v(y)", "u"])
    lines = (tmp_path / "top.dat").read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].split()[0]
    (tmp_path / "top.dat").write_text("\n".join(lines) + "\n")
    assert post.main(["top", str(tmp_path)]) == 1
    assert "duty_zero_error" not in capsys.readouterr().out


def test_top_needs_every_input_level(tmp_path):
    save(tmp_path / "top.dat", stretches([(0, 1.0e6, 0.5, 28.5e-6), (0.5, 0.8e6, 0.75, 12e-6)]), ["time", "v(y)", "u"])
    with pytest.raises(MeasurementError):
        post.top(tmp_path, VDD)


def test_top_fails_on_a_stuck_output(tmp_path):
    time, output, inputs = stretches([(0, 1.0e6, 0.5, 28.5e-6), (0.5, 0.8e6, 0.75, 12e-6), (-0.5, 0.7e6, 0.25, 12e-6)])
    output[time > 30e-6] = VDD
    save(tmp_path / "top.dat", (time, output, inputs), ["time", "v(y)", "u"])
    with pytest.raises(MeasurementError):
        post.top(tmp_path, VDD)


@pytest.mark.parametrize("duty", [0.49, 0.52])
def test_mismatch_error(tmp_path, duty):
    time, value = square(1.1e6, duty, 30e-6)
    save(tmp_path / "mismatch.dat", (time, value), ["time", "v(y)"])
    figures = post.mismatch(tmp_path, VDD)
    assert figures["duty_error"] == pytest.approx(abs(duty - 0.5), abs=1e-3)
    assert figures["f0_sample_mhz"] == pytest.approx(1.1, rel=2e-3)


def test_mismatch_reads_after_the_startup_bound(tmp_path):
    early = square(1.3e6, 0.6, 20e-6)
    late = square(1.0e6, 0.5, 10e-6, seed=2)
    time = numpy.concatenate((early[0], late[0][1:] + 20e-6))
    value = numpy.concatenate((early[1], late[1][1:]))
    save(tmp_path / "mismatch.dat", (time, value), ["time", "v(y)"])
    figures = post.mismatch(tmp_path, VDD)
    assert figures["duty_sample"] == pytest.approx(0.5, abs=1e-3)
    assert figures["f0_sample_mhz"] == pytest.approx(1.0, rel=2e-3)


def test_mismatch_needs_eight_periods_after_the_startup_bound(tmp_path):
    time, value = square(1e6, 0.5, 27e-6)
    save(tmp_path / "mismatch.dat", (time, value), ["time", "v(y)"])
    with pytest.raises(MeasurementError):
        post.mismatch(tmp_path, VDD)


def test_command_fails_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["top", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_command_fails_without_supply(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    time, value = square(1.1e6, 0.5, 30e-6)
    save(tmp_path / "mismatch.dat", (time, value), ["time", "v(y)"])
    assert post.main(["mismatch", str(tmp_path)]) == 1


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time, value = square(1.1e6, 0.5, 30e-6)
    save(tmp_path / "mismatch.dat", (time, value), ["time", "v(y)"])
    assert post.main(["mismatch", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["duty_error"]) == pytest.approx(0, abs=1e-3)


def test_top_ignores_passing_through_a_level(tmp_path):
    time, output, inputs = stretches([(0, 1.0e6, 0.5, 28.5e-6), (0.5, 0.8e6, 0.75, 12e-6), (-0.5, 0.7e6, 0.25, 12e-6)])
    step = (time > 40e-6) & (time < 40.01e-6)
    inputs[step] = numpy.linspace(0.4, -0.4, step.sum())
    save(tmp_path / "top.dat", (time, output, inputs), ["time", "v(y)", "u"])
    assert post.top(tmp_path, VDD)["f0_mhz"] == pytest.approx(1.0, rel=2e-3)


def test_top_reads_the_settled_end_of_each_stretch(tmp_path):
    parts = [(0, 1.0e6, 0.5, 28.5e-6), (0.5, 0.8e6, 0.62, 9e-6), (0.5, 0.8e6, 0.75, 9e-6), (-0.5, 0.7e6, 0.4, 9e-6), (-0.5, 0.7e6, 0.25, 9e-6)]
    save(tmp_path / "top.dat", stretches(parts), ["time", "v(y)", "u"])
    figures = post.top(tmp_path, VDD)
    assert figures["duty_p05"] == pytest.approx(0.75, abs=2e-3)
    assert figures["duty_m05"] == pytest.approx(0.25, abs=2e-3)


def test_top_refuses_a_stretch_too_short_to_settle(tmp_path):
    save(tmp_path / "top.dat", stretches([(0, 1.0e6, 0.5, 28.5e-6), (0.5, 0.8e6, 0.75, 9e-6), (-0.5, 0.7e6, 0.25, 12e-6)]), ["time", "v(y)", "u"])
    with pytest.raises(MeasurementError):
        post.top(tmp_path, VDD)


@pytest.mark.parametrize("late, expected", [(6e-6, 6.0), (14e-6, 14.0)])
def test_top_startup_time(tmp_path, late, expected):
    parts = [(0, 1.3e6, 0.6, late), (0, 1.0e6, 0.5, 28.5e-6 - late), (0.5, 0.8e6, 0.75, 12e-6), (-0.5, 0.7e6, 0.25, 12e-6)]
    save(tmp_path / "top.dat", stretches(parts), ["time", "v(y)", "u"])
    assert post.top(tmp_path, VDD)["startup_us"] == pytest.approx(expected, abs=1.1)


def test_top_startup_needs_duty_settled(tmp_path):
    parts = [(0, 1.0e6, 0.503, 10e-6), (0, 1.0e6, 0.5, 18.5e-6), (0.5, 0.8e6, 0.75, 12e-6), (-0.5, 0.7e6, 0.25, 12e-6)]
    save(tmp_path / "top.dat", stretches(parts), ["time", "v(y)", "u"])
    assert post.top(tmp_path, VDD)["startup_us"] == pytest.approx(10.0, abs=1.1)


def test_top_refuses_a_window_before_the_startup_bound(tmp_path):
    save(tmp_path / "top.dat", stretches([(0, 1.0e6, 0.5, 12e-6), (0.5, 0.8e6, 0.75, 12e-6), (-0.5, 0.7e6, 0.25, 12e-6)]), ["time", "v(y)", "u"])
    with pytest.raises(MeasurementError):
        post.top(tmp_path, VDD)


def test_top_fails_when_the_loop_never_settles(tmp_path):
    wandering = [(0, 1.0e6, 0.51 if period % 2 else 0.49, 1e-6) for period in range(28)]
    parts = wandering + [(0, 1.0e6, 0.5, 0.5e-6), (0.5, 0.8e6, 0.75, 12e-6), (-0.5, 0.7e6, 0.25, 12e-6)]
    save(tmp_path / "top.dat", stretches(parts), ["time", "v(y)", "u"])
    with pytest.raises(MeasurementError):
        post.top(tmp_path, VDD)


def test_settling_crossing_lies_between_whole_periods():
    time, value = settling(1.0e6, 0.006, 12)
    settled = settled_from(time, value, 0.54, 1.26, 1.0e6, 0.5)
    crossing = settling_crossing(time, value, 0.54, 1.26, 1.0e6, 0.5)
    # errors of 6, 3, 1.5 and 0.75 tolerances: the third period is the last outside
    assert settled == pytest.approx(3e-6, abs=0.02e-6)
    assert crossing == pytest.approx(2e-6 + math.log(1.5) / math.log(2) * 1e-6, abs=0.05e-6)


def test_settling_crossing_moves_little_where_the_period_figure_jumps():
    below, above = settling(1.0e6, 0.0038, 12), settling(1.0e6, 0.0042, 12)
    jump = settled_from(*above, 0.54, 1.26, 1.0e6, 0.5) - settled_from(*below, 0.54, 1.26, 1.0e6, 0.5)
    move = settling_crossing(*above, 0.54, 1.26, 1.0e6, 0.5) - settling_crossing(*below, 0.54, 1.26, 1.0e6, 0.5)
    # a larger error settles later by log2 of the ratio of periods, not by a whole period
    assert jump == pytest.approx(1e-6, abs=0.02e-6)
    assert move == pytest.approx(math.log2(0.0042 / 0.0038) * 1e-6, abs=0.03e-6)


def sampled(time, value, delay=10e-9, start=post.STARTUP_BOUND, period=5e-9):
    """value as the second flop would give it: sampled at each clock edge from start, two cycles late."""
    output = numpy.zeros_like(value)
    clock = numpy.arange(start, time[-1], period)
    held = numpy.interp(clock, time, value) > VDD / 2
    index = numpy.searchsorted(clock + delay, time, side="right") - 1
    running = index >= 0
    output[running] = VDD * held[index[running]]
    return output


@pytest.mark.parametrize("duty", [0.6, 0.37])
def test_sampler_follows_y(tmp_path, duty):
    time, value = square(1.0e6, duty, 26e-6)
    save(tmp_path / "sampler.dat", (time, value, sampled(time, value)), ["time", "v(y)", "v(q2)"])
    figures = post.sampler(tmp_path, VDD)
    assert figures["duty_y"] == pytest.approx(duty, abs=1e-3)
    assert figures["duty_q2"] == pytest.approx(duty, abs=6e-3)
    assert figures["duty_difference"] < 6e-3
    assert figures["periods"] >= 3


def test_sampler_catches_an_inverted_flop(tmp_path):
    time, value = square(1.0e6, 0.6, 26e-6)
    save(tmp_path / "sampler.dat", (time, value, VDD - sampled(time, value)), ["time", "v(y)", "v(q2)"])
    assert post.sampler(tmp_path, VDD)["duty_difference"] == pytest.approx(0.2, abs=6e-3)


def test_sampler_fails_on_a_stuck_flop(tmp_path):
    time, value = square(1.0e6, 0.6, 26e-6)
    save(tmp_path / "sampler.dat", (time, value, numpy.zeros_like(value)), ["time", "v(y)", "v(q2)"])
    with pytest.raises(MeasurementError):
        post.sampler(tmp_path, VDD)


def test_sampler_needs_three_periods_in_its_window(tmp_path):
    time, value = square(1.0e6, 0.6, 23.5e-6)
    save(tmp_path / "sampler.dat", (time, value, sampled(time, value)), ["time", "v(y)", "v(q2)"])
    with pytest.raises(MeasurementError):
        post.sampler(tmp_path, VDD)
