drawnasync
==========

drawnasync is a clockless, fully differential, second-order asynchronous delta-sigma modulator on
SKY130 (sky130A, 1.8 V devices) for a 5 kHz sensor channel. Two active RC integrators on two-stage
Miller op-amps drive a hysteresis comparator, and the comparator's outputs switch two feedback DACs
between the 0.4 V and 1.2 V references. The output y is a free-running square wave. At zero input it
runs in a limit cycle near 1 MHz, and its duty cycle carries the input as D = (1 + u)/2, with
u = Vin/0.8 V. A two-flop sampler at 200 MHz and a sinc-cubed decimator by 10000 turn y into 41-bit
words at 20 kS/s. The loop follows the second-order ADSM with RC integrators in V. Kledrowetz,
*Asynchronous Delta-Sigma Modulators* (habilitation thesis, Brno University of Technology, 2021),
section 6.2.

.. code-block:: text

    vinp/vinn -R1-+            +-R3-+             +------------+  y/yb
                  +-[opamp 1]--+    +-[opamp 2]---+ comparator +--+--> sampler -> decimator -> 20 kS/s
    dac 1 ----R2--+   C1   +--R4----+   C2        +------------+  |
      ^                    |                                      |
      +-- dac_switch x2 (vrefl 0.4 V / vrefh 1.2 V) <-------------+
    bias (beta multiplier, start-up, vcm divider) --> op-amps, comparator

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 16 24 60

   * - cell
     - file
     - function
   * - ``opamp``
     - spice/opamp.spice
     - two-stage Miller op-amp, nfet_01v8_lvt input pair with cascodes, continuous-time CMFB by a
       resistive sense and a second pair, 1.5 pF Miller capacitors with zero resistors; drawn
   * - ``integrator1``, ``integrator2``
     - spice/integrator.spice
     - op-amp with R1 = R2 = 200 kOhm and C1 = 8 pF, and with R3 = 200 kOhm, R4 = 230 kOhm and
       C2 = 16 pF, in 10 kOhm res_high_po units and 1.6 pF cap_mim_m3_1 units
   * - ``comparator``
     - spice/comparator.spice
     - preamp with a cross-coupled load, rail-to-rail output stage and inverters; the half hysteresis
       Vh = vrefl Rin/Rf = 50 mV comes from a resistor ratio and the reference; drawn
   * - ``dac_switch``
     - spice/dac_switch.spice
     - four transmission gates, y high connects outp to vrefh and outn to vrefl; drawn
   * - ``bias``
     - spice/bias.spice
     - beta multiplier on res_high_po with a latching start-up on its own supply pin vdd_start (joined
       to vdd in ``adsm``), three 10 uA outputs, 0.8 V divider; drawn
   * - ``adsm``
     - spice/adsm.spice
     - top level of the analog blocks
   * - ``adsm_digital``
     - rtl/adsm_digital.sv, rtl/sampler.sv, rtl/decimator.sv
     - two-flop synchroniser and Hogenauer sinc-cubed decimator by 10000

Pins
----

.. list-table:: ``adsm``
   :header-rows: 1
   :widths: 12 12 76

   * - pin
     - type
     - description
   * - vinp, vinn
     - analog in
     - differential input, 0.8 V common mode, full scale +-0.8 V differential
   * - vrefh, vrefl
     - reference
     - 1.2 V and 0.4 V, each from a source of at most 10 Ohm
   * - y, yb
     - digital out
     - complementary comparator outputs, rail to rail, y high for a positive input
   * - vdd, vss
     - supply
     - analog supply and ground

.. list-table:: ``adsm_digital``
   :header-rows: 1
   :widths: 12 12 76

   * - pin
     - type
     - description
   * - clk
     - in
     - 200 MHz sampling clock
   * - rst_n
     - in
     - synchronous reset, active low
   * - y
     - in
     - the comparator output, asynchronous to clk
   * - data[40:0]
     - out
     - decimated word, registered
   * - valid
     - out
     - high for one clk cycle with each new word, 20 kS/s

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - parameter
     - min
     - typ
     - max
     - unit
   * - supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - junction temperature
     - -40
     - 27
     - 125
     - C
   * - vrefh
     -
     - 1.2
     -
     - V
   * - vrefl
     -
     - 0.4
     -
     - V
   * - input common mode
     -
     - 0.8
     -
     - V
   * - differential input u x 0.8 V
     - -0.64
     -
     - 0.64
     - V
   * - input source resistance per side
     -
     - 1
     -
     - kOhm
   * - sampling clock
     -
     - 200
     -
     - MHz

The corners are tt_1v80_27, ss_1v62_m40, ss_1v62_125, ff_1v98_m40 and ff_1v98_125, with res_high_po
and cap_mim_m3_1 at their high corner with ss and at their low corner with ff. The input range is the one
that was simulated on transistors (u from -0.8 to +0.8, doc/transfer.rst), where the first integrator's
outputs stay 0.42 V inside the rails.

Function
--------

Charge balance at the first integrator sets D = (1 + u)/2, independent of the comparator's delay and
of errors after the first integrator. The limit-cycle frequency at zero input is

    f0 = 1/(4 (Vh R4 C2/0.8 V + tau))

with tau the delay from the comparator's threshold to the DAC's switching. It falls with the input
roughly as f/f0 = 1 - u^2. Vh depends only on vrefl and a ratio of one resistor type, so f0 follows the
absolute spread of R4 C2 and tau.

.. image:: transfer.png

The sweep above is the run of ``make transfer`` at tt_1v80_27 on the extracted whole modulator
(doc/transfer.rst has its table and run). D stays within 0.00073 of (1 + u)/2 and f/f0 within 0.002 of
1 - u^2 from u = -0.8 to +0.8.

Start-up
~~~~~~~~

The modulator needs no reset or start signal. The benches that run the whole loop start it as the chip
starts, from a 1 us ramp of vdd, the references and the input common mode, with no operating point
solved first. The bias cell's latch starts the beta multiplier within about 0.3 us of the ramp's end,
the op-amps' outputs recover from near vss within a few microseconds, and after a first period of
about 5 us the duty cycle settles, its error halving from one period to the next. The start-up
time is read from the start of the ramp to the first of three periods within 1 % of the settled f0 and
0.001 of the settled duty cycle. It is bounded at 20 us, and every figure of the whole-loop benches is
read after that bound.

.. image:: limit_cycle.png

The zero-input limit cycle at tt_1v80_27 on the extracted whole, from the u = 0 point of the same sweep. The first integrator's
output is a triangle, the second's a parabola in each half period, and y switches where the second
crosses the comparator's thresholds. The short spikes are the steps of the DACs, which the op-amps follow
within their bandwidth.

Characteristics
---------------

The figures come from three kinds of netlist, named in the source column:

- whole modulator extracted: the drawn whole modulator, its cells and its wiring from one extraction
  of its layout (capacitance only), with the sampler's flops from the kit's layout extracted in the
  same way.
- a list of cells extracted: a block bench with those cells from their extracted layouts.
- CELL extracted, other cells schematic: a row of that drawn cell's own configuration.
- model: the behavioural model, fitted at the same corner in the same run, from block benches on the
  extracted cells.

.. include:: figures.rst

Op-amp
------

.. image:: loop_gain.png

The differential loop gain of the first op-amp in its integrator at tt_1v80_27, from its extracted
layout, by Middlebrook's double injection at the op-amp's inputs. The loop gain includes the
integrator's feedback network and the input resistors of the second integrator as load. The plot was
made by ``make plots`` on commit 48cd0e8, and the loop crosses 0 dB at 26.5 MHz with a phase margin of
67.0 deg.

Layout
------

.. image:: opamp_layout.png

Every cell, and the whole modulator, is drawn by its own klayout.db script under layout/, on the shared
primitives of layout/primitives.py, and signed off alone by its own configuration: zero DRC errors in
the kit's KLayout deck and in Magic's rules, an LVS match by Magic and netgen, and its own row on the
extracted cell (the op-amp's locked rows at their corners, the others at tt_1v80_27, since the
modulator's configuration runs the same benches on the same extractions at all five corners). The
whole modulator's configuration also checks its LEF abstract. Antenna and density rules were not run. The op-amp's input
pair with its cascodes, its PMOS loads and its CMFB pair are common-centroid rows with dummies, the
load row the mirror of the input row, the CMFB sense resistors are interleaved, and the Miller MIM
capacitors sit in one symmetric row. The matched nets of each pair run on neighbouring tracks between
neighbours of the same kind.

.. image:: comparator_layout.png

The comparator's input pair is common centroid between dummies, with shared drains, the cross-coupled
pair and the diode loads straight over it, and the output stage straight over its mirror beside them.
The input pair's gates gp and gn run on tracks under it and the preamp's outputs outa and outb on
tracks over the PMOS row, so that no gate drop lies beside a preamp drain, and the preamp's PMOS
sources meet a met2 bar under that row in place of straps beside the outputs. Rin and the eight Rf
units of both sides form one array of 36 equal stripes with a dummy at each end, each side the mirror
of the other, so the ratio that sets Vh shares its gradients. y and yb leave at opposite edges, away
from the inputs.

.. image:: dac_switch_layout.png

The two transmission gates into outn are the mirror image of the two into outp, with y and yb
exchanged, so outp and outn see the same on-resistance and charge injection.

.. image:: bias_layout.png

The bias cell's mirror and its three output copies share one interdigitated row with dummies, the core
pair is a common-centroid row of five unit fingers, xr1 is one folded resistor between dummy stripes,
and the halves of the vcm divider are interleaved between dummies.

.. image:: rc1_layout.png

.. image:: rc2_layout.png

Each integrator's passives form one cell. The resistor strings of both sides lie in one array of equal
10 kOhm stripes, built from five blocks that are each symmetric about their centre, so R1, R2 and both
sides share one centroid, with a dummy stripe at each end. The 1.6 pF MIM units of both sides form a
common-centroid array edged by 2 um dummy strips on one vss frame, with the bottom plates on the
op-amp's outputs and the top plates on the summing nodes.

.. image:: adsm_layout.png

The whole modulator places these cells in one column, each op-amp under its own passives, so that each
integrator's summing nodes and outputs stay in one side channel. The summing nodes run on met4 between
vss shields, y and yb stay in the top row away from them, the DAC switches sit in the comparator's
empty north-west corner with vrefh and vrefl on 2 um met3 over them, and the supplies form a met3
ring. The script writes the LEF abstract of the macro.

Behavioural model
-----------------

python/drawnasync/model.py integrates the loop between comparator transitions and finds each crossing.
The state is the voltage across each integrating capacitor and each op-amp's output. Each op-amp has a
DC gain A0 and one pole fp, and its summing node is vo - q. The first integrator sums the input through
R1 and -0.8 V s through R2 (s = +1 while y is high), and the second sums the first's output through R3
and +0.8 V s through R4. The comparator switches at offset +- Vh and moves s a delay tau later. Between
transitions the loop is linear with constant inputs, so it is solved exactly in its modal coordinates,
with each clock period of the sampler as one step and each crossing found by bisection.

The ``model`` bench fits the model at each corner from block simulations through the corner's netlist:

- R1 to R4 with their DAC gates and C1, C2 from an operating point and an AC run (benches/passives.sp),
  with the 1 kOhm input source added to R1.
- A0 and fp of each op-amp from ``loop1`` and ``loop2``: A0 is the DC gain and fp = UGBW/A0.
- Vh, tau and the offset from triangles at the comparator's input at the loop's slope and at half of it
  (benches/comparator_ramps.sp). The level at which y switches on a ramp of slope S is Vh + S tau, so
  the two slopes give both.
- The input-referred noise of the first integrator from ``.noise`` (benches/noise.sp).

It then runs the whole modulator on transistors at zero input (benches/zero_input.sp) from its supply
ramp to 20 us plus 11 of the model's periods, and compares f0 over the first 8 periods after 20 us. The tone for the SNDR is -6 dBFS at 1 kHz. The model's y is sampled at
each 200 MHz clock edge and decimated by the decimator's own model (python/drawnasync/decimator.py, bit
for bit the RTL). The SNDR is read over 2000 words after the filter has filled, with a Hann window, from
DC to 5 kHz.

.. image:: model_spectrum.png

The output spectrum of the model at ss_1v62_125, from ``make model-sndr CORNER=ss_1v62_125`` on commit
90403e7, fitted on the extracted cells. It gave 61.09 dB, as the CI run of that commit did.

Noise estimate
--------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the thermal and
flicker noise of the front end is an estimate. ``.noise`` of the first integrator, loop closed and the
DAC at rest, gives its input-referred noise from 10 Hz to 5 kHz. The model adds white noise of the same
in-band power to the input, from a seeded generator. The noise density per corner is the noise_nv_rthz
row of the model parameter table above. At the noisiest corner (ff_1v98_125, 276 nV/sqrt(Hz)) that is
19.5 uV rms from 10 Hz to 5 kHz, 83 dB below the -6 dBFS tone, so the model's SNDR of 58.7 to 61.4 dB is
set by the 200 MHz sampling of y and not by the front end. The estimate leaves out the noise of the DAC
switches' timing, the comparator and the second integrator, which the first integrator's gain divides
down in band.

Sampler and decimator
---------------------

``adsm_digital`` runs on one 200 MHz clock with a synchronous reset. Two flops synchronise y, and a
Hogenauer sinc-cubed filter decimates the sampled bit stream by 10000 to 20 kS/s. Its three integrators
and three combs are 41 bits wide (1 + 3 log2 10000 bits), so the modulo arithmetic of the integrators
never loses a word. Each integrator and each comb is built in three parts of 14, 14 and 13 bits with a
registered carry or borrow between them, and the three combs take one subtraction per clock after the
decimation instant, so no path holds more than one 14-bit adder.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - property
     - value
   * - output word
     - data[40:0], unsigned, the sum of the last 3 x 10000 - 2 sampled bits weighted by the sinc-cubed
       response, 10000^3 for a y that stays high
   * - input in full scale
     - u = 2 data/10000^3 - 1
   * - word m covers
     - y sampled up to clock m x 10000 - 5 after reset (two sampler flops and three integrators)
   * - valid
     - one clock, 5 clocks after the decimation instant m x 10000
   * - first good word
     - the third after reset, once the combs' delays hold real totals
   * - reset
     - synchronous, active low; data and valid are 0 on the clock after it

python/drawnasync/decimator.py models the sampler and decimator bit for bit and clock for clock, and
the behavioural model uses it for the SNDR. The ``decimator`` bench compares the RTL in Icarus with it
over 40 words of a bit stream from the behavioural model (tests/cases/, written by
python/drawnasync/vectors.py), and a second testbench counts unknown bits on data and valid after
reset. The ``flow`` bench takes the RTL through the stock OpenROAD flow on sky130hd with the
ss_100C_1v60 and ff_n40C_1v95 libraries, then times each corner alone on the routed netlist and its
extracted parasitics with a 5 % derate. y has a 1 ns bound to the first sampler flop in place of a
setup check, because it is asynchronous to clk.

Area
----

The drawn cells' areas and wiring capacitances are in the table "Drawn cells" above, from the same CI
run. The drawn whole modulator is 182.77 um x 438.68 um, 80 178 um², as its layout script prints it
for the drawn layout, of which the union of its placed cells' boxes takes 67 352 um² and its wiring
and spacing 16.0 %. The budget was about 75 000 um² with about 15 % for wiring. The DAC switches sit in
the comparator's empty north-west corner, so the top row is no taller than the bias. The column is as
wide as rc1, rc2 and the op-amp with their side channels, and the top row is as wide as the column.
doc/failures/adsm_area.rst gives the three floorplans and why the rest lies in the leaves. The sampler and
decimator take 2891 standard cells of sky130_fd_sc_hd, fill and taps not counted, in the ``flow``
bench's routed block.

Open items
----------

signoff/pending lists every figure and part of the specification that is not met or not built, and CI
prints it.
