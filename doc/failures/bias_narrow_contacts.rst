Contacts of the 0.42 um start-up devices
========================================

Seen in the first DRC of the bias cell: li.5, li.6 and met1.5 failed on every source and drain
contact of xm9, xm10 and xm12, the 0.42 um wide devices of the start-up latch.

Cause. A 0.42 um diffusion holds a single licon and mcon. The contact column of the drawing
primitives then leaves 75 nm of li above and below the licon, no li beside it, a li area under
0.0561 um2, and less than 60 nm of met1 on two adjacent sides of the mcon.

Fix. The layout script grows li and met1 around every contact of a diffusion narrower than 0.6 um,
to 0.33 um square li and 0.3 um wide met1, which meets the enclosure and area rules.
