Start-up MIM plates too close to the stack vias
===============================================

Seen in the first DRC of the bias cell: KLayout reported capm.2b and capm.2b_a and Magic reported
capm.11 around the two start-up MIM capacitors, which sit over the latch pmos.

Cause. The capm of each capacitor was 0.6 um from the met3 of the met1 to met3 stack vias of the latch
pmos, and the two bottom plates were 0.8 um apart. Unrelated met3 must keep 1.34 um from a
capacitor's capm, and two bottom plates must be 1.2 um apart.

Fix. The capacitors are moved up by 0.8 um, so their capm clears the stack vias by 1.4 um, and their
capm layers are 1.6 um apart. The top plate leads and xc1's bottom plate drop still pass down between
the stack vias, so the latch pmos and the capacitors are placed to keep those lines clear of every via
by the met3 spacing, and the layout script checks this.
