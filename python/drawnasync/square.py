"""Frequency and duty cycle of a sampled square wave."""

import math
from pathlib import Path

import numpy


class MeasurementError(ValueError):
    pass


def read_table(path, columns):
    """Columns of a table written by ngspice's wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty")
    header = [name.lower() for name in lines[0]]
    try:
        [float(word) for word in lines[0]]
    except ValueError:
        lines = lines[1:]
    else:
        header = []
    if header and len(header) != len(columns):
        raise MeasurementError(f"{path}: columns {header}, expected {len(columns)}")
    if header and [name.lower() for name in columns] != header:
        raise MeasurementError(f"{path}: columns {header}, expected {columns}")
    if len(lines) < 3:
        raise MeasurementError(f"{path}: {len(lines)} rows")
    if any(len(line) != len(columns) for line in lines):
        raise MeasurementError(f"{path}: a row without {len(columns)} values")
    try:
        table = numpy.array(lines, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not numpy.all(numpy.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    if numpy.any(numpy.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name: table[:, index] for index, name in enumerate(columns)}


def edges(time, value, low, high):
    """Times of rising and falling edges, each interpolated where the wave crosses the middle of the band.

    A transition counts only once the wave has gone from one side of the band to the other, so
    ringing inside the band is not an edge.
    """
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasurementError("time and value differ in shape")
    if not low < high:
        raise MeasurementError("the band needs low < high")
    middle = (low + high) / 2
    rising, falling = [], []
    state = None
    for index in numpy.flatnonzero((value <= low) | (value >= high)):
        now = value[index] >= high
        if state is not None and now != state:
            before = index - 1
            while before > 0 and (value[before] >= middle) == now:
                before -= 1
            # interpolate across the last middle crossing before this point
            t0, t1, v0, v1 = time[before], time[before + 1], value[before], value[before + 1]
            crossing = t0 if v1 == v0 else t0 + (middle - v0) * (t1 - t0) / (v1 - v0)
            (rising if now else falling).append(crossing)
        state = now
    return numpy.array(rising), numpy.array(falling)


def frequency_and_duty(time, value, low, high, start=-math.inf, stop=math.inf, cycles=3):
    """Mean frequency and duty cycle over the whole periods between start and stop.

    A period runs from one rising edge to the next; the duty cycle is the share of it spent high.
    """
    rising, falling = edges(time, value, low, high)
    rising = rising[(rising >= start) & (rising <= stop)]
    if len(rising) < cycles + 1:
        raise MeasurementError(f"{len(rising) - 1 if len(rising) else 0} whole periods between {start:g} and {stop:g} s, {cycles} needed")
    highs = []
    for first, second in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > first) & (falling < second)]
        if len(inside) != 1:
            raise MeasurementError(f"{len(inside)} falling edges in the period from {first:g} s")
        highs.append(inside[0] - first)
    periods = numpy.diff(rising)
    return 1 / numpy.mean(periods), float(numpy.sum(highs) / numpy.sum(periods))


def period_errors(time, value, low, high, frequency, duty, frequency_tolerance=0.01, duty_tolerance=0.001):
    """Start of every whole period and its error, as a multiple of the tolerance on frequency or duty.

    The error of a period is the larger of its relative frequency error over frequency_tolerance and
    its absolute duty error over duty_tolerance, so a period within both has an error of at most 1.
    A period without exactly one falling edge has an infinite error.
    """
    rising, falling = edges(time, value, low, high)
    errors = []
    for first, second in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > first) & (falling < second)]
        if len(inside) != 1:
            errors.append(math.inf)
            continue
        frequency_error = abs(1 / (second - first) - frequency) / (frequency_tolerance * frequency)
        duty_error = abs((inside[0] - first) / (second - first) - duty) / duty_tolerance
        errors.append(max(frequency_error, duty_error))
    return rising[:-1], numpy.array(errors)


def settled_index(errors, run=3):
    for index in range(len(errors) - run + 1):
        if all(errors[index:index + run] <= 1):
            return index
    return None


def settled_from(time, value, low, high, frequency, duty, frequency_tolerance=0.01, duty_tolerance=0.001, run=3):
    """Start of the first of run periods in a row that are each within tolerance of frequency and duty.

    The frequency tolerance is relative, the duty tolerance absolute. A wave that never holds run such
    periods fails.
    """
    starts, errors = period_errors(time, value, low, high, frequency, duty, frequency_tolerance, duty_tolerance)
    index = settled_index(errors, run)
    if index is None:
        raise MeasurementError(f"no {run} periods in a row within {frequency_tolerance:g} of {frequency:g} Hz "
                               f"and {duty_tolerance:g} of duty {duty:g}")
    return float(starts[index])


def settling_crossing(time, value, low, high, frequency, duty, frequency_tolerance=0.01, duty_tolerance=0.001, run=3):
    """Time at which the per-period error crosses its bound, interpolated between whole periods.

    settled_from moves in whole periods, so a tiny change in one period's error near its bound can move
    it by a period. Here the error of the last period outside the bound and of the first one inside are
    interpolated on a log scale over the time between their starts, since the loop's error decays
    geometrically from period to period. A first period already inside gives its own start.
    """
    starts, errors = period_errors(time, value, low, high, frequency, duty, frequency_tolerance, duty_tolerance)
    index = settled_index(errors, run)
    if index is None:
        raise MeasurementError(f"no {run} periods in a row within {frequency_tolerance:g} of {frequency:g} Hz "
                               f"and {duty_tolerance:g} of duty {duty:g}")
    if index == 0 or not math.isfinite(errors[index - 1]):
        return float(starts[index])
    before, after = errors[index - 1], max(errors[index], 1e-12)
    share = math.log(before) / math.log(before / after)
    return float(starts[index - 1] + share * (starts[index] - starts[index - 1]))
