drawnasync passives: the integrators' drawn networks with their dac gates, for the model

.include spice/integrator.spice

vsupply vdd 0 {vdd}
vrefh_src vrefh 0 {vrefh}
vrefl_src vrefl 0 {vrefl}
vmid mid 0 {vcm}
vhigh yhigh 0 {vdd}

* summing nodes held at the common mode through 0 v sources, which read each resistor's current
vs1p s1p mid 0
vs1n s1n mid 0
vs2p s2p mid 0
vs2n s2n mid 0

* input resistors with 0.1 v across them, dac resistors through a gate each with y high
vin1 in1 0 {vcm+0.1}
vin3 in3 0 {vcm+0.1}
xdac1 yhigh 0 vrefh vrefl dp1 dn1 vdd 0 dac_switch
xdac2 yhigh 0 vrefh vrefl dp2 dn2 vdd 0 dac_switch
vr2p dp1 r2p 0
vr2n dn1 r2n 0
vr4p dp2 r4p 0
vr4n dn2 r4n 0

* capacitors driven from the output side at 1 mhz, read as the current into the held summing node,
* so that the output's own capacitance to ground is left out
vc1 o1p mid dc 0 ac 1
vc2 o2p mid dc 0 ac 1
xrc1 in1 mid r2p r2n s1p s1n o1p mid 0 rc1
xrc2 in3 mid r4p r4n s2p s2n o2p mid 0 rc2

.control
set num_threads=1
op
let r1_kohm = 0.1/(-i(vin1))/1000
let r3_kohm = 0.1/(-i(vin3))/1000
let r2_kohm = 0.5*((v(vrefh)-v(mid))/i(vr2p) + (v(mid)-v(vrefl))/(-i(vr2n)))/1000
let r4_kohm = 0.5*((v(vrefh)-v(mid))/i(vr4p) + (v(mid)-v(vrefl))/(-i(vr4n)))/1000
print r1_kohm
print r2_kohm
print r3_kohm
print r4_kohm
ac lin 1 1meg 1meg
let c1_pf = 1e12*imag(i(vs1p))/(2*pi*1e6)
let c2_pf = 1e12*imag(i(vs2p))/(2*pi*1e6)
print c1_pf
print c2_pf
.endc
.end
