# ==============================================================================
# delay_table.py : ring stage delay against starving current
# ==============================================================================

import argparse
import concurrent.futures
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

# Below this control current the period passes 30 ns, so the run is longer.
SLOW_ICTL_UA = 2.5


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

def deck(root, corner, iref_ua, cell="ring", path="cells/ring.spice", wire_ff=2, ifloor_ua=None):
    """Deck fed by the bias tree from iref, or, with ifloor_ua given, by
    bench currents with iref_ua into ictl and ifloor_ua into ifloor."""
    mos, res, cap, vdd, temp = CORNERS[corner]
    wire = (lambda k: f"\nxlw{k} p{k} 0 cparasitic c={wire_ff:g}f") if wire_ff else (lambda k: "")
    loads = "\n".join(
        f"xlp{k} l{k} p{k} vdda vdda sg13_lv_pmos w=0.3u l=0.13u\n"
        f"xln{k} l{k} p{k} 0 0 sg13_lv_nmos w=0.15u l=0.13u" + wire(k) for k in range(16))
    phases = " ".join(f"p{k}" for k in range(16))
    if ifloor_ua is None:
        title = f"* {cell} delay table {corner} iref={iref_ua}u"
        bias = f"""irf fsrc iref {iref_ua}u
rrf fsrc iref 100meg"""
        tree = f".include {root}/cells/bias_tree.spice\n"
        feed = "xbias iref ictl ifloor vdda 0 bias_tree\n"
        stop = TSTOP
    else:
        # The nodesets keep the operating point off the weak-inversion
        # diodes, where the slow corner fails to converge.
        title = f"* {cell} delay table {corner} ictl={iref_ua}u ifloor={ifloor_ua}u"
        bias = f"""ictl fsrc ictl {iref_ua}u
rctl fsrc ictl 100meg
iflr fsrc ifloor {ifloor_ua}u
rflr fsrc ifloor 100meg
.nodeset v(ictl)=0.45 v(ifloor)=0.35"""
        tree = ""
        feed = ""
        stop = TSTOP if iref_ua >= SLOW_ICTL_UA else 3 * TSTOP
    return f"""{title}
.lib {MODELS}/cornerMOSlv.lib {mos}
.lib {MODELS}/cornerRES.lib {res}
.lib {MODELS}/cornerCAP.lib {cap}
.temp {temp}
{tree}.include {root}/{path}
vdd vdda 0 {vdd}
vmr vdda vdd_r 0
vrf fsrc 0 {vdd}
{bias}
ven esrc 0 pwl(0 0 5n 0 5.2n {vdd})
ren esrc en 1k
{feed}xring ictl ifloor en {phases} vdd_r 0 {cell}
{loads}
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(p0) i(vmr) @n.xring.xb.xmc.nsg13_lv_nmos[ids] @n.xring.xb.xmf.nsg13_lv_nmos[ids]
tran 10p {stop:g}
wrdata delay.txt v(p0) i(vmr) @n.xring.xb.xmc.nsg13_lv_nmos[ids] @n.xring.xb.xmf.nsg13_lv_nmos[ids]
.endc
.end
"""


def point(root, corner, iref_ua, ratios, **options):
    vdd = CORNERS[corner][3]
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder)
        (path / ".spiceinit").write_text(SPICEINIT)
        (path / "delay.sp").write_text(deck(root, corner, iref_ua, **options))
        result = subprocess.run(["ngspice", "-b", "delay.sp"], cwd=path,
                                capture_output=True, text=True, timeout=2700)
        if result.returncode != 0 or not (path / "delay.txt").exists():
            raise RecordError(f"ngspice failed at {corner}, iref {iref_ua} uA:\n{result.stdout[-2000:]}")
        t, columns = read_wrdata(path / "delay.txt")
    try:
        return measure(t, columns, vdd, ratios)
    except RecordError as error:
        raise RecordError(f"{error} at {corner}, iref {iref_ua} uA") from None


def measure(t, columns, vdd, ratios):
    """Currents, stage delay, frequency and supply current over the whole
    periods of p0 after the settling time."""
    if len(columns) != 4 or "p0" not in columns or "i(vmr)" not in columns:
        raise RecordError(f"the record holds {', '.join(columns)}, not p0, i(vmr) and two masters")
    keep = t >= SETTLE
    edges = crossings(t[keep], columns["p0"][keep], vdd / 2, +1)
    if len(edges) < 3:
        raise RecordError("the ring does not oscillate")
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
    parser.add_argument("--cell", default="ring")
    parser.add_argument("--file", help="cell file under the root, cells/CELL.spice by default")
    parser.add_argument("--wire-ff", type=float, default=2.0, help="wire load added on each phase")
    parser.add_argument("--ictl", type=float, nargs="+",
                        help="bench control currents in uA, in place of the bias tree")
    parser.add_argument("--ifloor", type=float, default=1.0, help="bench floor current in uA")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    root = pathlib.Path(args.root).resolve()
    path = args.file or f"cells/{args.cell}.spice"
    options = dict(cell=args.cell, path=path, wire_ff=args.wire_ff)
    if args.ictl:
        options["ifloor_ua"] = args.ifloor
    columns = COLUMNS if not args.ictl else (COLUMNS[0], "ictl_set_ua") + COLUMNS[2:]
    try:
        ratios = starving_ratios((root / path).read_text())
        runs = [(corner, iref_ua) for corner in args.corners for iref_ua in args.ictl or IREF_UA]
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            found = list(pool.map(lambda run: point(root, *run, ratios, **options), runs))
        rows = []
        for (corner, iref_ua), values in zip(runs, found):
            rows.append((corner, iref_ua) + values)
            print(f"{corner} {columns[1][:-3]} {iref_ua} uA: " + ", ".join(
                f"{name} {value:.4g}" for name, value in zip(columns[2:], values)), flush=True)
    except RecordError as error:
        print(f"delay_table: {error}", file=sys.stderr)
        return 1
    loads = "one minimum inverter" + (f" and {args.wire_ff:g} fF" if args.wire_ff else "")
    if args.ictl:
        command = " ".join(["python/liaripple/delay_table.py", "--cell", args.cell,
                            "--wire-ff", f"{args.wire_ff:g}", "--ifloor", f"{args.ifloor:g}"])
        source = (f"{command}: bench currents (Norton, 100 MOhm) into ictl and {args.ifloor:g} uA "
                  f"into ifloor of {path}")
    else:
        source = f"python/liaripple/delay_table.py: cells/bias_tree.spice feeding {path}"
    lines = [f"# generated by {source}, {loads} on each phase",
             "# " + ",".join(columns)]
    lines += [",".join([row[0]] + [f"{value:.6g}" for value in row[1:]]) for row in rows]
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
