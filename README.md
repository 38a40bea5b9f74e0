# liaripple

liaripple is a supply-ripple monitor ADC on IHP SG13G2. It turns the ripple on a microcontroller's 1.2 V digital core
rail into a first-order noise-shaped code stream at 200 MS/s. The rail is AC-coupled onto a source-degenerated PMOS
transconductor. Its signal current meets the bias tree's centre current at a summing node held by a common-gate
device, and the sum starves an eight-stage pseudo-differential ring oscillator near 95 MHz. Sixteen StrongARM
samplers capture the ring's sixteen phases on every clock, and the logic decodes them, unwraps them into an absolute
phase and takes the first difference. The residual phase carries from one sample to the next, so the quantisation
noise is shaped by (1 - z^-1).

```
 vdda ── R_top ──┬── R_bot ── vssa      rppd divider, vb = vdda/4
                 vb
 rail ── C_in ── vg ── R_b ── vb        cap_cmim and rhigh, settle switch across R_b while en is low

 vg ──► main PMOS ──────┐
                        isum ── common gate (vcas) ── ictl ──► ring, 8 pseudo-differential stages
 vb ──► dummy PMOS ── NMOS mirror ──┘   │                       (stage 1 held apart while en is low)
            └── replica diode sets vcas, so isum sits at the mirror's diode voltage
 iref ──► bias_tree ── i_centre ──► isum
                  └─── i_floor ─────────────────────────────►  ring floor
                                                  │ p[15:0]
                           clk ──► sampler_bank, 16 phase buffers, StrongARM + SR latch
                                                  │ ph[15:0]
                           clk ──► liaripple_logic: decode, unwrap, difference ──► code, phase, rejected, valid
```

## 1 Results

The core (the ring and the transconductor) is drawn by the gdstk scripts under layout/, passes DRC and LVS, and every
converter row simulates its extracted netlist. The input network, the bias tree and the sampler bank stay schematics
with estimated wire loads; because those blocks have no layout, `signoff` labels the converter's rows "met on the
schematic" although the core in them is the extracted one. Every figure in the table below comes from `bash .ci/run`
on a clean clone of commit ad13fca with an empty HOME (3712 s on 8 cores, SIGNOFF PASS for the converter, the drawn
ring and the drawn transconductor, with every one of the converter's 19 rows met and both planted faults caught).
doc/datasheet.rst gives every row with its source and the model's figures.

| Row | Limit | tt | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|
| sndr_typical (dB) | 43 min | 43.12 | | | extracted core | met |
| sndr_corners (dB) | 38 min | 43.12 | 43.24 | 44.77 | extracted core | met |
| sndr_mismatch (dB, 5 seeds at tt) | 38 min | 46.54, 40.82, 43.44, 45.64, 42.93 | | | extracted core | met |
| gain (counts/mV) | 0.05 min | 0.0722 | 0.0608 | 0.0745 | extracted core | met |
| power (mW) | 1.2 max, tt | 0.918 | | | extracted core | met |
| input_highpass (kHz) | 20 max | 9.70 | 6.14 | 16.88 | schematic input network, extracted transconductor | met |
| ring_startup (ns), converter | 100 max | 49.50 | 68.48 | 38.00 | extracted core | met |
| ring_startup (ns), drawn ring alone | 100 max | 37.40 | 39.13 | 36.90 | extracted ring (signoff/ring.toml) | met |
| ring_steps_low (steps) | 1 min | 2.59 | 2.91 | 2.22 | extracted core | met |
| ring_steps_high (steps) | 15 max | 13.89 | 12.47 | 13.46 | extracted core | met |
| ring_steps_high (steps), drawn core alone | 15 max | 13.62 | 12.37 | 13.31 | extracted (signoff/transconductor.toml) | met |
| decision_time (ns, slow at 105 C) | 1.2 max | | 0.975 | | schematic with wire loads | met |
| noise (uV rms, estimate) | 180 max | 84.07 | 82.46 | 88.24 | model fed by .noise of the extracted transconductor, schematic input, stage and masters | met |
| noise_stretch (uV rms, estimate) | 120 max | 84.07 | 82.46 | 88.24 | as noise | met |
| model_agreement (dB) | 2 max | 0.043 | 0.050 | 1.929 | model against extracted | met |
| model_closed_form | 1e-6 max | 2.4e-8 | 2.4e-8 | 2.2e-8 | model | met |
| model_hd3 (dBc, stretch) | -55 max | -63.5 | -65.9 | -56.1 | model | met |
| logic_bench (failures) | 0 max | 0 | | | RTL in Icarus | met |
| logic_reset (unknown output bits) | 0 max | 0 | | | RTL in Icarus | met |
| flow_setup (ns, worst of the kit's slow and fast libraries) | 0 min | 1.0147 | | | routed | met |
| flow_hold (ns, worst of the kit's slow and fast libraries) | 0 min | 0.0679 | | | routed | met |
| flow_derate (%), flow_routing (violations) | 5 min, 0 max | 5.00, 0 | | | routed | met |

The drawn cells' own rows (signoff/ring.toml and signoff/transconductor.toml) gave the same figures in that run as
in the run of 4d546b9, since neither cell changed. The noise row's estimate now comes from the model with its quantiser removed, fed by the .noise
densities; the direct integration of the same densities, printed beside it, gives 84.69, 83.03 and 88.92 uV. At the
fast corner no replayed state reproduces every sample of the record (largest violation 0.0007 steps, 14 samples
missed), and the row holds with 0.07 dB to spare (doc/notes/model-replay.md). The model's long records are in
doc/long_records.rst (`make long-records`).

The noise figures are estimates from .noise at the operating point, because ngspice has no periodic noise analysis.
The power row binds at tt alone; the same sndr runs gave 0.697 mW at slow and 1.217 mW at fast in the CI run of
4d546b9, where the specification does not apply the limit. Every sndr record of
the run had 0 rejected words.

The tuning bench of the same CI run gives the curve in the table below (extracted core, driven from the rail through
the input network). The centre's spread between slow and fast is a ratio of 1.11. The architecture's target of
|k2/k1| at most 0.13 per volt (section 4.1) is missed at tt and fast by 0.02 and 0.03 per volt, and stands in
signoff/pending; the sndr records there give HD2 of -46.2 and -47.0 dBc.

| Corner | Centre (steps) | Gain (counts/mV) | m = G/c (1/mV) | k2/k1 (1/V) | k3/k1 (1/V^2) | Steps at -80 mV | Steps at +80 mV | Steps at +0.3 V | Steps at -0.3 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7.73 | 0.0738 | 0.0096 | +0.15 | -2.7 | 13.89 | 2.59 | 2.36 | 22.2 |
| slow | 6.96 | 0.0616 | 0.0089 | +0.05 | -0.9 | 12.47 | 2.91 | 2.71 | 20.1 |
| fast | 7.71 | 0.0776 | 0.0101 | -0.16 | -7.8 | 13.46 | 2.22 | 1.89 | 21.7 |

The drawn cells are listed in the table below (same CI run; the wiring is the sum of the capacitors in the extracted netlists that it wrote).

| Cell | Area | DRC | LVS | Extracted wiring |
|---|---|---|---|---|
| ring | 93.56 um x 75.38 um (7052.6 um2) | 0 errors | match | 535 fF in 486 capacitors, 16.5 to 20.2 fF on each phase node |
| transconductor | 151.56 um x 25.57 um (3875.4 um2) | 0 errors | match | 360 fF in 73 capacitors |

![Ring layout](doc/plots/ring_layout.png)

![Transconductor layout](doc/plots/transconductor_layout.png)

The ring's sign-off run plants two faults, the via left out of the drawn ring's closing crossover and a slip in the
schematic's loop, and LVS catches both (faults 2 of 2 passed in the CI run above).

The keepers' overload run (DR9, `make overload` at commit bdd5302, extracted ring with mismatch) held ictl at vssa
for 20 us with five seeds. Every seed at the slow and the fast corner still oscillated at full swing at the end, at
29.6 to 41.1 MHz (slow) and 21.0 to 27.2 MHz (fast); doc/notes/ring-overload.md gives each seed.

`make crossings` (commit 9c7bacd, drawn core, doc/crossings.rst) ran each block's shortest bench at the five crossings
of the specification's ranges. The input corner stays within 8.45 to 16.88 kHz and the noise estimate within 73.0 to
99.2 uV. The tuning bench gives 2.07 to 15.09 steps: at ff, 1.26 V, -40 C with bcs passives the ring advances 15.09
steps at -80 mV, over the specification's 15, and k2/k1 reaches +0.37 per volt at ss, 1.14 V, 105 C. The sampler
decides in 0.44 to 0.98 ns, except 1.46 ns at ss, 1.14 V, -40 C. The two misses stand in signoff/pending
(crossing_steps_high_cold and decision_cold) with their notes under doc/notes/.

In the CI run of ad13fca the SNDR runs took 22 to 24 minutes of wall time each and the first mismatch seed 35
minutes; the model bench, which runs its own SNDR deck beside its block decks, took 24 minutes at tt and 22 at slow
and fast. The sign-off runs its benches in the order of the locked rows, so the model's runs at slow and fast
started only when the startup and tuning runs of the second wave freed their cores. The converter's sign-off took
3594 s and the whole of .ci/run 3712 s, over the design review's bound of 60 minutes by 112 s and over its aim of
30; signoff/pending lists it (sndr_runtime). The spectrum below is written by `make`
(python/liaripple/plots.py) from the sndr record at tt.

![Shaped code spectrum at tt](doc/plots/spectrum_tt.png)

en must stay low until 30 ns after both supplies have settled, and the start-up figures above use that sequence.
When en rises, vg - vb settles with R_b C_in, so the conversion figures hold from 110 us after en; section 4 of
doc/datasheet.rst gives the sequence and its figures. The logic's valid output rises at the sixth rising edge of clk
after rst_n is released (RTL in Icarus, tests/test_logic.py, run by CI).

## 2 Revision: two matched rings, beside the product

Architecture section 9 adds a second, matched ring for differential rail-to-ground sensing (DR19 to DR24 in
doc/design_review.rst). Stage 4 builds it beside the product: its own top (cells/liaripple_diff.spice), new cells
under their own names (diff_transconductor, diff_ring, diff_bias), today's ripple_input and sampler_bank twice, two
cores of today's logic with the signed difference (rtl/liaripple_diff_logic.sv), its own benches under
benches/differential/ and one configuration, benches/differential.toml. Its rows carry the specification's limits
and the revision's targets of architecture section 9.4 (stretch rows, printed only). Every figure of the revision
is from the schematic with estimated wire loads, and `make differential` runs it outside CI; the product and its
CI are unchanged by it.

```
 rail ──── ripple_input ── vga ─┐                       ┌─ suma ── xCA (vcas) ── ictla ──► diff_ring a ──► sampler_bank a ──► core a ─┐
                            vb ─┤ PMOS pair, xRS between├                                                                        ├─► code = code_a - code_b
 gnd_mon ─ ripple_input ── vgb ─┘ the sources, 2 tails  └─ sumb ── xCB (vcas) ── ictlb ──► diff_ring b ──► sampler_bank b ──► core b ─┘
                                   replica half (gate at vb) ── sink diode ── xNA, xNB remove each half's DC at suma, sumb
 iref ──► diff_bias ── vtail, vcas, 10 uA centre into suma and sumb, 1.1 uA floor into each ring
```

The tone is on rail and gnd_mon returns to the bench's ground through 1 Ohm, so the code reads rail against the
monitored ground. The table below gives the rows of benches/differential.toml from the runs of `make differential`
(schematic, outside CI), which python/liaripple/diff_report.py records: doc/differential.rst holds the part all (commit
c3c8e98) and the parts seeds and levers (commits 5e5af89 and 1e02bab), rerun after the design failures in
doc/notes/diff-tuning-levels.md and doc/notes/diff-seed-singular.md, and doc/differential-tuning.rst holds the part
tuning (commit 214916b; the revision's cells are those of 5e5af89). The revision's targets (architecture section 9.4)
are stretch rows, printed and gating nothing.

| Row | Limit | tt | slow | fast | Seeds 1 to 5 at tt | Status |
|---|---|---|---|---|---|---|
| sndr_typical, sndr_corners, sndr_mismatch (dB) | 43 min at tt, 38 min | 50.95 | 45.55 | 49.32 | 49.09, 49.10, 43.10, 49.27, 50.91 | met |
| gain (counts/mV) | 0.05 min | 0.0968 | 0.0879 | 0.0917 | 0.103, 0.101, 0.092, 0.094, 0.093 | met |
| power (mW) | 1.2 max at tt | 0.763 | 0.654 | 0.895 | | met |
| input_highpass (kHz), worse input | 20 max | 9.89 | 6.23 | 17.39 | | met |
| ring_startup (ns), later ring | 100 max | 37.56 | 38.18 | 37.76 | | met |
| ring_steps_low, ring_steps_high (steps), either ring | 1 min, 15 max | 2.03, 9.82 | 1.71, 8.85 | 2.22, 9.63 | | met |
| decision_time (ns, slow at 105 C), today's sampler | 1.2 max | | 0.975 | | | met |
| noise (uV rms, estimate, two rings) | 180 max | 103.6 | 102.7 | 107.7 | | met |
| target: record SNDR (dB) | 46 min at tt, 44 min elsewhere | 50.95 | 45.55 | 49.32 | 43.10 in seed 3 | missed in seed 3 |
| target: code's k2/k1 (1/V) | 0.067 max in magnitude | +0.127 | +0.272 | +0.078 | | missed |
| target: common-mode rejection (dB) | 30 min | 105 | 95 | 100 | | met |
| target: 1 mV step against the gain (%) | 10 max in magnitude | +0.35 | +0.29 | -0.52 | | met |
| target: 6 mVpp record's gain against 60 mVpp (%) | 10 max in magnitude | -0.24 | -0.38 | +0.97 | | met |
| target: noise (uV rms) | 120 max | 103.6 | 102.7 | 107.7 | | met |


Every row of the specification holds on the revision's schematic at the three corners and in the five seeds, with
the test tone on rail alone. The code's SNDR at tt rises from the product's 43.12 dB (extracted core) to 50.95 dB,
and its gain from 0.072 to 0.097 counts/mV, at 0.763 mW against the product's 0.918 mW. The least advance is 1.71
steps, on ring a at +80 mV at slow. Three of the revision's targets are missed and stand in signoff/pending with their
causes and attempts: the SNDR of seed 3 (43.10 dB against 44, where the two rings differ by 13% in gain; a ring with
four times the area in its starving and bias devices gave 49.69 dB in that seed as a scratch copy in the converter,
and is not in the cell until the other benches are rerun on it, doc/notes/diff-ring-match.md), the code's k2/k1
(+0.127, +0.272 and +0.078 per volt at tt, slow and fast, because the driven half's source alone follows a rail
step while the summing nodes stay; summing nodes that follow the sources gave +0.0035 at tt as a scratch copy,
doc/notes/diff-code-k2.md), and the design point of 0.12 counts/mV at tt (0.097, because the resized ring tunes by
5.9 MHz per uA, not the 7.5 assumed; a shorter xRS with a 12 uA centre gave 0.119 at tt as a scratch copy,
doc/notes/diff-gain-point.md). None of the three scratch changes is in the cells, since the other corners and benches
have not been run on them. Each block's current at every corner, the rings' own figures, the speed-lever runs and
the failed runs are in doc/differential.rst, and each ring's tuning curve in doc/differential-tuning.rst.

The revision's SNDR deck (two rings and two banks, 1500 ns at a 20 ps bound) took 4227 s alone on one thread at slow
with the machine's stock ngspice, the build that CI runs (commit 48b0846, 45.55 dB as in every earlier run of it),
against the design review's 10 minutes (DR5); signoff/pending lists it (differential_sndr_runtime). In the parts it
took 2417 to 2691 s of wall time with eight such runs sharing the 8 cores (part all) and 4493 to 4732 s with twelve
(part seeds); the build of ngspice behind those two parts was not recorded, and the timed run alone took 1.7 times
as long as the same run in the part all. The speed levers (the trapezoidal rule, KLU and a 50 ps bound on the step;
the revision's cells are schematics, so merged fingers of an extracted netlist do not apply) cut the time at tt from
4555 s to 2362 s in the same wave (-48%), but moved the record's SNDR by -0.59 dB at tt, -0.39 dB at slow and +0.15
dB at fast; the tt move is over the 0.5 dB allowed, so no lever is taken. The tuning bench took about 65 minutes at
tt and fast and 2 h 9 min at slow, with up to eight runs sharing the cores.


## 3 Use

`make` builds the logic for the transistor runs, draws the core, converts the test tone at the typical corner and
writes the spectrum plot build/plots/spectrum_tt.png from that record; `make doc-plots` copies it over the committed
doc/plots/spectrum_tt.png, so that `make` alone leaves the tree as it was. `make test` runs the unit tests, then `signoff run` on every
configuration in signoff/ (the converter, the drawn ring and the drawn transconductor, side by side), then prints
signoff/pending. `make layout` draws the ring and the transconductor into build/gds/ with the gdstk scripts under
layout/ and the kit's PCells, and `make layout-plot` renews the layout pictures. The targets install the Python
packages they import (numpy, scipy, matplotlib, pytest, and gdstk for the layout's Python) where they are missing.
CI runs `bash .ci/run`, which calls `make test`.

Six runs stay outside CI, each with its own configuration under benches/. `make start-states` converts the test
tone at tt and at ss, 1.14 V, 105 C with a 10 ps step bound, reltol 1e-4, iref at 10 uA alone and each ph loaded by
one kit inverter: from four ring start states with the sndr deck's other sources, and once more at each corner with
vdda through 1 Ohm and the clock's first edge at 1 ns (at tt with the tone starting downwards). It reads each run
as 31 records, every 5 ns from 100 to 250 ns, and holds the lowest to the specification's 43 dB and 38 dB rows
(signoff/pending, start_states). `make overload` holds the ring at zero
control current for 20 us with five mismatch seeds at the slow and fast corners (the keepers' overload case, DR9).
`make power-up` simulates the input network's settling after en in three ramp orders at the three corners
(datasheet section 4).
`make crossings` runs each block's shortest bench at the five crossings of the specification's ranges and writes
doc/crossings.rst. `make long-records` runs the model over 4096 clocks at each corner (SNDR against amplitude up to
and past full scale, and a held full-scale droop on either side) and writes doc/long_records.rst and its plots.
`make differential` runs every bench of the two-ring revision (benches/differential.toml) at tt, slow, fast and in
five mismatch seeds at tt, eight runs at once, and writes doc/differential.rst with python/liaripple/diff_report.py,
failed runs included (section 2); `make differential-tuning` reruns the tuning bench alone, and
`make differential-report DIFF_PARTS=tuning DIFF_REPORT=doc/differential-tuning.rst` records it in its own file.
`make flow` runs the logic's OpenROAD flow into build/flow, and `make flow-plot` renews doc/plots/logic_routed.png.

The project needs these tools of the machine: ngspice 45 with its d_cosim and Icarus (ivlng) libraries, Icarus
Verilog, Yosys, OpenROAD with the OpenROAD-flow-scripts under FLOW_HOME, KLayout with the klayout module of $PYTHON_EXE, Magic and Netgen (through `signoff`), the IHP SG13G2
kit under PDK_ROOT, and `signoff`, the sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, with its reason.

## 4 Layout of the repository

The folders hold the following.

| Folder | Content |
|---|---|
| cells/ | one block a file (ripple_input, transconductor, bias_tree, ring, sampler), the sampler bank and the top netlist; the revision's cells (diff_transconductor, diff_ring, diff_bias) and its top, liaripple_diff |
| benches/ | plain ngspice decks, one per bench that the limits name, the logic's d_cosim tops, the revision's decks (differential/), and the configurations of the runs outside CI |
| layout/ | the gdstk scripts that draw the ring and the transconductor from the kit's PCells, and the picture script |
| rtl/ | synthesisable SystemVerilog of the logic, and the revision's two cores with their difference |
| model/ | the real-number SystemVerilog model of the ring and samplers, and its top for Python runs |
| flow/ | the OpenROAD flow script of the logic, its settings and constraints |
| python/liaripple/ | measurements, the model bench, sizing tables and plots |
| signoff/ | the sign-off configurations, the copies of the locked limits, and pending |
| tests/ | unit tests, generated cases (cases/), planted faults (faults/) |
| doc/ | datasheet, design review record, long records, the revision's runs (differential.rst, differential-tuning.rst), sizing tables, notes on design failures, plots |
