"""Figures of the top and mismatch benches from the waveforms that their decks write.

    python3 -m drawnasync.post top|mismatch|sampler [FOLDER]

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


def main(argv):
    if len(argv) not in (1, 2) or argv[0] not in ("top", "mismatch", "sampler"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = {"top": top, "mismatch": mismatch, "sampler": sampler}[argv[0]](folder, vdd)
    except (KeyError, ValueError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
