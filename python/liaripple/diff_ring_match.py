# ==============================================================================
# diff_ring_match.py : spread of the resized ring's centre and gain under mismatch
# ==============================================================================
#
# One diff_ring, fed by bench currents at the centre and 2 uA above it, in the
# kit's mismatch models at tt with fixed seeds. The two rings of the revision
# differ by such draws, so the spread of a ring's centre and of its gain
# (MHz per uA) bounds how well the code's even orders cancel.

import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys
import tempfile

import numpy as np

from liaripple import delay_table
from liaripple.kit import SPICEINIT
from liaripple.records import RecordError, read_wrdata

CENTRE_UA = 10.0
STEP_UA = 2.0
FLOOR_UA = 1.1


def deck(root, path, seed, ictl_ua):
    """delay_table's bench-current deck, in the mismatch models at tt with
    the seed given."""
    text = delay_table.deck(root, "tt", ictl_ua, cell="diff_ring", path=path, wire_ff=0, ifloor_ua=FLOOR_UA)
    text, count = re.subn(r"^(\.lib \S+/cornerMOSlv\.lib) mos_tt$", r"\1 mos_tt_mismatch", text, flags=re.M)
    if count != 1:
        raise RecordError("the delay deck has no tt MOS section to put in mismatch")
    return text.replace(".options method=gear", f".option seed={seed}\n.options method=gear", 1)


def point(root, path, seed, ictl_ua, ratios):
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "delay.sp").write_text(deck(root, path, seed, ictl_ua))
        result = subprocess.run(["ngspice", "-b", "delay.sp"], cwd=folder, capture_output=True, text=True)
        if result.returncode != 0 or not (folder / "delay.txt").exists():
            raise RecordError(f"ngspice failed at seed {seed}, ictl {ictl_ua} uA:\n{result.stdout[-2000:]}")
        t, columns = read_wrdata(folder / "delay.txt")
    return delay_table.measure(t, columns, delay_table.CORNERS["tt"][3], ratios)[4]


def spread(centre_mhz, upper_mhz, step_ua=STEP_UA):
    """Mean and sigma in percent of the centre frequency and of the gain
    (MHz per uA) over the seeds, and the worst difference of two seeds."""
    centre = np.asarray(centre_mhz, dtype=float)
    upper = np.asarray(upper_mhz, dtype=float)
    if centre.size < 2 or centre.shape != upper.shape:
        raise RecordError("the spread needs two or more seeds with both points")
    gain = (upper - centre) / step_ua
    if not np.all(np.isfinite(gain)):
        raise RecordError("a seed's point is not a number")
    if np.any(gain <= 0):
        raise RecordError("a seed's frequency does not rise with its control current")
    return {"centre_mhz": centre.mean(), "centre_sigma_pct": 100 * centre.std(ddof=1) / centre.mean(),
            "gain_mhz_per_ua": gain.mean(), "gain_sigma_pct": 100 * gain.std(ddof=1) / gain.mean(),
            "gain_range_pct": 100 * (gain.max() - gain.min()) / gain.mean()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="spread of the resized ring under mismatch")
    parser.add_argument("--root", default=".")
    parser.add_argument("--file", default="cells/diff_ring.spice", help="ring file under the root")
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    root = pathlib.Path(args.root).resolve()
    try:
        ratios = delay_table.starving_ratios((root / args.file).read_text())
        runs = [(seed, ictl) for seed in range(1, args.seeds + 1) for ictl in (CENTRE_UA, CENTRE_UA + STEP_UA)]
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            found = dict(zip(runs, pool.map(lambda run: point(root, args.file, *run, ratios), runs)))
        centre = [found[(seed, CENTRE_UA)] for seed in range(1, args.seeds + 1)]
        upper = [found[(seed, CENTRE_UA + STEP_UA)] for seed in range(1, args.seeds + 1)]
        figures = spread(centre, upper)
    except (RecordError, OSError) as error:
        print(f"diff_ring_match: {error}", file=sys.stderr)
        return 1
    for seed, (low, high) in enumerate(zip(centre, upper), start=1):
        print(f"seed {seed}: {low:.4f} MHz at {CENTRE_UA:g} uA, {high:.4f} MHz at {CENTRE_UA + STEP_UA:g} uA")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
