# ==============================================================================
# delay_table.py : ring stage delay against starving current
# ==============================================================================

import argparse
import pathlib
import re
import subprocess
import sys
import tempfile

import numpy as np

from liaripple.kit import MODELS, SPICEINIT
from liaripple.records import RecordError, crossings, read_wrdata

# corner: MOS, resistor and capacitor sections, supply, temperature
CORNERS = {
    "tt":   ("mos_tt", "res_typ", "cap_typ", 1.20, 27),
    "slow": ("mos_ss", "res_wcs", "cap_wcs", 1.14, -40),
    "fast": ("mos_ff", "res_bcs", "cap_bcs", 1.26, 105),
}
IREF_UA = (2.5, 5.0, 7.5, 10.0, 12.5, 15.0, 20.0)
TSTOP = 240e-9
SETTLE = 80e-9
COLUMNS = ("corner", "iref_ua", "ictl_ua", "ifloor_ua", "starve_ua", "stage_delay_ps",
           "freq_mhz", "ring_ua")


# ------------------------------------------------------------------------------
# Mirror ratios from the netlist
# ------------------------------------------------------------------------------

def device_width(netlist, name):
    match = re.search(rf"^{name}\s.*\bw=([0-9.]+)u", netlist, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise RecordError(f"no width for {name} in the ring netlist")
    return float(match.group(1))


def starving_ratios(netlist):
    """Per-inverter NMOS starving current per uA of ictl and of ifloor."""
    control = device_width(netlist, "xNC") / device_width(netlist, "xMC")
    floor = device_width(netlist, "xNF") / device_width(netlist, "xMF")
    return control, floor


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(root, corner, iref_ua):
    mos, res, cap, vdd, temp = CORNERS[corner]
    loads = "\n".join(
        f"xlp{k} l{k} p{k} vdda vdda sg13_lv_pmos w=0.3u l=0.13u\n"
        f"xln{k} l{k} p{k} 0 0 sg13_lv_nmos w=0.15u l=0.13u\n"
        f"xlw{k} p{k} 0 cparasitic c=2f" for k in range(16))
    phases = " ".join(f"p{k}" for k in range(16))
    return f"""* ring delay table {corner} iref={iref_ua}u
.lib {MODELS}/cornerMOSlv.lib {mos}
.lib {MODELS}/cornerRES.lib {res}
.lib {MODELS}/cornerCAP.lib {cap}
.temp {temp}
.include {root}/cells/bias_tree.spice
.include {root}/cells/ring.spice
vdd vdda 0 {vdd}
vmr vdda vdd_r 0
vrf fsrc 0 {vdd}
irf fsrc iref {iref_ua}u
rrf fsrc iref 100meg
ven esrc 0 pwl(0 0 5n 0 5.2n {vdd})
ren esrc en 1k
xbias iref ictl ifloor vdda 0 bias_tree
xring ictl ifloor en {phases} vdd_r 0 ring
{loads}
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(p0) i(vmr) @n.xring.xb.xmc.nsg13_lv_nmos[ids] @n.xring.xb.xmf.nsg13_lv_nmos[ids]
tran 10p {TSTOP}
wrdata delay.txt v(p0) i(vmr) @n.xring.xb.xmc.nsg13_lv_nmos[ids] @n.xring.xb.xmf.nsg13_lv_nmos[ids]
.endc
.end
"""


def point(root, corner, iref_ua, ratios):
    vdd = CORNERS[corner][3]
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder)
        (path / ".spiceinit").write_text(SPICEINIT)
        (path / "delay.sp").write_text(deck(root, corner, iref_ua))
        result = subprocess.run(["ngspice", "-b", "delay.sp"], cwd=path,
                                capture_output=True, text=True, timeout=900)
        if result.returncode != 0 or not (path / "delay.txt").exists():
            raise RecordError(f"ngspice failed at {corner}, iref {iref_ua} uA:\n{result.stdout[-2000:]}")
        t, columns = read_wrdata(path / "delay.txt")
    keep = t >= SETTLE
    edges = crossings(t[keep], columns["p0"][keep], vdd / 2, +1)
    if len(edges) < 3:
        raise RecordError(f"the ring does not oscillate at {corner}, iref {iref_ua} uA")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    span = (t >= edges[0]) & (t <= edges[-1])
    names = list(columns)
    ictl = abs(np.mean(columns[names[2]][span]))
    ifloor = abs(np.mean(columns[names[3]][span]))
    ring = np.trapezoid(columns["i(vmr)"][span], t[span]) / (edges[-1] - edges[0])
    starve = ratios[0] * ictl + ratios[1] * ifloor
    return (ictl * 1e6, ifloor * 1e6, starve * 1e6, period / 16 * 1e12, 1e-6 / period, ring * 1e6)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="ring stage delay against starving current")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="doc/sizing/ring_delay.csv")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args(argv)
    root = pathlib.Path(args.root).resolve()
    try:
        ratios = starving_ratios((root / "cells/ring.spice").read_text())
        rows = []
        for corner in args.corners:
            for iref_ua in IREF_UA:
                values = point(root, corner, iref_ua, ratios)
                rows.append((corner, iref_ua) + values)
                print(f"{corner} iref {iref_ua} uA: " + ", ".join(
                    f"{name} {value:.4g}" for name, value in zip(COLUMNS[2:], values)), flush=True)
    except RecordError as error:
        print(f"delay_table: {error}", file=sys.stderr)
        return 1
    lines = [f"# generated by python/liaripple/delay_table.py: cells/bias_tree.spice feeding "
             f"cells/ring.spice, one minimum inverter and 2 fF on each phase",
             "# " + ",".join(COLUMNS)]
    lines += [",".join([row[0]] + [f"{value:.6g}" for value in row[1:]]) for row in rows]
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
