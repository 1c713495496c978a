Comparator preamp outputs on long channel tracks
================================================

Seen in the CI run of 504e328: the extracted comparator took 11.6 to 21.5 ns at the loop's input slope
against 7.4 to 12.4 ns on its schematic, and f0 at ss_1v62_125 fell from 0.744 to 0.721 MHz. The same
bench on the comparator alone, with the bias and DAC switches from their schematics, gave the extracted
cell 2.1 to 2.3 times the schematic's delay at every corner (table below).

Cause. The output stage xm7 and xm8 sat at the far end of the PMOS row from its loads, and xm9 and xm10
at the far end of the NMOS row, so the met2 tracks of outa and outb ran 31 um along the channel on
neighbouring tracks, and mir and out ran 8 to 9 um between the halves of the output stage, which did
not lie over each other. outa and outb carried 21.2 and 21.7 fF, 5.9 fF of it between them, and mir
and out 8.3 and 9.1 fF, 2.3 fF of it between them. outa, outb and out are the comparator's
high-impedance nodes. Capacitance from out to mir and to outb is multiplied by the gain of xm10 and
xm8, and that from outa to gp by the preamp's gain, in front of the 45 kOhm of the input network.
Removing only the wiring of mir and out from the old extraction took 3.9 ns off the 14.8 ns at
tt_1v80_27, and removing that of outa and outb took 3.6 ns (runs on the old extraction through the
``extracted`` key of a scratch configuration).

Fix. The preamp is drawn as one column. The cross-coupled pair [5 6 6 5] and the diode loads
[4 3 3 4] lie straight over the input pair's two diffusions, and the output stage [7 8 8 7] straight
over its mirror [9 10 10 9], beside them, with the first inverter next to it. Every contact of these
PMOS islands lies over an NMOS contact of the same net, and their drops come down on met1, so each
such pair of drops is one straight wire across the channel. A PMOS gate lies over an NMOS gate whose
track is lower, which is why gp, gn and mir lie below outa and outb. The channel holds eight tracks
in place of sixteen and lies close to both rows, so the rows are 6.7 um apart in place of 14.1 um.
gp and gn lie between fbp and fbn, and outa and outb a free track apart above tail, so each pair
sees like neighbours. The tail mirror and bias lie on the far side of the pair from the array, and the
level switches next to the array.

Wiring capacitance, from ``python3 -m drawnasync.wiring`` on the extraction of ``signoff extract
signoff/comparator.toml comparator``:

========= ================= =================
pair      before (fF)       after (fF)
========= ================= =================
outa/outb 21.2 / 21.7       12.2 / 11.3
mir/out   8.3 / 9.1         5.2 / 4.8
gp/gn     16.7 / 17.0       18.3 / 18.7
inp/inn   4.1 / 4.0         4.9 / 4.8
fbp/fbn   7.9 / 7.9         7.4 / 8.1
y/yb      15.8 / 16.1       8.5 / 9.2
========= ================= =================

Delay (``comparator.delay_ns``) of the comparator bench, from ``signoff sim CONFIG comparator --corner
C`` on a scratch configuration that adds ss_1v62_m40 and ff_1v98_125 to signoff/comparator.toml, so
that only the comparator differs between the runs. The schematic column ran with ``--schematic``, the
others on the extraction of the layout named.

============ ============= ================ ============== ===============
corner       schematic (ns) before, extracted after, extracted after / schematic
============ ============= ================ ============== ===============
tt_1v80_27   6.79          14.82            9.08           1.34
ss_1v62_m40  9.10          19.50            13.20          1.45
ss_1v62_125  8.08          16.82            11.30          1.40
ff_1v98_m40  5.62          12.70            7.18           1.28
ff_1v98_125  5.22          11.31            7.18           1.38
============ ============= ================ ============== ===============

The extracted delay is still 28 to 45 % above the schematic's, against the 20 % aimed at. What remains
is spread over many nets. Removing every capacitor between out and mir, outa or outb from the new
extraction took the delay at tt_1v80_27 only from 9.08 to 8.35 ns, and removing every capacitor on
tail from 9.08 to 8.90 ns.
