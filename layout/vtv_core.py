# ==============================================================================
# vtv_core.py           KLayout drawing of the V-T-V stage core
# ==============================================================================

import os
import sys
from pathlib import Path

import klayout.db as db

# the kit's PCells register as library SG13_dev on import
KIT_PYTHON = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401

OUTPUT = Path(__file__).resolve().parents[1] / "build/gds/vtv_core.gds"

# ------------------------------------------------------------------------------
# Layers and sizes (um)
# ------------------------------------------------------------------------------
GATPOLY    = (5, 0)
CONT       = (6, 0)
NWELL      = (31, 0)
MIM_TOP    = (126, 0)
METAL      = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA        = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOP_VIA    = (125, 0)
LABEL      = 25

CUT        = 0.19
PAD        = {1: 0.29, 2: 0.4, 3: 0.4, 4: 0.4}
WIRE       = 0.3
STRAP      = 0.4
SUPPLY     = 1.0
GAP        = 0.5

# ------------------------------------------------------------------------------
# Mirror array
# ------------------------------------------------------------------------------
# Pair units (two 1 um fingers around one drain) of each side in the lower
# half. The upper half is the lower half turned about the centre with the
# sides exchanged. Trim leg 0 has seven fingers a side, so each side adds one
# single finger at an end of a centre row.
PAIRS_OUTER  = {"dac_mirror_p": 50, "dac_mirror_n": 49, "out_mirror_p": 77, "out_mirror_n": 76}
PAIRS_ENDS   = {"dac_mirror_p": 4, "dac_mirror_n": 4, "out_mirror_p": 5, "out_mirror_n": 5}
PAIRS_TRIM   = {"trim2_mirror_p": 7, "trim2_mirror_n": 7, "trim1_mirror_p": 4, "trim1_mirror_n": 3,
                "trim0_mirror_p": 2, "trim0_mirror_n": 1}
SLOTS        = 42
OUTER_ROWS   = 6
FINGER_PITCH = 1.38
ARRAY_LEFT   = -59.49
# narrow drain tracks at the usual pitch, since the I_OUT drain node's
# wiring slows the legs' start
ROW_TRACK    = 0.2
# I_OUT and trim fingers take their gates down to the vbn_out bar below each
# row and the I_DAC fingers up to a vbn track, so the two gate lines share no
# metal in the array. The legs' start lifts the I_OUT drains by about 0.3 V,
# and a gate line beside them carries that step into the leg currents for the
# whole window. Against the schematic at ss, 27 C and 1.20 V, the gain read
# 6 % high with vbn_out on a track next to the I_OUT drains, 1.6 % with a vss
# track between them and 0.9 % with vbn_out on the bar.
GATE_BAR     = "vbn_out"
GATE_TRACK   = "vbn"
TRACK_GATED  = {"dac_mirror_p", "dac_mirror_n"}
# vss tracks part each row's side p drain tracks from side n's, the I_DAC
# drains from the I_OUT drains, and the drains from vbn.
ROW_NETS     = ["vbn", "vss", "out_mirror_p", "trim2_mirror_p", "trim1_mirror_p", "trim0_mirror_p", "vss",
                "dac_mirror_p", "vss", "dac_mirror_n", "vss", "trim0_mirror_n", "trim1_mirror_n", "trim2_mirror_n",
                "out_mirror_n"]

# ------------------------------------------------------------------------------
# Rows above the array, from the centre line out, drawn for side p
# ------------------------------------------------------------------------------
# (kind, W, L, fingers, gate, drain on odd columns, source on even columns),
# or (rhigh, W, L, low end, high end). A pair holds a device for side p and
# another in its mirrored place. A space moves the entries after it outwards.
LOWER_CENTRE = [("rhigh", 0.5, 1.8, "vsteer", "vsteer_dac")]
LOWER = [("strap", "vss"), ("strap", "vbn_out"),
         ("nmos", 1, 0.13, 1, "trim0", "out_mirror_p", "trim0_mirror_p"),
         ("strap", "trim0_mirror_p"),
         ("nmos", 2, 0.13, 1, "trim1", "out_mirror_p", "trim1_mirror_p"),
         ("strap", "trim1_mirror_p"),
         ("nmos", 4, 0.13, 2, "trim2", "trim2_mirror_p", "out_mirror_p"),
         ("strap", "trim2_mirror_p"),
         ("space", 8.0),
         ("nmos", 24.5, 0.15, 7, "out_gate_p", "outp", "out_mirror_p"),
         ("strap", "out_mirror_p"),
         ("space", 4.5),
         ("nmos", 24.5, 0.15, 7, "dump_gate_p", "vdd", "out_mirror_p"),
         ("space", 5.5),
         ("nmos", 14, 0.15, 4, "dac_gate_pp", "inp", "dac_mirror_p"),
         ("strap", "dac_mirror_p"),
         ("space", 1.7),
         ("nmos", 14, 0.15, 4, "dac_gate_pn", "inn", "dac_mirror_p"),
         ("strap", "vbn"), ("strap", "vss")]

# Upper row groups: (tap, its net, devices). The first group continues across
# the centre line. The leg enable (idle) and chop inverters sit next to their
# loads, because wiring on idle delays the I_OUT legs and lowered the gain.
# The output gate's drivers lie on one side of the vsteer well and the dump
# gate's on the other, so the two gate lines never run side by side.
UPPER = [("ntap1", "vdd", [("pair", ("pmos", 1, 0.13, 1, "chop", "chop_b", "vdd"),
                                    ("pmos", 4, 0.13, 2, "out_enable", "idle", "vdd")),
                           ("pmos", 1, 0.13, 1, "dac_on_p", "dac_off_p", "vdd"),
                           ("pmos", 40, 0.13, 8, "precharge_b", "outp", "vdd"),
                           ("pmos", 2, 0.13, 1, "out_on_p", "out_on_b_p", "vdd"),
                           ("pmos", 2, 0.13, 1, "out_on_b_p", "out_on_d_p", "vdd")]),
         ("ptap1", "vss", [("rhigh", 0.5, 0.9, "vsteer", "rail_p"),
                           ("pair", ("nmos", 0.5, 0.13, 1, "chop", "chop_b", "vss"),
                                    ("nmos", 2, 0.13, 1, "out_enable", "idle", "vss")),
                           ("nmos", 1, 0.13, 1, "out_on_p", "out_on_b_p", "vss"),
                           ("nmos", 4, 0.13, 2, "out_enable", "out_off_mid_p", "vsteer_off"),
                           ("nmos", 4, 0.13, 2, "out_on_b_p", "out_gate_p", "out_off_mid_p"),
                           ("nmos", 2, 0.13, 1, "idle", "out_gate_p", "vss")]),
         ("ntap1", "vsteer", [("pmos", 6, 0.13, 2, "out_on_b_p", "out_gate_p", "rail_p"),
                              ("pmos", 6, 0.13, 2, "out_on_p", "dump_mid_p", "rail_p"),
                              ("pmos", 6, 0.13, 2, "idle", "dump_gate_p", "dump_mid_p")]),
         ("ptap1", "vss", [("nmos", 1, 0.13, 1, "out_on_b_p", "out_on_d_p", "vss"),
                           ("nmos", 4, 0.13, 1, "out_on_d_p", "dump_gate_p", "vss"),
                           ("nmos", 2, 0.13, 1, "idle", "dump_gate_p", "vss"),
                           ("nmos", 0.5, 0.13, 1, "dac_on_p", "dac_off_p", "vss"),
                           ("nmos", 1, 0.13, 1, "dac_off_p", "dac_gate_pp", "vss"),
                           ("nmos", 1, 0.13, 1, "chop", "dac_gate_pp", "vss"),
                           ("nmos", 1, 0.13, 1, "dac_off_p", "dac_gate_pn", "vss"),
                           ("nmos", 1, 0.13, 1, "chop_b", "dac_gate_pn", "vss")]),
         ("ntap1", "vsteer_dac", [("pmos", 4, 0.13, 2, "chop", "dac_gate_pp", "gate_mid_pp"),
                                  ("pmos", 4, 0.13, 2, "chop_b", "dac_gate_pn", "gate_mid_pn"),
                                  ("pmos", 4, 0.13, 2, "dac_off_p", "gate_mid_pp", "vsteer_dac"),
                                  ("pmos", 4, 0.13, 2, "dac_off_p", "gate_mid_pn", "vsteer_dac")])]
# between two wells, and between a well and a substrate group
WELL_GAP = 3.0
TAP_GAP  = 1.0

# ------------------------------------------------------------------------------
# Channel tracks, bottom to top, named for side p
# ------------------------------------------------------------------------------
# The lower row reaches the lower and middle tracks and the upper row the
# middle and upper ones. A net with both a lower and an upper track joins them
# beyond the outer edge of the rows. The steering gate lines take middle
# tracks, which keeps each one as short as its devices allow. Shields part the
# lines that switch while the stage runs from chop, chop_b, vsteer_dac, idle
# and out_enable, since crosstalk between them read 50 % of gain at slow.
# The sources of the steering gate drivers sit next to the upper row, so their
# wires run beside the gate lines' for as short a way as the rows allow.
LOWER_TRACKS  = ["dac_mirror_p", "out_mirror_p", "trim2_mirror_p", "trim1_mirror_p", "trim0_mirror_p",
                 "trim2", "vbn_out", "trim1", "inp", "vsteer", "inn", "trim0", "vsteer_dac", "vbn", "vdd", "vss"]
MIDDLE_TRACKS = ["dac_gate_pp", "out_gate_p", "dac_gate_pn", "dump_gate_p", "outp"]
UPPER_TRACKS  = ["vdd", "idle", "shield", "out_enable", "shield", "chop", "chop_b", "vsteer_dac", "shield",
                 "dac_on_p", "dac_off_p", "precharge_b", "out_on_p", "shield", "out_on_b_p", "out_on_d_p", "vss", "vsteer",
                 "gate_mid_pn", "gate_mid_pp", "out_off_mid_p", "vsteer_off", "dump_mid_p", "rail_p"]
LEVELS        = {"lower": LOWER_TRACKS, "middle": MIDDLE_TRACKS, "upper": UPPER_TRACKS}
WIDE          = {"vss", "vdd"}
# vss tracks the full width of the channel. They must lie between the lower
# and the upper vss track, where the vss joins cross them.
SHIELD        = "shield"

PORTS = ["inp", "inn", "outp", "outn", "dac_on_p", "dac_on_n", "out_on_p", "out_on_n", "out_enable",
         "precharge_b", "chop", "trim2", "trim1", "trim0", "vbn", "vbn_out", "vsteer", "vsteer_off", "vdd", "vss"]

# ------------------------------------------------------------------------------
# Decoupling
# ------------------------------------------------------------------------------
# One column beyond each side of the rows, (net, side of the MIM in um) from
# the bottom up. Each side's driver rail has its MIM on its own side.
DECOUPLING = {1: [("vbn", 50.0), ("vbn_out", 50.0), ("rail_n", 30.0)],
              -1: [("vsteer_dac", 50.0), ("vsteer", 40.0), ("vsteer_off", 40.0), ("rail_p", 30.0)]}
# The kit's cmim draws its Metal5 plate 0.6 um beyond the MIM, and the plates
# of a column are one vss polygon through the spine. Two Metal5 lines wider
# than 10 um over a run of more than 10 um must stand 0.6 um apart (the kit's
# rule Mn.f), so MIMs 2.0 um apart leave 0.8 um between their plates.
MIM_GAP    = 2.0


def other_side(net):
    """The net that the mirrored half carries in place of net."""
    if net in ("inp", "inn", "outp", "outn"):
        return net[:-1] + {"p": "n", "n": "p"}[net[-1]]
    stem, _, suffix = net.rpartition("_")
    if stem and suffix and set(suffix) <= {"p", "n"}:
        return stem + "_" + suffix.translate(str.maketrans("pn", "np"))
    return net


def spread(counts, length):
    """Labels in an order that keeps each one evenly spaced along the sequence."""
    placed, order = dict.fromkeys(counts, 0), []
    for _ in range(length):
        label = min((key for key in counts if placed[key] < counts[key]),
                    key=lambda key: ((placed[key] + 0.5) / counts[key], list(counts).index(key)))
        placed[label] += 1
        order.append(label)
    return order


def array_rows():
    """(drain net of each pair slot, single finger at the left end, at the right end) for each row."""
    outer = spread(PAIRS_OUTER, OUTER_ROWS * SLOTS)
    rows = []
    for r in range(OUTER_ROWS):
        part = outer[r * SLOTS:(r + 1) * SLOTS]
        rows.append((part[::-1] if r % 2 else part, None, None))
    ends = spread(PAIRS_ENDS, SLOTS - sum(PAIRS_TRIM.values()))
    half = len(ends) // 2
    rows.append((ends[:half] + spread(PAIRS_TRIM, sum(PAIRS_TRIM.values())) + ends[half:], None, "trim0_mirror_p"))
    for slots, left, right in reversed(list(rows)):
        rows.append(([other_side(net) for net in reversed(slots)], right and other_side(right), left and other_side(left)))
    return rows


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
class Frame:
    """A device's own coordinates, mirrored in x by sx and in y by sy."""

    def __init__(self, x, y, sx=1, sy=1):
        self.x, self.y, self.sx, self.sy = x, y, sx, sy

    def point(self, x, y):
        return self.x + self.sx * x, self.y + self.sy * y

    def mirrored(self):
        return Frame(-self.x, self.y, -self.sx, self.sy)

    def trans(self):
        code = {(1, 1): db.DTrans.R0, (-1, 1): db.DTrans.M90, (1, -1): db.DTrans.M0, (-1, -1): db.DTrans.R180}
        return db.DTrans(code[self.sx, self.sy], db.DVector(self.x, self.y))


PLAIN = Frame(0, 0)


class Drawing:

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("vtv_core")
        self.pins = []
        self.straps = []
        self.mims = []

    def box(self, layer, x1, y1, x2, y2, frame=PLAIN):
        (x1, y1), (x2, y2) = frame.point(x1, y1), frame.point(x2, y2)
        box = db.DBox(round(min(x1, x2), 3), round(min(y1, y2), 3), round(max(x1, x2), 3), round(max(y1, y2), 3))
        self.top.shapes(self.layout.layer(*layer)).insert(box)

    def square(self, layer, x, y, size, frame=PLAIN):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, frame)

    def stack(self, x, y, low, high, frame=PLAIN):
        for level in range(low, high):
            self.square(VIA[level], x, y, CUT, frame)
            self.square(METAL[level], x, y, PAD[level], frame)

    def pcell(self, name, params, frame):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), frame.trans()))

    def pin(self, net, x, y, level, frame=PLAIN):
        """Where a Metal3 wire leaves for the net's channel track."""
        gx, gy = frame.point(x, y)
        self.stack(gx, gy, level, 3)
        self.pins.append((net, round(gx, 3), round(gy, 3)))

    def label(self, net, level, x, y):
        self.top.shapes(self.layout.layer(METAL[level][0], LABEL)).insert(db.DText(net, db.DTrans(x, y)))


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
def mos_width(fingers, length):
    return fingers * (length + 0.38) + 0.3


def transistor(drawing, frame, kind, width, length, fingers, gate, drain, source):
    """Gate bar below the active, drain and source straps above it."""
    height, pitch = width / fingers, length + 0.38
    drawing.pcell(kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}, frame)
    columns = [0.15 + i * pitch for i in range(fingers + 1)]
    last_gate = 0.34 + (fingers - 1) * pitch + length

    # gate bar
    drawing.box(GATPOLY, 0.24, -0.56, last_gate + 0.1, -0.18, frame)
    for i in range(fingers):
        drawing.square(CONT, 0.34 + i * pitch + length / 2, -0.41, 0.16, frame)
    drawing.box(METAL[1], -0.7, -0.54, last_gate + 0.1, -0.28, frame)
    drawing.pin(gate, -0.55, -0.41, 1, frame)

    # drain and source straps
    for parity, net, level in ((1, drain, height + 0.55), (0, source, height + 1.25)):
        chosen = columns[parity::2]
        for x in chosen:
            drawing.box(METAL[1], x - 0.08, height, x + 0.08, level + 0.15, frame)
            drawing.stack(x, level, 1, 2, frame)
        drawing.box(METAL[2], chosen[0] - 0.2, level - 0.15, chosen[-1] + 0.2, level + 0.15, frame)
    drawing.pin(drain, columns[1], height + 0.55, 2, frame)
    drawing.pin(source, columns[fingers if fingers % 2 == 0 else 0], height + 1.25, 2, frame)


def resistor(drawing, frame, width, length, low, high):
    """Low end below the body, high end above it."""
    drawing.pcell("rhigh", {"w": f"{width:g}u", "l": f"{length:g}u"}, frame)
    drawing.box(METAL[1], -0.7, -0.41, 0.48, -0.15, frame)
    drawing.box(METAL[1], 0.02, length + 0.15, 1.2, length + 0.41, frame)
    drawing.pin(low, -0.55, -0.28, 1, frame)
    drawing.pin(high, 1.05, length + 0.28, 1, frame)


def height(entry):
    """Height of an entry's body above its origin."""
    if entry[0] == "pair":
        return max(height(entry[1]), height(entry[2]))
    if entry[0] == "rhigh":
        return entry[2] + 0.41
    return entry[1] / entry[3]


def extent(entry):
    """Right edge of an entry from its origin. Every entry reaches 0.7 left of its origin."""
    if entry[0] == "pair":
        return max(extent(entry[1]), extent(entry[2]))
    if entry[0] == "rhigh":
        return 1.2
    return mos_width(entry[3], entry[2])


def place(drawing, entry, frame, mirror, height_of=None):
    """Draw entry in frame, and its twin on the other side when mirror is set."""
    if drawing is None:
        return
    frames = [(frame, lambda net: net, entry)] + ([(frame.mirrored(), other_side, entry)] if mirror else [])
    if entry[0] == "pair":
        frames = [(frame, str, entry[1]), (frame.mirrored(), str, entry[2])]
    for each, name, entry in frames:
        if height_of:
            each = Frame(each.x, height_of(entry), each.sx, each.sy)
        if entry[0] == "rhigh":
            resistor(drawing, each, entry[1], entry[2], name(entry[3]), name(entry[4]))
        else:
            kind, width, length, fingers, *nets = entry
            transistor(drawing, each, kind, width, length, fingers, *map(name, nets))


def row(drawing, entries, start, base, mirror, height_of=None):
    """Entries from start leftwards for side p. Returns the left edge and the straps' places."""
    edge, straps = start, []
    for entry in entries:
        if entry[0] == "space":
            edge -= entry[1]
            continue
        if entry[0] in ("strap", "tap"):
            x = edge - GAP - STRAP / 2
            straps.append((entry[1], round(x, 3)))
            edge = x - STRAP / 2
            continue
        origin = edge - GAP - extent(entry)
        place(drawing, entry, Frame(origin, base, 1, 1 if height_of is None else -1), mirror, height_of)
        edge = origin - 0.7
    return edge, straps


def centre(drawing, entries, base, height_of=None):
    """Shared devices left to right about the centre line. Returns their half width."""
    total = sum(0.7 + extent(entry) for entry in entries) + GAP * (len(entries) - 1)
    edge = -total / 2
    for entry in entries:
        origin = round(edge + 0.7, 3)
        place(drawing, entry, Frame(origin, base, 1, 1 if height_of is None else -1), False, height_of)
        edge = origin + extent(entry) + GAP
    return total / 2


# ------------------------------------------------------------------------------
# Mirror array
# ------------------------------------------------------------------------------
def gate_of(drain):
    return GATE_TRACK if drain in TRACK_GATED else GATE_BAR


def row_nets(slots, left, right):
    """Nets of the diffusion regions and of the gates along one row."""
    regions, gates = ([left, left] if left else ["vss"]), ([left, gate_of(left)] if left else ["vss"])
    regions.append("vss")
    for net in slots:
        gates += [gate_of(net)] * 2
        regions += [net, "vss"]
    gates += [gate_of(right), right] if right else ["vss"]
    regions += [right, right] if right else ["vss"]
    return regions, gates


def draw_array(drawing, straps):
    """The rows, their tracks and the Metal3 straps that rise to the channel. Returns the top."""
    rows, base, places = array_rows(), 2.0, []
    for r, (slots, left, right) in enumerate(rows):
        regions, gates = row_nets(slots, left, right)
        order = ROW_NETS if r < len(rows) // 2 else [other_side(net) for net in ROW_NETS]
        nets = [net for net in order if net in regions or net in gates]
        pitch = 3.6 + 0.6 * (len(nets) - 1)
        places.append((base, pitch, slots, left, right, regions, gates, nets))
        base += pitch
    top = base

    for base, pitch, slots, left, right, regions, gates, nets in places:
        x0 = ARRAY_LEFT - (FINGER_PITCH if left else 0)
        count = len(gates)
        width = count * FINGER_PITCH + 0.3
        drawing.pcell("ptap1", {"w": f"{width:g}u", "l": "0.78u"}, Frame(x0, base - 1.6))
        drawing.pcell("nmos", {"w": f"{count:g}u", "l": "1u", "ng": str(count)}, Frame(x0, base))
        levels = [(net, base + 1.55 + 0.6 * k) for k, net in enumerate(nets)]
        tracks = dict(levels)
        shields = [y for net, y in levels if net == "vss"]
        for _, y in levels:
            drawing.box(METAL[2], x0, y - ROW_TRACK / 2, x0 + width, y + ROW_TRACK / 2)

        # gates, I_DAC's up to their track
        for i, net in enumerate(gates):
            gx = x0 + 0.34 + i * FINGER_PITCH
            if net == GATE_TRACK:
                drawing.box(GATPOLY, gx, base + 1.18, gx + 1.0, base + 1.48)
                drawing.square(CONT, gx + 0.5, base + 1.33, 0.16)
                drawing.box(METAL[1], gx + 0.37, base + 1.2, gx + 0.63, tracks[net])
                drawing.stack(gx + 0.5, tracks[net], 1, 2)
                continue
            drawing.box(GATPOLY, gx, base - 0.56, gx + 1.0, base - 0.18)
            drawing.square(CONT, gx + 0.5, base - 0.41, 0.16)
            if net != GATE_BAR:
                outer = x0 + 0.15 + (0 if i == 0 else count * FINGER_PITCH)
                drawing.box(METAL[1], outer - 0.08, base - 0.54, outer + 0.08, base)
                drawing.box(METAL[1], min(outer - 0.08, gx + 0.37), base - 0.54, max(outer + 0.08, gx + 0.63), base - 0.28)
        first, last = gates.index(GATE_BAR), len(gates) - 1 - gates[::-1].index(GATE_BAR)
        drawing.box(METAL[1], x0 + 0.54 + first * FINGER_PITCH, base - 0.54, x0 + 1.14 + last * FINGER_PITCH, base - 0.28)

        # diffusion regions
        for k, net in enumerate(regions):
            cx = x0 + 0.15 + k * FINGER_PITCH
            top_end = base + pitch - 1.2 if net == "vss" else tracks[net]
            drawing.box(METAL[1], cx - 0.08, base + 1.0, cx + 0.08, top_end)
            for y in shields if net == "vss" else [tracks[net]]:
                drawing.stack(cx, y, 1, 2)

        # strap taps in this row
        for net, x in straps:
            if net == "vss":
                drawing.stack(x, base - 1.21, 1, 3)
                for y in shields:
                    drawing.square(VIA[2], x, y, CUT)
            elif net == GATE_BAR:
                drawing.stack(x, base - 0.41, 1, 3)
            elif net in tracks:
                drawing.square(VIA[2], x, tracks[net], CUT)

    # top tap row
    drawing.pcell("ptap1", {"w": f"{2 * -ARRAY_LEFT + FINGER_PITCH:g}u", "l": "0.78u"},
                  Frame(ARRAY_LEFT - FINGER_PITCH / 2, top - 1.6))
    for net, x in straps:
        if net == "vss":
            drawing.stack(x, top - 1.21, 1, 3)
    lowest = {net: min(base + 1.55 + 0.6 * nets.index(net) for base, *_, nets in places if net in nets)
              for net in ROW_NETS if net != "vss"}
    for net, x in straps:
        bottom = {"vss": places[0][0] - 1.21, GATE_BAR: places[0][0] - 0.41}.get(net) or lowest[net]
        drawing.straps.append((net, x, round(bottom, 3)))
    return top


# ------------------------------------------------------------------------------
# Decoupling and channel
# ------------------------------------------------------------------------------
def draw_decoupling(drawing, x0, side):
    """A column of MIMs, side 1 to the right and -1 to the left, with their
    bottom plates on a vss spine along its inner edge."""
    column = DECOUPLING[side]
    height = sum(size for _, size in column) + MIM_GAP * (len(column) - 1)
    frame = Frame(side * x0, 0, side, 1)
    for plate in (3, 4, 5):
        drawing.box(METAL[plate], -3.0, 0, -0.5 if plate == 5 else -1.0, height, frame)
    for y in [1.0 + 2 * k for k in range(int(height / 2) - 1)]:
        drawing.square(VIA[3], -2.0, y, CUT, frame)
        drawing.square(VIA[4], -2.0, y, CUT, frame)
    drawing.straps.append(("vss", round(side * (x0 - 2.0), 3), 0.0, 2.0))

    y0 = 0.0
    for k, (net, size) in enumerate(column):
        drawing.pcell("cmim", {"w": f"{size:g}u", "l": f"{size:g}u"}, Frame(side * x0, y0, side, 1))
        x, y = -5.0 - k, y0 + size / 2
        drawing.box(MIM_TOP, x - 0.82, y - 0.82, 1.0, y + 0.82, frame)
        drawing.square(TOP_VIA, x, y, 0.42, frame)
        drawing.square(METAL[5], x, y, 1.0, frame)
        drawing.stack(*frame.point(x, y), 3, 5)
        drawing.mims.append((net, *(round(value, 3) for value in frame.point(x, y))))
        y0 += size + MIM_GAP


def channel_tracks(bottom):
    """Centre line of each (net, level) track, from bottom up, and the top."""
    places, y = {}, bottom
    for level, names in LEVELS.items():
        for k, net in enumerate(names):
            width = SUPPLY if net in WIDE else WIRE
            places[(net, level) if net != SHIELD else (SHIELD, f"{level}{k}")] = round(y + width / 2, 3)
            y += width + 0.3
    return places, y


def draw_channel(drawing, tracks, middle, join_edge):
    """Tracks under the pins of their net and a Metal3 wire from each pin or strap."""
    def listed(net):
        return net if any((net, level) in tracks for level in LEVELS) else other_side(net)

    def reach(net, row):
        """The level of the track that a wire of net from row ends on."""
        for level in (row, "middle"):
            if (listed(net), level) in tracks:
                return level
        raise SystemExit(f"{net} has no track that the {row} row reaches")

    def track_of(net, level):
        return tracks[listed(net), level]

    # (net, level of the track it ends on, x, other end, width, whether the other end is a track too)
    wires = []
    for net, x, y in drawing.pins:
        wires.append((net, reach(net, "upper" if y > middle else "lower"), x, y, WIRE, False))
    for net, x, bottom, *wide in drawing.straps:
        wires.append((net, reach(net, "lower"), x, bottom, wide[0] if wide else STRAP, False))
    for net, x, y in drawing.mims:
        level = next(level for level in LEVELS if (listed(net), level) in tracks)
        wires.append((net, level, x, y, WIRE, False))
    both = [net for net in LOWER_TRACKS if net in UPPER_TRACKS and net != SHIELD]
    for k, net in enumerate(both):
        x = round(join_edge - 1.0 - 0.6 * k, 3)
        for name, side in ((net, x), (other_side(net), -x)):
            wires.append((name, "upper", side, track_of(name, "lower"), WIRE, True))

    # the decoupling columns differ, so a shared net's track reaches as far on the other side
    spans = {}
    for net, x, _ in drawing.mims:
        level = next(level for level in LEVELS if (listed(net), level) in tracks)
        spans[net, level] = (-abs(x), abs(x)) if other_side(net) == net else (x, x)
    vias = {}
    for net, level, x, y, width, joined in wires:
        end = track_of(net, level)
        low, high = sorted((y, end))
        drawing.box(METAL[3], x - width / 2, low - 0.15, x + width / 2, high + 0.15)
        for key, at in [((net, level), end)] + [((net, "lower"), y)] * joined:
            lo, hi = spans.get(key, (x, x))
            spans[key] = (min(lo, x), max(hi, x))

            # wires of one net that land close together share a via and are bridged
            near = [(ox, owidth) for ox, owidth in vias.get(key, []) if abs(ox - x) < (width + owidth) / 2 + 0.21]
            for ox, owidth in near:
                drawing.box(METAL[3], min(x - width / 2, ox - owidth / 2), at - 0.15,
                            max(x + width / 2, ox + owidth / 2), at + 0.15)
            if not near:
                drawing.square(VIA[2], x, at, CUT)
            vias.setdefault(key, []).append((x, width))
    # shields, tied where the vss join crosses them
    tie = round(join_edge - 1.0 - 0.6 * both.index("vss"), 3)
    for (net, _), y in tracks.items():
        if net == SHIELD:
            drawing.box(METAL[2], tie - 0.3, y - WIRE / 2, -tie + 0.3, y + WIRE / 2)
            for x in (tie, -tie):
                drawing.square(VIA[2], x, y, CUT)

    # tracks and port labels
    labelled = set()
    for level in LEVELS:
        for (net, on), (lo, hi) in spans.items():
            if on != level:
                continue
            half, y = (SUPPLY if net in WIDE else WIRE) / 2, track_of(net, level)
            drawing.box(METAL[2], lo - 0.3, y - half, hi + 0.3, y + half)
            if net in PORTS and net not in labelled:
                drawing.label(net, 2, lo, y)
                labelled.add(net)

    # different nets never share a Metal3 column or a stretch of track
    for i, (net, level, x, y, width, _) in enumerate(wires):
        for other, olevel, ox, oy, owidth, _ in wires[i + 1:]:
            ends, others = sorted((y, track_of(net, level))), sorted((oy, track_of(other, olevel)))
            near = abs(x - ox) < (width + owidth) / 2 + 0.21 - 1e-6
            if net != other and near and min(ends[1], others[1]) + 0.4 > max(ends[0], others[0]):
                raise SystemExit(f"Metal3 of {net} at x={x} meets {other} at x={ox}")
    for (net, level), (lo, hi) in spans.items():
        for (other, olevel), (olo, ohi) in spans.items():
            if net < other and track_of(net, level) == track_of(other, olevel) and lo < ohi + 1.2 and olo < hi + 1.2:
                raise SystemExit(f"tracks of {net} and {other} overlap")


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------
def main():
    drawing = Drawing()

    # lower row over the array
    half = centre(None, LOWER_CENTRE, 0)
    straps = row(None, LOWER, -half, 0, True)[1]
    straps += [(other_side(net), -x) for net, x in straps]
    top = draw_array(drawing, straps)
    lower_base = top + 0.2
    centre(drawing, LOWER_CENTRE, lower_base)
    lower_edge = row(drawing, LOWER, -half, lower_base, True)[0]
    lower_top = lower_base + max(height(entry) for entry in LOWER + LOWER_CENTRE if entry[0] in ("nmos", "rhigh")) + 1.4

    # channel
    tracks, channel_top = channel_tracks(lower_top + 0.6)
    upper_base = channel_top + 1.6

    # upper row, strap side down
    def flipped_base(entry):
        return upper_base + height(entry)

    tallest = max(height(entry) for group in UPPER for entry in group[2])
    tap_base = upper_base + tallest + 1.0
    edge, previous = 0, None
    for kind, net, entries in UPPER:
        start = edge - (0 if edge == 0 else WELL_GAP if kind == previous == "ntap1" else TAP_GAP)
        previous = kind
        edge, slots = row(drawing, [("tap", net)] + entries, start, upper_base, True, flipped_base)
        tap_height = 1.0 if kind == "ntap1" else 0.78
        sides = [(edge, -edge)] if start == 0 else [(edge, start), (-start, -edge)]
        for x1, x2 in sides:
            drawing.pcell(kind, {"w": f"{x2 - x1 - 1.0:g}u", "l": f"{tap_height:g}u"}, Frame(x1 + 0.5, tap_base))
            if kind == "ntap1":
                drawing.box(NWELL, x1 - 0.6, upper_base - 0.6, x2 + 0.6, tap_base + tap_height + 0.6)
        for _, x in slots:
            for side in (1, -1):
                drawing.pin(net, side * x, tap_base + tap_height / 2, 1)
    upper_edge = edge

    # joins beyond the rows, then the decoupling columns
    outer = min(lower_edge, upper_edge, ARRAY_LEFT - FINGER_PITCH)
    joins = len([net for net in LOWER_TRACKS if net in UPPER_TRACKS and net != SHIELD])
    for side in DECOUPLING:
        draw_decoupling(drawing, round(-outer + 1.0 + 0.6 * joins + 9.0, 3), side)
    draw_channel(drawing, tracks, (lower_top + upper_base) / 2, outer)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(OUTPUT))
    box = drawing.top.dbbox()
    print(f"wrote {OUTPUT}: {box.width():.1f} um x {box.height():.1f} um")


if __name__ == "__main__":
    main()
