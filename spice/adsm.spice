.subckt adsm vinp vinn vrefh vrefl y yb vdd vss

* bias and common-mode reference
xbias vrefh vrefl ibias1 ibias2 ibiasc vcm vdd vdd vss bias

* loop filter
xint1 vinp vinn dac1p dac1n out1p out1n vcm ibias1 vdd vss integrator1
xint2 out1p out1n dac2p dac2n out2p out2n vcm ibias2 vdd vss integrator2

* quantiser
xcmp out2p out2n y yb vrefl ibiasc vdd vss comparator

* feedback dacs, the first one crossed because the path through two integrators does not invert
xdac1 y yb vrefh vrefl dac1n dac1p vdd vss dac_switch
xdac2 y yb vrefh vrefl dac2p dac2n vdd vss dac_switch

* wire loads between blocks
cw_out1p out1p vss 30f
cw_out1n out1n vss 30f
cw_out2p out2p vss 30f
cw_out2n out2n vss 30f
cw_dac1p dac1p vss 20f
cw_dac1n dac1n vss 20f
cw_dac2p dac2p vss 20f
cw_dac2n dac2n vss 20f
cw_y y vss 30f
cw_yb yb vss 30f
cw_vcm vcm vss 20f
.ends adsm
