Crossings
=========

The five sign-off corners move process, supply, temperature and the passives together, with res and
cap high at ss and low at ff. Before the corners count as closed, each block's shortest bench and the
whole modulator are run once more at the crossings that the specification's ranges allow, where one
of those moves goes against the others.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - res and cap
     - What it crosses
   * - ss_1v62_m40
     - ss
     - 1.62 V
     - -40 C
     - high
     - slow and cold (a sign-off corner, repeated here)
   * - ff_1v62_125
     - ff
     - 1.62 V
     - 125 C
     - low
     - fast and hot at the low supply
   * - ss_rclow_1v62_m40
     - ss
     - 1.62 V
     - -40 C
     - low
     - slow devices against short RC
   * - ss_rclow_1v62_125
     - ss
     - 1.62 V
     - 125 C
     - low
     - slow devices against short RC
   * - ff_rchigh_1v98_m40
     - ff
     - 1.98 V
     - -40 C
     - high
     - fast devices against long RC
   * - ff_rchigh_1v98_125
     - ff
     - 1.98 V
     - 125 C
     - high
     - fast devices against long RC

The benches are ``loop1`` and ``loop2`` (op-amps in their integrators), ``comparator`` (comparator with
its DAC switches and the sampler's flop as load), ``startup`` (bias) and ``top`` (whole modulator). The
configuration crossings/drawnasync.toml includes the sign-off configuration and adds these corners, so
the benches, the extracted cells and whole modulator, and every row are the same as in sign-off. It is kept outside
signoff/, so CI does not run it. ``make crossings`` runs every crossing (``make -j3 crossings`` runs
three at a time), leaves one log for each in build/crossings/, and fails if any row is missed there or
any run does not finish. Rows that the sign-off configuration holds at named corners only (power, the
op-amp 1 gain and bandwidth) are judged at every crossing as well.

Results
-------

Every row was met at every crossing, so no block was mended and nothing was added to signoff/pending.
The table below was printed by ``python3 crossings/table.py`` from the logs of one ``make -j8 -k crossings steps``
run of commit 0291572. ``top`` ran on the extracted whole modulator, with the sampler's flops extracted
from the kit's layout, and the block benches on the extracted cells.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - figure
     - ss_1v62_m40
     - ff_1v62_125
     - ss_rclow_1v62_m40
     - ss_rclow_1v62_125
     - ff_rchigh_1v98_m40
     - ff_rchigh_1v98_125
   * - f0 (MHz)
     - 0.787
     - 1.222
     - 1.309
     - 1.237
     - 0.789
     - 0.741
   * - D at u = 0
     - 0.4999
     - 0.4999
     - 0.4999
     - 0.5000
     - 0.4999
     - 0.5000
   * - D at u = +0.5
     - 0.7499
     - 0.7493
     - 0.7500
     - 0.7498
     - 0.7494
     - 0.7490
   * - D at u = -0.5
     - 0.2501
     - 0.2507
     - 0.2498
     - 0.2501
     - 0.2507
     - 0.2510
   * - f/f0 at u = +0.5
     - 0.750
     - 0.752
     - 0.750
     - 0.751
     - 0.751
     - 0.752
   * - power (mW)
     - 0.385
     - 0.932
     - 0.581
     - 0.928
     - 0.528
     - 0.797
   * - op-amp 1 gain (dB)
     - 73.6
     - 64.0
     - 74.5
     - 72.0
     - 74.2
     - 63.6
   * - op-amp 1 UGBW (MHz)
     - 18.1
     - 34.0
     - 31.4
     - 33.6
     - 20.8
     - 21.3
   * - phase margin 1 (deg)
     - 70.3
     - 63.4
     - 64.7
     - 64.1
     - 72.3
     - 72.2
   * - phase margin 2 (deg)
     - 69.8
     - 61.0
     - 63.4
     - 61.9
     - 71.4
     - 70.5
   * - CMFB margin 1 (deg)
     - 67.5
     - 61.1
     - 60.9
     - 56.3
     - 69.2
     - 68.8
   * - CMFB margin 2 (deg)
     - 67.2
     - 60.6
     - 60.5
     - 55.7
     - 69.0
     - 68.4
   * - tail headroom 1 (mV)
     - 131
     - 131
     - 105
     - 89
     - 164
     - 171
   * - half hysteresis (mV)
     - 50.63
     - 49.98
     - 50.69
     - 50.45
     - 50.13
     - 49.83
   * - comparator delay (ns)
     - 12.3
     - 6.6
     - 9.1
     - 7.7
     - 10.2
     - 7.3
   * - DAC switch Ron (kOhm)
     - 1.38
     - 0.84
     - 1.38
     - 1.22
     - 0.87
     - 0.56
   * - bias current (uA)
     - 5.50
     - 12.74
     - 8.41
     - 13.12
     - 5.76
     - 8.49
   * - bias settling (us)
     - 0.24
     - 0.00
     - 0.14
     - 0.00
     - 0.14
     - 0.00
   * - rows
     - every row met
     - every row met
     - every row met
     - every row met
     - every row met
     - every row met

The crossings move the figures that sign-off does not already bound at their worst in these ways:

- The CMFB phase margins are lowest with slow devices and low RC, 55.7 deg at ss_rclow_1v62_125
  against 60.4 deg at the worst sign-off corner (ff_1v98_125 in the CI run of 0291572). Which pole
  moves most there was not traced.
- The bias current is highest at ss_rclow_1v62_125 as well, 13.12 uA of the 15 uA allowed, because the
  beta multiplier's current rises as its resistor falls.
- The first op-amp's gain is lowest with fast devices, 63.6 dB at ff_rchigh_1v98_125. The binding gain
  row holds at ss_1v62_125 only, where it read 71.6 dB in the CI run of 0291572.
- The tail headroom is smallest at ss_rclow_1v62_125, 89 mV, where the bias current is highest.
- f0 stays within 0.741 to 1.309 MHz, inside the 0.6 to 1.5 MHz of the five sign-off corners.
- The start-up time is longest at the sign-off corner ss_1v62_m40 (18.9 us against the 20 us bound),
  and next longest at ff_rchigh_1v98_m40 (18.6 us).
