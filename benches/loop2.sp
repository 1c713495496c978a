* loop2: second op-amp in its integrator, open-loop gain and loop stability
.include spice/integrator.spice
.include spice/bias.spice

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
vrefh_src refh_src 0 {vrefh}
rrefh refh_src vrefh 10
vrefl_src refl_src 0 {vrefl}
rrefl refl_src vrefl 10

* the bias cell of this corner, its other outputs into the diodes that they feed
xbias vrefh vrefl ibias_op1 ibias_op2 ibias_cmp vcm vdd vdd 0 bias
vsense ibias_op2 ibias 0
xdiode ibias_op1 ibias_op1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail vdsat replica, fed by the comparator output at the density of xm5
xtailref ibias_cmp ibias_cmp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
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
