* supplies and references
vanalog vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vdigital vdig_src 0 {vdd}
rvdig vdig_src vdig 1
vrefh_src refh_src 0 {vrefh}
rrefh refh_src vrefh 10
vrefl_src refl_src 0 {vrefl}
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
