Start-up latch left half set by a fast supply ramp
==================================================

Seen in the ``startup`` bench at ss_1v62_m40 with the 1 us supply ramp: the bias current never reached
its running value and ``settle_us`` read 20, the whole hold time.

Cause. The ramp coupled the latch node ``t`` upward through the gates of m10 and m12. The latch came out
of power-up half set, with m12 too weakly on to inject and m8 not yet conducting, so the beta multiplier
stayed in its zero-current state.

Fix. A MIM capacitor of about 130 fF holds ``t`` to vss and one of about 70 fF holds ``s`` to vdd during
the ramp, about seven times the gate coupling. The bench now passes at every corner with both ramps.
