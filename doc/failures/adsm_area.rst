Whole modulator over its area budget
====================================

Seen in the area line that layout/adsm.py prints: the drawn whole modulator took 187.30 um x
491.31 um, 92 022 um², against a budget of about 75 000 um² with about 15 % for wiring. Its placed
cells took 66 444 um² and its wiring and spacing 27.8 %.

Cause. The floorplan is one column, each op-amp under its own passives, with the bias and the
comparator side by side in a top row. rc2's MIM array was four columns wide, so it left a 30 um strip
beside it in the width set by rc1, and the top row is wider than that column, so its width set the
side channels.

Fix. rc2's array is drawn five columns wide (157.05 um x 163.71 um), like rc1's, and the channels,
gaps and the band under the top row were narrowed. out2p and out2n climb on met4 over the comparator's
east end onto its input pins, and the DAC switches sit 0.3 um above the comparator, with y and yb
under them and the references over them. The whole is now 182.77 um x 446.48 um, 81 603 um², with its
placed cells at 67 552 um² and 17.2 % for wiring and spacing, from the script's area line.

This is still about 6 600 um² over the budget, which signoff/pending lists as unmet after these two
floorplans. The placed cells alone take 90 % of the budget, which leaves about 10 % for wiring against
the 15 % allowed. The top row of the bias and the comparator is about 20 um wider than the column of
the op-amps and passives. Placing the comparator over the bias in place of beside it would narrow the
whole by about 20 um and add its height of about 35 um, which was estimated at about 2 500 um² less in
all and was not drawn. Reaching the budget needs smaller cells as well as a different top row.

Third floorplan. The comparator holds nothing above its PMOS row's vdd rail (25.72 um up) west of its
y line, so the DAC switches now sit in that corner, 1 um over the rail, in place of on top of the
comparator, and the top row is no taller than the bias: 38.08 um against 45.88. The reference lines
over the switches then lie below the top of the bias, whose east end holds met3 and met4 up to 37.8
um, so the bias's vrefh runs east on met4 along the bias's top edge and comes down in the gap onto
its line; the comparator's vdd rises to the ring on met4 east of the switches, and the start-up
latch's pin joins the comparator's rail on met1 in the gap. y now turns back down its own line in the
comparator, and yb crosses that line on met4. The whole is 182.77 um x 438.68 um, 80 178 um², with the
union of the placed cells' boxes at 67 352 um² (the switches lie mostly inside the comparator's box) and
16.0 % for wiring and spacing, from the script's area line. DRC and LVS of the whole pass.

It is still about 5 200 um² over the budget, and signoff/pending keeps the row as unmet after three
floorplans. A floorplan can't close the rest. The column's width is set by the leaves (rc1 and rc2
157.05 um, the op-amp 156.51 um) and its channels: 13.3 um in the west for nine tracks at 0.8 um pitch
and the summing nodes' shields, 6.2 um in the east, and 3.1 um each side for the two supply rings.
The top row (bias, gap, comparator: 176.6 um) is as wide as the column inside the rings, so a narrower
west channel needs a narrower top row as well. The rings take 3 815 um² and the channels about
7 600 um², while the budget leaves 7 648 um² over the placed cells for all wiring. What remains is in
the leaves. Each rc cell has a band about 28 um high under its MIM array for its resistor stripes,
and the kit's DRC rule capm.10 (no poly, li or met1 may straddle a capm edge) keeps the stripes out
from under an array of 28 um units. The kit's res_xhigh_po has a sheet resistance of 2000 ohm against
317 ohm for res_high_po (from the kit's model files), which would shorten the stripes about six
times, but it changes the integrators' resistors and their temperature coefficient. That redesign
is not part of this floorplan.
