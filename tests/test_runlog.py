# ==============================================================================
# test_runlog.py : operating point checks on ngspice logs
# ==============================================================================

import pytest

from liaripple.records import RecordError
from liaripple.runlog import check_log, check_run, printed_figures

GOOD = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

Initial Transient Solution
--------------------------
vdda 1.2
"""


def test_converged_log_passes():
    check_log(GOOD)


@pytest.mark.parametrize("failure", [
    "Warning: Dynamic gmin stepping failed",
    "Warning: source stepping failed",
    "Note: Transient op failed",
    "Error: timestep too small; time = 1e-9",
])
def test_failed_operating_point_fails(failure):
    with pytest.raises(RecordError):
        check_log(failure + "\n" + GOOD)


def test_log_without_operating_point_fails():
    with pytest.raises(RecordError):
        check_log("Note: Simulation executed from .control section\n")


def test_missing_log_fails(tmp_path):
    with pytest.raises(RecordError):
        check_run(tmp_path)


def test_operating_point_marker_of_a_bench_without_transient():
    check_log("ring_node_v = 0.61\nsupply_v = 1.2\n", solved=r"^ring_node_v\s*=")
    with pytest.raises(RecordError):
        check_log("supply_v = 1.2\n", solved=r"^ring_node_v\s*=")
    with pytest.raises(RecordError):
        check_log("Warning: source stepping failed\nring_node_v = 0.61\n", solved=r"^ring_node_v\s*=")


def test_printed_figures_known_answer():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "vdd_current         =  -7.645e-04 from=  2.000000e-07 to=  1.480000e-06\n"
            "power_mw = 0.918\n"
            "v(vg) = 3.0040103843e-01\n"
            "rail_tone_mv = 3o\n"
            "power_mw = 0.917\n")
    assert printed_figures(text) == {"vdd_current": "-7.645e-04", "power_mw": "0.917"}
    assert printed_figures("") == {}


def test_error_line_fails():
    with pytest.raises(RecordError, match="Error"):
        check_log(GOOD + "Error: measure  vdd_current  (AVG) : out of interval\n")
    check_log(GOOD + "no error here\n")
