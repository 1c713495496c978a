drawnasync sampler: the two flops clocked on transistors behind the whole modulator, at zero input

.include spice/integrator.spice
.include spice/adsm.spice
.include benches/modulator.spice

* u = 0, the input's common mode ramping with the supply
vinp_src sp 0 pwl(0 0 {tramp} {vcm})
vinn_src sn 0 pwl(0 0 {tramp} {vcm})

* the clock starts at the 20 us start-up bound and runs for a few periods of y only, because at
* 200 mhz it sets the time step. 6.5 us hold three whole periods of y and q2 at 0.72 mhz, however
* the window falls in the cycle.
.param tclock=20u twindow=6.5u
vclock clk_src 0 pulse(0 {vdd} {tclock} 100p 100p {0.5/fclk-100p} {1/fclk})

.csparam tstop={tclock+twindow}
.csparam tmax={tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(y) v(q2)
tran $&tmax $&tstop uic
wrdata sampler.dat v(y) v(q2)
quit
.endc
.end
