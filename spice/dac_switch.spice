.subckt dac_switch y yb vrefh vrefl outp outn vdd vss

* y high: outp = vrefh, outn = vrefl
* each gate is sized for the level it passes, so the device that is off at that level stays small
xphn vrefh y outp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak at 1.2 v, minimum
xphp vrefh yb outp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ ron at 1.2 v, body effect, ss cold
xnln vrefl y outn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ron at 0.4 v, ss hot
xnlp vrefl yb outn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off at 0.4 v, minimum

* y low: outp = vrefl, outn = vrefh
xpln vrefl yb outp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ron at 0.4 v, ss hot
xplp vrefl y outp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off at 0.4 v, minimum
xnhn vrefh yb outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak at 1.2 v, minimum
xnhp vrefh y outn vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ ron at 1.2 v, body effect, ss cold

.ends dac_switch
