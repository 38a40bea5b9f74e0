# Logic bench and reset test in Icarus

## 1 What failed

The first build of the logic bench (tests/logic/logic_bench.sv) ended in a segmentation fault of vvp, with no output, in the sequence that checks the phase across rejected words at an advance of 8. A cut-down case showed the cause, and there the same construct gave a wrong value silently instead of a crash.

The first reset test (tests/logic/reset_test.sv) did not compile. Icarus refused to force the logic's registers from the variables of an automatic task, and then from the words of a static array.

The model's first parameter file gave an advance of 3.2 steps a clock where 8 were intended, because the centre had been set at 5 MHz a step.

## 2 Cause

Icarus 13 loses a value that a task writes through an output argument into a word of an array declared in an automatic task. The word keeps its old value (0 in the cut-down case), and in the bench vvp crashed. The same call into a whole variable works.

A procedural force in Icarus must take its value from a whole static variable. Automatic variables are refused at elaboration, and array words and part-selects are refused or evaluated once.

The model advances 16 f0 / clock_hz steps a clock, so a step a clock is 12.5 MHz of centre frequency at 200 MHz, and 8 steps need f0_hz of 100e6.

## 3 Fix

The bench writes each task output into a scalar and copies it into the array afterwards. The reset test holds each start value in a static variable of the register's width, forces each register from it and releases the force 1 ps later, which leaves the value in the register as a power-up state would. tests/logic/logic_bench.params sets f0_hz to 100e6.

## 4 Limits of the benches

Each mutation patch (tests/logic/mutations/ and tests/faults/logic_majority_neighbour.patch) was also run against the older testbench (tests/logic/liaripple_logic_tb.sv), and that testbench failed on every one of these forms too (11 to 30,292 failures). The forms of the three mutations that it had passed were not found again, so the comparison rests on these patches alone.

A copy of the logic with the reset of the falling-edge word register removed passes both the logic bench and the reset test, because that register is overwritten before any output depends on it (the logic note, doc/notes/logic-decoder.md). Both benches read internal names of the logic (legal, accepted and the eleven registers that the reset test forces), so a renaming in the RTL must be followed in the benches.

The comment above the word register in rtl/liaripple_logic.sv still says that the half-cycle path has no time to spare at the slow library. The routed flow now gives it 1.99 ns of setup slack there (doc/notes/logic-flow.md); the comment was left as it is in this revision.
