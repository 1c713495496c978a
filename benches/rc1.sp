drawnasync rc1: integrator gain of the drawn first passive network against its units

.include spice/rc1.spice

vmid mid 0 {vcm}

* resistors: each input driven against summing nodes held at vcm
xr inp inn refp refn rsump rsumn rmid rmid 0 rc1
vinp inp mid dc 0 ac 1
vinn inn mid dc 0 ac 1
vrefp refp mid dc 0 ac 1
vrefn refn mid dc 0 ac 1
vrsump rsump mid 0
vrsumn rsumn mid 0
vrmid rmid mid 0

* capacitors: the outputs driven, the current read where it arrives at the summing nodes
xc cmid cmid cmid cmid csump csumn outp outn 0 rc1
voutp outp mid dc 0 ac 1
voutn outn mid dc 0 ac 1
vcsump csump mid 0
vcsumn csumn mid 0
vcmid cmid mid 0

* the same units as the schematic draws them
xunitr uin mid 0 poly_200k
vuin uin mid dc 0 ac 1
xunitc utop ubottom mim_8p
vutop utop mid 0
vubottom ubottom mid dc 0 ac 1

.control
set num_threads=1
ac lin 1 100k 100k
let w = 2*pi*100e3
let r_unit = -1/real(i(vuin))
let c_unit = imag(i(vutop))/w
let r1p = -1/real(i(vinp))
let r1n = -1/real(i(vinn))
let r2p = -1/real(i(vrefp))
let r2n = -1/real(i(vrefn))
let c1p = imag(i(vcsump))/w
let c1n = imag(i(vcsumn))/w
let r1p_kohm = r1p/1e3
let r1n_kohm = r1n/1e3
let r2p_kohm = r2p/1e3
let r2n_kohm = r2n/1e3
let c1p_pf = c1p*1e12
let c1n_pf = c1n*1e12
let r2_r1_p = r2p/r1p
let r2_r1_n = r2n/r1n
let e1p = 100*abs(r_unit*c_unit/(r1p*c1p) - 1)
let e1n = 100*abs(r_unit*c_unit/(r1n*c1n) - 1)
let e2p = 100*abs(r_unit*c_unit/(r2p*c1p) - 1)
let e2n = 100*abs(r_unit*c_unit/(r2n*c1n) - 1)
let e1 = (e1p + e1n + abs(e1p - e1n))/2
let e2 = (e2p + e2n + abs(e2p - e2n))/2
let gain_error_pct = (e1 + e2 + abs(e1 - e2))/2
let c_pn_pct = 100*(c1p/c1n - 1)
print r1p_kohm r1n_kohm r2p_kohm r2n_kohm c1p_pf c1n_pf
print r2_r1_p r2_r1_n c_pn_pct
print gain_error_pct
.endc
.end
