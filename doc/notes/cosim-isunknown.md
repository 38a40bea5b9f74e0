# Phase record started late in Icarus

## 1 What failed

The first runs of the real-number model through the logic's d_cosim top (benches/cosim/liaripple_cosim.sv) wrote no phase record for the first 198 of 300 clocks, although every output of the logic was known from the reset on.

## 2 Cause

The record starts once the outputs are known. Icarus 13 returned 1 from $isunknown of the concatenation {valid, rejected, code, phase} for some known values (for example code 6 and phase 0x0544), and 0 for the same bits held in one variable. In the transistor runs the record happened to start before the SNDR window, so no figure was lost.

## 3 Fix

The record tests the reduction XOR of the concatenation for x instead. With the model the record now starts at the first stamped clock, and the SNDR deck at tt gave the same 43.12 dB as before.
