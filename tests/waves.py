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
