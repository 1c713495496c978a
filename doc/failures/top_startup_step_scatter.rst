Start-up crossing of the whole loop moved with the time step
============================================================

Seen in ``make steps`` on the extracted whole of the third floorplan, with the DAC switches in the
comparator's corner. At tt_1v80_27 the interpolated start-up crossing of ``top`` read 14.589 us at
the deck's 1 ns maximum step and 13.389 us at a quarter of it. That is a move of 1.2 us, against a
tenth of the row's margin of 0.44 us. At ss_1v62_m40 it moved 0.058 us against 0.106 us. Every other
figure of ``top``, ``mismatch`` and ``sampler`` stayed within its tenth.

Cause. The start-up is read from each period's frequency and duty cycle against bounds of 0.01 and
0.001, and 0.001 of a 1 us period is 1 ns. At the quarter step the relative error fell geometrically
from period to period: 1.83, 0.87, 0.41, 0.20. At 1 ns it ran 1.78, 0.96, 1.02, 0.06, 0.04, 0.08,
0.19. That is a numerical scatter of up to about half the duty bound, which put a period just outside
the bound and moved the whole-period figure and its interpolated crossing by a period. The layout was
not the cause, since the same circuit converged at the finer step. ngspice's default
truncation-error tolerance (trtol 7) lets the step grow on the integrators' slow ramps, and the
comparator's threshold crossings are timed from those ramps.

Fix. ``top`` sets ``.options trtol=1``. On the same extraction the crossing then read 13.404 us at
1 ns against 13.398 us at 0.25 ns at tt_1v80_27, and 17.852 against 17.836 us at ss_1v62_m40, and f0
moved 0.0004 MHz. With that tolerance, however, ``make sim`` took 187 s at ff_1v98_m40, over its 3
minutes a corner, so the maximum step was tried at 2 ns with the option set, and kept: there the
crossing read 13.380 us against 13.378 us at 0.5 ns at
tt_1v80_27 and 17.855 against 17.830 us at ss_1v62_m40, f0 moved 0.0006 MHz, and a run at
ff_1v98_m40 took 134 s of wall time beside four others. A 0.5 ns step with the default tolerance was
also tried. Its crossing read 13.395 us at tt_1v80_27 and 17.823 us at ss_1v62_m40, but the run at
ss_1v62_m40 took 249 s of processor time. The ``make steps`` table in the datasheet is from the runs at
2 ns and 0.5 ns with the option set.
