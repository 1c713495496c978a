# drawnasync

drawnasync is a clockless, fully differential, second-order asynchronous delta-sigma modulator (ADSM)
for the SKY130 process (sky130A, 1.8 V devices). It is the 5 kHz sensor channel of an automotive body
and industrial actuator controller. Two active RC integrators drive a hysteresis comparator, whose
complementary outputs switch the feedback DACs between the 0.4 V and 1.2 V references. At zero input the
loop runs in a limit cycle near 1 MHz, and the duty cycle of the output y carries the input as
D = (1 + u)/2, with u = Vin/0.8 V. A 200 MHz two-flop sampler and a sinc-cubed decimator by 10000 are to
turn y into 20 kS/s words. The loop follows the second-order ADSM with RC integrators in V. Kledrowetz,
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
| `integrator1`, `integrator2` | spice/integrator.spice | inp inn refp refn outp outn vcm ibias vdd vss | op-amp with R1 = R2 = 200 kOhm, C1 = 8 pF; R3 = 200 kOhm, R4 = 230 kOhm, C2 = 16 pF |
| `comparator` | spice/comparator.spice | inp inn y yb vrefl ibias vdd vss | preamp with cross-coupled load, rail-to-rail output stage, inverters; hysteresis from a resistor ratio referred to vrefl |
| `dac_switch` | spice/dac_switch.spice | y yb vrefh vrefl outp outn vdd vss | four transmission gates; y high gives outp = vrefh |
| `bias` | spice/bias.spice | vrefh vrefl ibias_op1 ibias_op2 ibias_cmp vcm_out vdd vss | beta multiplier on res_high_po with a latching start-up, three 10 uA outputs, 0.8 V divider |
| `adsm` | spice/adsm.spice | vinp vinn vrefh vrefl y yb vdd vss | top level of the blocks above |

Resistors are res_high_po and capacitors cap_mim_m3_1. Every MOS carries its junction areas, and each
internal net carries an estimated wire capacitance (`cw_*`) until the block is drawn.

The half hysteresis is Vh = vrefl x Rin/Rf = 0.4 V x 50 kOhm/400 kOhm = 50 mV at the comparator's pins.
It depends on the reference and on a ratio of one resistor type, so the limit-cycle frequency
f0 = 1/(4 (Vh R4 C2/0.8 V + tau)) follows only the absolute R4 C2 spread and the comparator delay tau.

## Results

Every figure below comes from the schematic (transistor level, no layout extracted yet), as printed by
`signoff run signoff/drawnasync.toml` (the `make test` of this revision) in build/signoff/drawnasync/spec/.
The worst value over the corners named is given, with the corner where it occurs.

| figure | limit | result | corners | run |
|---|---|---|---|---|
| zero-input limit-cycle frequency f0 | 0.6 to 1.5 MHz | 0.988 MHz at tt; 0.745 (ss_1v62_125) to 1.322 (ff_1v98_m40) MHz | all five | `top`, schematic |
| duty cycle at u = +0.5 | 0.73 to 0.77 | 0.7447 (ss_1v62_125) to 0.7489 | all five | `top`, schematic |
| duty cycle at u = -0.5 | 0.23 to 0.27 | 0.2516 to 0.2591 (ss_1v62_125) | all five | `top`, schematic |
| zero-input \|D - 0.5\|, nominal | at most 0.003 | 0.00007 (ff_1v98_125) | all five | `top`, schematic |
| zero-input \|D - 0.5\|, 30 mismatch seeds | at most 0.015 | 0.0048 (ss_1v62_125); ss_1v62_m40 read 0.0078 with the held kick and was not rerun | ss_1v62_m40, ss_1v62_125 | `mismatch`, schematic |
| analog supply power, zero input | at most 2.6 mW | 0.699 mW | tt_1v80_27 | `top`, schematic |
| op-amp 1 DC gain, integrator load | at least 60 dB | 72.3 dB | ss_1v62_125 | `loop1`, schematic (extraction not built yet) |
| op-amp 1 unity-gain bandwidth | at least 15 MHz | 24.6 MHz | ss_1v62_125 | `loop1`, schematic (extraction not built yet) |
| phase margin, differential loops | at least 45 deg | 62.7 (loop 1), 62.3 (loop 2), both at ff_1v98_125 | all five | `loop1`, `loop2`, schematic |
| phase margin, CMFB loops | at least 45 deg | 58.1 (loop 1), 58.0 (loop 2), both at ff_1v98_m40 | all five | `loop1`, `loop2`, schematic |
| bias settling after 1 us and 10 ms supply ramps | at most 10 us | 0.19 us (ss_1v62_m40) | all five | `startup`, schematic |
| bias running current | 5 to 15 uA | 6.05 (ss_1v62_m40) to 13.26 (ff_1v98_125) uA | all five | `startup`, schematic |
| comparator half hysteresis | 45 to 55 mV | 50.03 to 50.27 mV | all five | `comparator`, schematic |
| comparator delay at 0.5 V/us | 1 to 40 ns | 7.6 to 10.5 ns | all five | `comparator`, schematic |
| DAC switch on-resistance | at most 2 kOhm | 1.40 kOhm (ss_1v62_m40) | all five | `comparator`, schematic |
| f(u = 0.5)/f0 (stretch) | 0.65 to 0.85 | 0.752 to 0.763 | all five | `top`, schematic |
| model agreement, SNDR, decimator and flow rows | see signoff/drawnasync.limits.toml | not built yet | | listed in signoff/pending |

The `top` and `mismatch` rows were rerun with `signoff sim` after the two benches changed how they
start, and the other rows are from the full run before that change. No circuit changed in between.

Both benches start from the loop's balanced operating point, the only DC solution of a loop with
negative feedback at DC, with the comparator at its threshold and the DAC switches half on. ngspice
reaches it through gmin stepping. A 100 ns nudge at u = 0.025 then starts the limit cycle, and the
duty cycle is within 0.001 of 0.5 from the fourth period on. An input held from t = 0 is balanced in
that point, and its release is a step that takes the loop about seven periods to settle from. With a
held kick at u = 0.25 the zero-input duty cycle read 0.5018 at tt and 0.5055 at ss_1v62_125, although
the circuit settles to within 2e-4 of 0.5 at both corners.

## Use

| command | what it does |
|---|---|
| `make test` | the pytest cases, the op-amp layout, then `signoff run` on signoff/drawnasync.toml and signoff/opamp.toml |
| `make sim CORNER=ss_1v62_m40` | the whole modulator in ngspice, printing f0 and the duty cycle at u = 0, +0.5 and -0.5 |
| `make mc CORNER=ss_1v62_125 SEEDS=30` | the zero-input mismatch transient for 30 fixed seeds |
| `make loop CORNER=...`, `make startup CORNER=...`, `make comparator CORNER=...` | one block bench at one corner |
| `make layout` | build/layout/opamp.gds and doc/opamp_layout.png from layout/opamp.py, in the Python of `$PYTHON_EXE` (it needs the klayout module) |

Corners are tt_1v80_27, ss_1v62_m40, ss_1v62_125, ff_1v98_m40 and ff_1v98_125, with res and cap high
at ss and low at ff.

## Sign-off

The project needs the machine's `signoff` command, which judges every bench against the locked limits
(signoff/drawnasync.limits.toml, included by signoff/drawnasync.toml). Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items,
signoff/pending, which CI prints. That list also holds the parts of the specification that are not built
yet: the behavioural model, the sampler and decimator logic with its flow, the extracted op-amp in the
modulator's own runs, and the rest of the four planted faults of the plan. Two planted faults exist: a
start-up injector with its gate on vdd (tests/faults/dead_startup.patch), which the `startup` bench must
fail, and a Miller capacitor whose top plate via is left out (tests/faults/miller_via.patch), which LVS
must fail.

The first op-amp is drawn by layout/opamp.py (`make layout`) and signed off alone by signoff/opamp.toml,
which includes the locked signoff/opamp.limits.toml. That run requires zero DRC errors in the kit's
KLayout deck and in Magic's rules, an LVS match, and opamp1_dc_gain on the extracted netlist in `loop1`.

CI (`.ci/run`) installs numpy and pytest in build/venv and runs `make test`. It needs ngspice, signoff
and the sky130A kit under PDK_ROOT, which no registry serves, and stops at once if one is missing.

## Documents

| document | content |
|---|---|
| doc/design_review.rst | failing cases found in the plan, their fixes and the runs that cover them |
| doc/failures/ | one note a design failure, with its cause and fix |
