Comparator preamp outputs on long channel tracks
================================================

Seen in the CI run of 504e328. The extracted comparator took 2.1 to 2.3 times its schematic's delay
at the loop's input slope (11.6 to 21.5 ns against 7.4 to 12.4 ns), and f0 at ss_1v62_125 fell from
0.744 to 0.721 MHz.

Cause. At the loop's slope the comparator does not regenerate, so y switches once outa - outb has
moved out far enough, and every capacitance on gp, gn, outa and outb adds to the lag. Capacitance
from outa to gp and outb to gn is multiplied by the preamp's gain, and gp-gn acts twice on the
difference. The first drawing ran outa and outb 31 um along the channel on neighbouring tracks
(21 fF each, 5.9 fF between them), mir and out between the halves of the output stage, gp and gn side
by side for 55 um, and the preamp's vdd straps beside every drop of outa and outb. Device junctions
were not the cause, since the extracted drain areas lie below the schematic's. Coupling that moves
with the decision (gp-fbp, gn-fbn, out-gn) speeds the comparator up and was kept. These causes were
found by removing one net pair's capacitors at a time from a copy of the extraction and rerunning the
bench.

Fix, in three further drawings:

============================================= ============ ====================
drawing                                       outa-outb    extracted/schematic
============================================= ============ ====================
first (long tracks)                           5.9 fF       2.1 to 2.3
preamp as one column, straight drops          3.52 fF      1.28 to 1.45
gate heads away, gp and gn under the pair     3.38 fF      1.14 to 1.35
shared drains, met2 vdd bar, gn moved up      2.59 fF      0.95 to 1.22
============================================= ============ ====================

In the last drawing the input pair is tail [1 1 2 2] tail and tail [2 2 1 1] tail, still a common
centroid, with shared drains, so outa and outb cross the channel in two straight wires each. The
sources of xm3 to xm8 meet a met2 bar below the PMOS row, gp-gn fell to 0.91 fF, and each of gp and
gn keeps its own feedback node beside it. Figures are ``comparator.delay_ns`` from a scratch
configuration that adds ss_1v62_m40 and ff_1v98_125 to signoff/comparator.toml, the schematic with
``--schematic``.

Open. The ratio is 1.18 at tt_1v80_27, 1.00 and 0.95 at the ff corners and 1.22 at both ss corners
(11.09 against 9.10 ns at ss_1v62_m40), against the aim of 1.2, which stays in signoff/pending. At
the ss corners the figure moves by up to 0.6 ns between layouts that differ little, because the
fast ramp moves only 0.57 mV/ns past a threshold that shifts by tenths of a millivolt. Trials that
lowered one coupling further (vdd stubs between outa and outb, outb's track 0.4 um further out, gp and
gn taken under the NMOS row) left the ss figure where it was or made it slower, and are not drawn.
