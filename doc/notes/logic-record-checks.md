# SNDR record checks that could not fail

## 1 What failed

A reading of the sndr bench, the logic's wrapper and the SNDR measurement found five faults. None of them moved a figure of the runs made so far, but each could have hidden one.

- The wrapper wrote a line only while valid was high, so the check that every line of the window is valid could never fail. A reset or a refill inside the window would have shown only as a gap.
- Code 0 was accepted inside the window, although no ring in range advances by none or by a whole turn in a clock.
- A word that the decoder rejected left no trace in the record. The logic bridged it with the previous advance, and the record showed that code as an ordinary one, so the bench could not count the rejected words as the design review asks (DR16).
- The gain divided by a fixed 30 mV written into the measurement, not by the tone that reached the rail pin. A change of the deck's tone or of its source resistance would have moved the gain without any failure.
- d_cosim's own output delay was left at its 1 ns default, while the bridges had 10 ps. No analog node reads the logic's outputs in the sndr bench, so no figure moved.

## 2 Cause

The checks were written against the records of the first cut, which were all valid, held no rejected word and came from a deck whose tone matched the constant. No test had shown that a check could fail on a real record.

## 3 Fix

The logic has a rejected output, and the wrapper writes a line for every clock once the outputs are known, with valid and rejected as the last two columns. The measurement fails on an invalid line or code 0 inside the window and prints rejected_words for it. The sndr deck measures the tone's amplitude at the rail pin over the record window and writes it to the run folder, and the measurement divides by that value after checking it against the one the deck printed. d_cosim has 10 ps of delay. Each check has a test that must fail: records with an invalid line, code 0, a held position after a rejected word, a missing or disagreeing rail tone, and a co-simulation with a reset pulse inside the window.
