# ==============================================================================
# test_sndr.py : SNDR and gain measurement on ideal quantiser records
# ==============================================================================

import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))

import ideal_quantiser as ideal  # noqa: E402
from liaripple import sndr  # noqa: E402

ROOT_DECK = ROOT / "benches" / "sndr.sp"
N = sndr.LENGTH
OMEGA = 2 * np.pi / N
TONE_MV = ideal.AMPLITUDE_V * 1000
CONVERGED_LOG = "Note: Dynamic gmin stepping completed\n\nInitial Transient Solution\n"


def window_of(rows):
    time = np.array([row[0] for row in rows])
    phase = np.array([row[2] for row in rows])
    code = np.array([row[3] for row in rows])
    first = int(np.nonzero(time >= sndr.START_PS)[0][0])
    return phase[first:first + N], code[first:first + N]


def figures_of_rows(rows):
    phase, code = window_of(rows)
    return sndr.figures_of(sndr.shaped_spectrum(sndr.unwrap(phase, code)), TONE_MV)


def in_band_noise(spectrum):
    power = np.abs(spectrum) ** 2
    return 2 * power[list(sndr.NOISE_BINS)].sum() / N ** 2


def run_main(folder):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    if folder is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "liaripple.sndr"], env=environment,
                          capture_output=True, text=True, timeout=60)


def run_folder(folder, case="on_bin", written=TONE_MV, printed_mv=TONE_MV):
    """A run folder as the deck leaves it, with a case's record."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "sndr" / case / "phase.txt", folder / "phase.txt")
    (folder / "run.log").write_text(CONVERGED_LOG + f"power_mw = 0.95\nrail_tone_mv = {printed_mv:g}\n")
    (folder / "rail_tone.txt").write_text(f"rail_tone_mv = {written:g}\n")
    return folder


def printed(text):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines())}


# ------------------------------------------------------------------------------
# Known answers on unquantised phase
# ------------------------------------------------------------------------------

# The added error, cos at bin 4 less cos at bin 5, is orthogonal to the line
# and to every fitted tone, so it passes the fit untouched.
def unquantised(tone=40.0, error=0.05, slope=6.4, start=17.3, sign=1.0):
    n = np.arange(N)
    return (start + slope * n + sign * tone * np.sin(3 * OMEGA * n + 0.7)
            + error * (np.cos(4 * OMEGA * n) - np.cos(5 * OMEGA * n)))


def known_sndr_db(tone=40.0, error=0.05):
    signal = tone ** 2 * np.sin(3 * OMEGA / 2) ** 2
    noise = error ** 2 * (np.sin(4 * OMEGA / 2) ** 2 + np.sin(5 * OMEGA / 2) ** 2)
    return 10 * np.log10(signal / noise)


def test_known_sndr():
    found = sndr.figures_of(sndr.shaped_spectrum(unquantised()), TONE_MV)
    assert found["sndr_db"] == pytest.approx(known_sndr_db(), abs=1e-9)


def test_known_gain():
    found = sndr.figures_of(sndr.shaped_spectrum(unquantised(tone=40.0)), TONE_MV)
    code_amplitude = 2 * 40.0 * np.sin(3 * OMEGA / 2)
    assert found["gain_counts_per_mv"] == pytest.approx(code_amplitude / 30.0, rel=1e-6)


def test_gain_divides_by_the_rail_tone():
    spectrum = sndr.shaped_spectrum(unquantised(tone=40.0))
    full = sndr.figures_of(spectrum, 30.0)
    half = sndr.figures_of(spectrum, 15.0)
    assert half["gain_counts_per_mv"] == pytest.approx(2 * full["gain_counts_per_mv"], rel=1e-12)
    assert half["sndr_db"] == full["sndr_db"]


def test_gain_of_closed_form_ring():
    time_s = (sndr.START_PS + sndr.CLOCK_PS * np.arange(N)) * 1e-12
    found = sndr.figures_of(sndr.shaped_spectrum(ideal.ring_steps(time_s)), TONE_MV)
    assert found["gain_counts_per_mv"] == pytest.approx(ideal.expected_gain(), rel=1e-6)
    assert ideal.expected_gain() == pytest.approx(0.1, rel=1e-3)


def test_factor_two_and_sign():
    base = sndr.figures_of(sndr.shaped_spectrum(unquantised(tone=40.0, error=0.05)), TONE_MV)
    double_tone = sndr.figures_of(sndr.shaped_spectrum(unquantised(tone=80.0, error=0.05)), TONE_MV)
    double_error = sndr.figures_of(sndr.shaped_spectrum(unquantised(tone=40.0, error=0.10)), TONE_MV)
    inverted = sndr.figures_of(sndr.shaped_spectrum(unquantised(tone=40.0, error=0.05, sign=-1.0)), TONE_MV)
    assert double_tone["gain_counts_per_mv"] == pytest.approx(2 * base["gain_counts_per_mv"], rel=1e-9)
    assert base["sndr_db"] - double_error["sndr_db"] == pytest.approx(20 * np.log10(2), abs=1e-9)
    assert inverted["gain_counts_per_mv"] == pytest.approx(base["gain_counts_per_mv"], rel=1e-9)
    assert inverted["gain_counts_per_mv"] > 0
    assert inverted["sndr_db"] == pytest.approx(base["sndr_db"], abs=1e-9)


def test_total_advance_not_whole_steps():
    for slope in (6.0, 6.4, 6.4 + 0.37 / N, 9.99):
        found = sndr.figures_of(sndr.shaped_spectrum(unquantised(slope=slope)), TONE_MV)
        assert found["sndr_db"] == pytest.approx(known_sndr_db(), abs=1e-6)


# ------------------------------------------------------------------------------
# Ideal quantiser
# ------------------------------------------------------------------------------

def test_committed_on_bin_record():
    found = sndr.measure(CASES / "sndr" / "on_bin" / "phase.txt", TONE_MV)
    assert found["record_start_ns"] == pytest.approx(200.035)
    assert found["mean_steps"] == pytest.approx(16 * ideal.CENTRE_HZ * 5e-9, abs=0.02)
    assert found["gain_counts_per_mv"] == pytest.approx(ideal.expected_gain(), rel=0.01)
    assert 45 < found["sndr_db"] < 56
    assert found["sndr_db"] == pytest.approx(figures_of_rows(ideal.record_rows())["sndr_db"], abs=1e-9)


def test_shaped_noise_over_start_phases():
    """Mean in-band noise against white shaped quantisation noise, and DR3."""
    theory = 2 / 12 * sum(4 * np.sin(OMEGA * k / 2) ** 2 for k in sndr.NOISE_BINS) / N
    assert theory == pytest.approx(3.2e-5, rel=0.01)
    method, plain, worse = [], [], 0
    for draw in range(32):
        phase, code = window_of(ideal.record_rows(start=1000.013 + draw / 32))
        shaped = sndr.shaped_spectrum(sndr.unwrap(phase, code))
        direct = np.fft.fft(code)
        method.append(in_band_noise(shaped))
        plain.append(in_band_noise(direct))
        worse += sndr.figures_of(direct, TONE_MV)["sndr_db"] < sndr.figures_of(shaped, TONE_MV)["sndr_db"]
    assert 10 * np.log10(np.mean(method) / theory) == pytest.approx(0, abs=1.0)
    assert 10 * np.log10(np.mean(plain) / np.mean(method)) > 2.0
    assert worse >= 28


def test_tone_off_its_bin_reads_worse():
    on_bin = sndr.measure(CASES / "sndr" / "on_bin" / "phase.txt", TONE_MV)
    off_bin = sndr.measure(CASES / "sndr" / "off_bin" / "phase.txt", TONE_MV)
    assert off_bin["sndr_db"] < on_bin["sndr_db"] - 5
    assert off_bin["sndr_db"] < 45


def test_phase_wrap_inside_the_window():
    plain = ideal.record_rows()
    shifted = ideal.record_rows(start=ideal.START_STEPS + 16 * 3954)
    phase, _ = window_of(shifted)
    assert np.any(np.diff(phase) < 0)
    assert figures_of_rows(shifted) == pytest.approx(figures_of_rows(plain), rel=1e-9)


def test_reversed_difference_is_caught():
    phase, code = window_of(ideal.record_rows())
    with pytest.raises(sndr.SndrError, match="does not match"):
        sndr.unwrap(phase, (16 - code) % 16)


# ------------------------------------------------------------------------------
# Records that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("short", "256 needed"),
    ("gap", "not consecutive"),
    ("garbled", "fields"),
    ("stuck_bit", r"\[11\] never toggled"),
    ("code_zero", "code 0 at 500.035 ns"),
])
def test_bad_records_fail(tmp_path, case, message):
    with pytest.raises(sndr.SndrError, match=message):
        sndr.measure(CASES / "sndr" / case / "phase.txt", TONE_MV)
    result = run_main(run_folder(tmp_path, case))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sndr:" in result.stderr


def test_missing_and_empty_records(tmp_path):
    assert run_main(None).returncode != 0
    assert run_main(tmp_path).returncode != 0
    run_folder(tmp_path)
    (tmp_path / "phase.txt").write_text("# time_ps ph phase code valid rejected\n")
    result = run_main(tmp_path)
    assert result.returncode != 0 and "no records" in result.stderr


@pytest.mark.parametrize("change, message", [
    (lambda fields: fields[:2] + ["x12"] + fields[3:], "not a number"),
    (lambda fields: fields[:4] + ["0"] + fields[5:], "at 410.035 ns is not valid"),
    (lambda fields: fields[:5] + ["2"], "out of range"),
    (lambda fields: fields[:5], "5 fields, 6 expected"),
    (lambda fields: fields[:3] + ["0"] + fields[4:], "code 0"),
    (lambda fields: fields[:3] + [str((int(fields[3]) + 1) % 16)] + fields[4:], "does not match"),
    (lambda fields: [str(int(fields[0]) - 10_000)] + fields[1:], "time does not increase"),
])
def test_altered_line_fails(tmp_path, change, message):
    lines = (CASES / "sndr" / "on_bin" / "phase.txt").read_text().splitlines()
    fields = lines[2 + 80].split()
    lines[2 + 80] = " ".join(change(fields))
    (tmp_path / "phase.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(sndr.SndrError, match=message):
        sndr.measure(tmp_path / "phase.txt", TONE_MV)


def test_main_prints_figures(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "run.log").unlink()
    result = run_main(tmp_path)
    assert result.returncode != 0 and "run.log" in result.stderr
    run_folder(tmp_path)
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    found = printed(result.stdout)
    assert set(found) == set(sndr.PRINTED)
    assert found["gain_counts_per_mv"] == pytest.approx(0.1, rel=0.01)
    assert found["rejected_words"] == 0


def test_main_gain_follows_the_deck_tone(tmp_path):
    result = run_main(run_folder(tmp_path, written=15.0, printed_mv=15.0))
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["gain_counts_per_mv"] == pytest.approx(0.2, rel=0.01)


# ------------------------------------------------------------------------------
# Rejected words
# ------------------------------------------------------------------------------

def test_rejected_words_are_counted(tmp_path):
    on_bin = sndr.measure(CASES / "sndr" / "on_bin" / "phase.txt", TONE_MV)
    found = sndr.measure(CASES / "sndr" / "rejected" / "phase.txt", TONE_MV)
    assert found["rejected_words"] == 3
    assert on_bin["rejected_words"] == 0
    # The repeated advance leaves the phase on track, so three rejected words
    # cost well under the 24 dB of a held position (DR16).
    assert found["sndr_db"] == pytest.approx(on_bin["sndr_db"], abs=3.0)
    result = run_main(run_folder(tmp_path, "rejected"))
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["rejected_words"] == 3


def test_rejected_word_with_a_held_position_fails(tmp_path):
    """A rejected row whose phase was not moved on shows as code 0 or a mismatch."""
    lines = (CASES / "sndr" / "rejected" / "phase.txt").read_text().splitlines()
    number = next(i for i, line in enumerate(lines) if line.endswith(" 1 1"))
    fields = lines[number].split()
    previous = lines[number - 1].split()
    lines[number] = " ".join(fields[:2] + [previous[2], "0"] + fields[4:])
    (tmp_path / "phase.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(sndr.SndrError, match="code 0"):
        sndr.measure(tmp_path / "phase.txt", TONE_MV)


# ------------------------------------------------------------------------------
# Rail tone
# ------------------------------------------------------------------------------

def deck_measurement():
    """The sndr deck's tone parameters and control block, verbatim."""
    text = ROOT_DECK.read_text()
    parameters = re.findall(r"^\.(?:param|csparam) (?:fclk|ftone|tone)\b.*$", text, re.M)
    control = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert len(parameters) == 4 and control
    return "\n".join(parameters), control.group(0)


def test_deck_tone_reaches_the_measurement(tmp_path):
    """The sndr deck's own lines on a rail loaded to 90% of the source."""
    parameters, control = deck_measurement()
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "tone.sp").write_text(f"""rail tone of the sndr deck on a resistive rail
.param vdd = 1.2
.param vrail = 1.2
{parameters}
vdd      vdd_src   0  {{vdd}}
rdd      vdd_src   vdda  0.5
rload    vdda      0  1.2k
vrail    rail_src  0  sin({{vrail}} {{tone}} {{ftone}})
rrail    rail_src  rail  1
vsink    sink      0  {{vrail}}
rsink    rail      sink  9
{control}
.end
""")
    result = subprocess.run(["ngspice", "-b", "tone.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    (tmp_path / "run.log").write_text(result.stdout)
    deck_mv = float(re.search(r"^rail_tone_mv = (\S+)$", result.stdout, re.M).group(1))
    assert deck_mv == pytest.approx(0.9 * TONE_MV, rel=1e-3)
    assert sndr.read_rail_tone(tmp_path) == deck_mv


@pytest.mark.parametrize("written, printed_mv, message", [
    (30.0, 29.0, "differs"),
    (29.0, 30.0, "differs"),
    (0.0, 0.0, "not a tone"),
    (float("nan"), float("nan"), "not a tone"),
])
def test_rail_tones_that_must_fail(tmp_path, written, printed_mv, message):
    folder = run_folder(tmp_path, written=written, printed_mv=printed_mv)
    with pytest.raises(sndr.SndrError, match=message):
        sndr.read_rail_tone(folder)
    result = run_main(folder)
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "rail_tone.txt").unlink(), "rail_tone.txt is missing"),
    (lambda folder: (folder / "rail_tone.txt").write_text(""), "0 lines"),
    (lambda folder: (folder / "rail_tone.txt").write_text("rail_tone_mv = 3o\n"), "not a number"),
    (lambda folder: (folder / "run.log").write_text(CONVERGED_LOG), "run.log holds 0 lines"),
    (lambda folder: (folder / "run.log").write_text(CONVERGED_LOG + "rail_tone_mv = 30\n" * 2),
     "run.log holds 2 lines"),
])
def test_missing_rail_tone_fails(tmp_path, damage, message):
    folder = run_folder(tmp_path)
    damage(folder)
    with pytest.raises(sndr.SndrError, match=message):
        sndr.read_rail_tone(folder)
    result = run_main(folder)
    assert result.returncode != 0 and result.stdout == "" and "sndr:" in result.stderr


def test_cases_are_current(tmp_path):
    ideal.write_cases(tmp_path)
    for folder in sorted(tmp_path.iterdir()):
        committed = CASES / "sndr" / folder.name / "phase.txt"
        assert committed.read_text() == (folder / "phase.txt").read_text(), folder.name
