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
     - The hysteresis is set by resistive positive feedback around the preamp, Vh = vrefl Rin/Rf, so
       it follows neither mobility nor the absolute resistance (see the comparator change below).
     - ``top`` bench, row ``limit_cycle`` at all five corners; row ``comparator_hysteresis``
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
       The two carry-saved halves of the plan still missed setup by 0.55 ns at ss_100C_1v60 with the
       5 % derate, so every integrator and comb is built in three parts with registered carries
       (doc/failures/decimator_pipeline_depth.rst).
     - ``flow`` bench, rows flow_setup_slack_slow and flow_setup_slack_fast; ``decimator`` bench bit
       for bit against the model's decimator
   * - 9
     - A start-up device too weak at ss_1v62_m40 leaves the beta multiplier in its zero-current state,
       and a single supply ramp can hide it. The case expected the fast ramp to start a dead core
       through gate capacitance. With the start-up injector disabled it was the other way round at tt
       and ff_1v98_m40, where the 10 ms ramp started the core from leakage and the 1 us ramp did not.
     - high
     - The start-up bench runs a 1 us and a 10 ms supply ramp at every corner and reports the slower,
       against the running current of a separate operating point. The disabled injector is kept as a
       planted fault (tests/faults/dead_startup.patch), which fails at four of the five corners.
       At ff_1v98_125 leakage starts even the disabled core within 1 us.
     - ``startup`` bench, row ``bias_startup``, fault ``dead_startup``

Comparator change
-----------------

The plan set the hysteresis with the preamp's cross-coupled load and a constant-overdrive tail. The
built comparator sets it instead with a resistor ratio: each input reaches the preamp gate through
50 kOhm, and 400 kOhm runs from that gate to a level that y switches between vss and vrefl, so the
half hysteresis at the pins is 0.4 V x 50/400 = 50 mV. The cross-coupled load stays at 0.75 of the diode
width and adds gain only. Vh then spreads by 0.5 % over the five corners, where a tail-current scheme
still depends on how well the replica tracks the input pair.

This change was reviewed in the same way as the plan, by working cases through the schematic. The
resistive load that the comparator puts on integrator 2 (0.9 uA steps per side), its load on vrefl, the
preamp's input range at ss_1v62_m40 and the overlap of y and yb showed no fault. The cases below held.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 10
     - The planned comparator fault, cross-coupled load widths swapped, no longer removes the
       hysteresis in this comparator. The preamp then latches by itself, Vh rises to about 54 mV and f0
       at ss_1v62_125 falls from 0.745 to 0.649 MHz, so every row still passes.
     - medium
     - The slip to plant is the feedback level tied to vrefh in place of vrefl, which gives Vh near
       130 mV and moves the model's f0.
     - not built yet (planted faults)
   * - 11
     - No row held the comparator's hysteresis or delay, and a misread threshold made ``delay_ns``
       print 0, which a bound on the maximum alone would pass.
     - medium
     - Rows on ``vh_mv`` (45 to 55 mV) and ``delay_ns`` (1 to 40 ns) at every corner.
     - rows ``comparator_hysteresis`` and ``comparator_delay``
   * - 12
     - The ``loop2`` bench loaded integrator 2 with a capacitor only, while the comparator puts
       450 kOhm per side on it. At ss_1v62_125 that costs about 1.6 dB of gain.
     - low
     - The bench now carries the comparator's input resistors to both feedback levels.
     - ``loop2`` bench

Review of the first landing
---------------------------

The modulator as first landed on transistors was reviewed in the same way, by working cases through
its benches and their figures. The cases below held. Each was fixed at its cause and is covered by the
run named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 13
     - The ``loop1``, ``loop2`` and ``comparator`` benches biased their cell from an ideal 10 uA
       source, while the bias cell delivers 6.05 uA at ss_1v62_m40 and 13.3 uA at ff_1v98_125. Their
       figures described another circuit. Fed from the bias cell, op-amp 1's unity-gain frequency at
       ss_1v62_125 reads 21.6 MHz instead of 24.6 MHz, and the comparator delay at ss_1v62_m40 reads
       12.4 ns instead of 10.5 ns (schematic).
     - medium
     - Each block bench instantiates the bias cell at its corner, with the cell's other outputs
       into the diodes that they feed. The loop benches print the bias current (``bias_ua``), and the
       tail's saturation voltage is read from a replica fed by the same cell.
     - ``loop1``, ``loop2`` and ``comparator`` benches at every corner
   * - 14
     - The nominal zero-input duty cycle read 0.5018 at tt_1v80_27 and 0.5055 at ss_1v62_125, a third
       of the mismatch budget before any mismatch. The cause was the bench's start, not the circuit.
       The input was held at u = 0.25 in the operating point, and its release was a step that the loop
       had not settled from when the window opened. In long runs the circuit settles to 0.49995 (tt)
       and 0.49986 (ss_1v62_125).
     - medium
     - The ``top`` and ``mismatch`` benches start at u = 0 and leave the operating point with a 100 ns
       nudge at u = 0.025. A project row bounds the nominal \|D - 0.5\| at 0.003 at every corner.
     - ``top`` bench, row ``duty_zero_nominal``; doc/failures/zero_input_settling.rst
   * - 15
     - The duty cycles at u = +0.5 and -0.5 were read from 4 us after each input step, while a step
       settles with a time constant of R1 C1 R3/R4 (1.4 us, 1.8 us at high RC). At ss_1v62_125 they
       read 0.7447 and 0.2591, and at the crossing ff_rchigh_1v98_125 the second reached 0.2632.
     - medium
     - The stretches at +0.5 and -0.5 last 18 us, and each figure is read over the last 8 us. At
       ss_1v62_125 the duty cycles now read 0.7495 and 0.2505.
     - ``top`` bench; test ``test_top_reads_the_settled_end_of_each_stretch``
   * - 16
     - The operating point of ``top`` and ``mismatch`` was taken for ngspice's transient fallback,
       which can leave the comparator's latch half set in a sample. ngspice in fact reaches it through
       gmin stepping, and the loop has negative feedback at DC, so its only DC solution is the balanced
       one with the comparator at its threshold. A ``.nodeset`` on y cannot move it, and ``.ic`` on y
       saturates both integrators.
     - low
     - No nodeset was added. The balanced point is the start of the transient, and the nudge of case
       14 leaves it in a known direction. In 30 mismatch samples at ss_1v62_125 the operating point
       converged by gmin stepping in every one. This did not hold in later runs, and the benches no
       longer solve an operating point (case 21).
     - ``top`` and ``mismatch`` run logs; doc/failures/balanced_operating_point.rst
   * - 17
     - A loop bench whose open-loop gain never reaches 0 dB (an op-amp latched by a reversed CMFB
       sense) left its crossing measures empty, which voided the run instead of failing its rows.
     - low
     - The unity-gain frequency and both phases default to values that fail their rows (0 MHz and
       0 deg of margin) before they are measured, and the benches list those measures as allowed to
       find nothing.
     - fault ``cmfb_polarity``, caught by row ``opamp1_cmfb_phase_margin``

Review of the drawn cells and of the landing of ddbd435
-------------------------------------------------------

The plan for drawing the comparator, DAC switches and bias, and the modulator as landed in ddbd435,
were reviewed in the same way. The cases below held. Each was fixed at its cause and is covered by the
run named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 18
     - Started from the supply ramp, the whole-loop benches would keep windows that open before the
       loop has settled: ``top`` read D at u = 0 over 4.5 to 12.5 us and ``mismatch`` counted periods
       from the third edge. With vdd at 0 V and the references at 1.2 V, the DAC PMOS junctions to
       their n-well are forward-biased.
     - high
     - vdd, the references and the input common mode ramp together from 0 V over 1 us. A project row
       bounds the start-up at 20 us at every corner, and no window of ``top``, ``mismatch``,
       ``zero_input`` or the transfer sweep opens before 20 us. ``top`` holds u = 0 until 28.5 us and
       reads it over the last 8 us.
     - row ``modulator_startup``; tests ``test_top_startup_time`` and
       ``test_top_refuses_a_window_before_the_startup_bound``
   * - 19
     - The ``startup`` bench summed the drain currents of xm8, xm10 and xm12 by device probes. An
       extracted bias cell has its devices renumbered, so the probes would void ``bias_startup``,
       ``bias_running_current`` and ``bias_startup_leak`` at every corner.
     - high
     - The start-up latch has a supply pin of its own, vdd_start, joined to vdd in adsm. The bench
       feeds it through a 0 V source and reads that current.
     - ``startup`` bench on the extracted bias at every corner; fault ``bias_latch_source``
   * - 20
     - CI took 1585 s with the configurations run one after another, and the start from the supply
       ramp, the extracted cells and the new faults lengthen it.
     - medium
     - ``make signoff`` runs every configuration at once, the modulator's on every core. The new
       faults are aimed at LVS or at the short ``comparator`` and ``startup`` benches. Every bench's
       wall time is recorded from the CI run in the README. CI on a clean clone of 504e328 took
       2065 s, of which ``top`` at its slowest corner took 1390 s.
     - CI wall time and the bench table printed by .ci/run
   * - 21
     - In the CI run of ddbd435, ``top`` at ss_1v62_m40 and 20 of the 60 mismatch samples reached their
       operating point only through ngspice's transient fallback, after gmin and source stepping had
       failed. Case 16 and the README had said that this did not occur.
     - medium
     - ``top``, ``mismatch``, ``zero_input`` and the transfer sweep start from the supply ramp with
       ``uic`` and solve no operating point. The loop starts by itself, without the nudge of case 14.
       At ss_1v62_m40 all four op-amp outputs sit near 0 V from about 1.5 us, until 2.5 us (op-amp 1)
       and 4 us (op-amp 2) (transfer bench at u = 0, with the bias cell still a schematic). In ``top``
       with all four cells extracted, the first period lasts 5.8 us and D is within 0.001 of its
       settled value from 18.1 us.
     - run logs of ``top`` and ``mismatch`` ("Operating point simulation skipped by 'uic'")
   * - 22
     - ``make signoff`` left out every configuration named signoff/dev_*, so such a file would never
       run in CI.
     - low
     - The exclusion is removed. Every configuration in signoff/ runs.
     - ``make signoff``
   * - 23
     - On a fresh clone with an empty HOME, ``make test`` stopped at once with "No module named
       pytest", because only .ci/run made build/venv.
     - low
     - The Makefile makes build/venv with numpy, numba, pytest, klayout and matplotlib on first use,
       and every target that runs Python depends on it. .ci/run calls ``make test`` alone.
     - .ci/run on a clean clone with an empty HOME
   * - 24
     - The drawn op-amp put 48.1 fF on d1 against 40.0 fF on d2, 79.0 fF on zp against 73.1 fF on zn,
       and 7.5 fF on s1 against 7.1 fF on s2. d1's track lay beside vbc, the ABBA rows gave d1 two
       drain contacts in the input row and in the load row, and zp's track was twice as long as zn's
       and ran beside vq and sp5.
     - medium
     - The load row is the mirror of the input row (d2 at its ends), so d1 and d2 have three contacts
       each. d1 and d2 run between ctrl and ctrlg, zp and zn on tracks with no neighbour along their
       length, and s2 and zn are drawn as long as s1 and zp. ``make extract`` prints every drawn cell's
       pairs. In the CI run of 504e328 the pairs differ by 0.2 % (inp/inn), 4.0 % (s1/s2), 1.2 %
       (d1/d2), 0.6 % (zp/zn) and 0.0 % (outp/outn).
     - ``make extract``; figures in the README

Review of the drawn leaves and of the plan for the drawn whole
--------------------------------------------------------------

The drawn leaves as landed in bd2582c, and the plan for drawing the integrators' passives and the
whole modulator, were reviewed in the same way. The cases below held. Each was fixed at its cause and is
covered by the run named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 25
     - The drawn comparator took 2.1 to 2.3 times its schematic's delay at the loop's input slope
       (14.8 against 6.8 ns at tt_1v80_27, with the bias and DAC switches on their schematics), and
       f0 at ss_1v62_125 fell from 0.744 to 0.721 MHz. The preamp's outputs outa and outb ran 31 um
       along the routing channel on neighbouring tracks (21.2 and 21.7 fF, 5.9 fF between them), and
       mir and out ran between the halves of an output stage that did not lie over itself.
     - medium
     - The preamp and the output stage are drawn as columns, each PMOS contact over the NMOS contact
       of its net, so outa, outb, mir and out are straight wires across a channel of eight tracks
       (12.2, 11.3, 5.2 and 4.8 fF), which gave 1.28 to 1.45 times the schematic's delay. gp, gn
       and tail then moved under the input pair and outa and outb over the PMOS row, so that no gate
       drop lies beside a preamp drain (1.14 to 1.35 times). The input pair's drains are now
       shared and the preamp's PMOS sources meet a met2 bar, and the extracted delay is 0.95 to 1.22
       times the schematic's (8.00 against 6.79 ns at tt_1v80_27). The aim of 1.2 is met at tt and
       both ff corners and missed by 2 % at both ss corners
       (doc/failures/comparator_preamp_routing.rst).
     - ``comparator`` bench at five corners, extracted and ``--schematic``; ``make extract``
   * - 26
     - A running 200 MHz sampler clock set the time step of ``top``: at tt_1v80_27 the deck of
       bd2582c took 1295 s in CI (362,526 time points), half of CI's 216 minutes of processor time.
     - medium
     - ``top``, ``mismatch``, ``zero_input`` and the transfer sweep hold the clock low with the flop as
       load, at a 2 ns maximum step (4 ns for ``mismatch``, which reads D alone; ``top``, whose
       start-up row needs it, also tightens ngspice's truncation-error tolerance). The ``sampler`` bench clocks the two flops on transistors for
       6.5 us after the start-up bound, and row ``sampler_duty`` bounds \|D(q2) - D(y)\| at 0.01
       over the same whole periods, at ss_1v62_125 and ff_1v98_m40.
     - ``sampler`` bench; ``make steps``
   * - 27
     - Holding the clock saves about 95 of CI's 216 processor minutes, but the 60 mismatch samples, the
       comparator bench run eleven times, the start-up bench's 10 ms ramp, the planted faults and the
       flow stay, and the extracted whole adds to them.
     - medium
     - Each leaf configuration judges its own row at tt_1v80_27 alone, since the modulator's
       configuration runs the same bench on the same extraction at five corners. The dead start-up and
       comparator level faults moved to the bias's and the comparator's own configurations, and the
       model fault to a row at tt_1v80_27 alone, so each reruns one corner. The comparator and start-up
       benches run at the coarsest maximum steps (0.5 ns and 100 ns) that left their figures unmoved
       at tt_1v80_27 and ss_1v62_m40, and the flow places at 35 % utilisation, where its detailed
       router closes in four passes in place of eighteen. The whole-loop decks solve with KLU on one
       thread, which ran the mismatch deck on the extracted whole in 27 s of processor time against
       41 s with the default sparse solver. .ci/run prints every bench's processor time.
     - processor time printed by .ci/run, 70.2 minutes in the CI run of 0291572
   * - 28
     - The step check (no figure moves by more than a tenth of its margin when the maximum step is
       divided by four) cannot judge the start-up row, whose figure moves in whole periods of about
       1.3 us against a margin of 1.9 us at ss_1v62_m40.
     - low
     - ``top`` also prints ``startup_crossing_us``, the time at which the per-period error of D and f
       crosses its bound, interpolated on a log scale between whole periods. ``make steps`` compares
       it in place of the row's period-boundary figure. On the third floorplan it caught the
       crossing at tt_1v80_27 moving 1.2 us at a quarter of the 1 ns step, from a numerical scatter
       of the per-period duty, and ``top`` now sets trtol=1 and takes 2 ns, where it moved 0.002 us
       there and 0.025 us at ss_1v62_m40 against a quarter of the step
       (doc/failures/top_startup_step_scatter.rst).
     - ``make steps``; tests ``test_settling_crossing_*``
   * - 29
     - A ring of full dummy MIM units would take rc1 from 10 to 28 positions and rc2 from 20 to 42,
       about 63,500 um2 of MIM alone.
     - medium
     - Each MIM array is edged by 2 um dummy strips of capm on one vss frame. rc1 and rc2 take
       16,247 and 25,711 um2.
     - area figures of signoff/rc1.toml and signoff/rc2.toml

Review of the plan for the modes of the digital channel
--------------------------------------------------------

The plan for the channel's modes, and the measurement of the model's SNDR, were reviewed in the same
way. The cases below held. Each but case 33, which changed documents alone, is covered by the run
named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 30
     - The overrange flag has no sharp edge. The high time 1/(2 f0 (1 - u)) grows without bound as u
       nears 1, so one dwell count marks u = 0.8 at ss_1v62_125 (672 clocks) but u = 0.887 at
       ff_1v98_m40. A flag raised only with the word in which the dwell passed its count misses the
       later words that the overload and the loop's recovery corrupt, about five at 160 kS/s.
     - medium
     - ``over`` means \|u\| above 0.8 at the slowest corner. Its bound is a time, 3.6 us (720 cycles
       at 200 MHz), 51 cycles above the longest dwell of the model fitted at ss_1v62_125 at \|u\| =
       0.8. It marks every word whose three output periods hold a sample of a dwell past the bound or
       of the 25 us that follow its end. The overload bench recovered within 12.3 to 15.1 us
       (17.7 zero-input periods at most), and 25 us covers that number of periods at the slowest
       corner's f0.
     - ``decimator`` bench, rows ``decimator_over`` and ``decimator_over_limit``; ``make overload``
       (doc/overload.rst)
   * - 31
     - The mode inputs were to be static, yet a controller changes them mid-stream with no
       synchroniser, and a word could then mix samples of two modes. After reset valid rose on the
       first two words, whose sums reach back before the reset, unlike after a mode change.
     - low
     - edges and rate are registered in the clk domain, and a change of either, or reset, restarts
       the decimator. valid stays low for words 1 to 3 after the restart, whose sinc-cubed span reaches
       back before it, so the fourth is the first word shown. The default mode's words are the
       specification's, bit for bit, at the same clocks.
     - ``decimator`` bench, rows ``decimator_restart``, ``decimator_refill`` and
       ``decimator_reset_word``; fault ``decimator_restart``
   * - 32
     - The model's SNDR was read through numpy.hanning, the symmetric Hann window, whose zeros fall
       between the DFT's bins. A coherent tone leaked into every bin (-63 dBc two bins away from a
       400-word tone), and the ideal model seemed to stop near 71 dB however finely y was sampled.
     - medium
     - The spectrum takes the periodic Hann window, in which a coherent tone stays in three bins. The
       ideal model then reads 60.1, 66.1, 72.9 and 79.4 dB at 1, 2, 4 and 10 samples a clock
       (doc/failures/spectrum_symmetric_window.rst).
     - tests/test_spectrum.py, which fails on the old window by 22 dB; ``python3 -m drawnasync.modes
       windows``
   * - 33
     - A one-clock reset from power-up leaves valid low in RTL simulation. The 20 us start-up bound
       is read at zero input.
     - low
     - The datasheet asks for two reset clocks; it and the README name the bound's input.
     - none; documents only
