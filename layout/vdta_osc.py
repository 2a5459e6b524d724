# Layout generator for vdta_osc, driven by its netlist and floorplan.py.

import math
import os
import re
import sys
from collections import defaultdict
from fnmatch import fnmatchcase

import pya
from cni.tech import Tech

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import floorplan  # noqa: E402

# paths, or -rd netlist=FILE -rd output=FILE on the command line
CELL = "vdta_osc"
NETLIST = globals().get("netlist") or os.path.join(ROOT, "design", f"{CELL}.spice")
OUTPUT = globals().get("output") or os.path.join(ROOT, "build", "gds", f"{CELL}.gds")

TECH = Tech.get("SG13_dev")
RULES = TECH.getTechParams()
STREAM = TECH.stream_layers()


def nm(microns):
    return int(round(float(microns) * 1000))


def snap(value, grid):
    return int(math.ceil(value / grid)) * grid


# kit rules, in nm
GRID = nm(RULES["grid"])
M1_SPACE_WIDE = nm(RULES["M1_e"])
MX_SPACE = nm(RULES["Mn_b"])
CNT = nm(RULES["Cnt_a"])
CNT_POLY = nm(RULES["Cnt_d"])
CNT_TO_ACTIV = nm(RULES["Cnt_e"])
GATE_END = nm(RULES["Gat_c"])
CUT = nm(RULES["V1_a"])
CUT_SPACE = nm(RULES["V1_b"])
CUT_END = nm(RULES["V1_c1"])
TV1 = nm(RULES["TV1_a"])
TV1_TM1 = nm(RULES["TV1_d"])
TM1_WIDTH = nm(RULES["TM1_a"])
NW_OVER_THICK = nm(RULES["NW_c1"])
NW_SPACE_APART = nm(RULES["NW_b1"])
TGO_OVER = nm(RULES["TGO_a"])
PSD_OVER_ACTIV = nm(RULES["pSD_c"])
PSD_OVER_PGATE = nm(RULES["pSD_i1"])
PSD_TO_NGATE = nm(RULES["pSD_j1"])
EXTB_TO_PSD = nm(RULES["EXTB_c"])

# wires on Metal2 to Metal4, and the stacked via landings
WIRE = snap(CUT + 2 * CUT_END, 50)
PITCH = 2 * WIRE
HALF_WIRE = WIRE // 2
HALF_CUT = CUT // 2
WIRE_END = HALF_CUT + CUT_END + 10
VIA_PAD = WIRE + 100
LANE_SPACE = MX_SPACE + 100
TRUNK_SPACE = MX_SPACE + 50
TRACK_OVERHANG = 300
TRACK_MIN = 1200
TRUNK_OVERHANG = 200
POWER_NETS = ("vdd", "vss")
POWER_TRACK = 800
POWER_TRUNK = 2000
POWER_SPACE = 1000

# An outside gate column keeps this far from a source column, to keep their straps apart.
OUTSIDE_GAP = 2 * PITCH

# The kit's MOS PCells draw no contacts on a finger under 0.3 um or off the 10 nm grid.
FINGER_MIN = 300
FINGER_GRID = 10

# rows, in nm from the row base; ntap1 must be 1 um tall to meet NBL.a
RAIL_HEIGHT = 1000
RAIL_VIA_Y = RAIL_HEIGHT // 2
RAIL_M1_TOP = 970
PTAP_PSD_OVER = 30
BAR = 260
SOURCE_BAR = (snap(RAIL_M1_TOP + M1_SPACE_WIDE, 100), snap(RAIL_M1_TOP + M1_SPACE_WIDE, 100) + BAR)
ACTIVE_Y = snap(max(SOURCE_BAR[1] + M1_SPACE_WIDE, RAIL_HEIGHT + PTAP_PSD_OVER + PSD_TO_NGATE), 100)
GATE_CONTACT_Y = snap(GATE_END + CNT_TO_ACTIV + CNT // 2, 50)        # above the top of Activ
GATE_STRAP = (GATE_CONTACT_Y - CNT // 2 - CNT_POLY, GATE_CONTACT_Y + CNT // 2 + CNT_POLY)
STRIP_LANDING = (250, CUT + 2 * CUT_END)
ROW_TOP_MARGIN = 300
TILE_GAP = PITCH
GROUP_GAP = 2000
WELL_MARGIN = NW_OVER_THICK + 80
SEGMENT_GAP = 2 * WELL_MARGIN + NW_SPACE_APART + 200

# The lid bar sits 2 um clear of the wells, because poly next to a signal well couples to it.
LID_GAP = 2000
LID_BAR = 360
LID_OVER = 50
LID_NECK = snap(nm(RULES["Gat_a"]) + 70, 10)

CHANNEL_MARGIN = 400
CHANNEL_MIN = 1600
RES_GAP = 1300
RES_BASE = RAIL_HEIGHT + EXTB_TO_PSD + 700
RES_END_ROOM = 400
CAP_LIFT = 600
CAP_TAB = 1000
CAP_ISLAND = 1000
CAP_ISLAND_GAP = MX_SPACE + 600

PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "rppd": "rppd", "rhigh": "rhigh", "cap_cmim": "cmim"}


# netlist

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value_of(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the value {text}")
    return float(match[1]) * SCALE.get(match[2] or "", 1)


def length_of(text):
    return nm(value_of(text) * 1e6)


class Device:
    def __init__(self, name, model, nodes, params):
        self.name, self.model, self.params = name, model, params
        self.nodes = [node.lower() for node in nodes]
        self.multiplier = int(round(value_of(params.get("m", "1"))))
        self.w, self.l = length_of(params["w"]), length_of(params["l"])
        if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            self.kind = model[-4:]
            self.d, self.g, self.s, self.b = self.nodes[:4]
            self.ng = int(round(value_of(params.get("ng", "1"))))
        elif model in ("rppd", "rhigh"):
            self.kind = "res"
            if value_of(params.get("b", "0")):
                raise ValueError(f"{name}: bent resistors are not drawn; give it as straight segments")
        elif model == "cap_cmim":
            self.kind = "cap"
        else:
            raise ValueError(f"{name}: no layout for the model {model}")

    def copy(self, name):
        return Device(name, self.model, self.nodes, self.params)


def read_netlist(path, cell):
    cards = []
    for line in open(path):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and cards:
            cards[-1] += " " + stripped[1:]
        else:
            cards.append(stripped)
    ports, devices, inside = [], [], False
    for card in cards:
        words = card.split()
        key = words[0].lower()
        if key == ".subckt" and words[1].lower() == cell:
            inside, ports = True, [word.lower() for word in words[2:] if "=" not in word]
        elif key == ".ends" and inside:
            break
        elif inside and key.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            devices.append(Device(words[0], plain[-1].lower(), plain[:-1], params))
    if not ports:
        raise ValueError(f"{path} holds no .subckt {cell}")
    return ports, devices


# drawing

class Shapes:
    """Boxes in nm on named kit layers, PCell instances and texts, relative to an origin."""

    def __init__(self):
        self.boxes, self.instances, self.texts = [], [], []

    def box(self, layer, x1, y1, x2, y2):
        self.boxes.append((layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    def cut(self, layer, x, y, size=CUT):
        self.centred(layer, x, y, size, size)

    def stack(self, x, y, low, high):
        """Vias from Metal{low} to Metal{high} at one point, with a landing on each metal between."""
        for level in range(low, high):
            self.cut(f"Via{level}", x, y)
        for level in range(max(low, 2), high + 1):
            self.centred(f"Metal{level}", x, y, VIA_PAD, VIA_PAD)

    def place(self, cell, x, y, rotation=0):
        self.instances.append((cell, pya.Trans(rotation, False, x, y)))

    def merge_into(self, target, dx, dy):
        target.boxes += [(layer, (x1 + dx, y1 + dy, x2 + dx, y2 + dy)) for layer, (x1, y1, x2, y2) in self.boxes]
        target.instances += [(cell, pya.Trans(dx, dy) * trans) for cell, trans in self.instances]
        target.texts += [(layer, text, x + dx, y + dy) for layer, text, x, y in self.texts]


class Pin:
    """A via up to Metal2 at (x, y), from which a strap may run straight up out of its tile."""

    def __init__(self, net, x, y):
        self.net, self.x, self.y = net, x, y


class Tile:
    def __init__(self, kind, width, top, well=None):
        self.kind, self.width, self.top, self.well = kind, width, top, well
        self.shapes, self.pins, self.m4_blocks = Shapes(), [], []
        self.activ_top, self.lid_poly, self.shield_columns = None, [], []
        self.x, self.name = 0, None

    def mirror(self):
        """Mirror the tile about its vertical centre line."""
        width = self.width
        self.shapes.boxes = [(layer, (width - x2, y1, width - x1, y2)) for layer, (x1, y1, x2, y2) in self.shapes.boxes]
        self.shapes.instances = [(cell, pya.Trans(2, True, width, 0) * trans) for cell, trans in self.shapes.instances]
        self.pins = [Pin(pin.net, width - pin.x, pin.y) for pin in self.pins]
        self.m4_blocks = [(width - x2, width - x1) for x1, x2 in self.m4_blocks]
        self.lid_poly = [(width - x2, width - x1) for x1, x2 in self.lid_poly]
        self.shield_columns = [width - x for x in self.shield_columns]
        return self


class Kit:
    """PCell variants of SG13_dev, made once each, and their shapes."""

    def __init__(self, layout):
        self.layout, self.cells = layout, {}

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
            if cell is None:
                raise RuntimeError(f"SG13_dev has no PCell {name}; set KLAYOUT_PATH to the kit's klayout folder")
            self.cells[key] = cell
        return self.cells[key]

    def boxes(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layout.layer(*STREAM[layer])))
        return sorted((box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.each()))


def microns(value):
    return f"{value / 1000:g}u"


# transistors

def mos_tile(kit, device, width, fingers, rail, dummy=False, flip=False, gate_outside=False, lid=False):
    """One transistor: lower strips to a Metal1 source bar or the rail, upper strips to a Metal2 bar, gate on top.

    flip mirrors the roles, so that the drain column is on the left. gate_outside puts the gate column
    beyond the source column, away from the drain. A lid gate gets no contact here; its poly is carried
    up to the row's lid bar.
    """
    finger = width // fingers
    if finger < FINGER_MIN or finger % FINGER_GRID:
        raise ValueError(f"{device.name}: a finger of {finger} nm gets no contacts from the kit's PCell")
    cell = kit.cell(PCELLS[device.model], w=microns(width), l=microns(device.l), ng=fingers)
    activ = pya.Region(cell.begin_shapes_rec(kit.layout.layer(*STREAM["Activ"]))).bbox()
    activ = (activ.left, activ.bottom, activ.right, activ.top)
    strips = [box for box in kit.boxes(cell, "Metal1") if box[3] - box[1] >= finger - FINGER_GRID]
    poly = [box for box in kit.boxes(cell, "GatPoly") if box[3] - box[1] > finger]
    half_strip = (strips[0][2] - strips[0][0]) // 2
    centres = [(box[0] + box[2]) // 2 for box in strips]
    if flip:
        centres = centres[::-1]
    lower, upper = centres[0::2], centres[1::2]
    side = -1 if flip else 1

    net_lower, net_upper, gate = device.s, device.d, device.g
    if net_upper == rail and net_lower != rail:
        net_lower, net_upper = net_upper, net_lower
    if dummy:
        net_lower = net_upper = gate = rail

    # columns of the three straps, in PCell coordinates
    source_column = lower[0] - side * PITCH
    drain_column = upper[-1]
    if gate_outside:
        gate_column = source_column if net_lower == rail else source_column - side * OUTSIDE_GAP
    else:
        gate_column = drain_column - side * PITCH
    columns = (source_column, drain_column, gate_column)
    left = min(activ[0], min(columns) - HALF_WIRE, gate_column - HALF_WIRE - CUT_END)
    origin = -left
    right = max(activ[2], max(columns) + HALF_WIRE, gate_column + HALF_WIRE + CUT_END) + origin
    gate_top = ACTIVE_Y + finger
    tile = Tile(device.kind, right, gate_top + GATE_STRAP[1], device.b if device.kind == "pmos" else None)
    tile.activ_top = gate_top
    draw = tile.shapes
    draw.place(cell, origin, ACTIVE_Y)

    def at(x):
        return x + origin

    # gate bar, or the fingers' way up to the lid
    contact_y = gate_top + GATE_CONTACT_Y
    if device.kind == "pmos":
        draw.box("pSD", at(activ[0] - PSD_OVER_ACTIV), ACTIVE_Y - PSD_OVER_PGATE,
                 at(activ[2] + PSD_OVER_ACTIV), gate_top + GATE_STRAP[1] + PSD_OVER_ACTIV)
    if lid and not dummy:
        tile.lid_poly.append((at(poly[0][0]), at(poly[-1][2])))
    else:
        draw.box("GatPoly", at(poly[0][0]), gate_top + GATE_END // 2, at(poly[-1][2]), gate_top + GATE_STRAP[1])
        for x1, _, x2, _ in poly:
            draw.cut("Cont", at((x1 + x2) // 2), contact_y, CNT)
        reach = [poly[0][0], poly[-1][2], gate_column - HALF_WIRE - CUT_END, gate_column + HALF_WIRE + CUT_END]
        if dummy:
            reach += [source_column - HALF_WIRE, source_column + HALF_WIRE]
        draw.box("Metal1", at(min(reach)), gate_top + GATE_STRAP[0], at(max(reach)), gate_top + GATE_STRAP[1])

    # lower strips
    reach = RAIL_VIA_Y if net_lower == rail else SOURCE_BAR[0]
    for x in lower:
        draw.box("Metal1", at(x - half_strip), reach, at(x + half_strip), ACTIVE_Y + FINGER_GRID)
    if net_lower != rail:
        bar_y = sum(SOURCE_BAR) // 2
        ends = [source_column - side * HALF_WIRE, lower[-1] + side * half_strip]
        draw.box("Metal1", at(min(ends)), SOURCE_BAR[0], at(max(ends)), SOURCE_BAR[1])
        draw.cut("Via1", at(source_column), bar_y)
        tile.pins.append(Pin(net_lower, at(source_column), bar_y))

    # A dummy ties every strip and its gate to the rail in Metal1.
    if dummy:
        for x in upper:
            draw.box("Metal1", at(x - half_strip), RAIL_VIA_Y, at(x + half_strip), ACTIVE_Y + FINGER_GRID)
        draw.box("Metal1", at(source_column - HALF_WIRE), RAIL_VIA_Y, at(source_column + HALF_WIRE), gate_top + GATE_STRAP[1])
        return tile

    # upper strips
    bar_y = ACTIVE_Y + finger // 2
    for x in upper:
        draw.centred("Metal1", at(x), bar_y, *STRIP_LANDING)
        draw.cut("Via1", at(x), bar_y)
    draw.box("Metal2", at(min(upper) - HALF_WIRE), bar_y - HALF_WIRE, at(max(upper) + HALF_WIRE), bar_y + HALF_WIRE)
    tile.pins.append(Pin(net_upper, at(drain_column), bar_y))

    # A gate outside the device leaves a free column over the source strips for a lid shield.
    if gate_outside:
        tile.shield_columns.append(at(lower[0]))
    if not (lid and not dummy):
        draw.cut("Via1", at(gate_column), contact_y)
        tile.pins.append(Pin(gate, at(gate_column), contact_y))
    return tile


# resistors

def orient_chain(devices):
    """Both ways to draw a series group: (low end, high end) per strip, a shared net on the same side as before."""

    def build(flip):
        ends = []
        for device in devices:
            a, b = device.nodes[:2]
            if not ends:
                ends.append((b, a) if flip else (a, b))
                continue
            low, high = ends[-1]
            if a in (low, high) or b in (low, high):
                shared, other = (a, b) if a in (low, high) else (b, a)
                ends.append((shared, other) if shared == low else (other, shared))
            else:
                ends.append((a, b))
        return ends

    return build(False), build(True)


def resistor_links(ends):
    """(index, side) where strips index and index + 1 share their end on side (0 low, 1 high)."""
    return [(index, side) for index in range(len(ends) - 1) for side in (0, 1) if ends[index][side] == ends[index + 1][side]]


def pieces(ends, links):
    """Each set of joined ends: (net, [(index, side)], its first link or None)."""
    parent = {}

    def find(end):
        while parent.get(end, end) != end:
            end = parent[end]
        return end

    for index, side in links:
        parent[find((index + 1, side))] = find((index, side))
    members = defaultdict(list)
    for index in range(len(ends)):
        for side in (0, 1):
            members[find((index, side))].append((index, side))
    found = []
    for group in members.values():
        index, side = group[0]
        link = next((link for link in links if link in group), None)
        found.append((ends[index][side], sorted(group), link))
    return sorted(found, key=lambda piece: piece[1])


def resistor_pads(kit, device):
    cell = kit.cell(device.model, w=microns(device.w), l=microns(device.l))
    low, high = kit.boxes(cell, "Metal1")
    return cell, low, high, cell.bbox()


def resistor_tile(kit, devices, wanted, style):
    width, model = devices[0].w, devices[0].model
    names = ", ".join(device.name for device in devices)
    if any(device.w != width or device.model != model for device in devices):
        raise ValueError(f"resistor group {names} mixes widths or models")
    if any(device.nodes[2] != "vss" for device in devices):
        raise ValueError(f"resistor group {names}: bn must be vss, the substrate")

    def pinned(ends):
        return [piece for piece in pieces(ends, resistor_links(ends)) if wanted(piece[0], len(piece[1]))]

    # the low side is the far one from the channel, so it should carry the fewest pins
    ends = min(orient_chain(devices), key=lambda ends: sum(1 for piece in pinned(ends) if (piece[2] or piece[1][0])[1] == 0))
    links = resistor_links(ends)
    pitch = snap(width + RES_GAP, 100)
    if style == "stack":
        return stack_tile(kit, devices, links, pinned(ends), pitch)

    # upright strips: pins of the high ends over their strip, of the low ends between strips
    centres = [pitch // 2 + index * pitch for index in range(len(devices))]
    drawn = [resistor_pads(kit, device) for device in devices]
    tile = Tile("res", centres[-1] + pitch // 2 + HALF_WIRE, RES_BASE + max(bbox.top for *_, bbox in drawn))
    draw = tile.shapes
    corner = [centre - width // 2 for centre in centres]
    for index, (cell, *_) in enumerate(drawn):
        draw.place(cell, corner[index], RES_BASE)
    low_pads = [(corner[i] + low[0], RES_BASE + low[1], corner[i] + low[2], RES_BASE + low[3]) for i, (_, low, _, _) in enumerate(drawn)]
    high_pads = [(corner[i] + high[0], RES_BASE + high[1], corner[i] + high[2], RES_BASE + high[3]) for i, (_, _, high, _) in enumerate(drawn)]
    for index, side in links:
        pads = (low_pads if side == 0 else high_pads)[index:index + 2]
        draw.box("Metal1", pads[0][0], min(pad[1] for pad in pads), pads[1][2], max(pad[3] for pad in pads))
    for net, members, link in pinned(ends):
        index, side = link or members[0]
        pad = (low_pads if side == 0 else high_pads)[index]
        y = (pad[1] + pad[3]) // 2
        x = centres[index] if side == 1 else centres[index] + pitch // 2
        if side == 0 and not link:
            draw.box("Metal1", pad[0], pad[1], x + WIRE_END, pad[3])
        draw.cut("Via1", x, y)
        tile.pins.append(Pin(net, x, y))
    return tile


def stack_tile(kit, devices, links, pinned, pitch):
    """Strips lying along x, stacked upward, for long segments. Pins leave on columns beyond either end."""
    width, length = devices[0].w, devices[0].l
    if any(device.l != length for device in devices):
        raise ValueError("a stacked resistor group needs equal lengths")
    cell, low, high, bbox = resistor_pads(kit, devices[0])
    count = [sum(1 for _, members, link in pinned if (link or members[0])[1] == side) for side in (0, 1)]
    reach = -bbox.bottom + RES_END_ROOM
    body_left = PITCH * count[0] + reach
    rows = [RES_BASE + index * pitch for index in range(len(devices))]
    tile = Tile("res", body_left + length + reach + PITCH * count[1], rows[-1] + width - bbox.left)
    draw = tile.shapes
    for row in rows:
        # R270 turns the PCell's y into x, and its x into -y
        draw.place(cell, body_left, row + width, 3)
    pad_x = [(body_left + low[1], body_left + low[3]), (body_left + high[1], body_left + high[3])]
    inset = low[0]
    for index, side in links:
        draw.box("Metal1", pad_x[side][0], rows[index] + inset, pad_x[side][1], rows[index + 1] + width - inset)
    used = [0, 0]
    for net, members, link in pinned:
        index, side = link or members[0]
        y = rows[index] + width // 2 if not link else (rows[index] + rows[index + 1] + width) // 2
        if side == 0:
            x = body_left - reach - PITCH * (used[0] + 1) + HALF_WIRE
            draw.box("Metal1", x - WIRE_END, y - HALF_WIRE, pad_x[0][1], y + HALF_WIRE)
        else:
            x = body_left + length + reach + PITCH * used[1] + HALF_WIRE
            draw.box("Metal1", pad_x[1][0], y - HALF_WIRE, x + WIRE_END, y + HALF_WIRE)
        used[side] += 1
        draw.cut("Via1", x, y)
        tile.pins.append(Pin(net, x, y))
    return tile


# capacitors

def cap_tile(kit, device):
    """A MIM with both plates brought up to Metal2 pins on its top edge. The top plate leaves through TopVia1."""
    cell = kit.cell("cmim", w=microns(device.w), l=microns(device.l))
    plate = kit.boxes(cell, "Metal5")[0]
    top_plate = kit.boxes(cell, "TopMetal1")[0]
    mim_x, mim_y = -plate[0], CAP_LIFT - plate[1]
    plate_top = mim_y + plate[3]
    plus, minus = device.nodes[:2]
    tile = Tile("cap", plate[2] - plate[0], 0)
    draw = tile.shapes
    draw.place(cell, mim_x, mim_y)

    # bottom plate
    tab_x = CAP_TAB // 2
    pin_y = plate_top + CAP_TAB // 2
    draw.box("Metal5", 0, plate_top - CAP_TAB // 10, CAP_TAB, plate_top + CAP_TAB)
    draw.cut("Via4", tab_x, pin_y)
    draw.stack(tab_x, pin_y, 2, 4)
    tile.pins.append(Pin(minus, tab_x, pin_y))
    tile.m4_blocks.append((tab_x - VIA_PAD, tab_x + VIA_PAD))

    # top plate, out past the bottom plate to an island of Metal5
    top_x = mim_x + top_plate[2] - TM1_WIDTH // 2 - 100
    if top_x - TM1_WIDTH // 2 < CAP_TAB + MX_SPACE + CAP_ISLAND:
        raise ValueError(f"{device.name} is too narrow to bring out both plates")
    island_y = plate_top + CAP_ISLAND_GAP + CAP_ISLAND // 2
    draw.centred("Metal5", top_x, island_y, CAP_ISLAND, CAP_ISLAND)
    draw.cut("TopVia1", top_x, island_y, TV1)
    tab_top = island_y + TV1 // 2 + TV1_TM1
    draw.box("TopMetal1", top_x - TM1_WIDTH // 2, mim_y + top_plate[3] - 2 * TM1_WIDTH, top_x + TM1_WIDTH // 2, tab_top)
    draw.cut("Via4", top_x, island_y)
    draw.stack(top_x, island_y, 2, 4)
    tile.pins.append(Pin(plus, top_x, island_y))
    tile.m4_blocks.append((top_x - VIA_PAD, top_x + VIA_PAD))
    tile.top = tab_top + 100
    return tile


# floorplan

def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name.lower())]


def fits(device, row_kind):
    """Resistors go in passive rows. A capacitor may also sit in a transistor row, next to the devices it loads."""
    return device.kind == row_kind or device.kind == "cap" or (row_kind == "passive" and device.kind == "res")


def expand_floorplan(devices):
    """The floorplan's rows with devices in place of names. Devices that it omits join the last row of their kind."""
    by_name = {device.name.lower(): device for device in devices}
    placed = defaultdict(list)
    rows = []
    for row in floorplan.ROWS:
        groups = []
        for group in row.groups:
            members = []
            for entry in group.members:
                if entry == "dummy":
                    members.append(("dummy", None, 1))
                    continue
                name, _, parts = entry.partition("/")
                parts = int(parts or 1)
                if any(mark in name for mark in "*?["):
                    found = sorted((device for device in devices if fnmatchcase(device.name.lower(), name.lower())
                                    and device.name.lower() not in placed and fits(device, row.kind)), key=lambda d: natural(d.name))
                    for device in found:
                        placed[device.name.lower()].append(1)
                        members.append(("device", device, 1))
                    continue
                device = by_name.get(name.lower())
                if device is None:
                    print(f"floorplan: {name} is not in the netlist, skipped")
                elif not fits(device, row.kind):
                    print(f"floorplan: {name} is {device.kind} and cannot sit in the {row.kind} row {row.name}")
                else:
                    placed[device.name.lower()].append(parts)
                    members.append(("device", device, parts))
            if any(kind == "device" for kind, _, _ in members):
                groups.append(floorplan.Group(group.name, members, group.style, group.align))
        rows.append(floorplan.Row(row.name, row.kind, groups, row.lid))

    for name, parts in placed.items():
        if len(set(parts)) != 1 or len(parts) != parts[0]:
            raise ValueError(f"floorplan: {name} is placed as {parts}; a device in k parts must appear exactly k times")

    leftovers = defaultdict(list)
    for device in devices:
        if device.name.lower() not in placed:
            leftovers[device.kind].append(device)
    for kind, found in leftovers.items():
        row_kind = kind if kind in ("nmos", "pmos") else "passive"
        target = next((row for row in reversed(rows) if row.kind == row_kind), None)
        if target is None:
            target = floorplan.Row(f"extra {row_kind}", row_kind, [])
            rows.append(target)
        print(f"floorplan: {', '.join(device.name for device in found)} placed in row {target.name}")
        if row_kind == "passive":
            target.groups.extend(floorplan.Group(device.name, [("device", device, 1)]) for device in found)
        else:
            wells = defaultdict(list)
            for device in found:
                wells[device.b].append(("device", device, 1))
            target.groups.extend(floorplan.Group(f"extra {well}", members) for well, members in wells.items())
    return rows


def row_tiles(kit, row, wanted):
    """The tiles of each group of a row."""
    groups = []
    for group in row.groups:
        real = [device for kind, device, _ in group.members if kind == "device"]
        kinds = {device.kind for device in real}
        if kinds == {"res"}:
            groups.append([resistor_tile(kit, real, wanted, group.style)])
            groups[-1][0].name = real[0].name
            continue
        if kinds == {"cap"}:
            groups.append([cap_tile(kit, device) for device in real])
            for tile, device in zip(groups[-1], real):
                tile.name = device.name
                if group.style == "flipped":
                    tile.mirror()
            continue
        if kinds != {row.kind}:
            raise ValueError(f"group {group.name} in row {row.name} mixes {sorted(kinds)}")
        blocks = []
        count = sum(1 for kind, _, _ in group.members if kind == "device")
        for position, (kind, device, parts) in enumerate(group.members):
            tiles = []
            blocks.append(tiles)
            if kind == "dummy":
                after = [member for member in group.members[position + 1:] if member[0] == "device"]
                before = [member for member in group.members[:position] if member[0] == "device"]
                _, neighbour, share = (after or before[::-1])[0]
                rail = neighbour.b if row.kind == "pmos" else "vss"
                tiles.append(mos_tile(kit, neighbour.copy("dummy"), neighbour.w // share, neighbour.ng // share, rail, dummy=True))
                continue
            if device.ng % parts:
                raise ValueError(f"{device.name}: {device.ng} fingers do not split into {parts}")
            if row.kind == "nmos" and device.b != "vss":
                raise ValueError(f"{device.name}: an NMOS body is the substrate, vss")
            rail = device.b if row.kind == "pmos" else "vss"
            options = {"lid": bool(row.lid) and device.g == row.lid[0], "flip": group.style == "flipped"}
            if group.style == "outside":
                options["gate_outside"] = True
            if group.style == "pair":
                order = sum(1 for kind, _, _ in group.members[:position] if kind == "device")
                options["flip"] = order >= count / 2
                options["gate_outside"] = not options["lid"]
            tiles += [mos_tile(kit, device, device.w // parts, device.ng // parts, rail, **options)
                      for _ in range(device.multiplier)]
            for tile in tiles:
                tile.name = device.name
        if group.style == "mirror":
            blocks = centred(blocks)
        groups.append([tile for block in blocks for tile in block])
    return groups


def centred(blocks):
    """The first block (a mirror's reference) in the middle, the widest others first onto the lighter side."""
    sides = ([], [])
    weight = [0, 0]
    for block in sorted(blocks[1:], key=lambda block: -sum(tile.width for tile in block)):
        side = weight[1] < weight[0]
        sides[side].append(block)
        weight[side] += sum(tile.width + TILE_GAP for tile in block)
    return sides[0][::-1] + blocks[:1] + sides[1]


def place_row(kit, row, groups, placed):
    """Lay one row's tiles side by side, with a tap rail and its strap under each well segment.

    placed maps device names of the rows below to their (left, right); a group that names one in align
    is moved right until its right edge is over that device's.
    """
    shapes, pins, blocks, segments = Shapes(), [], [], []
    cursor, current = 0, None
    has_rail = row.kind in ("nmos", "pmos") or any(tile.kind == "res" for tiles in groups for tile in tiles)
    for group, tiles in zip(row.groups, groups):
        if group.align:
            if group.align not in placed:
                raise ValueError(f"group {group.name} is aligned to {group.align}, which no row below holds")
            width = sum(tile.width for tile in tiles) + TILE_GAP * (len(tiles) - 1)
            cursor = max(cursor, snap(placed[group.align][1] - width, GRID))
        for tile in tiles:
            well = tile.well if row.kind == "pmos" else ("vss" if has_rail else None)
            if current is not None and current["well"] != well:
                current["right"] = cursor + WIRE
                segments.append(current)
                cursor += WIRE + SEGMENT_GAP
                current = None
            if current is None:
                current = {"well": well, "left": cursor, "tiles": []}
                cursor += WIRE + TILE_GAP
            tile.x = cursor
            current["tiles"].append(tile)
            cursor += tile.width + TILE_GAP
        cursor += GROUP_GAP - TILE_GAP
    cursor -= GROUP_GAP - TILE_GAP
    current["right"] = cursor + WIRE
    segments.append(current)
    cursor += WIRE

    top = max(tile.top for segment in segments for tile in segment["tiles"]) + ROW_TOP_MARGIN
    for segment in segments:
        for tile in segment["tiles"]:
            tile.shapes.merge_into(shapes, tile.x, 0)
            pins += [Pin(pin.net, pin.x + tile.x, pin.y) for pin in tile.pins]
            blocks += [(x1 + tile.x, x2 + tile.x) for x1, x2 in tile.m4_blocks]
    for segment in segments:
        if segment["well"] is None:
            continue
        left, right = segment["left"], segment["right"]
        tap = "ntap1" if row.kind == "pmos" else "ptap1"
        shapes.place(kit.cell(tap, w=microns(right - left), l=microns(RAIL_HEIGHT)), left, 0)
        shapes.box("Metal1", left, RAIL_HEIGHT - RAIL_M1_TOP, right, RAIL_M1_TOP)
        # One strap a rail, at the end nearer the rest of its net, or for a supply the end nearer
        # its trunk at the left edge. A rail strap at the far end would stretch its track under
        # every trunk at that side of the channel.
        ends = [left + HALF_WIRE, right - HALF_WIRE]
        others = [pin.x for pin in pins if pin.net == segment["well"]]
        mean = sum(others) / len(others) if others and segment["well"] not in POWER_NETS else ends[0]
        ends = [min(ends, key=lambda x: abs(x - mean))]
        for x in ends:
            shapes.cut("Via1", x, RAIL_VIA_Y)
            pins.append(Pin(segment["well"], x, RAIL_VIA_Y))
        if row.kind == "pmos":
            activ_top = max(tile.activ_top for tile in segment["tiles"] if tile.activ_top is not None)
            shapes.box("NWell", left - WELL_MARGIN, -WELL_MARGIN, right + WELL_MARGIN, activ_top + WELL_MARGIN)
    if row.lid:
        top = max(top, draw_lid(row.lid, groups, shapes, pins) + ROW_TOP_MARGIN)

    tiles = [(tile.x, tile.x + tile.width, {pin.net for pin in tile.pins}) for tiles in groups for tile in tiles]
    for tile in (tile for tiles in groups for tile in tiles):
        if tile.name:
            edges = placed.get(tile.name, (tile.x, tile.x + tile.width))
            placed[tile.name] = (min(edges[0], tile.x), max(edges[1], tile.x + tile.width))
    return {"name": row.name, "kind": row.kind, "shapes": shapes, "pins": pins, "m4_blocks": blocks, "tiles": tiles,
            "left": -WELL_MARGIN, "right": cursor + WELL_MARGIN, "top": top, "base": 0}


def draw_lid(lid, groups, shapes, pins):
    """The poly bar that joins the lid gates above the wells, its Metal1 shield and its exit. Returns its top."""
    gate, shield = lid
    spanned = [tiles for tiles in groups if any(tile.lid_poly for tile in tiles)]
    if not spanned:
        raise ValueError(f"the lid on {gate} finds no gate to join")
    span = [tile for tiles in groups[groups.index(spanned[0]):groups.index(spanned[-1]) + 1] for tile in tiles]
    left, right = span[0].x, span[-1].x + span[-1].width
    bar = max(tile.activ_top for tile in span if tile.activ_top is not None) + WELL_MARGIN + LID_GAP
    bar_top = bar + LID_BAR
    centre = (bar + bar_top) // 2

    # The fingers cross the well margin as narrow necks, since poly over the well couples to it.
    for tile in span:
        for x1, x2 in tile.lid_poly:
            middle = tile.x + (x1 + x2) // 2
            shapes.box("GatPoly", middle - LID_NECK // 2, tile.activ_top + GATE_END // 2,
                       middle + LID_NECK // 2, bar + FINGER_GRID)
    exit_x = left + HALF_WIRE
    if any(abs(pin.x - exit_x) < PITCH and pin.y < bar for pin in pins):
        raise ValueError(f"the lid on {gate} leaves over a strap; start its row with a dummy or a group without pins there")
    shapes.box("GatPoly", exit_x - HALF_WIRE, bar, right, bar_top)
    shapes.box("pSD", left - PSD_OVER_ACTIV, ACTIVE_Y - PSD_OVER_PGATE, right + PSD_OVER_ACTIV, bar_top + PSD_OVER_ACTIV)
    shapes.cut("Cont", exit_x, centre, CNT)
    shapes.box("Metal1", exit_x - HALF_WIRE, bar - LID_OVER, exit_x + HALF_WIRE, bar_top + LID_OVER)
    shapes.cut("Via1", exit_x, centre)
    pins.append(Pin(gate, exit_x, centre))

    # the shield, tied through every strap of its net that crosses it
    shield_left = exit_x + HALF_WIRE + M1_SPACE_WIDE
    shapes.box("Metal1", shield_left, bar - LID_OVER, right, bar_top + LID_OVER)
    for pin in pins:
        if pin.net == shield and pin.y < bar and shield_left + HALF_CUT + CUT_END <= pin.x <= right - HALF_CUT - CUT_END:
            shapes.cut("Via1", pin.x, centre)
    # Each shield column also hangs down to the gate strap, between a gate strap and a drain strap.
    for tile in span:
        for x in tile.shield_columns:
            shapes.box("Metal2", tile.x + x - HALF_WIRE, tile.activ_top + GATE_STRAP[0], tile.x + x + HALF_WIRE, centre)
            shapes.cut("Via1", tile.x + x, centre)
            pins.append(Pin(shield, tile.x + x, centre))
    return bar_top + LID_OVER


# routing
#
# Every pin is a via up to Metal2 whose column is free above it to the top of its tile, so a
# strap can run straight up into the channel over the row. There each net owns a Metal3 track,
# and a net that reaches several channels gets a Metal4 trunk. Vias are only drawn where a
# strap meets its own track or a trunk its own track, so nets cannot touch. A new tile must
# keep its pin columns free, or this stops holding.
#
# The floorplan sorts nets into aggressors, victims and second-order victims. In a channel the
# victims take the lowest lanes and the aggressors the highest, with the supplies between, so a
# victim strap never crosses an aggressor track. Nets on the SHORT list go under all of them.
# Trunks go where they pass least of the other side. Magic counts coupling out to 8 um, so
# "near" means that far.

RANKS = {"victim": 0, "second": 1, "other": 2, "supply": 3, "aggressor": 4}
HOSTILITY = {frozenset(("victim", "aggressor")): 10, frozenset(("second", "aggressor")): 3}
COUPLING_REACH = 8000
SHIELD_OVERHANG = 1000

# Rough costs in fF, from Magic on this kit: two 0.3 um wires crossing couple about 0.05, and
# wires side by side about 0.01 per um of run at 1 um apart, falling as one over the distance.
# A track also costs its own capacitance of about 0.1 per um, which matters on SHORT nets.
CROSSING = 0.05
BESIDE = 0.01
OWN_PER_NM = {"short": 1e-4, "aggressor": 2e-5, "other": 2e-6}


def net_class(net):
    if net in POWER_NETS:
        return "supply"
    for name, members in (("aggressor", getattr(floorplan, "AGGRESSORS", ())), ("victim", getattr(floorplan, "VICTIMS", ())),
                          ("second", getattr(floorplan, "SECOND_VICTIMS", ()))):
        if any(fnmatchcase(net, pattern) for pattern in members):
            return name
    return "other"


def lane_rank(net):
    """Nets on the SHORT list take the lowest lanes, for the shortest straps."""
    return -1 if net in getattr(floorplan, "SHORT", ()) else RANKS[net_class(net)]


def hostility(a, b):
    return HOSTILITY.get(frozenset((net_class(a), net_class(b))), 0)


class Channel:
    def __init__(self, index, pins):
        self.index, self.pins = index, defaultdict(list)
        for pin in pins:
            self.pins[pin.net].append(pin)
        self.lanes, self.base, self.height = [], 0, CHANNEL_MIN


def place_trunks(rows, channels, block_left, block_right):
    """A Metal4 trunk for each net that reaches two channels, where it meets least of the other side.

    The supplies get wide trunks at the left edge.
    """
    reach, xs = defaultdict(set), defaultdict(list)
    for channel in channels:
        for net, pins in channel.pins.items():
            reach[net].add(channel.index)
            xs[net] += [pin.x for pin in pins]
    blocks = [(x1, x2, index) for index, row in enumerate(rows) for x1, x2 in row["m4_blocks"]]
    taken, trunks = [], {}

    def free(x, low, high):
        x1, x2 = x - HALF_WIRE - TRUNK_SPACE, x + HALF_WIRE + TRUNK_SPACE
        if any(x1 < b2 and b1 < x2 and low <= top and bottom <= high for b1, b2, bottom, top in taken):
            return False
        return not any(x1 < b2 and b1 < x2 and low < index <= high for b1, b2, index in blocks)

    def span(net, index):
        points = [pin.x for pin in channels[index].pins.get(net, [])]
        if net in trunks and trunks[net][2] <= index <= trunks[net][3]:
            points.append(trunks[net][0])
        return (min(points), max(points)) if points else None

    def costing(net, low, high):
        """The cost of a trunk at x: what it runs beside, and what its tracks must cross or add."""
        near, own = [], []
        for index in range(low, high + 1):
            hostile = []
            for other in channels[index].pins:
                weight = hostility(net, other)
                if weight:
                    near.append((span(other, index), weight * BESIDE * 3))
                    hostile += [(pin.x, weight * CROSSING) for pin in channels[index].pins[other]]
                    if other in trunks and trunks[other][2] <= index <= trunks[other][3]:
                        hostile.append((trunks[other][0], weight * CROSSING))
            if net in channels[index].pins:
                own.append((*span(net, index), hostile))
        for other, (other_x, _, other_low, other_high) in trunks.items():
            weight = hostility(net, other)
            shared = min(high, other_high) - max(low, other_low)
            if weight and shared >= 0:
                near.append(((other_x, other_x), weight * BESIDE * 15 * (shared + 1)))
        for index in range(low + 1, high + 1):
            for x1, x2, nets in rows[index]["tiles"]:
                weight = max((hostility(net, other) for other in nets), default=0)
                if weight:
                    near.append(((x1, x2), weight * BESIDE * 5))
        kind = "short" if net in getattr(floorplan, "SHORT", ()) else "aggressor" if net_class(net) == "aggressor" else "other"

        def cost(x):
            total = 0.0
            for (x1, x2), scale in near:
                distance = max(x1 - x, x - x2, 0)
                if distance < COUPLING_REACH:
                    total += scale / max(distance / 1000, 0.3)
            for left, right, hostile in own:
                low_x, high_x = min(left, x), max(right, x)
                total += OWN_PER_NM[kind] * (high_x - low_x - (right - left))
                total += sum(scale for point, scale in hostile if low_x <= point <= high_x)
            return total
        return cost

    supply_x = block_left - POWER_TRUNK
    order = sorted(reach, key=lambda net: (net not in POWER_NETS, net_class(net) != "aggressor", RANKS[net_class(net)],
                                           -len(reach[net]), net))
    for net in order:
        low, high = min(reach[net]), max(reach[net])
        if net in POWER_NETS:
            trunks[net] = (supply_x, POWER_TRUNK, low, high)
            taken.append((supply_x - POWER_TRUNK // 2, supply_x + POWER_TRUNK // 2, low, high))
            supply_x -= POWER_TRUNK + POWER_SPACE
            continue
        if len(reach[net]) < 2:
            continue
        values = sorted(xs[net])
        wanted = snap(values[len(values) // 2], PITCH)
        spots = [x for x in range(snap(block_left, PITCH), block_right + 1, PITCH) if free(x, low, high)]
        if not spots:
            raise RuntimeError(f"no room for the trunk of {net}")
        cost = costing(net, low, high)
        x = min(spots, key=lambda x: (round(cost(x), 3), abs(x - wanted)))
        trunks[net] = (x, WIRE, low, high)
        taken.append((x - HALF_WIRE, x + HALF_WIRE, low, high))
    return trunks


def pack_channel(channel, trunks):
    """Tracks from the leftmost to the rightmost of a net's straps and trunk, in lanes by class and then by left end."""
    spans = {}
    for net, pins in channel.pins.items():
        points = [pin.x for pin in pins]
        half = HALF_WIRE
        if net in trunks:
            points.append(trunks[net][0])
            half = max(half, trunks[net][1] // 2)
        left, right = min(points) - half - TRACK_OVERHANG, max(points) + half + TRACK_OVERHANG
        spans[net] = [left, max(right, left + TRACK_MIN)]

    # The supply lanes lie between the two sides, so stretch them over every place where both are.
    quiet = [spans[net] for net in spans if net_class(net) in ("victim", "second")]
    loud = [spans[net] for net in spans if net_class(net) == "aggressor"]
    overlaps = [(max(a[0], b[0]), min(a[1], b[1])) for a in quiet for b in loud if max(a[0], b[0]) < min(a[1], b[1])]
    for net in POWER_NETS:
        if net in spans and overlaps:
            spans[net][0] = min(spans[net][0], min(left for left, _ in overlaps) - SHIELD_OVERHANG)
            spans[net][1] = max(spans[net][1], max(right for _, right in overlaps) + SHIELD_OVERHANG)

    lanes = []
    for rank, left, net in sorted((lane_rank(net), left, net) for net, (left, _) in spans.items()):
        right = spans[net][1]
        width = POWER_TRACK if net in POWER_NETS else WIRE
        lane = next((lane for lane in lanes if lane["rank"] == rank and lane["width"] == width
                     and lane["right"] + LANE_SPACE <= left), None)
        if lane is None:
            lane = {"rank": rank, "width": width, "right": right, "nets": []}
            lanes.append(lane)
        lane["right"] = right
        lane["nets"].append((net, left, right))
    channel.lanes = lanes
    used = 2 * CHANNEL_MARGIN + sum(lane["width"] for lane in lanes) + max(0, len(lanes) - 1) * LANE_SPACE
    channel.height = max(CHANNEL_MIN, snap(used, 100))


def draw_routes(draw, rows, channels, trunks):
    """Tracks, straps and trunks. Returns {(channel, net): (track centre, left, right)}."""
    tracks = {}
    for channel in channels:
        level = channel.base + CHANNEL_MARGIN
        for lane in channel.lanes:
            centre = level + lane["width"] // 2
            for net, left, right in lane["nets"]:
                draw.centred("Metal3", (left + right) // 2, centre, right - left, lane["width"])
                tracks[(channel.index, net)] = (centre, left, right)
            level += lane["width"] + LANE_SPACE

    for channel, row in zip(channels, rows):
        for net, pins in channel.pins.items():
            centre = tracks[(channel.index, net)][0]
            for pin in pins:
                draw.box("Metal2", pin.x - HALF_WIRE, row["base"] + pin.y - HALF_CUT - CUT_END, pin.x + HALF_WIRE, centre + WIRE_END)
                draw.cut("Via2", pin.x, centre)

    step = CUT + CUT_SPACE + 100
    for net, (x, width, low, high) in trunks.items():
        ends = [tracks[(index, net)][0] for index in range(low, high + 1) if (index, net) in tracks]
        draw.box("Metal4", x - width // 2, min(ends) - WIRE_END - TRUNK_OVERHANG, x + width - width // 2, max(ends) + WIRE_END + TRUNK_OVERHANG)
        count = max(1, (width - 2 * CUT_END) // step)
        for centre in ends:
            for place in range(count):
                draw.cut("Via3", x + (2 * place - count + 1) * step // 2, centre)
    return tracks


def write(layout, top, draw):
    indexes = {}

    def layer(name):
        if name not in indexes:
            indexes[name] = layout.layer(*STREAM[name])
        return indexes[name]

    for name, (x1, y1, x2, y2) in draw.boxes:
        top.shapes(layer(name)).insert(pya.Box(x1, y1, x2, y2))
    for cell, trans in draw.instances:
        top.insert(pya.CellInstArray(cell.cell_index(), trans))
    for name, text, x, y in draw.texts:
        top.shapes(layer(name)).insert(pya.Text(text, x, y))
    for name, index in indexes.items():
        if not name.endswith(".text"):
            merged = pya.Region(top.shapes(index)).merged()
            top.shapes(index).clear()
            top.shapes(index).insert(merged)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(OUTPUT, options)


def main():
    ports, devices = read_netlist(NETLIST, CELL)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(CELL)
    kit = Kit(layout)

    # A resistor end needs a pin unless its linked neighbours hold every terminal of its net.
    uses = defaultdict(int)
    for device in devices:
        for net in device.nodes[:3] if device.kind in ("nmos", "pmos") else device.nodes[:2]:
            uses[net] += device.multiplier

    def wanted(net, count):
        return net in ports or uses[net] > count

    placed = {}
    rows = [place_row(kit, row, row_tiles(kit, row, wanted), placed) for row in expand_floorplan(devices)]
    channels = [Channel(index, row["pins"]) for index, row in enumerate(rows)]
    for net in ports:
        if not any(net in channel.pins for channel in channels):
            raise ValueError(f"the port {net} reaches no device")

    # routing
    block_left = min(row["left"] for row in rows)
    block_right = max(row["right"] for row in rows)
    trunks = place_trunks(rows, channels, block_left, block_right)
    for channel in channels:
        pack_channel(channel, trunks)
    level = 0
    for row, channel in zip(rows, channels):
        row["base"] = level
        channel.base = level + row["top"]
        level = channel.base + channel.height

    draw = Shapes()
    for row in rows:
        row["shapes"].merge_into(draw, 0, row["base"])
    tracks = draw_routes(draw, rows, channels, trunks)

    # port labels, on the first track of each port
    for net in ports:
        index = min(index for index, name in tracks if name == net)
        centre, left, right = tracks[(index, net)]
        draw.texts.append(("Metal3.text", net, snap((left + right) // 2, GRID), centre))

    # thick gate oxide over each run of transistor rows
    run = []
    for row in rows + [None]:
        if row is not None and row["kind"] in ("nmos", "pmos"):
            run.append(row)
            continue
        if run:
            draw.box("ThickGateOx", min(r["left"] for r in run) - TGO_OVER, run[0]["base"] - TGO_OVER,
                     max(r["right"] for r in run) + TGO_OVER, run[-1]["base"] + run[-1]["top"] + TGO_OVER)
            run = []

    write(layout, top, draw)
    for row, channel in zip(rows, channels):
        print(f"row {row['name']:<14} width {(row['right'] - row['left']) / 1000:6.1f}  height {row['top'] / 1000:5.1f}  "
              f"channel {channel.height / 1000:5.1f} ({len(channel.lanes)} lanes)")
    box = top.dbbox()
    print(f"{CELL}: {box.width():.2f} x {box.height():.2f} um = {box.area():.0f} um2, "
          f"{len(devices)} devices, {len(trunks)} trunks, written to {OUTPUT}")


main()
