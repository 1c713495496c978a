drawnasync overload: whole modulator at u = 0, then 10 us at u = +1.25 and at u = -1.25, each followed by u = 0

.include spice/integrator.spice
.include spice/adsm.spice
.include benches/modulator.spice

* recovery is read from each period against 5 % of f0 and 0.01 of the duty, and the same tolerance as
* top keeps the comparator's crossings from scattering with the step
.options trtol=1

* u = 0 up to 28.5 us, where f0 is read from the last 8 us as in top. then each sign in turn is held
* at +-1.25 (1.0 v differential) for 10 us and followed by 30 us at u = 0. both integrators clip
* during the overload and the loop took about 15 us to recover, so 20 us left too little room for
* the three periods that are read and for the loop to settle before the second overload.
.param tzero=28.5u tover=10u trecover=30u tedge=10n vover=0.5
.param tplus={tzero} tminus={tzero+tover+trecover}
vinp_src sp 0 pwl(0 0 {tramp} {vcm} {tplus} {vcm} {tplus+tedge} {vcm+vover}
+ {tplus+tover} {vcm+vover} {tplus+tover+tedge} {vcm}
+ {tminus} {vcm} {tminus+tedge} {vcm-vover}
+ {tminus+tover} {vcm-vover} {tminus+tover+tedge} {vcm})
vinn_src sn 0 pwl(0 0 {tramp} {vcm} {tplus} {vcm} {tplus+tedge} {vcm-vover}
+ {tplus+tover} {vcm-vover} {tplus+tover+tedge} {vcm}
+ {tminus} {vcm} {tminus+tedge} {vcm+vover}
+ {tminus+tover} {vcm+vover} {tminus+tover+tedge} {vcm})

* clock held low, so the flop loads y without switching
vclock clk_src 0 0

.csparam tstop={tminus+tover+trecover}
.csparam tmax={tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(y) v(sp) v(sn) v(xadsm.out1p) v(xadsm.out1n) v(xadsm.out2p) v(xadsm.out2n)
tran $&tmax $&tstop uic
let u = (v(sp)-v(sn))/0.8
wrdata overload.dat v(y) u v(xadsm.out1p) v(xadsm.out1n) v(xadsm.out2p) v(xadsm.out2n)
quit
.endc
.end
