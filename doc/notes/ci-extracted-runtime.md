# SNDR runs on the extracted core in CI

## 1 What failed

In `bash .ci/run` on a clean clone of commit 9f71918 the SNDR runs on the extracted ring and transconductor took 45 to 60 minutes of wall time each, with eight or more simulations sharing 8 cores. The first mismatch sample ran into the bench's time-out of 60 minutes, and the converter's sign-off run had not finished after 65 minutes.

## 2 Cause

Measured with ngspice's `rusage all` on the slow-corner deck and cells of that CI run, cut to 60 ns (one thread, machine shared with four other runs): 84% of the time is the loading of the device models (65 s of 78 s), 3.3 Newton iterations a time point, and 57 time points a nanosecond, so the 20 ps maximum step sets the step count. The matrix factor and solve take under 10%, and the KLU solver in place of Sparse saves 7%. The extraction writes every finger as its own device, so the transconductor has 133 devices against the schematic's 10 and the ring 209 against 146, and the deck holds 810 devices where the schematic had about 500. Each device costs about 6.4 us an iteration. The 559 wiring capacitors cost little. Removing the logic's co-simulation saved 12% (its events reject about 10% of the time points).

Two levers were measured on the same cut deck and not taken into the product, because every change of the integration moves a noise-free 256-clock SNDR by up to 2 dB (DR4) and the typical corner has 0.12 dB of margin: merging each device's parallel fingers back into one (810 to 621 devices) cut the load time by 26%, with the same time points; the trapezoidal rule with a 50 ps maximum step cut the whole run by 29% over 300 ns.

## 3 Fix

The bench time-outs are 110 minutes for sndr and 90 for startup and tuning, and the converter's sign-off runs on all 8 cores with the drawn cells beside it. The SNDR deck's time stays over the design review's budget and is listed in signoff/pending.

## 4 Later run

In `bash .ci/run` on a clean clone of commit 4d546b9, with an empty HOME, each SNDR run on the extracted core took 25 to 26 minutes of wall time and the first mismatch seed 39 minutes, with eight of them and the drawn cells' runs sharing 8 cores; the converter's sign-off took 2584 s and the whole run 2612 s. The SNDR deck still misses its budget, and signoff/pending keeps it.

## 5 With the model bench

In `bash .ci/run` on a clean clone of commit ad13fca, with an empty HOME, the converter's sign-off ran three more SNDR decks, one in each run of the model bench. The eight SNDR runs took 22 to 24 minutes (the first mismatch seed 35), and the model bench 24 minutes at tt and 22 at slow and fast. The sign-off starts the benches in the order of the locked rows, so the model's runs at slow and fast waited for the second wave's startup and tuning runs, and began about 36 minutes in. The converter's sign-off took 3594 s and the whole run 3712 s, 112 s over the bound of 60 minutes. Moving the model bench first in signoff/liaripple.toml did not change the order. The remaining levers are the deck's own (section 2) and the lengths of the startup and tuning decks, which no run has tried yet.
