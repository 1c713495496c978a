# drawnasync

drawnasync is a clockless, fully differential, second-order asynchronous delta-sigma modulator (ADSM)
for the SKY130 process (sky130A, 1.8 V devices). It is the 5 kHz sensor channel of an automotive body
and industrial actuator controller. Two active RC integrators drive a hysteresis comparator, whose
complementary outputs switch the feedback DACs between the 0.4 V and 1.2 V references. At zero input the
loop runs in a limit cycle near 1 MHz, and the duty cycle of the output y carries the input as
D = (1 + u)/2, with u = Vin/0.8 V. A 200 MHz two-flop sampler and a sinc-cubed decimator by 10000
turn y into 41-bit words at 20 kS/s. The loop follows the second-order ADSM with RC integrators in V. Kledrowetz,
*Asynchronous Delta-Sigma Modulators* (habilitation thesis, Brno University of Technology, 2021),
section 6.2.

## Block diagram

```
 vinp/vinn ─R1─┐            ┌─R3─┐             ┌────────────┐  y/yb
               ├─[opamp 1]──┘    ├─[opamp 2]───┤ comparator ├──┬──> sampler ─> decimator ─> 20 kS/s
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
| `adsm_digital` | rtl/adsm_digital.sv, rtl/sampler.sv, rtl/decimator.sv | clk rst_n y data[40:0] valid | two-flop synchroniser and Hogenauer sinc-cubed decimator by 10000 |

Resistors are res_high_po and capacitors cap_mim_m3_1. Every MOS carries its junction areas. Every
cell is drawn (see Layout below), and so is the whole modulator with its wiring. The benches that run
the whole loop (`top`, `mismatch`, `sampler`, the model's `zero_input` and the transfer sweep) simulate
the extraction of the drawn whole, and the block benches the extractions of the leaf cells, all with
capacitance only. The sampler's flop is the kit's own layout, extracted in the same way. No net carries
an estimated wire load any more.

The half hysteresis is Vh = vrefl x Rin/Rf = 0.4 V x 50 kOhm/400 kOhm = 50 mV at the comparator's pins.
It depends on the reference and on a ratio of one resistor type, so the limit-cycle frequency
f0 = 1/(4 (Vh R4 C2/0.8 V + tau)) follows only the absolute R4 C2 spread and the comparator delay tau.
An input step settles with a time constant of R1 C1 R3/R4, 1.4 us at typical RC.

## Results

The figures below were printed by the `signoff run` of every configuration in signoff/ in one CI run
(`.ci/run` with an empty HOME on a clean clone of commit 0291572), in build/signoff/NAME/. It ended
SIGNOFF PASS on all eight configurations in 12 min 41 s of wall time, with signoff's table reading all
36 judged rows of signoff/drawnasync.toml as met on extractions. The run logs were searched in the CI
run of 17db6f2, which changed only documents: none of the 358 logs under build/signoff holds
"Transient op", "timestep too small" or "singular matrix", and all 73 ngspice run logs of `top`,
`mismatch`, `sampler` and the model's zero-input runs say "Operating point simulation skipped by
'uic'".
Every transistor-level figure of the modulator's configuration comes from extractions: the drawn whole
modulator with its wiring in `top`, `mismatch`, `sampler` and the model's zero-input run, the drawn
leaf cells in the block benches, and the kit's flop from its own layout. doc/figures.rst comes from the
same run. The worst value over the corners named is given, with the corner where it occurs.
doc/datasheet.rst has every row with its min, typical and max.

| figure | limit | result | corners | bench, source |
|---|---|---|---|---|
| zero-input limit-cycle frequency f0 | 0.6 to 1.5 MHz | 0.984 MHz at tt; 0.742 (ss_1v62_125) to 1.316 (ff_1v98_m40) MHz | all five | `top`, whole extracted |
| duty cycle at u = +0.5 | 0.73 to 0.77 | 0.7491 (ff_1v98_125) to 0.7499 | all five | `top`, whole extracted |
| duty cycle at u = -0.5 | 0.23 to 0.27 | 0.2501 to 0.2509 (ff_1v98_125) | all five | `top`, whole extracted |
| zero-input \|D - 0.5\|, nominal | at most 0.003 | 0.000096 (ss_1v62_m40) | all five | `top`, whole extracted |
| zero-input \|D - 0.5\|, 30 mismatch seeds | at most 0.015 | 0.0071 (ss_1v62_125) | ss_1v62_m40, ss_1v62_125 | `mismatch`, whole extracted |
| start-up of the modulator from the supply ramp | at most 20 us | 13.6 us at tt; 10.3 (ff_1v98_125) to 18.9 (ss_1v62_m40) us | all five | `top`, whole extracted |
| analog supply power, zero input | at most 2.6 mW | 0.665 mW | tt_1v80_27 | `top`, whole extracted |
| op-amp 1 DC gain, integrator load | at least 60 dB | 71.6 dB (72.1 dB in signoff/opamp.toml) | ss_1v62_125 | `loop1`, op-amp, rc1 and bias extracted |
| op-amp 1 unity-gain bandwidth | at least 15 MHz | 19.6 MHz | ss_1v62_125 | `loop1`, op-amp, rc1 and bias extracted |
| phase margin, differential loops | at least 45 deg | 65.0 (loop 1), 62.5 (loop 2), both at ff_1v98_125 | all five | `loop1`, `loop2`, op-amp, rc cell and bias extracted |
| phase margin, CMFB loops | at least 45 deg | 61.0 (loop 1), 60.4 (loop 2), both at ff_1v98_125 | all five | `loop1`, `loop2`, op-amp, rc cell and bias extracted |
| bias settling after 1 us and 10 ms supply ramps | at most 10 us | 0.25 us (ss_1v62_m40) | all five | `startup`, bias extracted |
| bias running current | 5 to 15 uA | 5.50 (ss_1v62_m40) to 13.21 (ff_1v98_125) uA | all five | `startup`, bias extracted |
| comparator half hysteresis | 45 to 55 mV | 50.10 to 50.63 mV | all five | `comparator`, comparator, DAC switches and bias extracted |
| comparator delay at 0.5 V/us | 1 to 40 ns | 4.9 to 12.3 ns (ss_1v62_m40) | all five | `comparator`, extracted |
| DAC switch on-resistance | at most 2 kOhm | 1.38 kOhm (ss_1v62_m40) | all five | `comparator`, extracted |
| f(u = 0.5)/f0 (stretch) | 0.65 to 0.85 | 0.750 to 0.752 | all five | `top`, whole extracted |
| clocked sampler, \|D(q2) - D(y)\| | at most 0.01 | 0.000034 (ss_1v62_125, 4 periods), 0.000033 (ff_1v98_m40, 7 periods) | ss_1v62_125, ff_1v98_m40 | `sampler`, whole extracted |
| model f0 against the transistors' | at most 5 % | 0.73 % at tt, 0.11 to 0.69 % elsewhere | all five | `model`, fitted at the corner on the extracted cells |
| model f0 | 0.6 to 1.5 MHz | 0.745 (ss_1v62_125) to 1.309 (ff_1v98_m40) MHz | all five | `model` |
| in-band SNDR, -6 dBFS 1 kHz, model | at least 46 dB (stretch 54 dB) | 61.32 dB (ss_1v62_m40), 61.26 dB (ss_1v62_125) | ss_1v62_m40, ss_1v62_125 | `model`, with the sampler and the decimator's model |
| decimator words differing from the model's | 0 | 0 of 40 | tt_1v80_27 | `decimator`, RTL in Icarus |
| unknown output bits after reset | 0 | 0 | tt_1v80_27 | `decimator`, RTL in Icarus |
| setup and hold slack, slow corner (ss_100C_1v60, 5 % derate) | at least 0 ns | 0.121 ns, 0.697 ns | flow corners | `flow`, routed |
| setup and hold slack, fast corner (ff_n40C_1v95, 5 % derate) | at least 0 ns | 0.733 ns, 0.256 ns | flow corners | `flow`, routed |
| routed DRC violations | 0 | 0 (2891 cells) | | `flow`, routed |
| drawn cells' DRC, LVS and own row | 0 errors, match | 0 errors in KLayout and Magic, LVS matched, rows met | tt_1v80_27 (op-amp: ss_1v62_125) | signoff/opamp.toml, rc1.toml, rc2.toml, comparator.toml, dac_switch.toml, bias.toml |
| whole modulator's DRC, LVS, LEF and f0 | 0 errors, match, 0.6 to 1.5 MHz | 0 errors in KLayout and Magic, LVS matched, LEF checked, 0.987 MHz | tt_1v80_27 | signoff/adsm.toml |

The model's SNDR at the ff corners, which no row judges, is 59.6 to 59.7 dB, because f0 is higher there.
`make transfer` (outside CI) swept u from -0.8 to +0.8 at tt_1v80_27 on the extracted whole of
c17fa9c's layout. D stayed within 0.00073 of (1 + u)/2 and f/f0 within 0.002 of 1 - u^2 (doc/transfer.rst),
and `make plots` made the transfer, limit-cycle and loop-gain plots from those runs.

The `top`, `mismatch`, `sampler` and `zero_input` benches and the transfer sweep start the modulator as
the chip starts. vdd, the references and the input common mode ramp from 0 V over 1 us, the transient starts
with `uic`, and no operating point is solved, so their run logs say "Operating point simulation skipped
by 'uic'" and none holds "Transient op". The loop starts by itself. The start-up time is read from the
start of the ramp to the first of three periods within 1 % of the settled f0 and 0.001 of the settled
duty cycle, and no window of these benches opens before the 20 us bound. `top` holds u = 0 until
28.5 us and reads it over the last 8 us, then holds u = +0.5 and u = -0.5 for 18 us each, read over
their last 8 us after the step has settled. `mismatch` reads 8 periods from the first rising edge after
20 us. The `loop1`, `loop2` and `comparator` benches take their bias current from the extracted bias
cell at each corner, so their figures follow the 5.5 to 13.2 uA that it delivers there.

Every whole-loop bench holds the sampler's clock low, with the flop as load, because a running 200 MHz
clock sets the time step of the whole run (1295 s for `top` at tt_1v80_27 in CI with the clock, 362,526
time points). Their maximum step is 2 ns, and 4 ns for `mismatch`, which reads D alone. At 4 ns the
extracted whole's start-up read 19.9 us at tt_1v80_27 against 13.7 us at 1 ns, while D over the
mismatch window moved by at most 2.6e-4 (tt_1v80_27). `top` also sets ngspice's truncation-error
tolerance trtol to 1 in place of 7, because its start-up row has only 1 us of margin at ss_1v62_m40.
With the default tolerance the interpolated start-up moved 0.17 us there from 2 ns to 0.5 ns, more
than a tenth of that margin, and 1.2 us at tt_1v80_27 from 1 ns to 0.25 ns on the third floorplan. The whole-loop decks solve with KLU on one
thread (`.options klu` in their shared harness, benches/modulator.spice). On the extracted whole of 66c6fdd at tt_1v80_27 it ran the mismatch deck in
27 s of processor time against 41 s with ngspice's default sparse solver, and moved no figure of `top`
by more than its step check allows (D at +0.5 by 1.4e-4). The block benches keep the default solver,
because KLU did not make them faster, and KLU breaks .noise. The `sampler` bench runs the two flops clocked on transistors for 6.5 us
from the start-up bound, at zero input, and row `sampler_duty` bounds |D(q2) - D(y)| at 0.01 over the
same whole periods, at ss_1v62_125 and ff_1v98_m40, the slowest and the fastest limit cycle.

The drawn comparator is slower than its schematic. With the bias and DAC switches on their schematics
(signoff/comparator.toml with the two missing corners added, extracted and with `--schematic`), its
delay at the loop's input slope was 2.1 to 2.3 times the schematic's as first drawn, because the
preamp's outputs ran along the routing channel. Drawn again with the preamp and output stage in
columns, it was 1.28 to 1.45 times. A third drawing ran gp, gn and tail under the input pair and outa
and outb over the PMOS row, so that no gate drop lies beside a preamp drain (1.14 to 1.35 times). The
fourth shares the input pair's drains, so outa and outb cross the channel on two wires each in place
of three, feeds the preamp's PMOS sources from a met2 bar in place of straps beside every outa and outb
drop, and moves gn and sp away from gp and sn. It is 0.95 to 1.22 times the schematic's
(doc/failures/comparator_preamp_routing.rst), within the aim of 1.2 at tt and both ff corners and 1.22
at both ss corners, which signoff/pending lists as unmet after three drawings against the aim. The
figure moves by up to about 0.6 ns between layouts that barely differ at the ss corners, because the
delay is timed from the threshold found on the slow ramp.

| corner | schematic (ns) | first drawing (ns) | second (ns) | third (ns) | drawn now (ns) | ratio now |
|---|---|---|---|---|---|---|
| tt_1v80_27 | 6.79 | 14.82 | 9.08 | 8.18 | 8.00 | 1.18 |
| ss_1v62_m40 | 9.10 | 19.50 | 13.20 | 12.24 | 11.09 | 1.22 |
| ss_1v62_125 | 8.08 | 16.82 | 11.30 | 10.50 | 9.83 | 1.22 |
| ff_1v98_m40 | 5.62 | 12.70 | 7.18 | 6.40 | 5.62 | 1.00 |
| ff_1v98_125 | 5.22 | 11.31 | 7.18 | 6.16 | 4.95 | 0.95 |

The drawn bias cell delivered 10 % less current at first (7.8 against 8.7 uA at tt), because its
fingered devices do not behave exactly as the single wide devices of the schematic. xr1 was shortened
from 44 to 42.5 um, which centres the drawn cell's 5.5 to 13.2 uA in its window again (8.2 uA at tt).

The shortest bench of each block and `top` were run at six crossings of process, supply, temperature
and passives (`make crossings`) on the extracted cells and whole of 0291572. Every row was met there,
as recorded in doc/crossings.rst.

Each whole-loop bench's step was checked by `make steps` at tt_1v80_27 and ss_1v62_m40, at its maximum
step and at a quarter of it, on the extracted whole of 0291572 (the mismatch bench without mismatch).
No judged figure moved by more than a tenth of its margin, the start-up compared through its
interpolated crossing time. With ngspice's default truncation-error tolerance, the same check of `top`
at 2 ns and 0.5 ns on a834533 moved that crossing by 0.173 us at ss_1v62_m40 against a tenth of margin
of 0.0997 us, and on the third floorplan the crossing at tt_1v80_27 moved 1.2 us from 1 ns to 0.25 ns
against 0.44 us. `top` now sets trtol=1 and takes 2 ns again (doc/failures/top_startup_step_scatter.rst).

| bench | corner | figure | maximum step | a quarter of it | move | tenth of margin | |
|---|---|---|---|---|---|---|---|
| mismatch | ss_1v62_m40 | duty_error | 0.00013487 | 0.00014524 | 1.04e-05 | 0.00149 | within |
| mismatch | tt_1v80_27 | duty_error | 3.7224e-05 | 7.7681e-05 | 4.05e-05 | 0.0015 | within |
| sampler | ss_1v62_m40 | duty_difference | 0.00028563 | 0.00071937 | 0.000434 | 0.000971 | within |
| sampler | tt_1v80_27 | duty_difference | 3.7048e-05 | 0.00057752 | 0.00054 | 0.000996 | within |
| top | ss_1v62_m40 | duty_m05 | 0.25007 | 0.25006 | 1e-05 | 0.00199 | within |
| top | ss_1v62_m40 | duty_p05 | 0.74993 | 0.74993 | 0 | 0.00199 | within |
| top | ss_1v62_m40 | duty_zero_error | 9.6114e-05 | 9.7322e-05 | 1.21e-06 | 0.00029 | within |
| top | ss_1v62_m40 | f0_mhz | 0.78747 | 0.78685 | 0.00062 | 0.0187 | within |
| top | ss_1v62_m40 | power_mw | 0.38512 | 0.38514 | 2e-05 | 0.221 | within |
| top | ss_1v62_m40 | startup_crossing_us | 17.855 | 17.83 | 0.025 | 0.106 | within |
| top | tt_1v80_27 | duty_m05 | 0.25044 | 0.25045 | 1e-05 | 0.00196 | within |
| top | tt_1v80_27 | duty_p05 | 0.74949 | 0.74949 | 0 | 0.00195 | within |
| top | tt_1v80_27 | duty_zero_error | 3.7339e-05 | 4.3928e-05 | 6.59e-06 | 0.000296 | within |
| top | tt_1v80_27 | f0_mhz | 0.98424 | 0.98373 | 0.00051 | 0.0384 | within |
| top | tt_1v80_27 | power_mw | 0.66497 | 0.66497 | 0 | 0.194 | within |
| top | tt_1v80_27 | startup_crossing_us | 13.38 | 13.378 | 0.002 | 0.642 | within |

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

The figures below are from the same CI run: area and wiring capacitance from each cell's own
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

The whole modulator is 182.77 um x 438.68 um, 80 178 um², as layout/adsm.py prints it for the drawn
layout. Its placed cells take 67 352 um² (the union of their boxes, since the DAC switches sit mostly
inside the comparator's) and its wiring and spacing 16.0 %, against a budget of about 75 000 um² with
about 15 % for wiring, which signoff/pending lists as unmet after three floorplans. The placed cells
alone take 90 % of the budget. The column is as wide as the leaves (rc1 and rc2 157.05 um, the op-amp
156.51 um) with its two side channels and the two supply rings, and the top row of the bias and the
comparator is as wide as the column inside the rings. The rings and channels take about 11 400 um²,
against the 7 648 um² that the budget leaves over the cells, so what remains is in the leaves
(doc/failures/adsm_area.rst). The comparator's redrawings left outa/outb 9.5 % apart and
mir/out and fbp/fbn 8 to 13 %, against 2.6 % at most in the first drawing. The differences of the rc cells' inp/inn and refp/refn are a
few fF on nets driven from low impedance.

## Use

| command | what it does |
|---|---|
| `make test` | makes build/venv on first use, runs the pytest cases, draws every cell, then `signoff run` on every configuration in signoff/ at once, each into build/logs/ |
| `make sim CORNER=ss_1v62_m40` | the whole modulator, extracted, in ngspice with the sampler's clock held, printing f0 and the duty cycle at u = 0, +0.5 and -0.5; on 0291572, with the layout drawn, it took 86 to 138 s of wall time a corner (138 s at ff_1v98_m40), each corner run alone |
| `make mc CORNER=ss_1v62_125 SEEDS=30` | the zero-input mismatch transient for 30 fixed seeds |
| `make loop CORNER=...`, `make startup CORNER=...`, `make comparator CORNER=...` | one block bench at one corner |
| `make model-sndr CORNER=ss_1v62_125` | the `model` bench at one corner (block fits, model f0 against the transistors, SNDR of a -6 dBFS 1 kHz tone through the model, sampler and decimator), then build/model_spectrum_CORNER.png |
| `make decimator` | the Icarus bench of the sampler and decimator against the model's decimator, and the reset test |
| `make flow` | the stock OpenROAD flow on the sampler and decimator, with setup and hold slack at both corners and the routed DRC count |
| `make vectors` | rewrites the decimator bench's vectors in tests/cases/ from the behavioural model |
| `make layout` | build/layout/CELL.gds and doc/CELL_layout.png from every script under layout/ |
| `make extract CORNER=ss_1v62_125` | extraction of every drawn cell, the capacitance of its matched pairs, then its shortest bench on the extraction (`loop1`, `rc1`, `rc2`, `comparator`, `comparator`, `startup`, `mismatch`); `make extract-bias` does one cell |
| `make -j8 steps` | `top`, `mismatch` and `sampler` at tt_1v80_27 and ss_1v62_m40 at their maximum step (2 ns for `top` and `sampler`, 4 ns for `mismatch`) and at a quarter of it, and the table of every judged figure's move against a tenth of its margin |
| `make -j3 crossings` | block benches and `top` at the six crossings of crossings/drawnasync.toml; `python3 crossings/table.py` prints their table |
| `make -j3 transfer` | the whole modulator on transistors at tt_1v80_27 for u = -0.8 to +0.8 in steps of 0.1 (plots/drawnasync.toml) |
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
signoff/rc1.toml, rc2.toml, comparator.toml, dac_switch.toml, bias.toml and adsm.toml. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items,
signoff/pending, which CI prints.

signoff/drawnasync.toml lists every drawn cell and the whole modulator with their layouts, and the
sampler's flop with the kit's layout, so every bench simulates extractions and signoff's table reads its
rows as met on them. It lists the project's own rows beside the locked ones (the start-up of the whole
modulator, the nominal zero-input duty cycle, the clocked sampler's duty cycle against y's, the bias
current and leak, the op-amps' tail headroom, the comparator's hysteresis, delay and levels, the DAC
switch resistance, and the model's f0 at tt_1v80_27 alone, which the model fault aims at). The `model`,
`decimator` and `flow` benches are commands of the project's own. signoff takes their figures as
printed. `model` runs its block decks and the short transistor transient through the corner's
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, so its figures come from simulations at the same corner in the
same run, on the same extracted cells. `flow` runs the stock flow on up to four cores, because signoff
sets OMP_NUM_THREADS=1, which nproc follows. It places at 35 % utilisation, where the detailed router
closes in four passes (eighteen at 40 %).

| planted fault | patch | caught by |
|---|---|---|
| start-up injector with its gate on vdd, in schematic and layout | tests/faults/dead_startup.patch | row `bias_startup_cell` of signoff/bias.toml (`startup` bench on the extracted bias at tt_1v80_27) |
| start-up latch's xm10 source drawn on vdd in place of vdd_start | tests/faults/bias_latch_source.patch | LVS of signoff/bias.toml |
| CMFB sense and vcm reference swapped on the CMFB pair, in schematic and layout | tests/faults/cmfb_polarity.patch | row `opamp1_cmfb_phase_margin` (`loop1` bench on the extracted op-amp) |
| via to one Miller capacitor's top plate left out of the layout script | tests/faults/miller_via.patch | LVS of signoff/opamp.toml |
| comparator's hysteresis feedback level taken from vrefh in place of vrefl, in schematic, layout and the assembly (Vh about 131 mV at tt_1v80_27) | tests/faults/comparator_level.patch | row `comparator_hysteresis` of signoff/comparator.toml (`comparator` bench at tt_1v80_27), and row `model_limit_cycle_typical`, where the model's fitted Vh moves its f0 out of 0.6 to 1.5 MHz (`model` bench at tt_1v80_27) |
| one Rf unit of the comparator's p side bridged by an li strap (Rf 350 in place of 400 kOhm) | tests/faults/comparator_rf_bridge.patch | LVS of signoff/comparator.toml |
| gate nets of the DAC switch's gates from vrefh exchanged in the layout table | tests/faults/dac_gate_swap.patch | LVS of signoff/dac_switch.toml |
| registered carry between the decimator's integrator parts dropped | tests/faults/decimator_carry.patch | row `decimator_bench` (`decimator` bench) |
| last pair of R1p's stripes drawn as one stripe, so R1p has 19 units | tests/faults/rc1_missing_unit.patch | LVS of signoff/rc1.toml |
| the first DAC switch's outputs wired like the second's, losing the crossing of the first DAC | tests/faults/adsm_dac_crossed.patch | LVS of signoff/adsm.toml |

CI (`.ci/run`) runs `make test`, which makes build/venv on first use. It needs ngspice, signoff, Magic,
netgen, KLayout, Icarus Verilog, Yosys, OpenROAD, the OpenROAD flow scripts under FLOW_HOME and the
sky130A kit under PDK_ROOT, which no registry serves, and stops at once if one is missing.

CI on a clean clone of commit 0291572 with an empty HOME took 761 s on an 8-core machine, all eight
configurations running at once. signoff/drawnasync.toml took 711 s, and every other configuration
between 10 and 89 s. The wall time of every bench, from the files that each run left
(`python3 -m drawnasync.walltime`, which .ci/run prints at its end):

| configuration | bench | runs | longest run (s) | all runs (s) |
|---|---|---|---|---|
| adsm | fault adsm_dac_crossed | 1 | 4 | 4 |
| adsm | mismatch | 1 | 60 | 60 |
| bias | fault dead_startup | 1 | 30 | 30 |
| bias | fault latch_source | 1 | 3 | 3 |
| bias | startup | 1 | 37 | 37 |
| comparator | comparator | 1 | 50 | 50 |
| comparator | fault comparator_level | 1 | 34 | 34 |
| comparator | fault comparator_rf_bridge | 1 | 2 | 2 |
| dac_switch | comparator | 1 | 43 | 43 |
| dac_switch | fault dac_gate_swap | 1 | 2 | 2 |
| drawnasync | comparator | 5 | 50 | 226 |
| drawnasync | decimator | 1 | 9 | 9 |
| drawnasync | fault cmfb_polarity | 1 | 8 | 8 |
| drawnasync | fault comparator_level_model | 1 | 96 | 96 |
| drawnasync | fault decimator_carry | 1 | 9 | 9 |
| drawnasync | flow | 1 | 274 | 274 |
| drawnasync | loop1 | 5 | 4 | 17 |
| drawnasync | loop2 | 5 | 4 | 17 |
| drawnasync | mismatch | 60 | 42 | 1470 |
| drawnasync | model | 5 | 125 | 553 |
| drawnasync | sampler | 2 | 312 | 508 |
| drawnasync | startup | 5 | 26 | 99 |
| drawnasync | top | 5 | 149 | 627 |
| opamp | fault miller_via | 1 | 2 | 2 |
| opamp | loop1 | 1 | 11 | 11 |
| rc1 | fault missing_unit | 1 | 2 | 2 |
| rc1 | rc1 | 1 | 7 | 7 |
| rc2 | rc2 | 1 | 6 | 6 |

The run took 70.2 minutes of processor time (`times` at the end of .ci/run: 68 min 59.6 s user and
1 min 14.2 s system), within the budget of 150 minutes and the aim of 100, with nothing else running on
the machine. The CI run of 54d65bc, with `top` at 1 ns, took 65.4 minutes, that of 48cd0e8 79.1 minutes, that of 90403e7, with one low-priority layout
run beside it, 72.7 minutes, and that of 9efac4f 193.6 minutes, with `make steps` beside it at low
priority. A mismatch sample took 84 s there and 25 s here. KLU accounts for about a third of that (27 against 41 s alone on one extraction),
and the rest was not traced, though the runs beside that CI are the likely cause. .ci/run samples the
user and system time of every process that works in a folder under build/signoff (`python3 -m
drawnasync.cputime`), which gives each bench's share:

| configuration | bench or check | processor time (s) |
|---|---|---|
| adsm | mismatch | 33 |
| adsm | drc | 10 |
| adsm | cells | 2 |
| adsm | fault adsm_dac_crossed | 2 |
| bias | startup | 18 |
| bias | fault dead_startup | 18 |
| bias | drc | 5 |
| bias | fault latch_source | 0 |
| bias | cells | 0 |
| comparator | comparator | 26 |
| comparator | fault comparator_level | 22 |
| comparator | drc | 5 |
| comparator | cells | 1 |
| comparator | fault comparator_rf_bridge | 0 |
| dac_switch | comparator | 26 |
| dac_switch | drc | 5 |
| dac_switch | cells | 1 |
| dac_switch | fault dac_gate_swap | 0 |
| drawnasync | mismatch | 1389 |
| drawnasync | flow | 528 |
| drawnasync | model | 500 |
| drawnasync | top | 495 |
| drawnasync | sampler | 478 |
| drawnasync | comparator | 200 |
| drawnasync | startup | 97 |
| drawnasync | fault comparator_level_model | 88 |
| drawnasync | loop1 | 16 |
| drawnasync | loop2 | 15 |
| drawnasync | fault cmfb_polarity | 8 |
| drawnasync | decimator | 8 |
| drawnasync | fault decimator_carry | 8 |
| drawnasync | cells | 4 |
| opamp | drc | 6 |
| opamp | loop1 | 2 |
| opamp | fault miller_via | 1 |
| opamp | cells | 1 |
| rc1 | drc | 5 |
| rc1 | fault missing_unit | 0 |
| rc1 | cells | 0 |
| rc1 | rc1 | 0 |
| rc2 | drc | 5 |
| rc2 | cells | 0 |
| rc2 | rc2 | 0 |
| all | | 4030 |

`mismatch` takes 34 % of it: 60 samples of the extracted whole, each 33 us from the supply ramp at a
4 ns maximum step. The flow, the model, `top` and the clocked `sampler` window follow.

## Documents

| document | content |
|---|---|
| doc/datasheet.rst | the reference manual: pins, operating conditions, every figure over the corners with its source and run, the model, the decimator, the noise estimate, area and plots |
| doc/figures.rst | the datasheet's tables, generated by `make datasheet` from one CI run |
| doc/transfer.rst | the transistor-level sweep of u from -0.8 to +0.8 at tt_1v80_27 |
| doc/design_review.rst | failing cases found in the plan and in the first landing, their fixes and the runs that cover them |
| doc/crossings.rst | the crossing corners and every figure there |
| doc/failures/ | one note a design failure, with its cause and fix |
