* loop2: second op-amp in its integrator, open-loop gain and loop stability
.include spice/integrator.spice

* integrator 2 fed from the output of integrator 1 and loaded by the comparator inputs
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
xint inp inn refp refn outp outn sump sumn xp xn vcm ibias vdd 0 integrator2_open
cloadp outp 0 70f
cloadn outn 0 70f

* comparator input network, 50k to the gate and 400k to a feedback level that y holds at vss or vrefl
xcinp outp gatep 0 sky130_fd_pr__res_high_po_0p35 l=50
xcinn outn gaten 0 sky130_fd_pr__res_high_po_0p35 l=50
xcfbp gatep levelp 0 sky130_fd_pr__res_high_po_0p35 l=400
xcfbn gaten leveln 0 sky130_fd_pr__res_high_po_0p35 l=400
vlevelp levelp 0 0
vleveln leveln 0 {vrefl}
.ends harness

.include benches/loop_gain.spice
.end
