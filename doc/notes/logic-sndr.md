# SNDR and gain measurement

## 1 Method

python/liaripple/sndr.py measures the converter's in-band SNDR and gain from the phase record that the logic writes during the sndr bench (phase.txt in the run folder). It is the method of the architecture, section 4.2, with the correction of the design review, DR3.

The record is the first 256 lines at or after 200 ns. They must be consecutive clocks, 5 ns apart within 0.1 ns, all valid, and no code may be 0, which no ring in range gives and which a stopped ring or a held position would. The logic writes a line for every clock, valid or not (Logic: phase decoder, unwrapping and difference, section 5), so a reset or a refill inside the window fails the record. Every one of the 16 sampler bits must have toggled in the lines before the record (the design review, DR1), so that a ring that never started cannot pass on a static code. The phase column is unwrapped modulo 2^16, and each step of it must equal the code column. Words that the decoder rejected are counted over the window and printed. They are not a failure, because sampler offsets make them occur (the design review, DR16), and the logic bridges each one with the previous advance.

The gain divides by the tone's amplitude at the rail pin (node rail, after the source resistance), which the sndr deck measures over the record window, 200 to 1480 ns or three whole periods of the tone, as the bin-3 Fourier component of v(rail). The deck prints it as rail_tone_mv and writes the same line to rail_tone.txt in the run folder. The measurement reads rail_tone.txt and fails when it is missing, garbled, not a positive number, or different from the value printed in run.log.

A line, the tone at bin 3 and its harmonics 2 to 5 (bins 6 to 15) are fitted to the unwrapped phase by least squares. Only the line is subtracted, and the circular first difference of the remainder is transformed by a 256-point FFT. The tone and its harmonics are fitted only so that they do not bias the line. The figures are listed below.

| Figure | Definition |
|---|---|
| sndr_db | 10 log10 of the power in bin 3 over the power in bins 1, 2, 4, 5 and 6 (0 to 5 MHz, DC left out) |
| gain_counts_per_mv | code amplitude at bin 3 (2 abs(X3) / 256, counts) over the rail tone's amplitude in mV as the deck measured it, a magnitude |
| hd2_dbc | power in bin 6 over the power in bin 3 |
| mean_steps | mean code over the record |
| record_start_ns | time of the record's first clock |
| rejected_words | number of codes in the record whose word the decoder rejected |

A record that is missing, empty or garbled, too short, broken by a gap, not valid, holding code 0, inconsistent between phase and code, or preceded by a bit that never toggled makes the script exit with status 1 and a message, and no figure is printed. So does a missing or disagreeing rail tone.

## 2 Why the circular difference

The code is the linear first difference of the quantised phase, so a plain DFT of 256 codes carries the fractional phase left at the two ends of the record as a constant in every bin. After the line is removed, the remaining phase is periodic over the record apart from the quantisation error, and its circular difference has exactly the (1 - z^-1) shaped spectrum. A total advance that is not a whole number of steps then adds nothing.

## 3 Results on the ideal quantiser

The test records come from an ideal closed-form quantiser (tests/cases/ideal_quantiser.py), with 30 mV as the rail tone. The ring phase is the closed-form integral of 80 MHz plus -1.25 GHz/V times a 30 mV tone at exactly 2.34375 MHz, in sixteenths of a turn, floored and sampled every 5 ns. The unquantised gain is 16 |K| T sinc(f T), 0.09998 counts/mV. These figures are from that model, not from the schematic, and were made by `PYTHONPATH=python python3 -m pytest tests/test_sndr.py` and by `liaripple.sndr.measure` on the committed records with a rail tone of 30 mV.

The table below compares the method with a plain FFT of the 256 codes.

| Record | This method | Plain FFT of the code |
|---|---|---|
| committed record (tests/cases/sndr/on_bin), start at 1234.37 steps | 50.34 dB, gain 0.100006 counts/mV | |
| 64 start phases, mean SNDR | 51.55 dB | 47.99 dB |
| 64 start phases, lowest tenth | 49.20 dB | 45.84 dB |
| 32 start phases, mean in-band noise against white shaped noise (3.2e-5 counts^2) | within 1 dB | more than 2 dB above the method |
| tone at 2.34 MHz instead of bin 3 (tests/cases/sndr/off_bin) | 42.60 dB | |
| three rejected words bridged by the repeated advance (tests/cases/sndr/rejected) | 50.94 dB, rejected_words = 3 | |

The mean and the lowest tenth agree with the budget of the architecture, section 4.2 (51.5 dB and 48.8 dB for the quantisation term at 0.10 counts/mV). The tone off its bin leaks into the band and reads 8 dB worse, which confirms that the tone must sit exactly on bin 3.

## 4 Tests

The tests (tests/test_sndr.py) use unquantised records with a known answer and the committed records of the generator. One test runs the sndr deck's own parameter lines and control block, taken from the deck, on a resistive rail that passes 90% of a 30 mV source tone, and checks that the printed rail_tone_mv is 27.0 mV within 0.1% and that the measurement reads back the same value. The added error of the known-answer test is a cosine at bin 4 less a cosine at bin 5. It is orthogonal to the line and to every fitted tone, so it passes the fit untouched and the SNDR is known in closed form to 1e-9 dB. Changed copies of the measurement, each with one slip, were run against the tests, and every slip was caught. The slips were the code amplitude without its factor 2, the rail tone taken as 60 mV, the line added instead of subtracted, the mean subtracted instead of the line, the line fitted without the tone, the linear instead of the circular difference, bin 6 left out of the noise, and the toggle and gap checks removed. Two slips in copies of the deck's tone measurement were caught as well, the amplitude without its factor 2 and the tone taken at the source instead of the rail pin.

## 5 Result on the schematic

The sndr bench was run at tt after the logic's pipeline, the rejected column and the deck's rail tone measurement landed, with `signoff sim signoff/liaripple.toml sndr --corner tt --samples 0 --out build/sndr_tt`. The figures are from the schematic and are listed below.

| Figure | tt |
|---|---|
| sndr_db | 47.67 dB |
| gain_counts_per_mv | 0.09995 counts/mV |
| hd2_dbc | -48.84 dBc |
| power_mw | 0.955 mW |
| rail_tone_mv | 30.0 mV |
| rejected_words | 0 |
| mean_steps | 8.59 |
| record_start_ns | 202.54 ns |

The SNDR, gain and power equal those of the run before these changes (47.7 dB, 0.0999 counts/mV, 0.955 mW), as expected, because the record holds the same samples and the measured tone at the rail pin is 30.0 mV. The run took 2355 s of wall time on one thread with the design build of ngspice, while other simulations kept the machine's load near 10 on its 8 cores, so the figure says little about the deck's own speed.

The deck's two changes that could cost time, d_cosim's delay of 10 ps and the saved rail node, were checked by running the first 300 ns of that run's deck directly in ngspice with and without them. Both took 17970 time points and wrote the same record, and their CPU times (404 s and 380 s, both runs sharing the loaded machine) differ by less than the spread of such a machine.
