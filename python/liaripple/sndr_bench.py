# ==============================================================================
# sndr_bench.py : converter record, and the model's replay of it
# ==============================================================================

import os
import sys

from liaripple import model_bench, sndr
from liaripple.runlog import printed_figures

DECK = model_bench.ROOT / "benches" / "sndr.sp"

# Figures that the deck prints and the rows judge
DECK_FIGURES = ("power_mw", "rail_tone_mv")


def is_sample(environ):
    """A mismatch sample carries its seed, a corner run an empty one."""
    return bool(environ.get("SIGNOFF_SEED", "").strip())


def deck_figures(folder):
    found = printed_figures((folder / sndr.RUN_LOG).read_text(errors="replace"))
    for name in DECK_FIGURES:
        if name not in found:
            raise model_bench.BenchError(f"the deck's log lacks {name}")
    return found


def main(environ=os.environ):
    try:
        folder, header, netlist = model_bench.run_environment(environ)
        sample = is_sample(environ)
        options = model_bench.spice_options()

        # The block decks run one after another beside the converter. A
        # mismatch sample needs the SNDR figures alone.
        model_bench.write_deck(folder, DECK, header, netlist, options)
        converter = model_bench.start_deck(folder)
        try:
            if not sample:
                image, parameters, corner_deviations, _ = model_bench.corner_model(folder, header, netlist,
                                                                                   options)
        except BaseException:
            converter.kill()
            converter.wait()
            raise
        model_bench.finish_deck(converter, folder)

        printed = deck_figures(folder)
        figures = sndr.measure(folder / sndr.RECORD, sndr.read_rail_tone(folder))
        if not sample:
            replay = model_bench.comparison(image, folder / "model" / "replay", folder / sndr.RECORD,
                                            parameters, corner_deviations, figures["gain_counts_per_mv"])
    except model_bench.FAILURES as failure:
        print(f"sndr: {failure}", file=sys.stderr)
        return 1

    for name, value in printed.items():
        print(f"{name} = {value}")
    sndr.print_figures(figures)
    if not sample:
        model_bench.print_comparison(replay)
    return 0


if __name__ == "__main__":
    sys.exit(main())
