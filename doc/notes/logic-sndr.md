# SNDR and gain measurement

## 1 Method

python/liaripple/sndr.py measures the converter's in-band SNDR and gain from the phase record that the logic writes during the sndr bench (phase.txt in the run folder). It is the method of the architecture, section 4.2, with the correction of the design review, DR3.

The record is the first 256 lines at or after 200 ns. They must be consecutive clocks, 5 ns apart within 0.1 ns, and all valid. Every one of the 16 sampler bits must have toggled in the lines before the record (the design review, DR1), so that a ring that never started cannot pass on a static code. The phase column is unwrapped modulo 2^16, and each step of it must equal the code column.

A line, the tone at bin 3 and its harmonics 2 to 5 (bins 6 to 15) are fitted to the unwrapped phase by least squares. Only the line is subtracted, and the circular first difference of the remainder is transformed by a 256-point FFT. The tone and its harmonics are fitted only so that they do not bias the line. The figures are listed below.

| Figure | Definition |
|---|---|
| sndr_db | 10 log10 of the power in bin 3 over the power in bins 1, 2, 4, 5 and 6 (0 to 5 MHz, DC left out) |
| gain_counts_per_mv | code amplitude at bin 3 (2 abs(X3) / 256, counts) over the rail tone's 30 mV amplitude, a magnitude |
| hd2_dbc | power in bin 6 over the power in bin 3 |
| mean_steps | mean code over the record |
| record_start_ns | time of the record's first clock |

A record that is missing, empty or garbled, too short, broken by a gap, not valid, inconsistent between phase and code, or preceded by a bit that never toggled makes the script exit with status 1 and a message, and no figure is printed.

## 2 Why the circular difference

The code is the linear first difference of the quantised phase, so a plain DFT of 256 codes carries the fractional phase left at the two ends of the record as a constant in every bin. After the line is removed, the remaining phase is periodic over the record apart from the quantisation error, and its circular difference has exactly the (1 - z^-1) shaped spectrum. A total advance that is not a whole number of steps then adds nothing.

## 3 Results on the ideal quantiser

The test records come from an ideal closed-form quantiser (tests/cases/ideal_quantiser.py). The ring phase is the closed-form integral of 80 MHz plus -1.25 GHz/V times a 30 mV tone at exactly 2.34375 MHz, in sixteenths of a turn, floored and sampled every 5 ns. The unquantised gain is 16 |K| T sinc(f T), 0.09998 counts/mV. These figures are from that model, not from the schematic, and were made by `PYTHONPATH=python python3 -m pytest tests/test_sndr.py` and by `SIGNOFF_DIR=tests/cases/sndr/on_bin PYTHONPATH=python python3 -m liaripple.sndr`.

The table below compares the method with a plain FFT of the 256 codes.

| Record | This method | Plain FFT of the code |
|---|---|---|
| committed record (tests/cases/sndr/on_bin), start at 1234.37 steps | 50.34 dB, gain 0.100006 counts/mV | |
| 64 start phases, mean SNDR | 51.55 dB | 47.99 dB |
| 64 start phases, lowest tenth | 49.20 dB | 45.84 dB |
| 32 start phases, mean in-band noise against white shaped noise (3.2e-5 counts^2) | within 1 dB | more than 2 dB above the method |
| tone at 2.34 MHz instead of bin 3 (tests/cases/sndr/off_bin) | 42.60 dB | |

The mean and the lowest tenth agree with the budget of the architecture, section 4.2 (51.5 dB and 48.8 dB for the quantisation term at 0.10 counts/mV). The tone off its bin leaks into the band and reads 8 dB worse, which confirms that the tone must sit exactly on bin 3.

## 4 Tests

The tests (tests/test_sndr.py) use unquantised records with a known answer and the committed records of the generator. The added error of the known-answer test is a cosine at bin 4 less a cosine at bin 5. It is orthogonal to the line and to every fitted tone, so it passes the fit untouched and the SNDR is known in closed form to 1e-9 dB. Changed copies of the measurement, each with one slip, were run against the tests, and every slip was caught. The slips were the code amplitude without its factor 2, the rail tone taken as 60 mV, the line added instead of subtracted, the mean subtracted instead of the line, the line fitted without the tone, the linear instead of the circular difference, bin 6 left out of the noise, and the toggle and gap checks removed.
