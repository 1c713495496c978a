drawnasync
==========

drawnasync is a clockless, fully differential, second-order asynchronous delta-sigma modulator on
SKY130 (sky130A, 1.8 V devices) for a 5 kHz sensor channel. Two active RC integrators on two-stage
Miller op-amps drive a hysteresis comparator, and the comparator's outputs switch two feedback DACs
between the 0.4 V and 1.2 V references. The output y is a free-running square wave. At zero input it
runs in a limit cycle near 1 MHz, and its duty cycle carries the input as D = (1 + u)/2, with
u = Vin/0.8 V. A two-flop sampler at 200 MHz and a sinc-cubed decimator by 10000 turn y into 41-bit
words at 20 kS/s. The digital channel can also sample y on both clock edges, decimate to 40, 80 or
160 kS/s, and flag words that an input beyond full scale has corrupted. The loop follows the second-order ADSM with RC integrators in V. Kledrowetz,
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
     - rtl/adsm_digital.sv, rtl/sampler.sv, rtl/dwell.sv, rtl/decimator.sv
     - two-flop synchronisers on the rising and the falling edge of clk, a dwell monitor for the
       overrange flag, and a Hogenauer sinc-cubed decimator by 10000, 5000, 2500 or 1250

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
     - synchronous reset, active low, for at least two clocks
   * - y
     - in
     - the comparator output, asynchronous to clk
   * - edges
     - in
     - 0 samples y on the rising edge of clk, 1 on both edges; a mode register in the clk domain
   * - rate[1:0]
     - in
     - decimation by 10000, 5000, 2500 or 1250 (0 to 3); a mode register in the clk domain
   * - data[40:0]
     - out
     - decimated word, registered
   * - valid
     - out
     - high for one clk cycle with each new word, 20 to 160 kS/s
   * - over
     - out
     - overrange flag, registered with each word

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
(doc/transfer.rst has its table and run), with the errors on their own scales under each curve. D stays
within 0.00073 of (1 + u)/2, a gain error of about 0.2 %, mostly from the 1 kOhm source in series with R1, and f/f0
within 0.002 of 1 - u^2, from u = -0.8 to +0.8.

Start-up
~~~~~~~~

The modulator needs no reset or start signal. The benches that run the whole loop start it as the chip
starts, from a 1 us ramp of vdd, the references and the input common mode, with no operating point
solved first. The bias cell's latch starts the beta multiplier within about 0.3 us of the ramp's end,
the op-amps' outputs recover from near vss within a few microseconds, and after a first period of
about 5 us the duty cycle settles, its error halving from one period to the next. The start-up
time is read from the start of the ramp to the first of three periods within 1 % of the settled f0 and
0.001 of the settled duty cycle. At zero input it is bounded at 20 us, and every window of the
whole-loop benches opens after that bound. Away from zero input the loop settles later, and at
u = +-0.5 at the slow corners it was seen to take longer than 20 us.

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
ramp to 20 us plus 11 of the model's periods, and compares f0 over the first 8 periods after 20 us. The tone for the SNDR is -6 dBFS at 1 kHz. The model's y is taken at
every 2.5 ns, on each rising and each falling edge of the 200 MHz clock, and decimated by the
decimator's own model (python/drawnasync/decimator.py, bit for bit the RTL) in both edges modes. The
SNDR is read over 2000 words after the filter has filled, with a periodic Hann window, from DC to
5 kHz. The symmetric window used before leaked the tone into every bin and read about 20 dB low on a
short record (doc/failures/spectrum_symmetric_window.rst).

.. image:: model_spectrum.png

The output spectrum of the model at ss_1v62_125 in both edges modes, from ``make model-sndr
CORNER=ss_1v62_125`` on commit cfc32cd, fitted on the extracted cells. It gave 61.09 dB with edges = 0
and 67.76 dB with edges = 1, as the CI run of that commit did.

Noise estimate
--------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the thermal and
flicker noise of the front end is an estimate. ``.noise`` of the first integrator, loop closed and the
DAC at rest, gives its input-referred noise from 10 Hz to 5 kHz. The model adds white noise of the same
in-band power to the input, from a seeded generator. The noise density per corner is the noise_nv_rthz
row of the model parameter table above. At the noisiest corner (ff_1v98_125, 276 nV/sqrt(Hz)) that is
19.5 uV rms from 10 Hz to 5 kHz, 83 dB below the -6 dBFS tone, so the model's SNDR of 59.3 to 61.3 dB
(edges = 0, 64.9 to 67.8 dB with edges = 1, CI run of cfc32cd) is set by the sampling of y and not by
the front end. The noise does set where the model leaves the law of time quantisation at sub-nanosecond
sampling (Modes, below). The estimate leaves out the noise of the DAC
switches' timing, the comparator and the second integrator, which the first integrator's gain divides
down in band.

Sampler and decimator
---------------------

``adsm_digital`` runs on one 200 MHz clock with a synchronous reset. Two flops synchronise y on the
rising edge of clk, and with edges = 1 two more on the falling edge, whose sample is retimed onto the
rising edge. The count of ones among the samples of a cycle (0 to 1, or 0 to 2 with edges = 1) enters
a Hogenauer sinc-cubed filter that decimates by 10000, 5000, 2500 or 1250. Its three integrators and
three combs are 41 bits wide, which holds the count's range times R^3 (2e12 at most, for edges = 1 at
R = 10000), so the modulo arithmetic never loses a word. Each integrator and each comb is built in
three parts of 14, 14 and 13 bits with a registered carry or borrow between them, and the three combs
take one subtraction per clock after the decimation instant, so no path holds more than one 14-bit
adder.

.. list-table:: Mode registers
   :header-rows: 1
   :widths: 14 14 72

   * - register
     - reset value
     - effect
   * - edges
     - none, sampled each clock
     - 0: y on the rising edge (the default, the specification's channel). 1: y on both edges, twice the
       samples and about 6 dB less time-quantisation noise
   * - rate[1:0]
     - none, sampled each clock
     - decimation R = 10000, 5000, 2500 or 1250: 20, 40, 80 or 160 kS/s, with bands of 5, 10, 20 and
       40 kHz

edges and rate are registered in the clk domain. A change of either, and reset, restart the decimator
on the next clock. Words 1 to 3 after a restart reach back before it, so valid stays low for them, and
the fourth word is the first shown. No shown word mixes two modes or holds a partial sum. In the
default mode every shown word is the specification's, bit for bit, at the same clock.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - property
     - value
   * - output word
     - data[40:0], unsigned, the sum of the last 3 R - 2 counts weighted by the sinc-cubed response
   * - full scale
     - R^3 with edges = 0 and 2 R^3 with edges = 1, for a y that stays high
   * - input in full scale
     - u = 2 data/R^3 - 1, or u = data/R^3 - 1 with edges = 1
   * - word m covers
     - counts up to clock m R - 5 after the restart (two sampler flops and three integrators)
   * - valid
     - one clock, 5 clocks after the decimation instant m R, for m of 4 and above
   * - first word after a restart
     - the fourth, 4 R + 5 clocks after it
   * - over
     - registered with data; see below
   * - reset
     - synchronous, active low, held for at least two rising edges of clk with edges and rate driven;
       data, valid and over are 0 on the clock after it. After a one-clock reset from power-up valid
       never rises in RTL simulation, because the decimator's count is loaded from the rate register
       before that register is set.

The overrange flag ``over`` marks words that an input beyond full scale has corrupted. Beyond full
scale y stops toggling (doc/overload.rst), but inside it the high or low time 1/(2 f0 (1 - \|u\|))
also grows without bound as \|u\| nears 1, so no dwell count separates the two exactly. ``over``
counts how long the rising-edge sample of y has stayed still, against a bound of 3.6 us (720 clocks
at 200 MHz, the parameters OVER_NS and CLOCK_MHZ of adsm_digital). The model fitted at ss_1v62_125, the
slowest corner (its fit in the CI run of 0291572, which python/drawnasync/vectors.py records), dwells
at most 669 clocks at \|u\| = 0.8, so the bound has 51 clocks (7 %) of margin there. In terms of the
zero-input limit cycle of the extracted whole at each corner (``top``, CI run of cfc32cd) the bound is
passed at

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - tt_1v80_27
     - ss_1v62_m40
     - ss_1v62_125
     - ff_1v98_m40
     - ff_1v98_125
   * - \|u\| = 0.86
     - 0.82
     - 0.81
     - 0.89
     - 0.89

from 1 - 1/(2 f0 x 3.6 us). ``over`` is high for every word whose three output periods hold a sample
of a dwell past the bound, or of the 25 us after such a dwell ends (RECOVERY_NS), in which the loop
recovers. The overload bench on transistors recovered within 12.3 to 15.1 us of the input's return
(``make overload`` on aab5df1, doc/overload.rst), at most 17.7 zero-input periods, and 25 us covers
that many periods at the slowest corner's f0 of 0.745 MHz. So ``over`` stays high for the word in
which the dwell ends, the two after it, and the words that the recovery reaches. A word that ends
before the dwell passes the bound is not flagged, although it already holds part of the overload.

python/drawnasync/decimator.py models the sampler, the decimator and ``over`` bit for bit and clock for
clock, and the behavioural model uses it for the SNDR. The ``decimator`` bench runs the RTL in Icarus
against it:

- every mode (edges and rate) on y from the behavioural model, 162 words in all (row
  ``decimator_bench``);
- edges and rate changed mid-stream, counting the words that differ after the refill and the valid
  words raised during a refill (rows ``decimator_restart`` and ``decimator_refill``);
- a reset, counting unknown bits on data, valid and over, and the first word after it (rows
  ``decimator_reset`` and ``decimator_reset_word``);
- y held around and beyond the dwell bound (row ``decimator_over``), and y from the model fitted at
  ss_1v62_125 at \|u\| = 0.8, which must never raise ``over`` (row ``decimator_over_limit``).

The vectors in tests/cases/ are written by python/drawnasync/vectors.py. The ``flow`` bench takes the
RTL through the stock OpenROAD flow on sky130hd with the ss_100C_1v60 and ff_n40C_1v95 libraries, then
times each corner alone on the routed netlist and its extracted parasitics with a 5 % derate. The
falling-edge flops make half-cycle paths into the retiming flop, which close without an exception. y
has a 1 ns bound to the first flop of each synchroniser in place of a setup check, because it is
asynchronous to clk.

Modes
~~~~~

The model's in-band SNDR for the -6 dBFS 1 kHz tone at ss_1v62_125, in every mode, each over its own
band (``make model-rates`` on commit cfc32cd, the model fitted on the extracted cells, periodic Hann
window):

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - rate
     - output rate (kS/s)
     - band (kHz)
     - edges = 0 (dB)
     - edges = 1 (dB)
   * - 10000
     - 20
     - 5
     - 61.1
     - 67.8
   * - 5000
     - 40
     - 10
     - 58.5
     - 65.0
   * - 2500
     - 80
     - 20
     - 55.5
     - 61.8
   * - 1250
     - 160
     - 40
     - 52.5
     - 58.6

Each doubling of the band costs 3 dB, as white noise does, and edges = 1 gains 6.1 to 6.7 dB at every
rate. The row ``model_sndr_dual_edge`` holds the 20 kS/s dual-edge figure at 66 dB or more at both ss
corners.

.. image:: resolution.png

SNDR against the sampler's time resolution at ss_1v62_125 (``make model-resolution`` on commit
cfc32cd), with y sampled k = 1, 2, 4, 10 and 20 times in each 5 ns clock and the k samples summed into
a plain sinc-cubed filter by 10000. The dashed line is the law of white time quantisation of
*Asynchronous Delta-Sigma Modulators*, section 5, 10 log(3 u^2/(16 f0 fBW Ts^2)) at u = 0.5 and the
model's f0 of 0.745 MHz.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - k
     - resolution (ns)
     - model (dB)
     - law (dB)
   * - 1
     - 5
     - 61.3
     - 57.0
   * - 2
     - 2.5
     - 67.8
     - 63.0
   * - 4
     - 1.25
     - 73.2
     - 69.1
   * - 10
     - 0.5
     - 79.6
     - 77.0
   * - 20
     - 0.25
     - 82.3
     - 83.0

Down to 1.25 ns the model follows the law's 6 dB a halving, 4 to 5 dB above it. The law's noise power
is twice that of independent errors spread evenly over one clock at each edge of y, and the
sinc-cubed filter's droop over the band takes about 1 dB more of the noise than of the tone. Below
1 ns the model leaves the law, and at 0.25 ns it falls under it, because the input-referred noise of the
front end (19 uV rms in the band at this corner, 83 dB below the tone) takes over.

Area
----

The drawn cells' areas and wiring capacitances are in the table "Drawn cells" above, from the same CI
run. The drawn whole modulator is 182.77 um x 438.68 um, 80 178 um², as its layout script prints it
for the drawn layout, of which the union of its placed cells' boxes takes 67 352 um² and its wiring
and spacing 16.0 %. The budget was about 75 000 um² with about 15 % for wiring. The DAC switches sit in
the comparator's empty north-west corner, so the top row is no taller than the bias. The column is as
wide as rc1, rc2 and the op-amp with their side channels, and the top row is as wide as the column.
doc/failures/adsm_area.rst gives the three floorplans and why the rest lies in the leaves. The sampler and
decimator take 3105 standard cells of sky130_fd_sc_hd, fill and taps not counted, in the ``flow``
bench's routed block (CI run of cfc32cd).

Time step of the whole-loop benches
-----------------------------------

The whole-loop benches hold the sampler's clock, with the flop as load, and take a 2 ns maximum step
(4 ns for ``mismatch``, which reads D alone); ``top`` also sets ngspice's trtol to 1
(doc/failures/top_startup_step_scatter.rst). ``make steps`` ran ``top``, ``mismatch`` (without
mismatch) and ``sampler`` at tt_1v80_27 and ss_1v62_m40 at that step and at a quarter of it, on the
extracted whole of commit 0291572, whose circuit and layout are those of this release. No judged figure
moved by more than a tenth of its margin. The start-up is compared through its interpolated crossing
time, because the row's figure moves in whole periods.

.. list-table::
   :header-rows: 1
   :widths: 12 14 20 12 12 10 12

   * - bench
     - corner
     - figure
     - maximum step
     - a quarter of it
     - move
     - tenth of margin
   * - mismatch
     - ss_1v62_m40
     - duty_error
     - 0.00013487
     - 0.00014524
     - 1.04e-05
     - 0.00149
   * - mismatch
     - tt_1v80_27
     - duty_error
     - 3.7224e-05
     - 7.7681e-05
     - 4.05e-05
     - 0.0015
   * - sampler
     - ss_1v62_m40
     - duty_difference
     - 0.00028563
     - 0.00071937
     - 0.000434
     - 0.000971
   * - sampler
     - tt_1v80_27
     - duty_difference
     - 3.7048e-05
     - 0.00057752
     - 0.00054
     - 0.000996
   * - top
     - ss_1v62_m40
     - duty_m05
     - 0.25007
     - 0.25006
     - 1e-05
     - 0.00199
   * - top
     - ss_1v62_m40
     - duty_p05
     - 0.74993
     - 0.74993
     - 0
     - 0.00199
   * - top
     - ss_1v62_m40
     - duty_zero_error
     - 9.6114e-05
     - 9.7322e-05
     - 1.21e-06
     - 0.00029
   * - top
     - ss_1v62_m40
     - f0_mhz
     - 0.78747
     - 0.78685
     - 0.00062
     - 0.0187
   * - top
     - ss_1v62_m40
     - power_mw
     - 0.38512
     - 0.38514
     - 2e-05
     - 0.221
   * - top
     - ss_1v62_m40
     - startup_crossing_us
     - 17.855
     - 17.83
     - 0.025
     - 0.106
   * - top
     - tt_1v80_27
     - duty_m05
     - 0.25044
     - 0.25045
     - 1e-05
     - 0.00196
   * - top
     - tt_1v80_27
     - duty_p05
     - 0.74949
     - 0.74949
     - 0
     - 0.00195
   * - top
     - tt_1v80_27
     - duty_zero_error
     - 3.7339e-05
     - 4.3928e-05
     - 6.59e-06
     - 0.000296
   * - top
     - tt_1v80_27
     - f0_mhz
     - 0.98424
     - 0.98373
     - 0.00051
     - 0.0384
   * - top
     - tt_1v80_27
     - power_mw
     - 0.66497
     - 0.66497
     - 0
     - 0.194
   * - top
     - tt_1v80_27
     - startup_crossing_us
     - 13.38
     - 13.378
     - 0.002
     - 0.642

Open items
----------

signoff/pending lists every figure and part of the specification that is not met or not built, and CI
prints it.
