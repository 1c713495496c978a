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


def toggling(rises, falls, stop, vdd=VDD, edge=2e-9, seed=1):
    """y with its edges at the given times, starting low and sampled at random steps."""
    generator = numpy.random.default_rng(seed)
    steps = generator.uniform(0.5e-9, 4e-9, int(stop / 2e-9))
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    time = time[time <= stop]
    toggles = numpy.sort(numpy.concatenate((rises, falls)))
    count = numpy.searchsorted(toggles, time, side="right")
    last = numpy.where(count > 0, toggles[numpy.maximum(count - 1, 0)], -1.0)
    share = numpy.clip((time - last) / edge, 0, 1)
    value = numpy.where(count % 2 == 1, vdd * share, vdd * (1 - share))
    value[count == 0] = 0.0
    return time, value


def periods(frequency, duty, start, stop):
    """Rises and falls of whole periods from start, up to stop."""
    count = int(round((stop - start) * frequency, 6))
    rises = start + numpy.arange(count) / frequency
    return list(rises), list(rises + duty / frequency)


def overload_run(path, middle=(0.8e6, 0.6), sign=1.0, stuck=False, decaying=False):
    """The stimulus of the overload deck with a y whose recovery times are known.

    After +1.25 y is still for 3 us, runs two periods of middle and then the zero-input cycle, which it
    regains 5.5 us after the return at 0.8 MHz. After -1.25 it runs three periods at 1.2 MHz and regains the cycle
    3 us after the return. decaying replaces those with periods at f0 whose duty starts 0.06 off and
    halves its error each period. sign = -1 swaps the two overloads in the input alone.
    """
    rises, falls = periods(1.0e6, 0.5, 0, 28e-6)

    # +1.25 from 28.5 to 38.5 us, y held high
    rises.append(28.6e-6)
    falls.append(38.7e-6)
    if not stuck:
        settled = 41.5e-6 + 2 / middle[0]
        for part in (periods(*middle, 41.5e-6, settled), periods(1.0e6, 0.5, settled, 58e-6)):
            rises += part[0]
            falls += part[1]

    # -1.25 from 58.5 to 68.5 us, y mostly low
    if not stuck:
        rises += [60e-6, 64e-6]
        falls += [60.1e-6, 64.1e-6]
        if decaying:
            rises += [69e-6 + index * 1e-6 for index in range(19)]
            falls += [69e-6 + index * 1e-6 + (0.5 + 0.06 * 0.5 ** index) * 1e-6 for index in range(19)]
        else:
            for part in (periods(1.2e6, 0.5, 69e-6, 69e-6 + 3 / 1.2e6), periods(1.0e6, 0.5, 71.5e-6, 88e-6)):
                rises += part[0]
                falls += part[1]
    time, value = toggling(numpy.array(rises), numpy.array(falls), 88.5e-6)

    corners = [0, 28.5e-6, 28.51e-6, 38.5e-6, 38.51e-6, 58.5e-6, 58.51e-6, 68.5e-6, 68.51e-6, 88.5e-6]
    levels = [0, 0, 1.25, 1.25, 0, 0, -1.25, -1.25, 0, 0]
    stimulus = sign * numpy.interp(time, corners, levels)
    out1p = 0.8 + 0.6 * stimulus / 1.25
    columns = (time, value, stimulus, out1p, 1.6 - out1p, numpy.full_like(time, 0.75), numpy.full_like(time, 0.85))
    save(path / "overload.dat", columns, ["time", "v(y)", "u"] + post.OUTPUTS)


def test_overload_figures(tmp_path):
    overload_run(tmp_path)
    figures = post.overload(tmp_path, VDD)
    assert figures["f0_mhz"] == pytest.approx(1.0, rel=2e-3)
    assert figures["recovery_p125_us"] == pytest.approx(5.5, abs=0.02)
    assert figures["recovery_m125_us"] == pytest.approx(3.0, abs=0.02)
    assert figures["edges_p125"] == 1
    assert figures["dwell_p125_us"] == pytest.approx(9.9, abs=0.02)
    assert figures["still_p125_us"] == pytest.approx(10.1, abs=0.02)
    assert figures["edges_m125"] == 4
    assert figures["dwell_m125_us"] == pytest.approx(4.4, abs=0.02)
    assert figures["still_m125_us"] == pytest.approx(4.9, abs=0.02)
    assert figures["out1_low_p125_v"] == pytest.approx(0.2, abs=0.01)
    assert figures["out1_high_p125_v"] == pytest.approx(1.4, abs=0.01)
    assert figures["out2_high_m125_v"] == pytest.approx(0.85, abs=0.01)


def test_overload_keeps_the_signs_apart(tmp_path):
    overload_run(tmp_path, sign=-1.0)
    figures = post.overload(tmp_path, VDD)
    assert figures["recovery_m125_us"] == pytest.approx(5.5, abs=0.02)
    assert figures["recovery_p125_us"] == pytest.approx(3.0, abs=0.02)
    assert figures["edges_m125"] == 1


@pytest.mark.parametrize("middle, expected", [
    ((0.97e6, 0.5), 3.0),
    ((0.93e6, 0.5), 3.0 + 2 / 0.93),
    ((1.0e6, 0.505), 3.0),
    ((1.0e6, 0.515), 5.0),
])
def test_overload_recovery_tolerances(tmp_path, middle, expected):
    overload_run(tmp_path, middle=middle)
    assert post.overload(tmp_path, VDD)["recovery_p125_us"] == pytest.approx(expected, abs=0.02)


def test_overload_recovery_crossing(tmp_path):
    overload_run(tmp_path, decaying=True)
    figures = post.overload(tmp_path, VDD)
    # errors of 6, 3, 1.5 and 0.75 tolerances from 69 us, and the return at 68.51 us
    assert figures["recovery_m125_us"] == pytest.approx(3.49, abs=0.02)
    assert figures["recovery_crossing_m125_us"] == pytest.approx(2.49 + math.log(1.5) / math.log(2), abs=0.03)
    assert figures["recovery_crossing_p125_us"] <= figures["recovery_p125_us"]


def test_overload_fails_when_the_loop_does_not_recover(tmp_path):
    overload_run(tmp_path, stuck=True)
    with pytest.raises(MeasurementError):
        post.overload(tmp_path, VDD)


def test_overload_needs_both_signs(tmp_path):
    overload_run(tmp_path)
    table = numpy.loadtxt(tmp_path / "overload.dat", skiprows=1)
    table[:, 2] = numpy.maximum(table[:, 2], 0)
    save(tmp_path / "overload.dat", table.T, ["time", "v(y)", "u"] + post.OUTPUTS)
    with pytest.raises(MeasurementError):
        post.overload(tmp_path, VDD)


def test_overload_command_fails_on_a_garbled_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    overload_run(tmp_path)
    lines = (tmp_path / "overload.dat").read_text().splitlines()
    lines[len(lines) // 2] = " ".join(lines[len(lines) // 2].split()[:3])
    (tmp_path / "overload.dat").write_text("\n".join(lines) + "\n")
    assert post.main(["overload", str(tmp_path)]) == 1
    assert "recovery" not in capsys.readouterr().out


def test_overload_command_fails_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["overload", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err
