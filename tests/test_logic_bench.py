# ==============================================================================
# test_logic_bench.py : tests of the logic bench and reset test
# ==============================================================================

import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from liaripple import logic

ROOT = pathlib.Path(__file__).resolve().parents[1]

MUTATIONS = ROOT / "tests" / "logic" / "mutations"
FAULT     = ROOT / "tests" / "faults" / "logic_majority_neighbour.patch"
COPIED    = ("rtl", "model", "python/liaripple", "tests/logic", "tests/faults")

CLEAN = """checks = 120
failures = 0
end of logic_bench
bench.sv:10: $finish called at 5000 (1ps)
"""


# ------------------------------------------------------------------------------
# Output parser
# ------------------------------------------------------------------------------

def test_figure_is_read():
    assert logic.read_figure(CLEAN, "failures", "end of logic_bench") == 0
    assert logic.read_figure(CLEAN.replace("failures = 0", "failures = 17"),
                             "failures", "end of logic_bench") == 17


@pytest.mark.parametrize("text, message", [
    ("checks = 120\nend of logic_bench\n", "no 'failures"),
    (CLEAN.replace("failures = 0", "failures = x"), "garbled"),
    (CLEAN.replace("failures = 0", "failures = -1"), "garbled"),
    (CLEAN.replace("failures = 0", "failures = 2.5"), "garbled"),
    (CLEAN.replace("failures = 0", "failures ="), "garbled"),
    (CLEAN.replace("failures = 0", "failures = 0 of 3"), "garbled"),
    (CLEAN.replace("failures = 0", "failures = 0\nfailures = 0"), "printed 2 times"),
    (CLEAN.replace("end of logic_bench\n", ""), "closing line"),
    (CLEAN.replace("failures = 0\nend of logic_bench", "end of logic_bench\nfailures = 0"), "before the figure"),
    (CLEAN.replace("failures = 0", "failures = 0\nchecks = 3"), "not the last figure"),
    ("", "no 'failures"),
])
def test_missing_or_garbled_output_fails(text, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.read_figure(text, "failures", "end of logic_bench")


def test_other_figure_names_are_not_taken():
    text = "failures_total = 0\nend of logic_bench\n"
    with pytest.raises(logic.LogicError, match="no 'failures"):
        logic.read_figure(text, "failures", "end of logic_bench")


# ------------------------------------------------------------------------------
# Runs that cannot complete
# ------------------------------------------------------------------------------

def test_unset_folder_fails(capsys):
    assert logic.main({}) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="missing"):
        logic.run_bench(logic.BENCHES[0], tmp_path, root=tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.LogicError, match="cannot run iverilog"):
        logic.run_bench(logic.BENCHES[1], tmp_path)


def test_failed_simulation_fails(tmp_path):
    bench = logic.BENCHES[0]
    broken = logic.Bench(bench.name, bench.sources, bench.figure,
                         (f"+model_params={tmp_path / 'absent.params'}",))
    with pytest.raises(logic.LogicError, match="vvp exited"):
        logic.run_bench(broken, tmp_path)


# ------------------------------------------------------------------------------
# Whole runs
# ------------------------------------------------------------------------------

def run_logic(root, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(root / "python"))
    result = subprocess.run([sys.executable, "-m", "liaripple.logic"], cwd=root, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M))
    assert result.stdout.splitlines() == [f"failures = {found['failures']}",
                                          f"unknown_outputs = {found['unknown_outputs']}"]
    return {name: int(value) for name, value in found.items()}


def patched_copy(folder, patch):
    for part in COPIED:
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, check=True, capture_output=True)
    return folder


def test_clean_run(tmp_path):
    assert run_logic(ROOT, tmp_path / "run") == {"failures": 0, "unknown_outputs": 0}
    log = (tmp_path / "run" / "logic_bench.log").read_text()
    assert int(re.search(r"^model_checks = (\d+)$", log, re.M).group(1)) > 9000
    assert int(re.search(r"^phase_wraps_model = (\d+)$", log, re.M).group(1)) >= 1


@pytest.mark.parametrize("patch", [
    MUTATIONS / "logic_accept_any_edge.patch",
    FAULT,
    MUTATIONS / "logic_advance_direction.patch",
], ids=lambda path: path.stem)
def test_mutation_fails_the_bench(tmp_path, patch):
    copy = patched_copy(tmp_path / "copy", patch)
    assert run_logic(copy, tmp_path / "run")["failures"] > 0


def test_unreset_register_fails_the_reset_test(tmp_path):
    copy = patched_copy(tmp_path / "copy", MUTATIONS / "logic_code_unreset.patch")
    assert run_logic(copy, tmp_path / "run")["unknown_outputs"] > 0


@pytest.mark.parametrize("patch", sorted(MUTATIONS.glob("*.patch")) + [FAULT], ids=lambda path: path.stem)
def test_patches_say_they_are_deliberate(patch):
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
