* differential loop, voltage and current injection at the op-amp inputs
xa suma sumna xa_p xa_n outa outna harness
vinja_p xa_p suma dc 0 ac 0.5
vinja_n xa_n sumna dc 0 ac 0.5 180
xb sumb sumnb xb_p xb_n outb outnb harness
vinjb_p xb_p sumb dc 0 ac 0
vinjb_n xb_n sumnb dc 0 ac 0
iinjb_p 0 xb_p dc 0 ac 0.5
iinjb_n 0 xb_n dc 0 ac 0.5 180

* common-mode loop, injection across the 2 kohm resistor between ctrl and ctrlg
* a current i across it equals a series voltage i*r, so the replica below gives r
xc sumc sumnc sumc sumnc outc outnc harness
ivinjc xc.xint.xamp.ctrl xc.xint.xamp.ctrlg dc 0 ac 1
xd sumd sumnd sumd sumnd outd outnd harness
iiinjd 0 xd.xint.xamp.ctrl dc 0 ac 1
vreplica rreplica 0 dc 0 ac 1
xreplica rreplica 0 0 sky130_fd_pr__res_high_po_0p35 l=1

.control
op
let bias_ua = 1e6*i(v.xa.vsense)
let tail_margin_mv = 1000*(v(xa.xint.xamp.tail) - @m.xa.xtailref.msky130_fd_pr__nfet_01v8[vdsat])
print bias_ua
print tail_margin_mv

ac dec 40 1 1g
let fmhz = frequency/1e6

* open-loop gain of the op-amp in place
let gain = (v(outa) - v(outna))/(v(xa_p) - v(xa_n))
let gaindb = db(gain)
let gain_db = gaindb[0]
print gain_db
* a gain that never reaches 0 db leaves these defaults, which fail their rows
let ugbw_mhz = 0
let phase_deg = -180
let cm_phase_deg = -180
meas ac ugbw_mhz find fmhz when gaindb=0 fall=last

* differential loop gain, middlebrook double injection
let tv = -(v(suma) - v(sumna))/(v(xa_p) - v(xa_n))
let ireturn = i(vinjb_p) - i(vinjb_n)
let ti = ireturn/(1 - ireturn)
let loopd = (tv*ti - 1)/(tv + ti + 2)
let loopddb = db(loopd)
let phased = 180/pi*ph(loopd)
meas ac phase_deg find phased when loopddb=0 fall=last
let pm_deg = 180 + phase_deg - 360*(phase_deg gt 0)
print pm_deg

* common-mode loop gain, same method
let rprobe = -1/real(i(vreplica)[0])
let tvc = -v(xc.xint.xamp.ctrl)/(v(xc.xint.xamp.ctrl) + rprobe)
let iforward = (v(xd.xint.xamp.ctrl) - v(xd.xint.xamp.ctrlg))/rprobe
let tic = (1 - iforward)/iforward
let loopc = (tvc*tic - 1)/(tvc + tic + 2)
let loopcdb = db(loopc)
let phasec = 180/pi*ph(loopc)
meas ac cm_phase_deg find phasec when loopcdb=0 fall=last
let cm_pm_deg = 180 + cm_phase_deg - 360*(cm_phase_deg gt 0)
print cm_pm_deg
.endc
