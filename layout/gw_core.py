# ------------------------------------------------------------------------------
# gw_core.py    drawn Tow-Thomas core from the kit's PCells
# ------------------------------------------------------------------------------
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

GDS_PATH = "build/gds/gw_core.gds"
PNG_PATH = "doc/gw_core_layout.png"

# ==============================================================================
# Device sizes (um)
# ==============================================================================

MOSC_L       = 10.0
G1_W         = 2.59      # drawn as two parallel halves
G2_W         = 0.77
G3_W         = 0.29
G4_W         = 0.77

SWITCH_W     = 10.0
SWITCH_L     = 0.13
TIE_W        = 0.15
TIE_L        = 2.0
INV_N_W      = 0.5
INV_P_W      = 1.0
INV_L        = 0.13

OTRA_SIZES = {
    "bias_p":    (2.0, 2.0),
    "bias_n":    (1.45, 4.0),
    "footer":    (10.0, 0.13),
    "cg":        (16.0, 2.0),     # drawn as two parallel halves
    "sink":      (8.0, 10.0),
    "mirror":    (32.0, 8.0),     # drawn as two parallel halves
    "tail":      (2.0, 2.0),
    "cm_pair":   (4.0, 1.0),
    "cm_sink":   (2.0, 10.0),
    "gain_p":    (8.0, 1.0),
    "gain_n":    (8.0, 4.0),
    "follower":  (16.0, 1.0),
    "follow_n":  (6.0, 4.0),
}
OTRA_RZ_L    = 20.0
OTRA_RZ_W    = 0.5
OTRA_DAMP_L  = 4.0
OTRA_DAMP_W  = 0.5
OTRA_CC      = 24.0
OTRA_CCM     = 8.0

CAP_UNIT     = 31.5
CAP_CUT      = 19.1
FINGER_MAX   = 8.0       # widest finger before a device is split into fingers

# ==============================================================================
# Capacitor array
# ==============================================================================
# A and a are the switched and fixed units of the bandpass integrator, B and b
# those of the lowpass integrator, c and d their cut units, D a dummy. Each
# integrator's fixed and switched units have their centroid on the centre slot.

CAP_MAP = [
    "DDDDDDDDDDD",
    "DBABAbaBABD",
    "DABAcDdABAD",
    "DBABbaABABD",
    "DDDDDDDDDDD",
]
CAP_NETS = {
    "A": ("bp", "s1", CAP_UNIT), "a": ("bp", "n1", CAP_UNIT), "c": ("bp", "n1", CAP_CUT),
    "B": ("lp", "s2", CAP_UNIT), "b": ("lp", "n2", CAP_UNIT), "d": ("lp", "n2", CAP_CUT),
    "D": ("vss", "vss", CAP_UNIT),
}
# Miller and common-mode capacitors of each OTRA in a column beside the array,
# and the two units of each output damping network in a second column
SIDE_CAPS = {
    (0, 0): ("xo2.vsk", "vss", OTRA_CCM),
    (0, 1): ("lp", "xo2.zc", OTRA_CC),
    (0, 3): ("bp", "xo1.zc", OTRA_CC),
    (0, 4): ("xo1.vsk", "vss", OTRA_CCM),
    (1, 0): ("xo2.damp", "vss", CAP_UNIT),
    (1, 1): ("xo2.damp", "vss", CAP_UNIT),
    (1, 3): ("xo1.damp", "vss", CAP_UNIT),
    (1, 4): ("xo1.damp", "vss", CAP_UNIT),
}

# ==============================================================================
# Vertical trunks (Metal3), left to right
# ==============================================================================

PORTS = ["vdd", "vss", "in", "bp", "lp", "range", "va", "vb",
         "ib_bp", "ib_lp", "vsg", "vcg", "pwr"]

TRUNKS = ["vdd", "pwr", "vcg", "vsg", "ib_bp", "ib_lp", "range", "rangeb",
          "va", "vb", "in", "p1", "p2",
          "xo1.nb", "xo1.foot", "xo1.xp", "xo1.z", "xo1.cd", "xo1.o1",
          "xo2.nb", "xo2.foot", "xo2.xp", "xo2.z", "xo2.cd", "xo2.o1",
          "xo1.vsk", "xo1.zc", "xo2.vsk", "xo2.zc", "xo1.damp", "xo2.damp",
          "s1", "bp", "n1", "vss", "n2", "lp", "s2"]

# Track order in the array's channels and of the trunks beside it. An idle
# bank follows its output through 15 pF but leads it in phase through its weak
# tie, so vss keeps the banks off the virtual grounds: 70 fF from n1 to s1
# raised Q from 9.9 to 10.6 (core, extracted, tt).
CHANNEL_ORDER = ["xo1.damp", "xo1.vsk", "xo1.zc", "s1", "s2", "vss", "bp", "n1",
                 "n2", "lp", "xo2.zc", "xo2.vsk", "xo2.damp"]

# ==============================================================================
# Layers and pitches
# ==============================================================================

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0), "m3_pin": (30, 2), "m3_text": (30, 25),
}

TRACK_PITCH  = 0.9       # Metal2 channel tracks
TRACK_W      = 0.4
TRUNK_PITCH  = 1.0
TRUNK_W      = 0.4
STUB_W       = 0.16
PAD          = 0.4
VIA          = 0.19
ROW_GAP      = 0.4       # between device outlines in a row
CAP_PITCH_X  = 34.0
TOP_PITCH    = 1.6       # Metal5 tracks of the top plates
BOTTOM_PITCH = 1.2       # Metal4 tracks of the bottom plates
TOP_VIA      = 0.42      # TopVia1 has this one size (TV1.a)
TOP_VIA_END  = TOP_VIA / 2 + 0.10    # Metal5 beyond a TopVia1's centre (TV1.c)

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("gw_core")
layers = {name: layout.layer(*number) for name, number in LAYER.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    top.shapes(layers[layer]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                              snap(max(x1, x2)), snap(max(y1, y2))))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(lower, upper, x, y):
    """Via stack with pads from metal level lower up to upper (1 to 5)."""
    for level in range(lower, upper):
        square(f"m{level}", x, y, PAD)
        square(f"v{level}", x, y, VIA)
        square(f"m{level + 1}", x, y, PAD)


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})


def boxes(cell, number, trans=pya.DTrans()):
    index = layout.find_layer(*number)
    if index is None:
        return []
    region = pya.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu).transformed(trans) for polygon in region.each()),
                  key=lambda box: box.left)


# ==============================================================================
# Routing bookkeeping
# ==============================================================================
# Each channel holds one Metal2 track a net; tracks of trunk nets run on to
# their Metal3 trunk beside the transistor rows.

tracks = {}          # (channel, net) -> [layer, y, width, xs]
trunk_ys = {net: [] for net in TRUNKS}


def track_point(channel, net, x):
    tracks[(channel, net)][3].append(x)


# ==============================================================================
# Transistor rows
# ==============================================================================

class Device:
    def __init__(self, kind, w, l, d, g, s, ng=None):
        self.kind, self.w, self.l, self.d, self.g, self.s = kind, w, l, d, g, s
        self.ng = ng or max(1, int(-(-w // FINGER_MAX)))


def dummy(kind, w, l):
    rail = "vss" if kind == "n" else "vdd"
    return Device(kind, w, l, rail, rail, rail)


def pair(kind, w, l, a, b, halves=False):
    """A matched pair between dummies, ABBA when drawn in halves."""
    w = w / 2 if halves else w
    body = [Device(kind, w, l, *a), Device(kind, w, l, *b)]
    side = dummy(kind, min(w, FINGER_MAX), l)
    return [side] + body + (body[::-1] if halves else []) + [side]


def device_cell(device):
    if device.kind == "r":
        cell = pcell("rppd", w=f"{device.w}u", l=f"{device.l}u", b=0, Calculate="R")
        return cell, pya.DTrans(pya.DTrans.R90)
    name = "nmos" if device.kind == "n" else "pmos"
    return pcell(name, w=f"{device.w}u", l=f"{device.l}u", ng=device.ng), pya.DTrans()


def draw_row(channel, kind, devices, x0, y0):
    """Devices left to right; Metal2 source/drain channel below, gate channel
    above, substrate or well tap strip on top. Returns (right edge, top)."""
    sd_nets, gate_nets = [], []
    for device in devices:
        for net in (device.s, device.d):
            if net not in sd_nets:
                sd_nets.append(net)
        if device.kind != "r" and device.g not in gate_nets:
            gate_nets.append(device.g)

    sd_nets = TRACK_ORDER.get(channel, sd_nets)
    sd_channel, gate_channel, tap_channel = f"{channel}.sd", f"{channel}.g", f"{channel}.tap"
    for index, net in enumerate(sd_nets):
        tracks[(sd_channel, net)] = ["m2", y0 + 0.5 + index * TRACK_PITCH, TRACK_W, []]
    y_device = y0 + 0.5 + (len(sd_nets) - 1) * TRACK_PITCH + 0.8

    # placement
    placed, x, height = [], x0, 0.0
    for device in devices:
        cell, trans = device_cell(device)
        outline = cell.dbbox().transformed(trans)
        active = boxes(cell, LAYER["activ"], trans)
        base = active[0].bottom if active else boxes(cell, LAYER["m1"], trans)[0].bottom
        shift = pya.DTrans(snap(x - outline.left), snap(y_device - base))
        full = shift * trans
        top.insert(pya.DCellInstArray(cell.cell_index(), full))
        placed.append((device, cell, full))
        x = outline.transformed(shift).right + ROW_GAP
        height = max(height, outline.transformed(shift).top - y_device)
    x_end = x - ROW_GAP

    y_gate0 = y_device + height + 1.2
    for index, net in enumerate(gate_nets):
        tracks[(gate_channel, net)] = ["m2", y_gate0 + index * TRACK_PITCH, TRACK_W, []]
    y_tap = y_gate0 + max(len(gate_nets) - 1, 0) * TRACK_PITCH + 0.8

    # terminals
    for device, cell, full in placed:
        strips = boxes(cell, LAYER["m1"], full)
        # The PCell leaves out the contacts of a finger under 0.3 um that is
        # off the 10 nm grid, so they are drawn here.
        if not boxes(cell, LAYER["cont"]):
            y_pad = boxes(cell, LAYER["activ"], full)[0].center().y
            for strip in strips:
                square("cont", snap(strip.center().x), y_pad, 0.16)
                rect("m1", strip.left, y_pad - 0.13, strip.right, y_pad + 0.13)
        for index, strip in enumerate(strips):
            net = device.s if index % 2 == 0 else device.d
            xc = snap(strip.center().x)
            y_track = tracks[(sd_channel, net)][1]
            rect("m1", xc - STUB_W / 2, strip.bottom + 0.1, xc + STUB_W / 2, y_track)
            via(1, 2, xc, y_track)
            track_point(sd_channel, net, xc)
        if device.kind == "r":
            continue
        fingers = boxes(cell, LAYER["poly"], full)
        act_top = max(box.top for box in boxes(cell, LAYER["activ"], full))
        centers = [snap(finger.center().x) for finger in fingers]
        rect("poly", min(fingers[0].left, centers[0] - 0.15), act_top + 0.10,
             max(fingers[-1].right, centers[-1] + 0.15), act_top + 0.62)
        for xc in centers:
            square("cont", xc, act_top + 0.42, 0.16)
        rect("m1", centers[0] - 0.13, act_top + 0.22, centers[-1] + 0.13, act_top + 0.62)
        y_track = tracks[(gate_channel, device.g)][1]
        rect("m1", centers[0] - STUB_W / 2, act_top + 0.5, centers[0] + STUB_W / 2, y_track)
        via(1, 2, centers[0], y_track)
        track_point(gate_channel, device.g, centers[0])

    # tap strip
    rail = "vss" if kind == "n" else "vdd"
    length = snap(x_end - x0)
    tap = pcell("ptap1" if kind == "n" else "ntap1", w=f"{length}u", l="1u", Calculate="R,A")
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(snap(x0), snap(y_tap))))
    tracks[(tap_channel, rail)] = ["m2", y_tap + 0.5, 0.6, []]
    position = x0 + 0.6
    while position < x_end - 0.6:
        square("v1", snap(position), y_tap + 0.5, VIA)
        track_point(tap_channel, rail, snap(position))
        position += 2.0
    rect("m1", x0 + 0.23, y_tap + 0.03, x_end - 0.23, y_tap + 0.97)
    if kind == "p":
        rect("nwell", x0 - 0.5, y_device - 0.6, x_end + 0.5, y_tap + 1.24)
    return x_end, y_tap + 1.6


# ==============================================================================
# OTRA
# ==============================================================================

def otra(tag, inp, inn, out, ib):
    """Rows of one OTRA, bottom to top, with the core's net names."""
    ports = {"vdd": "vdd", "vss": "vss", "inp": inp, "inn": inn, "out": out,
             "ib": ib, "vsg": "vsg", "vcg": "vcg", "pwr": "pwr"}

    def net(name):
        return ports.get(name, f"{tag}.{name}")

    def mos(kind, size, d, g, s, ng=None):
        w, l = OTRA_SIZES[size]
        return Device(kind, w, l, net(d), net(g), net(s), ng)

    def matched(kind, size, a, b, halves=False):
        w, l = OTRA_SIZES[size]
        return pair(kind, w, l, [net(n) for n in a], [net(n) for n in b], halves)

    input_row = matched("n", "cg", ("xp", "vcg", "inp"), ("z", "vcg", "inn"), halves=True)
    sink_row = (matched("n", "sink", ("inp", "vsk", "foot"), ("inn", "vsk", "foot"))
                + matched("n", "cm_sink", ("cd", "cd", "foot"), ("vsk", "cd", "foot")))
    gain_row = [mos("n", "bias_n", "nb", "nb", "foot"),
                mos("n", "gain_n", "o1", "nb", "foot"),
                mos("n", "follow_n", "out", "nb", "foot"),
                mos("n", "follower", "vdd", "o1", "out"),
                mos("n", "footer", "foot", "pwr", "vss", ng=2),
                Device("r", OTRA_RZ_W, OTRA_RZ_L, net("zc"), None, net("z")),
                Device("r", OTRA_DAMP_W, OTRA_DAMP_L, net("damp"), None, net("out"))]
    mirror_row = matched("p", "mirror", ("xp", "xp", "vdd"), ("z", "xp", "vdd"), halves=True)
    loop_row = (matched("p", "bias_p", ("ib", "ib", "vdd"), ("nb", "ib", "vdd"))
                + matched("p", "tail", ("ct", "ib", "vdd"), ("ct", "ib", "vdd"))
                + matched("p", "cm_pair", ("cd", "inp", "ct"), ("cd", "inn", "ct"))
                + matched("p", "cm_pair", ("vsk", "vsg", "ct"), ("vsk", "vsg", "ct"))
                + [mos("p", "gain_p", "o1", "z", "vdd")])
    return [("n", input_row), ("n", sink_row), ("n", gain_row),
            ("p", mirror_row), ("p", loop_row)]


# ==============================================================================
# MOS-C groups and range switches
# ==============================================================================

def mosc(w, d, g, s):
    return Device("n", w, MOSC_L, d, g, s)


def chains(name, count, units, width, drain, source_a, source_b):
    """Pairs of series chains in ABBA order, so that every chain's a and b
    sides share one centroid."""
    devices = []
    for chain in "abcd"[:count]:
        def node(side, index):
            if index == 0:
                return drain
            if index == units:
                return source_a if side == "a" else source_b
            return f"{name}{chain}.{side}{index}"
        a_side = [mosc(width, node("a", k), "va", node("a", k + 1)) for k in range(units)]
        b_side = [mosc(width, node("b", k), "vb", node("b", k + 1)) for k in range(units)]
        for k in range(0, units, 2):
            devices += [a_side[k], b_side[k]] + [b_side[k + 1], a_side[k + 1]][:units - k]
    return [dummy("n", width, MOSC_L)] + devices + [dummy("n", width, MOSC_L)]


# G2 is two chains of four units and G4 four chains of two, each in a row of
# its own with both rows centred alike. G1 and G3 share the next centroid,
# which a three-unit chain reaches only with a dummy at the centre.
g2_group = chains("xg2", 2, 4, G2_W, "bp", "p2", "n2")
g4_group = chains("xg4", 4, 2, G4_W, "lp", "n1", "p1")

q_group = [dummy("n", G3_W, MOSC_L),
           mosc(G3_W, "bp", "va", "xg3.a1"),
           mosc(G1_W / 2, "in", "va", "p1"),
           mosc(G3_W, "bp", "vb", "xg3.b1"),
           mosc(G3_W, "xg3.b1", "vb", "xg3.b2"),
           mosc(G1_W / 2, "in", "vb", "n1"),
           dummy("n", G3_W, MOSC_L),
           mosc(G1_W / 2, "in", "vb", "n1"),
           mosc(G3_W, "xg3.a1", "va", "xg3.a2"),
           mosc(G3_W, "xg3.a2", "va", "n1"),
           mosc(G1_W / 2, "in", "va", "p1"),
           mosc(G3_W, "xg3.b2", "vb", "p1"),
           dummy("n", G3_W, MOSC_L)]

range_row = [Device("n", SWITCH_W, SWITCH_L, "s1", "rangeb", "n1", ng=2),
             Device("n", SWITCH_W, SWITCH_L, "s2", "rangeb", "n2", ng=2),
             Device("n", TIE_W, TIE_L, "s1", "range", "vsg"),
             Device("n", TIE_W, TIE_L, "s2", "range", "vsg"),
             Device("n", INV_N_W, INV_L, "rangeb", "range", "vss")]
# The bank tracks run on to the trunks beside the array, so static nets lie
# between them and the virtual grounds.
TRACK_ORDER = {"range_n": ["n1", "vss", "s1", "vsg", "s2", "rangeb", "n2"]}

inverter_row = [Device("p", INV_P_W, INV_L, "rangeb", "range", "vdd")]

ROWS = ([("mosc_g2", "n", g2_group), ("mosc_g4", "n", g4_group), ("mosc_q", "n", q_group),
         ("range_n", "n", range_row), ("range_p", "p", inverter_row)]
        + [(f"xo1.{index}", kind, row) for index, (kind, row)
           in enumerate(otra("xo1", "p1", "n1", "bp", "ib_bp"))]
        + [(f"xo2.{index}", kind, row) for index, (kind, row)
           in enumerate(otra("xo2", "p2", "n2", "lp", "ib_lp"))])

y, x_right = 0.0, 0.0
for name, kind, row in ROWS:
    right, y = draw_row(name, kind, row, 0.0, y)
    x_right = max(x_right, right)
block_top = y

# ==============================================================================
# Capacitor array
# ==============================================================================
# Channel j lies under slot row j: Metal5 tracks for the top plates of row
# j - 1 below Metal4 tracks for the bottom plates of row j.

trunk_x = {net: x_right + 3.0 + index * TRUNK_PITCH for index, net in enumerate(TRUNKS)}
array_x0 = x_right + 3.0 + len(TRUNKS) * TRUNK_PITCH + 4.0
rows_up = list(reversed(CAP_MAP))
columns = len(CAP_MAP[0]) + 2


def slot(row, column):
    if column < len(CAP_MAP[0]):
        return CAP_NETS[rows_up[row][column]]
    return SIDE_CAPS.get((column - len(CAP_MAP[0]), row))


def ordered(nets):
    return [net for net in CHANNEL_ORDER if net in nets]


y = 0.0
slot_y = []
for row in range(len(rows_up) + 1):
    below = {slot(row - 1, column)[0] for column in range(columns)
             if row > 0 and slot(row - 1, column)}
    above = {slot(row, column)[1] for column in range(columns)
             if row < len(rows_up) and slot(row, column)}
    y += 1.0
    for net in ordered(below):
        tracks[(f"cap{row}.top", net)] = ["m5", y + 0.5, 1.0, []]
        y += TOP_PITCH
    y += 1.0
    for net in ordered(above):
        tracks[(f"cap{row}.bottom", net)] = ["m4", y + 0.3, 0.6, []]
        y += BOTTOM_PITCH
    y += 1.0
    if row < len(rows_up):
        slot_y.append(y + 0.6)
        y += CAP_UNIT + 1.2

for row in range(len(rows_up)):
    for column in range(columns):
        content = slot(row, column)
        if not content:
            continue
        top_net, bottom_net, size = content
        x_center = array_x0 + column * CAP_PITCH_X + CAP_PITCH_X / 2
        y_center = slot_y[row] + CAP_UNIT / 2
        cap = pcell("cmim", w=f"{size}u", l=f"{size}u", Calculate="C")
        top.insert(pya.DCellInstArray(cap.cell_index(),
                                      pya.DTrans(snap(x_center - size / 2), snap(y_center - size / 2))))
        y_top = tracks[(f"cap{row + 1}.top", top_net)][1]
        rect("tm1", x_center - 1.0, y_center + size / 2 - 1.0, x_center + 1.0, y_top + 0.75)
        square("tv1", x_center, y_top, TOP_VIA)
        track_point(f"cap{row + 1}.top", top_net, x_center)
        y_bottom = tracks[(f"cap{row}.bottom", bottom_net)][1]
        rect("m5", x_center - 0.5, y_center - size / 2 - 0.6 + 0.1, x_center + 0.5, y_bottom - 0.3)
        via(4, 5, x_center, y_bottom)
        track_point(f"cap{row}.bottom", bottom_net, x_center)

# ==============================================================================
# Tracks and trunks
# ==============================================================================

channels_of = {}
for channel, net in tracks:
    channels_of.setdefault(net, set()).add(channel)
missing = [net for net, found in channels_of.items() if len(found) > 1 and net not in trunk_x]
assert not missing, f"nets without a trunk: {missing}"

for (channel, net), (layer, y_track, width, xs) in tracks.items():
    if not xs:
        continue
    ends = list(xs)
    if net in trunk_x:
        x_trunk = trunk_x[net]
        ends.append(x_trunk)
        trunk_ys[net].append(y_track)
        level = int(layer[1])
        via(min(level, 3), max(level, 3), x_trunk, y_track)
    # A top-plate track runs past its outermost TopVia1 by the via's Metal5
    # enclosure (TV1.c); the other tracks end at their via pads.
    end = TOP_VIA_END if channel.endswith(".top") else PAD / 2
    rect(layer, min(ends) - end, y_track - width / 2, max(ends) + end, y_track + width / 2)

label_top = max(block_top, y) + 2.0
for net, ys in trunk_ys.items():
    if not ys:
        continue
    x_trunk = trunk_x[net]
    y_end = label_top if net in PORTS else max(ys)
    rect("m3", x_trunk - TRUNK_W / 2, min(ys) - PAD / 2, x_trunk + TRUNK_W / 2, y_end + PAD / 2)
    if net in PORTS:
        rect("m3_pin", x_trunk - TRUNK_W / 2, y_end - 0.8, x_trunk + TRUNK_W / 2, y_end + PAD / 2)
        top.shapes(layers["m3_text"]).insert(pya.DText(net, pya.DTrans(x_trunk, snap(y_end - 0.4))))

# ==============================================================================
# Output
# ==============================================================================

os.makedirs(os.path.dirname(GDS_PATH), exist_ok=True)
layout.write(GDS_PATH)

view = pya.LayoutView()
view.load_layout(GDS_PATH)
view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(PNG_PATH, 900, 600)
