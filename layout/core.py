# ==============================================================================
# core.py : ring layout from the kit's device PCells
# ==============================================================================

import os
import pathlib
import sys

import gdstk

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
sys.path.append(str(KIT / "python"))
sys.path.append(str(KIT / "python/pycell4klayout-api/source/python"))
os.environ.setdefault("KLAYOUT_PATH", str(KIT))

import pya                # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUTPUT = pathlib.Path("build/gds/ring.gds")

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
METAL2  = (10, 0)
PSD     = (14, 0)
VIA1    = (19, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
NWELL   = (31, 0)
VIA3    = (49, 0)
METAL4  = (50, 0)
TEXT    = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

GRID       = 0.005
CUT        = 0.16     # contact
VIA        = 0.19     # Via1 to Via3
WIRE       = 0.20     # Metal2 to Metal4
STUB       = 0.16     # Metal1
PAD1       = (0.26, 0.31)
LANE_PITCH = 0.50
MARGIN     = 0.45     # device to first lane, last lane to ring
RING       = 0.50     # tap ring width
DEVICE_GAP = 0.60
INSET      = 0.80     # ring to the first and last device


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def centred(cell, layer, x, y, width, height=None):
    height = width if height is None else height
    box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via(cell, level, x, y, upper="v"):
    """Via of the given level (1: Metal1-Metal2, 2: Metal2-Metal3, 3:
    Metal3-Metal4) with its landing pads. Metal2 runs horizontally and
    Metal3 vertically, so each pad is long along its wire, which keeps
    neighbouring lanes at full spacing."""
    cut = {1: VIA1, 2: VIA2, 3: VIA3}[level]
    centred(cell, cut, x, y, VIA)
    along, across = VIA + 0.10, WIRE
    if level == 1:
        centred(cell, METAL1, x, y, *PAD1)
        centred(cell, METAL2, x, y, along, across)
    elif level == 2:
        centred(cell, METAL2, x, y, along, across)
        centred(cell, METAL3, x, y, across, along)
    else:
        centred(cell, METAL3, x, y, across, along)
        if upper == "v":
            centred(cell, METAL4, x, y, across, along)
        else:
            centred(cell, METAL4, x, y, along, across)


def hwire(cell, layer, x0, x1, y, width=WIRE):
    box(cell, layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vwire(cell, layer, x, y0, y1, width=WIRE):
    box(cell, layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


# ------------------------------------------------------------------------------
# Kit PCells
# ------------------------------------------------------------------------------

_kit_layout = pya.Layout()
_kit_layout.technology_name = "sg13g2"
_devices = {}


class Device:
    """One PCell variant as a gdstk cell, with its contact strips, gate
    fingers and the gate contact added below the fingers."""

    def __init__(self, kind, **params):
        self.kind = kind
        key = (kind, tuple(sorted(params.items())))
        name = f"{kind}_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
        name = name.replace(".", "p")
        pcell = _kit_layout.create_cell(kind, "SG13_dev", dict(params))
        if pcell is None:
            raise RuntimeError(f"PCell {kind} {params} not made")
        self.cell = gdstk.Cell(name)
        strips, fingers, pads = set(), set(), set()
        dbu = _kit_layout.dbu
        for index in _kit_layout.layer_indexes():
            info = _kit_layout.get_info(index)
            layer = (info.layer, info.datatype)
            if info.datatype != 0:
                continue
            shapes = pcell.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_box() or shape.is_polygon() or shape.is_path():
                    polygon = shape.polygon.transformed(shapes.trans())
                    points = [(p.x * dbu, p.y * dbu) for p in polygon.each_point_hull()]
                    self.cell.add(gdstk.Polygon(points, layer=layer[0], datatype=layer[1]))
                    bbox = polygon.bbox()
                    rect = (bbox.left * dbu, bbox.bottom * dbu, bbox.right * dbu, bbox.top * dbu)
                    if layer == METAL1:
                        (pads if kind == "rppd" else strips).add(rect)
                    elif layer == GATPOLY and kind != "rppd":
                        fingers.add(rect)
                shapes.next()
        if kind == "rppd":
            bottom, top = sorted(pads, key=lambda r: r[1])
            x = (bottom[0] + bottom[2]) / 2
            self.strips = [(x, top[3])]
            self.gate = (x, bottom[1])
            self.height = top[3]
        else:
            self.strips = sorted(((r[0] + r[2]) / 2, r[3]) for r in strips)
            self.height = max(r[3] for r in strips)
            self._gate_contact(sorted(fingers))
        left, right = [], []
        for polygon in self.cell.polygons:
            if (polygon.layer, polygon.datatype) in (ACTIV, GATPOLY, METAL1):
                (x0, _), (x1, _) = polygon.bounding_box()
                left.append(x0)
                right.append(x1)
        self.left, self.right = min(left), max(right)
        _devices[key] = self

    def _gate_contact(self, fingers):
        bottom = min(f[1] for f in fingers)
        x0 = min(f[0] for f in fingers)
        x1 = max(f[2] for f in fingers)
        middle = fingers[len(fingers) // 2]
        xg = (middle[0] + middle[2]) / 2
        x0, x1 = min(x0, xg - 0.15), max(x1, xg + 0.15)
        box(self.cell, GATPOLY, x0, bottom - 0.40, x1, bottom)
        yc = bottom - 0.25
        centred(self.cell, CONT, xg, yc, CUT)
        centred(self.cell, METAL1, xg, yc, 0.26)
        self.gate = (xg, yc - 0.13)


def device(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    return _devices.get(key) or Device(kind, **params)


def nmos(w, l, ng=1):
    return device("nmos", w=w, l=l, ng=str(ng))


def pmos(w, l, ng=1):
    return device("pmos", w=w, l=l, ng=str(ng))


# ------------------------------------------------------------------------------
# Blocks: an NMOS row and a PMOS row, each with two wiring channels
# ------------------------------------------------------------------------------

class Block:
    """Two device rows in tap rings. The NMOS row has its gate channel below
    and its source/drain channel above; the PMOS row above it is mirrored,
    source/drain channel below and gate channel on top. Each channel gives
    every net one Metal2 lane, Metal1 stubs rise from the terminals to it,
    and Metal3 columns join a net's lanes across channels.

    A device is (model, drain, gate, source), an rppd is (model, top,
    bottom). columns maps a net to its column's x (negative from the right
    side), face lists the nets whose columns run to the top edge, spans
    maps a net to the sides its lanes must reach ("sides", "left" or
    "right"), balance lists pairs of nets whose lanes are made equal, and
    flush raises every device's source/drain contacts to the level of the
    tallest device in its row."""

    def __init__(self, name, nrow, prow, columns, orders, face=(), spans=None,
                 pmos_offset=0.0, balance=(), flush=False):
        self.cell = gdstk.Cell(name)
        self.balance = balance
        spans = dict(spans or {})
        self.lanes = {}
        nplace = self._place_row(nrow, DEVICE_GAP, flush)
        pplace = self._place_row(prow, DEVICE_GAP, flush)
        inner = max(p[-1][1] + p[-1][0].right for p in (nplace, pplace) if p)
        self.width = snap(inner + 2 * (RING + INSET))
        self.columns = {net: (x if x >= 0 else self.width + x) for net, x in columns.items()}
        x_start = RING + INSET
        w = self.width
        for net, value in list(spans.items()):
            if value == "sides":
                spans[net] = (0.0, w)
            elif value == "right":
                spans[net] = (None, w)
            elif value == "left":
                spans[net] = (0.0, None)

        # NMOS: gate channel, row, source/drain channel
        y = RING
        ng_nets = orders["ng"]
        gate_lanes = [y + MARGIN + k * LANE_PITCH for k in range(len(ng_nets))]
        drop = max(-d.gate[1] for d, _, _, _ in nplace)
        y_n = snap(gate_lanes[-1] + MARGIN + drop)
        nsd_nets = orders["nsd"]
        top = max(d.height for d, _, _, _ in nplace)
        sd_lanes = [y_n + top + MARGIN + k * LANE_PITCH for k in range(len(nsd_nets))]
        self._row(nplace, x_start, y_n, False)
        self._channel("ng", ng_nets, list(reversed(gate_lanes)), self._terms(nplace, x_start, y_n, False, "g"), spans)
        self._channel("nsd", nsd_nets, sd_lanes, self._terms(nplace, x_start, y_n, False, "sd"), spans)
        ptap_top = snap(sd_lanes[-1] + MARGIN + RING)
        self._ring(0.0, ptap_top, ptap=True)

        # PMOS: source/drain channel, mirrored row, gate channel
        nwell_bottom = ptap_top + 0.8
        ntap_bottom = nwell_bottom + 0.4
        psd_nets = orders["psd"]
        psd_lanes = [ntap_bottom + RING + MARGIN + k * LANE_PITCH for k in range(len(psd_nets))]
        ptop = max(d.height for d, _, _, _ in pplace)
        y_p = snap(psd_lanes[-1] + MARGIN + ptop)
        rise = max(-d.gate[1] for d, _, _, _ in pplace)
        pg_nets = orders["pg"]
        pg_lanes = [y_p + rise + MARGIN + k * LANE_PITCH for k in range(len(pg_nets))]
        xp = x_start + pmos_offset
        self._row(pplace, xp, y_p, True)
        self._channel("psd", psd_nets, list(reversed(psd_lanes)), self._terms(pplace, xp, y_p, True, "sd"), spans)
        self._channel("pg", pg_nets, pg_lanes, self._terms(pplace, xp, y_p, True, "g"), spans)
        ntap_top = snap(pg_lanes[-1] + MARGIN + RING)
        self._ring(ntap_bottom, ntap_top, ptap=False)
        self.height = snap(ntap_top + 0.4)
        box(self.cell, NWELL, -0.4, nwell_bottom, w + 0.4, self.height)
        xs = [xp + x + d.left for d, x, _, _ in pplace] + [xp + x + d.right for d, x, _, _ in pplace]
        box(self.cell, PSD, min(xs) - 0.3, y_p - ptop - 0.35, max(xs) + 0.3, y_p + rise + 0.2)

        # supplies onto the tap rings
        for channel, net in (("ng", "vssa"), ("nsd", "vssa"), ("psd", "vdda"), ("pg", "vdda")):
            if (channel, net) in self.lanes:
                y, x0, x1 = self.lanes[(channel, net)]
                for x in (RING / 2, w - RING / 2):
                    if x0 - 0.2 <= x <= x1 + 0.2:
                        via(self.cell, 1, x, y)

        # columns
        for net, x in self.columns.items():
            ys = [y for (channel, n), (y, _, _) in self.lanes.items() if n == net]
            if not ys:
                raise RuntimeError(f"{name}: column {net} meets no lane")
            y1 = self.height if net in face else max(ys)
            vwire(self.cell, METAL3, x, min(ys), y1)
            for y in ys:
                via(self.cell, 2, x, y)
        for (channel, net), (y, x0, x1) in self.lanes.items():
            shared = [c for (c, n) in self.lanes if n == net]
            if len(shared) > 1 and net not in self.columns and net not in spans:
                raise RuntimeError(f"{name}: {net} in {shared} has no column")

    def _place_row(self, devices, gap, flush):
        """Devices left to right, each with its x and its shift towards the
        source/drain channel."""
        placed, x = [], 0.0
        top = max(entry[0].height for entry in devices) if devices else 0.0
        for entry in devices:
            model, nets = entry[0], entry[1:]
            offset = x - model.left
            shift = snap(top - model.height) if flush else 0.0
            placed.append((model, snap(offset), nets, shift))
            x = offset + model.right + (gap + 0.2 if model.kind == "rppd" else gap)
        return placed

    def _row(self, placed, x0, y0, mirror):
        sign = -1 if mirror else 1
        for model, x, _, shift in placed:
            ref = gdstk.Reference(model.cell, (snap(x0 + x), snap(y0 + sign * shift)), x_reflection=mirror)
            self.cell.add(ref)

    def _terms(self, placed, x0, y0, mirror, kind):
        sign = -1 if mirror else 1
        terms = []
        for model, x, nets, shift in placed:
            y = y0 + sign * shift
            if kind == "g":
                xg, yg = model.gate
                terms.append((nets[1], x0 + x + xg, y + sign * yg))
            else:
                if model.kind == "rppd":
                    strip_nets = [nets[0]]
                else:
                    drain, source = nets[0], nets[2]
                    strip_nets = [source if k % 2 == 0 else drain for k in range(len(model.strips))]
                for net, (xs, ys) in zip(strip_nets, model.strips):
                    terms.append((net, x0 + x + xs, y + sign * ys))
        return terms

    def _channel(self, channel, nets, lane_ys, terms, spans):
        ys = {net: snap(y) for net, y in zip(nets, lane_ys)}
        extent = {}
        for net, x, y_end in terms:
            if net not in ys:
                raise RuntimeError(f"{self.cell.name}: {net} has no lane in {channel}")
            y = ys[net]
            vwire(self.cell, METAL1, x, y_end, y, width=STUB)
            via(self.cell, 1, x, y)
            extent.setdefault(net, []).append(x)
        reach = {}
        for net, y in ys.items():
            xs = extent.get(net, [])
            if net in self.columns:
                xs.append(self.columns[net])
            if net in spans:
                x0, x1 = spans[net]
                xs += [v for v in (x0, x1) if v is not None]
            if not xs:
                raise RuntimeError(f"{self.cell.name}: lane {net} in {channel} is empty")
            x0, x1 = min(xs), max(xs)
            left, right = spans.get(net, (None, None))
            x0 = x0 if left is not None else x0 - 0.2
            x1 = x1 if right is not None else x1 + 0.2
            reach[net] = [x0, max(x1, x0 + 1.0)]

        # Complementary nets get lanes of equal length, the shorter one
        # lengthened into the block, so that both phases see the same load.
        for pair in self.balance:
            if all(net in reach for net in pair):
                short, long = sorted(pair, key=lambda net: reach[net][1] - reach[net][0])
                extra = (reach[long][1] - reach[long][0]) - (reach[short][1] - reach[short][0])
                x0, x1 = reach[short]
                if x1 + extra <= self.width - RING - 0.3:
                    reach[short][1] = x1 + extra
                else:
                    reach[short][0] = x0 - extra

        for net, (x0, x1) in reach.items():
            y = ys[net]
            box(self.cell, METAL2, x0, y - WIRE / 2, x1, y + WIRE / 2)
            self.lanes[(channel, net)] = (y, x0, x1)

    def _ring(self, y0, y1, ptap):
        w = self.width
        c = self.cell
        sides = [(0, y0, w, y0 + RING), (0, y1 - RING, w, y1),
                 (0, y0, RING, y1), (w - RING, y0, w, y1)]
        for x0, ya, x1, yb in sides:
            box(c, ACTIV, x0, ya, x1, yb)
            box(c, METAL1, x0, ya, x1, yb)
        if ptap:
            box(c, PSD, -0.1, y0 - 0.1, w + 0.1, y0 + RING + 0.1)
            box(c, PSD, -0.1, y1 - RING - 0.1, w + 0.1, y1 + 0.1)
            box(c, PSD, -0.1, y0 - 0.1, RING + 0.1, y1 + 0.1)
            box(c, PSD, w - RING - 0.1, y0 - 0.1, w + 0.1, y1 + 0.1)
        half = RING / 2
        count = int((w - RING) / 0.4)
        start = (w - count * 0.4) / 2
        for k in range(count + 1):
            x = start + k * 0.4
            centred(c, CONT, x, y0 + half, CUT)
            centred(c, CONT, x, y1 - half, CUT)
        count = int((y1 - y0 - RING - 0.8) / 0.4)
        start = y0 + (y1 - y0 - count * 0.4) / 2
        for k in range(count + 1):
            y = start + k * 0.4
            centred(c, CONT, half, y, CUT)
            centred(c, CONT, w - half, y, CUT)

    def lane(self, channel, net):
        return self.lanes[(channel, net)][0]


# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------

# Inputs enter at xa and xab from the stage's left side, outputs leave at the
# mirrored places from its right side, all on Metal3 columns to the face.
XA  = 2.0
XAB = 3.5


def stage():
    nrow = [
        (nmos("6.4u", "0.26u"), "sn_a", "vnc", "vssa"),
        (nmos("4.88u", "0.26u"), "sn_a", "vnf", "vssa"),
        (nmos("4u", "0.13u", 2), "o", "a", "sn_a"),
        (nmos("4u", "0.13u", 2), "ob", "ab", "sn_b"),
        (nmos("4.88u", "0.26u"), "sn_b", "vnf", "vssa"),
        (nmos("6.4u", "0.26u"), "sn_b", "vnc", "vssa"),
        (nmos("0.3u", "0.13u"), "o", "ob", "kn"),
        (nmos("0.8u", "0.26u"), "kn", "vnc", "vssa"),
        (nmos("0.61u", "0.26u"), "kn", "vnf", "vssa"),
        (nmos("0.3u", "0.13u"), "ob", "o", "kn"),
    ]
    prow = [
        (pmos("5.56u", "0.26u"), "sp_a", "vp", "vdda"),
        (pmos("8u", "0.13u", 4), "o", "a", "sp_a"),
        (pmos("8u", "0.13u", 4), "ob", "ab", "sp_b"),
        (pmos("5.56u", "0.26u"), "sp_b", "vp", "vdda"),
        (pmos("0.5u", "0.13u"), "o", "ob", "kp"),
        (pmos("0.7u", "0.26u"), "kp", "vp", "vdda"),
        (pmos("0.5u", "0.13u"), "ob", "o", "kp"),
    ]
    # Lanes nearest the devices first. o and ob never lie side by side, nor
    # an inverter's input beside its output where they run together, and a
    # supply lane shields the bias lanes from the phases.
    orders = {
        "ng":  ["ob", "a", "o", "ab", "vssa", "vnf", "vnc"],
        "nsd": ["sn_a", "ob", "kn", "o", "sn_b", "vssa"],
        "psd": ["sp_a", "ob", "kp", "o", "sp_b", "vdda"],
        "pg":  ["ob", "a", "o", "ab", "vdda", "vp"],
    }
    columns = {"a": XA, "ab": XAB, "o": -XA, "ob": -XAB}
    spans = {net: "sides" for net in ("vnc", "vnf", "vssa", "vdda", "vp")}
    return Block("ring_stage", nrow, prow, columns, orders, face=("a", "ab", "o", "ob"),
                 spans=spans, pmos_offset=1.5, balance=(("a", "ab"), ("o", "ob")), flush=True)


# ------------------------------------------------------------------------------
# Starving bias and start kick
# ------------------------------------------------------------------------------

def bias():
    nrow = [
        (nmos("6u", "0.26u"), "ictl", "ictl", "smc"),
        (device("rppd", w="4u", l="2.3u", b="0"), "smc", "vssa"),
        (nmos("0.5u", "0.26u"), "ifloor", "ifloor", "vssa"),
        (nmos("6u", "0.26u"), "vp", "ictl", "vssa"),
        (nmos("3u", "0.26u"), "vp", "ifloor", "vssa"),
        (device("rppd", w="1u", l="2.57u", b="0"), "vdda", "scc"),
    ]
    prow = [
        (pmos("6u", "0.26u"), "vp", "vp", "scc"),
    ]
    orders = {
        "ng":  ["ictl", "ifloor", "scc", "vssa"],
        "nsd": ["smc", "ictl", "ifloor", "vp", "vdda", "vssa"],
        "psd": ["vp", "scc", "vdda"],
        "pg":  ["vp"],
    }
    columns = {"ictl": 1.3, "ifloor": 2.1, "vp": 2.9, "scc": 3.7, "vdda": 4.5}
    spans = {net: "right" for net in ("ictl", "ifloor", "vssa", "vdda", "vp")}
    return Block("ring_bias", nrow, prow, columns, orders, spans=spans)


def kick():
    nrow = [
        (nmos("0.15u", "0.13u"), "enb", "en", "vssa"),
        (nmos("0.5u", "0.13u"), "p0", "enb", "vssa"),
    ]
    prow = [
        (pmos("0.3u", "0.13u"), "enb", "en", "vdda"),
        (pmos("1u", "0.13u"), "p8", "en", "vdda"),
    ]
    orders = {
        "ng":  ["en", "enb"],
        "nsd": ["enb", "p0", "vssa"],
        "psd": ["enb", "p8", "vdda"],
        "pg":  ["en"],
    }
    columns = {"en": 1.3, "enb": 2.1}
    spans = {"vssa": "left", "vdda": "left", "en": "left", "p0": "right", "p8": "right"}
    return Block("ring_kick", nrow, prow, columns, orders, spans=spans)


# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------

# Nets of each stage's pins, stages S1 to S8 as in the schematic
STAGE_NETS = [
    ("p7", "p15", "p0", "p8"), ("p0", "p8", "p9", "p1"), ("p9", "p1", "p2", "p10"),
    ("p2", "p10", "p11", "p3"), ("p11", "p3", "p4", "p12"), ("p4", "p12", "p13", "p5"),
    ("p13", "p5", "p6", "p14"), ("p6", "p14", "p15", "p7"),
]

BUSES     = ["vssa", "vdda", "ictl", "ifloor", "vp"]
BUS_X0    = -1.6
BUS_PITCH = 0.8
CLEARANCE = 0.5     # kick block to the faces and to the crossover
SPACING   = 0.55    # between Metal2 lanes of different nets


class Wires:
    """Metal drawn in the ring's top cell, with the path length of each
    stage-to-stage wire."""

    def __init__(self, cell):
        self.cell = cell
        self.length = {}

    def path(self, net, points, layers, vias):
        """A Manhattan path through points; layers[k] draws segment k and
        vias[k] joins segments k and k+1 (a level, or (3, direction))."""
        for (x0, y0), (x1, y1), layer in zip(points, points[1:], layers):
            if x0 == x1:
                vwire(self.cell, layer, x0, y0, y1)
            else:
                hwire(self.cell, layer, x0, x1, y0)
        for point, level in zip(points[1:-1], vias):
            if isinstance(level, tuple):
                via(self.cell, level[0], *point, upper=level[1])
            elif level:
                via(self.cell, level, *point)
        self.length[net] = sum(abs(x1 - x0) + abs(y1 - y0)
                               for (x0, y0), (x1, y1) in zip(points, points[1:]))


def ring():
    unit = stage()
    starve = bias()
    start = kick()
    w, h = unit.width, unit.height
    top = gdstk.Cell("ring")
    wires = Wires(top)

    # The start kick sits in the channel between the rows, next to S1's
    # outputs, so p0 and p8 carry only a short branch more than the other
    # phases. The channel is made tall enough for it.
    gap = snap(start.height + 2 * CLEARANCE + 0.3)
    bottom_face, top_face = h, h + gap
    delta = XAB - XA
    length = gap + delta
    depth = {"a": length / 2 - XA, "ab": length / 2 - XAB}
    cross = snap(gap / 2 - 0.5)

    # two rows of four, the upper row turned by 180 degrees to face the lower
    for i in range(4):
        top.add(gdstk.Reference(unit.cell, (i * w, 0)))
        top.add(gdstk.Reference(unit.cell, ((i + 1) * w, 2 * h + gap), rotation=3.141592653589793))

    def pin(stage_index, which):
        """Global x of a stage's pin and the face it sits on."""
        local = {"a": XA, "ab": XAB, "o": w - XA, "ob": w - XAB}[which]
        if stage_index < 4:
            return stage_index * w + local, bottom_face, 1
        j = 7 - stage_index
        return (j + 1) * w - local, top_face, -1

    # neighbours in a row: up into the channel, across, back to the face
    for k in list(range(3)) + list(range(4, 7)):
        for out, inp in (("o", "a"), ("ob", "ab")):
            net = STAGE_NETS[k][2 if out == "o" else 3]
            x0, face, sign = pin(k, out)
            x1, _, _ = pin(k + 1, inp)
            y = face + sign * depth[inp]
            wires.path(net, [(x0, face), (x0, y), (x1, y), (x1, face)],
                       [METAL3, METAL2, METAL3], [2, 2])

    # turn from S4 to S5: straight across with a detour of the crossover's jog
    for out, inp in (("o", "a"), ("ob", "ab")):
        net = STAGE_NETS[3][2 if out == "o" else 3]
        x, _, _ = pin(3, out)
        xd = x + delta / 2
        ya, yb = bottom_face + cross, bottom_face + cross + 2.0
        wires.path(net, [(x, bottom_face), (x, ya), (xd, ya), (xd, yb), (x, yb), (x, top_face)],
                   [METAL3, METAL2, METAL3, METAL2, METAL3], [2, 2, 2, 2])

    # closing crossover from S8 to S1
    # p15 jogs on Metal2 below p7, which jogs on Metal4 above it and keeps
    # Metal4 down past p15's column before it drops back to Metal3.
    y1 = bottom_face + cross
    y2 = y1 + 1.0
    y3 = y1 - 0.8
    x_o, _, _ = pin(7, "o")
    x_ob, _, _ = pin(7, "ob")
    assert abs(x_o - XA) < 1e-9 and abs(x_ob - XAB) < 1e-9
    wires.path("p15", [(XA, top_face), (XA, y1), (XAB, y1), (XAB, bottom_face)],
               [METAL3, METAL2, METAL3], [2, 2])
    wires.path("p7", [(XAB, top_face), (XAB, y2), (XA, y2), (XA, y3), (XA, bottom_face)],
               [METAL3, METAL4, METAL4, METAL3], [(3, "h"), None, 3])

    lengths = {round(v, 3) for v in wires.length.values()}
    if len(wires.length) != 16 or len(lengths) != 1:
        raise RuntimeError(f"stage-to-stage wires differ: {wires.length}")

    # start kick in the channel, its outputs onto S1's output wires
    kick_x = snap(XAB + 0.7)
    kick_y = snap(bottom_face + CLEARANCE + 0.15)
    top.add(gdstk.Reference(start.cell, (kick_x, kick_y)))
    x_right = kick_x + start.width
    x_p0, _, _ = pin(0, "o")
    x_p8, _, _ = pin(0, "ob")
    if x_right + 1.4 > x_p8 - 0.5:
        raise RuntimeError("the start kick does not fit beside S1's outputs")
    for net, x_pin, x_jog, y_branch in (("p0", x_p0, x_right + 1.2, bottom_face + 0.5),
                                         ("p8", x_p8, x_right + 0.6, bottom_face + 1.1)):
        y_lane = start.lane("nsd" if net == "p0" else "psd", net) + kick_y
        if y_branch > bottom_face + depth["ab"] - SPACING:
            raise RuntimeError(f"{net} branch meets the p8 wire")
        hwire(top, METAL2, x_jog, x_pin, y_branch)
        via(top, 2, x_pin, y_branch)
        via(top, 2, x_jog, y_branch)
        vwire(top, METAL3, x_jog, y_branch, y_lane)
        via(top, 2, x_jog, y_lane)
        hwire(top, METAL2, x_right, x_jog, y_lane)

    # buses left of the array, bias block left of the buses
    bus_x = {net: BUS_X0 - BUS_PITCH * k for k, net in enumerate(BUSES)}
    taps = {net: [] for net in BUSES}
    fixed = []
    for channel, net, bus in (("nsd", "vssa", "vssa"), ("psd", "vdda", "vdda"), ("ng", "vnc", "ictl"),
                              ("ng", "vnf", "ifloor"), ("pg", "vp", "vp")):
        y = unit.lane(channel, net)
        for yy in (y, 2 * h + gap - y):
            fixed.append((bus, yy, bus_x[bus], 0.0))
    for channel, net in (("nsd", "vssa"), ("psd", "vdda")):
        fixed.append((net, start.lane(channel, net) + kick_y, bus_x[net], kick_x))
    y_en = start.lane("pg", "en") + kick_y
    x_en = min(bus_x.values()) - 0.8
    fixed.append(("en", y_en, x_en, kick_x))
    for net, y, x0, x1 in fixed:
        if abs(y - y1) < SPACING and min(x1, XAB) > max(x0, XA) - 0.5:
            raise RuntimeError(f"{net} lane meets the crossover's jog")

    starve_x = snap(x_en - 1.0 - starve.width)
    exits = [("nsd", "vssa"), ("psd", "vdda"), ("ng", "ictl"), ("ng", "ifloor"), ("pg", "vp")]

    def exit_wires(y0):
        return [(net, starve.lane(channel, net) + y0, starve_x + starve.width, bus_x[net])
                for channel, net in exits]

    def clear(y0):
        for net, y, x0, x1 in exit_wires(y0):
            for other, yy, xx0, xx1 in fixed:
                if other != net and abs(y - yy) < SPACING and min(x1, xx1) > max(x0, xx0) - 0.5:
                    return False
        return True

    # The bias block is centred on the channel and moved until none of its
    # exits meets another lane on its way to the buses.
    centre = snap(bottom_face + gap / 2 - starve.height / 2)
    for step in range(800):
        starve_y = snap(centre + (step + 1) // 2 * GRID * (1 if step % 2 else -1) * 2)
        if clear(starve_y):
            break
    else:
        raise RuntimeError("no place for the bias block")
    top.add(gdstk.Reference(starve.cell, (starve_x, starve_y)))
    for net, y, x0, x1 in exit_wires(starve_y) + fixed:
        hwire(top, METAL2, x0, x1, y)
        if net in taps:
            taps[net].append(y)
    for net, ys in taps.items():
        x = bus_x[net]
        vwire(top, METAL3, x, min(ys), max(ys))
        for y in ys:
            via(top, 2, x, y)

    # ports
    for net in ("vssa", "vdda", "ictl", "ifloor"):
        label(top, METAL3, net, bus_x[net], max(taps[net]) - 0.5)
    label(top, METAL2, "en", x_en, y_en)
    for k in range(8):
        for which, index in (("o", 2), ("ob", 3)):
            net = STAGE_NETS[k][index]
            x, face, sign = pin(k, which)
            label(top, METAL3, net, x, face + sign * 0.3)
    return top, wires


def main():
    top, wires = ring()
    library = gdstk.Library("ring", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = top.bounding_box()
    length = next(iter(wires.length.values()))
    print(f"ring: {x1 - x0:.2f} um x {y1 - y0:.2f} um, stage-to-stage wires {length:.2f} um, {OUTPUT}")


if __name__ == "__main__":
    main()
