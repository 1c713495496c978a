drawnasync noise: input-referred noise of the first integrator, loop closed, dac at rest

.include spice/integrator.spice
.include spice/bias.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vrefh_src refh_src 0 {vrefh}
rrefh refh_src vrefh 10
vrefl_src refl_src 0 {vrefl}
rrefl refl_src vrefl 10
xbias vrefh vrefl ibias1 ibias_op2 ibias_cmp vcm vdd vdd 0 bias
xdiode2 ibias_op2 ibias_op2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiodec ibias_cmp ibias_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* differential input through the source's 1 kohm, the e sources are noiseless
vmid mid 0 {vcm}
vdif dif 0 dc 0 ac 1
ep srcp mid dif 0 0.5
en srcn mid dif 0 -0.5
rsp srcp inp 1k
rsn srcn inn 1k

* dac resistors at the common mode through 2 kohm, as one gate's resistance
rdacp mid refp 2k
rdacn mid refn 2k
xint inp inn refp refn outp outn vcm ibias1 vdd 0 integrator1

* integrator 2's input resistors as load, their far ends at its summing nodes
xloadp outp mid 0 poly_200k
xloadn outn mid 0 poly_200k

.control
set num_threads=1
op
noise v(outp, outn) vdif dec 20 10 5k 1
setplot noise2
let noise_in_uv = 1e6*inoise_total
print noise_in_uv
.endc
.end
