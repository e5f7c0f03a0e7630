import os
import sys

kit = os.path.join(os.environ["KLAYOUT_PATH"], "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "thickox": (44, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "metal3_label": (30, 25),
}
PORTS = ("vdda vss ib en en_b vcm f pm xp xn az az_b pf pf_b pp pp_b gi gi_b gsg gsg_b "
         "g_return g pcm_load pcm").split()

TRUNK_ORDER = ("az az_b pf pf_b pp pp_b gi gi_b gsg gsg_b en en_b vdda ib cm_tail tail f pm pcm "
               "xp steer1 d1 vcm d2 steer2 xn vss g_return plate g").split()

TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
STUB_WIDTH = 0.3
PAD = 0.4
DEVICE_GAP = 0.8
TAP_HEIGHT = 0.8

# common-centroid orders; a letter is one finger, D a dummy
MIRROR_ORDER = "DCTTBTTD"
PAIR_ORDER = "DABBAD"
SENSE_ORDER = "DPRSND"
LOAD_ORDER = "DABBAABBAQABBAABBAD"

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("gm_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
variants = {}


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(lower, x, y):
    # lower is the number of the lower metal: 1 puts Via1 between Metal1 and Metal2
    square(f"metal{lower}", x, y, PAD)
    square(f"via{lower}", x, y, 0.19)
    square(f"metal{lower + 1}", x, y, PAD)


def device(kind, w, l, x, y):
    key = (kind, w, l)
    if key not in variants:
        variants[key] = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": "1"})
    cell = variants[key]
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    strips = sorted(shape.dbbox().center().x for shape in cell.shapes(layer["metal1"]).each())
    gate = next(cell.shapes(layer["poly"]).each()).dbbox()
    active = max((shape.dbbox() for shape in cell.shapes(layer["activ"]).each()), key=lambda b: b.area())
    return {"source": x + strips[0], "drain": x + strips[-1], "gate": x + gate.center().x,
            "gate_left": x + gate.left, "gate_right": x + gate.right, "width": active.width(), "w": w}


# one row: devices side by side, gates below, sources and drains above
class Row:
    def __init__(self, kind, devices):
        self.kind = kind
        self.devices = devices
        self.gate_nets = list(dict.fromkeys(d[3] for d in devices))
        self.side_nets = list(dict.fromkeys(n for d in devices for n in d[4:6]))

    def gate_depth(self):
        return 1.4 + TRACK_PITCH * (len(self.gate_nets) - 1) + TRACK_WIDTH / 2 + 1.0

    def side_height(self):
        return max(d[1] for d in self.devices) + 1.0 + TRACK_PITCH * (len(self.side_nets) - 1) + TRACK_WIDTH / 2

    def draw(self, y0):
        self.y0 = y0
        self.gate_track = {net: y0 - 1.4 - TRACK_PITCH * i for i, net in enumerate(self.gate_nets)}
        wmax = max(d[1] for d in self.devices)
        self.side_track = {net: y0 + wmax + 1.0 + TRACK_PITCH * i for i, net in enumerate(self.side_nets)}
        self.taps = {}
        x = 0.0
        for kind, w, l, gate_net, source_net, drain_net in self.devices:
            placed = device(kind, w, l, x, y0)

            # gate contact below the channel
            gx = placed["gate"]
            box("poly", placed["gate_left"], y0 - 0.8, placed["gate_right"], y0)
            square("cont", gx, y0 - 0.54, 0.16)
            via(1, gx, y0 - 0.54)
            self.stub(gx, y0 - 0.54, self.gate_track, gate_net)

            # source and drain up to their tracks
            for net, sx in ((source_net, placed["source"]), (drain_net, placed["drain"])):
                via(1, sx, y0 + w)
                self.stub(sx, y0 + w, self.side_track, net)
            x += placed["width"] + DEVICE_GAP
        self.right = x - DEVICE_GAP

        # implants and oxide over the whole row
        box("thickox", -0.7, y0 - 1.0, self.right + 0.7, y0 + wmax + 0.7)
        if self.kind == "pmosHV":
            box("psd", -0.2, y0 - 0.4, self.right + 0.2, y0 + wmax + 0.4)

    def stub(self, x, y, tracks, net):
        ty = tracks[net]
        box("metal2", x - STUB_WIDTH / 2, y, x + STUB_WIDTH / 2, ty)
        via(2, x, ty)
        self.taps.setdefault((net, ty), []).append(x)


def tap_strip(well, y, x0, x1):
    box("activ", x0, y, x1, y + TAP_HEIGHT)
    if well == "p":
        box("psd", x0 - 0.1, y - 0.1, x1 + 0.1, y + TAP_HEIGHT + 0.1)
    box("metal1", x0, y, x1, y + TAP_HEIGHT)
    yc = y + TAP_HEIGHT / 2
    x = x0 + 0.3
    while x < x1 - 0.2:
        square("cont", x, yc, 0.16)
        x += 0.5
    x = x0 + 0.4
    while x < x1 - 0.3:
        square("via1", x, yc, 0.19)
        square("via2", x, yc, 0.19)
        x += 1.0
    box("metal2", x0, y + 0.1, x1, y + TAP_HEIGHT - 0.1)
    box("metal3", x0, y + 0.1, x1, y + TAP_HEIGHT - 0.1)
    return yc


N, P = "nmosHV", "pmosHV"

mirror = {
    "D": (N, 4, 2, "vss", "vss", "vss"),
    "C": (N, 2, 2, "ib", "vss", "cm_tail"),
    "T": (N, 4, 2, "ib", "vss", "tail"),
    "B": (N, 4, 2, "ib", "vss", "ib"),
}
pair = {
    "D": (N, 4, 2, "vss", "vss", "vss"),
    "A": (N, 4, 2, "g", "tail", "d1"),
    "B": (N, 4, 2, "vcm", "tail", "d2"),
}
sense = {
    "D": (N, 4, 4, "vss", "vss", "vss"),
    "P": (N, 4, 4, "xp", "cm_tail", "vdda"),
    "R": (N, 4, 4, "vcm", "cm_tail", "pcm"),
    "S": (N, 4, 4, "vcm", "cm_tail", "pcm"),
    "N": (N, 4, 4, "xn", "cm_tail", "vdda"),
}
load = {
    "D": (P, 0.5, 2, "vdda", "vdda", "vdda"),
    "A": (P, 0.5, 2, "pcm_load", "vdda", "d1"),
    "B": (P, 0.5, 2, "pcm_load", "vdda", "d2"),
    "Q": (P, 0.5, 2, "pcm", "vdda", "pcm"),
}

# switches in the order of the signal path, both signs mirrored about the middle
nmos_switches = [
    (N, 0.5, 0.45, "pf", "f", "plate"),
    (N, 0.5, 0.45, "pp", "pm", "plate"),
    (N, 0.5, 0.45, "az", "g_return", "d1"),
    (N, 0.5, 0.45, "gi", "steer1", "d1"),
    (N, 0.5, 0.45, "gsg", "xp", "steer1"),
    (N, 0.5, 0.45, "gsg_b", "xn", "steer1"),
    (N, 0.5, 0.45, "gsg_b", "xp", "steer2"),
    (N, 0.5, 0.45, "gsg", "xn", "steer2"),
    (N, 0.5, 0.45, "gi", "steer2", "d2"),
    (N, 0.5, 0.45, "gi_b", "vcm", "d2"),
    (N, 0.5, 0.45, "gi_b", "park_n", "d1"),
    (N, 0.5, 0.45, "az_b", "vcm", "park_n"),
    (N, 0.5, 0.45, "en_b", "vss", "ib"),
]
pmos_switches = [
    (P, 0.6, 0.45, "pf_b", "f", "plate"),
    (P, 0.6, 0.45, "pp_b", "pm", "plate"),
    (P, 1.2, 0.45, "az_b", "g_return", "d1"),
    (P, 1.2, 0.45, "gi_b", "steer1", "d1"),
    (P, 1.2, 0.45, "gsg_b", "xp", "steer1"),
    (P, 1.2, 0.45, "gsg", "xn", "steer1"),
    (P, 1.2, 0.45, "gsg", "xp", "steer2"),
    (P, 1.2, 0.45, "gsg_b", "xn", "steer2"),
    (P, 1.2, 0.45, "gi_b", "steer2", "d2"),
    (P, 1.2, 0.45, "gi", "vcm", "d2"),
    (P, 1.2, 0.45, "gi", "park_p", "d1"),
    (P, 1.2, 0.45, "az", "vcm", "park_p"),
    (P, 0.5, 0.4, "en", "vdda", "pcm"),
]

rows = [
    Row(N, [mirror[c] for c in MIRROR_ORDER]),
    Row(N, [pair[c] for c in PAIR_ORDER]),
    Row(N, [sense[c] for c in SENSE_ORDER]),
    Row(N, nmos_switches),
    Row(P, pmos_switches),
    Row(P, [load[c] for c in LOAD_ORDER]),
]

# rows from the bottom, a tie between each two
ties = []
y = 0.0
tie_kind = {N: "p", P: "n"}
for index, row in enumerate(rows):
    if index and row.kind != rows[index - 1].kind:
        ties.append((tie_kind[rows[index - 1].kind], y))
        y += TAP_HEIGHT + 3.0
    ties.append((tie_kind[row.kind], y))
    y += TAP_HEIGHT + row.gate_depth()
    row.draw(y)
    y += row.side_height() + 1.0
ties.append((tie_kind[rows[-1].kind], y))
right = max(row.right for row in rows)

connections = {}
for row in rows:
    for (net, ty), xs in row.taps.items():
        connections.setdefault(net, []).append((ty, min(xs), max(xs)))
for well, ty in ties:
    yc = tap_strip(well, ty, 0.0, right)
    connections.setdefault("vss" if well == "p" else "vdda", []).append((yc, 0.0, right))

# nwell over both pmos rows and their ties
n_ties = [ty for well, ty in ties if well == "n"]
box("nwell", -1.0, min(n_ties) - 1.0, right + 1.0, max(n_ties) + TAP_HEIGHT + 1.0)

# trunks left of the rows, from the rows outwards. A control trunk beside a
# steering node put the edge of one sign-select line on one side of the
# output only, which the chop turned into input offset, so vdda shields the
# controls from the signals, and each output net has the same kind of
# neighbour as its partner.
shared = [net for net, pieces in connections.items() if len(pieces) > 1 or net in ("g", "plate")]
assert set(shared) <= set(TRUNK_ORDER), set(shared) - set(TRUNK_ORDER)
shared = [net for net in TRUNK_ORDER if net in shared]
trunk_x = {net: -1.2 - TRACK_PITCH * i for i, net in enumerate(shared)}

# offset capacitor: top plate out on TopMetal1, bottom plate out on Metal5
cap = layout.create_cell("cmim", "SG13_dev", {"w": "25.8u", "l": "25.8u"})
x_cap = trunk_x["g"] - 0.5 - 2.0 - 26.4
y_cap = 0.0
top.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(x_cap, y_cap)))
xg, xplate = trunk_x["g"], trunk_x["plate"]
y_gate_tab = y_cap + 20.0
box("topmetal1", x_cap + 25.0, y_gate_tab, xg + 1.0, y_gate_tab + 2.4)
box("metal5", xg - 0.5, y_gate_tab, xg + 0.5, y_gate_tab + 2.4)
square("topvia1", xg, y_gate_tab + 1.6, 0.42)
square("via4", xg, y_gate_tab + 0.5, 0.19)
square("metal4", xg, y_gate_tab + 0.5, PAD)
trunk_ends = {"g": y_gate_tab + 0.5}
y_plate_tab = y_cap + 3.0
box("metal5", x_cap + 26.0, y_plate_tab, xplate + 0.5, y_plate_tab + 1.0)
square("via4", xplate, y_plate_tab + 0.5, 0.19)
square("metal4", xplate, y_plate_tab + 0.5, PAD)
trunk_ends["plate"] = y_plate_tab + 0.5

# tracks out to their trunks, trunks over their span
for net, pieces in connections.items():
    x_trunk = trunk_x.get(net)
    for ty, x0, x1 in pieces:
        if x_trunk is not None:
            x0 = min(x0, x_trunk)
            via(3, x_trunk, ty)
        box("metal3", x0 - PAD / 2, ty - TRACK_WIDTH / 2, x1 + PAD / 2, ty + TRACK_WIDTH / 2)
    if x_trunk is not None:
        ys = [ty for ty, _, _ in pieces] + [trunk_ends.get(net, pieces[0][0])]
        box("metal4", x_trunk - TRACK_WIDTH / 2, min(ys) - PAD / 2, x_trunk + TRACK_WIDTH / 2, max(ys) + PAD / 2)

# port labels on the first track of each net
for net in PORTS:
    ty, x0, x1 = min(connections[net], key=lambda piece: (piece[0], piece[1]))
    top.shapes(layer["metal3_label"]).insert(pya.DText(net, pya.DTrans(x1, ty)))

options = pya.SaveLayoutOptions()
options.write_context_info = False
path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/gm_core.gds"
os.makedirs(os.path.dirname(path), exist_ok=True)
layout.write(path, options)
box_um = top.dbbox()
print(f"gm_core: {box_um.width():.1f} x {box_um.height():.1f} um")
