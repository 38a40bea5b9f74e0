# ==============================================================================
# test_sndr_states.py : start-state deck and its run
# ==============================================================================

import os
import subprocess
import sys

import pytest

from liaripple import sndr, sndr_states
from test_sndr_bench import ROOT, environment, printed, stand_in

LOW, HIGH = "0", "{vdd}"


# ------------------------------------------------------------------------------
# Start state
# ------------------------------------------------------------------------------

def test_first_state_holds_p0_to_p7_low():
    state = sndr_states.start_state(0)
    assert [state[f"p{k}"] for k in range(16)] == [LOW] * 8 + [HIGH] * 8


def test_state_rotates_and_wraps():
    state = sndr_states.start_state(6)
    assert [k for k in range(16) if state[f"p{k}"] == LOW] == [6, 7, 8, 9, 10, 11, 12, 13]
    state = sndr_states.start_state(12)
    assert [k for k in range(16) if state[f"p{k}"] == LOW] == [0, 1, 2, 3, 12, 13, 14, 15]


@pytest.mark.parametrize("start", [-1, 16])
def test_state_outside_the_ring_fails(start):
    with pytest.raises(sndr_states.StatesError, match="not a phase"):
        sndr_states.start_state(start)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_sndr_deck_is_rewritten():
    original = sndr_states.DECK.read_text()
    text = sndr_states.states_deck(original, 2)
    assert ".ic v(xdut.p0)={vdd} v(xdut.p1)={vdd} v(xdut.p2)=0" in text
    assert "v(xdut.p9)=0 v(xdut.p10)={vdd}" in text and "v(xdut.p15)={vdd}\n" in text
    assert "\ntran 10p 1560n\n" in text and "\n.options reltol=1e-4\n" in text
    assert "tran 20p" not in text and "reltol=1e-3" not in text
    assert "\nrref " not in text and "\niref     ref_src  iref  10u\n" in text
    assert len(text.splitlines()) == len(original.splitlines())


@pytest.mark.parametrize("edit, what", [
    (lambda text: text.replace(".ic ", "* .ic "), "initial-condition"),
    (lambda text: text + "\n.ic v(xdut.p1)=0\n", "initial-condition"),
    (lambda text: text.replace("tran 20p", "* tran 20p"), "transient"),
    (lambda text: text.replace(".options reltol", "* .options reltol"), "reltol"),
    (lambda text: text.replace("\nrref ", "\n* rref "), "reference resistors"),
])
def test_deck_without_its_lines_fails(edit, what):
    with pytest.raises(sndr_states.StatesError, match=what):
        sndr_states.states_deck(edit(sndr_states.DECK.read_text()), 0)


@pytest.mark.parametrize("value, message", [(None, "not set"), ("", "not set"), ("two", "not a phase")])
def test_missing_or_garbled_start_fails(value, message):
    environ = {} if value is None else {"SIGNOFF_START": value}
    with pytest.raises(sndr_states.StatesError, match=message):
        sndr_states.start_of(environ)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

LONG  = ROOT / "tests" / "cases" / "sndr" / "long" / "phase.txt"
SHORT = ROOT / "tests" / "cases" / "sndr" / "on_bin" / "phase.txt"


def test_each_record_is_measured_from_its_own_start():
    found = sndr_states.record_figures(LONG, 30.0)
    assert found["record_start_ns_r200"] == pytest.approx(200.035)
    assert found["record_start_ns_r250"] == pytest.approx(250.035)
    for start in (200, 250):
        alone = sndr.measure(LONG, 30.0, start_ps=start * 1000)
        assert found[f"sndr_db_r{start}"] == alone["sndr_db"]
        assert found[f"gain_counts_per_mv_r{start}"] == pytest.approx(0.1, rel=0.01)
    # the ideal quantiser's two records differ, so each is its own draw
    assert found["sndr_db_r200"] != found["sndr_db_r250"]


def test_starts_are_read_in_either_order():
    forward = sndr_states.record_figures(LONG, 30.0, starts=(200, 250))
    backward = sndr_states.record_figures(LONG, 30.0, starts=(250, 200))
    assert forward == backward


def test_record_that_runs_past_the_end_fails():
    with pytest.raises(sndr.SndrError, match="records after 250"):
        sndr_states.record_figures(SHORT, 30.0)


# ------------------------------------------------------------------------------
# Run on a stand-in simulator
# ------------------------------------------------------------------------------

def run_states(tmp_path, start, **deck):
    simulator = stand_in(tmp_path / "bin", case=LONG, **deck)
    environ = dict(os.environ, PYTHONPATH=f"{ROOT / 'python'}", SIGNOFF_START=start,
                   PATH=f"{simulator}{os.pathsep}{os.environ['PATH']}", **environment(tmp_path, ""))
    return subprocess.run([sys.executable, "-m", "liaripple.sndr_states"], env=environ, cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_run_prints_the_record_figures(tmp_path):
    result = run_states(tmp_path, "4")
    assert result.returncode == 0, result.stderr
    found = printed(result.stdout)
    records = {f"{name}_r{start}" for name in sndr.PRINTED for start in (200, 250)}
    assert set(found) == {"vdd_current", "vdd_level", "power_mw", "rail_tone_mv", *records}
    assert found["gain_counts_per_mv_r250"] == pytest.approx(0.1, rel=0.01)
    deck = (tmp_path / "run" / "run.sp").read_text()
    assert "v(xdut.p4)=0" in deck and "v(xdut.p3)={vdd}" in deck and "tran 10p" in deck


def test_failed_run_or_start_fails(tmp_path):
    result = run_states(tmp_path, "4", status=1)
    assert result.returncode != 0 and result.stdout == "" and "ngspice failed" in result.stderr
    result = run_states(tmp_path, "17")
    assert result.returncode != 0 and "not a phase" in result.stderr
