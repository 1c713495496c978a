.subckt opamp inp inn outp outn vcm ibias vdd vss

* bias
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ibias diode per contract
xmb1 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ua copy
xmb2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 ua, unit of all pmos sources
xmb3 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 ua into nbias
xmb4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low density, vdsat near 0.1 v

* cascode bias, 0.2 v above the tail node
xmb5 vbc pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 ua
xrbc vbc vq vss sky130_fd_pr__res_high_po_0p35 l=19 $ 20 kohm sets the pair vds
xmb6 vq vq tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half of xm1c, same density

* input stage
xm1 s1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ wl 24 for offset, small gate load on the summing node
xm2 s2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ wl 24 for offset, small gate load on the summing node
xm1c d1 vbc s1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ cascode for first-stage gain
xm2c d2 vbc s2 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ cascode for first-stage gain
xm5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 50 ua, 40 to the pair and 10 from xmb6
xm3a d1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ fixed 15 ua of the load
xm4a d2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ fixed 15 ua of the load
xm3b d1 ctrlg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 ua steered by the cmfb
xm4b d2 ctrlg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 ua steered by the cmfb

* output stage
xm6 outp d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=4 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 40 ua, lvt keeps d1 high at ss -40 c
xm7 outn d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=4 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 40 ua, lvt keeps d2 high at ss -40 c
xm8 outp nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 40 ua sink, 4x xmb4
xm9 outn nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 40 ua sink, 4x xmb4

* miller compensation
xrzp d1 zp vss sky130_fd_pr__res_high_po_0p35 l=2.2 $ about 3 kohm, zero near p2
xrzn d2 zn vss sky130_fd_pr__res_high_po_0p35 l=2.2 $ about 3 kohm, zero near p2
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ 1.5 pf
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ 1.5 pf

* common-mode sense
xrsp1 outp sp1 vss sky130_fd_pr__res_high_po_0p35 l=49 $ 10 x 50 kohm per side, light load on the output
xrsp2 sp1 sp2 vss sky130_fd_pr__res_high_po_0p35 l=49
xrsp3 sp2 sp3 vss sky130_fd_pr__res_high_po_0p35 l=49
xrsp4 sp3 sp4 vss sky130_fd_pr__res_high_po_0p35 l=49
xrsp5 sp4 sp5 vss sky130_fd_pr__res_high_po_0p35 l=49
xrsp6 sp5 sp6 vss sky130_fd_pr__res_high_po_0p35 l=49
xrsp7 sp6 sp7 vss sky130_fd_pr__res_high_po_0p35 l=49
xrsp8 sp7 sp8 vss sky130_fd_pr__res_high_po_0p35 l=49
xrsp9 sp8 sp9 vss sky130_fd_pr__res_high_po_0p35 l=49
xrsp10 sp9 cms vss sky130_fd_pr__res_high_po_0p35 l=49
xrsn1 outn sn1 vss sky130_fd_pr__res_high_po_0p35 l=49 $ 10 x 50 kohm per side, light load on the output
xrsn2 sn1 sn2 vss sky130_fd_pr__res_high_po_0p35 l=49
xrsn3 sn2 sn3 vss sky130_fd_pr__res_high_po_0p35 l=49
xrsn4 sn3 sn4 vss sky130_fd_pr__res_high_po_0p35 l=49
xrsn5 sn4 sn5 vss sky130_fd_pr__res_high_po_0p35 l=49
xrsn6 sn5 sn6 vss sky130_fd_pr__res_high_po_0p35 l=49
xrsn7 sn6 sn7 vss sky130_fd_pr__res_high_po_0p35 l=49
xrsn8 sn7 sn8 vss sky130_fd_pr__res_high_po_0p35 l=49
xrsn9 sn8 sn9 vss sky130_fd_pr__res_high_po_0p35 l=49
xrsn10 sn9 cms vss sky130_fd_pr__res_high_po_0p35 l=49
xcsp cms outp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 ff, bypasses the sense pole
xcsn cms outn sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 ff, bypasses the sense pole

* common-mode amplifier
xmc1 ctrl cms ctail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 ua, lvt for headroom
xmc2 cdump vcm ctail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 ua, lvt for headroom
xmc3 ctrl ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2:1 to xm3b, xm4b
xmc4 cdump cdump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ balances xmc3
xrctl ctrl ctrlg vss sky130_fd_pr__res_high_po_0p35 l=1 $ 2 kohm, probe point of the cmfb loop
xmc5 ctail nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 ua, 2x xmb4

.ends opamp
