# ==============================================================================
# test_diff_ring_match.py : the resized ring's spread under mismatch
# ==============================================================================

import numpy as np
import pytest

from liaripple import diff_ring_match
from liaripple.records import RecordError


def test_spread_known_answer():
    centre = [80.0, 82.0, 78.0]
    upper = [95.0, 97.2, 92.4]
    figures = diff_ring_match.spread(centre, upper, step_ua=2.0)
    gains = np.array([7.5, 7.6, 7.2])
    assert figures["centre_mhz"] == pytest.approx(80.0)
    assert figures["centre_sigma_pct"] == pytest.approx(100 * 2.0 / 80.0)
    assert figures["gain_mhz_per_ua"] == pytest.approx(gains.mean())
    assert figures["gain_sigma_pct"] == pytest.approx(100 * gains.std(ddof=1) / gains.mean())
    assert figures["gain_range_pct"] == pytest.approx(100 * 0.4 / gains.mean())


def test_spread_with_the_points_swapped_fails():
    with pytest.raises(RecordError, match="does not rise"):
        diff_ring_match.spread([95.0, 97.2], [80.0, 82.0])


@pytest.mark.parametrize("centre, upper", [([80.0], [95.0]), ([80.0, 81.0], [95.0]),
                                           ([80.0, 81.0], [95.0, float("nan")])])
def test_spread_without_enough_points_fails(centre, upper):
    with pytest.raises(RecordError):
        diff_ring_match.spread(centre, upper)


def test_deck_in_mismatch_with_its_seed():
    text = diff_ring_match.deck("/root", "cells/diff_ring.spice", 7, 10.0)
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".option seed=7" in text
    assert "ictl fsrc ictl 10.0u" in text and "iflr fsrc ifloor 1.1u" in text


def test_deck_without_a_tt_section_fails(monkeypatch):
    monkeypatch.setattr(diff_ring_match.delay_table, "deck", lambda *args, **kw: ".lib x/cornerMOSlv.lib mos_ss\n")
    with pytest.raises(RecordError):
        diff_ring_match.deck("/root", "cells/diff_ring.spice", 1, 10.0)
