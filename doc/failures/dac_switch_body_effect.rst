DAC switch resistance at the 1.2 V reference
============================================

Seen in the ``comparator`` bench: a 3 um PMOS passing vrefh had 6.4 kOhm of on-resistance at
ss_1v62_m40, three times the 2 kOhm bound.

Cause. The PMOS carries the whole conduction at 1.2 V because the NMOS beside it is nearly off there,
and body effect at the low supply raises the PMOS threshold.

Fix. Each transmission gate is sized for the level it passes: the PMOS that passes vrefh is 12 um
wide, and the device that is off at that level is kept at minimum size. The worst gate is now
1.4 kOhm at ss_1v62_m40.
