"""In-band SNDR of a sampled sine."""

import numpy


def power_spectrum(samples):
    """One-sided power spectrum with a Hann window, scaled so that a sine of amplitude A sums to A^2/2."""
    samples = numpy.asarray(samples, dtype=numpy.float64)
    if samples.ndim != 1 or len(samples) < 64:
        raise ValueError(f"at least 64 samples in one dimension are needed, not {samples.shape}")
    if not numpy.all(numpy.isfinite(samples)):
        raise ValueError("the samples hold values that are not finite")
    window = numpy.hanning(len(samples))
    spectrum = numpy.abs(numpy.fft.rfft((samples - samples.mean()) * window)) ** 2
    spectrum *= 2 / (numpy.sum(window) ** 2 * 1.5)
    spectrum[0] /= 2
    return spectrum


def sndr(samples, rate, tone, band, spread=3):
    """Signal to noise and distortion in dB, from DC to the band edge.

    The tone's power is summed over its bin and `spread` bins on each side, and so is the leakage of
    DC; every other bin up to the band edge counts as noise and distortion.
    """
    if not 0 < tone < band <= rate / 2:
        raise ValueError(f"the tone ({tone} Hz) must lie inside the band ({band} Hz), below half the rate ({rate} Hz)")
    spectrum = power_spectrum(samples)
    resolution = rate / len(samples)
    centre = int(round(tone / resolution))
    if abs(centre * resolution - tone) > 0.01 * resolution:
        raise ValueError(f"the tone ({tone} Hz) is not on a bin of {resolution} Hz")
    last = int(band / resolution)
    if centre - spread <= spread or centre + spread > last:
        raise ValueError("the record is too short to separate the tone from DC and the band edge")
    signal = spectrum[centre - spread:centre + spread + 1].sum()
    noise = spectrum[spread + 1:centre - spread].sum() + spectrum[centre + spread + 1:last + 1].sum()
    if noise <= 0:
        raise ValueError("no noise in the band, the record cannot be a measurement")
    return 10 * numpy.log10(signal / noise)


def plot(record, image, title):
    """Writes the spectrum that the model bench saved as a small PNG (matplotlib, Agg)."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    data = numpy.load(record)
    frequency, power = data["frequency"], data["power"]
    figure, axes = pyplot.subplots(figsize=(8, 4.5), dpi=100)
    axes.plot(frequency[1:] / 1e3, 10 * numpy.log10(numpy.maximum(power[1:], 1e-20)), linewidth=0.8)
    axes.axvline(5, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dB re full scale)")
    axes.set_title(f"{title}, in-band SNDR {float(data['sndr_db']):.1f} dB")
    axes.set_xlim(0, frequency[-1] / 1e3)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(image)


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m drawnasync.spectrum RECORD.npz IMAGE.png TITLE")
    plot(*sys.argv[1:])
