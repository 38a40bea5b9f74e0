# ==============================================================================
# test_plots.py : datasheet plot from a known record
# ==============================================================================

import pathlib

import pytest

from liaripple import plots, sndr

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "sndr"


def test_spectrum_plot_of_a_known_record(tmp_path):
    out = tmp_path / "spectrum.png"
    figures = plots.spectrum(CASES / "on_bin" / "phase.txt", out, rail_tone_mv=30.0)
    assert out.stat().st_size > 1000
    assert figures["gain_counts_per_mv"] == pytest.approx(0.1, rel=0.01)


def test_spectrum_plot_of_a_garbled_record_fails(tmp_path):
    with pytest.raises(sndr.SndrError):
        plots.spectrum(CASES / "garbled" / "phase.txt", tmp_path / "spectrum.png", rail_tone_mv=30.0)
    assert not (tmp_path / "spectrum.png").exists()


def test_spectrum_plot_needs_the_rail_tone(tmp_path):
    with pytest.raises(sndr.SndrError, match="rail_tone.txt is missing"):
        plots.spectrum(CASES / "on_bin" / "phase.txt", tmp_path / "spectrum.png")
    assert not (tmp_path / "spectrum.png").exists()


def test_spectrum_plot_command(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "phase.txt").write_text((CASES / "on_bin" / "phase.txt").read_text())
    (folder / "rail_tone.txt").write_text("rail_tone_mv = 30\n")
    (folder / "run.log").write_text("rail_tone_mv = 30\n")
    out = tmp_path / "plots" / "spectrum.png"
    assert plots.main(["spectrum", str(folder / "phase.txt"), str(out), "--title", "sndr bench at tt"]) == 0
    assert out.stat().st_size > 1000
    (folder / "rail_tone.txt").unlink()
    assert plots.main(["spectrum", str(folder / "phase.txt"), str(tmp_path / "other.png")]) == 1
    assert not (tmp_path / "other.png").exists()
