Model SNDR read the window's leakage
====================================

Seen on the model with ideal blocks (``python3 -m drawnasync.modes windows``, which runs the ideal
model with y sampled k times in each 5 ns clock, sums the k samples into a plain sinc-cubed filter by
10000 and reads the record through both windows). The in-band SNDR of the -6 dBFS 1 kHz tone rose by less than
the 6 dB a halving of the sampler's time step should give, and stopped near 71 dB however fine the
sampling: 59.7, 64.8, 69.4 and 71.1 dB with y sampled 1, 2, 4 and 10 times in each 5 ns. Doubling the
record from 400 to 800 words moved the last figure to 75.2 dB, which leakage does and noise does not.

Cause. ``power_spectrum`` windowed the record with ``numpy.hanning``, the symmetric Hann window of
length N, whose period is N - 1 samples. Its zeros fall between the bins of an N-point DFT, so a
coherent tone leaks into every bin, at about -63 dBc two bins away from a tone on bin 20 of 400, and
the leakage counted as noise.

Fix. The record takes the periodic Hann window, ``numpy.hanning(N + 1)[:-1]``, with the same power
scaling. A coherent tone then stays in three bins. The same records read 60.1, 66.1, 72.9 and 79.4 dB, and
79.1 dB at k = 10 with 800 words.
tests/test_spectrum.py holds a 400-word coherent sine with seeded white noise 90 dB below it, whose
in-band figure (93.5 dB expected) must read within 3 dB. With the symmetric window the test reads
71.7 dB and fails, and a second test asserts that the symmetric window reads the same record more than
15 dB low. Every SNDR figure of the README and the datasheet comes from the periodic window.
