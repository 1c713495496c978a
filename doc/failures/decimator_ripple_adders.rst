Decimator adders built as ripple chains
=======================================

Seen in the ``flow`` bench: the first routed decimator, with its integrators in two halves and one
41-bit comb subtraction a cycle, had a setup slack of -6.08 ns at the slow corner. The worst path ran
from ``integrator2.high[0]`` through six full-adder carries of 0.8 ns each and a row of half adders to
``integrator2.high[19]``. Synthesis had used 43 full adders and 441 half adders.

Cause. Two. Yosys's ``synth`` runs its own ``abc`` pass on the generic gates of the flow's Kogge-Stone
carry tree, and the flow's full-adder extraction that follows turns the result back into rows of
sky130_fd_sc_hd__fa and __ha cells. The high half was also written as a sum of three terms
(``high + high_in + carry``), which Yosys builds as a carry-save row of full adders ahead of the adder.

Fix. flow/config.mk sets ``SYNTH_ARGS = -noabc``. The flow's own ``abc`` mapping onto the library
still runs. The carry enters each part as the lowest bit of a sum one bit wider,
``{value, 1} + {in, carry}``, and the borrow of a comb likewise, so that every part is one adder of two
terms. With ``-noabc`` alone the slack at the slow corner rose to -0.95 ns, and the comb subtraction
was then the worst path (see decimator_pipeline_depth.rst).
