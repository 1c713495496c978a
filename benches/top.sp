drawnasync top: whole modulator at u = 0, +0.5 and -0.5

.include spice/integrator.spice
.include spice/adsm.spice
.include benches/modulator.spice

* u = 0 for 12.5 us, then 18 us at +0.5 and at -0.5
* the operating point is the loop's balanced point, with the comparator between its states. a 100 ns
* nudge at u = 0.025 starts the limit cycle. an input held from t = 0 would be balanced in that point,
* and its release is a step that the loop needs about seven periods to settle from.
* each step of u settles with a time constant of r1 c1 r3/r4 (1.4 us, 1.8 us at high rc), so the
* stretches at +-0.5 give it 10 us before the 8 us that are measured.
.param tzero=12u tstretch=18u tedge=10n
vinp_src sp 0 pwl(0 {vcm} 10n {vcm+0.01} 110n {vcm+0.01} 120n {vcm} {0.5u+tzero} {vcm} {0.5u+tzero+tedge} {vcm+0.2}
+ {0.5u+tzero+tstretch} {vcm+0.2} {0.5u+tzero+tstretch+tedge} {vcm-0.2})
vinn_src sn 0 pwl(0 {vcm} 10n {vcm-0.01} 110n {vcm-0.01} 120n {vcm} {0.5u+tzero} {vcm} {0.5u+tzero+tedge} {vcm-0.2}
+ {0.5u+tzero+tstretch} {vcm-0.2} {0.5u+tzero+tstretch+tedge} {vcm+0.2})

* 200 MHz sampling clock
vclock clk_src 0 pulse(0 {vdd} 0 100p 100p {0.5/fclk-100p} {1/fclk})

.meas tran ianalog avg i(vanalog) from={0.5u+tzero-8u} to={0.5u+tzero}
.meas tran power_mw param='-ianalog*vdd*1e3'
.csparam tstop={0.5u+tzero+2*tstretch}

.control
set wr_singlescale
set wr_vecnames
save v(y) v(sp) v(sn) vanalog#branch
tran 2n $&tstop
let u = v(sp)-v(sn)
wrdata top.dat v(y) u
quit
.endc
.end
