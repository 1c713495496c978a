drawnasync passives: integrator resistors with their dac gates, and capacitors, for the model

.include spice/integrator.spice

vsupply vdd 0 {vdd}
vrefh_src vrefh 0 {vrefh}
vrefl_src vrefl 0 {vrefl}
vmid mid 0 {vcm}
vhigh yhigh 0 {vdd}

* input resistors, 0.1 v across each near the summing node's level
vin1 in1 0 {vcm+0.1}
xr1 in1 mid 0 poly_200k
vin3 in3 0 {vcm+0.1}
xr3 in3 mid 0 poly_200k

* dac paths, a gate in series with each resistor, y high
xdac yhigh 0 vrefh vrefl dp dn vdd 0 dac_switch
xr2p dp s2p 0 poly_200k
xr2n dn s2n 0 poly_200k
vs2p s2p mid 0
vs2n s2n mid 0
xdac4 yhigh 0 vrefh vrefl ep en vdd 0 dac_switch
xr4p ep s4p 0 poly_230k
xr4n en s4n 0 poly_230k
vs4p s4p mid 0
vs4n s4n mid 0

* integrating capacitors at 1 mhz
vc1 c1top mid dc 0 ac 1
xc1 c1top mid mim_8p

.control
set num_threads=1
op
let r1_kohm = 0.1/(-i(vin1))/1000
let r3_kohm = 0.1/(-i(vin3))/1000
let r2_kohm = 0.5*((v(vrefh)-v(mid))/i(vs2p) + (v(mid)-v(vrefl))/(-i(vs2n)))/1000
let r4_kohm = 0.5*((v(vrefh)-v(mid))/i(vs4p) + (v(mid)-v(vrefl))/(-i(vs4n)))/1000
print r1_kohm
print r2_kohm
print r3_kohm
print r4_kohm
ac lin 1 1meg 1meg
let c1_pf = 1e12*imag(-i(vc1))/(2*pi*1e6)
print c1_pf
.endc
.end
