# ==============================================================================
# test_differential.py : measurements of the two-ring revision
# ==============================================================================

import math
import pathlib
import subprocess

import numpy as np
import pytest

from liaripple import (diff_bench, diff_noise, diff_report, diff_sndr, diff_startup, diff_tuning, noise,
                       sndr, startup, tuning)
from liaripple.records import RecordError

ROOT = pathlib.Path(__file__).resolve().parents[1]

CLOCK_PS   = 5000
FIRST_PS   = 10_035
CLOCKS     = 300
CENTRE_HZ  = 80e6
TONE_HZ    = 200e6 * 3 / 256
TONE_STEPS = 1.5
SUPPLY     = 1.2
STEPS      = 16


# ------------------------------------------------------------------------------
# Two closed-form rings
# ------------------------------------------------------------------------------

def ring_phase(time_s, sign, start, second=0.0):
    """Phase in steps: a line, the tone with the ring's sign, and a second
    harmonic of the same sign in both rings unless given otherwise."""
    angle = 2 * np.pi * TONE_HZ * time_s
    return (start + STEPS * CENTRE_HZ * time_s + sign * TONE_STEPS * np.sin(angle)
            + second * np.sin(2 * angle))


def thermometer(position):
    return sum(1 << ((position - i) % STEPS) for i in range(8))


def write_case(folder, second_a=0.0, second_b=0.0, swap_code=False, rail_tone_mv=30.0):
    folder = pathlib.Path(folder)
    time_ps = FIRST_PS + CLOCK_PS * np.arange(CLOCKS)
    rings = {}
    lines = ["# time_ps ph_a ph_b phase_a phase_b code_a code_b phase code valid rejected"]
    for ring, sign, start, second in (("a", -1, 1234.37, second_a), ("b", +1, 77.81, second_b)):
        whole = np.floor(ring_phase(time_ps * 1e-12, sign, start, second)).astype(np.int64)
        before = int(np.floor(ring_phase((time_ps[0] - CLOCK_PS) * 1e-12, sign, start, second)))
        rings[ring] = (whole, np.diff(np.concatenate(([before], whole))))
    for index, t in enumerate(time_ps):
        pa, ca = int(rings["a"][0][index]), int(rings["a"][1][index])
        pb, cb = int(rings["b"][0][index]), int(rings["b"][1][index])
        code = cb - ca if swap_code else ca - cb
        lines.append(f"{t} {thermometer(pa % STEPS):04x} {thermometer(pb % STEPS):04x} {pa % 65536} "
                     f"{pb % 65536} {ca} {cb} {(pa - pb) % 65536} {code} 1 0")
    (folder / diff_sndr.RECORD).write_text("\n".join(lines) + "\n")

    t = np.arange(0, (time_ps[-1] + 20_000) * 1e-12, 20e-12)
    columns = [t]
    for sign, start, second in ((-1, 1234.37, second_a), (+1, 77.81, second_b)):
        columns.append(SUPPLY / 2 * (1 + np.sin(2 * np.pi * ring_phase(t, sign, start, second) / STEPS)))
    text = ["time xdut.pa0 xdut.pb0"] + [" ".join(f"{v:.12e}" for v in row) for row in zip(*columns)]
    (folder / diff_sndr.RINGS).write_text("\n".join(text) + "\n")
    return folder


def code_ratio_db(second):
    """HD2 of the code for a second harmonic of this size in the difference."""
    return 20 * np.log10(second / TONE_STEPS * np.sin(6 * np.pi / 256) / np.sin(3 * np.pi / 256))


# ------------------------------------------------------------------------------
# Conversion record
# ------------------------------------------------------------------------------

def test_gain_doubles_and_rings_agree(tmp_path):
    figures = diff_sndr.measure(write_case(tmp_path), 30.0, SUPPLY)
    tone_counts = TONE_STEPS * 2 * np.sin(np.pi * 3 / 256)
    assert figures["gain_a_counts_per_mv"] == pytest.approx(tone_counts / 30, rel=0.02)
    assert figures["gain_b_counts_per_mv"] == pytest.approx(tone_counts / 30, rel=0.02)
    assert figures["gain_counts_per_mv"] == pytest.approx(2 * tone_counts / 30, rel=0.02)
    assert figures["mean_steps_a"] == pytest.approx(STEPS * CENTRE_HZ * 5e-9, abs=0.02)
    assert figures["rejected_words"] == 0
    assert figures["sndr_db"] > figures["sndr_a_db"] + 1.5


def test_gain_divides_by_the_rail_tone(tmp_path):
    folder = write_case(tmp_path)
    assert (diff_sndr.measure(folder, 15.0, SUPPLY)["gain_counts_per_mv"]
            == pytest.approx(2 * diff_sndr.measure(folder, 30.0, SUPPLY)["gain_counts_per_mv"]))


def test_even_order_cancels_in_the_phases(tmp_path):
    figures = diff_sndr.measure(write_case(tmp_path, second_a=0.05, second_b=0.05), 30.0, SUPPLY)
    assert figures["phase_hd2_dbc"] < -70


def test_opposite_second_harmonic_is_read(tmp_path):
    figures = diff_sndr.measure(write_case(tmp_path, second_a=0.05, second_b=-0.05), 30.0, SUPPLY)
    assert figures["phase_hd2_dbc"] == pytest.approx(code_ratio_db(0.05), abs=0.2)


def test_one_sided_second_harmonic_is_half(tmp_path):
    figures = diff_sndr.measure(write_case(tmp_path, second_a=0.1), 30.0, SUPPLY)
    assert figures["phase_hd2_dbc"] == pytest.approx(code_ratio_db(0.05), abs=0.2)


def test_reversed_difference_fails(tmp_path):
    with pytest.raises(RecordError, match="code_a - code_b"):
        diff_sndr.measure(write_case(tmp_path, swap_code=True), 30.0, SUPPLY)


@pytest.mark.parametrize("change, message", [
    (lambda line: line.replace(" 1 0", " 1"), "fields"),
    (lambda line: line.replace(" 1 0", " 1 x"), "not a number"),
    (lambda line: line.replace(" 1 0", " 2 0"), "out of range"),
])
def test_garbled_record_fails(tmp_path, change, message):
    folder = write_case(tmp_path)
    lines = (folder / diff_sndr.RECORD).read_text().splitlines()
    lines[100] = change(lines[100])
    (folder / diff_sndr.RECORD).write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match=message):
        diff_sndr.measure(folder, 30.0, SUPPLY)


@pytest.mark.parametrize("name", [diff_sndr.RECORD, diff_sndr.RINGS])
def test_missing_file_fails(tmp_path, name):
    folder = write_case(tmp_path)
    (folder / name).unlink()
    with pytest.raises(RecordError):
        diff_sndr.measure(folder, 30.0, SUPPLY)


def test_short_ring_record_fails(tmp_path):
    folder = write_case(tmp_path)
    lines = (folder / diff_sndr.RINGS).read_text().splitlines()
    (folder / diff_sndr.RINGS).write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(RecordError, match="short of the record"):
        diff_sndr.measure(folder, 30.0, SUPPLY)


# ------------------------------------------------------------------------------
# Metered top netlist
# ------------------------------------------------------------------------------

TOP = """* top
.subckt liaripple_diff rail gnd en vdda vssa
xin  rail vg vb en vdda vssa ripple_input
xring ictl ifloor en
+     p0 p1 vdda vssa diff_ring
xw   vg vssa cparasitic c=5f
.ends liaripple_diff
"""


def test_meters_every_supplied_block():
    text, names = diff_bench.metered_top(TOP)
    assert names == ["xin", "xring"]
    assert "vm_xin vdda vdda_xin 0" in text
    assert "xring ictl ifloor en p0 p1 vdda_xring vssa diff_ring" in text
    assert "xw   vg vssa cparasitic c=5f" in text
    assert text.count("vdda_") == 4


@pytest.mark.parametrize("top, message", [
    (TOP.replace(".ends liaripple_diff", ""), "no whole subcircuit"),
    (TOP.replace(" en vdda vssa\n", " en vssa\n", 1), "not a port"),
    (TOP.replace("vdda vssa ripple", "vddx vssa ripple").replace("p1 vdda", "p1 vddx"), "no instance"),
])
def test_unmeterable_top_fails(top, message):
    with pytest.raises(RecordError, match=message):
        diff_bench.metered_top(top)


def test_top_netlist_is_metered():
    _, names = diff_bench.metered_top((ROOT / "cells" / "liaripple_diff.spice").read_text())
    assert {"xring_a", "xring_b", "xbank_a", "xbank_b"} <= set(names)


# ------------------------------------------------------------------------------
# Tuning
# ------------------------------------------------------------------------------

def curve(k1=-0.6e9, k2=0.0, k3=0.0, centre=80e6, common=0.0, lock=1.0):
    """Measured points of two rings tuning in opposite directions."""
    measured = {}
    for key in diff_tuning.LEVELS:
        v = key[0] * 1e-3
        c = key[1] * 1e-3
        shift = lock if abs(key[0]) == 1 else 1.0
        fa = centre + shift * k1 * v + k2 * v ** 2 + k3 * v ** 3 + common * c
        fb = centre - shift * k1 * v + k2 * v ** 2 - k3 * v ** 3 + 0.5 * common * c
        measured[key] = (fa, fb, v)
    return measured


def test_tuning_known_answer():
    figures = diff_tuning.figures(curve(k2=2e9))
    gain = STEPS * 5e-9 * 0.6e9 * 1e-3
    assert figures["a_gain_counts_per_mv"] == pytest.approx(gain)
    assert figures["code_gain_counts_per_mv"] == pytest.approx(2 * gain)
    assert figures["a_k2_over_k1"] == pytest.approx(2e9 / -0.6e9)
    assert abs(figures["code_k2_over_k1"]) < 1e-6
    assert figures["a_centre_steps"] == pytest.approx(6.4)
    assert figures["a_m_per_mv"] == pytest.approx(gain / 6.4)
    assert figures["step_gain_error_pct"] == pytest.approx(0, abs=1e-6)


def test_odd_order_survives_the_difference():
    figures = diff_tuning.figures(curve(k3=-5e10))
    assert figures["code_k3_over_k1"] == pytest.approx(-5e10 / -0.6e9)


def test_range_picks_either_ring():
    low_a = diff_tuning.figures(curve(k1=-0.6e9))
    low_b = diff_tuning.figures(curve(k1=0.6e9))
    assert low_a["steps_min"] == pytest.approx(low_b["steps_min"])
    assert low_a["a_steps_min"] == pytest.approx(low_b["b_steps_min"])
    assert low_a["steps_min"] == pytest.approx(tuning.steps(80e6 - 0.6e9 * 0.08))
    assert low_a["margin_high_steps"] == pytest.approx(15 - tuning.steps(80e6 + 0.6e9 * 0.08))


def test_common_mode_rejection_known_answer():
    figures = diff_tuning.figures(curve(common=0.6e9))
    assert figures["common_mode_rejection_db"] == pytest.approx(20 * math.log10(2 / 0.5))


def test_locked_rings_show_in_the_step():
    figures = diff_tuning.figures(curve(lock=0.5))
    assert figures["step_gain_error_pct"] == pytest.approx(-50, abs=1)


def test_rings_tuning_alike_fail():
    measured = curve()
    measured = {key: (fa, fa, v) for key, (fa, fb, v) in measured.items()}
    with pytest.raises(RecordError):
        diff_tuning.figures(measured)


def test_missing_level_fails():
    measured = curve()
    del measured[(0, 80)]
    with pytest.raises(RecordError, match="no point"):
        diff_tuning.figures(measured)


def test_source_levels_split_differential_and_common_mode():
    t = np.arange(0, 500e-9, 1e-9)
    rail = np.where(t < 100e-9, 1.2, np.where(t < 200e-9, 1.28, np.where(t < 300e-9, 1.12, 1.28)))
    gnd = np.where(t < 300e-9, 0.0, 0.08)
    rail[100] = rail[200] = rail[300] = 1.5
    found = diff_tuning.source_levels(t, rail, gnd, expected=((0, 0), (80, 0), (-80, 0), (0, 80)))
    assert set(found) == {(0, 0), (80, 0), (-80, 0), (0, 80)}


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def scenario_columns(late_ring):
    t = np.arange(0, 200e-9, 0.1e-9)
    columns = {}
    for n in range(1, 5):
        columns[f"s{n}_vdda"] = np.clip(t / 20e-9, 0, 1) * SUPPLY
        columns[f"s{n}_rail"] = np.clip(t / 20e-9, 0, 1) * SUPPLY
        for ring in ("a", "b"):
            begin = 80e-9 if (ring == late_ring and n == 2) else 40e-9
            for k in range(16):
                running = t >= begin
                wave = SUPPLY / 2 * (1 + np.sign(np.sin(2 * np.pi * 80e6 * (t - begin) - k * np.pi / 8)))
                columns[f"xs{n}.p{ring}{k}"] = np.where(running, wave, 0.0)
    return t, columns


@pytest.mark.parametrize("late", ["a", "b"])
def test_startup_worst_of_both_rings(late):
    t, columns = scenario_columns(late)
    seconds, (ring, name) = diff_startup.worst(diff_startup.results(t, columns))
    assert ring == late and name == "s2"
    assert seconds == pytest.approx(60e-9 + 0.5 / 80e6, abs=0.3e-9)


def test_stalled_ring_fails():
    t, columns = scenario_columns("a")
    columns["xs3.pb5"] = np.zeros_like(t)
    with pytest.raises(startup.StartupError, match="ring b in s3"):
        diff_startup.worst(diff_startup.results(t, columns))


# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

def test_difference_logic(tmp_path):
    image = tmp_path / "tb.vvp"
    sources = [ROOT / "rtl" / "liaripple_logic.sv", ROOT / "rtl" / "liaripple_diff_logic.sv",
               ROOT / "tests" / "logic" / "liaripple_diff_logic_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert int(figures["failures"]) == 0
    assert int(figures["checks"]) > 1000
    assert int(figures["negative_codes"]) > 100
    assert int(figures["rejected_codes"]) > 0


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def flat(level, points=60):
    f = np.logspace(4.7, 7, points)
    return f, np.full(points, level)


def test_noise_counts_the_ring_twice():
    transfer = (np.logspace(4.7, 7, 60), np.full(60, 1.0), np.full(60, 2e-4), np.full(60, 1.5))
    parts, _ = diff_noise.estimate(flat(1e-9), flat(2e-9), flat(3e-12), transfer)
    single, _ = noise.estimate(flat(1e-9), flat(2e-9), flat(3e-12), transfer)
    assert parts["ring"] == pytest.approx(2 * single["ring"])
    assert parts["transconductor"] == pytest.approx(single["transconductor"])
    width = 5e6 - 0.1e6
    assert parts["ring"] == pytest.approx(2 * (3e-12) ** 2 * width / (1.5 * 2e-4) ** 2)


def test_noise_without_transfer_fails():
    transfer = (np.logspace(4.7, 7, 60), np.full(60, 1.0), np.zeros(60), np.full(60, 1.5))
    with pytest.raises(RecordError):
        diff_noise.estimate(flat(1e-9), flat(2e-9), flat(3e-12), transfer)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def run_tree(tmp_path, small_gain=0.118, lever_sndr=47.2, lever_seconds=900.0):
    spec = tmp_path / "spec"
    for bench, run, text in (
            ("sndr", "tt", "sndr_db = 47.5\ngain_counts_per_mv = 0.12\nrun_seconds = 1200.0\n"),
            ("sndr", "slow", "sndr_db = 45.0\ngain_counts_per_mv = 0.10\nrun_seconds = 1500.0\n"),
            ("sndr_small", "tt", f"gain_counts_per_mv = {small_gain}\n"),
            ("sndr_levers", "tt", f"sndr_db = {lever_sndr}\nrun_seconds = {lever_seconds}\n"),
            ("tuning", "tt", "tuning: a level\n")):
        folder = spec / bench / run
        folder.mkdir(parents=True)
        (folder / ("command.log" if bench.startswith("sndr") else "post.log")).write_text(text)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nsndr_typical,tt,47.5,dB,schematic\n")
    (spec / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                                   "|---|---|---|---|---|---|---|---|\n")
    return spec


def test_report_comparisons_known_answer(tmp_path):
    runs, failures = diff_report.read_runs(run_tree(tmp_path))
    assert diff_report.small_record(runs)["tt"] == pytest.approx(100 * (0.118 / 0.12 - 1))
    saved, moved, keep = diff_report.levers(runs)["tt"]
    assert saved == pytest.approx(25) and moved == pytest.approx(-0.3) and keep
    assert failures == {("tuning", "tt"): "tuning: a level"}


@pytest.mark.parametrize("lever_sndr, lever_seconds", [(46.9, 900.0), (47.5, 1300.0)])
def test_lever_refused_when_it_moves_or_slows(tmp_path, lever_sndr, lever_seconds):
    runs, _ = diff_report.read_runs(run_tree(tmp_path, lever_sndr=lever_sndr, lever_seconds=lever_seconds))
    assert not diff_report.levers(runs)["tt"][2]


def test_report_names_failed_runs(tmp_path):
    text = diff_report.report([run_tree(tmp_path), tmp_path / "records" / "spec"], "make differential",
                              "commit 0000000")
    assert "47.5 (tt)" in text
    assert "tuning: a level" in text
    assert "not run" in text


@pytest.mark.parametrize("damage", ["values", "table", "garbled"])
def test_report_without_signoff_tables_fails(tmp_path, damage):
    spec = run_tree(tmp_path)
    if damage == "values":
        (spec / "values.csv").unlink()
    elif damage == "table":
        (spec / "table.md").unlink()
    else:
        (spec / "values.csv").write_text("row,where,value\nsndr_typical,tt,lots\n")
    with pytest.raises(RecordError):
        diff_report.report([spec], "make differential", "commit 0000000")


def test_report_labels_from_the_start_of_each_part(tmp_path):
    rows, records = tmp_path / "rows.revision", tmp_path / "records.revision"
    rows.write_text("commit 1111111\n")
    records.write_text("commit 2222222 with uncommitted changes\n")
    assert diff_report.read_labels([rows, rows]) == "commit 1111111"
    assert diff_report.read_labels([rows, records]) == \
        "commit 1111111 and commit 2222222 with uncommitted changes"


@pytest.mark.parametrize("content", [None, "", "c3c8e98\n"])
def test_report_without_a_label_fails(tmp_path, content):
    label = tmp_path / "all.revision"
    if content is not None:
        label.write_text(content)
    with pytest.raises(RecordError):
        diff_report.read_labels([label])
    assert diff_report.main([str(tmp_path / "out.rst"), "make differential", str(run_tree(tmp_path)),
                             "--revision", str(label)]) == 1
    assert not (tmp_path / "out.rst").exists()


def test_report_later_part_replaces_a_run_and_keeps_the_failure(tmp_path):
    first = run_tree(tmp_path / "all")
    rerun = tmp_path / "tuning" / "spec"
    folder = rerun / "tuning" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("steps_min = 2.5\n")
    (rerun / "values.csv").write_text("row,where,value,unit,netlist\nring_steps_low,tt,2.5,steps,schematic\n")
    (rerun / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                                    "|---|---|---|---|---|---|---|---|\n")
    parts, runs, failures = diff_report.gather([first, rerun])
    assert list(parts) == ["all", "tuning"]
    assert runs["tuning"]["tt"] == {"steps_min": 2.5, "part": "tuning"}
    assert failures == {("all", "tuning", "tt"): "tuning: a level"}
    text = diff_report.report([first, rerun], "make differential", "commit 0000000")
    assert "47.5 (tt)" in text and "2.5 (tt)" in text
    assert "parts: all, tuning" in text


def test_report_of_one_part_leaves_out_what_it_did_not_run(tmp_path):
    spec = tmp_path / "tuning" / "spec"
    folder = spec / "tuning" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("steps_min = 2.5\ncode_k2_over_k1 = 0.127\n")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nring_steps_low,tt,2.5,steps,schematic\n")
    (spec / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                                   "|---|---|---|---|---|---|---|---|\n")
    text = diff_report.report([spec], "make differential-tuning", "commit 0000000")
    assert "0.127" in text and "2.5 (tt)" in text
    assert "sndr_typical          43 min" in text and "not run in these parts" in text
    assert "Not run in these parts." in text and "Neither record ran in these parts." in text
    assert "No run failed." in text
