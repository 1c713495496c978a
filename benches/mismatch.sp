drawnasync mismatch: zero-input duty cycle of one mismatch sample

.include spice/integrator.spice
.include spice/adsm.spice
.include benches/modulator.spice

* a 0.3 us kick at u = 0.25 leaves the operating point, then u = 0
vinp_src sp 0 pwl(0 {vcm+0.1} 0.3u {vcm+0.1} 0.31u {vcm})
vinn_src sn 0 pwl(0 {vcm-0.1} 0.3u {vcm-0.1} 0.31u {vcm})

* clock held low, so the flop loads y without switching
vclock clk_src 0 0

.control
set wr_singlescale
set wr_vecnames
tran 2n 18u
wrdata mismatch.dat v(y)
quit
.endc
.end
