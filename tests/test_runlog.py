# ==============================================================================
# test_runlog.py : operating point checks on ngspice logs
# ==============================================================================

import pytest

from liaripple.records import RecordError
from liaripple.runlog import check_log, check_run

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
