# ==============================================================================
# test_delay_table.py : delay table measurement on known waveforms
# ==============================================================================

import numpy as np
import pytest

from liaripple import delay_table
from liaripple.records import RecordError

VDD = 1.2
T = np.arange(0, 240e-9, 10e-12)
RATIOS = (1.25, 2.0)


def record(frequency=80e6):
    return {
        "p0": VDD * (0.5 + 0.5 * np.tanh(20 * np.sin(2 * np.pi * frequency * T))),
        "i(vmr)": np.full_like(T, 50e-6),
        "@n.xring.xb.xmc.nsg13_lv_nmos[ids]": np.full_like(T, 10e-6),
        "@n.xring.xb.xmf.nsg13_lv_nmos[ids]": np.full_like(T, 1e-6),
    }


def test_known_answer():
    ictl, ifloor, starve, delay, frequency, ring = delay_table.measure(T, record(), VDD, RATIOS)
    assert ictl == pytest.approx(10.0)
    assert ifloor == pytest.approx(1.0)
    assert starve == pytest.approx(1.25 * 10 + 2.0 * 1)
    assert frequency == pytest.approx(80.0, rel=1e-4)
    assert delay == pytest.approx(781.25, rel=1e-4)
    assert ring == pytest.approx(50.0, rel=1e-3)


def test_stopped_ring_fails():
    columns = record()
    columns["p0"] = np.full_like(T, VDD)
    with pytest.raises(RecordError, match="oscillate"):
        delay_table.measure(T, columns, VDD, RATIOS)


def test_garbled_record_fails():
    columns = record()
    del columns["i(vmr)"]
    with pytest.raises(RecordError, match="i\\(vmr\\)"):
        delay_table.measure(T, columns, VDD, RATIOS)


def test_bench_currents_replace_the_bias_tree():
    text = delay_table.deck("/r", "slow", 10.0, cell="diff_ring", path="cells/diff_ring.spice",
                            wire_ff=0, ifloor_ua=1.0)
    assert "bias_tree" not in text and "cparasitic" not in text
    assert "ictl fsrc ictl 10.0u" in text and "iflr fsrc ifloor 1.0u" in text
    assert " diff_ring\n" in text


def test_ratios_of_the_resized_ring():
    netlist = (delay_table.pathlib.Path(__file__).parents[1] / "cells/diff_ring.spice").read_text()
    control, floor = delay_table.starving_ratios(netlist)
    assert 1.0 < control < 2.0
    assert 1.0 <= floor < 4.0
