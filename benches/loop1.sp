* loop1: first op-amp in its integrator, open-loop gain and loop stability
.include spice/integrator.spice

* integrator 1 with its sources and the input resistors of integrator 2 as load
.subckt harness sump sumn xp xn outp outn
vsupply supply 0 {vdd}
rsupply supply vdd 1
vmid mid 0 {vcm}
rinp mid inp 1k
rinn mid inn 1k
rrefp mid refp_ref 10
rrefn mid refn_ref 10
rdacp refp_ref refp 2k
rdacn refn_ref refn 2k
rvcm mid vcm 500k
ibias vdd ibias 10u
xint inp inn refp refn outp outn sump sumn xp xn vcm ibias vdd 0 integrator1_open
xloadp outp mid 0 poly_200k
xloadn outn mid 0 poly_200k
cloadp outp 0 50f
cloadn outn 0 50f
.ends harness

.include benches/loop_gain.spice
.end
