.include rc1.spice
.include rc2.spice

* first integrator, r1 = r2 = 200 kohm, c1 = 8 pf
.subckt integrator1 inp inn refp refn outp outn vcm ibias vdd vss
xcore inp inn refp refn outp outn sump sumn sump sumn vcm ibias vdd vss integrator1_open
.ends integrator1

* the op-amp inputs xp and xn are ports of their own so that a testbench can break the loop there
.subckt integrator1_open inp inn refp refn outp outn sump sumn xp xn vcm ibias vdd vss
xrc inp inn refp refn sump sumn outp outn vss rc1
xamp xn xp outp outn vcm ibias vdd vss opamp
.ends integrator1_open

* second integrator, r3 = 200 kohm, r4 = 230 kohm, c2 = 16 pf
.subckt integrator2 inp inn refp refn outp outn vcm ibias vdd vss
xcore inp inn refp refn outp outn sump sumn sump sumn vcm ibias vdd vss integrator2_open
.ends integrator2

.subckt integrator2_open inp inn refp refn outp outn sump sumn xp xn vcm ibias vdd vss
xrc inp inn refp refn sump sumn outp outn vss rc2
xamp xn xp outp outn vcm ibias vdd vss opamp
.ends integrator2_open
