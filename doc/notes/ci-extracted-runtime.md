# SNDR runs on the extracted core in CI

## 1 What failed

In `bash .ci/run` on a clean clone of commit 9f71918 the SNDR runs on the extracted ring and transconductor took 45 to 60 minutes of wall time each, with eight or more simulations sharing 8 cores. The first mismatch sample ran into the bench's time-out of 60 minutes, and the converter's sign-off run had not finished after 65 minutes.

## 2 Cause

The extracted netlists add about 900 fF of wiring in many small capacitors to the ring and the transconductor, so each time point costs more than on the schematic, and the stock ngspice build is slow. The three configurations ran side by side with 5, 2 and 1 jobs, so the drawn cells' cores were left idle once their runs ended.

## 3 Fix

The bench time-outs are 110 minutes for sndr and 90 for startup and tuning, and the converter's sign-off runs on all 8 cores with the drawn cells beside it. The SNDR deck's time stays over the design review's budget and is listed in signoff/pending.
