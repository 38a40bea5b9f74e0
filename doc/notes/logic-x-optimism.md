# Reset test hidden by Icarus X-optimism

## 1 What failed

A copy of the logic with the reset removed from the sampler word register passed the self-checking testbench with no failure and no unknown output. The word is unknown from power-up until the first falling edge after reset is released, and in that copy the first rising edge after a release while clk is low decoded an unknown word.

A first fix then reported an unknown output at the first check in reset, although the reset was held from time zero.

## 2 Cause

Icarus takes the else branch of an if whose condition is unknown. The unknown acceptance signal sent the accumulator into its reject branch, which assigns only constants, so the outputs stayed known and hid the fault. Gate-level logic would have propagated it.

The testbench had declared rst_n low from time zero, so the asynchronous reset never saw a falling edge and the word register stayed unknown until the first clock.

## 3 Fix

The testbench checks the decoder's acceptance signal (dut.legal) for unknown values as well as the outputs, and it releases reset once while clk is high and once while clk is low. rst_n now starts high and falls 1 ps after time zero. The copy without the word reset then fails 7 checks, and the logic as written passes all 30225.
