# Revision's logic saw no clock in d_cosim

## 1 What failed

The first conversion run of the revision wrote only the header of its phase record. The logic never saw a rising clock edge.

## 2 Cause

The revision's d_cosim top first took its 34 inputs as one port, [clk rst_n ph_a ph_b]. A scratch run that printed the port showed the Icarus shim wrapping every bit index of a port modulo 32: element n of the vector landed on bit (33 - n) mod 32, so clk and rst_n fell on the bits of ph_b1 and ph_b0, and bit 33 stayed z.

## 3 Fix

The top takes the same input vector as three ports, control[1:0], word_a[15:0] and word_b[15:0], each within 32 bits. The vector fills them in order, most significant bit first, and the same scratch run then showed clk, rst_n and each ring's word in place. The logic's record then starts at the first clock after reset.
