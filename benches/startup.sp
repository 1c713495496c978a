drawnasync startup: bias start-up after a fast and a slow supply ramp

.param tfast=1u tslow=10m thold=20u
.param tramp={tfast}
.csparam tfast={tfast}
.csparam tslow={tslow}
.csparam thold={thold}

* the slow ramp is quasi-static, and the truncation error control shortens the step where the core starts
.param slowmax=100n
.csparam slowmax={slowmax}

* supply, the op uses the dc value
vsupply supply 0 dc {vdd} pwl(0 0 {tramp} {vdd} {tramp+thold} {vdd})
rsupply supply vdd_ip 1

* static references
vrefh_src refh 0 {vrefh}
rrefh refh vrefh 10
vrefl_src refl 0 {vrefl}
rrefl refl vrefl 10

* the start-up latch's own supply pin, sensed
vstart vdd_ip vdd_start 0
xbias vrefh vrefl ibias_op1 ibias_op2 ibias_cmp vcm vdd_ip vdd_start 0 bias

* receiving diodes of the op-amps and the comparator
vsense ibias_op1 load_op1 0
xload_op1 load_op1 load_op1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_op2 ibias_op2 ibias_op2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cmp ibias_cmp ibias_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cload_vcm vcm 0 100f

.control
set num_threads=1
* running current at full supply
op
let irun = abs(i(vsense))
let itotal = abs(i(vsupply))
set irun = "$&irun"
set itotal = "$&itotal"

* settle time is the last sample outside 5 % of the op current after the ramp, so a bias
* that never settles reports the whole hold time

* fast ramp
let tstop = tfast + thold
tran 5n $&tstop 0 10n
let ib = abs(i(vsense))
let outside = (abs(ib - $irun) gt 0.05*$irun) * (time ge tfast)
let late = vecmax(time * outside) - tfast
let settle = 1e6*(late + abs(late))/2
set settle_fast = "$&settle"
let istart = abs(i(vstart))
let last = length(time) - 1
let leak = istart[last]
set leak_fast = "$&leak"

* slow ramp
alterparam tramp=$&tslow
reset
let tstop = tslow + thold
tran 1u $&tstop 0 $&slowmax
let ib = abs(i(vsense))
let outside = (abs(ib - $irun) gt 0.05*$irun) * (time ge tslow)
let late = vecmax(time * outside) - tslow
let settle = 1e6*(late + abs(late))/2
set settle_slow = "$&settle"
let istart = abs(i(vstart))
let last = length(time) - 1
let leak = istart[last]
set leak_slow = "$&leak"

* figures
let i_run_ua = 1e6*$irun
let i_total_ua = 1e6*$itotal
let settle_fast_us = $settle_fast
let settle_slow_us = $settle_slow
let settle_us = ($settle_fast + $settle_slow + abs($settle_fast - $settle_slow))/2
let startup_leak_pct = 50*($leak_fast + $leak_slow + abs($leak_fast - $leak_slow))/$irun
print i_run_ua
print i_total_ua
print settle_fast_us
print settle_slow_us
print settle_us
print startup_leak_pct
.endc
.end
