Zero-input duty cycle read before the loop settled
==================================================

Seen in the ``top`` bench. The nominal circuit, without mismatch, gave a zero-input duty cycle of
0.5018 at tt_1v80_27 and 0.5055 at ss_1v62_125. Referred to the input that is about 9 mV, a third of
the 0.015 that the mismatch row allows.

Cause. The bench held the input at u = 0.25 for the first 0.5 us. The operating point balanced that
input with the DAC switches half on, and its release was a step of u = -0.25 that the loop had not
settled from when the measurement began 4 us later. The error roughly halves from one period to the
next (0.5676, 0.5311, 0.5148, 0.5070, 0.5032, 0.5015, 0.5007 and 0.5002 at tt_1v80_27), and the window
from 4.5 to 12.5 us kept that tail.

The circuit itself holds 0.5 closely. A 34 us run at tt_1v80_27 read 0.49995 over its last 20 us, and
a 44 us run at ss_1v62_125 read 0.49986 over its last 30 us. The first integrator's summing nodes
differ by under 10 uV on average, and the comparator's rise and fall delays, the y and yb skew, the DAC
switch edges and the resistors' voltage coefficient together move D by under 2e-4. No circuit change
was made.

Fix. The bench started at u = 0 with a short nudge, which gave 0.49993 at tt_1v80_27 and 0.50003 at
ss_1v62_125 (0.49993 to 0.50004 at every corner). The whole-loop benches now start from the supply
ramp with ``uic`` and no nudge, and every window opens after the 20 us start-up bound. The row
``duty_zero_nominal`` bounds the nominal \|D - 0.5\| at 0.003 at every corner.
