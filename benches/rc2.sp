drawnasync rc2: integrator gain of the drawn second passive network against its units

.include spice/rc2.spice

vmid mid 0 {vcm}

* resistors: each input driven against summing nodes held at vcm
xr inp inn refp refn rsump rsumn rmid rmid 0 rc2
vinp inp mid dc 0 ac 1
vinn inn mid dc 0 ac 1
vrefp refp mid dc 0 ac 1
vrefn refn mid dc 0 ac 1
vrsump rsump mid 0
vrsumn rsumn mid 0
vrmid rmid mid 0

* capacitors: the outputs driven, the current read where it arrives at the summing nodes
xc cmid cmid cmid cmid csump csumn outp outn 0 rc2
voutp outp mid dc 0 ac 1
voutn outn mid dc 0 ac 1
vcsump csump mid 0
vcsumn csumn mid 0
vcmid cmid mid 0

* the same units as the schematic draws them
xunitr uin mid 0 poly_200k
vuin uin mid dc 0 ac 1
xunitr4 uin4 mid 0 poly_230k
vuin4 uin4 mid dc 0 ac 1
xunitca utop ubottom mim_8p
xunitcb utop ubottom mim_8p
vutop utop mid 0
vubottom ubottom mid dc 0 ac 1

.control
set num_threads=1
ac lin 1 100k 100k
let w = 2*pi*100e3
let r_unit = -1/real(i(vuin))
let r4_unit = -1/real(i(vuin4))
let c_unit = imag(i(vutop))/w
let r3p = -1/real(i(vinp))
let r3n = -1/real(i(vinn))
let r4p = -1/real(i(vrefp))
let r4n = -1/real(i(vrefn))
let c2p = imag(i(vcsump))/w
let c2n = imag(i(vcsumn))/w
let r3p_kohm = r3p/1e3
let r3n_kohm = r3n/1e3
let r4p_kohm = r4p/1e3
let r4n_kohm = r4n/1e3
let c2p_pf = c2p*1e12
let c2n_pf = c2n*1e12
let r4_r3_p = r4p/r3p
let r4_r3_n = r4n/r3n
let e3p = 100*abs(r_unit*c_unit/(r3p*c2p) - 1)
let e3n = 100*abs(r_unit*c_unit/(r3n*c2n) - 1)
let e4p = 100*abs(r4_unit*c_unit/(r4p*c2p) - 1)
let e4n = 100*abs(r4_unit*c_unit/(r4n*c2n) - 1)
let e3 = (e3p + e3n + abs(e3p - e3n))/2
let e4 = (e4p + e4n + abs(e4p - e4n))/2
let gain_error_pct = (e3 + e4 + abs(e3 - e4))/2
let c_pn_pct = 100*(c2p/c2n - 1)
print r3p_kohm r3n_kohm r4p_kohm r4n_kohm c2p_pf c2n_pf
print r4_r3_p r4_r3_n c_pn_pct
print gain_error_pct
.endc
.end
