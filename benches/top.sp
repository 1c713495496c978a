drawnasync top: whole modulator at u = 0, +0.5 and -0.5

.include spice/integrator.spice
.include spice/adsm.spice
.include benches/modulator.spice

* a short kick at u = 0.25, then 12 us at u = 0, +0.5 and -0.5
.param tstretch=12u tedge=10n
vinp_src sp 0 pwl(0 {vcm+0.1} 0.5u {vcm+0.1} {0.5u+tedge} {vcm} {0.5u+tstretch} {vcm} {0.5u+tstretch+tedge} {vcm+0.2}
+ {0.5u+2*tstretch} {vcm+0.2} {0.5u+2*tstretch+tedge} {vcm-0.2})
vinn_src sn 0 pwl(0 {vcm-0.1} 0.5u {vcm-0.1} {0.5u+tedge} {vcm} {0.5u+tstretch} {vcm} {0.5u+tstretch+tedge} {vcm-0.2}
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
