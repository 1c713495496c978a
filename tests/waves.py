import numpy


def square(frequency, duty, stop, vdd=1.8, edge=2e-9, start_high=False, seed=1):
    """A trapezoidal wave sampled at random steps, as a simulator would."""
    generator = numpy.random.default_rng(seed)
    steps = generator.uniform(0.2e-9, 1.5e-9, int(stop / 0.5e-9))
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    time = time[time <= stop]
    period = 1 / frequency
    phase = (time / period + (0.5 if start_high else 0.0)) % 1
    high_time = duty * period
    value = numpy.where(phase * period < high_time, vdd, 0.0)
    ramp_up = phase * period < edge
    value[ramp_up] = vdd * phase[ramp_up] * period / edge
    ramp_down = (phase * period >= high_time) & (phase * period < high_time + edge)
    value[ramp_down] = vdd * (1 - (phase[ramp_down] * period - high_time) / edge)
    return time, value


def settling(frequency, start_error, periods, vdd=1.8, edge=2e-9, seed=1):
    """A wave whose duty cycle starts start_error above 0.5 and halves its error every period."""
    generator = numpy.random.default_rng(seed)
    stop = periods / frequency
    steps = generator.uniform(0.2e-9, 1.5e-9, int(stop / 0.5e-9))
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    time = time[time <= stop]
    period = 1 / frequency
    index = numpy.floor(time / period)
    offset = time - index * period
    high_time = (0.5 + start_error * 0.5 ** index) * period
    value = numpy.where(offset < high_time, vdd, 0.0)
    ramp_up = offset < edge
    value[ramp_up] = vdd * offset[ramp_up] / edge
    ramp_down = (offset >= high_time) & (offset < high_time + edge)
    value[ramp_down] = vdd * (1 - (offset[ramp_down] - high_time[ramp_down]) / edge)
    return time, value
