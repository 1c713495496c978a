Transfer
========

The modulator carries its input in the duty cycle of y, D = (1 + u)/2 with u = Vin/0.8 V, and its
limit-cycle frequency falls with the input roughly as f/f0 = 1 - u^2, where f0 is the frequency at
u = 0. Both were simulated on transistors at 17 inputs from u = -0.8 to +0.8 in steps of 0.1.

.. image:: transfer.png

Testbench
---------

benches/transfer.sp simulates the whole modulator in the harness of the ``top`` bench
(benches/modulator.spice). The modulator is the extraction of the drawn whole (its cells and its
wiring, capacitance only), which the layout key of adsm in signoff/drawnasync.toml selects, and the
sampler's flops are extracted from the kit's layout. The 200 MHz sampler clock is held low, so the
flops load y without switching, and the maximum step is 2 ns, at which the D and f of ``top`` moved
by less than a tenth of their margins against 0.5 ns.

Each run starts from the supply ramp with ``uic`` at u = 0, and at the 20 us start-up bound the input
steps to u with a 10 ns edge.
The step settles with a time constant of R1 C1 R3/R4, 1.4 us at tt, so the first 12 us after it are
not read. The window that follows lasts 12 us/(1 - u^2), which holds 10 to 11 whole periods at every
input. D and f are the means over the whole periods in that window, read by ``frequency_and_duty`` of
python/drawnasync/square.py with the edge band of the ``top`` bench (30 to 70 % of the supply). f/f0
uses the u = 0 point of the same sweep.

A point fails when the window holds fewer than 8 whole periods (the loop has stopped or slowed), or when
an output of either integrator comes within 0.2 V of a rail after the step (the integrator clips).

The configuration plots/drawnasync.toml includes signoff/drawnasync.toml and adds the ``transfer`` and
``bode1`` benches. It is kept outside signoff/, so CI does not run it. ``make transfer`` runs one
``signoff sim`` for each point with ``--at uin=U`` and ``-D run=uNAME``, so every point has its own run
folder (build/signoff/plots-uNAME.sim.transfer/), and keeps a log for each point with its wall time in
build/transfer/. python/drawnasync/transfer.py prints the figures of each run and the table below, and
writes build/transfer/table.csv and the commit checked out (build/transfer/commit), which the title
of the transfer plot names. The target fails if any point failed.

Results
-------

The table was printed by ``make -j2 transfer`` at tt_1v80_27 on the working tree of commit aab5df1,
whose uncommitted changes left the circuit and its GDS unchanged, with the extracted drawn whole and
one ngspice thread a point. The plots were written by ``make plots`` from the same runs. Every point
settled and oscillated, and no integrator clipped. A point took 56 to 82 s of wall time, with two
points running at a time. Every figure of the table equals that of the sweep made before commit
c17fa9c on the same circuit.

.. list-table::
   :header-rows: 1

   * - u
     - D
     - D - (1+u)/2
     - f (MHz)
     - f/f0
     - 1 - u^2
   * - -0.8
     - 0.10070
     - +0.00070
     - 0.3584
     - 0.362
     - 0.36
   * - -0.7
     - 0.15060
     - +0.00060
     - 0.5070
     - 0.512
     - 0.51
   * - -0.6
     - 0.20058
     - +0.00058
     - 0.6344
     - 0.641
     - 0.64
   * - -0.5
     - 0.25045
     - +0.00045
     - 0.7433
     - 0.751
     - 0.75
   * - -0.4
     - 0.30032
     - +0.00032
     - 0.8318
     - 0.840
     - 0.84
   * - -0.3
     - 0.35028
     - +0.00028
     - 0.9012
     - 0.910
     - 0.91
   * - -0.2
     - 0.40016
     - +0.00016
     - 0.9504
     - 0.960
     - 0.96
   * - -0.1
     - 0.45002
     - +0.00002
     - 0.9805
     - 0.990
     - 0.99
   * - 0.0
     - 0.49998
     - -0.00002
     - 0.9902
     - 1.000
     - 1.00
   * - +0.1
     - 0.54986
     - -0.00014
     - 0.9793
     - 0.989
     - 0.99
   * - +0.2
     - 0.59988
     - -0.00012
     - 0.9509
     - 0.960
     - 0.96
   * - +0.3
     - 0.64970
     - -0.00030
     - 0.9019
     - 0.911
     - 0.91
   * - +0.4
     - 0.69962
     - -0.00038
     - 0.8320
     - 0.840
     - 0.84
   * - +0.5
     - 0.74960
     - -0.00040
     - 0.7435
     - 0.751
     - 0.75
   * - +0.6
     - 0.79939
     - -0.00061
     - 0.6338
     - 0.640
     - 0.64
   * - +0.7
     - 0.84935
     - -0.00065
     - 0.5060
     - 0.511
     - 0.51
   * - +0.8
     - 0.89927
     - -0.00073
     - 0.3582
     - 0.362
     - 0.36

D follows (1 + u)/2 within 0.00073 over the whole range. The difference is mostly a gain error, and
the slope of D against u fitted over the sweep is 0.4991 in place of 0.5, with an offset of -0.00001.
The bench's 1 kOhm source resistance in series with R1 and the DAC switches' on-resistance in series
with R2 each weaken their path by a share of this size. Which of them dominates was not traced. f/f0
lies within 0.002 of 1 - u^2 at every point. Its error is largest towards both ends of the range
(+0.0020 at u = -0.7 and +0.0018 at +0.8) and scatters by about 0.001 between neighbouring points.

The first integrator has its widest swing at u = +-0.8, where its outputs span 0.42 to 1.12 V, so 0.22 V
is left to the clipping bound. The second integrator's outputs stay between 0.73 and 0.81 V at every
input.

Plots
-----

``make plots`` runs the ``bode1`` bench and then python/drawnasync/plots.py, which writes the three
plots of this page from the outputs in build/. It needs a finished ``make transfer`` and matplotlib,
which CI does not install, so neither target is part of CI. The transfer plot draws D and f/f0 over
their laws, and below each its error against the law on a scale of its own.

.. image:: limit_cycle.png

The zero-input limit cycle at tt_1v80_27 is taken from the u = 0 point of the sweep, four periods from the
start of the window that the sweep reads (32 us). The first integrator's differential output is a triangle of about 250 mV peak to
peak. The second one, at the comparator's input, turns at about +-55 mV, just past the 50 mV half
hysteresis, and both show a short spike where y switches the DACs.

.. image:: loop_gain.png

The first op-amp's differential loop gain in its integrator, from the extracted layout at tt_1v80_27,
is measured by the Middlebrook double injection of benches/loop_gain.spice. The ``bode1`` bench
includes benches/loop1.sp unchanged and only writes the loop gain to a file, so it prints the same
figures as ``loop1``. The loop crosses 0 dB at 26.5 MHz with a phase margin of 67.0 deg, the
``pm_deg`` that the bench printed there (67.011 deg) in the ``make plots`` run on the working tree of
commit aab5df1. The loop gain rises up to the op-amp's dominant pole near 5 kHz because the feedback
through C1 vanishes towards DC, and it stays flat up to the corner of C1 with R1 and R2 in parallel,
near 200 kHz.
