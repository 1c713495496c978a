drawnasync zero input: the transistors' limit cycle for the model, as long as the model's f0 needs

.include spice/integrator.spice
.include spice/adsm.spice
.include benches/modulator.spice

* u = 0 from the supply ramp, as in the mismatch bench
vinp_src sp 0 pwl(0 0 {tramp} {vcm})
vinn_src sn 0 pwl(0 0 {tramp} {vcm})

* clock held low, so the flop loads y without switching
vclock clk_src 0 0

.csparam tstop={tstop}

.csparam tmax={tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(y)
tran $&tmax $&tstop uic
wrdata zero_input.dat v(y)
quit
.endc
.end
