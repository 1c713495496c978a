* supplies and references ramp up together from 0 v, as on the chip, so no pin sits above an
* unpowered well. the benches start with uic from this ramp and never solve an operating point.
.param tramp=1u

* maximum time step of the whole-loop benches with their clock held, shown fine enough by runs at
* a quarter of it (make steps). at 4 ns the extracted whole's start-up read 19.9 us at tt_1v80_27
* against 13.7 us at 1 ns, so only the mismatch deck, which reads D alone, keeps 4 ns. top takes 2 ns
* with a tighter truncation-error tolerance for its start-up row.
.param tmax=2n

* klu ran the mismatch deck on the extracted whole in 27 s of processor time against 41 s with sparse
.options klu
vanalog vdd_src 0 pwl(0 0 {tramp} {vdd})
rvdd vdd_src vdd 1
vdigital vdig_src 0 pwl(0 0 {tramp} {vdd})
rvdig vdig_src vdig 1
vrefh_src refh_src 0 pwl(0 0 {tramp} {vrefh})
rrefh refh_src vrefh 10
vrefl_src refl_src 0 pwl(0 0 {tramp} {vrefl})
rrefl refl_src vrefl 10

* input through the source's own resistance
rinp sp vinp 1k
rinn sn vinn 1k

* device under test
xadsm vinp vinn vrefh vrefl y yb vdd 0 adsm

* sampler's two flops on their own supply
rclock clk_src clk 50
xsample1 clk y 0 0 vdig vdig q1 sky130_fd_sc_hd__dfxtp_1
xsample2 clk q1 0 0 vdig vdig q2 sky130_fd_sc_hd__dfxtp_1
cq2 q2 0 5f
