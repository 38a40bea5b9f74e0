# Sign-off run timed out in CI

## 1 What failed

The first whole run of .ci/run on a clean clone ended in SIGNOFF FAIL after 49 minutes. Every sndr run and every
tuning run was stopped by its time-out (25 and 15 minutes) with no figure. The same decks had taken 7 to 9 minutes
each in the design runs.

## 2 Cause

The design sessions run a faster build of ngspice 45, and CI runs the stock build (the machine's ngspice wrapper picks
it when FARM_NGSPICE is not 1). On the stock build the first 150 ns of the sndr deck took 144 s, against about 28 s on
the session build. The tuning deck also stepped at 10 ps over 1.4 us.

## 3 Fix

The sndr and startup decks set reltol to 1e-3, which is enough for a record quantised to a sixteenth of a ring period
and for thresholds at 10% and 90% of the supply. On the stock build this took the 150 ns test from 144 s to 88 s,
and the sndr figure at tt moved from 47.53 to 47.67 dB. The tuning points step at 20 ps and run 180 ns (360 ns at the
overload point) with the same figures within 0.01 steps. The bench time-outs are now 60 minutes for sndr and 45 for
startup and tuning. Design runs of a deck's time should set FARM_NGSPICE=0, as CI does.
