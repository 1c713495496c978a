Transfer
========

The modulator carries its input in the duty cycle of y, D = (1 + u)/2 with u = Vin/0.8 V, and its
limit-cycle frequency falls with the input roughly as f/f0 = 1 - u^2, where f0 is the frequency at
u = 0. Both were simulated on transistors at 17 inputs from u = -0.8 to +0.8 in steps of 0.1.

.. image:: transfer.png

Testbench
---------

benches/transfer.sp simulates the whole modulator in the harness of the ``top`` bench
(benches/modulator.spice). Both op-amps are the extracted layout of the ``opamp`` cell, which the
``[[cell]]`` layout key of signoff/drawnasync.toml selects. The comparator, DAC switches, bias and the
sampler's flops are schematics with their estimated wire capacitance. The 200 MHz sampler clock is held
low, so the flops load y without switching.

Each run started from the loop's balanced operating point at u = 0, and the nudge of the ``top`` bench
(u = 0.025 from 10 to 120 ns) started the limit cycle. At 0.5 us the input stepped to u with a 10 ns edge.
The bench has since been changed to start from the supply ramp with ``uic`` and to step at the 20 us
start-up bound, and the cells other than the op-amp have been drawn. The sweep below was not run again
after those changes.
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
writes build/transfer/table.csv. The target fails if any point failed.

Results
-------

The table was printed by ``make -j3 transfer`` on commit cb426bd at tt_1v80_27, three points at a time
with one ngspice thread each, and the plots were written by ``make plots`` from the same runs. Both
had PYTHON set to a virtual environment with numpy and matplotlib. Every point settled and
oscillated, and no integrator clipped. A point took 26 to 38 s (longest at u = +0.8), and the whole
sweep 3 min 8 s.

.. list-table::
   :header-rows: 1

   * - u
     - D
     - D - (1+u)/2
     - f (MHz)
     - f/f0
     - 1 - u^2
   * - -0.8
     - 0.10074
     - +0.00074
     - 0.3587
     - 0.363
     - 0.36
   * - -0.7
     - 0.15066
     - +0.00065
     - 0.5068
     - 0.513
     - 0.51
   * - -0.6
     - 0.20061
     - +0.00061
     - 0.6353
     - 0.643
     - 0.64
   * - -0.5
     - 0.25045
     - +0.00045
     - 0.7430
     - 0.752
     - 0.75
   * - -0.4
     - 0.30038
     - +0.00038
     - 0.8314
     - 0.841
     - 0.84
   * - -0.3
     - 0.35027
     - +0.00027
     - 0.9000
     - 0.910
     - 0.91
   * - -0.2
     - 0.40019
     - +0.00019
     - 0.9496
     - 0.961
     - 0.96
   * - -0.1
     - 0.45005
     - +0.00005
     - 0.9798
     - 0.991
     - 0.99
   * - 0.0
     - 0.49999
     - -0.00001
     - 0.9886
     - 1.000
     - 1.00
   * - +0.1
     - 0.54994
     - -0.00006
     - 0.9786
     - 0.990
     - 0.99
   * - +0.2
     - 0.59969
     - -0.00031
     - 0.9493
     - 0.960
     - 0.96
   * - +0.3
     - 0.64968
     - -0.00032
     - 0.8992
     - 0.910
     - 0.91
   * - +0.4
     - 0.69959
     - -0.00041
     - 0.8324
     - 0.842
     - 0.84
   * - +0.5
     - 0.74949
     - -0.00051
     - 0.7428
     - 0.751
     - 0.75
   * - +0.6
     - 0.79937
     - -0.00063
     - 0.6354
     - 0.643
     - 0.64
   * - +0.7
     - 0.84928
     - -0.00072
     - 0.5063
     - 0.512
     - 0.51
   * - +0.8
     - 0.89928
     - -0.00072
     - 0.3584
     - 0.362
     - 0.36

D follows (1 + u)/2 within 0.00075 over the whole range. The difference is a gain error of about
-0.0009 u with no measurable offset, so the slope of D against u is 0.4991 in place of 0.5. The
bench's 1 kOhm source resistance in series with R1 and the DAC switches' on-resistance in series with
R2 each weaken their path by a share of this size. Which of them dominates was not traced. f/f0 lies
within 0.003 of 1 - u^2 at every point, and above it by that much at u = +-0.8.

The first integrator has its widest swing at u = +-0.8, where its outputs span 0.42 to 1.12 V, so 0.22 V
is left to the clipping bound. The second integrator's outputs stay between 0.73 and 0.81 V at every
input.

Plots
-----

``make plots`` runs the ``bode1`` bench and then python/drawnasync/plots.py, which writes the three
plots of this page from the outputs in build/. It needs a finished ``make transfer`` and matplotlib,
which CI does not install, so neither target is part of CI.

.. image:: limit_cycle.png

The zero-input limit cycle at tt_1v80_27 is taken from the u = 0 point of the sweep, four periods after
the loop has settled. The first integrator's differential output is a triangle of about 250 mV peak to
peak. The second one, at the comparator's input, turns at about +-55 mV, just past the 50 mV half
hysteresis, and both show a short spike where y switches the DACs.

.. image:: loop_gain.png

The first op-amp's differential loop gain in its integrator, from the extracted layout at tt_1v80_27,
is measured by the Middlebrook double injection of benches/loop_gain.spice. The ``bode1`` bench
includes benches/loop1.sp unchanged and only writes the loop gain to a file, so it prints the same
figures as ``loop1``. The loop crosses 0 dB at 28.3 MHz with a phase margin of 70.7 deg, the
``pm_deg`` that the bench prints there. The loop gain rises up to the op-amp's dominant pole near 5 kHz
because the feedback through C1 vanishes towards DC, and it stays flat up to the corner of C1 with R1
and R2 in parallel, near 200 kHz.
