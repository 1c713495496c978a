Operating point with the comparator between its states
======================================================

Seen in the run logs of the ``top`` and ``mismatch`` benches: Newton's method and dynamic gmin stepping
fail, and true gmin stepping then finds an operating point with y and yb both between the rails
(1.09 V and 0.58 V at tt_1v80_27 with the old held input). In operating points of the zero-input
circuit at all five corners, nominal and with seven mismatch seeds each, ngspice never fell back to a
transient operating point ("Transient op started" does not occur in any log).

Cause. The loop has negative feedback at DC, so its only DC solution is the balanced one, with the
comparator at its threshold and the DAC switches half on. No DC solution has the latch set. With y
held low by ``.ic`` the integrators saturate and the comparator input reaches +1.79 V at tt_1v80_27,
far beyond the +50 mV that would keep y low. A ``.nodeset`` can therefore not move the operating point
to a set latch.

``.ic`` can force one, but then nothing holds the integrators. With y held low and the integrator
outputs held at vcm, both op-amps saturate, the loop starts far from its limit cycle, and the duty
cycle at tt_1v80_27 was 0.39 in the second period and reached 0.4999 only after ten. With the summing
nodes held at vcm as well, the op-amp outputs fell toward vss for about 0.7 us after release. Neither
was kept.

Fix. The balanced point is kept as the start of the transient, which is where the limit cycle grows
from. The benches no longer hold an input in it, and a 100 ns nudge at u = 0.025 moves the loop off it
in a known direction. The duty cycle is within 0.001 of 0.5 from the fourth period on at tt_1v80_27 and
ss_1v62_125, against the seventh after the held kick. The operating point is still reached through gmin
stepping. Nodesets at the balanced point made Newton's method converge on its own in 10 of the 40 cases
only, so none were added.

Later runs. The CI run of ddbd435 logged "Transient op started" and "Transient op finished
successfully" in ``top`` at ss_1v62_m40 and in 20 of its 60 mismatch samples (19 at ss_1v62_m40, 1 at
ss_1v62_125), after gmin and source stepping had failed. The statement above held only for the runs it
names. The whole-loop benches no longer solve an operating point. They start from the supply ramp with
``uic``, as the chip does, and the loop starts by itself (case 21 of doc/design_review.rst).
