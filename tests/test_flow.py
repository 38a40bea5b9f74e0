# ==============================================================================
# test_flow.py : figures of the logic's flow from hand-made reports
# ==============================================================================

import pathlib
import shutil

import pytest

from liaripple import flow

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"
BROKEN = CASES / "broken"


def copy_case(name, tmp_path):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_worst_at_the_fast_corner():
    found = flow.figures(CASES / "fast_worse")
    assert found["setup_slack_ns"] == pytest.approx(0.9)
    assert found["hold_slack_ns"] == pytest.approx(0.05)
    # slow: late 5%, early 6%; fast: late 7%, early 5.5%
    assert found["derate_pct"] == pytest.approx(5.0)
    assert found["route_violations"] == 0


def test_worst_at_the_slow_corner():
    found = flow.figures(CASES / "slow_worse")
    assert found["setup_slack_ns"] == pytest.approx(-0.25)
    assert found["hold_slack_ns"] == pytest.approx(0.04)
    # slow: late 6%, early 5.5%; fast: late 8%, early 4%
    assert found["derate_pct"] == pytest.approx(4.0)
    assert found["route_violations"] == 3


def test_late_and_early_derates_of_one_corner():
    corner = flow.read_corner(CASES / "fast_worse" / "summary" / "fast.rpt", "fast")
    assert corner["late_derate_pct"] == pytest.approx(7.0)
    assert corner["early_derate_pct"] == pytest.approx(5.5)


def test_printed_figures(capsys):
    assert flow.main([str(CASES / "fast_worse")]) == 0
    assert capsys.readouterr().out == (
        "setup_slack_ns = 0.9000\n"
        "hold_slack_ns = 0.0500\n"
        "derate_pct = 5.00\n"
        "route_violations = 0\n"
    )


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("broken, target", [
    ("slow_garbled_slack.rpt", "summary/slow.rpt"),
    ("slow_nan_hold.rpt", "summary/slow.rpt"),
    ("slow_missing_hold.rpt", "summary/slow.rpt"),
    ("slow_short_arrival.rpt", "summary/slow.rpt"),
    ("slow_zero_arrival.rpt", "summary/slow.rpt"),
    ("slow_twice.rpt", "summary/slow.rpt"),
    ("slow_error_line.rpt", "summary/slow.rpt"),
    ("fast_named_slow.rpt", "summary/fast.rpt"),
    ("route_garbled.rpt", "summary/route.rpt"),
    ("route_empty.rpt", "summary/route.rpt"),
    ("status_failed", "flow.status"),
])
def test_garbled_report_fails(tmp_path, capsys, broken, target):
    folder = copy_case("fast_worse", tmp_path)
    shutil.copy(BROKEN / broken, folder / target)
    with pytest.raises(flow.FlowError):
        flow.figures(folder)
    assert flow.main([str(folder)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("target", [
    "flow.status", "summary/slow.rpt", "summary/fast.rpt", "summary/route.rpt",
])
def test_missing_report_fails(tmp_path, target):
    folder = copy_case("fast_worse", tmp_path)
    (folder / target).unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(folder)
    assert flow.main([str(folder)]) == 1


def test_missing_folder_fails(tmp_path):
    assert flow.main([str(tmp_path / "nowhere")]) == 1
