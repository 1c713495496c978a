# drawnasync

drawnasync is a clockless, fully differential, second-order asynchronous delta-sigma modulator (ADSM)
for the SKY130 process (sky130A, 1.8 V devices). It is the 5 kHz sensor channel of an automotive body
and industrial actuator controller. Two active RC integrators drive a hysteresis comparator, whose
complementary outputs switch the feedback DACs between the 0.4 V and 1.2 V references. At zero input the
loop runs in a limit cycle near 1 MHz, and the duty cycle of the output y carries the input as
D = (1 + u)/2, with u = Vin/0.8 V. A 200 MHz two-flop sampler and a sinc-cubed decimator by 10000
turn y into 41-bit words at 20 kS/s. The digital channel can also sample y on both clock edges,
decimate to 40, 80 or 160 kS/s, and flag the words that an input beyond full scale corrupts. The loop
follows the second-order ADSM with RC integrators in V. Kledrowetz, *Asynchronous Delta-Sigma
Modulators* (habilitation thesis, Brno University of Technology, 2021), section 6.2.

## Block diagram

```
 vinp/vinn ─R1─┐            ┌─R3─┐             ┌────────────┐  y/yb
               ├─[opamp 1]──┘    ├─[opamp 2]───┤ comparator ├──┬──> sampler ─> decimator ─> 20 to 160 kS/s
 dac 1 ────R2──┘   C1  ┌──R4─────┘   C2        └────────────┘  │
   ^                   │                                         │
   └── dac_switch x2 (vrefl 0.4 V / vrefh 1.2 V) <───────────────┘
 bias (beta multiplier, start-up, vcm divider) ──> op-amps, comparator
```

| cell | file | ports | function |
|---|---|---|---|
| `opamp` | spice/opamp.spice | inp inn outp outn vcm ibias vdd vss | two-stage Miller op-amp, nfet_01v8_lvt inputs, continuous-time CMFB by resistive sense and a second pair |
| `rc1`, `rc2` | spice/rc1.spice, spice/rc2.spice | inp inn refp refn sump sumn outp outn vss | the integrators' passives of both sides: R1 = R2 = 200 kOhm and C1 = 8 pF; R3 = 200 kOhm, R4 = 230 kOhm and C2 = 16 pF, from 10 kOhm and 1.6 pF units (spice/passives.spice) |
| `integrator1`, `integrator2` | spice/integrator.spice | inp inn refp refn outp outn vcm ibias vdd vss | op-amp with rc1 or rc2, for the block benches |
| `comparator` | spice/comparator.spice | inp inn y yb vrefl ibias vdd vss | preamp with cross-coupled load, rail-to-rail output stage, inverters; hysteresis from a resistor ratio referred to vrefl |
| `dac_switch` | spice/dac_switch.spice | y yb vrefh vrefl outp outn vdd vss | four transmission gates; y high gives outp = vrefh |
| `bias` | spice/bias.spice | vrefh vrefl ibias_op1 ibias_op2 ibias_cmp vcm_out vdd vdd_start vss | beta multiplier on res_high_po with a latching start-up on its own supply pin vdd_start (joined to vdd in adsm), three 10 uA outputs, 0.8 V divider |
| `adsm` | spice/adsm.spice | vinp vinn vrefh vrefl y yb vdd vss | the whole modulator: bias, two op-amps with rc1 and rc2, comparator, two DAC switches |
| `adsm_digital` | rtl/adsm_digital.sv, rtl/sampler.sv, rtl/dwell.sv, rtl/decimator.sv | clk rst_n y edges rate[1:0] data[40:0] valid over | two-flop synchronisers on both edges of clk, a dwell monitor for the overrange flag, and a Hogenauer sinc-cubed decimator by 10000, 5000, 2500 or 1250 |

Resistors are res_high_po and capacitors cap_mim_m3_1. Every MOS carries its junction areas. Every
cell is drawn, and so is the whole modulator with its wiring. The benches that run the whole loop
(`top`, `mismatch`, `sampler`, the model's `zero_input`, the transfer sweep and the overload bench)
simulate the extraction of the drawn whole, and the block benches the extractions of the leaf cells,
all with capacitance only. The sampler's flop is the kit's own layout, extracted in the same way.

The half hysteresis is Vh = vrefl x Rin/Rf = 0.4 V x 50 kOhm/400 kOhm = 50 mV at the comparator's pins.
It depends on the reference and on a ratio of one resistor type, so the limit-cycle frequency
f0 = 1/(4 (Vh R4 C2/0.8 V + tau)) follows only the absolute R4 C2 spread and the comparator delay tau.

The digital channel's mode registers are `edges` (0: y on the rising edge of clk, 1: on both edges,
counting 0 to 2 a cycle) and `rate` (decimation by 10000, 5000, 2500 or 1250). A change of either,
and reset, restart the decimator, and valid stays low until its fourth word, the first whose
sinc-cubed span lies after the restart. The default mode (edges 0, rate 0) is the specification's
channel, bit for bit. `over` marks a word when y has stayed still for more than 3.6 us, or within the
loop's 25 us recovery after such a dwell, which is |u| above 0.81 to 0.89 over the corners
(doc/datasheet.rst, Sampler and decimator).

## Results

The figures below were printed by the `signoff run` of every configuration in signoff/ in one CI run
(`.ci/run` with an empty HOME on a clean clone of commit cfc32cd), in build/signoff/NAME/. It ended
SIGNOFF PASS on all eight configurations, with signoff's table reading all 42 judged rows of
signoff/drawnasync.toml as met on extractions. Every transistor-level figure comes from extractions:
the drawn whole modulator with its wiring in `top`, `mismatch`, `sampler` and the model's zero-input
run, the drawn leaf cells in the block benches, and the kit's flop from its own layout.
doc/figures.rst, which doc/datasheet.rst includes, has every row with its min, typical and max from
the same run. The worst value over the corners named is given, with the corner where it occurs.

| figure | limit | result | corners | bench, source |
|---|---|---|---|---|
| zero-input limit-cycle frequency f0 | 0.6 to 1.5 MHz | 0.984 MHz at tt; 0.742 (ss_1v62_125) to 1.316 (ff_1v98_m40) MHz | all five | `top`, whole extracted |
| duty cycle at u = +0.5 | 0.73 to 0.77 | 0.7491 (ff_1v98_125) to 0.7499 | all five | `top`, whole extracted |
| duty cycle at u = -0.5 | 0.23 to 0.27 | 0.2501 to 0.2509 (ff_1v98_125) | all five | `top`, whole extracted |
| zero-input \|D - 0.5\|, nominal | at most 0.003 | 0.000096 (ss_1v62_m40) | all five | `top`, whole extracted |
| zero-input \|D - 0.5\|, 30 mismatch seeds | at most 0.015 | 0.0071 (ss_1v62_125); sigma(D) 0.0028 at both corners | ss_1v62_m40, ss_1v62_125 | `mismatch`, whole extracted |
| start-up of the modulator from the supply ramp, at zero input | at most 20 us | 13.6 us at tt; 10.3 (ff_1v98_125) to 18.9 (ss_1v62_m40) us | all five | `top`, whole extracted |
| analog supply power, zero input | at most 2.6 mW | 0.665 mW | tt_1v80_27 | `top`, whole extracted |
| op-amp 1 DC gain, integrator load | at least 60 dB | 71.6 dB (72.1 dB in signoff/opamp.toml) | ss_1v62_125 | `loop1`, op-amp, rc1 and bias extracted |
| op-amp 1 unity-gain bandwidth | at least 15 MHz | 19.6 MHz | ss_1v62_125 | `loop1`, op-amp, rc1 and bias extracted |
| phase margin, differential loops | at least 45 deg | 65.0 (loop 1), 62.5 (loop 2), both at ff_1v98_125 | all five | `loop1`, `loop2`, op-amp, rc cell and bias extracted |
| phase margin, CMFB loops | at least 45 deg | 61.0 (loop 1), 60.4 (loop 2), both at ff_1v98_125 | all five | `loop1`, `loop2`, op-amp, rc cell and bias extracted |
| bias settling after 1 us and 10 ms supply ramps | at most 10 us | 0.25 us (ss_1v62_m40) | all five | `startup`, bias extracted |
| bias running current | 5 to 15 uA | 5.50 (ss_1v62_m40) to 13.21 (ff_1v98_125) uA | all five | `startup`, bias extracted |
| comparator half hysteresis | 45 to 55 mV | 50.10 to 50.63 mV | all five | `comparator`, comparator, DAC switches and bias extracted |
| comparator delay at the loop's slope | 1 to 40 ns | 4.9 to 12.3 ns (ss_1v62_m40) | all five | `comparator`, extracted |
| DAC switch on-resistance | at most 2 kOhm | 1.38 kOhm (ss_1v62_m40) | all five | `comparator`, extracted |
| f(u = 0.5)/f0 (stretch) | 0.65 to 0.85 | 0.750 to 0.752 | all five | `top`, whole extracted |
| clocked sampler, \|D(q2) - D(y)\| | at most 0.01 | 0.000034 (ss_1v62_125 and ff_1v98_m40) | ss_1v62_125, ff_1v98_m40 | `sampler`, whole extracted |
| model f0 against the transistors' | at most 5 % | 0.73 % at tt, 0.11 to 0.69 % elsewhere | all five | `model`, fitted at the corner on the extracted cells |
| model f0 | 0.6 to 1.5 MHz | 0.745 (ss_1v62_125) to 1.309 (ff_1v98_m40) MHz | all five | `model` |
| in-band SNDR, -6 dBFS 1 kHz, edges 0, model | at least 46 dB (stretch 54 dB) | 61.31 dB (ss_1v62_m40), 61.09 dB (ss_1v62_125) | ss_1v62_m40, ss_1v62_125 | `model`, with the decimator's model, periodic Hann window |
| the same with edges 1 (dual-edge sampling) | at least 66 dB | 67.28 dB (ss_1v62_m40), 67.76 dB (ss_1v62_125) | ss_1v62_m40, ss_1v62_125 | `model`, as above |
| decimator words differing from the model's, every mode | 0 | 0 of 162 | tt_1v80_27 | `decimator`, RTL in Icarus |
| words differing after a mode change, valid words during a refill | 0, 0 | 0, 0 | tt_1v80_27 | `decimator`, RTL in Icarus |
| over: words wrongly flagged or missed, and flagged at \|u\| = 0.8 | 0, 0 | 0, 0 | tt_1v80_27 | `decimator`, RTL in Icarus |
| unknown output bits after reset, first word after it | 0, 0 | 0, 0 | tt_1v80_27 | `decimator`, RTL in Icarus |
| setup and hold slack, slow corner (ss_100C_1v60, 5 % derate) | at least 0 ns | 0.087 ns, 0.286 ns | flow corners | `flow`, routed |
| setup and hold slack, fast corner (ff_n40C_1v95, 5 % derate) | at least 0 ns | 0.723 ns, 0.233 ns | flow corners | `flow`, routed |
| routed DRC violations | 0 | 0 (3105 cells) | | `flow`, routed |
| drawn cells' DRC, LVS and own row | 0 errors, match | 0 errors in KLayout and Magic, LVS matched, rows met | tt_1v80_27 (op-amp: ss_1v62_125) | signoff/opamp.toml, rc1.toml, rc2.toml, comparator.toml, dac_switch.toml, bias.toml |
| whole modulator's DRC, LVS, LEF and f0 | 0 errors, match, 0.6 to 1.5 MHz | 0 errors in KLayout and Magic, LVS matched, LEF checked, 0.987 MHz | tt_1v80_27 | signoff/adsm.toml |

The model's SNDR at the ff corners, which no row judges, is 59.3 to 59.7 dB with edges 0 and 64.9 to
65.1 dB with edges 1, because f0 is higher there. Every SNDR above is read through a periodic Hann
window. The symmetric window used before leaked the tone into every bin
(doc/failures/spectrum_symmetric_window.rst). The datasheet gives the model's SNDR in every mode
(`make model-rates`) and against the sampler's time resolution (`make model-resolution`).

The whole-loop benches start the modulator as the chip starts. vdd, the references and the input
common mode ramp from 0 V over 1 us, the transient starts with `uic`, and no operating point is
solved. The start-up time is read from the start of the ramp to the first of three periods within
1 % of the settled f0 and 0.001 of the settled duty cycle, and no window opens before the 20 us bound.
They hold the sampler's clock low, with the flop as load, because a running 200 MHz clock sets the
time step of the whole run, and take a 2 ns maximum step (4 ns for `mismatch`), with trtol = 1 in
`top`. `make steps` showed no judged figure moving by more than a tenth of its margin at a quarter of
that step (doc/datasheet.rst, Time step). The `sampler` bench runs the two flops clocked on
transistors for 6.5 us from the start-up bound. The whole-loop decks solve with KLU on one thread.

Outside CI, on the same circuit and layout:
- `make transfer` swept u from -0.8 to +0.8 at tt_1v80_27 on the extracted whole (tree of aab5df1).
  D stayed within 0.00073 of (1 + u)/2 and f/f0 within 0.002 of 1 - u^2 (doc/transfer.rst).
- `make overload` held u at +1.25 and -1.25 for 10 us at ss_1v62_m40 and ff_1v98_125. Both
  integrators clipped, and the limit cycle was back 12.3 to 15.1 us after the input returned
  (doc/overload.rst).
- `make crossings` ran the shortest bench of each block and `top` at six crossings of process,
  supply, temperature and passives on 0291572, and every row was met (doc/crossings.rst).

## Layout

![op-amp layout](doc/opamp_layout.png)

Every cell is drawn by one short klayout.db script under layout/ (`make layout`, which writes
build/layout/CELL.gds and doc/CELL_layout.png). The scripts share the drawing primitives of
layout/primitives.py (boxes, cuts, vias, contact columns, transistor islands, tap rings, resistor
stripes and strings, MIMs and MIM grids, a met2 channel for the drops of each row, placed instances,
labels and the picture), and each places its own devices and wires. Every device group sits in a tap
ring, and every port is labelled on metal in the cell's top level. The pictures of the other cells are
doc/comparator_layout.png, doc/dac_switch_layout.png, doc/bias_layout.png, doc/rc1_layout.png,
doc/rc2_layout.png and doc/adsm_layout.png.

| cell | script | matched groups and how |
|---|---|---|
| `opamp` | layout/opamp.py | input pair xm1/xm2 with cascodes in one common-centroid row d1 [1c 1 2 2c 2c 2 1 1c] d1, PMOS loads xm3a/xm4a as its mirror d2 [4a 3a 3a 4a] d2, CMFB pair ABBA, all with dummies; sense resistor chains in ABBA order between dummy stripes; Miller resistors and MIMs as mirrored pairs |
| `comparator` | layout/comparator.py | preamp pair xm1/xm2 as tail [1 1 2 2] tail and tail [2 2 1 1] tail between dummies, drains shared; cross-coupled pair [5 6 6 5] and diode loads [4 3 3 4] straight over it, and the output stage [7 8 8 7] straight over its mirror [9 10 10 9], so mir and out cross the channel as straight wires; gp, gn and tail on tracks under the input pair and outa and outb over the PMOS row, the preamp's PMOS sources on a met2 bar under that row; Rin and the eight Rf units of both sides in one interleaved array of 36 equal stripes, each side the mirror of the other, with dummies at both ends; level switches mirrored; y leaves at the top edge and yb and vrefl at the bottom edge, away from inp and inn on the far side |
| `dac_switch` | layout/dac_switch.py | the two gates into outn are the mirror image of the two into outp about the cell's centre, with y and yb exchanged and crossing at the centre; vrefh and vrefl on 0.8 um met2 |
| `rc1`, `rc2` | layout/rc1.py, layout/rc2.py | each string from pairs of stripes in five blocks [1p 2p 1n 2n 2n 1n 2p 1p] (3 and 4 in rc2), each block symmetric about its centre, so R1, R2 and both sides share one centroid, with a dummy stripe at each end; R4's three extra units a side at the array's centre as [4p \| 4n 4n \| 4p 4p \| 4n]; MIM units in columns P N X N P, in rc1 with X a P unit under an N unit, and in rc2 four rows high with one P unit in the second column and its image about the array's centre in the fourth, bottom plates on outp/outn, edged by 2 um capm dummy strips on one vss frame |
| `adsm` | layout/adsm.py | places the cells above in one column, each op-amp under its own passives, so that each integrator's summing nodes and outputs stay in one side channel; the summing nodes on met4 between vss shields, y and yb in the top row, away from them, the DAC switches in the comparator's empty north-west corner with vrefh and vrefl on 2 um met3 over them, the supplies on a met3 ring; writes the LEF abstract build/layout/adsm.lef |
| `bias` | layout/bias.py | mirror xm3/xm4 and copies xm5 to xm7 in one interdigitated row of 8/4 fingers with dummies; xm2 as four units of xm1 in a B B A B B row with dummies; xr1 folded into six stripes between dummy stripes; the vcm divider's halves interleaved A B B A A B between dummies; the start-up latch in its own ring, with its two MIMs over its PMOS |

Each cell has a configuration of kind analog of its own (signoff/opamp.toml, including the locked
signoff/opamp.limits.toml; signoff/rc1.toml, rc2.toml, comparator.toml, dac_switch.toml, bias.toml and
adsm.toml, whose limits are the project's own). Each requires zero DRC errors in the kit's KLayout deck
and in Magic's rules, an LVS match by Magic and netgen, and its own row on that cell alone, extracted.
The op-amp's locked rows hold at ss_1v62_125 and every corner. The other cells judge their own rows at
tt_1v80_27 alone, because signoff/drawnasync.toml runs the same benches on the same extractions at all
five corners. adsm.toml also checks the LEF abstract, and its row is the zero-input limit-cycle
frequency of the extracted whole. The leaf cells lend adsm.toml their schematics for its LVS, with no
layout of their own there. Antenna and density rules are not run. `make extract` extracts every drawn
cell into build/extracted/, prints the wiring capacitance of its matched pairs and reruns its shortest
bench on the extraction at CORNER.

The figures below are from the CI run named under Results: area and wiring capacitance from each cell's own
configuration, and the capacitance of each matched pair of nets summed over every extracted capacitor
on that net (`python3 -m drawnasync.wiring` on build/signoff/CELL/netlists/CELL.spice, as
`make extract` prints it), all on the extractions of that run.

| cell | area (um²) | wiring (fF) | matched pairs, fF each and difference |
|---|---|---|---|
| `opamp` | 9487.6 | 622.5 | inp/inn 6.1/6.0 (0.2 %), s1/s2 7.7/8.0 (4.0 %), d1/d2 45.8/45.3 (1.2 %), zp/zn 77.7/77.2 (0.6 %), outp/outn 111.5/111.5 (0.0 %) |
| `rc1` | 16246.8 | 350.8 | sump/sumn 39.4/41.0 (3.9 %), outp/outn 105.0/100.3 (4.5 %), inp/inn 6.3/8.3, refp/refn 8.2/6.8 |
| `rc2` | 25710.7 | 506.0 | sump/sumn 47.5/49.7 (4.4 %), outp/outn 178.0/171.2 (3.8 %), inp/inn 5.9/7.6, refp/refn 7.5/6.3 |
| `comparator` | 3257.9 | 174.1 | inp/inn 4.8/4.7 (2.3 %), gp/gn 16.4/15.8 (3.2 %), outa/outb 9.2/8.3 (9.5 %), mir/out 5.0/4.4 (12.8 %), fbp/fbn 7.4/8.1 (7.8 %), y/yb 8.6/8.8 (2.3 %) |
| `dac_switch` | 121.5 | 33.6 | outp/outn 5.6/5.6 (0.0 %), y/yb 6.4/6.3 (1.2 %) |
| `bias` | 3118.6 | 264.9 | none differential; its current outputs ibias_op1, ibias_op2 and ibias_cmp (8.2, 5.4 and 7.7 fF) feed diode loads, where the capacitance does not set the current |
| `adsm` | 80177.5 | 3357.6 | sum1p/sum1n 68.8/71.3 (3.4 %), sum2p/sum2n 77.1/80.0 (3.6 %), out1p/out1n 277.8/269.6 (2.9 %), out2p/out2n 348.3/332.4 (4.5 %), dac1p/dac1n 102.0/106.1 (3.8 %), dac2p/dac2n 64.6/58.9 (8.8 %), y/yb 34.3/36.1 (4.9 %) |

The whole modulator is 182.77 um x 438.68 um, 80 178 um², as layout/adsm.py prints it. Its placed
cells take 67 352 um² (the union of their boxes, since the DAC switches sit mostly inside the
comparator's) and its wiring and spacing 16.0 %, against a budget of about 75 000 um² with about 15 %
for wiring, which signoff/pending lists as unmet after three floorplans (doc/failures/adsm_area.rst).

## Use

| command | what it does |
|---|---|
| `make test` | makes build/venv on first use, runs the pytest cases, draws every cell, then `signoff run` on every configuration in signoff/ at once, each into build/logs/ |
| `make sim CORNER=ss_1v62_m40` | the whole modulator, extracted, in ngspice with the sampler's clock held, printing f0 and the duty cycle at u = 0, +0.5 and -0.5; 86 to 138 s of wall time a corner on 0291572 |
| `make mc CORNER=ss_1v62_125 SEEDS=30` | the zero-input mismatch transient for 30 fixed seeds |
| `make loop CORNER=...`, `make startup CORNER=...`, `make comparator CORNER=...` | one block bench at one corner |
| `make model-sndr CORNER=ss_1v62_125` | the `model` bench at one corner (block fits, model f0 against the transistors, SNDR of a -6 dBFS 1 kHz tone in both edges modes), then build/model_spectrum_CORNER.png with both spectra |
| `make model-resolution` | the model fitted at ss_1v62_125: SNDR with y sampled 1 to 20 times a clock, beside the law of white time quantisation, into build/resolution.rst and doc/resolution.png |
| `make model-rates` | the same fit: SNDR in every rate and edges mode over its band, into build/rates.rst |
| `make decimator` | the Icarus benches of the digital channel against the model's decimator: every mode, mode changes, over and reset |
| `make flow` | the stock OpenROAD flow on the digital channel, with setup and hold slack at both corners and the routed DRC count |
| `make vectors` | rewrites the decimator bench's vectors in tests/cases/ from the behavioural model |
| `make layout` | build/layout/CELL.gds and doc/CELL_layout.png from every script under layout/ |
| `make extract CORNER=ss_1v62_125` | extraction of every drawn cell, the capacitance of its matched pairs, then its shortest bench on the extraction; `make extract-bias` does one cell |
| `make -j8 steps` | `top`, `mismatch` and `sampler` at tt_1v80_27 and ss_1v62_m40 at their maximum step and at a quarter of it, and the table of every judged figure's move against a tenth of its margin |
| `make -j3 crossings` | block benches and `top` at the six crossings of crossings/drawnasync.toml; `python3 crossings/table.py` prints their table |
| `make -j2 transfer` | the whole modulator on transistors at tt_1v80_27 for u = -0.8 to +0.8 in steps of 0.1 (plots/drawnasync.toml) |
| `make overload` | the whole modulator held at u = +1.25 and -1.25 for 10 us at ss_1v62_m40 and ff_1v98_125, and at a quarter step at ss_1v62_m40, printing the recovery times |
| `make plots` | doc/transfer.png, doc/limit_cycle.png and doc/loop_gain.png from the transfer runs and the extracted op-amp's loop gain |
| `make datasheet RUN='...'` | doc/figures.rst, the datasheet's tables, from the signoff runs in build/signoff |

Corners are tt_1v80_27, ss_1v62_m40, ss_1v62_125, ff_1v98_m40 and ff_1v98_125, with res and cap high
at ss and low at ff. The model, the plots and the datasheet's tables are Python (numpy and numba, and
matplotlib for the pictures). The first target that needs Python makes build/venv with numpy, numba,
pytest, klayout and matplotlib, so `make sim` and `make test` on a fresh clone need no other set-up.

## Sign-off

The project needs the machine's `signoff` command, which judges every bench against the locked limits
(signoff/drawnasync.limits.toml, included by signoff/drawnasync.toml, and signoff/opamp.limits.toml,
included by signoff/opamp.toml) and, for the other drawn cells, against the project's own rows in
signoff/rc1.toml, rc2.toml, comparator.toml, dac_switch.toml, bias.toml and adsm.toml. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list
of open items, signoff/pending, which CI prints.

signoff/drawnasync.toml lists every drawn cell and the whole modulator with their layouts, and the
sampler's flop with the kit's layout, so every bench simulates extractions. It lists the project's own
rows beside the locked ones: the start-up of the whole modulator, the nominal zero-input duty cycle,
the clocked sampler's duty cycle against y's, the bias current and leak, the op-amps' tail headroom,
the comparator's hysteresis, delay and levels, the DAC switch resistance, the model's f0 at tt_1v80_27
alone (which the model fault aims at), the dual-edge SNDR, and the digital channel's mode-change,
refill, reset-word and overrange checks. The `model`, `decimator` and `flow` benches are commands of
the project's own, whose figures signoff takes as printed. `model` runs its block decks and the short
transistor transient through the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so its figures come
from simulations at the same corner in the same run. `flow` runs the stock flow on up to four cores on
a fixed 280 um die.

| planted fault | patch | caught by |
|---|---|---|
| start-up injector with its gate on vdd, in schematic and layout | tests/faults/dead_startup.patch | row `bias_startup_cell` of signoff/bias.toml (`startup` bench on the extracted bias at tt_1v80_27) |
| start-up latch's xm10 source drawn on vdd in place of vdd_start | tests/faults/bias_latch_source.patch | LVS of signoff/bias.toml |
| CMFB sense and vcm reference swapped on the CMFB pair, in schematic and layout | tests/faults/cmfb_polarity.patch | row `opamp1_cmfb_phase_margin` (`loop1` bench on the extracted op-amp) |
| via to one Miller capacitor's top plate left out of the layout script | tests/faults/miller_via.patch | LVS of signoff/opamp.toml |
| comparator's hysteresis feedback level taken from vrefh in place of vrefl, in schematic, layout and the assembly (Vh about 131 mV at tt_1v80_27) | tests/faults/comparator_level.patch | row `comparator_hysteresis` of signoff/comparator.toml, and row `model_limit_cycle_typical`, where the model's fitted Vh moves its f0 out of 0.6 to 1.5 MHz (`model` bench at tt_1v80_27) |
| one Rf unit of the comparator's p side bridged by an li strap (Rf 350 in place of 400 kOhm) | tests/faults/comparator_rf_bridge.patch | LVS of signoff/comparator.toml |
| gate nets of the DAC switch's gates from vrefh exchanged in the layout table | tests/faults/dac_gate_swap.patch | LVS of signoff/dac_switch.toml |
| registered carry between the decimator's integrator parts dropped | tests/faults/decimator_carry.patch | row `decimator_bench` (`decimator` bench) |
| a change of edges or rate no longer restarts the decimator | tests/faults/decimator_restart.patch | row `decimator_refill` (`decimator` bench) |
| last pair of R1p's stripes drawn as one stripe, so R1p has 19 units | tests/faults/rc1_missing_unit.patch | LVS of signoff/rc1.toml |
| the first DAC switch's outputs wired like the second's, losing the crossing of the first DAC | tests/faults/adsm_dac_crossed.patch | LVS of signoff/adsm.toml |

CI (`.ci/run`) runs `make test`, which makes build/venv on first use. It needs ngspice, signoff, Magic,
netgen, KLayout, Icarus Verilog, Yosys, OpenROAD, the OpenROAD flow scripts under FLOW_HOME and the
sky130A kit under PDK_ROOT, which no registry serves, and stops at once if one is missing.

The CI run of cfc32cd took 867 s on an 8-core machine, all eight configurations running at once, and
81.4 minutes of processor time (`times` at the end of .ci/run: 79 min 55.9 s user and 1 min 26.4 s
system), within the budget of 150 minutes and the aim of 100. `make model-sndr`, `make
model-resolution` and `make model-rates` ran beside it at low priority. The CI runs of 0c40a70 and
a866c8e, which changed only documents, a plot's title, tests and the decimator bench's reporting, took
88.2 and 95.4 minutes (922 and 981 s) with nothing beside them. `top` alone took 592, 562 and 832 s
of processor time in the three runs. That spread was not traced. .ci/run samples the user and
system time of every process that works in a folder under build/signoff (`python3 -m
drawnasync.cputime`) and prints each bench's share, and the wall time of every bench
(`python3 -m drawnasync.walltime`). The largest shares in that run:

| configuration | bench or check | processor time (s) | wall time, all runs (s) |
|---|---|---|---|
| drawnasync | mismatch (60 samples) | 1710 | 1808 |
| drawnasync | flow | 669 | 293 |
| drawnasync | top (5 corners) | 592 | 722 |
| drawnasync | model (5 corners) | 500 | 577 |
| drawnasync | sampler (2 corners) | 466 | 497 |
| drawnasync | comparator (5 corners) | 204 | 214 |
| drawnasync | fault comparator_level_model | 113 | 120 |
| drawnasync | startup (5 corners) | 100 | 102 |
| every other bench and check of the eight configurations | | 322 | |
| all | | 4676 | |

## Documents

| document | content |
|---|---|
| doc/datasheet.rst | the reference manual: pins, mode registers, operating conditions, every figure over the corners with its source and run, the model, the digital channel and its modes, the noise estimate, the time step, area and plots |
| doc/figures.rst | the datasheet's tables, generated by `make datasheet` from one CI run |
| doc/transfer.rst | the transistor-level sweep of u from -0.8 to +0.8 at tt_1v80_27 |
| doc/overload.rst | the transistor-level overload bench and its recovery times |
| doc/design_review.rst | failing cases found in the plan and in the landings, their fixes and the runs that cover them |
| doc/crossings.rst | the crossing corners and every figure there |
| doc/failures/ | one note a design failure, with its cause and fix |
