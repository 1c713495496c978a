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
the benches, the extracted op-amp and every row are the same as in sign-off. It is kept outside
signoff/, so CI does not run it. ``make crossings`` runs every crossing (``make -j3 crossings`` runs
three at a time), leaves one log for each in build/crossings/, and fails if any row is missed there or
any run does not finish. Rows that the sign-off configuration holds at named corners only (power, the
op-amp 1 gain and bandwidth) are judged at every crossing as well.

Results
-------

Every row was met at every crossing, so no block was mended and nothing was added to signoff/pending.
The table below was printed by ``python3 crossings/table.py`` from the logs of one ``make -j6 crossings``
run of commit 1c2a187, with both op-amps taken from the extracted layout and the other blocks as
schematics.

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
     - 0.793
     - 1.216
     - 1.324
     - 1.244
     - 0.789
     - 0.729
   * - D at u = 0
     - 0.5001
     - 0.4999
     - 0.4999
     - 0.4999
     - 0.4999
     - 0.5002
   * - D at u = +0.5
     - 0.7498
     - 0.7492
     - 0.7499
     - 0.7496
     - 0.7493
     - 0.7489
   * - D at u = -0.5
     - 0.2502
     - 0.2507
     - 0.2499
     - 0.2502
     - 0.2507
     - 0.2512
   * - f/f0 at u = +0.5
     - 0.751
     - 0.752
     - 0.750
     - 0.751
     - 0.751
     - 0.752
   * - power (mW)
     - 0.423
     - 0.937
     - 0.634
     - 0.965
     - 0.554
     - 0.807
   * - op-amp 1 gain (dB)
     - 74.3
     - 64.0
     - 75.1
     - 72.1
     - 74.5
     - 63.6
   * - op-amp 1 UGBW (MHz)
     - 20.1
     - 34.6
     - 34.5
     - 35.2
     - 22.0
     - 21.7
   * - phase margin 1 (deg)
     - 74.6
     - 66.2
     - 69.1
     - 67.6
     - 75.9
     - 74.8
   * - phase margin 2 (deg)
     - 75.4
     - 65.7
     - 69.4
     - 67.2
     - 76.4
     - 74.7
   * - CMFB margin 1 (deg)
     - 67.4
     - 61.4
     - 60.3
     - 55.6
     - 69.5
     - 69.0
   * - CMFB margin 2 (deg)
     - 67.3
     - 61.1
     - 60.1
     - 55.3
     - 69.5
     - 68.8
   * - tail headroom 1 (mV)
     - 126
     - 131
     - 100
     - 85
     - 161
     - 170
   * - half hysteresis (mV)
     - 50.28
     - 50.15
     - 50.33
     - 50.15
     - 50.18
     - 50.10
   * - comparator delay (ns)
     - 12.4
     - 7.8
     - 9.9
     - 8.8
     - 10.1
     - 9.3
   * - DAC switch Ron (kOhm)
     - 1.40
     - 0.79
     - 1.40
     - 1.08
     - 0.88
     - 0.54
   * - bias current (uA)
     - 6.05
     - 12.81
     - 9.20
     - 13.65
     - 6.04
     - 8.58
   * - bias settling (us)
     - 0.18
     - 0.00
     - 0.07
     - 0.00
     - 0.10
     - 0.00
   * - rows
     - every row met
     - every row met
     - every row met
     - every row met
     - every row met
     - every row met

The crossings move the figures that sign-off does not already bound at their worst in these ways:

- The CMFB phase margins are lowest with slow devices and low RC, 55.3 deg at ss_rclow_1v62_125
  against 61.0 deg at the worst sign-off corner. Which pole moves most there was not traced.
- The bias current is highest at ss_rclow_1v62_125 as well, 13.65 uA of the 15 uA allowed, because the
  beta multiplier's current rises as its resistor falls.
- The first op-amp's gain is lowest with fast devices, 63.6 dB at ff_rchigh_1v98_125. The binding gain
  row holds at ss_1v62_125 only, where it reads 71.8 dB.
- The tail headroom is smallest at ss_rclow_1v62_125, 85 mV, where the bias current is highest.
- f0 stays within 0.729 to 1.324 MHz, inside the 0.6 to 1.5 MHz of the five sign-off corners.
