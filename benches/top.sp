drawnasync top: whole modulator from its supply ramp, then at u = 0, +0.5 and -0.5

.include spice/integrator.spice
.include spice/adsm.spice
.include benches/modulator.spice

* the start-up is read from each period's duty against a 0.001 bound, about 1 ns of a period. with
* ngspice's default truncation-error tolerance (trtol 7), that duty scattered from period to period:
* the start-up crossing at ss_1v62_m40 moved 0.17 us from a 2 ns to a 0.5 ns step, and at tt_1v80_27
* 1.2 us from 1 ns to 0.25 ns, against tenths of margin of 0.1 and 0.44 us. with trtol 1 it moved
* 0.002 us at tt_1v80_27 and 0.025 us at ss_1v62_m40 from 2 ns to 0.5 ns, so this deck takes 2 ns
.param tmax=2n
.options trtol=1

* u = 0 for 28.5 us, then 18 us at +0.5 and at -0.5
* the loop starts by itself from the ramp, and its start-up is read against the settled zero-input
* cycle of 20.5 to 28.5 us, since no window opens before the 20 us start-up bound.
* each step of u settles with a time constant of r1 c1 r3/r4 (1.4 us, 1.8 us at high rc), so the
* stretches at +-0.5 give it 10 us before the 8 us that are measured.
.param tzero=28.5u tstretch=18u tedge=10n
vinp_src sp 0 pwl(0 0 {tramp} {vcm} {tzero} {vcm} {tzero+tedge} {vcm+0.2}
+ {tzero+tstretch} {vcm+0.2} {tzero+tstretch+tedge} {vcm-0.2})
vinn_src sn 0 pwl(0 0 {tramp} {vcm} {tzero} {vcm} {tzero+tedge} {vcm-0.2}
+ {tzero+tstretch} {vcm-0.2} {tzero+tstretch+tedge} {vcm+0.2})

* clock held low, so the flop loads y without switching. a running 200 mhz clock would set the
* time step of the whole run, so the sampler bench clocks the flops in a short window of its own.
vclock clk_src 0 0

.meas tran ianalog avg i(vanalog) from={tzero-8u} to={tzero}
.meas tran power_mw param='-ianalog*vdd*1e3'
.csparam tstop={tzero+2*tstretch}
.csparam tmax={tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(y) v(sp) v(sn) vanalog#branch
tran $&tmax $&tstop uic
let u = v(sp)-v(sn)
wrdata top.dat v(y) u
quit
.endc
.end
