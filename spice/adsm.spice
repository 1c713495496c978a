.subckt adsm vinp vinn vrefh vrefl y yb vdd vss

* bias and common-mode reference
xbias vrefh vrefl ibias1 ibias2 ibiasc vcm vdd vdd vss bias

* loop filter, drawn as op-amps and passive networks, so the op-amp's inp sits on sumn as in integrator.spice
xrc1 vinp vinn dac1p dac1n sum1p sum1n out1p out1n vss rc1
xamp1 sum1n sum1p out1p out1n vcm ibias1 vdd vss opamp
xrc2 out1p out1n dac2p dac2n sum2p sum2n out2p out2n vss rc2
xamp2 sum2n sum2p out2p out2n vcm ibias2 vdd vss opamp

* quantiser
xcmp out2p out2n y yb vrefl ibiasc vdd vss comparator

* feedback dacs, the first one crossed because the path through two integrators does not invert
xdac1 y yb vrefh vrefl dac1n dac1p vdd vss dac_switch
xdac2 y yb vrefh vrefl dac2p dac2n vdd vss dac_switch
.ends adsm
