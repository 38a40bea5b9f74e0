# ==============================================================================
# test_sndr_bench.py : sndr bench on a stand-in simulator
# ==============================================================================

import math
import os
import pathlib
import subprocess
import sys

import pytest

from liaripple import model_bench, sndr, sndr_bench

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "sndr" / "on_bin" / "phase.txt"

DECK_LOG = """Initial Transient Solution
vdd_current         =  -7.650000e-04 from=  2.000000e-07 to=  1.480000e-06
vdd_level           =  1.200000e+00 from=  2.000000e-07 to=  1.480000e-06
power_mw = 0.918
rail_tone_mv = 30
"""


def stand_in(folder, log=DECK_LOG, status=0, case=CASE):
    """A folder holding an ngspice that leaves the deck's outputs behind."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "log.txt").write_text(log)
    script = folder / "ngspice"
    script.write_text(f"""#!/bin/sh
cp {case} phase.txt
echo "rail_tone_mv = 30" > rail_tone.txt
cat {folder / "log.txt"}
exit {status}
""")
    script.chmod(0o755)
    return folder


def environment(tmp_path, seed):
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    (run / "header.spice").write_text("* tt\n")
    (run / "cells.spice").write_text("* cells\n")
    return {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(run / "header.spice"),
            "SIGNOFF_NETLIST": str(run / "cells.spice"), "SIGNOFF_SEED": seed}


def run_bench(tmp_path, seed, **deck):
    simulator = stand_in(tmp_path / "bin", **deck)
    environ = dict(os.environ, PYTHONPATH=str(ROOT / "python"),
                   PATH=f"{simulator}{os.pathsep}{os.environ['PATH']}", **environment(tmp_path, seed))
    return subprocess.run([sys.executable, "-m", "liaripple.sndr_bench"], env=environ, cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def printed(text):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines())}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("seed, expected", [("", False), (" ", False), ("1", True), ("12", True)])
def test_sample_is_told_by_its_seed(seed, expected):
    assert sndr_bench.is_sample({"SIGNOFF_SEED": seed}) is expected
    assert sndr_bench.is_sample({}) is False


def test_sample_prints_the_sndr_figures_alone(tmp_path):
    result = run_bench(tmp_path, "3")
    assert result.returncode == 0, result.stderr
    found = printed(result.stdout)
    assert set(found) == {"vdd_current", "vdd_level", "power_mw", "rail_tone_mv", *sndr.PRINTED}
    assert found["power_mw"] == 0.918 and found["vdd_current"] == -7.65e-4
    assert found["gain_counts_per_mv"] == pytest.approx(0.1, rel=0.01)
    assert not (tmp_path / "run" / "tuning").exists()


def test_corner_adds_the_model_comparison(tmp_path, monkeypatch, capsys):
    simulator = stand_in(tmp_path / "bin")
    monkeypatch.setenv("PATH", f"{simulator}{os.pathsep}{os.environ['PATH']}")
    replay = {name: 1 if form == "d" else 0.5 for name, form in model_bench.COMPARISON}
    seen = {}

    def corner_model(folder, header, netlist, options):
        seen["blocks"] = folder
        return "image", {"tone_v_1": 0.02}, "deviations", None

    def comparison(image, folder, record, parameters, deviations, recorded_gain):
        seen["gain"] = recorded_gain
        return replay

    monkeypatch.setattr(model_bench, "corner_model", corner_model)
    monkeypatch.setattr(model_bench, "comparison", comparison)
    assert sndr_bench.main(environment(tmp_path, "")) == 0
    found = printed(capsys.readouterr().out)
    assert {"sndr_db", "power_mw", "sndr_error_db", "replay_sndr_db"} <= set(found)
    assert seen["blocks"] == tmp_path / "run"
    assert seen["gain"] == pytest.approx(found["gain_counts_per_mv"], rel=1e-5)


@pytest.mark.parametrize("deck, message", [
    ({"status": 1}, "ngspice failed"),
    ({"log": DECK_LOG.replace("power_mw", "power")}, "lacks power_mw"),
    ({"log": DECK_LOG.replace("Initial Transient Solution", "")}, "no operating point"),
    ({"log": DECK_LOG.replace("rail_tone_mv = 30", "rail_tone_mv = 29")}, "differs"),
])
def test_failed_or_garbled_deck_fails(tmp_path, deck, message):
    result = run_bench(tmp_path, "1", **deck)
    assert result.returncode != 0 and result.stdout == ""
    assert message in result.stderr and result.stderr.startswith("sndr:")


@pytest.mark.parametrize("bench", ["sndr_bench", "model_bench"])
def test_missing_environment_fails(bench):
    environ = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    environ.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, "-m", f"liaripple.{bench}"], env=environ, cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr


# ------------------------------------------------------------------------------
# Model agreement
# ------------------------------------------------------------------------------

def test_sndr_error_known_answer():
    error, gain_db = model_bench.sndr_error_db(43.0, 42.5, 0.08, 0.1)
    assert gain_db == pytest.approx(20 * math.log10(0.8), abs=1e-12)
    assert error == pytest.approx(0.5 + 20 * math.log10(1.25), abs=1e-12)
    # a block-derived gain at half the recorded one costs 6 dB (DR11)
    error, _ = model_bench.sndr_error_db(43.0, 43.0, 0.05, 0.1)
    assert error == pytest.approx(6.0206, abs=1e-4)


def test_sndr_error_either_order():
    forward, gain_db = model_bench.sndr_error_db(43.0, 42.5, 0.08, 0.1)
    backward, reverse_db = model_bench.sndr_error_db(42.5, 43.0, 0.1, 0.08)
    assert forward == pytest.approx(backward, abs=1e-12)
    assert reverse_db == pytest.approx(-gain_db, abs=1e-12)


@pytest.mark.parametrize("values", [
    (43.0, 42.5, 0.0, 0.1),
    (43.0, 42.5, 0.08, -0.1),
    (43.0, 42.5, float("nan"), 0.1),
    (float("nan"), 42.5, 0.08, 0.1),
    (43.0, float("inf"), 0.08, 0.1),
])
def test_sndr_error_of_bad_figures_fails(values):
    with pytest.raises(model_bench.BenchError):
        model_bench.sndr_error_db(*values)
