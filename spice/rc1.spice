.include passives.spice

* first integrator's passive network, r1 = r2 = 200 kohm and c1 = 8 pf a side
.subckt rc1 inp inn refp refn sump sumn outp outn vss
xr1p inp sump vss poly_200k $ input, r2/r1 sets the gain of d
xr1n inn sumn vss poly_200k
xr2p refp sump vss poly_200k $ dac, equal to r1 for full scale at u = 1
xr2n refn sumn vss poly_200k
xc1p sump outp mim_8p $ top plate on the summing node, away from the output swing
xc1n sumn outn mim_8p
.ends rc1
