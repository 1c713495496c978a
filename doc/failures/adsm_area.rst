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
