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
| `integrator1`, `integrator2` | spice/integrator.spice | inp inn refp refn outp outn vcm ibias vdd vss | op-amp with R1 = R2 = 200 kOhm, C1 = 8 pF; R3 = 200 kOhm, R4 = 230 kOhm, C2 = 16 pF |
| `comparator` | spice/comparator.spice | inp inn y yb vrefl ibias vdd vss | preamp with cross-coupled load, rail-to-rail output stage, inverters; hysteresis from a resistor ratio referred to vrefl |
| `dac_switch` | spice/dac_switch.spice | y yb vrefh vrefl outp outn vdd vss | four transmission gates; y high gives outp = vrefh |
| `bias` | spice/bias.spice | vrefh vrefl ibias_op1 ibias_op2 ibias_cmp vcm_out vdd vss | beta multiplier on res_high_po with a latching start-up, three 10 uA outputs, 0.8 V divider |
| `adsm` | spice/adsm.spice | vinp vinn vrefh vrefl y yb vdd vss | top level of the blocks above |
| `adsm_digital` | rtl/adsm_digital.sv, rtl/sampler.sv, rtl/decimator.sv | clk rst_n y data[40:0] valid | two-flop synchroniser and Hogenauer sinc-cubed decimator by 10000 |

Resistors are res_high_po and capacitors cap_mim_m3_1. Every MOS carries its junction areas. The
op-amp is drawn (see Layout below) and every bench simulates both op-amps from its extracted netlist,
with capacitance only. The other cells are still schematics, in which each internal net carries an
estimated wire capacitance (`cw_*`).

The half hysteresis is Vh = vrefl x Rin/Rf = 0.4 V x 50 kOhm/400 kOhm = 50 mV at the comparator's pins.
It depends on the reference and on a ratio of one resistor type, so the limit-cycle frequency
f0 = 1/(4 (Vh R4 C2/0.8 V + tau)) follows only the absolute R4 C2 spread and the comparator delay tau.
An input step settles with a time constant of R1 C1 R3/R4, 1.4 us at typical RC.

## Results

The figures below were printed by the `signoff run` of both configurations in signoff/ in one CI run
(`.ci/run` on a clean clone of commit 9b5ecfe), in build/signoff/drawnasync/ and build/signoff/opamp/.
Both ended SIGNOFF PASS. Both op-amps are the extracted layout in every transistor-level figure. The
comparator, DAC switches, bias and sampler flops are schematics. The worst value over the corners named
is given, with the corner where it occurs. doc/datasheet.rst has every row with its min, typical and
max, written from the same run by `make datasheet`.

| figure | limit | result | corners | bench, source |
|---|---|---|---|---|
| zero-input limit-cycle frequency f0 | 0.6 to 1.5 MHz | 0.987 MHz at tt; 0.744 (ss_1v62_125) to 1.321 (ff_1v98_m40) MHz | all five | `top`, extracted op-amps |
| duty cycle at u = +0.5 | 0.73 to 0.77 | 0.7490 (ff_1v98_125) to 0.7498 | all five | `top`, extracted op-amps |
| duty cycle at u = -0.5 | 0.23 to 0.27 | 0.2502 to 0.2510 (ff_1v98_125) | all five | `top`, extracted op-amps |
| zero-input \|D - 0.5\|, nominal | at most 0.003 | 0.00014 (tt_1v80_27) | all five | `top`, extracted op-amps |
| zero-input \|D - 0.5\|, 30 mismatch seeds | at most 0.015 | 0.0052 (ss_1v62_m40) | ss_1v62_m40, ss_1v62_125 | `mismatch`, extracted op-amps |
| analog supply power, zero input | at most 2.6 mW | 0.698 mW | tt_1v80_27 | `top`, extracted op-amps |
| op-amp 1 DC gain, integrator load | at least 60 dB | 71.8 dB | ss_1v62_125 | `loop1`, extracted (both configurations) |
| op-amp 1 unity-gain bandwidth | at least 15 MHz | 20.6 MHz | ss_1v62_125 | `loop1`, extracted |
| phase margin, differential loops | at least 45 deg | 67.9 (loop 1), 67.3 (loop 2), both at ff_1v98_125 | all five | `loop1`, `loop2`, extracted |
| phase margin, CMFB loops | at least 45 deg | 61.3 (loop 1), 61.0 (loop 2), both at ff_1v98_125 | all five | `loop1`, `loop2`, extracted |
| bias settling after 1 us and 10 ms supply ramps | at most 10 us | 0.19 us (ss_1v62_m40) | all five | `startup`, schematic |
| bias running current | 5 to 15 uA | 6.05 (ss_1v62_m40) to 13.26 (ff_1v98_125) uA | all five | `startup`, schematic |
| comparator half hysteresis | 45 to 55 mV | 50.02 to 50.28 mV | all five | `comparator`, schematic |
| comparator delay at 0.5 V/us | 1 to 40 ns | 7.4 to 12.4 ns (ss_1v62_m40) | all five | `comparator`, schematic |
| DAC switch on-resistance | at most 2 kOhm | 1.40 kOhm (ss_1v62_m40) | all five | `comparator`, schematic |
| f(u = 0.5)/f0 (stretch) | 0.65 to 0.85 | 0.751 to 0.752 | all five | `top`, extracted op-amps |
| model f0 against the transistors' | at most 5 % | 0.93 % (ss_1v62_125), 0.65 % at tt | all five | `model`, model fitted at the corner |
| model f0 | 0.6 to 1.5 MHz | 0.752 (ss_1v62_125) to 1.333 (ff_1v98_m40) MHz | all five | `model` |
| in-band SNDR, -6 dBFS 1 kHz, model | at least 46 dB (stretch 54 dB) | 61.25 dB (ss_1v62_125), 61.42 dB (ss_1v62_m40) | ss_1v62_m40, ss_1v62_125 | `model`, with the sampler and the decimator's model |
| decimator words differing from the model's | 0 | 0 of 40 | tt_1v80_27 | `decimator`, RTL in Icarus |
| unknown output bits after reset | 0 | 0 | tt_1v80_27 | `decimator`, RTL in Icarus |
| setup and hold slack, slow corner (ss_100C_1v60, 5 % derate) | at least 0 ns | 0.123 ns, 0.579 ns | flow corners | `flow`, routed |
| setup and hold slack, fast corner (ff_n40C_1v95, 5 % derate) | at least 0 ns | 0.734 ns, 0.255 ns | flow corners | `flow`, routed |
| routed DRC violations | 0 | 0 (2891 cells) | | `flow`, routed |
| op-amp area | reported | 9394 um² (157 x 60 um) | | `signoff run signoff/opamp.toml`, layout |

The model's SNDR at the ff corners, which no row judges, is 58.7 to 58.9 dB, because f0 is higher there.
`make transfer` (outside CI) swept u from -0.8 to +0.8 at tt_1v80_27 on transistors. D stayed within
0.00075 of (1 + u)/2 and f/f0 within 0.003 of 1 - u^2 (doc/transfer.rst).

The `loop1`, `loop2` and `comparator` benches take their bias current from the bias cell at each corner,
so their figures follow the 6 to 13 uA that it delivers there. The `top` and `mismatch` benches start
from the loop's balanced operating point, the only DC solution of a loop with negative feedback at DC,
with the comparator at its threshold and the DAC switches half on. A 100 ns nudge at u = 0.025 starts
the limit cycle. Each duty cycle at u = +-0.5 is read over the last 8 us of an 18 us stretch, after the
step from the previous level has settled.

ngspice reaches the operating point of `top` and `mismatch` through true gmin stepping, which their run
logs show. signoff notes it there as "converged only by ngspice's transient fallback". The fallback's
own message ("Transient op started") does not occur in those logs, so the note is not taken as a fault.

The shortest bench of each block and `top` were also run at six crossings of process, supply,
temperature and passives (`make crossings`). Every row was met there, as recorded in doc/crossings.rst.

## Layout

![op-amp layout](doc/opamp_layout.png)

The first op-amp, with its CMFB and Miller capacitors, is drawn by one klayout.db script,
layout/opamp.py (`make layout`, which writes build/layout/opamp.gds and doc/opamp_layout.png). The
PMOS devices sit in one n-well row, the NMOS devices and the resistor arrays in a p-tap ring below a
met2 routing channel, and the four MIM capacitors in a row beside the PMOS devices.

| group | arrangement |
|---|---|
| input pair xm1/xm2 with cascodes xm1c/xm2c | one common-centroid (ABBA) row with lvt dummies at both ends |
| PMOS loads xm3a/xm4a | ABBA with dummies; xm3b/xm4b a mirrored pair |
| CMFB pair xmc1/xmc2 | ABBA with dummies |
| output devices xm6/xm7, xm8/xm9 | symmetric about the pairs |
| CMFB sense resistors | the two chains in ABBA order between dummy stripes, each 49 um unit as four stripes in series |
| Miller resistors and MIM capacitors | mirrored pairs, the MIMs in one symmetric row |

signoff/opamp.toml (kind analog, including the locked signoff/opamp.limits.toml) signs off the drawn
op-amp alone: zero DRC errors in the kit's KLayout deck and in Magic's rules, an LVS match by Magic and
netgen, and the DC gain row on the extracted netlist in `loop1`. Antenna and density rules are not run.
`make extract` extracts the op-amp (build/extracted/opamp.spice) and reruns `loop1` on it.

## Use

| command | what it does |
|---|---|
| `make test` | the pytest cases, the op-amp layout, then `signoff run` on every configuration in signoff/ |
| `make sim CORNER=ss_1v62_m40` | the whole modulator in ngspice, printing f0 and the duty cycle at u = 0, +0.5 and -0.5 |
| `make mc CORNER=ss_1v62_125 SEEDS=30` | the zero-input mismatch transient for 30 fixed seeds |
| `make loop CORNER=...`, `make startup CORNER=...`, `make comparator CORNER=...` | one block bench at one corner |
| `make model-sndr CORNER=ss_1v62_125` | the `model` bench at one corner (block fits, model f0 against the transistors, SNDR of a -6 dBFS 1 kHz tone through the model, sampler and decimator), then build/model_spectrum_CORNER.png |
| `make decimator` | the Icarus bench of the sampler and decimator against the model's decimator, and the reset test |
| `make flow` | the stock OpenROAD flow on the sampler and decimator, with setup and hold slack at both corners and the routed DRC count |
| `make vectors` | rewrites the decimator bench's vectors in tests/cases/ from the behavioural model |
| `make layout` | build/layout/opamp.gds and doc/opamp_layout.png from layout/opamp.py (needs the klayout Python module) |
| `make extract CORNER=ss_1v62_125` | extraction of the drawn op-amp, then `loop1` on it, printing gain, UGBW and both phase margins |
| `make -j3 crossings` | block benches and `top` at the six crossings of crossings/drawnasync.toml; `python3 crossings/table.py` prints their table |
| `make -j3 transfer` | the whole modulator on transistors at tt_1v80_27 for u = -0.8 to +0.8 in steps of 0.1 (plots/drawnasync.toml) |
| `make plots` | doc/transfer.png, doc/limit_cycle.png and doc/loop_gain.png from the transfer runs and the extracted op-amp's loop gain |
| `make datasheet RUN='...'` | doc/figures.rst, the datasheet's tables, from the signoff runs in build/signoff |

Corners are tt_1v80_27, ss_1v62_m40, ss_1v62_125, ff_1v98_m40 and ff_1v98_125, with res and cap high
at ss and low at ff. The model, the plots and the datasheet's tables are Python (numpy and numba, and
matplotlib for the pictures). CI installs numpy, numba, pytest and klayout. matplotlib is needed only
for `make model-sndr`, `make plots` and `make transfer`'s plot, which CI does not run.

## Sign-off

The project needs the machine's `signoff` command, which judges every bench against the locked limits
(signoff/drawnasync.limits.toml, included by signoff/drawnasync.toml, and signoff/opamp.limits.toml,
included by signoff/opamp.toml). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list of open items, signoff/pending, which CI prints. In the
CI run above both configurations ended SIGNOFF PASS, and signoff/pending holds no row.

The `model`, `decimator` and `flow` benches are commands of the project's own. signoff takes their
figures as printed. `model` runs its block decks and the short transistor transient through the corner's
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, so its figures come from simulations at the same corner in the
same run. `flow` runs the stock flow on up to four cores, because signoff sets OMP_NUM_THREADS=1, which
nproc follows.

| planted fault | patch | caught by |
|---|---|---|
| start-up injector with its gate on vdd | tests/faults/dead_startup.patch | row `bias_startup` (`startup` bench) |
| CMFB sense and vcm reference swapped on the CMFB pair, in schematic and layout | tests/faults/cmfb_polarity.patch | row `opamp1_cmfb_phase_margin` (`loop1` bench on the extracted op-amp) |
| via to one Miller capacitor's top plate left out of the layout script | tests/faults/miller_via.patch | LVS of signoff/opamp.toml |
| comparator's hysteresis feedback level taken from vrefh in place of vrefl (Vh near 130 mV) | tests/faults/comparator_level.patch | row `comparator_hysteresis` (`comparator` bench), and row `model_limit_cycle`, where the model's fitted Vh moves its f0 out of 0.6 to 1.5 MHz (`model` bench) |
| registered carry between the decimator's integrator parts dropped | tests/faults/decimator_carry.patch | row `decimator_bench` (`decimator` bench) |

CI (`.ci/run`) installs numpy, numba, pytest and klayout in build/venv and runs `make test`. It needs
ngspice, signoff, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD, the OpenROAD flow scripts
under FLOW_HOME and the sky130A kit under PDK_ROOT, which no registry serves, and stops at once if one is
missing. `make test` took 1394 s in the CI run above on an 8-core machine (1072 s for the benches of
signoff/drawnasync.toml, the flow among them, and 301 s for its planted faults).

## Documents

| document | content |
|---|---|
| doc/datasheet.rst | the reference manual: pins, operating conditions, every figure over the corners with its source and run, the model, the decimator, the noise estimate, area and plots |
| doc/figures.rst | the datasheet's tables, generated by `make datasheet` from one CI run |
| doc/transfer.rst | the transistor-level sweep of u from -0.8 to +0.8 at tt_1v80_27 |
| doc/design_review.rst | failing cases found in the plan and in the first landing, their fixes and the runs that cover them |
| doc/crossings.rst | the crossing corners and every figure there |
| doc/failures/ | one note a design failure, with its cause and fix |
