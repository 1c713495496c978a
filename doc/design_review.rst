Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the worst
corner. A second reading of the plan and the specification added one case on the bias start-up. Each
case that held is listed below with the change it caused and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - A preamp with a cross-coupled PMOS load swings only from about 1.0 to 1.8 V, so an inverter
       behind it reads a one in both states and y never toggles.
     - high
     - An output stage between the preamp and the inverters restores a rail-to-rail swing.
     - ``comparator`` bench, rows ``comparator_high`` and ``comparator_low`` at every corner
   * - 2
     - With the preamp tail taken from a beta multiplier the hysteresis follows 1/(mu Cox R), and f0
       reaches 1.6 MHz at ff_1v98_m40 and 0.63 MHz at ss_1v62_125.
     - high
     - The preamp tail is set by a constant-overdrive replica referred to the 0.4 V reference, so the
       hysteresis does not follow mobility or resistance.
     - ``top`` bench, row ``limit_cycle`` at all five corners; ``comparator`` bench prints ``vh_mv``
   * - 3
     - A pfet_01v8_lvt input pair at 0.8 V common mode leaves under 0.1 V for its tail at ss and -40 C.
     - medium
     - Every input pair (both op-amps, both CMFB amplifiers, the preamp) is nfet_01v8_lvt.
     - ``loop1`` and ``loop2`` print ``tail_margin_mv``; row ``opamp1_tail_headroom``
   * - 4
     - A comparator delay measured with an input step is shorter than the delay seen in the loop,
       where the input ramps at about 0.5 V/us, and a 12 ns error uses up the model's 5 % budget.
     - medium
     - The comparator bench measures hysteresis and delay from ramps at the loop slope and at half of
       it, with the DAC switches and the sampler's flop as load.
     - ``comparator`` bench (``delay_ns``, ``delay_half_ns``); the model's fit is not built yet
   * - 5
     - The start-up figure passes a bias stuck at zero current, whose final value is reached at once,
       and a start-up branch that never turns off.
     - high
     - Settling is judged against the running current of a separate operating point, the running
       current must lie within 50 % of design, and the start-up branch must carry under 1 % of the
       bias current once running.
     - ``startup`` bench; rows ``bias_startup``, ``bias_running_current`` and ``bias_startup_leak``
   * - 6
     - The R and C spread is +30 %/-24 %; with a 25 % hysteresis spread and 20 ns of delay f0 spans
       2.87:1 against the 2.5:1 window.
     - high
     - As for case 2, with R4 = 230 kOhm to centre f0 near 0.94 MHz.
     - ``top`` bench at ff_1v98_m40 and ss_1v62_125
   * - 7
     - A 200 MHz clocked flop in every transient costs about 5000 time points per microsecond, which
       puts the 60 mismatch runs and the whole CI near its time limit.
     - medium
     - The mismatch bench keeps the flop as a load with its clock held low, starts from the operating
       point and measures 8 periods after 3. Only ``top`` runs the clock.
     - ``mismatch`` bench; CI prints its wall time
   * - 8
     - Three chained 41-bit comb subtractions in one 5 ns cycle miss setup by about 6 ns at the slow
       corner.
     - medium
     - One comb subtraction per clock after the decimation strobe, with the output word registered.
     - not built yet (decimator and flow)
   * - 9
     - A start-up device too weak at ss_1v62_m40 leaves the beta multiplier in its zero-current state.
       A 1 us supply ramp injects enough current through gate capacitance to start the loop anyway,
       while a 10 ms ramp does not, so a fast ramp alone hides the fault.
     - high
     - The start-up bench runs a 1 us and a 10 ms supply ramp at every corner and reports the slower,
       against the running current of a separate operating point.
     - ``startup`` bench, row ``bias_startup``
