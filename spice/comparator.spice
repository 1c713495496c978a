.subckt comparator inp inn y yb vrefl ibias vdd vss

* bias
* the tail is mirrored from a wide diode, because the 2/2 contract diode needs more
* drain voltage than the input pair leaves at an input common mode of 0.73 v
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ contract diode, 10 ua
xmc pb ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1x copy
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turn-around diode
xmpc nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ua
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide diode, low vdsat for the tail
xmt tail nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 2x, 20 ua tail

* hysteresis network
* the feedback level swings between vss and vrefl, which makes vh = vrefl*rin/rf at the
* input pins, independent of the transistors. rin and rf share one 50k unit to hold the ratio.
xrinp inp gp vss sky130_fd_pr__res_high_po_0p35 l=50 $ rin unit
xrinn inn gn vss sky130_fd_pr__res_high_po_0p35 l=50 $ rin unit
xrfp1 gp fp1 vss sky130_fd_pr__res_high_po_0p35 l=50 $ rf = 8 units
xrfp2 fp1 fp2 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfp3 fp2 fp3 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfp4 fp3 fp4 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfp5 fp4 fp5 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfp6 fp5 fp6 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfp7 fp6 fp7 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfp8 fp7 fbp vss sky130_fd_pr__res_high_po_0p35 l=50
xrfn1 gn fn1 vss sky130_fd_pr__res_high_po_0p35 l=50 $ rf = 8 units
xrfn2 fn1 fn2 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfn3 fn2 fn3 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfn4 fn3 fn4 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfn5 fn4 fn5 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfn6 fn5 fn6 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfn7 fn6 fn7 vss sky130_fd_pr__res_high_po_0p35 l=50
xrfn8 fn7 fbn vss sky130_fd_pr__res_high_po_0p35 l=50

* feedback levels, vrefl or vss
xsph fbp y vrefl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron << rf
xspl fbp yb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron << rf
xsnh fbn yb vrefl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron << rf
xsnl fbn y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron << rf

* preamp
xm1 outa gp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low vgs for tail headroom
xm2 outb gn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low vgs for tail headroom
xm3 outa outa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for headroom at ss cold
xm4 outb outb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for headroom at ss cold
xm5 outa outb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.75 of diode, gain boost
xm6 outb outa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.75 of diode, gain boost

* rail-to-rail output stage
xm7 mir outa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies side a
xm8 out outb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies side b
xm9 mir mir vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
xm10 out mir vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output

* output inverters
xi1n sp out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, light load on out
xi1p sp out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n sn sp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper
xi2p sn sp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3n y sn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the dac gates
xi3p y sn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi4n yb sp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the dac gates
xi4p yb sp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends comparator
