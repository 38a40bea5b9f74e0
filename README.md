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

The table below gives every row of the specification with its figure from the sign-off run of commit c54f982
(`bash .ci/run` on a clean clone, with the stock ngspice 45 that CI runs). Every figure is from the schematic (kit
junction areas and estimated wire loads), because no block is drawn yet. Rows marked pending stand in
signoff/pending with their reason.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| sndr_typical (dB) | 43 min | 47.7 | | | met |
| sndr_corners (dB) | 38 min | 47.7 | 43.5 | 28.8 | pending, HD2 at fast |
| sndr_mismatch (dB, 5 seeds at tt) | 38 min | 42.5 to 47.4 | | | met |
| gain (counts/mV) | 0.05 min | 0.0999 | 0.0884 | 0.0780 | met |
| power (mW) | 1.2 max | 0.955 | | | met |
| input_highpass (kHz) | 20 max | 9.6 | 6.1 | 16.8 | met |
| ring_startup (ns) | 100 max | 36.6 | 44.3 | 34.7 | met |
| ring_steps_low (steps) | 1 min | 4.49 | 3.46 | 8.30 | met |
| ring_steps_high (steps) | 15 max | 12.61 | 10.64 | 14.65 | met |
| decision_time (ns, slow at 105 C) | 1.2 max | | 1.064 | | met |
| noise (uV rms, estimate) | 180 max | 62.4 | 60.5 | 68.8 | met |
| noise_stretch (uV rms, estimate) | 120 max | 62.4 | 60.5 | 68.8 | met |
| model_agreement, model_closed_form, model_hd3 | | | | | pending, model not built |
| logic_bench, logic_reset | | | | | pending, not built |
| flow_setup, flow_hold, flow_derate, flow_routing | | | | | pending, flow not built |

The power row binds at tt alone. The sndr bench drew 0.69 mW at slow and 1.35 mW at fast in design runs
(`signoff sim signoff/liaripple.toml sndr --corner slow --samples 0` and likewise fast, commit ab989a5). At the fast
corner the tuning curve's second-order term (k2/k1 of -2.4/V on the tuning bench) sets HD2 at -28.8 dBc, which is
the one binding row still missed.

The noise figure is an estimate from .noise at the operating point, because ngspice has no periodic noise analysis.
In that CI run the SNDR deck took 919 s at the slow corner on one thread (eight runs sharing the machine), over the
10 minute budget of the design review (DR5), the sign-off run's spec check took 1813 s and its planted fault 401 s, and the whole of .ci/run took 2231 s on
8 cores, over the 30 minute aim. The design sessions run
a faster ngspice build, on which an earlier version of the deck (reltol of 1e-4) took 451 s. The tt spectrum below is written by `make`
(python/liaripple/plots.py) from the sndr record.

![Shaped code spectrum at tt](doc/plots/spectrum_tt.png)

en must stay low until 30 ns after both supplies have settled, so that the input's settle divider brings vg to vb
before the gate is released, and the start-up figures above use that sequence. While en is low the settle divider
draws 0.75 mA from vdda.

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
