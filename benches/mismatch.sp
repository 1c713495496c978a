drawnasync mismatch: zero-input duty cycle of one mismatch sample

.include spice/integrator.spice
.include spice/adsm.spice
.include benches/modulator.spice

* D over 8 periods moved by at most 2.6e-4 from 4 ns to 1 ns (make steps), so this deck takes the coarser step
.param tmax=4n

* u = 0, the input's common mode ramping with the supply
vinp_src sp 0 pwl(0 0 {tramp} {vcm})
vinn_src sn 0 pwl(0 0 {tramp} {vcm})

* clock held low, so the flop loads y without switching
vclock clk_src 0 0

* 8 periods are read after the 20 us start-up bound, 33 us leaves room for f0 down to 0.7 mhz
.csparam tmax={tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(y)
tran $&tmax 33u uic
wrdata mismatch.dat v(y)
quit
.endc
.end
