# Logic: phase decoder, unwrapping and difference

## 1 Design

The logic (rtl/liaripple_logic.sv, module liaripple_logic) registers the sixteen sampler decisions on the falling edge of clk, half a period after the samplers decide, and works on rising edges after that. On each rising edge the registered word is cleaned of single bubbles, checked, and decoded into a position from 0 to 15. The position's difference from the last one, modulo 16, is the code, and it is added to a 16-bit absolute phase. The low four bits of the phase always hold the last position, so the accumulator also serves as the decoder's memory.

The ports are listed below.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | 200 MHz clock |
| rst_n | input | 1 | asynchronous reset, active low |
| ph | input | 16 | sampler decisions |
| code | output | 4 | phase advance per clock, 1 to 15 in operation |
| phase | output | 16 | unwrapped absolute phase, modulo 2^16 |
| valid | output | 1 | code is valid |

The registers are listed below. Generic synthesis in Yosys (read_slang, synth) gives these 39 flip-flops and no latch.

| Register | Width | Clock | Reset | Content |
|---|---|---|---|---|
| word | 16 | falling edge | 0 | sampler word being decoded |
| phase | 16 | rising edge | 0 | absolute phase, low four bits the last position |
| code | 4 | rising edge | 0 | last advance |
| valid | 1 | rising edge | 0 | code is valid |
| primed | 1 | rising edge | 0 | one position is known |
| bridged | 1 | rising edge | 0 | the last word was rejected and bridged |

## 2 Decoder

Bit k of the cleaned word is the majority of bits k-1, k and k+1 of the registered word, modulo 16. The position is the k with clean[k] = 1 and clean[k+1] = 0, the leading end of the run of ones, as in the shared phase numbering.

A single bubble more than two bits from the leading edge is removed exactly. A bubble at the leading edge or one bit behind it moves the position back by one step, and a bubble one or two bits ahead of it moves the position forward by one step, because the majority then sees 1 0 1 or 0 1 0 across the edge. Such a bubble comes from a sampler near its threshold, where the decision is ambiguous by one step anyway, and the one-step error of a single sample is shaped by the first difference like the quantisation error.

A cleaned word is accepted when it has exactly one leading edge and bit k differs from bit k+8 for all but at most one k. These are runs of 7, 8 or 9 ones. A run of 7 or 9 is one unequal pair, which comes from the two samplers of a phase pair near its crossing, and it is decoded from its leading edge.

## 3 Rejected words

A rejected word is one with no leading edge (all zeros or all ones), more than one, or a run shorter than 7 or longer than 9. The logic does not hold the last position on a rejected word. Holding it would give a code of 0 followed by twice the advance, which the modulo-16 unwrapping misreads once the advance exceeds 8 steps, and the absolute phase would then slip by 16 steps. The response instead depends on the state, as the table below gives.

| State | Accepted word | Rejected word |
|---|---|---|
| after reset, nothing known | position loaded into phase[3:0], primed set | no change |
| primed, valid low | phase and code updated, valid set | primed cleared |
| valid | phase and code updated, bridged cleared | the last advance is repeated, bridged set |
| valid and bridged | phase and code updated, bridged cleared | valid, primed and bridged cleared |

One rejected word is therefore bridged by repeating the last advance, which keeps the unwrapped count. A second rejected word in a row clears valid and the logic refills as after reset, so that a stopped ring is not hidden behind a repeated code. A ring that stops in a legal state gives a code of 0 with valid high.

## 4 Timing

The first position is loaded at the first rising edge whose word was registered after reset, and valid rises at the next one. When rst_n rises while clk is high, valid is asserted at the second rising edge after the release. When it rises while clk is low, the first rising edge still decodes the reset word (all zeros, rejected), and valid is asserted at the third.

The path from word to the rising-edge registers is a half-cycle path of 2.5 ns at 200 MHz. The samplers' SR latches settle 1.5 ns after the rising edge (the architecture, section 4.5), which leaves 1.0 ns before the falling edge registers them.

## 5 Co-simulation and phase record

benches/cosim/liaripple_cosim.sv is the top that ngspice's d_cosim runs in Icarus (simulation="ivlng"). It is simulation only and is not synthesised. It is built as

    iverilog -g2012 -o build/cosim/liaripple_cosim.vvp rtl/liaripple_logic.sv benches/cosim/liaripple_cosim.sv

Icarus warns that liaripple_logic has no timescale, which is harmless because the module holds no delay.

It has one input vector and one output vector. With Icarus the first node of a port vector in the d_cosim instance line is the module's most significant bit, so the instance reads as below.

    alogic [clk rst_n ph15 ph14 ... ph0] [valid code3 code2 code1 code0] logic
    .model logic d_cosim simulation="ivlng" sim_args=["/absolute/path/liaripple_cosim.vvp"]

While valid is high, every rising edge of clk appends one line to phase.txt in ngspice's working folder. The line is written half a period later, on the falling edge, when the outputs of that rising edge are settled and the word it decoded is still registered. The file begins with one comment line naming the columns, which are given below.

| Column | Format | Content |
|---|---|---|
| 1 | decimal, ps | time of the rising edge |
| 2 | hexadecimal, 4 digits | registered sampler word that the edge decoded |
| 3 | decimal | phase after the edge |
| 4 | decimal | code after the edge |
| 5 | 0 or 1 | valid |

The time is the Icarus time of the digital edge, so it carries the adc_bridge delay and a few ps of the analog time step. Consecutive lines are 5000 ps apart within about 10 ps.

## 6 Verification

The checks below were run on this machine. Each is part of the pytest suite (tests/test_logic.py, run as `PYTHONPATH=python python3 -m pytest tests`).

| Check | Tool | Result |
|---|---|---|
| self-checking testbench, tests/logic/liaripple_logic_tb.sv: reset with ph unknown, valid after two and three edges, every code 1 to 15, a single bubble at each of the 16 bits, runs of 1 to 15 ones, two runs, all zeros and all ones, 30000 clocks over 5 wraps of the phase, asynchronous reset during the run | Icarus 13 | 30225 checks, 0 failures, 0 unknown output bits |
| synthesis, 16 falling-edge registers, no latch, no initial block or delay | Yosys with read_slang | passes |
| d_cosim with a rotating thermometer code at 6.4 steps a clock, 300 ns | ngspice 45 and Icarus | every record decodes as expected, codes 6 and 7, mean 6.4 |
| d_cosim with the closed-form ring of the SNDR test records, 1520 ns, then the SNDR measurement | ngspice 45 and Icarus | positions equal to the ideal quantiser except within 0.02 step of a threshold, gain within 1% of 0.1 counts/mV |

The testbench checks the decoder's internal acceptance signal for unknown values as well as the outputs, because Icarus takes the else branch of an if on an unknown value and would hide a word register left without reset.
