=====================
liaripple datasheet
=====================

1 Description
=============

liaripple is a supply-ripple monitor ADC on IHP SG13G2. It turns the ripple on a 1.2 V digital core rail into a
first-order noise-shaped code stream at 200 MS/s. The rail is AC-coupled onto a source-degenerated PMOS
transconductor, whose current starves an eight-stage pseudo-differential ring oscillator. Sixteen StrongARM samplers
capture the ring's sixteen phases on every rising clock edge. The logic removes single bubbles, decodes the phase,
unwraps it into an absolute phase and takes the first difference, so the residual phase carries from one sample to
the next and the quantisation noise is shaped by (1 - z^-1).

The IP holds five analog blocks (input network, transconductor, ring, sampler bank, bias tree) and the logic. The
ring and the transconductor are drawn; the other analog blocks are schematics with estimated wire loads, and the
logic is routed by the kit's stock OpenROAD flow.

Each figure in this datasheet names its source: extracted (transistor runs with the drawn core extracted and the
other blocks as schematics), schematic (no drawn block in the run), model (the real-number SystemVerilog model with
parameters from block runs of the extracted core), or routed (the logic's flow). Each also names the run that made
it.

2 Ports
=======

The analog top netlist (cells/liaripple.spice, subcircuit liaripple) has the ports in the table below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rail
     - input
     - monitored rail, 1.08 to 1.32 V DC, AC-coupled inside the IP
   * - iref
     - input
     - 10 uA reference current into the IP
   * - clk
     - input
     - 200 MHz clock, rising edge samples
   * - en
     - input
     - enable, high for conversion
   * - ph0 to ph15
     - output
     - sampler decisions, settled 1.5 ns after the rising edge of clk for 1 mV of overdrive or more
   * - vdda, vssa
     - supply
     - quiet 1.2 V analog supply and its ground

The logic (rtl/liaripple_logic.sv, module liaripple_logic) has the ports in the table below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Description
   * - clk
     - input
     - 1
     - 200 MHz clock
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low, released through a two-stage synchroniser
   * - ph
     - input
     - 16
     - sampler decisions, captured on the falling edge of clk
   * - code
     - output
     - 4
     - phase advance of the last clock, 1 to 15 in operation
   * - phase
     - output
     - 16
     - unwrapped absolute phase, modulo 2^16
   * - rejected
     - output
     - 1
     - the word of this code was rejected and the previous advance repeated
   * - valid
     - output
     - 1
     - code is valid, from the sixth rising edge of clk after rst_n is released

3 Operating conditions
======================

The IP is specified over the conditions in the table below. The three sign-off corners are tt (tt, 1.20 V, 27 C),
slow (ss, 1.14 V, -40 C, wcs passives, rail at 1.08 V) and fast (ff, 1.26 V, 105 C, bcs passives, rail at 1.32 V).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - vdda (V)
     - 1.14
     - 1.20
     - 1.26
   * - rail, DC level (V)
     - 1.08
     - 1.20
     - 1.32
   * - rail ripple, full scale (mVpp)
     -
     -
     - 80
   * - iref (uA)
     -
     - 10
     -
   * - clk (MHz)
     -
     - 200
     -
   * - temperature (C)
     - -40
     -
     - 105

The transistor benches feed the clock through 50 Ohm with 50 ps edges and carry no jitter. The model's long records
(section 8) assume 1 ps rms of clock jitter.

4 Power-up and timing
=====================

en must stay low until both supplies have settled and for 30 ns after, so that the settle divider brings vg close to
vb before the gate is released (4.1 mV at tt and 21.2 mV at slow, the worst of three ramp orders). When en rises, vb
steps by about 20 mV as the settle legs open (19 to 34 mV over the corners), and vg - vb then settles with R_b C_in,
so the conversion figures hold from 110 us after en. vg - vb stays within 1 mV from 48 us after en at tt, 106 us at
slow and 33 us at fast (``make power-up`` at commit aea719c, schematic input network loaded by the drawn
transconductor, the bias tree and the ring's masters). While en is low the settle divider draws 0.75 mA from vdda.
The ring runs at full swing within 100 ns of the end of the supply ramp (section 6). rst_n is released after the
clock runs, and valid rises at the sixth rising edge of clk after that.

A word sampled at rising edge n is captured at the falling edge that follows, registered again at edge n+1, decoded
at edge n+2, and its code and phase appear at edge n+3. The samplers must decide before the falling edge: the
decision time at 1 mV of overdrive is specified at the slow corner at 105 C (section 6). A sampler nearer
metastability can settle later, after the falling edge at the slow corner, and its output can change twice, so the
word captured on that clock can be wrong or rejected.

5 Power
=======

The analog supply draws 0.918 mW at tt while converting (extracted, CI run of commit 4d546b9), against the limit
of 1.2 mW. The same runs give 0.697 mW at slow and 1.217 mW at fast, where the limit does not apply.

6 Specification rows
====================

The table gives every row of the specification with its figure at each corner. Every figure comes from
`bash .ci/run` on a clean clone of commit ad13fca (3712 s, SIGNOFF PASS on every configuration), named CI ad13fca
below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source and run
   * - sndr_typical (dB)
     - 43 min
     - 43.12
     -
     -
     - extracted, CI ad13fca
   * - sndr_corners (dB)
     - 38 min
     - 43.12
     - 43.24
     - 44.77
     - extracted, CI ad13fca
   * - sndr_mismatch (dB, 5 seeds at tt)
     - 38 min
     - 46.54, 40.82, 43.44, 45.64, 42.93
     -
     -
     - extracted, CI ad13fca
   * - gain (counts/mV)
     - 0.05 min
     - 0.0722
     - 0.0608
     - 0.0745
     - extracted, CI ad13fca
   * - power (mW)
     - 1.2 max at tt
     - 0.918
     - (0.697)
     - (1.217)
     - extracted, CI ad13fca
   * - input_highpass (kHz)
     - 20 max
     - 9.70
     - 6.14
     - 16.88
     - schematic input network, extracted transconductor, CI ad13fca
   * - ring_startup (ns)
     - 100 max
     - 49.50
     - 68.48
     - 38.00
     - extracted, CI ad13fca
   * - ring_steps_low (steps)
     - 1 min
     - 2.59
     - 2.91
     - 2.22
     - extracted, CI ad13fca
   * - ring_steps_high (steps)
     - 15 max
     - 13.89
     - 12.47
     - 13.46
     - extracted, CI ad13fca
   * - decision_time (ns, slow at 105 C)
     - 1.2 max
     -
     - 0.975
     -
     - schematic with wire loads, CI ad13fca
   * - noise (uV rms, estimate)
     - 180 max
     - 84.07
     - 82.46
     - 88.24
     - model fed by .noise, CI ad13fca
   * - noise_stretch (uV rms, estimate)
     - 120 max
     - 84.07
     - 82.46
     - 88.24
     - as noise
   * - model_agreement (dB)
     - 2 max
     - 0.043
     - 0.050
     - 1.929
     - model against extracted, CI ad13fca
   * - model_closed_form
     - 1e-6 max
     - 2.4e-8
     - 2.4e-8
     - 2.2e-8
     - model, CI ad13fca
   * - model_hd3 (dBc, stretch)
     - -55 max
     - -63.5
     - -65.9
     - -56.1
     - model, CI ad13fca
   * - logic_bench (failures)
     - 0 max
     - 0
     -
     -
     - RTL in Icarus, CI ad13fca
   * - logic_reset (unknown output bits)
     - 0 max
     - 0
     -
     -
     - RTL in Icarus, same run
   * - flow_setup (ns)
     - 0 min
     - 1.0147 (worst of both)
     - 1.0862
     - 1.0147
     - routed, kit's slow and fast libraries (flow/run.sh, slow and fast columns from its reports), CI ad13fca
   * - flow_hold (ns)
     - 0 min
     - 0.0679 (worst of both)
     - 0.2225
     - 0.0679
     - routed, same run
   * - flow_derate (%)
     - 5 min
     - 5.00
     -
     -
     - routed, same run
   * - flow_routing (violations)
     - 0 max
     - 0
     -
     -
     - routed, same run

The noise figures are estimates: ngspice has no periodic noise analysis, so the densities come from .noise at the
operating point of the divider, the transconductor and one ring stage, and the model with its quantiser removed
turns them into in-band noise at the rail. The integration of the same densities without the model gives
84.69, 83.03 and 88.92 uV at tt, slow and fast (cross-check, same run). The flow's slow and fast columns are the kit's standard-cell
corners (1.08 V at 125 C and 1.32 V at -40 C), which enclose the converter's own.

7 Model
=======

The model (model/liaripple_model.sv) integrates the ring's phase in closed form through the cubic tuning curve
f(v) = f0 + k1 v + k2 v^2 + k3 v^3, with lag terms lag d(v^2)/dt and lag3 d(v^3)/dt for the control nodes' delay, and applies the stage
delay deviations, white frequency noise of the ring, input noise, clock jitter, and the samplers' offsets and
metastability window. It feeds the same logic RTL. Its parameters come from block runs of the extracted core at each
corner: the tuning deck (one period of the test tone at the gate), a mismatch run of the ring with a fixed seed, the
noise deck and the decision deck. The sndr bench runs these block decks beside its SNDR deck and replays its own
record in the model with them (row model_agreement); the model bench runs the same block decks and the model alone,
with no SNDR deck of its own (rows model_closed_form and model_hd3, and the spread over start phases).

The figures of the sndr bench's replay and of the model bench at each corner are given in the table below (CI ad13fca).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - transistor SNDR of the record (dB)
     - 43.12
     - 43.24
     - 44.77
   * - replay SNDR, noise off (dB)
     - 43.12
     - 43.24
     - 46.63
   * - replay margin (steps; negative is the largest violation)
     - 0.0024
     - 0.0157
     - -0.0007
   * - samples that the replay misses
     - 0
     - 0
     - 14
   * - recorded gain (counts/mV)
     - 0.07217
     - 0.06076
     - 0.07452
   * - model's own gain from the block runs (counts/mV)
     - 0.07182
     - 0.06041
     - 0.07389
   * - gain error (dB)
     - -0.043
     - -0.050
     - -0.073
   * - sndr_error_db
     - 0.043
     - 0.050
     - 1.929
   * - model SNDR over 32 start phases, own parameters (dB)
     - 43.55 to 47.36
     - 42.99 to 47.01
     - 43.68 to 49.05
   * - closed-form error
     - 2.4e-8
     - 2.4e-8
     - 2.2e-8
   * - HD3 at 60 mVpp (dBc)
     - -63.5
     - -65.9
     - -56.1
   * - centre (steps)
     - 7.764
     - 7.022
     - 7.709
   * - k2/k1 (1/V), k3/k1 (1/V^2)
     - +0.199, -2.09
     - +0.083, -1.13
     - -0.043, -5.45
   * - stage deviations of the mismatch run, rms (steps)
     - 0.041
     - 0.045
     - 0.038
   * - decision time at 1 mV at the corner's temperature (ns)
     - 0.653
     - 1.476
     - 0.430

The model bench took 24 minutes of wall time at tt and 22 at slow and fast in that run, sharing the cores.

With the quantiser removed, the model matches the closed-form tuning harmonics with the window sinc, and the delay
mismatch's Bessel spurs through a linear curve, bin by bin (model_closed_form). The replay of the transistor record
is described in doc/notes/model-replay.md.

8 Long records
==============

`make long-records` runs the model at each corner over 4096 clocks, with parameters from the same block decks, the
ring's mismatch run, its noise on and 1 ps rms of clock jitter. The results are in doc/long_records.rst, which the
target writes, failures included.

.. include:: long_records.rst
   :start-line: 5

9 Plots
=======

The shaped code spectrum at tt (extracted, `make`, the sndr record at tt):

.. image:: plots/spectrum_tt.png

The tuning curve of the model's block fit at each corner, over the full range of plus and minus 80 mV at the rail
(model; the shaded band is the test tone's swing, over which the curve is fitted, and the rest is the cubic's
extrapolation):

.. image:: plots/model_tuning.png

SNDR against the rail tone's amplitude, and the spectrum at tt (model, 4096 clocks, `make long-records`):

.. image:: plots/model_sndr_amplitude.png

.. image:: plots/model_spectrum_tt.png

The drawn ring and transconductor, and the routed logic:

.. image:: plots/ring_layout.png

.. image:: plots/transconductor_layout.png

.. image:: plots/logic_routed.png

10 Open items
=============

The items that are not met stand in signoff/pending with their reasons and the attempts made on each: the
differential ring of a later revision, the SNDR deck's run time against the design review's budget (1254 s alone at
tt), the sampler's decision time at the slow corner's own temperature of -40 C (1.476 ns, best of six resizings
1.426 ns, doc/notes/decision-cold.md), the ring's advance at the fast, cold crossing (15.09 steps, three
transconductor changes in doc/notes/crossing-fast-cold-range.md), and the architecture's target for the magnitude
of k2/k1 at tt and fast.

The revision with a second, matched ring (architecture section 9) converts beside the product, outside CI, as a
schematic with estimated wire loads: doc/differential.rst and doc/differential-tuning.rst record every figure of ``make differential``, and the
README gives its results. It meets every row of the specification there; three of its own targets (the SNDR of one
mismatch seed, the code's k2/k1, and the design gain of 0.12 counts/mV at tt) stand in signoff/pending. This
datasheet describes the single-ended product until the revision replaces it.
