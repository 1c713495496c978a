Top bench read the zero input twice
===================================

Seen in the first ``top`` run at tt_1v80_27: the measurement stopped with "the input sits at u = 0 in 2
stretches, one expected".

Cause. The input steps from u = +0.5 to u = -0.5 with a 10 ns edge, and a few time points of that
edge fall inside the 5 mV window around zero, so they formed a second stretch at u = 0.

Fix. A stretch counts only when the input stays at its level for at least 1 us. A test case with
such an edge was added to the measurement's tests.
