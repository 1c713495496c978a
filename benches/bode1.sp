bode1: differential loop gain of the first op-amp against frequency

.include benches/loop1.sp

* the control block of loop_gain.spice runs first and leaves its ac vectors current
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
wrdata bode1.dat loopddb phased
.endc
.end
