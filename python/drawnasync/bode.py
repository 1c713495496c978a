"""Crossover and phase margin of a loop gain sampled against frequency."""

import numpy

from .square import MeasurementError


def crossover(frequency, gain_db, phase_deg):
    """(frequency, phase in degrees, phase margin in degrees) where the gain last falls through 0 dB.

    The phase is unwrapped before it is interpolated, and the margin follows the loop benches'
    rule: 180 deg plus the phase taken between -180 and +180 deg.
    """
    frequency, gain, phase = (numpy.asarray(values, float) for values in (frequency, gain_db, phase_deg))
    if not frequency.shape == gain.shape == phase.shape or frequency.ndim != 1:
        raise MeasurementError("frequency, gain and phase differ in shape")
    if numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasurementError("the frequencies are not positive and rising")
    if not numpy.all(numpy.isfinite(gain)) or not numpy.all(numpy.isfinite(phase)):
        raise MeasurementError("a gain or phase is not finite")
    phase = numpy.degrees(numpy.unwrap(numpy.radians(phase)))

    falls = numpy.flatnonzero((gain[:-1] >= 0) & (gain[1:] < 0))
    if not len(falls):
        raise MeasurementError("the gain never falls through 0 dB")
    index = falls[-1]
    share = gain[index] / (gain[index] - gain[index + 1])
    crossing = frequency[index] * (frequency[index + 1] / frequency[index]) ** share
    angle = phase[index] + share * (phase[index + 1] - phase[index])
    wrapped = (angle + 180) % 360 - 180
    margin = 180 + wrapped - 360 * (wrapped > 0)
    return float(crossing), float(angle), float(margin)
