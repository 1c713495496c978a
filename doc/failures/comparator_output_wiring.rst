Comparator preamp outputs with unequal wiring
=============================================

Seen in the first extraction of the comparator: outa carried 16.1 fF of wiring and outb 12.5 fF,
25 % apart, against the 5 % that the preamp pair may differ by.

Cause. Each pair was one diffusion in the order A B B A, which gives the net at the ends two drain
contacts and the net in the middle one. outa was at the ends of all three pairs, so it had six
contacts and drops to three for outb, and its track had the gate track of the input pair beside it.

Fix. The input pair is two diffusions, outa [1 2 2 1] and outb [2 1 1 2], with three drain contacts
each. The PMOS loads, cross-coupled pair and output mirror are single fingers, one drain contact
each. Each matched pair lies on neighbouring tracks whose outer neighbours do not reach its length,
and y is drawn as long as yb. All five pairs are now within 3 %.
