drawnasync comparator ramps: switching levels at the loop's slope and at half of it, for the model

.csparam vddc={vdd}
.param amplitude=0.3
.param rise_fast={2*amplitude/slope}
.param rise_slow={4*amplitude/slope}
.param t1={1u+rise_fast}
.param t2={t1+rise_fast}
.param t3={t2+rise_slow}
.param t4={t3+rise_slow}
.csparam t1c={t1}
.csparam t2c={t2}
.csparam t3c={t3}
.csparam t4c={t4}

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

* the bias cell of this corner on its own supply
vsupb supb 0 {vdd}
rsupb supb vddb 1
xbias vrefh vrefl ibias_op1 ibias_op2 ibias vcm_bias vddb vddb 0 bias
xdiode1 ibias_op1 ibias_op1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode2 ibias_op2 ibias_op2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cvcm vcm_bias 0 100f

* one triangle at the loop's slope, then one at half of it, through 1k per side
vdif dif 0 pwl(0 {-amplitude} 1u {-amplitude} {t1} {amplitude} {t2} {-amplitude} {t3} {amplitude} {t4} {-amplitude})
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

.control
set num_threads=1
tran 0.2n $&t4c 0 0.5n
let vmid = vddc/2
let vd = v(inp) - v(inn)

* input level where y passes mid-rail, on each edge of each triangle
meas tran up_fast find vd when v(y)=$&vmid rise=1 from=1u to=$&t1c
meas tran down_fast find vd when v(y)=$&vmid fall=1 from=$&t1c to=$&t2c
meas tran up_slow find vd when v(y)=$&vmid rise=1 from=$&t2c to=$&t3c
meas tran down_slow find vd when v(y)=$&vmid fall=1 from=$&t3c to=$&t4c
let level_fast_mv = 1000*(up_fast - down_fast)/2
let level_slow_mv = 1000*(up_slow - down_slow)/2
let centre_mv = 1000*(up_fast + down_fast + up_slow + down_slow)/4
print level_fast_mv
print level_slow_mv
print centre_mv
.endc
.end
