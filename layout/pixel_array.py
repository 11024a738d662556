import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
ARRAY_CELL = "pixel_array"
PIXEL_CELL = "pixel"

# LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "lvtn": (125, 44),
    "capm": (89, 44),
}
LABEL_LAYERS = {"met3": [(70, 5), (70, 16)], "met4": [(71, 5), (71, 16)]}

# RULES AND PITCHES (nm)
# Everything below is a multiple of the 5 nm grid.
COLUMN = 700          # least spacing of two strap columns
LOWER_COLUMN = 500    # the same below the channel, where straps are met2 alone
LOWER_FINGER_GAP = 600
TRACK = 700           # channel track pitch
TRACK_WIDTH = 340
STRAP2_WIDTH = 140    # met2 strap, narrow where it crosses the tracks
STRAP4_WIDTH = 300    # met4 strap
CONTACT_TO_GATE = 140 # licon centre to gate edge
DIFF_PAST_CONTACT = 145
LICON_ENCLOSURE = 40  # diffusion around a contact, along the finger
ENDCAP = 130
GATE_CONTACT = 330    # poly licon centre above the diffusion
TAP_LOW, TAP_HIGH = -1200, -780
TAP_CENTRE = -990
GROUP_GAP = 1500
SPECIAL_GAP = 600     # more room on both sides of a low-threshold finger
ROW_TO_CHANNEL = 500  # from the last shape of a row to the channel
MIM_KEEPOUT = 1400    # unrelated met3 stays this far from a MIM bottom plate
FINGER_MAX = 2000
PIXEL_MARGIN = 1000
COLUMN_LINE_X = 700   # column line inside the pixel
CROSSING_LENGTH = 500 # track length as costly as one met4 line crossing a track
UNDER_WEIGHT = 0.25   # track length as costly as 1 nm of line over lower metal
LINE_ROOM = 600       # how far a line may pass the last device
LINE_GAP = 800        # added between two upper fingers to let a line pass
ROW_LINE_SLOTS = 3    # free slots on each side of the row line
# A ground line in the outermost free slot on each side of the row line. Without them the
# row line's neighbours were the vbn_w and vbn_s bias lines, 6.9 fF and 7.1 fF away, and
# each request dipped vbn_w by about 25 mV and slowed every ramp then running.
SHIELD_NET = "vss"
STRAP_STEP_COST = 0.6 # one track pitch of strap, against 2 for a crossing of two plain nets
ROW_STEPS = 6         # a strap over its own row to the far side, in track pitches
SIDE_COST = 1.3       # one um of two neighbouring tracks, in the units of STRAP_STEP_COST
COLUMN_STUB = 900     # source contact to strap in the channel column
COLUMN_GAP = 500      # from the raised group's top to the column's lowest diffusion
LOWER_ROW, UPPER_ROW = "<lower row>", "<upper row>"
BUS_PITCH = 1000
BUS_WIDTH = 500

# PLACEMENT
# Matched devices: subcircuit, and the two fingers of the first and of the second device,
# interdigitated ABBA between two dummies shorted to the common source.
MATCHED = [
    ("comparator", ("xinp1", "xinp2"), ("xinn1", "xinn2")),
    ("comparator", ("xdiode1", "xdiode2"), ("xmirror1", "xmirror2")),
]
ROW_PORT = "row_n"
# Nets kept a free track away from their neighbours: the pixel's own pins and the row
# line are added to these. A quiet net on the gates of one n and one p device runs on
# a met2 line of its own through the column that those two form in the channel.
QUIET_NETS = [("comparator", "ota")]
# Nets whose load sets the pixel's speed, and how much more a crossing on them counts
WEIGHTED_NETS = {("comparator", "ota"): 4, ("comparator", "out"): 4, ("pixel", "pd"): 4,
                 ("pixel", "hold"): 4, ("pixel", "end"): 8, ("pixel", "busy"): 4,
                 ("pixel", "timing"): 4, ("pixel", "spike_n"): 4, ("pixel", "row_n"): 2,
                 ("pixel", "col_n"): 2}
COLUMN_PORT = "col_n"


def snap(value):
    return int(5 * round(value / 5.0))


def half_up(value):
    """Half of a length, rounded up to the grid."""
    return 5 * math.ceil(value / 10.0)


# NETLIST

class Subckt:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.elements = []


def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    if not match:
        raise ValueError(f"can't read the value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def read_netlist(path, subckts=None):
    subckts = {} if subckts is None else subckts
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: continuation with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    current = None
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".include":
            read_netlist(Path(path).parent / tokens[1].strip("\"'"), subckts)
        elif head == ".subckt":
            ports = [t for t in tokens[2:] if "=" not in t]
            current = Subckt(tokens[1], ports)
            subckts[current.name] = current
        elif head == ".ends":
            current = None
        elif head.startswith("."):
            continue
        elif current is None:
            raise ValueError(f"{path}: element outside a subcircuit: {line}")
        elif head[0] == "c":
            continue  # estimated wire loads leave once the layout is extracted
        elif head[0] == "x":
            nodes = [t for t in tokens[1:] if "=" not in t]
            params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
            current.elements.append((tokens[0], nodes[:-1], nodes[-1], params))
        else:
            raise ValueError(f"{path}: no layout for the element {tokens[0]}")
    return subckts


class Device:
    def __init__(self, name, model, nets, width, length, parent, local):
        self.name = name
        self.model = model
        self.drain, self.gate, self.source, self.bulk = nets
        self.width = width
        self.length = length
        self.parent = parent
        self.local = local

    @property
    def kind(self):
        return "p" if "pfet" in self.model else "n"

    @property
    def thick(self):
        return "g5v0d10v5" in self.model

    @property
    def low_vt(self):
        return "lvt" in self.model


class Capacitor:
    """MIM capacitor between met3 (bottom plate) and capm under met4 (top plate)."""

    kind = "mim"
    thick = False
    low_vt = False

    def __init__(self, name, model, nets, width, length):
        if model != "sky130_fd_pr__cap_mim_m3_1":
            raise ValueError(f"{name}: no layout for {model}")
        self.name = name
        self.model = model
        self.top, self.bottom = nets
        self.width = width
        self.length = length
        self.parent = self.local = None


def flatten(subckts, name, prefix="", netmap=None):
    cell = subckts[name]
    netmap = netmap or {p: p for p in cell.ports}
    devices = []

    def net(node):
        if node in netmap:
            return netmap[node]
        return f"{prefix}{node}"

    for instance, nodes, model, params in cell.elements:
        if model.startswith("sky130_fd_pr__cap_mim_m3"):
            devices.append(Capacitor(prefix + instance, model, [net(n) for n in nodes],
                                     snap(parse_value(params["w"]) * 1000),
                                     snap(parse_value(params["l"]) * 1000)))
        elif model.startswith("sky130_fd_pr__"):
            if "fet" not in model:
                raise ValueError(f"{instance}: no layout for the device {model}")
            if "m" in params or "nf" in params:
                raise ValueError(f"{instance}: draw fingers from w and l alone")
            width = snap(parse_value(params["w"]) * 1000)
            length = snap(parse_value(params["l"]) * 1000)
            device = Device(prefix + instance, model, [net(n) for n in nodes],
                            width, length, name, instance)
            device.nodes = nodes
            devices.append(device)
        elif model in subckts:
            child = subckts[model]
            if len(nodes) != len(child.ports):
                raise ValueError(f"{instance}: {len(nodes)} nodes for {len(child.ports)} ports")
            mapping = {port: net(node) for port, node in zip(child.ports, nodes)}
            devices += flatten(subckts, model, f"{prefix}{instance}_", mapping)
        else:
            raise ValueError(f"{instance}: unknown subcircuit {model}")
    return devices


# SHAPES

class Shapes:
    """Boxes by layer, in nm, with an offset and an optional flip of y."""

    def __init__(self):
        self.boxes = []
        self.texts = []

    def add(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty {layer} box")
        self.boxes.append((layer, x0, y0, x1, y1))

    def square(self, layer, x, y, half):
        self.add(layer, x - half, y - half, x + half, y + half)

    def via3(self, x, y):
        """A via3 with its met3 and met4 landings."""
        self.square("via3", x, y, 100)
        self.square("met3", x, y, 190)
        self.square("met4", x, y, 170)

    def label(self, layer, x, y, text):
        self.texts.append((layer, x, y, text))

    def bbox(self, layers=None):
        chosen = [b for b in self.boxes if layers is None or b[0] in layers]
        return (min(b[1] for b in chosen), min(b[2] for b in chosen),
                max(b[3] for b in chosen), max(b[4] for b in chosen))

    def place(self, other, dx=0, dy=0, flip=False):
        sign = -1 if flip else 1
        for layer, x0, y0, x1, y1 in other.boxes:
            self.add(layer, x0 + dx, sign * y0 + dy, x1 + dx, sign * y1 + dy)

    def write(self, layout, cell):
        for layer, x0, y0, x1, y1 in self.boxes:
            if layer == "extent":
                continue
            for value in (x0, y0, x1, y1):
                if value % 5:
                    raise ValueError(f"{layer} box off the 5 nm grid at {value}")
            index = layout.layer(*LAYERS[layer])
            cell.shapes(index).insert(db.Box(x0, y0, x1, y1))
        for layer, x, y, text in self.texts:
            for purpose in LABEL_LAYERS[layer]:
                cell.shapes(layout.layer(*purpose)).insert(db.Text(text, db.Trans(x, y)))


def spread(low, high, size, pitch):
    """Centres of as many cuts of size at pitch as fit between low and high, centred."""
    count = max(1, (high - low - size) // pitch + 1)
    first = low + (high - low - size - (count - 1) * pitch) // 2 + size // 2
    first = snap(first) if first % 5 else first
    return [first + i * pitch for i in range(count)]


# DEVICES

class Finger:
    def __init__(self, device, width, source, gate, drain):
        self.device = device
        self.width = width
        self.length = device.length
        self.nets = (source, gate, drain)
        self.kind = device.kind
        self.thick = device.thick
        self.low_vt = device.low_vt
        self.pitch = COLUMN
        self.space_before = 0
        self.mirrored = False  # drain on the left

    @property
    def contact(self):
        return max(self.pitch, half_up(self.length) + CONTACT_TO_GATE)

    @property
    def half_span(self):
        return self.contact + DIFF_PAST_CONTACT


def draw_finger(finger, x):
    """One finger with its gate at x, diffusion from y 0 upward, channel side up.

    Returns the shapes and the terminals as (net, x, y) at the via1 of each.
    """
    shapes = Shapes()
    width, length = finger.width, finger.length
    half = length // 2
    contact = finger.contact
    span = finger.half_span
    shapes.add("diff", x - span, 0, x + span, width)

    terminals = []
    sides = (1, -1) if finger.mirrored else (-1, 1)
    for side, net in zip(sides, (finger.nets[0], finger.nets[2])):
        cx = x + side * contact
        licons = spread(LICON_ENCLOSURE, width - LICON_ENCLOSURE, 170, 340)
        for cy in licons:
            shapes.square("licon", cx, cy, 85)
        li_low, li_high = licons[0] - 165, licons[-1] + 165
        shapes.add("li", cx - 85, li_low, cx + 85, li_high)
        mcons = spread(li_low, li_high, 170, 360)
        for cy in mcons:
            shapes.square("mcon", cx, cy, 85)
        shapes.add("met1", cx - 160, mcons[0] - 145, cx + 160, mcons[-1] + 160)
        terminals.append((net, cx, mcons[-1], "met1"))
    if finger.mirrored:
        terminals.reverse()

    # Gate and its contact
    gy = width + GATE_CONTACT
    pad = max(half, 135)
    shapes.add("poly", x - half, -ENDCAP, x + half, width + 135)
    shapes.add("poly", x - pad, width + 135, x + pad, gy + 165)
    shapes.square("licon", x, gy, 85)
    shapes.add("npc", x - 185, gy - 185, x + 185, gy + 185)
    shapes.add("li", x - 85, gy - 165, x + 85, gy + 165)
    shapes.square("mcon", x, gy, 85)
    shapes.square("met1", x, gy, 160)
    terminals.insert(1, (finger.nets[1], x, gy, "met1"))
    return shapes, terminals


# GROUPS AND ROWS

class Group:
    """Fingers that share one implant, one tap strip and one well or substrate."""

    def __init__(self, name, kind, bulk, fingers, thick=False, fixed=False):
        self.name = name
        self.kind = kind
        self.bulk = bulk
        self.fingers = fingers
        self.thick = thick
        self.fixed = fixed
        self.indent = 0  # room left free before the group
        self.raised = False  # lifted into the channel under the column


def fingers_of(device, count=None):
    if count is None:
        count = max(1, math.ceil(device.width / FINGER_MAX))
    width = device.width // count
    if width * count != device.width or width % 5:
        raise ValueError(f"{device.name}: W {device.width} nm can't be split into {count} fingers")
    return [Finger(device, width, device.source, device.gate, device.drain) for _ in range(count)]


def matched_fingers(first, second):
    """ABBA with a dummy at each end; the dummies are shorted to the common source.

    The right half is mirrored, so the two drains of the inner device face each other
    at the centre and each device has one finger of either orientation.
    """
    a = [finger for device in first for finger in fingers_of(device, 1)]
    b = [finger for device in second for finger in fingers_of(device, 1)]
    common = first[0].source
    dummy = Finger(first[0], a[0].width, common, common, common)
    dummy_end = Finger(first[0], a[0].width, common, common, common)
    b[1].mirrored = a[1].mirrored = dummy_end.mirrored = True
    return [dummy, a[0], b[0], b[1], a[1], dummy_end]


def draw_capacitors(group):
    """MIM capacitors side by side, each with its bottom-plate via to the left of the capm."""
    shapes = Shapes()
    terminals = []
    x = 0
    for capacitor in group.fingers:
        width, length = capacitor.width, capacitor.length
        capm_x = x + 800
        shapes.add("capm", capm_x, 0, capm_x + width, length)
        shapes.add("met3", x, -140, capm_x + width + 140, length + 140)
        shapes.add("extent", x - MIM_KEEPOUT, -140 - MIM_KEEPOUT,
                   capm_x + width + 140 + MIM_KEEPOUT, length + 140 + MIM_KEEPOUT)

        # Bottom plate
        bottom_x = x + 200
        bottom_y = length - 100
        shapes.square("via3", bottom_x, bottom_y, 100)
        shapes.add("met4", bottom_x - STRAP4_WIDTH // 2, bottom_y - 400,
                   bottom_x + STRAP4_WIDTH // 2, bottom_y + 165)
        terminals.append((capacitor.bottom, bottom_x, bottom_y, "met4"))

        # Top plate
        for cx in spread(capm_x + 140, capm_x + width - 140, 200, 400):
            for cy in spread(140, length - 140, 200, 400):
                shapes.square("via3", cx, cy, 100)
        shapes.add("met4", capm_x, 0, capm_x + width, length)
        top_x = snap(capm_x + width // 2)
        capacitor.x = top_x
        terminals.append((capacitor.top, top_x, length // 2, "met4"))
        x = capm_x + width + 140 + GROUP_GAP
    return shapes, terminals


def facing_nets(previous, finger):
    """The net on the right side of previous and the one on the left side of finger."""
    right = previous.nets[0] if previous.mirrored else previous.nets[2]
    left = finger.nets[2] if finger.mirrored else finger.nets[0]
    return right, left


def shares_diffusion(group, previous, finger):
    """Neighbours in a matched group on one net share their diffusion and contacts.

    The two drains of the inner device then form one junction on the output.
    """
    right, left = facing_nets(previous, finger)
    return (group.fixed and right == left and previous.width == finger.width
            and not finger.space_before and not (previous.low_vt or finger.low_vt))


def draw_group(group, upward):
    """Draw a group from x 0. upward is False for a row whose channel lies below it."""
    if group.kind == "mim":
        return draw_capacitors(group)
    shapes = Shapes()
    terminals = []
    pitch, finger_gap = (LOWER_COLUMN, LOWER_FINGER_GAP) if upward else (COLUMN, COLUMN)
    tap_x = 350
    x = tap_x + pitch
    previous = None
    gate_x = None
    for finger in group.fingers:
        finger.pitch = pitch
        gap = SPECIAL_GAP if finger.low_vt else 0
        if previous is None:
            gate_x = x + finger.contact + gap
        elif shares_diffusion(group, previous, finger):
            gate_x += previous.contact + finger.contact
        else:
            step = previous.contact + finger_gap + finger.contact + finger.space_before
            if previous.low_vt or finger.low_vt:
                step += SPECIAL_GAP
            gate_x += step
        finger_shapes, finger_terminals = draw_finger(finger, gate_x)
        finger.x = gate_x
        shapes.place(finger_shapes)

        # Facing contacts on one net share a met1 bridge and a single strap
        if previous is not None and not finger.space_before \
                and terminals[-1][0] == finger_terminals[0][0]:
            net, left_x, left_y, land = terminals.pop()
            _, right_x, right_y, _ = finger_terminals.pop(0)
            y = min(left_y, right_y)
            shapes.add("met1", left_x - 160, y - 145, right_x + 160, y + 160)
            terminals.append((net, snap((left_x + right_x) / 2), y, land))
        terminals += finger_terminals
        if finger.low_vt:
            bx0, by0, bx1, by1 = finger_shapes.bbox(["diff", "poly"])
            shapes.add("lvtn", bx0 - 180, by0 - 180, bx1 + 180, by1 + 180)
        previous = finger
    diff_box = shapes.bbox(["diff"])
    right = diff_box[2]

    # Implant over the diffusion
    implant = "psdm" if group.kind == "p" else "nsdm"
    shapes.add(implant, diff_box[0] - 125, diff_box[1] - 125, diff_box[2] + 125, diff_box[3] + 125)

    # Thick oxide over the whole device
    if group.thick:
        bx0, by0, bx1, by1 = shapes.bbox(["diff", "poly", "npc"])
        shapes.add("hvi", bx0 - 300, by0 - 300, bx1 + 300, by1 + 300)
        shapes.add("hvntm", diff_box[0] - 185, diff_box[1] - 185, diff_box[2] + 185, diff_box[3] + 185)

    # Tap strip
    tap_low_x, tap_high_x = 0, right
    shapes.add("tap", tap_low_x, TAP_LOW, tap_high_x, TAP_HIGH)
    shapes.add("nsdm" if group.kind == "p" else "psdm",
               tap_low_x - 125, TAP_LOW - 125, tap_high_x + 125, TAP_HIGH + 125)
    for cx in spread(tap_low_x + 200, tap_high_x - 200, 170, 340):
        shapes.square("licon", cx, TAP_CENTRE, 85)
    shapes.add("li", tap_low_x + 120, TAP_CENTRE - 85, tap_high_x - 120, TAP_CENTRE + 85)
    for cx in spread(tap_low_x + 160, tap_high_x - 160, 170, 360):
        shapes.square("mcon", cx, TAP_CENTRE, 85)
    shapes.add("met1", tap_low_x + 100, TAP_CENTRE - 160, tap_high_x - 100, TAP_CENTRE + 160)

    # A matched group ties its sources and dummies to its own tap strip in met1
    if group.fixed:
        for finger in group.fingers:
            source, gate, drain = finger.nets
            sides = (1, -1) if finger.mirrored else (-1, 1)
            for side, net in zip(sides, (source, drain)):
                if net == group.bulk:
                    cx = finger.x + side * finger.contact
                    shapes.add("met1", cx - 160, TAP_CENTRE, cx + 160, finger.width // 2)
            if gate == group.bulk and source == group.bulk:
                cx = finger.x + sides[0] * finger.contact
                gy = finger.width + GATE_CONTACT
                shapes.add("met1", cx - 160, finger.width // 2, cx + 160, gy + 160)
                shapes.add("met1", min(cx, finger.x) - 160, gy - 160, max(cx, finger.x) + 160, gy + 160)
        terminals = [t for t in terminals if t[0] != group.bulk]
    terminals.insert(0, (group.bulk, tap_x, TAP_CENTRE, "met1"))

    if group.kind == "p":
        bx0, by0, bx1, by1 = shapes.bbox(["diff", "tap"])
        shapes.add("nwell", bx0 - 180, by0 - 180, bx1 + 180, by1 + 180)
    return shapes, terminals


class Row:
    def __init__(self, groups, upward):
        self.groups = groups
        self.upward = upward

    def draw(self):
        """Groups side by side from x 0, in the row's own frame (diffusion from y 0).

        A raised group is drawn apart, into self.raised, level with the row's top.
        """
        shapes = Shapes()
        terminals = []
        self.raised = (Shapes(), [])
        drawn = [(group, *draw_group(group, self.upward)) for group in self.groups]
        top = max(s.bbox()[3] for _, s, _ in drawn)
        x = 0
        for group, group_shapes, group_terminals in drawn:
            box = group_shapes.bbox()
            dx = x + group.indent - box[0]
            dy = top - box[3] if group.raised else 0
            target, target_terminals = self.raised if group.raised else (shapes, terminals)
            target.place(group_shapes, dx, dy)
            target_terminals += [(net, tx + dx, ty + dy, land)
                                 for net, tx, ty, land in group_terminals]
            for finger in group.fingers:
                finger.row_x = finger.x + dx
            x = box[2] + dx + GROUP_GAP
        return shapes, terminals

    def width(self):
        shapes, _ = self.draw()
        box = shapes.bbox()
        if self.raised[0].boxes:
            raised = self.raised[0].bbox()
            box = (min(box[0], raised[0]), 0, max(box[2], raised[2]), 0)
        return box[2] - box[0]


class Column:
    """An inverter drawn in the channel, the n finger below the p finger on one poly gate.

    It stands over the centre of a matched group, so that its gate joins the met2 line
    that runs straight up from that group's inner drains. Its own contacts reach their
    tracks on met2 as a lower row's do.
    """

    def __init__(self, n, p, beneath):
        self.n = n
        self.p = p
        self.beneath = beneath
        self.groups = [Group("column", "cmos", None, [n, p], fixed=True)]

    @property
    def gate(self):
        return self.n.nets[1]

    def draw(self):
        """The column in the row frame in x, with the n diffusion from y 0.

        Returns the shapes and the terminals as (net, x, y, side).
        """
        fingers = self.beneath.fingers
        x = snap((fingers[0].row_x + fingers[-1].row_x) / 2)
        for finger in (self.n, self.p):
            finger.pitch = LOWER_COLUMN
            finger.row_x = x
        shapes = Shapes()
        n_shapes, n_terms = draw_finger(self.n, x)
        shapes.place(n_shapes)
        n_gate = n_terms[1][2]
        if self.n.low_vt:
            bx0, by0, bx1, by1 = n_shapes.bbox(["diff"])
            shapes.add("lvtn", bx0 - 180, -ENDCAP - 180, bx1 + 180, by1 + 180)
        p_shapes, p_terms = draw_finger(self.p, x)
        p_gate = p_terms[1][2]
        top = n_gate + p_gate  # the two gate contacts coincide
        shapes.place(p_shapes, 0, top, flip=True)
        p_terms = [(net, tx, top - ty, land) for net, tx, ty, land in p_terms]

        n_box = n_shapes.bbox(["diff"])
        p_low, p_high = top - self.p.width, top
        shapes.add("nsdm", n_box[0] - 125, n_box[1] - 125, n_box[2] + 125, n_box[3] + 125)
        shapes.add("psdm", n_box[0] - 125, p_low - 125, n_box[2] + 125, p_high + 125)

        # Well tap right of the p finger
        tap_x = n_box[2] + 530
        tap_y = snap((p_low + p_high) / 2)
        shapes.add("tap", tap_x - 225, p_low, tap_x + 225, p_high)
        shapes.add("nsdm", tap_x - 350, p_low - 125, tap_x + 350, p_high + 125)
        shapes.square("licon", tap_x, tap_y, 85)
        shapes.add("li", tap_x - 85, tap_y - 165, tap_x + 85, tap_y + 165)
        shapes.square("mcon", tap_x, tap_y, 85)
        shapes.square("met1", tap_x, tap_y, 160)
        well_high = max(p_high + 180, p_low + 660)  # nwell at least 0.84 um wide
        shapes.add("nwell", n_box[0] - 180, p_low - 180, tap_x + 405, well_high)

        # The source straps leave from the end of a met1 stub, away from the gate line
        terminals = [(self.gate, x, n_gate, "gate"), (self.p.device.bulk, tap_x, tap_y, "upper")]
        # A stub that would reach the straps of the inner gates beneath stops halfway
        inner = max(f.row_x for f in fingers if f.row_x < x)
        for (net, source_x, source_y, _), side in ((n_terms[0], "lower"), (p_terms[0], "upper")):
            stub_x = source_x - COLUMN_STUB
            if x - inner < 2 * COLUMN_STUB:
                stub_x = snap((x + inner) / 2)
            shapes.add("met1", stub_x - 160, source_y - 145, source_x + 160, source_y + 160)
            terminals.append((net, stub_x, source_y, side))

        # The drains join and strap down from under the well tap
        (net, drain_x, low, _), (_, _, high, _) = n_terms[2], p_terms[2]
        if net != p_terms[2][0] or drain_x != p_terms[2][1]:
            raise ValueError("the column's drains are not one net")
        shapes.add("met1", drain_x - 160, low - 145, drain_x + 160, high + 145)
        shapes.add("met1", drain_x - 160, low - 145, tap_x + 160, low + 160)
        terminals.append((net, tap_x, low, "lower"))
        return shapes, terminals


# BLOCK: TWO ROWS AROUND ONE CHANNEL

class Block:
    """A lower row, a channel of met3 tracks and an optional upper row.

    Lower-row terminals reach their track on a met2 strap, upper-row terminals on a
    met4 strap, so the straps of the two rows never meet and a strap only touches
    its own track. With outer set, a net that one row alone reaches may instead run
    on a track beyond that row, its strap crossing the row. A column, if given, stands
    in the channel above the lower row's raised group.
    """

    def __init__(self, lower, upper=None, through=(), width=None, left=0, extra=None,
                 order=None, nets=None, quiet=(), outer=False, weights=None, isolated=None,
                 column=None):
        self.lower = lower
        self.upper = upper
        self.through = set(through)
        self.fixed_width = width
        self.left = left
        self.extra = extra or []
        self.order = order
        self.nets = nets
        self.quiet = set(quiet)
        self.outer = outer
        self.weights = weights or {}
        self.isolated = isolated or {}
        self.column = column

    def build(self):
        shapes = Shapes()
        lower_shapes, lower_terms = self.lower.draw()
        raised_shapes, raised_terms = self.lower.raised
        upper_shapes, upper_terms = self.upper.draw() if self.upper else (Shapes(), [])
        lower_box = lower_shapes.bbox()

        # The column's gate net runs on one met2 line and takes no track.
        column_shapes, column_terms = self.column.draw() if self.column else (Shapes(), [])
        direct = {net for net, _, _, side in column_terms if side == "gate"}
        column_terms = [(net, x + self.left, y, side) for net, x, y, side in column_terms]
        direct_points = [(net, x + self.left, y, "lower") for net, x, y, _ in lower_terms
                         if net in direct]
        direct_points += [(net, x + self.left, y, "raised") for net, x, y, _ in raised_terms
                          if net in direct]
        direct_points += [t for t in column_terms if t[3] == "gate"]
        lower_terms = [t for t in lower_terms if t[0] not in direct]
        raised_terms = [t for t in raised_terms if t[0] not in direct]
        raised = range(len(lower_terms), len(lower_terms) + len(raised_terms))
        lower_terms += raised_terms
        upper_direct = [t for t in upper_terms if t[0] in direct]
        upper_terms = [t for t in upper_terms if t[0] not in direct]
        column_terms = [t for t in column_terms if t[3] != "gate"]
        column_lower = [(net, x, y, "lower") for net, x, y, side in column_terms if side == "lower"]
        column_upper = [(net, x - self.left, y, "upper") for net, x, y, side in column_terms
                        if side == "upper"]

        terminals = [(net, x + self.left, y, "lower") for net, x, y, _ in lower_terms]
        terminals += [(net, x, y, kind) for net, x, y, kind in self.extra]

        # A net that only one row reaches may run on the far side of that row, so that it
        # crosses none of the channel's tracks.
        below, above = [], []
        if self.outer:
            sides = {}
            for net, _, _, side in terminals:
                sides.setdefault(net, set()).add(side)
            for net, _, _, _ in upper_terms:
                sides.setdefault(net, set()).add("upper")
            for net, _, _, _ in column_terms:
                sides.setdefault(net, set()).add("column")
            below = [n for n, s in sides.items() if s <= {"lower", "line"} and "lower" in s]
            above = [n for n, s in sides.items() if s == {"upper"}]
            everything = terminals + [(n, x + self.left, 0, "upper") for n, x, _, _ in upper_terms]
            channel = self.track_order([t for t in terminals + column_lower if t[0] not in below],
                                       [t for t in upper_terms + column_upper if t[0] not in above])
            order = (self.outer_order(below, everything)[::-1] + [LOWER_ROW] + channel
                     + [UPPER_ROW] + self.outer_order(above, everything))
            straps = [(n, x, "lower") for n, x, _, side in terminals + column_lower if side == "lower"]
            straps += [(n, x + self.left, "upper") for n, x, _, _ in upper_terms + column_upper]
            order = self.arrange(order, straps, {net for net, _, _, _ in column_terms})
            for first, second in self.order or []:
                if first in order and second in order:
                    order.remove(second)
                    farther = order.index(first) > order.index(UPPER_ROW)
                    order.insert(order.index(first) + (1 if farther else 0), second)
            low, high = order.index(LOWER_ROW), order.index(UPPER_ROW)
            below, self.nets, above = order[:low][::-1], order[low + 1:high], order[high + 1:]

        self.track_y = {}
        self.pull = {}
        self.reach = {}
        for net, x, _, side in terminals:
            if x is None:
                self.reach[net] = None
            elif side == "lower":
                self.pull[net] = self.pull.get(net, 0) - 1
            if self.reach.get(net, 0) is not None and x is not None:
                self.reach.setdefault(net, []).append(x)
        for net, x, _, _ in upper_terms + column_upper:
            self.pull[net] = self.pull.get(net, 0) + 1
            if self.reach.get(net, 0) is not None:
                self.reach.setdefault(net, []).append(x + self.left)
        for net, x, _, _ in column_lower:
            self.pull[net] = self.pull.get(net, 0) - 1
            self.reach.setdefault(net, []).append(x)
        margin = max([self.isolated.get(n, 0) for n in below[-1:]], default=0) * TRACK
        y = self.stack(list(reversed(below)), PIXEL_MARGIN + margin + TRACK // 2, up=True)
        row_low = y - TRACK // 2 + ROW_TO_CHANNEL if below else PIXEL_MARGIN
        lower_y = row_low - lower_box[1]
        shapes.place(lower_shapes, self.left, lower_y)
        if any(land != "met1" for _, _, _, land in lower_terms):
            raise ValueError("the lower row reaches its tracks on met2 alone")
        terminals = [(net, x, y + lower_y, side) if side == "lower" else (net, x, y, side)
                     for net, x, y, side in terminals]

        # Tracks, with a free slot beside each quiet net
        nets = self.nets or self.track_order(terminals, upper_terms)
        channel_low = lower_y + lower_box[3] + ROW_TO_CHANNEL
        y = self.stack(nets, channel_low + TRACK // 2)
        channel_high = y - TRACK // 2

        top = channel_high
        if self.upper:
            upper_box = upper_shapes.bbox()
            upper_y = channel_high + ROW_TO_CHANNEL + upper_box[3]
            shapes.place(upper_shapes, self.left, upper_y, flip=True)
            terminals += [(net, x + self.left, upper_y - y, "upper" if land == "met1" else "upper4")
                          for net, x, y, land in upper_terms]
            direct_points += [(net, x + self.left, upper_y - y, "upper")
                              for net, x, y, _ in upper_direct]
            top = upper_y - upper_box[1]
            if above:
                y = self.stack(above, top + ROW_TO_CHANNEL + TRACK // 2, up=False)
                top = y - TRACK // 2
        # The raised group climbs into the channel as far as the column above it allows,
        # under tracks that pass over it in met3.
        rise = 0
        if self.column:
            raised_top = lower_y + raised_shapes.bbox()[3]
            low, high = self.column_room(column_shapes, column_terms, upper_shapes, upper_y)
            low = max(low, channel_low, raised_top + COLUMN_GAP)
            lift = 5 * math.floor(high / 5) if high < math.inf else 5 * math.ceil(low / 5)
            if lift < low:
                raise ValueError("no room for the column in the channel")
            rise = lift - COLUMN_GAP - raised_top
        if raised_shapes.boxes:
            shapes.place(raised_shapes, self.left, lower_y + rise)
            for index in raised:
                net, x, y, side = terminals[index]
                terminals[index] = (net, x, y + rise, side)
        if self.column:
            direct_points = [(net, x, y + lower_y, side) if side == "lower"
                             else (net, x, y + lower_y + rise, side) if side == "raised"
                             else (net, x, y, side) for net, x, y, side in direct_points]
            shapes.place(column_shapes, self.left, lift)
            for net, x, y, _ in column_terms:
                terminals.append((net, x, y + lift, "middle"))
            direct_points = [(net, x, y + lift, side) if side == "gate" else (net, x, y, side)
                             for net, x, y, side in direct_points]
            self.draw_direct(shapes, direct_points)
        body = shapes.bbox()
        self.width = self.fixed_width or body[2] + PIXEL_MARGIN

        # A line with no place given takes the free met4 column where its own track and
        # the tracks that it crosses cost least. One crossing counts as much as
        # CROSSING_LENGTH of track.
        blocked = [(x - 170, x + 170)
                   for _, x, _, side in terminals if side in ("upper", "upper4")]
        blocked += [(b[1] + self.left, b[3] + self.left)
                    for b in upper_shapes.boxes if b[0] == "met4"]
        spans = []
        for net in self.track_y:
            xs = [x for n, x, _, _ in terminals if n == net and x is not None]
            if net in self.through:
                spans.append((0, self.width))
            elif xs:
                spans.append((min(xs) - 300, max(xs) + 300))
        # Metal that a line would run along, strap by strap and device by device
        underneath = [(b[1], b[3], b[4] - b[2]) for b in shapes.boxes
                      if b[0] in ("li", "met1", "met2")]
        underneath += [(x - 160, x + 160, abs(self.track_y[n] - y))
                       for n, x, y, side in terminals if side == "lower"]
        self.line_x = {}
        for index, (net, x, y, side) in enumerate(terminals):
            if x is not None:
                continue
            own = [t[1] for t in terminals if t[0] == net and t[1] is not None]
            candidates = range(COLUMN_LINE_X, body[2] + LINE_ROOM, 50)
            free = [c for c in candidates
                    if all(c + 470 <= low or c - 470 >= high for low, high in blocked)]

            def cost(c):
                crossed = sum(1 for low, high in spans if low <= c <= high)
                reach = max([abs(c - o) for o in own] or [0])
                under = sum(length for low, high, length in underneath
                            if low < c + 300 and high > c - 300)
                return crossed * CROSSING_LENGTH + reach + UNDER_WEIGHT * under

            x = min(free, key=cost)
            self.line_x[net] = x
            terminals[index] = (net, x, y, side)
            if not self.fixed_width:
                self.width = max(self.width, x + STRAP4_WIDTH + PIXEL_MARGIN)
        self.height = max(body[3], top) + PIXEL_MARGIN

        # Straps
        # Both gates of a matched pair get straps of one length, the nearer one running
        # on past its own track to the depth of the farther.
        depth = {}
        for first, second in self.order or []:
            if first in self.track_y and second in self.track_y:
                low = min(self.track_y[first], self.track_y[second])
                high = max(self.track_y[first], self.track_y[second])
                depth[first] = depth[second] = (low, high)
        for net, x, y, side in terminals:
            ty = self.track_y[net]
            end = ty
            if net in depth:
                end = depth[net][1] if ty > y else depth[net][0]
            if side == "middle" and abs(ty - y) < 2 * TRACK:
                # Too close for a strap between two pads
                shapes.square("via1", x, y, 75)
                shapes.add("met2", x - 160, min(y, ty) - 185, x + 160, max(y, ty) + 185)
                shapes.square("via2", x, ty, 100)
            elif side in ("lower", "middle") and ty < y:
                shapes.square("via1", x, y, 75)
                shapes.add("met2", x - 160, y - 185, x + 160, y + 160)
                shapes.add("met2", x - STRAP2_WIDTH // 2, end - 185, x + STRAP2_WIDTH // 2, y)
                shapes.add("met2", x - 160, ty - 185, x + 160, ty + 185)
                shapes.square("via2", x, ty, 100)
            elif side in ("lower", "middle"):
                shapes.square("via1", x, y, 75)
                shapes.add("met2", x - 160, y - 160, x + 160, y + 185)
                shapes.add("met2", x - STRAP2_WIDTH // 2, y, x + STRAP2_WIDTH // 2, end + 185)
                shapes.add("met2", x - 160, ty - 185, x + 160, ty + 185)
                shapes.square("via2", x, ty, 100)
            elif side in ("upper", "upper4"):
                if side == "upper":
                    shapes.square("via1", x, y, 75)
                    shapes.add("met2", x - 160, y - 185, x + 160, y + 185)
                    shapes.square("via2", x, y, 100)
                    shapes.add("met3", x - 190, y - 190, x + 190, y + 550)
                    shapes.square("via3", x, y, 100)
                    shapes.add("met4", x - 170, y - 170, x + 170, y + 170)
                if ty > y:
                    shapes.add("met4", x - STRAP4_WIDTH // 2, y, x + STRAP4_WIDTH // 2, end + 170)
                else:
                    shapes.add("met4", x - STRAP4_WIDTH // 2, end - 170, x + STRAP4_WIDTH // 2, y)
                shapes.add("met4", x - 170, ty - 170, x + 170, ty + 170)
                shapes.square("via3", x, ty, 100)
            elif side == "line":
                shapes.square("via3", x, ty, 100)
            else:
                raise ValueError(side)

        # Tracks
        self.track_span = {}
        for net, ty in self.track_y.items():
            xs = [x for n, x, _, _ in terminals if n == net]
            if net in self.through:
                low, high = 0, self.width
            else:
                low, high = min(xs) - 300, max(xs) + 300
                if high - low < 800:
                    middle = snap((low + high) / 2)
                    low, high = middle - 400, middle + 400
            self.track_span[net] = (low, high)
            shapes.add("met3", low, ty - TRACK_WIDTH // 2, high, ty + TRACK_WIDTH // 2)
        self.shapes = shapes
        self.terminals = terminals
        return shapes

    def column_room(self, column_shapes, column_terms, upper_shapes, upper_y):
        """The lowest and highest lift of the column into the channel.

        Two contacts of the column in one place must strap in opposite directions, the
        lower one down and the upper one up, and the column's well keeps the spacing of
        unrelated wells from the upper row.
        """
        low = -math.inf
        high = math.inf
        for net, x, y, side in column_terms:
            others = [t for t in column_terms if t[1] == x and t[0] != net]
            if not others:
                continue
            if all(y < t[2] for t in others):
                low = max(low, self.track_y[net] - y + 5)
            else:
                high = min(high, self.track_y[net] - y - 5)
        wells = [b for b in column_shapes.boxes if b[0] == "nwell"]
        if wells:
            x0 = min(b[1] for b in wells) + self.left - 1270
            x1 = max(b[3] for b in wells) + self.left + 1270
            upper_wells = [upper_y - b[4] for b in upper_shapes.boxes
                           if b[0] == "nwell" and b[1] + self.left < x1 and b[3] + self.left > x0]
            if upper_wells:
                high = min(high, min(upper_wells) - 1270 - max(b[4] for b in wells))
        return low, high

    def draw_direct(self, shapes, points):
        """A net whose contacts all stand in one place joins them on one met2 line."""
        for net in {p[0] for p in points}:
            mine = [p for p in points if p[0] == net]
            xs = {p[1] for p in mine}
            if len(xs) != 1:
                raise ValueError(f"{net} is not in one place: {sorted(xs)}")
            x = xs.pop()
            ys = [p[2] for p in mine]
            for y in ys:
                shapes.square("via1", x, y, 75)
                shapes.add("met2", x - 160, y - 185, x + 160, y + 185)
            shapes.add("met2", x - STRAP2_WIDTH // 2, min(ys), x + STRAP2_WIDTH // 2, max(ys))

    def stack(self, nets, y, up=None):
        """Give each net a track from y upward, in the order given, with a free slot
        beside each quiet net.

        In the pixel, nets whose tracks don't overlap share a slot: each net drops to
        the lowest slot above the overlapping nets before it, and then rises as far as
        the nets after it allow if its straps come from above (up True, or more upper
        terminals in the channel, where up is None). Overlapping nets keep their order,
        so no strap crosses a track that it did not cross before.
        """
        if not self.outer:
            for index, net in enumerate(nets):
                if index and (net in self.quiet or nets[index - 1] in self.quiet):
                    y += TRACK
                self.track_y[net] = y
                y += TRACK
            return y

        def extent(net):
            xs = self.reach.get(net)
            if net in self.through or not xs:
                return (-math.inf, math.inf)
            low, high = min(xs) - 300, max(xs) + 300
            if high - low < 800:
                middle = (low + high) / 2
                low, high = middle - 400, middle + 400
            return (low - 200, high + 200)

        spans = {net: extent(net) for net in nets}

        def gap(first, second):
            if spans[first][1] <= spans[second][0] or spans[second][1] <= spans[first][0]:
                return None
            free = max(self.isolated.get(first, 0), self.isolated.get(second, 0))
            if first in self.quiet or second in self.quiet:
                free = max(free, 1)
            return 1 + free

        slot = {}
        for index, net in enumerate(nets):
            steps = [slot[m] + gap(m, net) for m in nets[:index] if gap(m, net)]
            slot[net] = max(steps, default=0)
        height = max(slot.values(), default=-1) + 1
        for index in reversed(range(len(nets))):
            net = nets[index]
            rise = up if up is not None else self.pull.get(net, 0) > 0
            if rise:
                steps = [slot[m] - gap(net, m) for m in nets[index + 1:] if gap(net, m)]
                slot[net] = min(steps, default=height - 1)
        for net in nets:
            self.track_y[net] = y + slot[net] * TRACK
        return y + height * TRACK

    def outer_order(self, nets, terminals):
        """Order the tracks on the far side of a row, nearest the row first.

        The strap of a farther net crosses every nearer track under it, so nets with
        many terminals on a short track go nearest, and a quiet net counts three times.
        """
        def key(net):
            xs = [x for n, x, _, _ in terminals if n == net and x is not None]
            span = (self.fixed_width or 0) if net in self.through else 0
            span = max(span, max(xs) - min(xs) + 600, 800)
            return (-len(xs) * (3 if net in self.quiet else 1) / span, net)

        return sorted(nets, key=key)

    def arrange(self, order, straps, inner=()):
        """Improve a bottom-to-top order of tracks and the two rows by moving one net at a time.

        straps are (net, x, row). A strap runs from its row to its own track and crosses
        every track between them whose span covers it, and never the other row. A crossing
        counts the weights of both nets, every pitch of strap STRAP_STEP_COST times the
        weight of its own net, and a strap over its own row ROW_STEPS pitches. Two
        neighbouring tracks cost SIDE_COST for every um that they run side by side.
        Nets in inner stay between the rows.
        """
        lines = {n for n, x, _, _ in self.extra if x is None}
        spans = {}
        for net in order:
            xs = [x for n, x, _ in straps if n == net]
            if net in self.through or net in lines:
                spans[net] = (-math.inf, math.inf)
            elif xs:
                spans[net] = (min(xs) - 300, max(xs) + 300)
        weight = {net: self.weights.get(net, 1) for net in order}
        items = []
        for net, x, row in straps:
            covers = {n for n, (low, high) in spans.items() if n != net and low <= x <= high}
            items.append((net, row, covers))

        def cost(trial):
            index = {n: i for i, n in enumerate(trial)}
            low, high = index[LOWER_ROW], index[UPPER_ROW]
            total = 0.0
            for net, row, covers in items:
                k = index[net]
                mark = low if row == "lower" else high
                if k < low and row == "upper" or k > high and row == "lower":
                    return math.inf
                if net in inner and not low < k < high:
                    return math.inf
                steps = 0 if low < k < high else ROW_STEPS
                passed = trial[k + 1:mark] if k < mark else trial[mark + 1:k]
                total += STRAP_STEP_COST * weight[net] * (len(passed) + steps)
                for other in covers.intersection(passed):
                    total += weight[net] + weight[other]
            for first, second in zip(trial, trial[1:]):
                if first in spans and second in spans:
                    low = max(spans[first][0], spans[second][0], 0)
                    high = min(spans[first][1], spans[second][1], self.fixed_width or 100000)
                    if high > low:
                        total += (SIDE_COST * (high - low) / 1000
                                  * (weight[first] + weight[second]) / 2)
            return total

        order = list(order)
        best = cost(order)
        improved = True
        while improved:
            improved = False
            for net in [n for n in order if n not in (LOWER_ROW, UPPER_ROW)]:
                rest = [n for n in order if n != net]
                for position in range(len(rest) + 1):
                    trial = rest[:position] + [net] + rest[position:]
                    value = cost(trial)
                    if value < best - 1e-9:
                        order, best, improved = trial, value, True
        return order

    def track_order(self, lower_terms, upper_terms):
        """Order the tracks for the least strap length.

        A track moved up lengthens every lower strap and shortens every upper one, so
        nets are sorted by upper less lower straps, and a quiet net counts three times.
        """
        weight = {}
        for net, _, _, side in lower_terms:
            weight[net] = weight.get(net, 0) - (1 if side == "lower" else 0)
        for net, _, _, _ in upper_terms:
            weight[net] = weight.get(net, 0) + 1

        def key(net):
            return (weight[net] * (3 if net in self.quiet else 1), net)

        nets = sorted(weight, key=key)
        for first, second in self.order or []:
            if first in nets and second in nets:
                nets.remove(second)
                nets.insert(nets.index(first), second)
        return nets


# PIXEL

def nets_of(finger):
    if isinstance(finger, Capacitor):
        return (finger.top, finger.bottom)
    return finger.nets


def net_weights(devices):
    weights = {}
    for device in devices:
        if device.kind == "mim":
            continue
        for node, net in zip(device.nodes, (device.drain, device.gate, device.source, device.bulk)):
            weights[net] = max(weights.get(net, 1), WEIGHTED_NETS.get((device.parent, node), 1))
    for port in (ROW_PORT, COLUMN_PORT):
        weights[port] = WEIGHTED_NETS.get((PIXEL_CELL, port), 1)
    return weights


def net_places(rows, ignored):
    """Places of the fingers on each net, after drawing the rows as they stand."""
    places = {}
    for row in rows:
        row.draw()
        for group in row.groups:
            for finger in group.fingers:
                for net in nets_of(finger):
                    if net not in ignored:
                        places.setdefault(net, []).append(finger.row_x)
    return places


def order_by_nets(rows, ignored, weights, passes=8):
    """Sort the fingers of every free group by the weighted mean place of the nets they touch."""
    for _ in range(passes):
        places = net_places(rows, ignored)
        centre = {net: sum(xs) / len(xs) for net, xs in places.items()}

        def key(finger):
            pairs = [(centre[n], weights.get(n, 1)) for n in nets_of(finger) if n in centre]
            if not pairs:
                return finger.row_x
            return sum(x * w for x, w in pairs) / sum(w for _, w in pairs)

        for row in rows:
            for group in row.groups:
                if not (group.fixed or group.thick):
                    group.fingers.sort(key=key)


def move_fingers(rows, ignored, weights, passes=3):
    """Move single fingers within the free groups while the weighted span of the nets falls."""
    def spans():
        places = net_places(rows, ignored)
        return sum(weights.get(net, 1) * (max(xs) - min(xs)) for net, xs in places.items())

    best = spans()
    for _ in range(passes):
        improved = False
        for row in rows:
            for group in row.groups:
                if group.fixed or group.thick:
                    continue
                for finger in list(group.fingers):
                    start = group.fingers.index(finger)
                    for position in range(len(group.fingers)):
                        if position == start:
                            continue
                        group.fingers.remove(finger)
                        group.fingers.insert(position, finger)
                        value = spans()
                        if value < best:
                            best, improved, start = value, True, position
                        else:
                            group.fingers.remove(finger)
                            group.fingers.insert(start, finger)
        if not improved:
            return


def quiet_nets(devices):
    quiet = set()
    for device in devices:
        if device.kind == "mim":
            continue
        for node, net in zip(device.nodes, (device.drain, device.gate, device.source, device.bulk)):
            if (device.parent, node) in QUIET_NETS:
                quiet.add(net)
    return quiet


def pixel_rows(devices, ignored=()):
    """Sort the pixel's devices into a lower and an upper row.

    The thick-oxide device opens the upper row beside the input pair, and the n mirror
    opens the lower row right below the pair, centre under centre, so that pd, the OTA
    output and the mirror node stay short. The n and the p device on a quiet gate net
    form a column in the channel over the mirror. Other p devices follow in the upper
    row and other n devices in the lower.
    """
    by_local = {(d.parent, d.local): d for d in devices}
    matched = []
    used = set()
    order = []
    for parent, first, second in MATCHED:
        if any((parent, local) not in by_local for local in first + second):
            continue
        one = [by_local[(parent, local)] for local in first]
        two = [by_local[(parent, local)] for local in second]
        if len({(d.kind, d.model, d.width, d.length) for d in one + two}) != 1:
            raise ValueError(f"{one[0].name} and {two[0].name} are not alike")
        matched.append((one, two))
        used |= {d.name for d in one + two}
        if one[0].gate != two[0].gate:
            order.append((one[0].gate, two[0].gate))

    lower, upper = [], []
    for device in devices:
        if device.thick and device.name not in used:
            upper.append(Group(device.name, "n", device.bulk, fingers_of(device), thick=True))
            used.add(device.name)
    for one, two in matched:
        group = Group(one[0].name, one[0].kind, one[0].bulk, matched_fingers(one, two), fixed=True)
        (upper if one[0].kind == "p" else lower).append(group)

    # The two devices on a quiet gate go into the channel over the n matched group
    quiet = quiet_nets(devices)
    readers = [d for d in devices if d.name not in used and d.kind != "mim" and d.gate in quiet]
    column = None
    lower_matched = [g for g in lower if g.fixed]
    if sorted(d.kind for d in readers) == ["n", "p"] and len(lower_matched) == 1:
        n, p = sorted(readers, key=lambda d: d.kind)
        if len(fingers_of(n)) == len(fingers_of(p)) == 1 and n.gate == p.gate:
            column = Column(fingers_of(n)[0], fingers_of(p)[0], lower_matched[0])
            lower_matched[0].raised = True
            used |= {n.name, p.name}

    capacitors = [d for d in devices if d.kind == "mim"]
    used |= {d.name for d in capacitors}
    wells = {}
    for device in devices:
        if device.name not in used:
            wells.setdefault((device.kind, device.bulk), []).append(device)
    for (kind, bulk), members in wells.items():
        fingers = [f for d in members for f in fingers_of(d)]
        group = Group(f"{kind}_{bulk}", kind, bulk, fingers)
        (upper if kind == "p" else lower).append(group)
    if capacitors:
        upper.append(Group("capacitors", "mim", None, capacitors, fixed=True))
    lower_row, upper_row = Row(lower, True), Row(upper, False)

    # Matched groups centre over centre
    pairs = [[g for g in row.groups if g.fixed and g.kind != "mim"] for row in (lower_row, upper_row)]
    if all(len(found) == 1 for found in pairs):
        lower_row.draw()
        upper_row.draw()
        low, high = [(found[0].fingers[0].row_x + found[0].fingers[-1].row_x) // 2 for found in pairs]
        pairs[0 if low < high else 1][0].indent = snap(abs(high - low))
    weights = net_weights(devices)
    rows = [lower_row, upper_row] + ([column] if column else [])
    order_by_nets(rows, set(ignored), weights)
    balance(lower_row, upper_row)
    order_by_nets(rows, set(ignored), weights)
    move_fingers(rows, set(ignored), weights)
    return lower_row, upper_row, column, order


def balance(lower, upper):
    """Move fingers from the end of the longer row to the shorter while the pixel narrows."""
    best = max(lower.width(), upper.width())
    while True:
        longer, shorter = (lower, upper) if lower.width() > upper.width() else (upper, lower)
        sources = [g for g in longer.groups if not (g.fixed or g.thick) and len(g.fingers) > 1]
        if not sources:
            return
        source = sources[-1]
        target = shorter.groups[-1] if shorter.groups else None
        if target is None or target.fixed or target.thick or target.kind != source.kind \
                or target.bulk != source.bulk:
            target = Group(source.name + "_moved", source.kind, source.bulk, [])
            shorter.groups.append(target)
        target.fingers.insert(0, source.fingers.pop())
        width = max(lower.width(), upper.width())
        if width >= best:
            source.fingers.append(target.fingers.pop(0))
            if not target.fingers:
                shorter.groups.remove(target)
            return
        best = width


# ARRAY

def natural_key(text):
    return [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", text)]


def build(netlist_dir, gds_path, png_path=None):
    subckts = read_netlist(netlist_dir / f"{ARRAY_CELL}.spice")
    array = subckts[ARRAY_CELL]
    pixel = subckts[PIXEL_CELL]
    devices = flatten(subckts, PIXEL_CELL)

    instances = [e for e in array.elements if e[2] == PIXEL_CELL]
    others = [e for e in array.elements if e[2] != PIXEL_CELL]
    row_index = pixel.ports.index(ROW_PORT)
    column_index = pixel.ports.index(COLUMN_PORT)
    row_nets = sorted({e[1][row_index] for e in instances}, key=natural_key)
    column_nets = sorted({e[1][column_index] for e in instances}, key=natural_key)
    grid = {}
    for name, nodes, _, _ in instances:
        key = (row_nets.index(nodes[row_index]), column_nets.index(nodes[column_index]))
        if key in grid:
            raise ValueError(f"{name} and {grid[key][0]} share row and column")
        grid[key] = (name, nodes)
    if len(grid) != len(row_nets) * len(column_nets):
        raise ValueError("the pixels don't fill the grid of row and column lines")

    # Pixel ports that are one net in every pixel run through each row
    shared = []
    local = []
    for index, port in enumerate(pixel.ports):
        nets = {e[1][index] for e in instances}
        if index in (row_index, column_index):
            continue
        (shared if len(nets) == 1 else local).append(port)

    # PIXEL CELL
    lower, upper, column, order = pixel_rows(devices, shared)

    # The upper row leaves no free column for the column line, so it opens one above the
    # column device.
    ends = [f for g in lower.groups for f in g.fingers if COLUMN_PORT in f.nets]
    if ends:
        lower.draw()
        upper.draw()
        target = ends[-1].row_x
        fingers = [f for g in upper.groups if not (g.fixed or g.thick) for f in g.fingers[1:]]
        after = [f for f in fingers if f.row_x - f.contact > target]
        if after:
            min(after, key=lambda f: f.row_x).space_before = LINE_GAP
    quiet = set(local) | {ROW_PORT} | quiet_nets(devices)
    weights = net_weights(devices)
    column_port = pixel.ports[column_index]
    probe = Block(lower, upper, extra=[(column_port, None, 0, "line")],
                  left=COLUMN_LINE_X + GROUP_GAP, order=order, quiet=quiet, outer=True,
                  weights=weights, isolated={ROW_PORT: ROW_LINE_SLOTS}, column=column)
    probe.build()
    pixel_width = 100 * math.ceil(probe.width / 100)
    pixel_block = Block(lower, upper, through=shared + [ROW_PORT],
                  extra=[(column_port, None, 0, "line")],
                  width=pixel_width, left=COLUMN_LINE_X + GROUP_GAP, order=order, quiet=quiet, outer=True,
                  weights=weights, isolated={ROW_PORT: ROW_LINE_SLOTS}, column=column)
    pixel_shapes = pixel_block.build()
    pixel_height = 100 * math.ceil(pixel_block.height / 100)
    column_x = pixel_block.line_x[column_port]
    if SHIELD_NET not in shared:
        raise ValueError(f"the row line's shield net {SHIELD_NET} doesn't run through the pixel")
    row_y = pixel_block.track_y[ROW_PORT]
    shield_y = [row_y - ROW_LINE_SLOTS * TRACK, row_y + ROW_LINE_SLOTS * TRACK]
    for y in shield_y:
        pixel_shapes.add("met3", 0, y - TRACK_WIDTH // 2, pixel_width, y + TRACK_WIDTH // 2)
    pixel_shapes.add("met4", column_x - 170, 0, column_x + 170, pixel_height)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(ARRAY_CELL)
    pixel_cell = layout.create_cell(PIXEL_CELL)
    pixel_shapes.write(layout, pixel_cell)

    rows, columns = len(row_nets), len(column_nets)
    for (row, column), (name, nodes) in grid.items():
        top.insert(db.CellInstArray(pixel_cell.cell_index(),
                                    db.Trans(column * pixel_width, row * pixel_height)))
    array_width, array_height = columns * pixel_width, rows * pixel_height

    # PULL-UPS
    # Every line has its own pull-ups at its end, so no two lines run side by side.
    line_nets = row_nets + column_nets
    pulls = {net: [] for net in line_nets}
    for name, nodes, model, params in others:
        if not model.startswith("sky130_fd_pr__") or "fet" not in model:
            raise ValueError(f"{name}: no layout for {model} at the array level")
        on_lines = {n for n in nodes if n in pulls}
        if len(on_lines) != 1:
            raise ValueError(f"{name}: a pull-up must touch exactly one line")
        pulls[on_lines.pop()].append(
            Device(name, model, nodes, snap(parse_value(params["w"]) * 1000),
                   snap(parse_value(params["l"]) * 1000), ARRAY_CELL, name))
    supply_nets = sorted({n for devices_on in pulls.values() for d in devices_on
                          for n in (d.drain, d.gate, d.source, d.bulk)} - set(line_nets))

    def pull_block(net, extra):
        groups = {}
        for device in pulls[net]:
            groups.setdefault((device.kind, device.bulk), []).append(device)
        row = Row([Group(f"pull_{k}_{b}", k, b, [f for d in ds for f in fingers_of(d)])
                   for (k, b), ds in groups.items()], True)
        block = Block(row, extra=[(net, COLUMN_LINE_X, 0, "line")] + extra,
                      left=COLUMN_LINE_X + GROUP_GAP, nets=[net] + supply_nets)
        return block.build(), block

    shapes = Shapes()
    label_at = {}

    # Column pull-ups below the array, each under its own column line
    column_y = None
    for column, net in enumerate(column_nets):
        if not pulls[net]:
            continue
        block_shapes, block = pull_block(net, [])
        if block.width > pixel_width:
            raise ValueError(f"the pull-ups of {net} are wider than a pixel")
        if column_y is None:
            column_y = -block.height - PIXEL_MARGIN
            supply_y = {n: column_y + block.track_y[n] for n in supply_nets}
        shapes.place(block_shapes, column * pixel_width + column_x - COLUMN_LINE_X, column_y)
        x = column * pixel_width + column_x
        shapes.add("met4", x - 170, column_y + block.track_y[net] - 190, x + 170, 300)
        label_at[net] = ("met4", x, -500)

    # Row pull-ups right of the array, each beside its own row line
    row_x = array_width + PIXEL_MARGIN
    right_x = None
    for row, net in enumerate(row_nets):
        if not pulls[net]:
            continue
        _, probe_block = pull_block(net, [])
        if right_x is None:
            right_x = {n: row_x + probe_block.width + BUS_PITCH * (i + 1)
                       for i, n in enumerate(supply_nets)}
        block_shapes, block = pull_block(
            net, [(n, right_x[n] - row_x, 0, "line") for n in supply_nets])
        line_y = row * pixel_height + pixel_block.track_y[ROW_PORT]
        block_y = line_y - block.track_y[net]
        block_y = min(max(block_y, row * pixel_height),
                      (row + 1) * pixel_height - block.height)
        shapes.place(block_shapes, row_x, block_y)
        x = row_x + COLUMN_LINE_X
        shapes.add("met3", array_width - 300, line_y - TRACK_WIDTH // 2, x + 300,
                   line_y + TRACK_WIDTH // 2)
        end_y = block_y + block.track_y[net]
        if abs(end_y - line_y) < 2 * TRACK:
            # Too close for two vias, so the two met3 lines merge.
            shapes.add("met3", x - 300, min(line_y, end_y) - TRACK_WIDTH // 2,
                       x + 300, max(line_y, end_y) + TRACK_WIDTH // 2)
        elif end_y != line_y:
            shapes.via3(x, line_y)
        shapes.add("met4", x - 170, min(line_y, end_y) - 400, x + 170, max(line_y, end_y) + 400)
        label_at[net] = ("met3", array_width + 200, line_y)
        for n in supply_nets:
            supply_y.setdefault("right " + n, []).append(block_y + block.track_y[n])

    # SUPPLIES OF THE PULL-UPS
    bus_nets = list(shared) + [n for n in supply_nets if n not in shared]
    bus_x = {net: -BUS_PITCH * (i + 1) for i, net in enumerate(bus_nets)}
    for net in supply_nets:
        y = supply_y[net]
        high_x = right_x[net] + 600 if right_x else array_width
        shapes.add("met3", bus_x[net] - 600, y - TRACK_WIDTH // 2, high_x, y + TRACK_WIDTH // 2)
        if right_x:
            x = right_x[net]
            ys = supply_y["right " + net] + [y]
            shapes.via3(x, y)
            shapes.add("met4", x - BUS_WIDTH // 2, min(ys) - 300, x + BUS_WIDTH // 2, max(ys) + 300)

    # LEFT BUSES
    for net in bus_nets:
        x = bus_x[net]
        ys = []
        if net in shared:
            for row in range(rows):
                track_ys = [pixel_block.track_y[net]] + (shield_y if net == SHIELD_NET else [])
                for track_y in track_ys:
                    y = row * pixel_height + track_y
                    shapes.add("met3", x - 300, y - TRACK_WIDTH // 2, 300, y + TRACK_WIDTH // 2)
                    shapes.via3(x, y)
                    ys.append(y)
        if net in supply_nets:
            shapes.via3(x, supply_y[net])
            ys.append(supply_y[net])
        top_y = max(ys) + 1000
        shapes.add("met4", x - BUS_WIDTH // 2, min(ys) - 300, x + BUS_WIDTH // 2, top_y)
        label_at[net] = ("met4", x, top_y - 250)

    # PIXEL PINS
    for (row, column), (name, nodes) in grid.items():
        for port in local:
            net = nodes[pixel.ports.index(port)]
            low, high = pixel_block.track_span[port]
            x = column * pixel_width + low + 100
            y = row * pixel_height + pixel_block.track_y[port]
            shapes.add("met3", x, y - TRACK_WIDTH // 2, x + 600, y + TRACK_WIDTH // 2)
            label_at[net] = ("met3", x + 300, y)

    missing = [p for p in array.ports if p not in label_at]
    if missing:
        raise ValueError(f"no metal for the ports {missing}")
    for port in array.ports:
        layer, x, y = label_at[port]
        shapes.label(layer, x, y, port)
    shapes.write(layout, top)

    gds_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_path))
    box = top.dbbox()
    print(f"pixel {pixel_width / 1000:.2f} um x {pixel_height / 1000:.2f} um, "
          f"{len(devices)} devices; array {columns} x {rows}")
    print(f"pixel_array {box.width():.2f} um x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2")
    if png_path:
        write_png(gds_path, png_path)


def write_png(gds_path, png_path):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds_path), True)
    properties = Path(os.environ.get("PDK_ROOT", "/nonexistent")) \
        / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    png_path.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png_path), 1200, 640)


def main():
    parser = argparse.ArgumentParser(description="Draw the pixel array and write its GDS.")
    parser.add_argument("--cells", type=Path, default=ROOT / "cells")
    parser.add_argument("--gds", type=Path, default=ROOT / "build/gds/pixel_array.gds")
    parser.add_argument("--png", type=Path)
    arguments = parser.parse_args()
    build(arguments.cells, arguments.gds, arguments.png)


if __name__ == "__main__":
    sys.exit(main())
