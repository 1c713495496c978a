drawnasync transfer: whole modulator at one input u

.include spice/integrator.spice
.include spice/adsm.spice
.include benches/modulator.spice

* the loop starts at u = 0 from the supply ramp, and the input steps to uin at the 20 us start-up bound.
* the step gets 12 us to settle (about 8 time constants at tt), then the window that is read holds
* about 12 periods at f/f0 = 1 - u^2.
.param uin=0 tstep=20u tedge=10n tsettle=12u
vinp_src sp 0 pwl(0 0 {tramp} {vcm} {tstep} {vcm} {tstep+tedge} {vcm+0.4*uin})
vinn_src sn 0 pwl(0 0 {tramp} {vcm} {tstep} {vcm} {tstep+tedge} {vcm-0.4*uin})

* clock held low, so the flop loads y without switching
vclock clk_src 0 0

.csparam tstop={tstep+tsettle+12u/(1-uin*uin)}

.csparam tmax={tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(y) v(sp) v(sn) v(xadsm.out1p) v(xadsm.out1n) v(xadsm.out2p) v(xadsm.out2n)
tran $&tmax $&tstop uic
let u = (v(sp)-v(sn))/0.8
wrdata transfer.dat v(y) u v(xadsm.out1p) v(xadsm.out1n) v(xadsm.out2p) v(xadsm.out2n)
quit
.endc
.end
