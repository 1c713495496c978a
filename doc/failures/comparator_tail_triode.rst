Comparator tail in triode
=========================

Seen in the ``comparator`` bench: with the tail mirrored straight from the 2/2 bias diode, the tail
transistor left saturation at an input common mode of 0.73 V and the preamp lost gain.

Cause. The narrow, long bias diode needs a large gate overdrive, and the tail copied it, so its
saturation voltage was more than the lvt input pair leaves at that common mode.

Fix. The bias current is turned around once more into a wide diode (W = 20 um, L = 1 um), and the tail
is a 2x copy of that diode with a saturation voltage near 0.1 V. This costs a further 10 uA.
