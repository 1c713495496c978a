Model comparator fit outside the comparator bench's window
==========================================================

Seen in the ``model`` bench with the comparator's feedback level on vrefh (the planted fault
tests/faults/comparator_level.patch): the first fit read Vh, offset and delay from the ``comparator``
bench, and the fit stopped with a delay of 0 ns at the loop slope and -2.9 ns at half of it.

Cause. The ``comparator`` bench finds the static thresholds on slow ramps that cover only 35 to 65 mV,
and times its delays from those thresholds. A Vh of 130 mV is crossed on the fast part of the stimulus,
so the thresholds took up the delay and the delays came out as zero. The same reading would also
misjudge a comparator whose Vh sits just outside the window at a corner.

Fix. The model takes the comparator from a deck of its own, benches/comparator_ramps.sp: one triangle
of +-0.3 V at the loop's slope and one at half of it, with the real load. The level where y switches on
a ramp of slope S is Vh + S tau, so the two levels give Vh and tau without a static threshold, over any
Vh up to 0.3 V. With the fault the fit gives Vh = 125 mV, and the model's f0 of 0.413 MHz agrees with
the transistors' within 0.02 % at tt_1v80_27. The ``comparator`` bench keeps its window, because its
hysteresis row has to fail outside it.
