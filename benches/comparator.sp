* comparator with its dac and sampler load

.include spice/comparator.spice
.include spice/dac_switch.spice
.include spice/bias.spice

.csparam vddc={vdd}

* maximum time step. the truncation error control still shortens the step at y's edges, so the
* delay and levels hold to a tenth of their margin, but edge_ns is resolved only to about a step.
.param cmax=0.5n
.csparam cmax={cmax}

* supplies and references
vsup sup 0 {vdd}
rsup sup vdd 1
vsupl supl 0 {vdd}
rsupl supl vddl 1
vrl rl 0 {vrefl}
rrl rl vrefl 10
vrh rh 0 {vrefh}
rrh rh vrefh 10
vvg vg 0 {vcm}

* the bias cell of this corner on its own supply, the op-amp outputs into their diodes
vsupb supb 0 {vdd}
rsupb supb vddb 1
xbias vrefh vrefl ibias_op1 ibias_op2 ibias vcm_bias vddb vddb 0 bias
xdiode1 ibias_op1 ibias_op1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode2 ibias_op2 ibias_op2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cvcm vcm_bias 0 100f

* differential input, 1k source
* slow ramps near each threshold for vh, then triangles at 0.5 v/us and 0.25 v/us
vdif dif 0 pwl(0 -0.2 1u -0.2 1.47u 0.035 4.47u 0.065 4.74u 0.2 5.5u 0.2
+ 5.97u -0.035 8.97u -0.065 9.24u -0.2 10u -0.2
+ 10.8u 0.2 11.5u 0.2 12.3u -0.2 13u -0.2
+ 14.6u 0.2 15.5u 0.2 17.1u -0.2 18u -0.2)
ep srcp 0 vol='{vcm} + 0.5*v(dif)'
en srcn 0 vol='{vcm} - 0.5*v(dif)'
rsp srcp inp 1k
rsn srcn inn 1k

xcmp inp inn y yb vrefl ibias vdd 0 comparator

* real load, two dacs into 200k and the sampler flop
xdac1 y yb vrefh vrefl dp1 dn1 vddl 0 dac_switch
xdac2 y yb vrefh vrefl dp2 dn2 vddl 0 dac_switch
rdp1 dp1 vg 200k
rdn1 dn1 vg 200k
rdp2 dp2 vg 200k
rdn2 dn2 vg 200k
xff 0 y 0 0 vddl vddl q sky130_fd_sc_hd__dfxtp_1

* on-resistance probes, 10 ua drawn from each output in both states
xdon vddl 0 vrefh vrefl tp1 tn1 vddl 0 dac_switch
xdoff 0 vddl vrefh vrefl tp0 tn0 vddl 0 dac_switch
itp1 tp1 vg 10u
itn1 tn1 vg 10u
itp0 tp0 vg 10u
itn0 tn0 vg 10u

.control
set num_threads=1
tran 0.1n 18u 0 $&cmax
let vmid = vddc/2
let vd = v(inp) - v(inn)

* static thresholds from the slow ramps
meas tran vthup find vd when v(y)=$&vmid rise=1 from=1u to=5.5u
meas tran vthdn find vd when v(y)=$&vmid fall=1 from=5.5u to=10u
let vh_mv = 1000*(vthup - vthdn)/2
let offset_mv = 1000*(vthup + vthdn)/2

* delay from the static threshold to y at mid-rail
meas tran tcu when vd=$&vthup rise=1 from=10u to=11.5u
meas tran tyu when v(y)=$&vmid rise=1 from=10u to=11.5u
meas tran tcd when vd=$&vthdn fall=1 from=11.5u to=13u
meas tran tyd when v(y)=$&vmid fall=1 from=11.5u to=13u
meas tran thcu when vd=$&vthup rise=1 from=13u to=15.5u
meas tran thyu when v(y)=$&vmid rise=1 from=13u to=15.5u
meas tran thcd when vd=$&vthdn fall=1 from=15.5u to=18u
meas tran thyd when v(y)=$&vmid fall=1 from=15.5u to=18u
let delay_up_ns = 1e9*(tyu - tcu)
let delay_down_ns = 1e9*(tyd - tcd)
let delay_ns = max(delay_up_ns, delay_down_ns)
let delay_half_ns = 1e9*max(thyu - thcu, thyd - thcd)

* output levels in both states
meas tran yhi min v(y) from=5u to=5.5u
meas tran ylo max v(y) from=9.5u to=10u
meas tran ybhi min v(yb) from=9.5u to=10u
meas tran yblo max v(yb) from=5u to=5.5u
let y_high_min_v = min(yhi, ybhi)
let y_low_max_v = max(ylo, yblo)
let y_high_pct = 100*y_high_min_v/vddc
let y_low_pct = 100*y_low_max_v/vddc

* edges into the real load
let vlo = 0.1*vddc
let vhi = 0.9*vddc
meas tran tyr trig v(y) val=$&vlo rise=1 from=10u targ v(y) val=$&vhi rise=1 from=10u
meas tran tyf trig v(y) val=$&vhi fall=1 from=11.5u targ v(y) val=$&vlo fall=1 from=11.5u
meas tran tybf trig v(yb) val=$&vhi fall=1 from=10u targ v(yb) val=$&vlo fall=1 from=10u
meas tran tybr trig v(yb) val=$&vlo rise=1 from=11.5u targ v(yb) val=$&vhi rise=1 from=11.5u
let edge_ns = 1e9*max(max(tyr, tyf), max(tybr, tybf))

* supply current of the comparator alone
meas tran isup avg i(vsup) from=10u to=18u
let icmp_ua = -1e6*isup

* worst transmission-gate on-resistance
meas tran vph find v(vrefh) at=18u
meas tran vpl find v(vrefl) at=18u
meas tran vtp1 find v(tp1) at=18u
meas tran vtn1 find v(tn1) at=18u
meas tran vtp0 find v(tp0) at=18u
meas tran vtn0 find v(tn0) at=18u
let ron_kohm = max(max(vph - vtp1, vpl - vtn1), max(vpl - vtp0, vph - vtn0))/10u/1000

print vh_mv
print offset_mv
print delay_up_ns
print delay_down_ns
print delay_ns
print delay_half_ns
print y_high_min_v
print y_low_max_v
print y_high_pct
print y_low_pct
print edge_ns
print icmp_ua
print ron_kohm
.endc
.end
