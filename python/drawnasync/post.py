"""Figures of the whole-loop benches from the waveforms that their decks write.

    python3 -m drawnasync.post top|mismatch|sampler|overload [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. The supply is read from $SIGNOFF_VDD.
"""

import os
import sys
from pathlib import Path

import numpy

from .square import MeasurementError, edges, frequency_and_duty, read_table, settled_from, settling_crossing

FULL_SCALE = 0.8
LEVELS = {"0": 0.0, "p05": 0.5, "m05": -0.5}
WINDOW = 8e-6

# the benches start from the supply ramp at t = 0, and no window opens before the start-up bound
STARTUP_BOUND = 20e-6

# the sampler bench starts its clock at the start-up bound; its first cycles fill the two flops
SAMPLER_FLUSH = 20e-9

OVERLOADS = {"p125": 1.25, "m125": -1.25}
OUTPUTS = ["v(xadsm.out1p)", "v(xadsm.out1n)", "v(xadsm.out2p)", "v(xadsm.out2n)"]
RECOVERY_FREQUENCY = 0.05
RECOVERY_DUTY = 0.01


def plateaus(time, stimulus, level, tolerance=0.005, shortest=2e-6):
    """(start, stop) of each stretch of at least the shortest time where the stimulus sits at level."""
    inside = numpy.abs(stimulus - level) < tolerance
    changes = numpy.flatnonzero(numpy.diff(inside.astype(int)))
    bounds = numpy.concatenate(([0], changes + 1, [len(time)]))
    found = [(time[first], time[last - 1]) for first, last in zip(bounds[:-1], bounds[1:]) if inside[first]]
    return [(start, stop) for start, stop in found if stop - start >= shortest]


def band(vdd):
    return 0.3 * vdd, 0.7 * vdd


def top(folder, vdd):
    table = read_table(folder / "top.dat", ["time", "v(y)", "u"])
    time, output, stimulus = table["time"], table["v(y)"], table["u"] / FULL_SCALE
    figures = {}
    for name, level in LEVELS.items():
        found = plateaus(time, stimulus, level)
        if len(found) != 1:
            raise MeasurementError(f"the input sits at u = {level:g} in {len(found)} stretches, one expected")
        start, stop = found[0]
        if stop - start < WINDOW + 3e-6:
            raise MeasurementError(f"the stretch at u = {level:g} lasts {stop - start:g} s, under {(WINDOW + 3e-6) * 1e6:g} us")
        if stop - WINDOW < STARTUP_BOUND:
            raise MeasurementError(f"the window at u = {level:g} opens at {stop - WINDOW:g} s, before the start-up bound")
        # the loop settles from the input step before the window
        frequency, duty = frequency_and_duty(time, output, *band(vdd), stop - WINDOW, stop)
        figures[name] = frequency, duty
    settled = settled_from(time, output, *band(vdd), *figures["0"])
    crossing = settling_crossing(time, output, *band(vdd), *figures["0"])
    return {
        "startup_us": settled * 1e6,
        "startup_crossing_us": crossing * 1e6,
        "f0_mhz": figures["0"][0] / 1e6,
        "duty_zero": figures["0"][1],
        "duty_zero_error": abs(figures["0"][1] - 0.5),
        "duty_p05": figures["p05"][1],
        "duty_m05": figures["m05"][1],
        "f_p05_mhz": figures["p05"][0] / 1e6,
        "f_m05_mhz": figures["m05"][0] / 1e6,
        "f_ratio_p05": figures["p05"][0] / figures["0"][0],
    }


def mismatch(folder, vdd, counted=8, data="mismatch.dat"):
    table = read_table(folder / data, ["time", "v(y)"])
    rising, _ = edges(table["time"], table["v(y)"], *band(vdd))
    rising = rising[rising >= STARTUP_BOUND]
    if len(rising) < counted + 1:
        raise MeasurementError(f"{len(rising)} rising edges after the start-up bound, {counted + 1} needed")
    start, stop = rising[0], rising[counted]
    frequency, duty = frequency_and_duty(table["time"], table["v(y)"], *band(vdd), start, stop, cycles=counted)
    return {"duty_error": abs(duty - 0.5), "duty_sample": duty, "f0_sample_mhz": frequency / 1e6}


def sampler(folder, vdd, least=3):
    """Duty cycle of y and of the second flop's output q2 over the same whole periods of the clocked window.

    y's periods run between its rising edges after the flops have filled; q2's window starts at its
    first rising edge after y's and holds as many periods, so both cover the same stretch of the cycle.
    """
    table = read_table(folder / "sampler.dat", ["time", "v(y)", "v(q2)"])
    time = table["time"]
    rising, _ = edges(time, table["v(y)"], *band(vdd))
    rising = rising[rising >= STARTUP_BOUND + SAMPLER_FLUSH]
    sampled, _ = edges(time, table["v(q2)"], *band(vdd))
    sampled = sampled[sampled > rising[0]] if len(rising) else sampled[:0]
    # q2 lags y by two clocks, so y's last period may have no whole twin in q2
    periods = min(len(rising), len(sampled)) - 1
    if periods < least:
        raise MeasurementError(f"{max(periods, 0)} whole periods of y and q2 in the clocked window, {least} needed")
    _, duty_y = frequency_and_duty(time, table["v(y)"], *band(vdd), rising[0], rising[periods], cycles=periods)
    _, duty_q2 = frequency_and_duty(time, table["v(q2)"], *band(vdd), sampled[0], sampled[periods], cycles=periods)
    return {"duty_y": duty_y, "duty_q2": duty_q2, "duty_difference": abs(duty_q2 - duty_y), "periods": periods}


def overload(folder, vdd):
    table = read_table(folder / "overload.dat", ["time", "v(y)", "u"] + OUTPUTS)
    time, output, stimulus = table["time"], table["v(y)"], table["u"]
    low, high = band(vdd)

    # f0 from the settled zero-input cycle ahead of the first overload
    zeros = plateaus(time, stimulus, 0.0)
    if len(zeros) != 3:
        raise MeasurementError(f"the input sits at u = 0 in {len(zeros)} stretches, three expected")
    settled_stop = zeros[0][1]
    if settled_stop - WINDOW < STARTUP_BOUND:
        raise MeasurementError(f"the zero-input window opens at {settled_stop - WINDOW:g} s, before the start-up bound")
    frequency, duty = frequency_and_duty(time, output, low, high, settled_stop - WINDOW, settled_stop)
    figures = {"f0_mhz": frequency / 1e6, "duty_zero": duty}

    rising, falling = edges(time, output, low, high)
    toggles = numpy.sort(numpy.concatenate((rising, falling)))
    for name, level in OVERLOADS.items():
        found = plateaus(time, stimulus, level)
        if len(found) != 1:
            raise MeasurementError(f"the input sits at u = {level:g} in {len(found)} stretches, one expected")
        start, stop = found[0]
        following = [zero for zero in zeros if zero[0] > stop]
        if not following or following[0][0] - stop > 1e-6:
            raise MeasurementError(f"the input does not return to u = 0 after the stretch at u = {level:g}")
        back, end = following[0]

        # y's edges while the overload lasts, and its longest still stretch in that time
        during = toggles[(toggles > start) & (toggles < stop)]
        figures[f"edges_{name}"] = len(during)
        figures[f"dwell_{name}_us"] = float(numpy.max(numpy.diff(numpy.concatenate(([start], during, [stop]))))) * 1e6

        # the same stretches from edge to edge, however far they reach past the overload
        around = [(first, second) for first, second in zip(toggles[:-1], toggles[1:]) if second > start and first < stop]
        if not around or around[0][0] > start or around[-1][1] < stop:
            raise MeasurementError(f"y has no edge before or after the stretch at u = {level:g}")
        figures[f"still_{name}_us"] = max(second - first for first, second in around) * 1e6

        # only periods that start after the return and end before the next overload count
        window = (time >= back) & (time <= end)
        recovery = (time[window], output[window], low, high, frequency, 0.5, RECOVERY_FREQUENCY, RECOVERY_DUTY)
        recovered = settled_from(*recovery)
        figures[f"recovery_{name}_us"] = (recovered - back) * 1e6
        figures[f"recovery_crossing_{name}_us"] = (settling_crossing(*recovery) - back) * 1e6

        # integrator outputs from the overload's start to the recovery
        span = (time >= start) & (time <= recovered)
        for stage in ("out1", "out2"):
            both = numpy.concatenate([table[f"v(xadsm.{stage}{side})"][span] for side in "pn"])
            figures[f"{stage}_low_{name}_v"] = float(both.min())
            figures[f"{stage}_high_{name}_v"] = float(both.max())
    return figures


def main(argv):
    if len(argv) not in (1, 2) or argv[0] not in ("top", "mismatch", "sampler", "overload"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = {"top": top, "mismatch": mismatch, "sampler": sampler, "overload": overload}[argv[0]](folder, vdd)
    except (KeyError, ValueError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
