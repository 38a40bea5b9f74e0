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
# (source, drain, source), which LVS merges back into one device.
PAIR      = pmos("8u", "0.5u", 2)
MIRROR    = nmos("8u", "1u", 2)
SOURCE_R  = device("rppd", w="1u", l="6.8u", b="0")
MIRROR_R  = device("rppd", w="1u", l="4.4u", b="0")
CASCODE   = pmos("48u", "0.26u", 12)
REPLICA   = pmos("4u", "0.26u", 1)

PAIR_UNITS   = 12
MIRROR_UNITS = 16

COLUMN_PITCH = 0.8
WELL_SPACE   = 2.6     # tap ring to tap ring of wells on different nets
SPACING      = 0.55    # between Metal2 lanes of different nets in a gap
MIN_COLUMN   = 0.6


def centroid(first, second, units):
    """ABBA order of two devices' units: common centroid in one row."""
    order = []
    for _ in range(units // 2):
        order += [first, second, second, first]
    return order


# ------------------------------------------------------------------------------
# Pair over mirror, resistors under the common-gate device
# ------------------------------------------------------------------------------

def pair_block():
    main  = (PAIR, "isum", "vg", "sm")
    dummy = (PAIR, "nd", "vb", "sd")
    edge  = (PAIR, "vdda", "vdda", "vdda")
    prow = [edge] + centroid(main, dummy, PAIR_UNITS) + [edge]

    diode  = (MIRROR, "nd", "nd", "rd")
    output = (MIRROR, "isum", "nd", "rm")
    ground = (MIRROR, "vssa", "vssa", "vssa")
    nrow = [ground] + centroid(diode, output, MIRROR_UNITS) + [ground]

    # Lanes nearest the devices first
    orders = {
        "ng":  ["nd", "vssa"],
        "nsd": ["rd", "rm", "nd", "isum", "vssa"],
        "psd": ["sm", "sd", "isum", "nd", "vdda"],
        "pg":  ["vg", "vb", "vdda"],
    }
    n_width = sum(d.right - d.left for d, *_ in nrow) + 0.6 * (len(nrow) - 1)
    p_width = sum(d.right - d.left for d, *_ in prow) + 0.6 * (len(prow) - 1)
    spans = {net: "right" for net in ("nd", "isum", "rd", "rm", "sm", "sd")}
    spans.update(vssa="sides", vdda="sides")
    return Block("transconductor_pair", nrow, prow, {}, orders, spans=spans,
                 pmos_offset=snap((n_width - p_width) / 2))


def source_block():
    """Degeneration resistors in the NMOS row and the common-gate device
    above them, whose well and tap ring are tied to isum. nd only passes
    through on its way to the replica."""
    nrow = [(MIRROR_R, "rd", "vssa"), (MIRROR_R, "rm", "vssa"),
            (SOURCE_R, "sm", "vdda"), (SOURCE_R, "sd", "vdda")]
    prow = [(CASCODE, "ictl", "vcas", "isum")]
    orders = {
        "ng":  ["vssa", "vdda"],
        "nsd": ["rd", "rm", "sm", "sd"],
        "psd": ["ictl", "isum", "nd"],
        "pg":  ["vcas"],
    }
    spans = {net: "left" for net in ("rd", "rm", "sm", "sd", "vdda", "isum")}
    spans.update(vssa="sides", nd="sides", vcas="right")
    block = Block("transconductor_source", nrow, prow, {}, orders, spans=spans)
    via(block.cell, 1, RING / 2, block.lane("psd", "isum"))
    bridge_salicide_blocks(block.cell)
    return block


def bridge_salicide_blocks(cell):
    """Neighbouring resistors stand 0.8 um apart, which leaves their
    SalBlock 0.40 um apart, under the 0.42 um space. The gap is filled with
    SalBlock over field oxide instead, so the blocks merge."""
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
# Replica in its own well
# ------------------------------------------------------------------------------

class LoneWell:
    """One PMOS in an n-well of its own, the well's tap ring tied to the
    source on its left side. Gate lane below the device, drain and source
    lanes above it."""

    def __init__(self, name, model, drain, gate, source):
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
        spans = {"gate": [x_dev + xg], "drain": [], "source": []}
        for k, (xs, ys) in enumerate(model.strips):
            role = "source" if k % 2 == 0 else "drain"
            vwire(c, METAL1, x_dev + xs, y_dev + ys, self.lanes[role], width=0.16)
            via(c, 1, x_dev + xs, self.lanes[role])
            spans[role].append(x_dev + xs)
        spans["source"].append(RING / 2)
        via(c, 1, RING / 2, y_source)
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

class Gap:
    """Metal3 columns between two blocks side by side. Lanes of the left
    block end at x_left, lanes of the right one start at x_right, and each
    net meets its own column on Metal2."""

    def __init__(self, nets, x_left, x_right):
        self.columns = {net: snap(x_left + COLUMN_PITCH * (k + 1)) for k, net in enumerate(nets)}
        if x_left + COLUMN_PITCH * (len(nets) + 1) > x_right + 1e-9:
            raise RuntimeError("the gap is too narrow for its columns")
        self.x_left, self.x_right = x_left, x_right

    def clear(self, left, right):
        """True where no left lane reaches past the start of a right lane
        of another net at the same height."""
        for net_a, y_a in left:
            for net_b, y_b in right:
                if net_a != net_b and abs(y_a - y_b) < SPACING \
                        and self.columns[net_a] > self.columns[net_b] - 0.5:
                    return False
        return True

    def draw(self, cell, left, right):
        ys = {}
        for side, lanes in (("left", left), ("right", right)):
            for net, y, *edge in lanes:
                x = self.columns[net]
                end = edge[0] if edge else (self.x_left if side == "left" else self.x_right)
                hwire(cell, METAL2, end, x, y)
                via(cell, 2, x, y)
                ys.setdefault(net, []).append(y)
        # A column that joins lanes at one height still gets the Metal3 area
        # of the kit's minimum (0.144 um2).
        for net, values in ys.items():
            y0, y1 = min(values), max(values)
            reach = max(0.0, MIN_COLUMN - (y1 - y0)) / 2
            vwire(cell, METAL3, self.columns[net], y0 - reach, y1 + reach)


def exits(block, side, dy=0.0):
    """Lanes of a block that reach its left or right edge, as (net, y)."""
    edge = 0.0 if side == "left" else block.width
    return [(net, y + dy) for (channel, net), (y, x0, x1) in block.lanes.items()
            if abs((x0 if side == "left" else x1) - edge) < 1e-6]


def place(gap, left, lanes_at, centre):
    """Vertical offset nearest centre at which the lanes clear the gap."""
    for step in range(2000):
        dy = snap(centre + (step + 1) // 2 * 0.01 * (1 if step % 2 else -1))
        if gap.clear(left, lanes_at(dy)):
            return dy
    raise RuntimeError("no place for the block beside its gap")


def transconductor():
    pair = pair_block()
    source = source_block()
    replica = LoneWell("transconductor_replica", REPLICA, "vcas", "vcas", "nd")
    top = gdstk.Cell("transconductor")
    top.add(gdstk.Reference(pair.cell, (0, 0)))

    # resistors and common-gate device right of the pair
    nets = ["vssa", "rd", "rm", "nd", "isum", "sm", "sd", "vdda"]
    x_source = snap(pair.width + COLUMN_PITCH * (len(nets) + 1))
    first = Gap(nets, pair.width, x_source)
    left = exits(pair, "right")
    y_source = place(first, left, lambda dy: exits(source, "left", dy),
                     (pair.height - source.height) / 2)
    top.add(gdstk.Reference(source.cell, (x_source, y_source)))
    first.draw(top, left, exits(source, "left", y_source))

    # replica right of the common-gate device, nd and vcas in the gap
    x_edge = x_source + source.width
    x_replica = snap(x_edge + WELL_SPACE + 0.4)
    second = Gap(["nd", "vcas"], x_edge, x_replica)
    left = [lane for lane in exits(source, "right", y_source) if lane[0] in second.columns]

    def replica_lanes(dy):
        return [(replica.nets[role], dy + replica.lanes[role], x_replica + replica.spans[role][0])
                for role in ("gate", "drain", "source")]

    y_replica = place(second, left, lambda dy: [lane[:2] for lane in replica_lanes(dy)],
                      y_source + source.lane("psd", "nd") - replica.lanes["source"])
    top.add(gdstk.Reference(replica.cell, (x_replica, y_replica)))
    second.draw(top, left, replica_lanes(y_replica))

    # ports
    for net in ("vg", "vb"):
        y, x0, _ = pair.lanes[("pg", net)]
        hwire(top, METAL2, x0, x0 + 1.0, y)
        label(top, METAL2, net, x0 + 0.5, y)
    for net, channel in (("vdda", "pg"), ("vssa", "ng")):
        y, x0, _ = pair.lanes[(channel, net)]
        hwire(top, METAL2, x0 + 0.2, x0 + 1.2, y)
        label(top, METAL2, net, x0 + 0.7, y)
    y, x0, _ = source.lanes[("psd", "ictl")]
    hwire(top, METAL2, x_source + x0, x_source + x0 + 1.0, y_source + y)
    label(top, METAL2, "ictl", x_source + x0 + 0.5, y_source + y)
    for gap, net in ((first, "isum"), (second, "vcas")):
        y = source.lane("psd", "isum") if net == "isum" else source.lane("pg", "vcas")
        label(top, METAL3, net, gap.columns[net], y_source + y)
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
