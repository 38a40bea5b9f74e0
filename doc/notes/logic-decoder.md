# Logic: phase decoder, unwrapping and difference

## 1 Design

The logic (rtl/liaripple_logic.sv, module liaripple_logic) registers the sixteen sampler decisions on the falling edge of clk, half a period after the samplers decide, and registers the same word again on the next rising edge with no logic between the two registers. The decoder then has a full cycle to clean the word of single bubbles, check it and find its position from 0 to 15, and the position and its legal flag are registered. One cycle later the position's difference from the stored one, modulo 16, becomes the code, and it is added to a 16-bit absolute phase. The low four bits of the phase always hold the last accepted or predicted position, so the accumulator also serves as the decoder's memory. rst_n is asserted asynchronously and released through a two-stage synchroniser on clk, and the synchronised reset clears every other register.

The pipeline follows the architecture, section 3.6, and the design review, DR13 and DR17. Decoding and unwrapping in the half cycle after the falling-edge register failed timing by 1.45 ns at the slow library, and decoding alone in it would have left under 0.1 ns for wiring.

The ports are listed below.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | 200 MHz clock |
| rst_n | input | 1 | asynchronous reset, active low |
| ph | input | 16 | sampler decisions |
| code | output | 4 | phase advance per clock, 1 to 15 in operation |
| phase | output | 16 | unwrapped absolute phase, modulo 2^16 |
| rejected | output | 1 | the code repeats the previous advance, because its word was rejected or no word had been accepted before it |
| valid | output | 1 | code is valid, from the sixth rising edge of clk after rst_n is released |

The registers are listed below. Generic synthesis in Yosys (read_slang, synth) gives these 65 flip-flops and no latch.

| Register | Width | Clock | Reset | Content |
|---|---|---|---|---|
| reset_sync | 2 | rising edge | rst_n, 0 | reset synchroniser, its second stage is the internal reset |
| word | 16 | falling edge | 0 | sampler word as captured |
| held | 16 | rising edge | 0 | the same word, registered for the decoder |
| position | 4 | rising edge | 0 | decoded position |
| accepted | 1 | rising edge | 0 | the decoded word was legal |
| fill | 3 | rising edge | 0 | words registered since the release are reaching the accumulator |
| phase | 16 | rising edge | 0 | absolute phase, low four bits the last position |
| code | 4 | rising edge | 0 | last advance |
| rejected | 1 | rising edge | 0 | the last code was repeated |
| valid | 1 | rising edge | 0 | code is valid |
| anchored | 1 | rising edge | 0 | a word has been accepted since reset |

## 2 Decoder

Bit k of the cleaned word is the majority of bits k-1, k and k+1 of the registered word, modulo 16. The position is the k with clean[k] = 1 and clean[k+1] = 0, the leading end of the run of ones, as in the shared phase numbering.

A single bubble more than two bits from the leading edge is removed exactly. A bubble at the leading edge or one bit behind it moves the position back by one step, and a bubble one or two bits ahead of it moves the position forward by one step, because the majority then sees 1 0 1 or 0 1 0 across the edge. Such a bubble comes from a sampler near its threshold, where the decision is ambiguous by one step anyway, and the one-step error of a single sample is shaped by the first difference like the quantisation error.

A cleaned word is accepted when it has exactly one leading edge and bit k differs from bit k+8 for all but at most one k. These are runs of 7, 8 or 9 ones. A run of 7 or 9 is one unequal pair, which comes from the two samplers of a phase pair near its crossing, and it is decoded from its leading edge.

## 3 Rejected words

A rejected word is one with no leading edge (all zeros or all ones), more than one, or a run shorter than 7 or longer than 9. On a rejected word the code repeats the previous advance, the stored position moves on by that same advance modulo 16, and rejected is set. The next word is therefore differenced against the position where the ring should have been. Holding the old position instead would give a code of 0 followed by twice the advance, which the modulo-16 unwrapping misreads once the advance reaches 8 steps, and the phase would then be 8 or 16 steps short for the rest of the record (the design review, DR16). Any number of rejected words in a row are bridged in the same way, and valid stays high, so a stopped ring shows as rejected codes in the record.

The accumulator acts on each word as the table below gives.

| State | Accepted word | Rejected word |
|---|---|---|
| no word accepted since reset | position loaded into phase[3:0], code kept at 0, rejected set | phase moved on by the code (0), rejected set |
| a word accepted before | phase moved on by the new advance, code updated, rejected cleared | phase moved on by the code, rejected set |

The first valid code is also flagged when the first word after the release was rejected, because no position was then known to difference against.

## 4 Timing

A word sampled at rising edge n is captured at the falling edge that follows, registered again at edge n+1, decoded into position at edge n+2, and its code and phase appear at edge n+3. The code therefore lags the sampling edge by three clocks.

The synchroniser releases the internal reset at the second rising edge after rst_n rises. The word captured at the following falling edge is the first one decoded, it sets the position at the fifth rising edge, and valid is high from the sixth rising edge after the release, whatever the words and wherever in the cycle rst_n rises (with the usual set-up time before the first edge). While the internal reset is held, ph may be unknown.

The path from the falling-edge register to the rising-edge word register is a half-cycle path of 2.5 ns at 200 MHz with no logic in it. The samplers' SR latches settle 1.5 ns after the rising edge (the architecture, section 4.5), which leaves 1.0 ns before the falling edge registers them. The decoder and the accumulator each have a full cycle.

The resets of word and held cannot be seen at the outputs, because the synchroniser holds held and position in reset until the word register has captured a real word. They are kept so that every register starts known.

## 5 Co-simulation and phase record

benches/cosim/liaripple_cosim.sv is the top that ngspice's d_cosim runs in Icarus (simulation="ivlng"). It is simulation only and is not synthesised. It is built as

    iverilog -g2012 -o build/cosim/liaripple_cosim.vvp rtl/liaripple_logic.sv benches/cosim/liaripple_cosim.sv

Icarus warns that liaripple_logic has no timescale, which is harmless because the module holds no delay.

It has one input vector and one output vector. With Icarus the first node of a port vector in the d_cosim instance line is the module's most significant bit, so the instance reads as below. d_cosim's own output delay defaults to 1 ns, so the model sets 10 ps as the bridges do.

    alogic [clk rst_n ph15 ph14 ... ph0] [valid rejected code3 code2 code1 code0] logic
    .model logic d_cosim simulation="ivlng" sim_args=["/absolute/path/liaripple_cosim.vvp"] delay=10p

The wrapper appends one line to phase.txt in ngspice's working folder for every rising edge of clk, from the first edge whose outputs are known, valid or not. The line is written half a period later, on the falling edge, when the outputs of that rising edge are settled. An output that becomes unknown later is written as x, which the SNDR measurement refuses.

The wrapper delays the time stamp and the word by the two extra clocks of the pipeline. Each line is stamped with the rising edge that follows the capture of its word and carries that word, exactly as with a decoder of one clock, so the SNDR window of the 256 clocks at or after 200 ns holds the same samples as before. The file begins with one comment line naming the columns, which are given below.

| Column | Format | Content |
|---|---|---|
| 1 | decimal, ps | time of the first rising edge after the word's capture |
| 2 | hexadecimal, 4 digits | sampler word as captured on the falling edge |
| 3 | decimal | phase for that word |
| 4 | decimal | code for that word |
| 5 | 0 or 1 | valid |
| 6 | 0 or 1 | rejected |

The time is the Icarus time of the digital edge, so it carries the adc_bridge delay and a few ps of the analog time step. Consecutive lines are 5000 ps apart within about 10 ps.

## 6 Verification

The checks below were run on this machine. Each is part of the pytest suite (tests/test_logic.py, run as `PYTHONPATH=python python3 -m pytest tests`).

| Check | Tool | Result |
|---|---|---|
| self-checking testbench, tests/logic/liaripple_logic_tb.sv: reset with ph unknown through the synchroniser, released while clk is high and while it is low, valid at the sixth edge in both cases, every code 1 to 15, a single bubble at each of the 16 bits, runs of 1 to 15 ones, two runs, all zeros and all ones in a row, rejected words at an advance of 8 with the phase checked across them, 30000 clocks over 5 wraps of the phase, asynchronous reset during the run, a rejected first word after reset | Icarus 13 | 30317 checks, 0 failures, 0 unknown output bits, 18 rejected codes |
| synthesis, 16 falling-edge and 49 rising-edge registers, no latch, no initial block or delay | Yosys with read_slang | passes |
| each falling-edge register drives one rising-edge register and nothing else, and ph drives only the falling-edge registers | Yosys netlist (write_json) | passes |
| d_cosim with a rotating thermometer code at 6.4 steps a clock, 300 ns | ngspice 45 and Icarus | valid from the sixth edge, every record decodes as expected, codes 6 and 7, mean 6.4, no rejected word |
| d_cosim as above with rst_n pulsed low from 151 to 161 ns | ngspice 45 and Icarus | lines continue every clock with valid low from the 140 ns to the 175 ns stamp, and a window over them fails as not valid |
| d_cosim with the closed-form ring of the SNDR test records, 1520 ns, then the SNDR measurement | ngspice 45 and Icarus | positions equal to the ideal quantiser except within 0.02 step of a threshold, gain within 1% of 0.1 counts/mV, no rejected word |

The testbench checks the decoder's internal acceptance signals (legal and accepted) and the internal reset for unknown values as well as the outputs, because Icarus takes the else branch of an if on an unknown value and would hide a register left without reset. Changed copies of the logic were run against the testbench. A rejected word that holds the position failed 30038 checks, a one-stage synchroniser 16, a rejected flag that is never set 21, and a synchronous reset synchroniser 1. A copy with the falling-edge register on the rising edge failed 30295.
