.include passives.spice

* second integrator's passive network, r3 = 200 kohm, r4 = 230 kohm and c2 = 16 pf a side
.subckt rc2 inp inn refp refn sump sumn outp outn vss
xr3p inp sump vss poly_200k $ from the first integrator
xr3n inn sumn vss poly_200k
xr4p refp sump vss poly_230k $ dac, r4 c2 sets f0 with the hysteresis
xr4n refn sumn vss poly_230k
xc2pa sump outp mim_8p $ top plate on the summing node
xc2pb sump outp mim_8p
xc2na sumn outn mim_8p
xc2nb sumn outn mim_8p
.ends rc2
