Comparator single fingers without their lvt marker
==================================================

Seen in the LVS of the comparator: the layout had ten pfet_01v8 and two pfet_01v8_lvt against four
and eight in the schematic, and outa, outb and out were unmatched.

Cause. Canvas.short_finger, added for the single fingers, drew no lvtn layer, so the 0.5 um PMOS
loads, cross-coupled pair and output mirror were extracted as regular devices.

Fix. short_finger draws lvtn 0.25 um around the diffusion of an lvt model, as island does. The
netlists match uniquely.
