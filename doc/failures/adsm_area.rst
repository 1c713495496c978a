Whole modulator over its area budget
====================================

Seen in the area line that layout/adsm.py prints. The first drawn whole modulator took 187.30 um x
491.31 um, 92 022 um², against a budget of about 75 000 um² with about 15 % for wiring. Its placed
cells took 66 444 um² and its wiring and spacing 27.8 %.

Cause. The floorplan is one column, each op-amp under its own passives, with the bias and the
comparator side by side in a top row. rc2's MIM array was four columns wide, which left a 30 um strip
beside it, and the top row was wider than the column, so it set the side channels.

Fix, in three floorplans:

========================================================= ================= ========
floorplan                                                 area (um²)        wiring
========================================================= ================= ========
first                                                     92 022            27.8 %
rc2 five columns wide, narrower channels and gaps         81 603            17.2 %
DAC switches in the comparator's empty north-west corner  80 178            16.0 %
========================================================= ================= ========

In the third, the switches sit 1 um over the comparator's PMOS rail, west of its y line, where the
cell holds nothing, so the top row is no taller than the bias (38.08 um against 45.88). The bias's
vrefh runs east on met4 along the bias's top edge and comes down in the gap, and the comparator's vdd
rises to the ring on met4 east of the switches. The union of the placed cells' boxes is 67 352 um².
DRC and LVS of the whole pass.

Open. The whole is still about 5 200 um² over the budget, which stays in signoff/pending. A floorplan
can't close the rest. The column's width is set by the leaves (rc1 and rc2 157.05 um, the op-amp
156.51 um), a 13.3 um west channel for nine tracks and the summing nodes' shields, a 6.2 um east
channel and two supply rings. The rings take 3 815 um² and the channels about 7 600 um², while the
budget leaves 7 648 um² over the placed cells. What remains is in the leaves. Each rc cell has a band
about 28 um high for its resistor stripes, which the kit's rule capm.10 (no poly, li or met1 may
straddle a capm edge) keeps from under the MIM array. res_xhigh_po (2000 against 317 ohm/sq in the
kit's model files) would shorten the stripes about six times, but it changes the integrators'
resistors and their temperature coefficient, and was not tried.
