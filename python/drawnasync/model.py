"""Behavioural model of the modulator: two active RC integrators and a hysteresis comparator.

All voltages are differential. The first integrator sums the input u * 0.8 V through R1 and the
first DAC through R2, the second sums the first integrator's output through R3 and the second DAC
through R4. Each op-amp has a DC gain A0 and one dominant pole fp. The comparator switches at
offset +- Vh, and its output y moves the DACs a fixed delay after the crossing.

Between comparator transitions the loop is linear with constant inputs, so it is solved exactly in
its modal coordinates. The clock of the sampler sets the step, and each crossing of a threshold is
found by bisection inside the step where it occurs.
"""

import math
from dataclasses import dataclass, replace

import numba
import numpy

FULL_SCALE = 0.8
REFERENCE = 0.8
CLOCK = 200e6


@dataclass(frozen=True)
class Parameters:
    r1: float
    r2: float
    r3: float
    r4: float
    c1: float
    c2: float
    gain1: float
    gain2: float
    pole1: float
    pole2: float
    hysteresis: float
    delay: float
    offset: float = 0.0
    reference: float = REFERENCE
    noise_density: float = 0.0

    @classmethod
    def design(cls):
        """The sizes of the schematic at the design centre, op-amps of 70 dB and 20 MHz."""
        gain = 10 ** (70 / 20)
        return cls(r1=200e3, r2=200e3, r3=200e3, r4=230e3, c1=8e-12, c2=16e-12,
                   gain1=gain, gain2=gain, pole1=20e6 / gain, pole2=20e6 / gain,
                   hysteresis=0.05, delay=10e-9)

    @classmethod
    def ideal(cls, **changes):
        """Ideal integrators and a comparator without delay, at the design's R, C and Vh."""
        # a larger gain or bandwidth leaves the modal form badly conditioned
        gain = 1e9
        ideal = replace(cls.design(), gain1=gain, gain2=gain, pole1=1e13 / gain, pole2=1e13 / gain, delay=0.0)
        return replace(ideal, **changes)

    def check(self):
        for name, value in vars(self).items():
            if not math.isfinite(value):
                raise ValueError(f"model parameter {name} is {value}")
        for name in ("r1", "r2", "r3", "r4", "c1", "c2", "gain1", "gain2", "pole1", "pole2", "hysteresis", "reference"):
            if getattr(self, name) <= 0:
                raise ValueError(f"model parameter {name} must be positive, not {getattr(self, name)}")
        for name in ("delay", "noise_density"):
            if getattr(self, name) < 0:
                raise ValueError(f"model parameter {name} must not be negative, not {getattr(self, name)}")

    def f0_estimate(self):
        """Limit-cycle frequency at zero input, T0 = 4 (Vh R4 C2 / Uref + delay)."""
        return 1 / (4 * (self.hysteresis * self.r4 * self.c2 / self.reference + self.delay))


def state_equations(parameters):
    """dz/dt = A z + B [vin, s] for z = (q1, vo1, q2, vo2).

    q is the voltage across an integrating capacitor (output minus summing node) and vo the op-amp
    output. Each integrator inverts, so its output enters the next stage and the comparator as -vo.
    The first DAC adds -Uref s through R2 and the second +Uref s through R4, s = +1 while y is high.
    """
    p = parameters
    a = numpy.zeros((4, 4))
    b = numpy.zeros((4, 2))

    # first integrator: summing node x1 = vo1 - q1, i1 = vin/R1 - Uref s/R2 - x1 (1/R1 + 1/R2)
    g1 = 1 / p.r1 + 1 / p.r2
    a[0, 0], a[0, 1] = -g1 / p.c1, g1 / p.c1
    b[0, 0], b[0, 1] = -1 / (p.r1 * p.c1), p.reference / (p.r2 * p.c1)
    w1 = 2 * math.pi * p.pole1
    a[1, 0], a[1, 1] = w1 * p.gain1, -w1 * (p.gain1 + 1)

    # second integrator: input -(-vo1) keeps the loop's sign, i2 = vo1/R3 + Uref s/R4 - x2 (1/R3 + 1/R4)
    g2 = 1 / p.r3 + 1 / p.r4
    a[2, 1] = -1 / (p.r3 * p.c2)
    a[2, 2], a[2, 3] = -g2 / p.c2, g2 / p.c2
    b[2, 1] = -p.reference / (p.r4 * p.c2)
    w2 = 2 * math.pi * p.pole2
    a[3, 2], a[3, 3] = w2 * p.gain2, -w2 * (p.gain2 + 1)
    return a, b


def modal_form(parameters):
    """Eigenvalues, eigenvectors and the input matrix in modal coordinates."""
    a, b = state_equations(parameters)
    values, vectors = numpy.linalg.eig(a)
    inverse = numpy.linalg.inv(vectors)
    return values.astype(numpy.complex128), vectors.astype(numpy.complex128), (inverse @ b).astype(numpy.complex128)


@numba.njit
def _phi(value, time):
    # (exp(value time) - 1)/value, exact for small values
    x = value * time
    if abs(x) < 1e-6:
        return time * (1 + x / 2 + x * x / 6)
    return (numpy.exp(x) - 1) / value


@numba.njit
def _advance(mode, values, forcing, vin, s, time):
    out = numpy.empty_like(mode)
    for k in range(mode.shape[0]):
        out[k] = numpy.exp(values[k] * time) * mode[k] + _phi(values[k], time) * (forcing[k, 0] * vin + forcing[k, 1] * s)
    return out


@numba.njit
def _output(mode, row):
    total = 0.0
    for k in range(mode.shape[0]):
        total += (row[k] * mode[k]).real
    return total


@numba.njit
def _run(values, vectors, forcing, inputs, period, hysteresis, offset, delay, s_start, transitions_max):
    """Clocked run of the loop. Returns y at each clock edge, the transition times and their count."""
    steps = inputs.shape[0]
    # the comparator reads x2 = -vo2
    row = numpy.empty(vectors.shape[0], dtype=numpy.complex128)
    for k in range(vectors.shape[0]):
        row[k] = -vectors[3, k]
    mode = numpy.zeros(vectors.shape[0], dtype=numpy.complex128)
    bits = numpy.empty(steps, dtype=numpy.uint8)
    transitions = numpy.empty(transitions_max)
    count = 0

    s = s_start
    decision = s_start
    switch_at = -1.0
    time = 0.0
    for step in range(steps):
        vin = inputs[step]
        stop = (step + 1) * period
        while time < stop:
            end = stop
            if switch_at >= time and switch_at < end:
                end = switch_at
            span = end - time
            trial = _advance(mode, values, forcing, vin, s, span)

            # y high drives x2 up to offset + vh, y low down to offset - vh
            threshold = offset + hysteresis * decision
            before = (_output(mode, row) - threshold) * decision
            after = (_output(trial, row) - threshold) * decision
            if switch_at < time and before < 0 and after >= 0:
                low, high = 0.0, span
                for _ in range(60):
                    middle = 0.5 * (low + high)
                    if (_output(_advance(mode, values, forcing, vin, s, middle), row) - threshold) * decision >= 0:
                        high = middle
                    else:
                        low = middle
                mode = _advance(mode, values, forcing, vin, s, high)
                time += high
                decision = -decision
                switch_at = time + delay
                if switch_at <= time:
                    s = decision
                    switch_at = -1.0
                    if count < transitions_max:
                        transitions[count] = time
                    count += 1
                continue

            mode = trial
            time = end
            if switch_at >= 0 and time >= switch_at:
                s = decision
                switch_at = -1.0
                if count < transitions_max:
                    transitions[count] = time
                count += 1
        bits[step] = 1 if s > 0 else 0
    return bits, transitions, count


def input_noise(density, period, count, seed):
    """Seeded white noise of the given one-sided density (V/sqrt(Hz)), held for one period per value."""
    if density == 0:
        return numpy.zeros(count)
    # a value held for one period has a one-sided density of 2 sigma^2 period well below the clock
    sigma = density / math.sqrt(2 * period)
    return numpy.random.default_rng(seed).normal(0.0, sigma, count)


def run(parameters, u, period=1 / CLOCK, seed=0, start_high=True, transitions_max=None):
    """Run the loop for len(u) clock periods with the input u (per unit of full scale) in each.

    Returns y sampled at each clock edge (uint8) and the times of y's transitions.
    """
    parameters.check()
    u = numpy.asarray(u, dtype=numpy.float64)
    if u.ndim != 1 or len(u) == 0 or not numpy.all(numpy.isfinite(u)):
        raise ValueError("the input must be a non-empty one-dimensional array of finite values")
    vin = u * FULL_SCALE + input_noise(parameters.noise_density, period, len(u), seed)
    values, vectors, forcing = modal_form(parameters)
    if transitions_max is None:
        transitions_max = int(len(u) * period * 4 * parameters.f0_estimate()) + 1000
    bits, transitions, count = _run(values, vectors, forcing, vin, period, parameters.hysteresis,
                                    parameters.offset, parameters.delay,
                                    1.0 if start_high else -1.0, transitions_max)
    if count > transitions_max:
        raise ValueError(f"{count} transitions, more than the {transitions_max} expected")
    return bits, transitions[:count]


def frequency_and_duty(transitions, start_high, skipped=10):
    """Mean frequency and duty cycle over whole periods of y after the first transitions are skipped."""
    # with y high at t = 0, even transitions fall and odd ones rise
    first = skipped + (1 - skipped % 2 if start_high else skipped % 2)
    rising = transitions[first::2]
    if len(rising) < 3:
        raise ValueError(f"{len(rising)} rising edges after {skipped} transitions, at least 3 needed")
    falling = transitions[first + 1::2][: len(rising) - 1]
    periods = len(rising) - 1
    span = rising[-1] - rising[0]
    high = numpy.sum(falling[:periods] - rising[:periods])
    return periods / span, high / span


def limit_cycle(parameters, u=0.0, duration=40e-6, period=1 / CLOCK):
    """Frequency and duty cycle of the limit cycle at a constant input."""
    steps = int(round(duration / period))
    _, transitions = run(parameters, numpy.full(steps, u), period)
    return frequency_and_duty(transitions, start_high=True)


def sampled_output(parameters, amplitude, frequency, clocks, seed=0, period=1 / CLOCK):
    """y at each rising edge of the sampling clock for a sine input of the given amplitude (of full scale)."""
    time = numpy.arange(clocks) * period
    bits, _ = run(parameters, amplitude * numpy.sin(2 * numpy.pi * frequency * time), period, seed)
    return bits
