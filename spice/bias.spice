.subckt bias vrefh vrefl ibias_op1 ibias_op2 ibias_cmp vcm_out vdd vdd_start vss

* beta multiplier core
* a regular pfet_01v8 of this size needs about 1.3 v of vsg at 10 ua, which leaves no room
* for the m2 branch at 1.62 v, so every pmos of the mirror is lvt.
xm1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vov near 0.15 v at 10 ua
xm2 p n1 nr vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4x m1
xr1 nr vss vss sky130_fd_pr__res_high_po_1p41 l=42.5 $ about 10 kohm, centres the drawn cell's 5.5 to 13.2 ua in the 5 to 15 ua window
xm3 n1 p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long for matching
xm4 p p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as m3

* outputs
xm5 ibias_op1 p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 with m4
xm6 ibias_op2 p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 with m4
xm7 ibias_cmp p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 with m4

* start-up latch
* its sources are on vdd_start, a pin of its own that the level above joins to vdd, so a bench can
* read the latch's current on an extracted cell. the n-well stays on vdd.
* the latch powers up with t low, so m12 injects into n1. once the core carries current,
* m11 pulls s low and m8 pulls t high, which turns m10, m12 and m9 off and leaves no static current.
xm8 t p vdd_start vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/16 core sense
xm9 t s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak hold of t
xm10 s t vdd_start vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, loses to m11
xm11 s n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of m1
xm12 n1 t vdd_start vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ injector, a few ua

* power-up state of the latch
* a fast supply ramp couples t up through the gates of m10 and m12 and can leave the latch
* half set with no injection, so t is held to vss and s to vdd by these capacitors.
xc1 t vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 130 ff, 7x the gate coupling
xc2 s vdd sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 70 ff

* common-mode divider
xr2 vrefh vh1 vss sky130_fd_pr__res_high_po_0p35 l=100 $ 3 units a side, about 0.3 mohm
xr3 vh1 vh2 vss sky130_fd_pr__res_high_po_0p35 l=100
xr4 vh2 vcm_out vss sky130_fd_pr__res_high_po_0p35 l=100
xr5 vcm_out vl2 vss sky130_fd_pr__res_high_po_0p35 l=100
xr6 vl2 vl1 vss sky130_fd_pr__res_high_po_0p35 l=100
xr7 vl1 vrefl vss sky130_fd_pr__res_high_po_0p35 l=100

.ends
