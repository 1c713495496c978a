"""SNDR of the model against the sampler's time resolution and against the channel's modes.

    python3 -m drawnasync.modes resolution PARAMETERS.json TABLE.rst IMAGE.png TITLE
    python3 -m drawnasync.modes rates PARAMETERS.json TABLE.rst
    python3 -m drawnasync.modes windows

PARAMETERS.json is the fit that the model bench saves at its corner (model_parameters.json).
"""

import math
import sys
from dataclasses import replace

import numpy

from . import fit, model
from .spectrum import sndr

FACTORS = (1, 2, 4, 10, 20)
RATIOS = (10000, 5000, 2500, 1250)


def sinc3(counts, ratio):
    """Plain sinc-cubed filter by ratio in 64-bit integers, for counts whose range the 41-bit RTL can't hold."""
    integrated = numpy.cumsum(numpy.asarray(counts, dtype=numpy.int64))
    integrated = numpy.cumsum(numpy.cumsum(integrated))
    words = integrated[ratio - 1::ratio]
    for _ in range(3):
        words = numpy.diff(words, prepend=0)
    return words


def law(f0, resolution, band=5e3, amplitude=fit.AMPLITUDE):
    """SNR of white time quantisation, 10 log(3 T0 u^2/(16 fBW Ts^2))."""
    return 10 * math.log10(3 * amplitude ** 2 / (16 * f0 * band * resolution ** 2))


def resolution_sweep(parameters, factors=FACTORS, ratio=fit.DECIMATION, words=fit.WORDS):
    """SNDR with y sampled k times in each 5 ns clock and the k samples summed, for each k."""
    f0, _ = model.limit_cycle(replace(parameters, noise_density=0.0))
    clocks = (fit.WORDS_SKIPPED + words + 1) * ratio
    rows = []
    for factor in factors:
        samples = model.sampled_output(parameters, fit.AMPLITUDE, fit.TONE, factor * clocks, fit.SEED,
                                       period=1 / (factor * model.CLOCK))
        counts = samples.reshape(clocks, factor).sum(axis=1)
        found = sinc3(counts, ratio)[fit.WORDS_SKIPPED:fit.WORDS_SKIPPED + words]
        record = 2 * found / (factor * ratio ** 3) - 1
        resolution = 1 / (factor * model.CLOCK)
        rows.append((factor, resolution, sndr(record, model.CLOCK / ratio, fit.TONE, 5e3), law(f0, resolution)))
    return f0, rows


def symmetric_sndr(samples, rate, tone, band, spread=3):
    """sndr() as it was with numpy.hanning, the symmetric window, kept to show what it read."""
    window = numpy.hanning(len(samples))
    spectrum = numpy.abs(numpy.fft.rfft((samples - samples.mean()) * window)) ** 2
    centre, last = round(tone * len(samples) / rate), int(band * len(samples) / rate)
    signal = spectrum[centre - spread:centre + spread + 1].sum()
    noise = spectrum[spread + 1:centre - spread].sum() + spectrum[centre + spread + 1:last + 1].sum()
    return 10 * math.log10(signal / noise)


def window_table(factors=(1, 2, 4, 10), words=(400, 800), ratio=fit.DECIMATION):
    """Ideal model, y sampled k times a clock into the plain filter, read through both windows."""
    parameters = model.Parameters.ideal()
    rows = []
    for count in words:
        for factor in factors:
            clocks = (fit.WORDS_SKIPPED + count + 1) * ratio
            samples = model.sampled_output(parameters, fit.AMPLITUDE, fit.TONE, factor * clocks, fit.SEED,
                                           period=1 / (factor * model.CLOCK))
            found = sinc3(samples.reshape(clocks, factor).sum(axis=1), ratio)
            record = 2 * found[fit.WORDS_SKIPPED:fit.WORDS_SKIPPED + count] / (factor * ratio ** 3) - 1
            rate = model.CLOCK / ratio
            rows.append((count, factor, symmetric_sndr(record, rate, fit.TONE, 5e3), sndr(record, rate, fit.TONE, 5e3)))
    return rows


def rate_table(parameters):
    """SNDR over each mode's band, for every rate and both edges modes, from the model's decimator."""
    rows = []
    for ratio in RATIOS:
        # the same 0.2 s of y at every rate keeps the 1 kHz tone on a 10 Hz bin
        words = fit.WORDS * fit.DECIMATION // ratio
        rate = model.CLOCK / ratio
        records = fit.tone_records(parameters, ratio=ratio, words=words)
        for edges, record in records.items():
            rows.append((ratio, rate, rate / 4, edges, sndr(record, rate, fit.TONE, rate / 4)))
    return rows


def resolution_plot(f0, rows, image, title):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    resolution = numpy.array([row[1] for row in rows])
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(resolution * 1e9, [row[2] for row in rows], "o-", label="model, periodic Hann window")
    span = numpy.geomspace(resolution.min(), resolution.max(), 50)
    axes.semilogx(span * 1e9, [law(f0, value) for value in span], "--", label=f"white time quantisation, f0 {f0 / 1e6:.3f} MHz")
    axes.set_xticks(resolution * 1e9, [f"{value * 1e9:g}" for value in resolution])
    axes.minorticks_off()
    axes.set_xlabel("sampler time resolution (ns)")
    axes.set_ylabel("in-band SNDR (dB)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(image, metadata={"Description": "Generated by python3 -m drawnasync.modes resolution (make model-resolution)"})


def main(argv):
    if argv == ["windows"]:
        print("words  samples a clock  symmetric window (dB)  periodic window (dB)")
        for count, factor, symmetric, periodic in window_table():
            print(f"{count:5d}  {factor:15d}  {symmetric:21.1f}  {periodic:20.1f}")
        return 0
    if len(argv) < 3 or argv[0] not in ("resolution", "rates"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    parameters = fit.load_parameters(argv[1])
    lines = []
    if argv[0] == "resolution":
        if len(argv) != 5:
            print(__doc__.strip(), file=sys.stderr)
            return 2
        f0, rows = resolution_sweep(parameters)
        lines += ["   * - samples a clock", "     - resolution (ns)", "     - SNDR, model (dB)", "     - white time quantisation (dB)"]
        for factor, resolution, measured, expected in rows:
            lines += [f"   * - {factor}", f"     - {resolution * 1e9:.3g}", f"     - {measured:.1f}", f"     - {expected:.1f}"]
        resolution_plot(f0, rows, argv[3], argv[4])
    else:
        rows = rate_table(parameters)
        lines += ["   * - decimation", "     - output rate (kS/s)", "     - band (kHz)", "     - edges", "     - SNDR, model (dB)"]
        for ratio, rate, band, edges, measured in rows:
            lines += [f"   * - {ratio}", f"     - {rate / 1e3:g}", f"     - {band / 1e3:g}", f"     - {edges}", f"     - {measured:.1f}"]
    table = [f".. generated by python3 -m drawnasync.modes {argv[0]} from {argv[1]}; do not edit", "",
             ".. list-table::", "   :header-rows: 1", ""] + lines
    with open(argv[2], "w") as handle:
        handle.write("\n".join(table) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
