# Crossover fault no longer caught by the start-up row

## 1 What failed

The planted fault that closes the ring's loop straight was caught by the startup row in the first landing, because the start-up measurement then printed a lower bound for a ring that never started. Once the measurement was made to fail on such a ring, which is the right behaviour, the sign-off run no longer counted the fault as caught: with the slip planted in the schematic and in the drawing alike, `signoff run signoff/ring.toml --only faults` reported that no item of spec:ring_startup went from pass to fail, because every run gave no value (a scratch copy of commit e2bb3a8 with the fault added to the ring's configuration).

## 2 Cause

The sign-off counts only an item that goes from a passing figure to a failing one. A run whose measurement exits with an error is not a catch.

## 3 Fix

The slip is now planted in the ring's schematic alone, as a designer could make it there, and the drawing keeps the crossover. LVS of signoff/ring.toml finds the mismatch (`signoff run signoff/ring.toml --only faults`: both faults caught). A ring drawn with the same slip would stop, and the start-up benches report that as an error.
