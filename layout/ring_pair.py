#!/usr/bin/env python3
import argparse
from collections import defaultdict
from pathlib import Path
from types import SimpleNamespace

import gdstk

# device sizes in um: finger width, length, fingers (the schematic's w is width x fingers)
SIZES = {
    "xps": (2.07, 0.35, 1),
    "xpc": (1.1, 0.15, 1),
    "xnc": (0.75, 0.15, 1),
    "xns": (2.2, 0.18, 1),
    "xvi": (2.2, 0.34, 1),
    "xpd": (1.25, 0.35, 1),
    "xpm": (1.0, 0.35, 1),
    "xnd": (0.78, 0.18, 1),
    "xhold": (0.42, 0.15, 1),
    "tap_p": (0.42, 0.15, 1),
    "tap_n": (0.42, 0.15, 1),
    "inv_p": (0.84, 0.15, 1),
    "inv_n": (0.42, 0.15, 1),
    "gate_p": (0.42, 0.15, 1),
    "gate_n": (0.42, 0.15, 1),
}
LVT = {"xps", "xpd", "xpm", "xvi"}

# res_high_po: segment length in um, the segments from top to bottom with their group and
# width, and the nets at the two ends of each group of segments in series
RESISTOR = {
    "segment": 22.4,
    "order": [("a", 0.35), ("b", 0.35), ("b", 0.35), ("a", 0.35), ("c", 0.39), ("c", 0.39), ("c", 0.39), ("c", 0.39)],
    "dummy": 0.35,
    "ends": {"a": ("vs_a", "vss"), "b": ("vs_b", "vss"), "c": ("vs_a", "vs_b")},
}

# stage in each column, left to right, for both rings: a row holds the first SPLIT columns of
# one ring and the rest of the other, and n2 and n4 change rows in a gap between them
FOLD = [1, 5, 2, 3, 4]
SPLIT = 3
# gap from the last device to each met3 riser in turn and on to the next column
RISERS = [785, 1270, 1270, 1270, 785]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13), "boundary": (235, 4),
}
TEXT = {"met1": (68, 5)}
CUTS = {"licon": (170, 170), "mcon": (170, 190), "via": (150, 170), "via2": (200, 200)}

PAD = 485                      # channel pad centre from the diffusion edge
SLOT = 480                     # pitch of the middle-channel tracks
SLOTS = 9
RING = 290                     # guard-ring bar width
# middle-channel slots of the bias nets: pmos lanes come down to the upper ones, nmos lanes
# up to the lower ones, so the two sets never overlap whatever the device sizes
BIAS_SLOTS = {"bn_a": 2, "bn_b": 3, "bp_a": 6, "bp_b": 7}


def nm(um):
    return int(round(um * 200)) * 5


def size(name):
    width, length, fingers = SIZES[name]
    return nm(width), nm(length), fingers


class Board:
    """Rectangles in nm by layer. A mirrored board draws into the same shapes, flipped about a
    horizontal axis."""

    def __init__(self, shapes=None, texts=None, axis=None):
        self.shapes = defaultdict(list) if shapes is None else shapes
        self.texts = [] if texts is None else texts
        self.axis = axis

    def mirrored(self, axis):
        return Board(self.shapes, self.texts, axis)

    def y(self, y):
        return y if self.axis is None else 2 * self.axis - y

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((self.y(y0), self.y(y1)))
        assert all(v % 5 == 0 for v in (x0, y0, x1, y1)), (layer, x0, y0, x1, y1)
        assert x1 > x0 and y1 > y0, (layer, x0, y0, x1, y1)
        self.shapes[layer].append((x0, y0, x1, y1))

    def text(self, layer, string, x, y):
        self.texts.append((layer, string, x, self.y(y)))

    def cuts(self, layer, x0, y0, x1, y1):
        """As many cuts as fit in the box, centred."""
        side, space = CUTS[layer]
        count = [max(1, (extent - side) // (side + space) + 1) for extent in (x1 - x0, y1 - y0)]
        spans = [n * side + (n - 1) * space for n in count]
        start = [low + (extent - span) // 10 * 5 for low, extent, span in ((x0, x1 - x0, spans[0]), (y0, y1 - y0, spans[1]))]
        boxes = []
        for i in range(count[0]):
            for j in range(count[1]):
                x, y = start[0] + i * (side + space), start[1] + j * (side + space)
                self.rect(layer, x, y, x + side, y + side)
                boxes.append((x, y, x + side, y + side))
        return boxes

    def poly_pad(self, x, y):
        """Poly contact with its li pad running vertically."""
        self.rect("licon", x - 85, y - 85, x + 85, y + 85)
        self.rect("poly", x - 165, y - 135, x + 165, y + 135)
        self.rect("npc", x - 185, y - 185, x + 185, y + 185)
        self.rect("li", x - 85, y - 165, x + 85, y + 165)

    def mcon(self, x, y, pad=145):
        self.rect("mcon", x - 85, y - 85, x + 85, y + 85)
        if pad:
            self.rect("met1", x - pad, y - pad, x + pad, y + pad)

    def lane(self, x, y0, y1):
        """Vertical met1 of 0.26 um, long enough past an end cut at y0 or y1."""
        low, high = sorted((y0, y1))
        self.rect("met1", x - 130, low - 160, x + 130, high + 160)

    def via(self, x, y):
        self.rect("via", x - 75, y - 75, x + 75, y + 75)

    def track(self, y, xs, width=140):
        """Horizontal met2 through vias at every x, widened to enclose each via."""
        self.rect("met2", min(xs) - 160, y - width // 2, max(xs) + 160, y + width // 2)
        for x in xs:
            self.via(x, y)
            self.rect("met2", x - 160, y - 130, x + 160, y + 130)

    def up_to_met3(self, x, y):
        self.rect("met2", x - 185, y - 185, x + 185, y + 185)
        self.rect("via2", x - 100, y - 100, x + 100, y + 100)
        self.rect("met3", x - 185, y - 185, x + 185, y + 185)

    def bar(self, kind, x0, y0, x1, y1, metal=False, ends=130):
        """Contacted tap strip with li, and met1 on top where it carries a rail. A strip that
        butts against another keeps its cuts further from its ends."""
        self.rect("tap", x0, y0, x1, y1)
        self.rect("nsdm" if kind == "n" else "psdm", x0 - 125, y0 - 125, x1 + 125, y1 + 125)
        self.rect("li", x0, y0, x1, y1)
        along, across = (ends, 60) if x1 - x0 >= abs(y1 - y0) else (60, ends)
        self.cuts("licon", x0 + along, min(y0, y1) + across, x1 - along, max(y0, y1) - across)
        if metal:
            self.rail(x0, y0, x1, y1, ends)

    def rail(self, x0, y0, x1, y1, ends=130):
        """met1 over a stretch of tap strip."""
        self.rect("met1", x0, y0, x1, y1)
        along, across = (max(ends, 60), 60) if x1 - x0 >= abs(y1 - y0) else (60, max(ends, 60))
        self.cuts("mcon", x0 + along, min(y0, y1) + across, x1 - along, max(y0, y1) - across)

    def write(self, path, name):
        library = gdstk.Library(name=name, unit=1e-6, precision=1e-9)
        cell = library.new_cell(name)
        for layer, boxes in self.shapes.items():
            number, datatype = LAYERS[layer]
            for x0, y0, x1, y1 in boxes:
                cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), number, datatype))
        for layer, string, x, y in self.texts:
            number, datatype = TEXT[layer]
            cell.add(gdstk.Label(string, (x / 1000, y / 1000), layer=number, texttype=datatype))
        x0, y0, x1, y1 = self.extent()
        cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), *LAYERS["boundary"]))
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(path)

    def extent(self):
        boxes = [box for layer, shapes in self.shapes.items() if layer != "boundary" for box in shapes]
        return min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes)


class Island:
    """A strip of diffusion with gates across it. The parts alternate between source or drain
    regions (net or None, length) and gates (net, device). Regions at either end carry their
    contacts at the outer edge, inner regions in the middle. A pmos island grows up from its
    base, an nmos island down."""

    def __init__(self, board, x, base, kind, parts):
        self.up = kind == "p"
        self.sd, self.gates = [], []
        cursor = x
        for part in parts:
            if isinstance(part[1], str):
                width, length, _ = size(part[1])
                self.gates.append({"net": part[0], "x0": cursor, "x1": cursor + length, "x": cursor + length // 2,
                                   "w": width, "lvt": part[1] in LVT})
                cursor += length
            else:
                self.sd.append({"net": part[0], "x0": cursor, "x1": cursor + part[1]})
                cursor += part[1]
        self.x0, self.x1 = x, cursor

        def span(height):
            return (base, base + height) if self.up else (base - height, base)

        self.span = span
        for gate in self.gates:
            low, high = span(gate["w"])
            board.rect("diff", gate["x0"], low, gate["x1"], high)
            board.rect("poly", gate["x0"], low - 130, gate["x1"], high + 130)
        lvt = [g for g in self.gates if g["lvt"]]
        if lvt:
            # one implant over the island's lvt gates, clear of any standard gate
            low, high = span(max(g["w"] for g in lvt))
            board.rect("lvtn", lvt[0]["x0"] - 180, low - 180, lvt[-1]["x1"] + 180, high + 180)
            assert all(g["lvt"] for g in self.gates if lvt[0]["x0"] <= g["x0"] <= lvt[-1]["x0"])
        for region in self.sd:
            left = next((g for g in self.gates if g["x1"] == region["x0"]), None)
            right = next((g for g in self.gates if g["x0"] == region["x1"]), None)
            sides = [g["w"] for g in (left, right) if g]
            low_w, high_w = min(sides), max(sides)
            board.rect("diff", region["x0"], span(low_w)[0], region["x1"], span(low_w)[1])
            if high_w != low_w:
                # the wider gate keeps 0.25 um of its own width, and the step clears the other gate by 0.075 um
                assert region["x1"] - region["x0"] >= 325 and region["net"] is None, region
                edge = region["x0"] if left["w"] == high_w else region["x1"] - 250
                board.rect("diff", edge, span(high_w)[0], edge + 250, span(high_w)[1])
            if region["net"] is None:
                continue
            if left and right:
                middle = (region["x0"] + region["x1"]) // 2
            elif right:
                middle = region["x0"] + 145
            else:
                middle = region["x1"] - 145
            low, high = span(low_w)
            contacts = board.cuts("licon", middle - 85, low + 60, middle + 85, high - 60)
            region.update(x=middle, lo=contacts[0][1] - 80, hi=contacts[-1][3] + 80)
            board.rect("li", middle - 85, region["lo"], middle + 85, region["hi"])
        self.height = max(g["w"] for g in self.gates)

    def region(self, net, index=0):
        return [r for r in self.sd if r["net"] == net][index]

    def gate(self, index):
        return self.gates[index]


def stretch(board, region, y):
    """Extend a region's li strip to y."""
    board.rect("li", region["x"] - 85, min(y, region["lo"]), region["x"] + 85, max(y, region["hi"]))


def join(board, region, x, y):
    """li from a region's strip across to x at height y, with the strip carried past the bar."""
    stretch(board, region, y - 85)
    stretch(board, region, y + 85)
    low, high = sorted((region["x"], x))
    board.rect("li", low - 85, y - 85, high + 85, y + 85)


def implant(board, islands):
    """One select implant over a row of islands, so that no gap narrower than its spacing rule is left."""
    kind = "psdm" if islands[0].up else "nsdm"
    lows, highs = zip(*(island.span(island.height) for island in islands))
    board.rect(kind, min(i.x0 for i in islands) - 125, min(lows) - 125, max(i.x1 for i in islands) + 125, max(highs) + 125)


def riser(board, island, gate, y):
    """Carry a gate's poly from its diffusion to a pad at y."""
    low, high = island.span(gate["w"])
    edge = high if y > high else low
    board.rect("poly", gate["x0"], min(edge, y), gate["x1"], max(edge, y))


def make_plan():
    """Heights in nm. In the block and in each ring row the pmos diffusion starts at 0; the block's
    nmos ends at yn and a ring row's own nmos at ring_yn."""
    p = SimpleNamespace()
    # the reset and two bias tracks above the hold gate pads need a band of 1.84 um
    p.band_p = max([size(n)[0] for n in ("xps", "xpc", "xpd", "xpm", "xhold", "tap_p", "inv_p", "gate_p")] + [1840])
    p.band_n = max(size(n)[0] for n in ("xns", "xnc", "xnd", "xvi", "tap_n", "inv_n", "gate_n"))
    p.p_low_pad = -PAD
    p.p_high_pad = p.band_p + 320
    p.slots = [p.p_low_pad - 400 - SLOT * k for k in range(SLOTS)]
    p.yn = p.slots[-1] - 400 - PAD
    p.n_high_pad = p.yn + PAD
    p.n_low_pad = p.yn - p.band_n - 275
    # the reset track runs at the height of the hold devices' gate pads, the bias tracks above it
    rstb = size("xhold")[0] + 320
    p.p_tracks = {"bp_a": rstb + 920, "bp_b": rstb + 460, "rstb": rstb}
    p.n_tracks = {"bn_a": p.yn - p.band_n + 400, "bn_b": p.yn - p.band_n + 860}
    p.p_high = p.p_high_pad + 335
    p.p_low = p.p_low_pad - 335

    # ring rows: the shared gate pads sit between pmos and nmos
    p.ring_pad = -470
    p.ring_yn = -920
    p.ring_low_pad = p.ring_yn - p.band_n - 275
    p.ring_bar = p.ring_low_pad - 335 - SLOT
    # the lower row mirrors the upper one about the p+ bar that they share
    p.axis = p.ring_bar - RING // 2
    # node tracks: A in the pmos band, B on the gate pads, L just below them, C in the nmos band
    p.ring_tracks = {"A": p.band_p // 10 * 5, "B": p.ring_pad, "L": p.ring_pad - 540, "C": (2 * p.ring_yn - p.band_n) // 10 * 5}
    # The ring with two columns in a row runs its bias on a second track, bp at the top of the
    # pmos band and bn below the pads. These tracks pass the other ring's columns, so they stay
    # clear of its nodes: a ring node beside the other ring's bn track pulled the rings together.
    p.minor = {"bp": p.p_high_pad - 340, "bn": p.ring_low_pad - SLOT}
    assert p.p_tracks["rstb"] + 460 <= p.minor["bp"], "no room for a second bp track"
    assert p.p_tracks["bp_a"] + 500 <= p.p_high_pad, "the bias and reset tracks run over the starvers"
    return p


Plan = make_plan()


def draw_block(b):
    """Reset and swap logic, transmission gates and bias, between an n+ ring on vin and the middle channel."""
    p = Plan
    lane_top, lane_bottom = p.p_low_pad, p.n_high_pad
    slots, yn = p.slots, p.yn
    out = {"tracks": defaultdict(list)}
    tracks = out["tracks"]
    rows = defaultdict(list)

    # reset and swap inverters
    x = 0
    logic = {}
    for name, (net_in, net_out) in zip(("xrst", "xrstb", "xswb", "xswd"), (("rst_n", "rst"), ("rst", "rstb"), ("swap", "swapb"), ("swapb", "swapd"))):
        top = Island(b, x, 0, "p", [("vin", 500), (net_in, "inv_p"), (net_out, 500)])
        bottom = Island(b, x, yn, "n", [("vss", 500), (net_in, "inv_n"), (net_out, 500)])
        rows["p"].append(top)
        rows["n"].append(bottom)
        for island, pad_y, toward in ((top, p.p_low_pad, -1), (bottom, p.n_high_pad, 1)):
            gate = island.gate(0)
            riser(b, island, gate, pad_y - toward * 135)
            b.poly_pad(gate["x"], pad_y)
            b.mcon(gate["x"], pad_y, pad=0)
            stretch(b, island.region(net_out), pad_y + toward * 165)
            b.mcon(island.region(net_out)["x"], pad_y, pad=0)
            stretch(b, island.sd[0], p.p_high if island is top else p.n_low_pad - 335)
        gate_x, out_x = top.gate(0)["x"], top.region(net_out)["x"]
        b.lane(gate_x, lane_bottom, lane_top)
        b.lane(out_x, lane_bottom, p.p_tracks["rstb"] if net_out == "rstb" else lane_top)
        logic[name] = (gate_x, out_x)
        x += 1550

    # transmission gates, ring a then ring b
    gates = {}
    for ring, (first, second) in (("a", ("vout", "vref")), ("b", ("vref", "vout"))):
        ctl = "ctl_" + ring
        top = Island(b, x, 0, "p", [(first, 500), ("swapd", "gate_p"), (ctl, 700), ("swapb", "gate_p"), (second, 500)])
        bottom = Island(b, x, yn, "n", [(first, 500), ("swapb", "gate_n"), (ctl, 700), ("swapd", "gate_n"), (second, 500)])
        rows["p"].append(top)
        rows["n"].append(bottom)
        for island, pad_y, toward in ((top, p.p_low_pad, -1), (bottom, p.n_high_pad, 1)):
            for gate in island.gates:
                riser(b, island, gate, pad_y - toward * 135)
                b.poly_pad(gate["x"], pad_y)
                b.mcon(gate["x"], pad_y, pad=0)
            for region in island.sd:
                stretch(b, region, pad_y + toward * 165)
                b.mcon(region["x"], pad_y, pad=0)
        for region in top.sd:
            b.lane(region["x"], lane_bottom, lane_top)
        g1, g2 = top.gates
        b.lane(g1["x"], lane_top, slots[0])
        b.lane(g2["x"], lane_top, slots[1])
        b.lane(g1["x"], lane_bottom, slots[7])
        b.lane(g2["x"], lane_bottom, slots[8])
        gates[ring] = {"first": top.sd[0]["x"], "ctl": top.sd[1]["x"], "second": top.sd[2]["x"], "g1": g1["x"], "g2": g2["x"]}
        x += 2400
    swb_out, swd_in, swd_out = logic["xswb"][1], logic["xswd"][0], logic["xswd"][1]
    b.track(slots[0], [swd_out, gates["a"]["g1"], gates["b"]["g1"]])
    b.track(slots[1], [swb_out, swd_in, gates["a"]["g2"], gates["b"]["g2"]])
    b.track(slots[7], [swb_out, gates["a"]["g1"], gates["b"]["g1"]])
    b.track(slots[8], [swd_out, gates["a"]["g2"], gates["b"]["g2"]])
    b.track(slots[2], [logic["xrst"][1], logic["xrstb"][0]])
    b.track(slots[2], [gates["a"]["first"], gates["b"]["second"]])
    b.track(slots[3], [gates["a"]["second"], gates["b"]["first"]])
    tracks["rstb"].append(logic["xrstb"][1])
    out["pins"] = {"rst_n": logic["xrst"][0], "swap": logic["xswb"][0], "vout": gates["a"]["first"], "vref": gates["a"]["second"]}
    x += 200

    # bias: V-to-I devices and nfet diodes mirrored about the centre, with dummies; lvt pfets in
    # pairs, one unit of each ring on a shared source, the mirror pairs around the diode pairs
    assert size("xpm")[1] == size("xpd")[1], "the pfet row is drawn for one gate length"
    pairs = {name: [(name, "ab" if k % 2 == 0 else "ba") for k in range(size(name)[2])] for name in ("xpm", "xpd")}
    half = (len(pairs["xpm"]) + 1) // 2
    p_row = [("dummy",)] + pairs["xpm"][:half] + pairs["xpd"] + pairs["xpm"][half:] + [("dummy",)]
    bias_x = x
    out["vs"] = {}
    # both rows are centred on the wider of the two
    n_width = 4 * (800 + size("xvi")[1]) + 1300 + 2 * size("xnd")[1] + 4 * 400
    p_width = len(p_row) * (1300 + 2 * size("xpd")[1]) + (len(p_row) - 1) * 400
    width = max(n_width, p_width)
    cursor = x + (width - n_width) // 10 * 5
    for kind, left, right in (("dummy", "vss", "vss"), ("xvi", "bp_a", "vs_a"), ("xnd", None, None), ("xvi", "vs_b", "bp_b"), ("dummy", "vss", "vss")):
        if kind == "xnd":
            island = Island(b, cursor, yn, "n", [("bn_a", 400), ("bn_a", "xnd"), ("vss", 500), ("bn_b", "xnd"), ("bn_b", 400)])
            for gate, drain in zip(island.gates, (island.sd[0], island.sd[2])):
                riser(b, island, gate, p.n_low_pad + 135)
                b.poly_pad(gate["x"], p.n_low_pad)
                b.mcon(gate["x"], p.n_low_pad)
                join(b, drain, gate["x"], p.n_low_pad)
                b.lane(gate["x"], p.n_low_pad, p.n_tracks[gate["net"]])
                tracks[gate["net"] + "_n"].append(gate["x"])
            stretch(b, island.region("vss"), p.n_low_pad - 335)
        elif kind == "xvi":
            ring = left[-1] if left.startswith("bp") else right[-1]
            island = Island(b, cursor, yn, "n", [(left, 400), ("ctl_" + ring, "xvi"), (right, 400)])
            gate = island.gate(0)
            riser(b, island, gate, p.n_high_pad - 135)
            b.poly_pad(gate["x"], p.n_high_pad)
            b.mcon(gate["x"], p.n_high_pad, pad=0)
            b.lane(gate["x"], lane_bottom, slots[4] if ring == "a" else slots[5])
            tracks["ctl_" + ring].append(gate["x"])
            drain, source = island.region("bp_" + ring), island.region("vs_" + ring)
            stretch(b, drain, p.n_high_pad + 165)
            b.mcon(drain["x"], p.n_high_pad, pad=0)
            b.lane(drain["x"], lane_bottom, slots[BIAS_SLOTS["bp_" + ring]])
            tracks["bp_" + ring].append(drain["x"])
            stretch(b, source, p.n_low_pad - 165)
            b.mcon(source["x"], p.n_low_pad)
            out["vs"][ring] = source["x"]
        else:
            island = Island(b, cursor, yn, "n", [("vss", 400), ("vss", "xvi"), ("vss", 400)])
            gate = island.gate(0)
            riser(b, island, gate, p.n_low_pad + 135)
            b.poly_pad(gate["x"], p.n_low_pad)
            for region in island.sd:
                stretch(b, region, p.n_low_pad - 335)
            b.rect("li", island.sd[0]["x"], p.n_low_pad - 85, gate["x"], p.n_low_pad + 85)
        rows["n"].append(island)
        cursor = island.x1 + 400
    assert cursor - 400 == x + (width - n_width) // 10 * 5 + n_width

    # both rings' pairs run the same way round; with two mirror units a ring the mirrors share a centroid
    cursor = x + (width - p_width) // 10 * 5
    for entry in p_row:
        if entry[0] == "dummy":
            island = Island(b, cursor, 0, "p", [("vin", 400), ("vin", "xpd"), ("vin", 500), ("vin", "xpd"), ("vin", 400)])
            for gate in island.gates:
                riser(b, island, gate, p.p_high_pad - 135)
                b.poly_pad(gate["x"], p.p_high_pad)
            for region in island.sd:
                stretch(b, region, p.p_high)
            b.rect("li", island.sd[0]["x"], p.p_high_pad - 85, island.sd[2]["x"], p.p_high_pad + 85)
        else:
            name, order = entry
            drain_1, drain_2 = ("bn_" if name == "xpm" else "bp_") + order[0], ("bn_" if name == "xpm" else "bp_") + order[1]
            island = Island(b, cursor, 0, "p", [(drain_1, 400), ("bp_" + order[0], name), ("vin", 500), ("bp_" + order[1], name), (drain_2, 400)])
            stretch(b, island.region("vin"), p.p_high)
            for gate, drain in zip(island.gates, (island.sd[0], island.sd[2])):
                riser(b, island, gate, p.p_high_pad - 135)
                b.poly_pad(gate["x"], p.p_high_pad)
                b.mcon(gate["x"], p.p_high_pad)
                b.lane(gate["x"], p.p_high_pad, p.p_tracks[gate["net"]])
                tracks[gate["net"] + "_p"].append(gate["x"])
                if drain["net"] == gate["net"]:
                    join(b, drain, gate["x"], p.p_high_pad)
                else:
                    stretch(b, drain, p.p_low_pad - 165)
                    b.mcon(drain["x"], p.p_low_pad, pad=0)
                    b.lane(drain["x"], lane_top, slots[BIAS_SLOTS[drain["net"]]])
                    tracks[drain["net"]].append(drain["x"])
        rows["p"].append(island)
        cursor = island.x1 + 400
    for row in rows.values():
        implant(b, row)
    b.track(slots[4], [gates["a"]["ctl"]] + tracks.pop("ctl_a"))
    b.track(slots[5], [gates["b"]["ctl"]] + tracks.pop("ctl_b"))
    out["right"] = bias_x + width
    return out


def draw_row(b, x0, rings):
    """One row of stage columns, ring by ring as listed, in local heights: pmos on top, the shared
    gate pads below it, nmos, then the sink bias pads and the second bn track above the p+ bar.
    Nodes that stay in the row are routed here, the others are returned as pins."""
    p = Plan
    pins, out, rows = {}, {"bias": {}}, defaultdict(list)
    pads = defaultdict(list)
    # the switches of both polarities share one gate, so the gap between starver and switch
    # is set on the pmos side and the nmos side takes what is left
    starver_l, sink_l = size("xps")[1], size("xns")[1]
    gap_p = max(480, sink_l + 325 - starver_l)
    gap_n = starver_l + gap_p - sink_l
    column = x0
    for index, (stage, ring) in enumerate(zip(FOLD, rings)):
        if index == SPLIT:
            out["gap"] = column - 270
            column += sum(RISERS) - 270
        bp, bn = "bp_" + ring, "bn_" + ring
        y_net, a_net = f"n{ring}{stage}", f"n{ring}{5 if stage == 1 else stage - 1}"
        tap_net = f"tap_{ring}{stage - 1}"
        stage_p = Island(b, column, 0, "p", [("vin", 290), (bp, "xps"), (None, gap_p), (a_net, "xpc"), (y_net, 290)])
        stage_n = Island(b, column, p.ring_yn, "n", [("vss", 290), (bn, "xns"), (None, gap_n), (a_net, "xnc"), (y_net, 290)])
        side_x = stage_p.x1 + 270
        if stage == 1:
            side_p = Island(b, side_x, 0, "p", [(y_net, 290), ("rstb", "xhold"), ("vin", 290), (y_net, "tap_p"), (tap_net, 290)])
            side_n = Island(b, side_p.gates[-1]["x0"] - 290, p.ring_yn, "n", [("vss", 290), (y_net, "tap_n"), (tap_net, 290)])
        else:
            side_p = Island(b, side_x, 0, "p", [("vin", 290), (y_net, "tap_p"), (tap_net, 290)])
            side_n = Island(b, side_x, p.ring_yn, "n", [("vss", 290), (y_net, "tap_n"), (tap_net, 290)])
        column = side_p.x1 + 270
        rows["p"] += [stage_p, side_p]
        rows["n"] += [stage_n, side_n]
        switch, tap_gate = stage_p.gate(1), side_p.gates[-1]
        assert switch["x0"] == stage_n.gate(1)["x0"] and tap_gate["x0"] == side_n.gate(0)["x0"]

        # supplies
        for region in (stage_p.region("vin"), side_p.region("vin")):
            stretch(b, region, p.p_high)
        for region in (stage_n.region("vss"), side_n.region("vss")):
            stretch(b, region, p.ring_bar)

        # starver gate pads
        # each pad keeps 0.17 um of li from the supply strip at the column's left edge
        for island, gate, y, net in ((stage_p, stage_p.gate(0), p.p_high_pad, bp), (stage_n, stage_n.gate(0), p.ring_low_pad, bn)):
            pad_x = max(gate["x1"] - 85, island.x0 + 485)
            riser(b, island, gate, y)
            b.rect("poly", gate["x0"], y - 135, pad_x + 165, y + 135)
            b.poly_pad(pad_x, y)
            b.mcon(pad_x, y, pad=160)
            pads[net].append(pad_x)
        if stage == 1:
            hold = side_p.gate(0)
            hold_x, hold_y = hold["x0"] - 85, p.p_tracks["rstb"]
            riser(b, side_p, hold, hold_y)
            b.poly_pad(hold_x, hold_y)
            b.mcon(hold_x, hold_y, pad=160)
            out["hold"] = (hold_x, hold_y)

        # one poly gate serves pmos and nmos; input, output and tap gate meet between them
        for gate in (switch, tap_gate):
            b.rect("poly", gate["x0"], p.ring_yn, gate["x1"], 0)
        a_x = switch["x1"] - 195
        tap_pad = tap_gate["x1"] - 195
        b.rect("poly", a_x - 165, p.ring_pad - 135, switch["x1"], p.ring_pad + 135)
        b.poly_pad(a_x, p.ring_pad)
        b.mcon(a_x, p.ring_pad, pad=0)
        b.rect("poly", tap_pad - 165, p.ring_pad - 135, tap_gate["x1"], p.ring_pad + 135)
        b.poly_pad(tap_pad, p.ring_pad)
        join(b, stage_p.region(y_net), tap_pad, p.ring_pad)
        join(b, stage_n.region(y_net), tap_pad, p.ring_pad)
        if stage == 1:
            join(b, side_p.region(y_net), tap_pad, p.ring_pad)
        y_x = a_x + 710
        b.mcon(y_x, p.ring_pad, pad=0)
        tap_p, tap_n = side_p.region(tap_net), side_n.region(tap_net)
        stretch(b, tap_p, tap_n["hi"])
        tap_y = (tap_p["lo"] + tap_p["hi"]) // 10 * 5
        b.mcon(tap_p["x"], tap_y)
        b.text("met1", tap_net, tap_p["x"], tap_y)
        pins[ring, stage] = {"a": a_x, "y": y_x}
        out["right"] = side_p.x1

    # bias: the ring with more columns in the row takes the tracks on its pads
    for kind, pad_y in (("bp", p.p_high_pad), ("bn", p.ring_low_pad)):
        nets = sorted((net for net in pads if net.startswith(kind)), key=lambda net: -len(pads[net]))
        major, minor = nets
        out["bias"][major] = (pad_y, pads[major])
        for pad_x in pads[minor]:
            b.lane(pad_x, pad_y, p.minor[kind])
        out["bias"][minor] = (p.minor[kind], pads[minor])

    # ring nodes whose both ends lie in the row, named by their driving stage
    route = {5: "B", 1: "L", 3: "L"}
    for (ring, stage), pin in pins.items():
        load = pins.get((ring, stage % 5 + 1))
        if load is None:
            continue
        y = p.ring_tracks[route[stage]]
        for lane_x in (pin["y"], load["a"]):
            b.lane(lane_x, p.ring_pad, y)
        b.track(y, [pin["y"], load["a"]])
    out["pins"] = pins
    for row in rows.values():
        implant(b, row)
    return out


def build():
    b = Board()
    p = Plan
    block = draw_block(b)

    # ring rows beside the block: every column holds one stage of each ring, ring a above in the
    # first three and ring b in the last two, so the starvers of both rings share one centroid
    # along x and differ along y by a fifth of the distance between the rows
    jog_x = block["right"] + 1500
    jogs = {net: jog_x + 500 * k for k, net in enumerate(("bp_a", "bn_b", "rstb", "bn_a", "bp_b"))}
    row_x = jog_x + 2000 + 290 + 1000 + 870
    pattern = ["a"] * SPLIT + ["b"] * (len(FOLD) - SPLIT)
    upper, lower = b, b.mirrored(p.axis)
    rows = {upper: draw_row(upper, row_x, pattern), lower: draw_row(lower, row_x, [{"a": "b", "b": "a"}[r] for r in pattern])}
    row_right = rows[upper]["right"]
    assert rows[lower]["right"] == row_right

    # n2 and n4 change rows on met3 risers in the gap. n2 leaves its driver on L and reaches its
    # load on A, n4 leaves on B and reaches C, so that wherever the two rings' tracks overlap in
    # the gap they lie at least 1.3 um apart.
    riser_at = {node: rows[upper]["gap"] + sum(RISERS[:k + 1]) for k, node in enumerate((("b", 2), ("a", 2), ("b", 4), ("a", 4)))}
    levels = {2: ("L", "A"), 4: ("B", "C")}
    tracks_y = p.ring_tracks
    landings = []
    for (ring, stage), riser_x in riser_at.items():
        load_key = (ring, stage % 5 + 1)
        source = next(view for view in rows if (ring, stage) in rows[view]["pins"])
        sink = next(view for view in rows if load_key in rows[view]["pins"])
        assert source is not sink
        for view, pin_x, level in ((source, rows[source]["pins"][ring, stage]["y"], levels[stage][0]),
                                   (sink, rows[sink]["pins"][load_key]["a"], levels[stage][1])):
            y = tracks_y[level]
            view.lane(pin_x, p.ring_pad, y)
            view.track(y, [pin_x])
            view.rect("met2", pin_x, y - 70, riser_x, y + 70)
            view.up_to_met3(riser_x, y)
            landings.append((view, level, riser_x))
        b.rect("met3", riser_x - 150, source.y(tracks_y[levels[stage][0]]), riser_x + 150, sink.y(tracks_y[levels[stage][1]]))

    # vss shields on met3 on both sides of every riser, tied to the rail on the shared bar.
    # Without them the two rings' risers side by side locked the rings at tt, and a shield on
    # each side gives both rings the same load.
    risers = sorted(riser_at.values())
    shields = [risers[0] - 635] + [(left + right) // 10 * 5 for left, right in zip(risers, risers[1:])] + [risers[-1] + 635]
    top, bottom = upper.y(tracks_y["A"]) + 185, lower.y(tracks_y["A"]) - 185
    for shield_x in shields:
        b.rect("met3", shield_x - 150, bottom, shield_x + 150, top)
        b.via(shield_x, p.axis)
        b.up_to_met3(shield_x, p.axis)

    # vss strips on met2 where the two rings' tracks overlap in the gap: above, b's n2 on A over
    # a's n2 and n4 up to where b's n4 lands on B, then b's n4 over a's n4; below, b's n4 on C
    # over a's n2
    vss_strips = [(upper, "B", riser_at["b", 2] - 300, riser_at["b", 4] - 325),
                  (upper, "L", riser_at["a", 2] + 325, riser_at["a", 4] + 300),
                  (lower, "L", riser_at["b", 2] + 325, riser_at["b", 4] + 300)]
    for view, level, x0, x1 in vss_strips:
        y = tracks_y[level]
        view.rect("met2", x0, y - 70, x1, y + 70)
        # ties only at shields with no riser landing beside them on the same track
        ties = [x for x in shields if x0 < x < x1 and all(abs(x - spot) > 700 for v, l, spot in landings if (v, l) == (view, level))]
        assert ties, (level, x0, x1)
        for shield_x in ties:
            view.up_to_met3(shield_x, y)

    # each bias net joins its pieces in the block and in both rows at one jog
    tracks = block["tracks"]
    for net in ("bp_a", "bp_b", "bn_a", "bn_b"):
        kind = "p" if net.startswith("bp") else "n"
        parts = [(p.p_tracks[net] if kind == "p" else p.n_tracks[net], tracks.pop(net + "_" + kind)), (p.slots[BIAS_SLOTS[net]], tracks.pop(net))]
        parts += [(view.y(rows[view]["bias"][net][0]), rows[view]["bias"][net][1]) for view in (upper, lower)]
        # pieces that pass the jog closer than a via pitch share one via and a met2 strap
        ys = sorted(y for y, _ in parts)
        vias = [y for k, y in enumerate(ys) if k == 0 or y - ys[k - 1] >= SLOT]
        for y, xs in parts:
            b.track(y, xs + ([jogs[net]] if y in vias else []))
            if y not in vias:
                near = max(v for v in vias if v < y)
                b.rect("met2", min(xs) - 160, y - 70, jogs[net] + 130, y + 70)
                b.rect("met2", jogs[net] - 130, near, jogs[net] + 130, y + 70)
        b.lane(jogs[net], min(vias), max(vias))

    # reset reaches the lower row's hold device through its own jog
    hold_x, hold_y = rows[upper]["hold"]
    assert rows[lower]["hold"] == (hold_x, hold_y)
    lower_hold = lower.y(hold_y)
    b.track(hold_y, tracks.pop("rstb") + [jogs["rstb"], hold_x])
    b.track(lower_hold, [jogs["rstb"], hold_x])
    b.lane(jogs["rstb"], lower_hold, hold_y)
    assert not tracks, tracks

    # guard rings: n+ around the pmos of the block and of each ring on vin, p+ around everything on vss
    p_left, p_right = -500, block["right"] + 500
    b.bar("n", p_left - RING, p.p_high, p_right + RING, p.p_high + RING, metal=True)
    b.bar("n", p_left - RING, p.p_low - RING, p_right + RING, p.p_low)
    b.bar("n", p_left - RING, p.p_low, p_left, p.p_high, ends=200)
    b.bar("n", p_right, p.p_low, p_right + RING, p.p_high, ends=200)
    b.rect("nwell", p_left - RING - 180, p.p_low - RING - 180, p_right + RING + 180, p.p_high + RING + 180)
    b.text("met1", "vin", p_left + 1000, p.p_high + RING // 2)
    ring_left, ring_right = row_x - 400, row_right + 400
    for view in (upper, lower):
        view.bar("n", ring_left - RING, p.p_high, ring_right + RING, p.p_high + RING, metal=True)
        view.bar("n", ring_left - RING, 0, ring_left, p.p_high, ends=200)
        view.bar("n", ring_right, 0, ring_right + RING, p.p_high, ends=200)
        view.rect("nwell", ring_left - RING - 180, -180, ring_right + RING + 180, p.p_high + RING + 180)
    # vin reaches the lower row's rail on met2 past the right end of the rows
    rail_x = ring_right + RING - 165
    rail_ys = (p.p_high + RING // 2, lower.y(p.p_high + RING // 2))
    for y in rail_ys:
        b.via(rail_x, y)
    b.rect("met2", rail_x - 130, rail_ys[1] - 160, rail_x + 130, rail_ys[0] + 160)
    b.rect("met1", p_right, p.p_high, ring_left, p.p_high + RING)

    # resistors: equal segments side by side in the order of the table, dummies at both edges
    body = nm(RESISTOR["segment"])
    dummy = ("dummy", RESISTOR["dummy"])
    order = [dummy] + RESISTOR["order"] + [dummy]
    outer_left = p_left - RING - 180 - 130 - RING
    body_x0 = outer_left + RING + 2560
    body_x1 = body_x0 + body
    outer_right = max(body_x1 + 2560, ring_right + RING + 180 + 130) + RING
    box_top = lower.y(p.p_high + RING) - 130 - 180 - RING
    strip_top = box_top - 600
    strips = []
    top = strip_top
    for ring, strip_width in order:
        low = top - nm(strip_width)
        middle = (low + top) // 2 // 5 * 5
        b.rect("poly", body_x0 - 2080, low, body_x1 + 2080, top)
        b.rect("polyres", body_x0, low, body_x1, top)
        for end, sign in ((body_x0, -1), (body_x1, 1)):
            b.rect("licon", end, middle - 95, end + sign * 2000, middle + 95)
            b.rect("li", end - sign * 80, low, end + sign * 2080, top)
            metal = (end - sign * 50, low + 50, end + sign * 2050, top - 50)
            b.rect("met1", *metal)
            low_x, high_x = sorted((metal[0], metal[2]))
            b.cuts("mcon", low_x + 60, metal[1] + 60, high_x - 60, metal[3] - 60)
        strips.append((ring, middle, low, top))
        top = low - 600
    strip_bottom = strips[-1][2]
    b.rect("rpm", body_x0 - 2280, strip_bottom - 290, body_x1 + 2280, strip_top + 290)
    b.rect("npc", body_x0 - 2175, strip_bottom - 95, body_x1 + 2175, strip_top + 95)
    outer_bottom = strip_bottom - 600 - RING
    b.rect("psdm", outer_left - 125, outer_bottom - 125, outer_right + 125, box_top + RING + 125)

    # each group in series, turning at alternate ends; a jumper that passes other segments'
    # ends goes over them on met2, at an offset of its own group so that jumpers never meet
    left_term, right_term = body_x0 - 1040, body_x1 + 1040
    groups = {name: [s for s in strips if s[0] == name] for name in RESISTOR["ends"]}
    jumped = [name for name, group in groups.items()
              if any(strips.index(below) != strips.index(upper) + 1 for upper, below in zip(group, group[1:]))]
    assert len(jumped) <= 2, jumped
    offsets = dict(zip(jumped, (700, 200)))
    for name, group in groups.items():
        for k in range(len(group) - 1):
            end = right_term if k % 2 == 0 else left_term
            upper, below = group[k], group[k + 1]
            if strips.index(below) == strips.index(upper) + 1:
                b.rect("met1", end - 500, below[1], end + 500, upper[1])
            else:
                jog = end + (offsets[name] if end == right_term else -offsets[name])
                for strip in (upper, below):
                    # a narrow strip's metal is too thin to enclose the via
                    b.rect("met1", jog - 160, strip[1] - 160, jog + 160, strip[1] + 160)
                    b.track(strip[1], [jog])
                b.rect("met2", jog - 130, below[1], jog + 130, upper[1])

    # the first segment of a group takes its first net and the free end of the last its second;
    # a V-to-I source comes down on a lane and along the strip on met2, vss is the outer ring
    taps = defaultdict(list)
    tied = []
    for name, group in groups.items():
        last_end = left_term if len(group) % 2 == 0 else right_term
        for strip, end, net in ((group[0], left_term, RESISTOR["ends"][name][0]), (group[-1], last_end, RESISTOR["ends"][name][1])):
            if net == "vss":
                tied.append((strip, end))
            else:
                assert end == left_term, (name, net)
                taps[net].append(strip[1])
    for net, ys in taps.items():
        source = block["vs"][net[-1]]
        b.lane(source, p.n_low_pad, min(ys))
        for y in ys:
            b.rect("met1", left_term - 160, y - 160, left_term + 160, y + 160)
            b.track(y, [source, left_term])
    tied += [(strip, end) for strip in strips if strip[0] == "dummy" for end in (left_term, right_term)]
    for strip, end in tied:
        if end == left_term:
            b.rect("li", outer_left + RING, strip[2], body_x0 - 2080, strip[3])
        else:
            b.rect("li", body_x1 + 2080, strip[2], outer_right - RING, strip[3])

    # p+ rings: outer, around the block's nmos, beside and between the ring rows
    outer_top = p.p_high + RING + 180 + 220
    b.bar("p", outer_left, outer_top, outer_right, outer_top + RING, metal=True)
    b.bar("p", outer_left, outer_bottom, outer_right, outer_bottom + RING, metal=True)
    b.bar("p", outer_left, outer_bottom + RING, outer_left + RING, outer_top, metal=True, ends=200)
    b.bar("p", outer_right - RING, outer_bottom + RING, outer_right, outer_top, metal=True, ends=200)
    b.bar("p", outer_left + RING, box_top, outer_right - RING, box_top + RING, ends=200)
    n_top = p.n_high_pad + 335
    bar_left = ring_left - RING - 180 - 130 - RING
    b.bar("p", outer_left + RING, n_top, bar_left, n_top + RING, ends=200)
    b.bar("p", outer_left + RING, p.n_low_pad - 335 - RING, bar_left, p.n_low_pad - 335, ends=200)
    b.bar("p", bar_left, box_top + RING, bar_left + RING, outer_top, ends=200)
    b.bar("p", bar_left + RING, p.ring_bar - RING, outer_right - RING, p.ring_bar, metal=True, ends=200)
    b.rail(bar_left + RING, box_top, outer_right - RING, box_top + RING, ends=200)
    b.text("met1", "vss", outer_left + RING // 2, (outer_bottom + outer_top) // 2)

    # ports of the block on met1 lanes
    for name, lane_x in block["pins"].items():
        b.text("met1", name, lane_x, p.slots[6])
    return b


def main():
    parser = argparse.ArgumentParser(description="Draw the ring pair.")
    parser.add_argument("--out", type=Path, default=Path("build/gds/ring_pair.gds"))
    parser.add_argument("--name", default="ring_pair")
    args = parser.parse_args()
    build().write(args.out, args.name)


if __name__ == "__main__":
    main()
