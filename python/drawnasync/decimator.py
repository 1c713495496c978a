"""Bit- and cycle-exact model of the sampler and sinc-cubed decimator in rtl/."""

import numpy

RATIO = 10000
WIDTH = 41
MASK = (1 << WIDTH) - 1

# the m-th decimated total holds the bits up to clock m RATIO - LATENCY, behind the two
# sampler flops and the three integrators
LATENCY = 5

# each integrator and comb works in PARTS parts, each part one clock behind the one below
PARTS = 3

# valid shows the m-th word after clock m RATIO + OUTPUT_DELAY: part p of comb c works at
# clock m RATIO + c - 1 + p, and the output register takes the word one clock after the last
OUTPUT_DELAY = PARTS + 2


def check_bits(bits):
    """The bits as a one-dimensional array, or ValueError if they are not all 0 or 1."""
    if not isinstance(bits, numpy.ndarray):
        raise ValueError("bits must be a numpy array")
    if bits.ndim != 1:
        raise ValueError(f"bits must be one-dimensional, not of shape {bits.shape}")
    if bits.dtype.kind not in "biu":
        raise ValueError(f"bits must be integers or booleans, not {bits.dtype}")
    if bits.size and (bits.min() < 0 or bits.max() > 1):
        raise ValueError("bits must be 0 or 1")
    return bits


def word_count(clocks):
    """Number of words that valid presents within the given number of clocks after reset."""
    return max(0, (clocks - 1 - OUTPUT_DELAY) // RATIO)


def valid_cycles(count):
    """Clock index, counted from the first edge after reset, after which valid shows each word."""
    return RATIO * numpy.arange(1, count + 1, dtype=numpy.int64) + OUTPUT_DELAY


def decimate(bits):
    """Output words of the RTL for y sampled at each rising clock edge after reset."""
    bits = check_bits(bits)
    count = word_count(bits.size)

    # integrators, modulo 2**64 and so modulo 2**WIDTH as well
    integrated = numpy.cumsum(bits, dtype=numpy.uint64)
    numpy.cumsum(integrated, out=integrated)
    numpy.cumsum(integrated, out=integrated)

    # decimation
    decimated = integrated[RATIO * numpy.arange(1, count + 1) - LATENCY]

    # combs, with the delays reset to zero
    words = decimated
    for _ in range(3):
        words = numpy.diff(words, prepend=numpy.uint64(0))

    return (words & numpy.uint64(MASK)).astype(numpy.int64)
