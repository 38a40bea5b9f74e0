# ==============================================================================
# transconductor.py : transconductor layout from the kit's device PCells
# ==============================================================================

import pathlib

import gdstk

from core import (ACTIV, CONT, CUT, INSET, LANE_PITCH, MARGIN, METAL1, METAL2, METAL3, NWELL, PSD,
                  RING, Block, box, centred, device, hwire, label, nmos, pmos, snap, via, vwire)

OUTPUT = pathlib.Path("build/gds/transconductor.gds")

SALBLOCK = (28, 0)
SAL_SPACE = 0.42

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Main and dummy, and both halves of the mirror, are drawn as two-finger units
# (source, drain, source), which the extraction merges back into one device.
PAIR      = pmos("8u", "0.5u", 2)
MIRROR    = nmos("8u", "1u", 2)
SOURCE_R  = device("rppd", w="1u", l="10.2u", b="0")
MIRROR_R  = device("rppd", w="1u", l="6.4u", b="0")
CASCODE   = pmos("48u", "0.26u", 12)
REPLICA   = pmos("4u", "0.26u", 1)

PAIR_UNITS   = 12
MIRROR_UNITS = 16

WELL_GAP = 2.5     # between n-wells of different nets
TIE_GAP  = 3.0     # between the two common-gate wells, vcas runs in it
LANDING  = 0.9     # column landing inside a lone well, left of its device


def centroid(first, second, units):
    """ABBA order of two devices' units: common centroid in one row."""
    order = []
    for _ in range(units // 2):
        order += [first, second, second, first]
    return order


# ------------------------------------------------------------------------------
# Pair and mirror
# ------------------------------------------------------------------------------

def core_block(spread):
    main  = (PAIR, "isum", "vg", "sm")
    dummy = (PAIR, "nd", "vb", "sd")
    edge  = (PAIR, "vdda", "vdda", "vdda")
    prow = [edge] + centroid(main, dummy, PAIR_UNITS) + [edge]

    diode  = (MIRROR, "nd", "nd", "rd")
    output = (MIRROR, "isum", "nd", "rm")
    ground = (MIRROR, "vssa", "vssa", "vssa")
    nrow = ([(MIRROR_R, "rd", "vssa"), (MIRROR_R, "rm", "vssa"), ground]
            + centroid(diode, output, MIRROR_UNITS)
            + [ground, (SOURCE_R, "sm", "vdda"), (SOURCE_R, "sd", "vdda")])

    # Lanes nearest the devices first
    orders = {
        "ng":  ["nd", "vssa", "vdda"],
        "nsd": ["rd", "rm", "nd", "vssa", "isum", "sm", "sd"],
        "psd": ["sm", "sd", "isum", "nd", "vdda"],
        "pg":  ["vg", "vb", "vdda"],
    }

    # The PMOS row is centred over the mirror, nd and isum rise to the
    # common-gate wells above the block.
    n_width = sum(d.right - d.left for d, *_ in nrow) + 0.6 * (len(nrow) - 1) + 0.2 * 4
    p_width = sum(d.right - d.left for d, *_ in prow) + 0.6 * (len(prow) - 1)
    offset = snap((n_width - p_width) / 2)
    middle = RING + INSET + n_width / 2
    columns = {"nd": snap(middle - spread / 2), "isum": snap(middle + spread / 2),
               "sm": -2.9, "sd": -2.1, "vdda": -1.3}
    spans = {"vssa": "sides", "vdda": "sides"}
    block = Block("transconductor_core", nrow, prow, columns, orders, face=("nd", "isum"),
                  spans=spans, pmos_offset=offset)
    bridge_salicide_blocks(block.cell)
    return block


def bridge_salicide_blocks(cell):
    """Neighbouring resistors stand 0.8 um apart, which leaves their
    SalBlock 0.40 um apart, under the 0.42 um space. The gap is filled with
    SalBlock over field oxide instead, so the two blocks merge."""
    shapes = []
    for ref in cell.references:
        if ref.cell.name.startswith("rppd"):
            for polygon in ref.cell.polygons:
                if (polygon.layer, polygon.datatype) == SALBLOCK:
                    (x0, y0), (x1, y1) = polygon.bounding_box()
                    dx, dy = ref.origin
                    shapes.append((x0 + dx, y0 + dy, x1 + dx, y1 + dy))
    shapes.sort()
    for left, right in zip(shapes, shapes[1:]):
        gap = right[0] - left[2]
        if 0 < gap < SAL_SPACE and abs(left[1] - right[1]) < 1e-6:
            box(cell, SALBLOCK, left[2], max(left[1], right[1]), right[0], min(left[3], right[3]))


# ------------------------------------------------------------------------------
# Common-gate device and replica, each in its own well
# ------------------------------------------------------------------------------

class LoneWell:
    """One PMOS in an n-well of its own, the well's tap ring tied to the
    source. Gate lane below the device, drain and source lanes above it.
    tie: side of the ring where the source lane meets it."""

    def __init__(self, name, model, drain, gate, source, tie):
        self.cell = gdstk.Cell(name)
        c = self.cell
        x_dev = RING + INSET - model.left
        y_gate = RING + MARGIN
        y_dev = snap(y_gate + MARGIN - model.gate[1])
        c.add(gdstk.Reference(model.cell, (snap(x_dev), y_dev)))
        self.width = snap(x_dev + model.right + INSET + RING)
        y_drain = snap(y_dev + model.height + MARGIN)
        y_source = snap(y_drain + LANE_PITCH)
        self.height = snap(y_source + MARGIN + RING)
        self.lanes = {"gate": y_gate, "drain": y_drain, "source": y_source}

        # terminals onto lanes
        xg, yg = model.gate
        vwire(c, METAL1, x_dev + xg, y_dev + yg, y_gate, width=0.16)
        via(c, 1, x_dev + xg, y_gate)
        spans = {"gate": [x_dev + xg], "drain": [], "source": [LANDING]}
        for k, (xs, ys) in enumerate(model.strips):
            role = "source" if k % 2 == 0 else "drain"
            vwire(c, METAL1, x_dev + xs, y_dev + ys, self.lanes[role], width=0.16)
            via(c, 1, x_dev + xs, self.lanes[role])
            spans[role].append(x_dev + xs)
        x_tie = RING / 2 if tie == "left" else self.width - RING / 2
        spans["source"].append(x_tie)
        via(c, 1, x_tie, y_source)
        self.spans = {role: (min(xs) - 0.05, max(xs) + 0.05) for role, xs in spans.items()}
        for role, (x0, x1) in self.spans.items():
            hwire(c, METAL2, x0, x1, self.lanes[role])

        # tap ring, well and implant
        tap_ring(c, 0.0, 0.0, self.width, self.height)
        box(c, NWELL, -0.4, -0.4, self.width + 0.4, self.height + 0.4)
        box(c, PSD, x_dev + model.left - 0.3, y_dev + model.gate[1] - 0.2,
            x_dev + model.right + 0.3, y_dev + model.height + 0.35)
        self.nets = {"gate": gate, "drain": drain, "source": source}


def tap_ring(cell, x0, y0, x1, y1):
    """N-tap ring on Activ and Metal1, contacts at a 0.4 um pitch."""
    for xa, ya, xb, yb in ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                           (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)):
        box(cell, ACTIV, xa, ya, xb, yb)
        box(cell, METAL1, xa, ya, xb, yb)
    half = RING / 2
    count = int((x1 - x0 - RING) / 0.4)
    start = x0 + (x1 - x0 - count * 0.4) / 2
    for k in range(count + 1):
        centred(cell, CONT, start + k * 0.4, y0 + half, CUT)
        centred(cell, CONT, start + k * 0.4, y1 - half, CUT)
    count = int((y1 - y0 - RING - 0.8) / 0.4)
    start = y0 + (y1 - y0 - count * 0.4) / 2
    for k in range(count + 1):
        centred(cell, CONT, x0 + half, start + k * 0.4, CUT)
        centred(cell, CONT, x1 - half, start + k * 0.4, CUT)


# ------------------------------------------------------------------------------
# Transconductor
# ------------------------------------------------------------------------------

def transconductor():
    replica = LoneWell("transconductor_replica", REPLICA, "vcas", "vcas", "nd", "left")
    cascode = LoneWell("transconductor_cascode", CASCODE, "ictl", "vcas", "isum", "right")
    block = core_block(replica.width + TIE_GAP)
    top = gdstk.Cell("transconductor")
    top.add(gdstk.Reference(block.cell, (0, 0)))

    # common-gate wells above the block, each landing on its column
    x_nd, x_isum = block.columns["nd"], block.columns["isum"]
    y_well = snap(block.height + WELL_GAP)
    x_replica = snap(x_nd - LANDING)
    x_cascode = snap(x_replica + replica.width + TIE_GAP)
    if abs(x_cascode + LANDING - x_isum) > 1e-6:
        raise RuntimeError("isum column misses the cascode well's landing")
    top.add(gdstk.Reference(replica.cell, (x_replica, y_well)))
    top.add(gdstk.Reference(cascode.cell, (x_cascode, y_well)))
    for x, well in ((x_nd, replica), (x_isum, cascode)):
        y = y_well + well.lanes["source"]
        vwire(top, METAL3, x, block.height, y)
        via(top, 2, x, y)

    # vcas in the gap between the wells: replica gate and drain, cascode gate
    x_vcas = snap(x_replica + replica.width + TIE_GAP / 2)
    ys = [y_well + replica.lanes["gate"], y_well + replica.lanes["drain"], y_well + cascode.lanes["gate"]]
    hwire(top, METAL2, x_replica + replica.spans["gate"][0], x_vcas, ys[0])
    hwire(top, METAL2, x_replica + replica.spans["drain"][0], x_vcas, ys[1])
    hwire(top, METAL2, x_vcas, x_cascode + cascode.spans["gate"][1], ys[2])
    vwire(top, METAL3, x_vcas, min(ys), max(ys))
    for y in ys:
        via(top, 2, x_vcas, y)

    # ictl out to the right of the cascode well
    y_ictl = y_well + cascode.lanes["drain"]
    x_ictl = snap(x_cascode + cascode.width + 1.0)
    hwire(top, METAL2, x_cascode + cascode.spans["drain"][0], x_ictl, y_ictl)

    # ports
    for net in ("vg", "vb"):
        y, x0, _ = block.lanes[("pg", net)]
        hwire(top, METAL2, x0, x0 + 1.0, y)
        label(top, METAL2, net, x0 + 0.5, y)
    for net, channel in (("vdda", "pg"), ("vssa", "ng")):
        y, x0, _ = block.lanes[(channel, net)]
        hwire(top, METAL2, x0 + 0.2, x0 + 1.2, y)
        label(top, METAL2, net, x0 + 0.7, y)
    label(top, METAL3, "isum", x_isum, block.height + 0.5)
    label(top, METAL3, "vcas", x_vcas, (min(ys) + max(ys)) / 2)
    label(top, METAL2, "ictl", x_ictl - 0.3, y_ictl)
    return top


def main():
    top = transconductor()
    library = gdstk.Library("transconductor", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"transconductor: {x1 - x0:.2f} um x {y1 - y0:.2f} um, {OUTPUT}")


if __name__ == "__main__":
    main()
