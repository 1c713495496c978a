Decimator adders too slow for 5 ns at the slow corner
=====================================================

Seen in the ``flow`` bench, once the adders were single two-term adders (see
decimator_ripple_adders.rst). With one 41-bit comb subtraction a cycle, the setup slack at
ss_100C_1v60 with the 5 % derate was -0.95 ns, from ``delayed1[0]`` to ``comb1[40]`` through 4.85 ns of
logic. With the combs in two halves as well, the slack after global routing was still -0.55 ns at the
low halves of the combs and -0.49 ns at integrators 2 and 3. Such a path is 0.8 ns of clock to output,
a 21-bit adder with the synchronous reset and the comb's enable in front of the register (about
4.2 ns), and 0.27 ns of setup. The design review had taken two halves and one subtraction a cycle to
close.

Cause. At ss_100C_1v60 a level of the carry tree in sky130_fd_sc_hd cells takes 0.3 to 0.5 ns, and a
21-bit adder needs five of them besides its input and sum stages.

Fix. Each integrator and each comb is built in three parts of 14, 14 and 13 bits, with the carry or
the borrow between parts registered. Part p runs p clocks behind part 0 through the whole cascade,
and the output register takes all three parts of the last comb at once. Valid now comes five clocks
after the decimation instant, and the model's decimator has the same offset. Four parts of 11 bits
left 0.243 ns between registers against 0.200 ns for three, and three were kept as the fewest that
close.

.. list-table::
   :header-rows: 1

   * - integrators and combs
     - worst setup slack between registers, slow corner
   * - two halves, one 41-bit subtraction a cycle
     - -0.95 ns, routed
   * - two halves
     - -0.55 ns, after global routing
   * - three parts
     - +0.200 ns, routed
   * - four parts
     - +0.243 ns, routed
