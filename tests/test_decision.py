# ==============================================================================
# test_decision.py : tests of the decision-time measurement
# ==============================================================================

import numpy as np
import pytest

from liaripple import decision
from liaripple.records import RecordError

VDD = 1.2
EDGES = (1.0e-9, 6.0e-9)
RAMP = 50e-12
TIME = np.arange(0, 11e-9, 1e-12)


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------

def clock_wave():
    points = [(0, 0)]
    for edge in EDGES:
        points += [(edge - RAMP / 2, 0), (edge + RAMP / 2, VDD),
                   (edge + 2.5e-9 - RAMP / 2, VDD), (edge + 2.5e-9 + RAMP / 2, 0)]
    points.append((TIME[-1], 0))
    t, v = zip(*points)
    return np.interp(TIME, t, v)


def output_wave(first, second, delay_first, delay_second, ramp=40e-12):
    """q set to the first level after the first edge and to the second level
    after the second, each reaching 50% at the given delay."""
    start = 0.5 * VDD
    points = [(0, start)]
    level = start
    for edge, target, delay in ((EDGES[0], first, delay_first), (EDGES[1], second, delay_second)):
        middle = edge + delay
        points += [(middle - ramp / 2, level), (middle + ramp / 2, target)]
        level = target
    points.append((TIME[-1], level))
    t, v = zip(*points)
    return np.interp(TIME, t, v)


def input_wave(first, second, common=VDD / 2):
    """A buffered phase at common + first until the input flips at 4.5 ns,
    then at common + second."""
    return np.where(TIME < 4.5e-9, common + first, common + second)


def record(rise_delay, fall_delay, q_rise=None, q_fall=None, overdrive=1e-3, common=VDD / 2):
    # b8 is inp of sampler 0 and inn of sampler 8
    half = overdrive / 2
    return {
        "time": TIME,
        "clk": clock_wave(),
        "ph0": output_wave(0, VDD, 0.3e-9, rise_delay) if q_rise is None else q_rise,
        "ph8": output_wave(VDD, 0, 0.3e-9, fall_delay) if q_fall is None else q_fall,
        "xbank.b8": input_wave(-half, +half, common),
        "xbank.b0": input_wave(+half, -half, common),
        "vdda": np.full_like(TIME, VDD),
    }


LOG = "Initial Transient Solution\n--------------------------\nvdda 1.14\n"


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


# ------------------------------------------------------------------------------
# Known delays
# ------------------------------------------------------------------------------

def test_known_delay_rise_worst():
    worst, delays = decision.worst_decision(record(0.8e-9, 0.5e-9))
    assert delays["rise"] == pytest.approx(0.8e-9, abs=2e-12)
    assert delays["fall"] == pytest.approx(0.5e-9, abs=2e-12)
    assert worst == pytest.approx(0.8e-9, abs=2e-12)


def test_known_delay_fall_worst():
    worst, delays = decision.worst_decision(record(0.4e-9, 1.1e-9))
    assert delays["rise"] == pytest.approx(0.4e-9, abs=2e-12)
    assert worst == pytest.approx(1.1e-9, abs=2e-12)


def test_first_edge_is_not_measured():
    # The first decisions are at 0.3 ns, so a factor of 2 or the wrong edge shows.
    worst, _ = decision.worst_decision(record(0.9e-9, 0.9e-9))
    assert worst == pytest.approx(0.9e-9, abs=2e-12)


def test_file_round_trip(tmp_path, monkeypatch, capsys):
    write(tmp_path / decision.RECORD, record(0.7e-9, 0.6e-9))
    (tmp_path / "run.log").write_text(LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert decision.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["decision_ns"]) == pytest.approx(0.7, abs=0.002)
    assert float(printed["decision_fall_ns"]) == pytest.approx(0.6, abs=0.002)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_no_crossing_fails():
    stuck = output_wave(0, 0, 0.3e-9, 0.8e-9)
    with pytest.raises(decision.DecisionError, match="does not rise"):
        decision.worst_decision(record(0.8e-9, 0.5e-9, q_rise=stuck))


def test_metastable_start_fails():
    # q left near vdda/2 by the first edge, as from an unset SR latch
    half = output_wave(0.5 * VDD, VDD, 0.3e-9, 0.8e-9)
    with pytest.raises(decision.DecisionError, match="not within"):
        decision.worst_decision(record(0.8e-9, 0.5e-9, q_rise=half))


def test_swapped_polarity_fails():
    swapped = output_wave(VDD, 0, 0.3e-9, 0.8e-9)
    with pytest.raises(decision.DecisionError, match="vssa"):
        decision.worst_decision(record(0.8e-9, 0.5e-9, q_rise=swapped))


def test_output_that_returns_fails():
    glitch = output_wave(VDD, 0, 0.3e-9, 0.5e-9)
    glitch = np.where(TIME > 7.5e-9, VDD, glitch)
    with pytest.raises(decision.DecisionError, match="stay"):
        decision.worst_decision(record(0.8e-9, 0.5e-9, q_fall=glitch))


def test_single_clock_edge_fails():
    columns = record(0.8e-9, 0.5e-9)
    columns["clk"] = np.where(TIME < 5e-9, columns["clk"], 0)
    with pytest.raises(decision.DecisionError, match="rising edges"):
        decision.worst_decision(columns)


def test_missing_file_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert decision.main() != 0


def test_failed_operating_point_fails(tmp_path, monkeypatch):
    write(tmp_path / decision.RECORD, record(0.7e-9, 0.6e-9))
    (tmp_path / "run.log").write_text("Warning: Dynamic gmin stepping failed\n" + LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert decision.main() != 0


def test_missing_log_fails(tmp_path, monkeypatch):
    write(tmp_path / decision.RECORD, record(0.7e-9, 0.6e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert decision.main() != 0


# ------------------------------------------------------------------------------
# Overdrive at the input pair
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("overdrive", [2e-3, 0.5e-3, -1e-3])
def test_wrong_overdrive_fails(overdrive):
    # twice, half, and the sign swapped
    with pytest.raises(decision.DecisionError, match="input pair sees"):
        decision.worst_decision(record(0.8e-9, 0.5e-9, overdrive=overdrive))


def test_overdrive_that_does_not_flip_fails():
    columns = record(0.8e-9, 0.5e-9)
    columns["xbank.b8"] = np.full_like(TIME, VDD / 2 - 0.5e-3)
    columns["xbank.b0"] = np.full_like(TIME, VDD / 2 + 0.5e-3)
    with pytest.raises(decision.DecisionError, match="clock edge 2"):
        decision.worst_decision(columns)


def test_common_mode_away_from_the_crossing_fails():
    with pytest.raises(decision.DecisionError, match="sits at"):
        decision.worst_decision(record(0.8e-9, 0.5e-9, common=0.35))


def test_missing_input_column_fails():
    columns = record(0.8e-9, 0.5e-9)
    del columns["xbank.b0"]
    with pytest.raises(decision.DecisionError, match="no column"):
        decision.worst_decision(columns)


def test_garbled_value_fails(tmp_path, monkeypatch):
    write(tmp_path / decision.RECORD, record(0.8e-9, 0.5e-9))
    (tmp_path / "run.log").write_text(LOG)
    lines = (tmp_path / decision.RECORD).read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / decision.RECORD).write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert decision.main() != 0


def test_truncated_row_fails(tmp_path):
    write(tmp_path / decision.RECORD, record(0.8e-9, 0.5e-9))
    with open(tmp_path / decision.RECORD, "a") as handle:
        handle.write("1.1e-08 0.0\n")
    with pytest.raises(RecordError, match="fields"):
        decision.read_record(tmp_path / decision.RECORD)


def test_missing_column_fails():
    columns = record(0.8e-9, 0.5e-9)
    del columns["ph8"]
    with pytest.raises(decision.DecisionError, match="no column"):
        decision.worst_decision(columns)


def test_empty_file_fails(tmp_path):
    (tmp_path / decision.RECORD).write_text("")
    with pytest.raises(RecordError, match="no data"):
        decision.read_record(tmp_path / decision.RECORD)
