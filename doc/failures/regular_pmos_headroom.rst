Regular PMOS loads out of headroom at 1.62 V
============================================

Seen while sizing the op-amp, the comparator preamp and the bias mirror: at ss_1v62_m40 the preamp
outputs sat near 0.38 V with its tail in triode, and the op-amp and bias branches had no room left for
their NMOS devices.

Cause. In the kit's models sky130_fd_pr__pfet_01v8 has a threshold of about 1.0 V at tt and 1.1 V at
ss and -40 C, so a diode-connected load of moderate size needs 1.25 to 1.35 V of source-gate voltage.

Fix. Every PMOS load, mirror and output device in the op-amp, the comparator preamp and the bias core
is sky130_fd_pr__pfet_01v8_lvt. Regular devices stay only in switches and logic.
