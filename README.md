# liaripple

liaripple is a supply-ripple monitor ADC on IHP SG13G2. It turns the ripple on a microcontroller's 1.2 V digital core
rail into a first-order noise-shaped code stream at 200 MS/s. The rail is AC-coupled onto a source-degenerated PMOS
transconductor whose signal current starves an eight-stage pseudo-differential ring oscillator near 80 MHz. Sixteen
StrongARM samplers capture the ring's sixteen phases on every clock, and the logic decodes them, unwraps them into an
absolute phase and takes the first difference. The residual phase carries from one sample to the next, so the
quantisation noise is shaped by (1 - z^-1).

```
 vdda ── R_top ──┬── R_bot ── vssa      rppd divider, vb = vdda/4
                 vb
 rail ── C_in ── vg ── R_b ── vb        cap_cmim and rhigh, settle switch across R_b while en is low

 vg ──► main PMOS ───┐
                     ├── i_sig = i_main - i_dummy
 vb ──► dummy PMOS ──┘          │
 iref ──► bias_tree ── i_centre ─(+)── ictl ──► ring, 8 pseudo-differential stages
                  └─── i_floor ──────────────►  (stage 1 held apart while en is low)
                                                  │ p[15:0]
                           clk ──► sampler_bank, 16 phase buffers, StrongARM + SR latch
                                                  │ ph[15:0]
                           clk ──► liaripple_logic: decode, unwrap, difference ──► code, phase
```

## 1 Results

RESULTS_TABLE

## 2 Use

`make` builds the logic for the transistor runs, converts the test tone at the typical corner and writes the spectrum
plot doc/plots/spectrum_tt.png. `make test` runs the unit tests, then `signoff run signoff/liaripple.toml`, then
prints signoff/pending. Both install the Python packages they import (numpy, scipy, matplotlib, pytest) where they
are missing. CI runs `bash .ci/run`, which calls `make test`.

The project needs these tools of the machine: ngspice 45 with its d_cosim and Icarus (ivlng) libraries, Icarus Verilog,
the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the sign-off command. Only a last line of SIGNOFF PASS from
`signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, with its reason.

## 3 Layout of the repository

| Folder | Content |
|---|---|
| cells/ | one block a file (ripple_input, transconductor, bias_tree, ring, sampler), the sampler bank and the top netlist |
| benches/ | plain ngspice decks, one per bench that the limits name, and the logic's d_cosim top |
| rtl/ | synthesisable SystemVerilog of the logic |
| python/liaripple/ | measurements, sizing tables and plots |
| signoff/ | the sign-off configuration, the copy of the locked limits, and pending |
| tests/ | unit tests, generated cases (cases/), planted faults (faults/) |
| doc/ | design review record, sizing tables, notes on design failures, plots |
