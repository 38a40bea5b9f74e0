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

STDCELLS = "/kit/sg13g2_stdcell.spice"


def test_sndr_deck_is_rewritten():
    original = sndr_states.DECK.read_text()
    text = sndr_states.states_deck(original, 2, STDCELLS)
    assert ".ic v(xdut.p0)={vdd} v(xdut.p1)={vdd} v(xdut.p2)=0" in text
    assert "v(xdut.p9)=0 v(xdut.p10)={vdd}" in text and "v(xdut.p15)={vdd}\n" in text
    assert "\ntran 10p 1560n\n" in text and "\n.options reltol=1e-4\n" in text
    assert "tran 20p" not in text and "reltol=1e-3" not in text
    assert "\nrref " not in text and "\niref     ref_src  iref  10u\n" in text
    # the deck's own sources stand when the corner gives none
    assert "\nrdd      vdd_src  vdda  0.5\n" in text
    assert "sin({vrail} {tone} {ftone})" in text and "pulse(0 {vdd} 2.5n 50p" in text


def test_each_ph_is_loaded_once_before_the_top_level():
    text = sndr_states.states_deck(sndr_states.DECK.read_text(), 0, STDCELLS)
    loads = [line.split() for line in text.splitlines() if line.startswith("xload")]
    assert [load[2] for load in loads] == [f"ph{k}" for k in range(16)]
    assert {load[3] for load in loads} == {"load_vdd"} and {load[-1] for load in loads} == {"sg13g2_inv_1"}
    assert f"\n.include {STDCELLS}\n" in text
    assert text.index(".include /kit") < text.index(".include cells/liaripple.spice")


def test_corner_sources_replace_the_decks():
    text = sndr_states.states_deck(sndr_states.DECK.read_text(), 0, STDCELLS,
                                   tone_phase=180, vdda_ohm=1.0, clock_edge_ns=1.0)
    assert "\nrdd      vdd_src  vdda  1\n" in text
    # 180 degrees: the tone starts at the rail's mean going down
    assert "sin({vrail} {-tone} {ftone})" in text
    assert "pulse(0 {vdd} 1n 50p 50p" in text and "2.5n" not in text


def test_tone_phase_other_than_0_or_180_fails():
    with pytest.raises(sndr_states.StatesError, match="tone phase of 90"):
        sndr_states.states_deck(sndr_states.DECK.read_text(), 0, STDCELLS, tone_phase=90)


@pytest.mark.parametrize("edit, what", [
    (lambda text: text.replace(".ic ", "* .ic "), "initial-condition"),
    (lambda text: text + "\n.ic v(xdut.p1)=0\n", "initial-condition"),
    (lambda text: text.replace("tran 20p", "* tran 20p"), "transient"),
    (lambda text: text.replace(".options reltol", "* .options reltol"), "reltol"),
    (lambda text: text.replace("\nrref ", "\n* rref "), "reference resistors"),
    (lambda text: text.replace("\nrdd ", "\n* rdd "), "vdda resistors"),
    (lambda text: text.replace("sin({vrail} {tone}", "sin({vrail} 30m"), "rail tones"),
    (lambda text: text.replace("\nvclk ", "\n* vclk "), "clock pulses"),
    (lambda text: text.replace(".include cells/liaripple.spice", ""), "top-level includes"),
])
def test_deck_without_its_lines_fails(edit, what):
    with pytest.raises(sndr_states.StatesError, match=what):
        sndr_states.states_deck(edit(sndr_states.DECK.read_text()), 0, STDCELLS)


def test_sources_are_the_corners_alone():
    assert sndr_states.sources_of({}) == {}
    assert sndr_states.sources_of({"SIGNOFF_VDDA_OHM": " "}) == {}
    found = sndr_states.sources_of({"SIGNOFF_TONE_PHASE": "180", "SIGNOFF_VDDA_OHM": "1.0",
                                    "SIGNOFF_CLOCK_EDGE_NS": "1"})
    assert found == {"tone_phase": 180, "vdda_ohm": 1.0, "clock_edge_ns": 1.0}


def test_garbled_source_fails():
    with pytest.raises(sndr_states.StatesError, match="SIGNOFF_VDDA_OHM of 'one'"):
        sndr_states.sources_of({"SIGNOFF_VDDA_OHM": "one"})


def test_missing_kit_cells_fail(tmp_path):
    with pytest.raises(sndr_states.StatesError, match="PDK_ROOT is not set"):
        sndr_states.stdcells_of({})
    with pytest.raises(sndr_states.StatesError, match="is missing"):
        sndr_states.stdcells_of({"PDK_ROOT": str(tmp_path)})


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
    found = sndr_states.record_figures(LONG, 30.0, starts=(200, 250))
    assert found["record_start_ns_r200"] == pytest.approx(200.035)
    assert found["record_start_ns_r250"] == pytest.approx(250.035)
    for start in (200, 250):
        alone = sndr.measure(LONG, 30.0, start_ps=start * 1000)
        assert found[f"sndr_db_r{start}"] == alone["sndr_db"]
        assert found[f"gain_counts_per_mv_r{start}"] == pytest.approx(0.1, rel=0.01)
    # the ideal quantiser's two records differ, so each is its own draw
    assert found["sndr_db_r200"] != found["sndr_db_r250"]


def test_records_run_every_5_ns_from_100_to_250():
    assert sndr_states.RECORD_STARTS_NS == tuple(range(100, 251, 5)) and len(sndr_states.RECORD_STARTS_NS) == 31
    found = sndr_states.record_figures(LONG, 30.0)
    assert {f"sndr_db_r{start}" for start in range(100, 251, 5)} <= set(found)


def test_lowest_record_is_picked_in_either_order():
    starts = (100, 150, 200, 250)
    alone = {start: sndr.measure(LONG, 30.0, start_ps=start * 1000) for start in starts}
    worst = min(starts, key=lambda start: alone[start]["sndr_db"])
    assert len({alone[start]["sndr_db"] for start in starts}) == len(starts)
    for order in (starts, starts[::-1]):
        found = sndr_states.record_figures(LONG, 30.0, starts=order)
        assert found["sndr_db_lowest"] == alone[worst]["sndr_db"]
        assert found["record_start_ns_lowest"] == pytest.approx(worst + 0.035)
        assert found["gain_least_counts_per_mv"] == min(alone[start]["gain_counts_per_mv"] for start in starts)


def test_starts_are_read_in_either_order():
    forward = sndr_states.record_figures(LONG, 30.0, starts=(200, 250))
    backward = sndr_states.record_figures(LONG, 30.0, starts=(250, 200))
    assert forward == backward


def test_no_record_start_fails():
    with pytest.raises(sndr_states.StatesError, match="no record start"):
        sndr_states.record_figures(LONG, 30.0, starts=())


def test_record_that_runs_past_the_end_fails():
    with pytest.raises(sndr.SndrError, match="records after 235"):
        sndr_states.record_figures(SHORT, 30.0)


# ------------------------------------------------------------------------------
# Run on a stand-in simulator
# ------------------------------------------------------------------------------

def run_states(tmp_path, start, **deck):
    simulator = stand_in(tmp_path / "bin", case=LONG, **deck)
    environ = dict(os.environ, PYTHONPATH=f"{ROOT / 'python'}", SIGNOFF_START=start,
                   SIGNOFF_TONE_PHASE="180", SIGNOFF_VDDA_OHM="1.0",
                   PATH=f"{simulator}{os.pathsep}{os.environ['PATH']}", **environment(tmp_path, ""))
    return subprocess.run([sys.executable, "-m", "liaripple.sndr_states"], env=environ, cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_run_prints_the_record_figures(tmp_path):
    result = run_states(tmp_path, "4")
    assert result.returncode == 0, result.stderr
    found = printed(result.stdout)
    records = {f"{name}_r{start}" for name in sndr.PRINTED for start in range(100, 251, 5)}
    lowest = {f"{name}_lowest" for name in sndr.PRINTED}
    assert set(found) == {"vdd_current", "vdd_level", "power_mw", "rail_tone_mv", *records, *lowest,
                          "gain_least_counts_per_mv"}
    assert found["gain_counts_per_mv_r250"] == pytest.approx(0.1, rel=0.01)
    assert found["sndr_db_lowest"] == min(found[name] for name in records if name.startswith("sndr_db"))
    deck = (tmp_path / "run" / "run.sp").read_text()
    assert "v(xdut.p4)=0" in deck and "v(xdut.p3)={vdd}" in deck and "tran 10p" in deck
    assert "sin({vrail} {-tone} {ftone})" in deck and "vdda  1\n" in deck and "pulse(0 {vdd} 2.5n" in deck
    assert deck.count(" sg13g2_inv_1\n") == 16


def test_failed_run_or_start_fails(tmp_path):
    result = run_states(tmp_path, "4", status=1)
    assert result.returncode != 0 and result.stdout == "" and "ngspice failed" in result.stderr
    result = run_states(tmp_path, "17")
    assert result.returncode != 0 and "not a phase" in result.stderr
