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
