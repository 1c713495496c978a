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

=========== ============== ================= ================ =================
corner      schematic (ns) before, extracted after, extracted after / schematic
=========== ============== ================= ================ =================
tt_1v80_27  6.79           14.82             9.08             1.34
ss_1v62_m40 9.10           19.50             13.20            1.45
ss_1v62_125 8.08           16.82             11.30            1.40
ff_1v98_m40 5.62           12.70             7.18             1.28
ff_1v98_125 5.22           11.31             7.18             1.38
=========== ============== ================= ================ =================

The extracted delay was still 28 to 45 % above the schematic's, against the 20 % aimed at. What
remained was spread over many nets. Removing every capacitor between out and mir, outa or outb from
that extraction took the delay at tt_1v80_27 only from 9.08 to 8.35 ns, and removing every capacitor
on tail from 9.08 to 8.90 ns.

Coupling into the preamp
------------------------

At the loop's input slope the comparator does not regenerate. out follows outa - outb almost
statically, and y switches once the preamp's output has moved far enough for out to reach the first
inverter's threshold. The delay is therefore set by how far outa - outb lags its static value, and
each capacitance on gp, gn, outa and outb adds to that lag. This was seen in the waveforms of the
extracted bench at tt_1v80_27 and ss_1v62_m40. At ss_1v62_m40 out ramps from 0.1 to 0.9 V over the
whole delay, while sp and y stay put until its last nanosecond.

The device parasitics are not the cause. The extracted drain and source areas and perimeters of the
high-impedance nodes are below the schematic's ad, as, pd and ps, because the fingers share their
diffusions.

====== ================================= =====================================
net    area (um2), schematic / extracted perimeter (um), schematic / extracted
====== ================================= =====================================
outa   4.35 / 3.74                       31.7 / 26.1
outb   4.35 / 3.91                       31.7 / 27.1
out    1.74 / 1.02                       13.2 / 7.4
tail   16.2 / 9.5                        114 / 60
====== ================================= =====================================

What counts is coupling that works against the input. Capacitance from outa to gp and from outb to
gn is multiplied by the preamp's gain, and capacitance between gp and gn acts twice on the
difference. The figures below were found by removing one net pair's capacitors at a time from a copy
of the extraction, run through the ``extracted`` key of the scratch configuration named under the
tables. Removing outa-gp and outb-gn took the delay at tt_1v80_27 from 9.08 to 8.37 ns, gp-gn to
8.34 ns and outa-outb to 8.60 ns. Removing all three took it to 7.18 ns, and at ss_1v62_m40 from
13.20 to 10.77 ns. In the old layout the pair's gate drops ran up beside its drain drops and gp and gn
lay on neighbouring tracks for 55 um.

Coupling that moves with the decision speeds the comparator up instead. gp beside fbp and gn beside
fbn act as a speed-up capacitance across rf, and out moves with gn. Removing gp-fbp and gn-fbn from
the old extraction slowed tt_1v80_27 from 9.08 to 9.68 ns, and removing out-gn and out-gp slowed it to
10.81 ns. A first attempt that took gp and gn under the NMOS row all the way to the array lowered
every coupling of the inputs but lost these, and the comparator became slower (10.43 ns at
tt_1v80_27). gp, gn and out therefore keep their places in the channel east of the pair.

Fix. The input pair and the preamp's PMOS devices have their gate heads on the far side of their
rows. gp, gn and tail run on three tracks under the input pair, and gp and gn rise into the channel
in the gap east of the pair's dummy. outa and outb run on two tracks over the PMOS row, with outb on
the lower one, which picks up less from the vdd straps, because outb drives y's falling edge through
xm8 and that edge is the slower one at the ss corners. No gate drop lies beside a drain of the pair or of the loads. gp and gn lie
a free track apart in the channel, each with its own feedback node on its other side. The inverters'
PMOS drops meet their NMOS drops in straight wires, as the preamp's do, so out, sp, sn, y and yb
no longer climb to met3. The outline is unchanged. vdd moves up 0.6 um on the west edge, and inp and inn 0.6
um on the east edge.

Capacitance between net pairs, from the same extractions:

========= =========== ==========
pair      before (fF) after (fF)
========= =========== ==========
outa-gp   1.09        0.29
outb-gn   1.37        0.34
gp-gn     5.06        3.06
outa-outb 3.52        3.38
gp-fbp    3.45        3.45
out-gn    0.51        0.52
========= =========== ==========

Wiring capacitance, from ``python3 -m drawnasync.wiring`` on the extraction of ``signoff extract
signoff/comparator.toml comparator``:

========= ============ ============
pair      before (fF)  after (fF)
========= ============ ============
outa/outb 12.2 / 11.3  12.2 / 10.5
mir/out   5.2 / 4.8    5.0 / 4.4
gp/gn     18.3 / 18.7  16.6 / 17.0
inp/inn   4.9 / 4.8    4.8 / 4.7
fbp/fbn   7.4 / 8.1    7.4 / 8.2
y/yb      8.5 / 9.2    8.5 / 9.3
========= ============ ============

Delay (``comparator.delay_ns``) of the comparator bench, from ``signoff sim CONFIG comparator --corner
C`` on the scratch configuration that adds ss_1v62_m40 and ff_1v98_125 to signoff/comparator.toml.
The schematic column ran with ``--schematic``, the others on the extraction of the layout named.

=========== ============== ================= ================ =================
corner      schematic (ns) before, extracted after, extracted after / schematic
=========== ============== ================= ================ =================
tt_1v80_27  6.79           9.08              8.18             1.20
ss_1v62_m40 9.10           13.20             12.24            1.35
ss_1v62_125 8.08           11.30             10.50            1.30
ff_1v98_m40 5.62           7.18              6.40             1.14
ff_1v98_125 5.22           7.18              6.16             1.18
=========== ============== ================= ================ =================

The extracted delay is within 1.2 times the schematic's at both ff corners, 0.03 ns above that
at tt_1v80_27 (8.18 against 8.15 ns), and well above it at the ss corners. What remains at
ss_1v62_m40 is mostly on outa and outb. Removing all of their capacitors from the new extraction
takes the delay there from 12.24 to 10.27 ns, removing those of sp and sn to 11.24 ns and those of
out to 11.73 ns. outa-outb barely fell (3.52 to 3.38 fF) once the gate drops left the channel, which
points to the cross-coupled pair's own island and to the crossings over the PMOS row. vdd stubs between the straight wires of outa and outb cut outa-outb
to 2.6 fF but added more than that on vdd, and left the delay at ss_1v62_m40 at 12.19 ns, so they are not
drawn. The input pair's outer contacts are drains, so outa and outb each have three straight wires
across the channel where shared drains would need two.

Shared drains and a vdd bar
---------------------------

The input pair is drawn as tail [1 1 2 2] tail and tail [2 2 1 1] tail, still a common centroid,
and lies one contact pitch west of the loads. Its drains are shared, so outa and outb have two
straight wires each across the channel in place of three, and the east contact of each PMOS island
rises straight to its track over the row. The drain junction of outa falls from 3.74 to 3.06 um2
and that of outb from 3.91 to 3.23 um2 (schematic 4.35 um2). The gap east of the pair's dummy is
one pitch wider, and gp and gn rise 1.34 um apart in place of 0.5 um.

Removing pieces of the layout before extracting it again showed that the vdd straps of the preamp's
PMOS sources, which ran beside every drop of outa and outb up to the rail, carried most of the vdd
capacitance of outa and outb. The sources of xm3 to xm8 therefore meet a met2 bar just below the
PMOS row, and the bar reaches the rail through the straps of the two dummies. The cross-coupled
pair is drawn with its back edge level with the loads, and the tracks over the PMOS row lie 0.3 um
closer to it, which shortens the drops of outa and outb.

In the channel gn moved up two tracks, so that the tracks of vrefl and of out and fbn lie between
it and gp, and each of gp and gn still has its own feedback node on the track below it. sp moved to
the bottom track beside gp, which it follows, away from sn. The inverters are placed in the order
xi1, xi2, xi3, xi4, so the sp gate of xi2 lies beside the drain of y, not of yb. The outline and
every port are unchanged.

Capacitance between net pairs, from ``signoff extract signoff/comparator.toml comparator``:

========= =========== ==========
pair      before (fF) after (fF)
========= =========== ==========
outa-outb 3.38        2.59
outa-vdd  5.94        4.17
outb-vdd  4.53        3.85
gp-gn     3.06        0.91
sp-sn     0.83        0.55
sp-yb     0.81        0.47
sp-gp     0.19        0.82
========= =========== ==========

Wiring capacitance, from ``python3 -m drawnasync.wiring`` on the same extractions:

========= ============ ============
pair      before (fF)  after (fF)
========= ============ ============
outa/outb 12.2 / 10.5  9.2 / 8.3
mir/out   5.0 / 4.4    5.0 / 4.4
gp/gn     16.6 / 17.0  16.4 / 15.8
inp/inn   4.8 / 4.7    4.8 / 4.7
fbp/fbn   7.4 / 8.2    7.4 / 8.1
y/yb      8.5 / 9.3    8.6 / 8.8
========= ============ ============

Delay (``comparator.delay_ns``) of the comparator bench, from ``signoff sim CONFIG comparator --corner
C`` on the scratch configuration that adds ss_1v62_m40 and ff_1v98_125 to signoff/comparator.toml.
The schematic column ran with ``--schematic``, the others on the extraction of the layout named.

=========== ============== ================= ================ =================
corner      schematic (ns) before, extracted after, extracted after / schematic
=========== ============== ================= ================ =================
tt_1v80_27  6.79           8.18              8.00             1.18
ss_1v62_m40 9.10           12.24             11.09            1.22
ss_1v62_125 8.08           10.50             9.83             1.22
ff_1v98_m40 5.62           6.40              5.62             1.00
ff_1v98_125 5.22           6.16              4.95             0.95
=========== ============== ================= ================ =================

The extracted delay is within 1.2 times the schematic's at tt_1v80_27 and at both ff corners, and
still 1.22 times it at both ss corners (11.09 against 10.92 ns at ss_1v62_m40, 9.83 against 9.70
ns at ss_1v62_125), so the aim is not met there.

Note that at the ss corners the figure moves by up to 0.6 ns between layouts that differ little.
The delay is taken from the static threshold found on the slow ramp, and the fast ramp moves by
only 0.57 mV/ns, so a threshold that shifts by 0.4 mV moves the delay by 0.7 ns. Drawing the track
of outb 0.4 um beyond the loads' back edge cut outa-outb to 2.07 fF, yet it moved vthdn at
ss_1v62_m40 from -50.78 to -50.37 mV and delay_down_ns there from 11.09 to 11.70 ns, while the
time at which y fell hardly changed, so that version is not drawn. The bench's 0.5 ns step adds to
this. A scratch configuration that sets cmax to 0.1 ns gave the extraction of the shared-drain pair
alone 11.51 and 11.83 ns for the two edges at ss_1v62_m40, against 10.33 and 11.76 ns at the
bench's step, while the schematic moved only from 8.52 and 9.10 to 8.66 and 9.10 ns.
