Integrating capacitors extracted 4.5 % high
===========================================

Seen in the first run of the `rc1` bench on the extracted first passive network: C1 came out at
8.36 pF a side against 8.00 pF for its five schematic units, and the integrator gain missed its 1 %
row by 4.4 %.

Cause. Each 1.6 pF unit had a met4 sheet over its whole capm, as the op-amp's Miller capacitors do.
Magic counts met4 over the plate as met4 over met3 (84 aF/um² and 71 aF/um of edge), although the
capm between them is on the met4 net and shields the bottom plate. This added 358 fF from sump to
outp. A met4 ring along the plate's edge still gave 89 fF through its edges.

Fix. The top plate is taken up by 1.4 um met4 patches with nine via3 each, only where a lead or a
link to the next unit lands, and the capm carries the current between them. The wiring from sump to
outp fell to 16 fF and the gain error to 0.24 % (rc1) and 0.17 % (rc2). The op-amp's Miller
capacitors still carry 64 fF each of the same parasitic.
