DAC switch y and yb crossing on met3
====================================

Seen in the DRC of signoff/dac_switch.toml on the first layout: KLayout found 2 and Magic 10 met3
spacings under 0.3 um (m3.2), all at the centre of the cell where y crosses from one met2 track to
the other.

Cause. The crossing was drawn as three met3 bars 0.33 um wide, and each via2 got its own met3 pad of
0.33 by 0.37 um. The pads stood 20 nm out of the bars and left notches narrower than the met3 spacing
between them and the bar beside them.

Fix. The met3 bars of the crossing are drawn 0.37 um wide, the height of the via2 pads, so that the
pads lie inside them. Both decks are clean.
