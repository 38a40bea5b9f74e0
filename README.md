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
with estimated wire loads. The table below gives each row of the specification with its figure. Figures marked CI
come from `bash .ci/run` on a clean clone of commit 9f71918, which took longer than this stop allowed, so the rows
that it had not reached are given from design runs (`signoff sim signoff/liaripple.toml BENCH --corner CORNER`) at
the commits named below. The later commits change only the tuning deck's convergence option, the sign-off job
counts and documents. Rows marked pending stand in signoff/pending with their reason.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| sndr_typical (dB) | 43 min | 43.12 | | | CI, extracted core | met |
| sndr_corners (dB) | 38 min | 43.12 | 43.24 | 44.77 | CI, extracted core | met |
| sndr_mismatch (dB, 5 seeds at tt) | 38 min | 40.82 to 45.64 (seeds 2 to 5) | | | CI, extracted core, seed 1 timed out | see below |
| gain (counts/mV) | 0.05 min | 0.0722 | 0.0608 | 0.0745 | CI, extracted core | met |
| power (mW) | 1.2 max | 0.918 | (0.697) | (1.217) | CI, extracted core, binds at tt | met |
| input_highpass (kHz) | 20 max | 9.70 | 6.15 | 16.87 | CI, schematic | met |
| ring_startup (ns), converter | 100 max | 49.50 | 68.48 | 38.00 | CI, extracted core | met |
| ring_startup (ns), drawn ring alone | 100 max | 37.40 | 39.13 | 36.90 | CI, signoff/ring.toml, extracted | met |
| ring_steps_low (steps) | 1 min | 2.59 | 2.91 | 2.22 | design runs, extracted ring | see below |
| ring_steps_high (steps) | 15 max | 13.90 | 12.48 | 13.46 | design runs, extracted ring | see below |
| ring_steps_high (steps), drawn transconductor | 15 max | 13.89 | | 13.46 | CI, signoff/transconductor.toml, extracted | pending, tool |
| decision_time (ns, slow at 105 C) | 1.2 max | | 0.978 | | design run, schematic with wire loads | met |
| noise (uV rms, estimate) | 180 max | 92.2 | | | design run, schematic | met |
| noise_stretch (uV rms, estimate) | 120 max | 92.2 | | | design run, schematic | met |
| model_agreement, model_closed_form, model_hd3 | | | | | | pending, model not built |
| logic_bench, logic_reset | | | | | | pending, not built |
| flow_setup, flow_hold, flow_derate, flow_routing | | | | | | pending, flow not built |

In the CI run the mismatch seeds 2 to 5 gave 40.82, 43.44, 45.64 and 42.93 dB. Seed 1 ran into the bench's
time-out of 60 minutes then in force. The converter's tuning rows gave 2.59 to 13.89 steps at tt and 2.22 to 13.46
at fast in the CI run (extracted core), and its slow corner ran the old deck, whose operating point failed there. The tuning rows above come from
`signoff sim signoff/liaripple.toml tuning --corner CORNER --out build/tune_d_CORNER` (commit 3c246f5, and at slow
commit 8713c14) with the drawn ring and the schematic transconductor. The drawn transconductor moves them by less
than 0.1 step (tt and fast of the CI run of signoff/transconductor.toml). In that CI run the tuning deck's operating
point at slow did not converge with the drawn transconductor. Commit 5787664 changed the deck's node shunt to
10 GOhm, with which the operating points at all three corners converge, and the whole run at slow on the drawn ring
and the drawn transconductor (`signoff sim signoff/liaripple.toml tuning --corner slow --out build/tune_e_slow`)
gives 2.91 to 12.47 steps, 0.0616 counts/mV and k2/k1 of +0.05 per volt. The decision row comes from
`signoff sim signoff/liaripple.toml decision --corner slow --at temp=105` at commit 29380de, and the noise row from
`signoff sim signoff/liaripple.toml noise --corner tt --schematic` at commit ef0b986, before the centre current was set to 20 units (the estimate from .noise,
because ngspice has no periodic noise analysis).

The tuning bench at the same design runs gives the curve in the table below (extracted ring, schematic
transconductor). The centre's spread between slow and fast is a ratio of 1.11.

| Corner | Centre (steps) | Gain (counts/mV) | k2/k1 (1/V) | k3/k1 (1/V^2) | Steps at -80 mV | Steps at +80 mV | Steps at +0.3 V |
|---|---|---|---|---|---|---|---|
| tt | 7.73 | 0.0739 | +0.14 | -2.8 | 13.90 | 2.59 | 2.36 |
| slow | 6.96 | 0.0616 | +0.06 | -0.6 | 12.48 | 2.91 | 2.72 |
| fast | 7.71 | 0.0776 | -0.16 | -7.9 | 13.46 | 2.22 | 1.89 |

The power row binds at tt alone. The same sndr runs drew 0.697 mW at slow and 1.217 mW at fast, above the typical
limit, which the specification does not apply there.

The drawn cells are listed in the table below (CI run of commit 9f71918).

| Cell | Area | DRC | LVS | Extracted wiring |
|---|---|---|---|---|
| ring | 93.56 um x 75.38 um (7052.6 um2) | 0 errors | match | 535 fF, 17.4 to 20.2 fF a phase |
| transconductor | 151.56 um x 25.57 um (3875.4 um2) | 0 errors | match | 364 fF |

![Ring layout](doc/plots/ring_layout.png)

![Transconductor layout](doc/plots/transconductor_layout.png)

The keepers' overload run (DR9, `make overload`, schematic with wire loads, before the ring was resized) held ictl at
vssa for 20 us with five mismatch seeds. Every seed at the slow and the fast corner still oscillated at full swing at
the end, at 21.8 to 34.7 MHz (slow) and 15.8 to 22.3 MHz (fast). The run was not repeated on the resized and drawn
ring. The crossings target (`make crossings`) is built, but its run on the present circuits is not made yet.

In the CI run of commit 9f71918 an SNDR run took 45 to 60 minutes of wall time on a machine running eight or more
simulations at once, against the design review's 10 minutes on one thread (DR5), and the whole run took longer than
the 100 minutes left in this stop. The earlier landing's CI took 37 minutes. The spectrum below is written by `make`
(python/liaripple/plots.py) from the sndr record at tt.

![Shaped code spectrum at tt](doc/plots/spectrum_tt.png)

en must stay low until 30 ns after both supplies have settled, so that the input's settle divider brings vg to vb
before the gate is released, and the start-up figures above use that sequence. While en is low the settle divider
draws 0.75 mA from vdda. The logic's valid output rises at the sixth rising edge of clk after rst_n is released.

## 2 Use

`make` builds the logic for the transistor runs, draws the core, converts the test tone at the typical corner and
writes the spectrum plot doc/plots/spectrum_tt.png. `make test` runs the unit tests, then `signoff run` on every
configuration in signoff/ (the converter, the drawn ring and the drawn transconductor, side by side), then prints
signoff/pending. `make layout` draws the ring and the transconductor into build/gds/ with the gdstk scripts under
layout/ and the kit's PCells, and `make layout-plot` renews the layout pictures. The targets install the Python
packages they import (numpy, scipy, matplotlib, pytest, and gdstk for the layout's Python) where they are missing.
CI runs `bash .ci/run`, which calls `make test`.

Two runs stay outside CI, each with its own configuration under benches/. `make overload` holds the ring at zero
control current for 20 us with five mismatch seeds at the slow and fast corners (the keepers' overload case, DR9).
`make crossings` runs each block's shortest bench at the five crossings of the specification's ranges and writes
doc/crossings.rst.

The project needs these tools of the machine: ngspice 45 with its d_cosim and Icarus (ivlng) libraries, Icarus
Verilog, Yosys, KLayout with the klayout module of $PYTHON_EXE, Magic and Netgen (through `signoff`), the IHP SG13G2
kit under PDK_ROOT, and `signoff`, the sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, with its reason.

## 3 Layout of the repository

The folders hold the following.

| Folder | Content |
|---|---|
| cells/ | one block a file (ripple_input, transconductor, bias_tree, ring, sampler), the sampler bank and the top netlist |
| benches/ | plain ngspice decks, one per bench that the limits name, the logic's d_cosim top, and the configurations of the runs outside CI |
| layout/ | the gdstk scripts that draw the ring and the transconductor from the kit's PCells, and the picture script |
| rtl/ | synthesisable SystemVerilog of the logic |
| python/liaripple/ | measurements, sizing tables and plots |
| signoff/ | the sign-off configurations, the copies of the locked limits, and pending |
| tests/ | unit tests, generated cases (cases/), planted faults (faults/) |
| doc/ | design review record, sizing tables, notes on design failures, plots |
