Comparator PMOS drops too close for met3
========================================

Seen in the first DRC of the comparator: KLayout found 12 and Magic 176 met3 spacings under 0.3 um
(m3.2), all between the PMOS diode loads, the cross-coupled pair and the output mirror.

Cause. Drops from the PMOS row reach the channel as met1, via1, via2 and a 0.33 um met3 bar. In a
shared diffusion of 0.5 um fingers the gate drop stands only 0.42 um from each contact drop, which
leaves 90 nm between the bars. The 0.15 um devices have the same problem in met1, and their poly is
too narrow for the gate head of the drawing primitives. Bringing the PMOS gates down on met1 instead
met the drops of the NMOS row and merged two via1 cuts, so that was dropped.

Fix. The 0.5 um PMOS devices and every 0.15 um device are drawn as single fingers by
Canvas.short_finger, which leads the gate on poly under the right-hand drop to a contact 0.46 um
beyond the diffusion. Contacts then stand 0.84 um apart and the gate 0.63 um from the nearer one.
Both decks are clean.
