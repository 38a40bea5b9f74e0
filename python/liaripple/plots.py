# ==============================================================================
# plots.py : datasheet curves from bench records
# ==============================================================================

import argparse
import pathlib
import sys

import numpy as np

from liaripple import sndr

CLOCK_HZ = 200e6


def spectrum(record_path, out_path, title=None, rail_tone_mv=None):
    """Shaped code spectrum, gain from the rail tone of the record's run folder unless given."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if rail_tone_mv is None:
        rail_tone_mv = sndr.read_rail_tone(pathlib.Path(record_path).parent)
    record = sndr.read_record(record_path)
    first = sndr.select_window(record)
    window = slice(first, first + sndr.LENGTH)
    absolute = sndr.unwrap(record["phase"][window], record["code"][window])
    shaped = sndr.shaped_spectrum(absolute)
    figures = sndr.figures_of(shaped, rail_tone_mv)

    half = sndr.LENGTH // 2
    power = np.abs(shaped[1:half + 1]) ** 2
    reference = np.abs(shaped[sndr.TONE_BIN]) ** 2
    level = 10 * np.log10(np.maximum(power / reference, 1e-12))
    frequency = np.arange(1, half + 1) * CLOCK_HZ / sndr.LENGTH / 1e6

    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.semilogx(frequency, level, marker=".", linewidth=0.8)
    axis.axvspan(frequency[0], 5.0, color="0.9", zorder=0)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dB relative to the tone")
    axis.set_ylim(-90, 5)
    axis.grid(True, which="both", linewidth=0.3)
    label = title or pathlib.Path(record_path).parent.name
    axis.set_title(f"{label}: SNDR {figures['sndr_db']:.1f} dB in 0-5 MHz, "
                   f"{figures['gain_counts_per_mv']:.3f} counts/mV", fontsize=9)
    figure.tight_layout()
    pathlib.Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out_path)
    plt.close(figure)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots")
    sub = parser.add_subparsers(dest="plot", required=True)
    one = sub.add_parser("spectrum", help="shaped code spectrum of an sndr record")
    one.add_argument("record")
    one.add_argument("out")
    one.add_argument("--title")
    args = parser.parse_args(argv)
    try:
        figures = spectrum(args.record, args.out, args.title)
    except sndr.SndrError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: sndr_db = {figures['sndr_db']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
