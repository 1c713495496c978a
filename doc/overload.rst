Overload recovery
=================

Beyond full scale (\|u\| > 1) no duty cycle of y can balance the input's charge on the first
integrator. y stops toggling, the first integrator ramps until an output reaches a rail, and the
second one winds up behind it. When the input returns within full scale, the loop must unwind both
integrators before the limit cycle returns. The recovery time and the time for which y stays still
were simulated on transistors at ss_1v62_m40 and ff_1v98_125, for an overload of u = +1.25 and
u = -1.25 (Vin = +-1.0 V differential) held for 10 us.

Testbench
---------

benches/overload.sp simulates the whole modulator in the harness of the ``top`` bench
(benches/modulator.spice). The modulator is the extraction of the drawn whole (its cells and its
wiring, capacitance only), which the layout key of adsm in signoff/drawnasync.toml selects, and the
sampler's flops are extracted from the kit's layout. The run starts from the supply ramp with
``uic``, the 200 MHz sampler clock is held low, the input is driven through 1 kOhm and the
references through 10 Ohm. The maximum step is 2 ns with ``trtol=1``, as in ``top``.

.. list-table::
   :header-rows: 1

   * - Time (us)
     - u
   * - 0 to 28.5
     - 0
   * - 28.5 to 38.5
     - +1.25
   * - 38.5 to 68.5
     - 0
   * - 68.5 to 78.5
     - -1.25
   * - 78.5 to 108.5
     - 0

Every input edge takes 10 ns. f0 is read before the first overload, as the mean over the whole
periods of 20.5 to 28.5 us, as in ``top``. python/drawnasync/post.py prints the figures below for
each sign, with the edge band of ``top`` (30 to 70 % of the supply). A period runs from one rising
edge of y to the next.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``recovery_p125_us``, ``recovery_m125_us``
     - time from the return to u = 0 (the end of the input's edge) to the start of the first of three
       consecutive periods that are each within 5 % of f0 and within 0.01 of D = 0.5. Only periods
       that start after the return and end before the next overload count.
   * - ``recovery_crossing_p125_us``, ``recovery_crossing_m125_us``
     - the same bound crossed by the per-period error, interpolated between whole periods as for
       the start-up crossing of ``top``
   * - ``edges_p125``, ``edges_m125``
     - edges of y while the input is beyond full scale
   * - ``dwell_p125_us``, ``dwell_m125_us``
     - longest time without an edge of y while the input is beyond full scale
   * - ``still_p125_us``, ``still_m125_us``
     - longest time between two edges of y that overlaps the overload, including its part after
       the return
   * - ``out1_low/high``, ``out2_low/high``
     - lowest and highest single-ended output of each integrator from the start of the overload to
       the recovery

The measurement fails when the input does not hold the stretches above, when the zero-input window
opens before the 20 us start-up bound, or when the loop does not recover before the next overload or
the end of the run.

Results
-------

The figures were printed by ``make overload``, run on the tree of commit aab5df1 with the overload
bench added (this deck, its measurement in python/drawnasync/post.py, its entry in
plots/drawnasync.toml and the target). The overload bench changes no circuit, and the GDS were drawn
from that tree. They come from the extracted drawn whole. Every run finished and every figure was
measured.

.. list-table::
   :header-rows: 1

   * - Corner
     - u
     - f0 (MHz)
     - Edges
     - Dwell (us)
     - Still (us)
     - Recovery (us)
     - Crossing (us)
     - out1 (V)
     - out2 (V)
   * - ss_1v62_m40
     - +1.25
     - 0.7875
     - 3
     - 7.42
     - 14.70
     - 15.06
     - 13.82
     - 0.004 to 1.574
     - 0.132 to 1.391
   * - ss_1v62_m40
     - -1.25
     - 0.7875
     - 2
     - 9.19
     - 14.90
     - 12.28
     - 11.50
     - 0.066 to 1.460
     - 0.386 to 1.135
   * - ff_1v98_125
     - +1.25
     - 1.2369
     - 3
     - 8.54
     - 14.84
     - 14.20
     - 14.10
     - 0.007 to 1.899
     - 0.003 to 1.963
   * - ff_1v98_125
     - -1.25
     - 1.2369
     - 2
     - 9.26
     - 15.40
     - 14.33
     - 13.83
     - 0.008 to 1.860
     - 0.004 to 1.962

y toggled two or three more times in the first 0.7 to 2.6 us of each overload and then stayed at the
overload's level. The first integrator clipped every time, with one output within 0.07 V of a rail,
and at ff_1v98_125 the second integrator's outputs reached both rails too. After the return, y stayed
still for another 5.7 to 7.3 us while the second integrator unwound, and in that time the first one
swung through zero towards its other rail. The loop then regained its cycle with a duty error that
fell about 2.2 times per period at ss_1v62_m40. The loop recovered in 12.3 to 15.1 us, about 10 to 18
zero-input periods. y was still for 14.7 to 15.4 us at a time, several times the longest high time
inside full scale (about 3.2 us at u = 0.8 at ss_1v62_m40, from f/f0 = 1 - u^2).

The whole-period recovery moves in steps of a period. At ss_1v62_m40 and u = +1.25, the period
that starts 13.8 us after the return had an error of 1.02 times the bound, so a small change can
move that figure by 1.27 us, while the interpolated crossing moves smoothly.

The figures also depend on the phase of the limit cycle at which the overload begins. In a first
version of the deck with 20 us at u = 0 between the overloads, the +1.25 figures were the same and
the -1.25 recovery read 11.58 us at ss_1v62_m40 and 14.57 us at ff_1v98_125, against 12.28 and
14.33 us here. Each figure is therefore one sample of the entry phase, and the recovery can differ by
at least 0.7 us from one overload to the next.

Time step
---------

The same target ran the deck at ss_1v62_m40 with a quarter of the maximum step (``--at tmax=5e-10``).

.. list-table::
   :header-rows: 1

   * - Figure
     - 2 ns
     - 0.5 ns
   * - f0 (MHz)
     - 0.78747
     - 0.78685
   * - recovery_p125_us
     - 15.059
     - 15.079
   * - recovery_crossing_p125_us
     - 13.821
     - 13.860
   * - recovery_m125_us
     - 12.275
     - 12.427
   * - recovery_crossing_m125_us
     - 11.499
     - 11.562
   * - dwell_p125_us
     - 7.423
     - 7.363
   * - dwell_m125_us
     - 9.185
     - 9.152
   * - still_p125_us
     - 14.704
     - 14.651
   * - still_m125_us
     - 14.900
     - 14.940

Every recovery figure moved by at most 0.15 us, an eighth of a period and less than the spread with
the entry phase, and the edge counts stayed the same. The 2 ns step is kept.

Running
-------

The configuration plots/drawnasync.toml, kept outside signoff/ so that CI does not run it, holds the
``overload`` bench. ``make overload`` runs ``signoff sim`` at ss_1v62_m40 and ff_1v98_125 one after
the other, beside the quarter-step run at ss_1v62_m40, so two runs go at a time. Each run has its
own folder (build/signoff/plots-overload-NAME.sim.overload/) and log (build/overload/NAME.log),
with the processor time of the run. The target prints the figures of every run and fails if a run
failed or printed no recovery.

.. list-table::
   :header-rows: 1

   * - Run
     - Processor time (s)
   * - ss_1v62_m40
     - 155.0
   * - ff_1v98_125
     - 159.1
   * - ss_1v62_m40 at 0.5 ns
     - 459.8
