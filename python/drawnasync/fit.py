"""Model bench: fits the behavioural model to block simulations at one corner and compares f0.

    python3 -m drawnasync.fit

Runs from the project's root with the variables that signoff sets for a command bench. The decks
are the project's own benches with $SIGNOFF_HEADER and $SIGNOFF_NETLIST in place of the models and
cells, simulated in $SIGNOFF_DIR.
"""

import json
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy

from . import model, post
from .decimator import decimate, dual_edge_counts
from .spectrum import power_spectrum, sndr
from .square import MeasurementError

SOURCE_RESISTANCE = 1e3
NOISE_BAND = (10.0, 5e3)

TONE = 1e3
AMPLITUDE = 0.5
DECIMATION = 10000
WORDS = 2000
WORDS_SKIPPED = 4
SEED = 1

PRINTED = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")


class SimulationError(RuntimeError):
    pass


def compose(deck, root, header, netlist, params=None):
    """The deck with the corner's header, cells and parameters in front, and its includes made absolute."""
    lines = Path(root, deck).read_text().splitlines()
    body = [lines[0], f".include {header}", f".include {netlist}"]
    body += [f".param {name}={value:.6g}" for name, value in (params or {}).items()]
    for line in lines[1:]:
        found = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        body.append(f".include {Path(root, found.group(1))}" if found else line)
        if line.strip().lower() == ".control":
            body.append("set num_threads=1")
    return "\n".join(body) + "\n"


def simulate(name, deck, folder, root, header, netlist, wanted, params=None):
    """Runs one deck and returns the figures that it prints; every wanted figure must be there."""
    path = folder / f"{name}.sp"
    path.write_text(compose(deck, root, header, netlist, params))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    figures = {}
    for line in log.splitlines():
        found = PRINTED.match(line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    missing = [figure for figure in wanted if figure not in figures or not math.isfinite(figures[figure])]
    if missing:
        raise SimulationError(f"{name}: no value for {', '.join(missing)}, see {name}.log")
    return figures


def loop_slope(r2, r3, r4, c1, c2, reference=model.REFERENCE, hysteresis=0.05):
    """Slope of the second integrator's output at a threshold, from its dac and the first's triangle."""
    ramp = reference / (r4 * c2)
    quarter_period = hysteresis / ramp
    return ramp + reference * quarter_period / (r2 * c1 * r3 * c2)


def comparator_levels(level_fast, level_slow, slope):
    """Half hysteresis and delay from the switching levels at a slope and at half of it.

    On a ramp the comparator switches its delay later than its level, so the level read at y is
    Vh + slope * delay. Any extra overdrive that the comparator needs is a part of Vh here.
    """
    delay = (level_fast - level_slow) / (slope / 2)
    hysteresis = level_fast - slope * delay
    if delay < 0 or hysteresis <= 0:
        raise ValueError(f"levels of {level_fast:g} V and {level_slow:g} V give a delay of {delay:g} s "
                         f"and a half hysteresis of {hysteresis:g} V")
    return hysteresis, delay


def opamp_pole(gain_db, ugbw_mhz):
    """DC gain and the dominant pole of a one-pole op-amp with the same gain-bandwidth product."""
    if ugbw_mhz <= 0:
        raise ValueError(f"unity-gain bandwidth of {ugbw_mhz} MHz")
    gain = 10 ** (gain_db / 20)
    return gain, ugbw_mhz * 1e6 / gain


def parameters(passives, loop1, loop2, comparator, slope, noise):
    gain1, pole1 = opamp_pole(loop1["gain_db"], loop1["ugbw_mhz"])
    gain2, pole2 = opamp_pole(loop2["gain_db"], loop2["ugbw_mhz"])
    hysteresis, delay = comparator_levels(comparator["level_fast_mv"] * 1e-3, comparator["level_slow_mv"] * 1e-3, slope)
    band = NOISE_BAND[1] - NOISE_BAND[0]
    return model.Parameters(
        r1=passives["r1_kohm"] * 1e3 + SOURCE_RESISTANCE,
        r2=passives["r2_kohm"] * 1e3,
        r3=passives["r3_kohm"] * 1e3,
        r4=passives["r4_kohm"] * 1e3,
        c1=passives["c1_pf"] * 1e-12,
        c2=passives["c2_pf"] * 1e-12,
        gain1=gain1, gain2=gain2, pole1=pole1, pole2=pole2,
        # the comparator reads x2 = -(out2p - out2n)
        hysteresis=hysteresis, offset=-comparator["centre_mv"] * 1e-3, delay=delay,
        noise_density=noise["noise_in_uv"] * 1e-6 / math.sqrt(band))


def tone_records(parameters, seed=SEED, ratio=DECIMATION, words=WORDS):
    """Decimated words for the -6 dBFS tone as u, after the filter has filled, for each edges mode.

    One run of the loop gives y every half clock, so both modes read the same y: edges 0 takes the
    rising-edge samples alone, edges 1 adds the falling-edge ones as the sampler pairs them.
    """
    # one word more than needed covers the latency of the decimator
    clocks = (WORDS_SKIPPED + words + 1) * ratio
    halves = model.sampled_output(parameters, AMPLITUDE, TONE, 2 * clocks, seed, period=0.5 / model.CLOCK)
    records = {}
    for edges, counts in ((0, halves[0::2]), (1, dual_edge_counts(halves))):
        found = decimate(counts, ratio)
        if len(found) < WORDS_SKIPPED + words:
            raise ValueError(f"{len(found)} words from {clocks} clocks, {WORDS_SKIPPED + words} expected")
        full_scale = (edges + 1) * ratio ** 3
        records[edges] = 2 * found[WORDS_SKIPPED:WORDS_SKIPPED + words] / full_scale - 1
    return records


def save_parameters(parameters, path):
    path.write_text(json.dumps(asdict(parameters), indent=1) + "\n")


def load_parameters(path):
    return model.Parameters(**json.loads(Path(path).read_text()))


def main():
    try:
        root = Path.cwd()
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        run = lambda name, deck, wanted, params=None: simulate(name, deck, folder, root, header, netlist, wanted, params)

        # blocks at this corner
        passives = run("passives", "benches/passives.sp", ["r1_kohm", "r2_kohm", "r3_kohm", "r4_kohm", "c1_pf", "c2_pf"])
        loop1 = run("loop1", "benches/loop1.sp", ["gain_db", "ugbw_mhz"])
        loop2 = run("loop2", "benches/loop2.sp", ["gain_db", "ugbw_mhz"])
        slope = loop_slope(passives["r2_kohm"] * 1e3, passives["r3_kohm"] * 1e3, passives["r4_kohm"] * 1e3,
                           passives["c1_pf"] * 1e-12, passives["c2_pf"] * 1e-12)
        comparator = run("comparator", "benches/comparator_ramps.sp", ["level_fast_mv", "level_slow_mv", "centre_mv"],
                         {"slope": slope})
        noise = run("noise", "benches/noise.sp", ["noise_in_uv"])
        fitted = parameters(passives, loop1, loop2, comparator, slope, noise)

        # the model at zero input, then the transistors for 8 of its periods after the start-up bound, and a margin
        f0_model, duty_model = model.limit_cycle(replace(fitted, noise_density=0.0))
        run("zero_input", "benches/zero_input.sp", [], {"tstop": post.STARTUP_BOUND + 11 / f0_model})
        transistors = post.mismatch(folder, vdd, data="zero_input.dat")

        # the tone in both edges modes
        save_parameters(fitted, folder / "model_parameters.json")
        records = tone_records(fitted)
        rate = model.CLOCK / DECIMATION
        result = {edges: sndr(record, rate, TONE, 5e3) for edges, record in records.items()}
        numpy.savez(folder / "model_spectrum.npz", frequency=numpy.fft.rfftfreq(WORDS, 1 / rate),
                    power=power_spectrum(records[0]), power_dual=power_spectrum(records[1]),
                    sndr_db=result[0], sndr_dual_db=result[1])
    except (KeyError, ValueError, OSError, SimulationError, MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    f0_transistors = transistors["f0_sample_mhz"] * 1e6
    figures = {
        "r1_kohm": fitted.r1 / 1e3, "r2_kohm": fitted.r2 / 1e3, "r3_kohm": fitted.r3 / 1e3, "r4_kohm": fitted.r4 / 1e3,
        "c1_pf": fitted.c1 * 1e12, "c2_pf": fitted.c2 * 1e12,
        "gain1_db": loop1["gain_db"], "gain2_db": loop2["gain_db"],
        "pole1_khz": fitted.pole1 / 1e3, "pole2_khz": fitted.pole2 / 1e3,
        "vh_mv": fitted.hysteresis * 1e3, "offset_mv": fitted.offset * 1e3,
        "loop_slope_v_us": slope / 1e6, "delay_ns": fitted.delay * 1e9,
        "noise_nv_rthz": fitted.noise_density * 1e9,
        "f0_formula_mhz": fitted.f0_estimate() / 1e6,
        "f0_model_mhz": f0_model / 1e6,
        "f0_transistor_mhz": f0_transistors / 1e6,
        "f0_error_pct": 100 * abs(f0_model - f0_transistors) / f0_transistors,
        "duty_zero_model": duty_model,
        "sndr_db": result[0],
        "sndr_dual_db": result[1],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
