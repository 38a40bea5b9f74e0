# ==============================================================================
# diff_noise.py : input-referred noise of the two-ring revision
# ==============================================================================

import os
import sys

from liaripple import noise
from liaripple.records import RecordError, run_folder
from liaripple.runlog import check_run

# The two rings' frequency noise is independent, so it adds in power, while
# the difference of their signal currents is what the transfer's gm reads.
RINGS = 2


def estimate(input_network, transconductor, ring, transfer):
    """Input-referred noise power (V^2) of each part of the revision over the
    band. transfer holds the differential transconductance, from vga - vgb
    to ictla - ictlb, so one ring's path noise is referred through it and
    counted once for each ring."""
    parts, factors = noise.estimate(input_network, transconductor, ring, transfer)
    parts["ring"] *= RINGS
    return parts, factors


def main(environ=os.environ):
    try:
        folder = run_folder(environ)
        check_run(folder, solved=r"^ring_node_v\s*=")
        noise.operating_point((folder / "run.log").read_text(errors="replace"))
        parts, factors = estimate(*noise.read_parts(folder))
    except RecordError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    noise.print_parts(parts, factors, "input_noise_uv")
    print("noise: an estimate from .noise at the operating point, integrated directly for two rings, "
          "not a periodic noise analysis", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
