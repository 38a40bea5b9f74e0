# Transconductor output conductance

## 1 What failed

With the first sizing (main and dummy 32 um by 0.5 um, subtraction mirror 40 um by 2 um with 2.2 kOhm of degeneration) the tuning chain gave 0.79 GHz/V at tt against a transconductance of 78 uS, about 25% less than the ring's own slope predicted. A DC sweep of the transconductor alone into a fixed ictl voltage showed that its output current falls by 0.9 uA for every 100 mV that ictl rises, an output conductance of about 9 uS.

## 2 Cause

The NMOS subtraction mirror runs with only about 0.25 V across its drain and source, because ictl sits at the gate voltage of the ring's control master (0.31 to 0.40 V over full scale at tt). There its gds is about 20 uS even at L = 4 um, and the degeneration raises its output resistance only by 1 + gm R, about 2.3. The ring master in weak inversion has a conductance of about 100 uS, so roughly a tenth of the signal current is lost, and the loss grows with the ictl swing.

## 3 Fix

The mirror was made longer (80 um by 4 um), which lowered its flicker noise and mismatch but not its gds. The gain was recovered instead by a lower degeneration (rppd 1 um by 30 um), a lower centre current (4 uA) and a narrower ring master (1 um by 1 um), which raises ictl to about 0.41 V so that the main PMOS and the dummy see nearly the same drain voltage and the systematic offset falls from 1.1 uA to about 0.5 uA. A cascode would need headroom that ictl does not leave.

## 4 Later sizing

The control master now carries four times the current (16 uA), so its conductance on ictl is about four times higher and the share of signal current lost in the subtraction mirror's gds falls accordingly. The transconductor was scaled to match (1.95 kOhm degeneration, main and dummy 128 um by 0.5 um, subtraction mirror 40 um by 2 um with 0.1 V of degeneration). The narrower mirror was chosen for its drain capacitance on ictl, not its gds (see the note on dynamic HD2 of the control mirror). At tt the noise bench gives 331 uS and an input-referred noise of 72 uV (schematic, `signoff sim signoff/liaripple.toml noise --corner tt`).

The degeneration was later lowered to 1.5 kOhm and the mirror's to 64 mV (see the note on the transconductor offset at the fast corner). The noise bench then gives 408 uS and 62 uV at tt (schematic, `signoff sim signoff/liaripple.toml noise --corner tt --out build/signoff/noise_e`).
