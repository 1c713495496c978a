drawnasync top: whole modulator at u = 0, +0.5 and -0.5

.include spice/integrator.spice
.include spice/adsm.spice
.include benches/modulator.spice

* u = 0 for 12.5 us, then 12 us at +0.5 and at -0.5
* the operating point is the loop's balanced point, with the comparator between its states. a 100 ns
* nudge at u = 0.025 starts the limit cycle. an input held from t = 0 would be balanced in that point,
* and its release is a step that the loop needs about seven periods to settle from.
.param tstretch=12u tedge=10n
vinp_src sp 0 pwl(0 {vcm} 10n {vcm+0.01} 110n {vcm+0.01} 120n {vcm} {0.5u+tstretch} {vcm} {0.5u+tstretch+tedge} {vcm+0.2}
+ {0.5u+2*tstretch} {vcm+0.2} {0.5u+2*tstretch+tedge} {vcm-0.2})
vinn_src sn 0 pwl(0 {vcm} 10n {vcm-0.01} 110n {vcm-0.01} 120n {vcm} {0.5u+tstretch} {vcm} {0.5u+tstretch+tedge} {vcm-0.2}
+ {0.5u+2*tstretch} {vcm-0.2} {0.5u+2*tstretch+tedge} {vcm+0.2})

* 200 MHz sampling clock
vclock clk_src 0 pulse(0 {vdd} 0 100p 100p {0.5/fclk-100p} {1/fclk})

.meas tran ianalog avg i(vanalog) from={0.5u+tstretch/3} to={0.5u+tstretch}
.meas tran power_mw param='-ianalog*vdd*1e3'
.csparam tstop={0.5u+3*tstretch}

.control
set wr_singlescale
set wr_vecnames
tran 2n $&tstop
let u = v(sp)-v(sn)
wrdata top.dat v(y) u
quit
.endc
.end
