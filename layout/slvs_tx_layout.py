# Transmitter leaf layouts

import os
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT_TECH, "python"),
             os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
PSD = (14, 0)
LABEL_DATATYPE = 25

# replica load on each side: an rsil bar 33 um long and this wide, and an rhigh 0.96 um long and
# this wide, ten times a leg of the receiver's termination
REPLICA_RSIL_WIDTH = 1.0
REPLICA_RHIGH_WIDTH = 6.4

# PBIAS filter: rppd bent twice, each segment this long, as long as 197 um straight
FILTER_SEGMENT = 65.18

# grid, vias and wires
GRID = 0.005
VIA = 0.19
PAD = 0.29
TRACK = 0.5
TRACK_PITCH = 1.0
CHANNEL_MARGIN = 0.9
TRUNK = 0.6
SUPPLY_TRUNK = 1.2
TRUNK_SPACE = 0.6

# tracks and trunks of nets that carry the link current, 3 mA in Metal2 and Metal3
WIDE = 1.5
WIDE_VIA_PITCH = 0.45

# rows, relative to the bottom of Activ
ROW_GAP = 0.6
TAP_BOTTOM = -1.6
TAP_TOP = -0.6
TAP_TRACK = (TAP_BOTTOM + TAP_TOP) / 2
DROP_Y = 0.2

# gate bar, relative to the top of Activ
GATE_END = 0.08
BAR_POLY = (0.22, 0.60)
BAR_CONT = (0.33, 0.49)
BAR_METAL = (0.28, 0.54)


def snap(value):
    return round(value / GRID) * GRID


def unique_boxes(cell, layer):
    boxes = {}
    for shape in cell.shapes(cell.layout().layer(*layer)).each():
        if shape.is_box() or shape.is_polygon():
            box = shape.dbbox()
            boxes[(round(box.left, 3), round(box.right, 3), round(box.bottom, 3), round(box.top, 3))] = box
    return sorted(boxes.values(), key=lambda box: (box.left, box.bottom))


# One leaf: rows of devices stacked from the bottom, a channel of Metal2 tracks under each row,
# and a Metal3 trunk on the right (or the left) for each net that spans channels or leaves the cell.
# Nets listed in wide get wide tracks and trunks with a grid of vias where they meet.
class Leaf:
    def __init__(self, name, ports, wide=()):
        self.name = name
        self.ports = ports
        self.wide = set(wide)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.stack = []
        self.trunk_x = {}
        self.trunk_span = {}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(*layer)).insert(box)

    def square(self, layer, x, y, size):
        # Snap the centre, not the edges, so a via or contact stays exactly square.
        x, y = snap(x), snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        spot = db.DTrans(db.DVector(snap(x), snap(y)))
        self.top.shapes(self.layout.layer(layer[0], LABEL_DATATYPE)).insert(db.DText(text, spot))

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"{self.name}: PCell {name} {params} was not created")
        return cell

    def place(self, cell, x, y, rotation=db.DTrans.R0):
        trans = db.DTrans(rotation, db.DVector(snap(x), snap(y)))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def via1(self, x, y):
        self.square(VIA1, x, y, VIA)

    def via2(self, x, y):
        self.square(VIA2, x, y, VIA)

    def rows(self):
        return [item for item in self.stack if isinstance(item, Row)]

    def channels(self):
        return [item for item in self.stack if isinstance(item, Channel)]

    def trunk_width(self, net):
        if net in ("VDD", "VSS"):
            return SUPPLY_TRUNK
        return WIDE if net in self.wide else TRUNK

    def track_width(self, net):
        return WIDE if net in self.wide else TRACK

    def build(self, stack, trunks, left=()):
        self.stack = stack
        for row in self.rows():
            row.prepare(self)
        self.place_rows(trunks, left)
        for row in self.rows():
            row.draw(self)
        self.connect()
        self.draw_trunks()
        self.draw_labels()

    def place_rows(self, trunks, left):
        # stack channels and rows from the bottom
        y = 0.0
        for index, item in enumerate(self.stack):
            if isinstance(item, Channel):
                item.above = self.stack[index + 1] if index + 1 < len(self.stack) else None
                item.place(y, self.track_width)
                y = item.top
            else:
                item.y = y - item.bottom
                y = item.y + item.top

        # centre the rows on the widest one
        middle = max(row.x_end - row.x_start for row in self.rows()) / 2
        for row in self.rows():
            row.shift(snap(middle - (row.x_start + row.x_end) / 2))

        # move rows marked right against the right end, to shorten their tracks to the trunks
        edge = max(row.x_end for row in self.rows())
        for row in self.rows():
            if row.right:
                row.shift(snap(edge - row.x_end))

        # line the trunks up on the right
        x = max(row.x_end for row in self.rows()) + 2.0
        for net in trunks:
            width = self.trunk_width(net)
            self.trunk_x[net] = x + width / 2
            x += width + TRUNK_SPACE

        # and those listed in left outwards on the left, as a mirror image
        x = min(row.x_start for row in self.rows()) - 2.0
        for net in left:
            width = self.trunk_width(net)
            self.trunk_x[net] = x - width / 2
            x -= width + TRUNK_SPACE

    def connect(self):
        # drop every stripe and terminal to the channel below, and raise every gate bar to the channel above
        for index, item in enumerate(self.stack):
            if not isinstance(item, Row):
                continue
            below = self.stack[index - 1] if index > 0 else None
            above = self.stack[index + 1] if index + 1 < len(self.stack) else None
            for x, y, net, level in item.drops:
                if not isinstance(below, Channel):
                    raise RuntimeError(f"{self.name}: no channel below the row for {net}")
                self.drop(x, item.y + y, below.track_y(net, x), level)
            for x, y, net in item.risers:
                if not isinstance(above, Channel):
                    raise RuntimeError(f"{self.name}: no channel above the row for {net}")
                self.riser(x, item.y + y, above.track_y(net, x), net == above.tap_net)
        for channel in self.channels():
            channel.draw(self)

    def drop(self, x, y, track_y, level):
        if level == "metal1":
            self.square(METAL1, x, y, PAD)
            self.via1(x, y)
            self.rect(METAL2, x - PAD / 2, y - 0.3, x + PAD / 2, y + 0.3)
            self.via2(x, y)
        self.rect(METAL3, x - PAD / 2, track_y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.via2(x, track_y)

    def riser(self, x, y, track_y, on_tap):
        self.rect(METAL1, x - 0.15, y - 0.1, x + 0.15, track_y + PAD / 2)

        # A riser to the tap net ends on the tap's own Metal1, so its via would crowd the tap's.
        if not on_tap:
            self.via1(x, track_y)

    def draw_trunks(self):
        spans = {}
        for channel in self.channels():
            for net, y in channel.track_nets():
                spans.setdefault(net, []).append(y)
        reach = {net: self.track_width(net) / 2 for net in spans}
        for net, ys in spans.items():
            if len(ys) > 1 and net not in self.trunk_x:
                raise RuntimeError(f"{self.name}: net {net} spans channels and needs a trunk")
        for net, x in self.trunk_x.items():
            if net not in spans:
                raise RuntimeError(f"{self.name}: trunk {net} meets no track")
            width = self.trunk_width(net)
            ys = spans[net]
            self.trunk_span[net] = (min(ys) - reach[net], max(ys) + reach[net])
            self.rect(METAL3, x - width / 2, min(ys) - reach[net], x + width / 2, max(ys) + reach[net])
            if net in self.wide:
                for y in ys:
                    for column in (-1, 0, 1):
                        for row in (-1, 0, 1):
                            self.via2(x + column * WIDE_VIA_PITCH, y + row * WIDE_VIA_PITCH)
                continue
            count = 2 if width > 1.0 else 1
            for y in ys:
                for k in range(count):
                    self.via2(x + (k - (count - 1) / 2) * 0.45, y)

    def reach(self, net, y1, y2):
        # lengthen a trunk to cover y1 to y2
        low, high = self.trunk_span[net]
        low, high = min(low, y1), max(high, y2)
        half = self.trunk_width(net) / 2
        self.rect(METAL3, self.trunk_x[net] - half, low, self.trunk_x[net] + half, high)
        self.trunk_span[net] = (low, high)

    def via_stack(self, bottom, top, x, y):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": 2, "vn_rows": 2}
        if top == "TopMetal1":
            params.update({"vt1_columns": 1, "vt1_rows": 1})
        self.place(self.pcell("via_stack", params), x, y)

    def draw_labels(self):
        for port in self.ports:
            spots = [(channel, y) for channel in self.channels() for net, y in channel.track_nets() if net == port]
            if not spots:
                raise RuntimeError(f"{self.name}: port {port} has no metal")
            if port in self.trunk_x:
                ys = [y for _, y in spots]
                self.label(METAL3, port, self.trunk_x[port], (min(ys) + max(ys)) / 2)
            else:
                channel, y = spots[0]
                x1, x2 = channel.extent[port]
                self.label(METAL2, port, (x1 + x2) / 2, y)

    def write(self, folder):
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, f"{self.name}.gds")
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"{self.name}: {box.width():.2f} x {box.height():.2f} um, wrote {path}")


# Metal2 tracks listed from the bottom; "A|B" puts two nets end to end on one track.
# The tap of the row above brings its own track, on top.
class Channel:
    def __init__(self, tracks):
        self.tracks = [entry.split("|") for entry in tracks]
        self.above = None
        self.tap_net = None
        self.points = {}
        self.extent = {}

    def place(self, y, track_width):
        self.bottom = y
        self.y = {}
        self.width = {}
        center = y + CHANNEL_MARGIN
        for nets in self.tracks:
            # a wide track keeps the usual space to its neighbours
            width = max(track_width(net) for net in nets)
            center += (width - TRACK) / 2
            for net in nets:
                self.y[net] = center
                self.width[net] = width
            center += TRACK_PITCH + (width - TRACK) / 2
        self.top = center - TRACK_PITCH + CHANNEL_MARGIN if self.tracks else y
        if isinstance(self.above, Row) and self.above.tap:
            self.tap_net = self.above.tap_net

    def track_y(self, net, x):
        if net == self.tap_net:
            y = self.above.y + TAP_TRACK
        elif net in self.y:
            y = self.y[net]
        else:
            raise RuntimeError(f"channel at y = {self.bottom:.2f}: no track for {net}")
        self.points.setdefault(net, []).append(x)
        return y

    def track_nets(self):
        nets = [(net, self.y[net]) for nets in self.tracks for net in nets]
        if self.tap_net is not None:
            nets.append((self.tap_net, self.above.y + TAP_TRACK))
        return nets

    def draw(self, leaf):
        # run each track from its first connection to its last, or on to its trunk
        for net, y in self.track_nets():
            xs = list(self.points.get(net, []))
            if net == self.tap_net:
                xs += [self.above.x_start, self.above.x_end]
            if net in leaf.trunk_x:
                half = leaf.trunk_width(net) / 2
                xs += [leaf.trunk_x[net] - half + 0.3, leaf.trunk_x[net] + half - 0.3]
            if not xs:
                raise RuntimeError(f"{leaf.name}: track {net} has no connection")
            x1, x2 = min(xs) - 0.3, max(xs) + 0.3
            self.extent[net] = (x1, x2)
            half = self.width.get(net, TRACK) / 2
            leaf.rect(METAL2, x1, y - half, x2, y + half)

        # check that nets sharing a track keep apart
        for nets in self.tracks:
            spans = sorted(self.extent[net] for net in nets)
            for (_, end), (start, _) in zip(spans, spans[1:]):
                if start - end < 0.3:
                    raise RuntimeError(f"{leaf.name}: nets {'|'.join(nets)} overlap on their shared track")


# Elements side by side. An nmos row gets a substrate tap strip below its devices; a pmos row gets
# an n-well tap strip there, with one NWell and one pSD over the whole row. The tap is on VSS or VDD
# unless tap_net names another net, such as the shared source of a pair in its own well.
# A row with right set stands against the right end of the widest row instead of in the middle.
class Row:
    def __init__(self, well, elements, gap=ROW_GAP, pitch=None, tap_net=None, right=False):
        self.well = well
        self.elements = elements
        self.gap = gap
        self.pitch = pitch
        self.right = right
        self.tap = well in ("nmos", "pmos")
        self.tap_net = tap_net or {"nmos": "VSS", "pmos": "VDD"}.get(well)
        self.drops = []
        self.risers = []

    def prepare(self, leaf):
        x = 0.0
        for index, element in enumerate(self.elements):
            element.prepare(leaf)
            if self.pitch is not None:
                element.x = snap(index * self.pitch + (self.pitch - element.width) / 2)
            else:
                element.x = x
                x += element.width + self.gap
        self.x_start = min(element.x for element in self.elements)
        self.x_end = max(element.x + element.width for element in self.elements)
        self.bottom = TAP_BOTTOM if self.tap else min(element.bottom for element in self.elements)
        self.top = max(element.top for element in self.elements)

    def shift(self, dx):
        for element in self.elements:
            element.x += dx
        self.x_start += dx
        self.x_end += dx

    def draw(self, leaf):
        for element in self.elements:
            element.draw(leaf, element.x, self.y)
            self.drops += [(element.x + x, y, net, level) for x, y, net, level in element.drops]
            self.risers += [(element.x + x, y, net) for x, y, net in element.risers]
        self.draw_tap(leaf)

    def draw_tap(self, leaf):
        if not self.tap:
            return

        # tap strip 1 um high under the whole row, so its nBuLay keeps NBL.a
        length = snap(self.x_end - self.x_start)
        name = "ptap1" if self.well == "nmos" else "ntap1"
        tap = leaf.pcell(name, {"w": f"{length:.3f}u", "l": f"{TAP_TOP - TAP_BOTTOM:.3f}u"})
        leaf.place(tap, self.x_start, self.y + TAP_BOTTOM)

        # The tap's Metal1 stops short of its Activ at the ends, so its vias keep 0.6 um inside.
        spots = int((length - 1.2) / 2.0) + 1
        for k in range(spots):
            leaf.via1(self.x_start + 0.6 + k * (length - 1.2) / max(spots - 1, 1), self.y + TAP_TRACK)

        if self.well == "pmos":
            height = max(element.height for element in self.elements)
            leaf.rect(NWELL, self.x_start - 0.31, self.y + TAP_BOTTOM - 0.31, self.x_end + 0.31, self.y + height + 0.31)
            leaf.rect(PSD, self.x_start - 0.18, self.y - 0.3, self.x_end + 0.18, self.y + height + 0.3)


# One transistor PCell. Stripes (source and drain contacts) and gates carry nets from the left,
# and None leaves a stripe without its drop. A dummy's gate bar is tied to the stripes listed in ties.
class Mos:
    def __init__(self, kind, width, length, stripes, gates, ties=()):
        if len(stripes) != len(gates) + 1:
            raise ValueError("a device has one stripe more than it has gates")
        self.kind = kind
        self.height = width
        self.length = length
        self.stripes = stripes
        self.gates = gates
        self.ties = set(ties)

    def prepare(self, leaf):
        fingers = len(self.gates)
        params = {"w": f"{self.height * fingers:.3f}u", "l": f"{self.length:.3f}u", "ng": str(fingers)}
        self.cell = leaf.pcell(self.kind, params)
        self.stripe_boxes = [box for box in unique_boxes(self.cell, METAL1) if box.height() >= self.height - 0.01]
        self.gate_boxes = unique_boxes(self.cell, GATPOLY)
        if len(self.stripe_boxes) != fingers + 1 or len(self.gate_boxes) != fingers:
            raise RuntimeError(f"{self.kind} {params}: {len(self.stripe_boxes)} stripes and {len(self.gate_boxes)} gates drawn")
        activ = max(unique_boxes(self.cell, ACTIV), key=lambda box: box.height())
        if abs(activ.height() - self.height) > 0.001:
            raise RuntimeError(f"{self.kind} {params}: finger drawn {activ.height():.3f} um wide")
        self.width = activ.width()
        self.bottom = 0.0
        self.top = self.height + BAR_POLY[1]

    def pieces(self):
        start = 0
        for index in range(1, len(self.gates) + 1):
            if index == len(self.gates) or self.gates[index] != self.gates[start]:
                yield start, index - 1
                start = index

    def draw(self, leaf, x, y):
        leaf.place(self.cell, x, y)
        w = self.height
        self.drops = [(box.center().x, DROP_Y, net, "metal1")
                      for box, net in zip(self.stripe_boxes, self.stripes) if net is not None]
        self.risers = []
        for first, last in self.pieces():
            x1 = self.gate_boxes[first].left - GATE_END
            x2 = self.gate_boxes[last].right + GATE_END
            if x2 - x1 < 0.30:
                middle = (x1 + x2) / 2
                x1, x2 = middle - 0.15, middle + 0.15

            # join the gates of one net with a poly bar above Activ
            for gate in self.gate_boxes[first:last + 1]:
                leaf.rect(GATPOLY, x + gate.left, y + w + 0.1, x + gate.right, y + w + BAR_POLY[0] + 0.1)
            leaf.rect(GATPOLY, x + x1, y + w + BAR_POLY[0], x + x2, y + w + BAR_POLY[1])

            # contact the bar along its length
            count = max(1, int((x2 - x1 - 0.30) / 0.36) + 1)
            step = (x2 - x1 - 0.30) / (count - 1) if count > 1 else 0.0
            for k in range(count):
                center = snap(x + (x1 + 0.15 + k * step if count > 1 else (x1 + x2) / 2))
                leaf.rect(CONT, center - 0.08, y + w + BAR_CONT[0], center + 0.08, y + w + BAR_CONT[1])

            # cover it with Metal1, tied down to a rail stripe for a dummy or raised to the channel above
            metal_x1, metal_x2 = x1, x2
            tied = [index for index in (first, last + 1) if index in self.ties]
            for index in tied:
                stripe = self.stripe_boxes[index]
                metal_x1 = min(metal_x1, stripe.left)
                metal_x2 = max(metal_x2, stripe.right)
                leaf.rect(METAL1, x + stripe.left, y + stripe.top - 0.1, x + stripe.right, y + w + BAR_METAL[1])
            leaf.rect(METAL1, x + metal_x1, y + w + BAR_METAL[0], x + metal_x2, y + w + BAR_METAL[1])
            if not tied:
                self.risers.append(((x1 + x2) / 2, w + BAR_METAL[1], self.gates[first]))


# A poly resistor of the kit turned to lie along x; nets name its terminals from the left.
class Resistor:
    def __init__(self, kind, params, nets):
        self.kind = kind
        self.params = params
        self.nets = nets
        self.rotation = db.DTrans.R270

    def prepare(self, leaf):
        self.cell = leaf.pcell(self.kind, self.params)
        turn = db.DTrans(self.rotation, db.DVector(0, 0))
        box = turn * self.cell.dbbox()
        self.shift = db.DVector(-box.left, -box.bottom)
        self.width = box.width()
        self.height = box.height()
        self.bottom = 0.0
        self.top = box.height()
        self.terminals = sorted(((turn * terminal).moved(self.shift) for terminal in unique_boxes(self.cell, METAL1)),
                                key=lambda terminal: terminal.left)
        if len(self.terminals) != 2:
            raise RuntimeError(f"{self.kind} {self.params}: {len(self.terminals)} terminals drawn")

    def draw(self, leaf, x, y):
        leaf.place(self.cell, x + self.shift.x, y + self.shift.y, self.rotation)
        self.drops = [(snap(box.center().x), snap(box.center().y), net, "metal1")
                      for box, net in zip(self.terminals, self.nets)]
        self.risers = []


# A MIM laid over rows already drawn, its lower left corner at x, y. The kit's MIM rules (MIM.a to MIM.h)
# set nothing on Activ, GatPoly or Metal1 to Metal4 under a MIM, but MIM.c keeps 0.6 um of Metal5 around it,
# so no other Metal5 may pass under the plate. The bottom plate is put on a supply, where it shields
# the wiring below it (up to Metal3) from the top plate.
class Canopy:
    EDGE = 0.6      # Metal5 around the MIM (MIM.c)
    OVERHANG = 0.04  # the PCell's TopMetal1 beyond the MIM

    def __init__(self, size, top_net, bottom_net, x, y):
        self.size = size
        self.top_net = top_net
        self.bottom_net = bottom_net
        self.x = snap(x)
        self.y = snap(y)

    def box(self, margin):
        return db.DBox(self.x - margin, self.y - margin, self.x + self.size + margin, self.y + self.size + margin)

    def plate(self):
        return self.box(self.EDGE)

    def top_plate(self):
        return self.box(self.OVERHANG)

    def draw(self, leaf):
        leaf.place(leaf.pcell("cmim", {"w": f"{self.size:.3f}u", "l": f"{self.size:.3f}u"}), self.x, self.y)
        print(f"{leaf.name}: MIM {self.size:g} um, top plate {self.top_net}, bottom plate {self.bottom_net}")


# towers from a trunk to a plate: TopMetal1 of two nets keeps 1.64 um apart (TM1.b), and the tower's
# Metal5 island (0.7 x 0.62 um) keeps 0.4 um off a plate
TOP_SPACE = 1.64
PLATE_SPACE = 0.6
TOWER_PAD = 0.82
ISLAND = 0.31
ISLAND_SPACE = 0.4


def tower(leaf, net, y):
    # via stack from the net's trunk up to TopMetal1
    x = leaf.trunk_x[net]
    leaf.reach(net, y - ISLAND, y + ISLAND)
    leaf.via_stack("Metal3", "TopMetal1", x, y)
    return x


def track_ys(leaf, net):
    return sorted(y for channel in leaf.channels() for name, y in channel.track_nets() if name == net)


def units(kind, width, length, plan, nets):
    # two-finger units (stripes source, drain, source) in the order of plan; a letter maps to (source, gate, drain)
    elements = []
    for letter in plan:
        source, gate, drain = nets[letter]
        ties = (0, 2) if source == gate == drain else ()
        elements.append(Mos(kind, width, length, [source, drain, source], [gate, gate], ties=ties))
    return elements


# Packed leaf: Metal2 lines run over the rows themselves and each stripe meets its line through
# Via1, while vertical Metal3 links join the lines and tracks of a net wherever Metal3 is free.
LINE = 0.3
LINK = 0.29
WIDE_LINK = 1.0
SPACE = 0.25
VIA_STEP = 0.45
EDGE = 0.145

# 4 mA in Metal2 and Metal3, the link current at the top drive setting with pre-emphasis
DRIVER_WIDE = 2.0


def overlaps(a, b, space):
    # closer than space, measured corner to corner as the spacing rules are
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return dx * dx + dy * dy < space * space or (dx == 0.0 and dy == 0.0)


def rule_space(a, b):
    # Metal2 and Metal3 want 0.24 um beside a line wider than 0.39 um over a run of more than 1 um
    wide = max(min(a[2] - a[0], a[3] - a[1]), min(b[2] - b[0], b[3] - b[1])) > 0.39
    run = max(min(a[2], b[2]) - max(a[0], b[0]), min(a[3], b[3]) - max(a[1], b[1]))
    return 0.24 if wide and run > 1.0 else 0.21


def spots(low, high, step=VIA_STEP, limit=None):
    # via centres spread evenly between low and high
    count = max(1, int((high - low) / step + 1e-6) + 1)
    if limit is not None:
        count = min(count, limit)
    if count == 1:
        return [(low + high) / 2]
    pitch = (high - low) / (count - 1)
    return [low + k * pitch for k in range(count)]


# A poly resistor with its terminals listed along the current, turned to lie along x or left as
# drawn by the kit (terminals at the bottom and top).
class Bar(Resistor):
    def __init__(self, kind, params, nets, turn=True):
        super().__init__(kind, params, nets)
        self.rotation = db.DTrans.R270 if turn else db.DTrans.R0
        self.turn = turn

    def prepare(self, leaf):
        super().prepare(leaf)
        key = (lambda box: box.left) if self.turn else (lambda box: box.bottom)
        self.terminals = sorted(self.terminals, key=key)
        self.risers = []

    def pins(self, x, y):
        return [(net, box.moved(db.DVector(x, y))) for box, net in zip(self.terminals, self.nets)]


# Elements stacked upwards or side by side, drawn as one element of the row
class Group:
    def __init__(self, elements, gap=0.6, vertical=False):
        self.elements = elements
        self.gap = gap
        self.vertical = vertical

    def prepare(self, leaf):
        offset = 0.0
        for element in self.elements:
            element.prepare(leaf)
            element.ox, element.oy = (0.0, offset - element.bottom) if self.vertical else (offset, 0.0)
            offset += (element.top - element.bottom if self.vertical else element.width) + self.gap
        self.width = max(element.ox + element.width for element in self.elements)
        self.bottom = 0.0
        self.top = max(element.oy + element.top for element in self.elements)
        self.height = self.top

    def draw(self, leaf, x, y):
        self.risers = []
        for element in self.elements:
            element.draw(leaf, x + element.ox, y + element.oy)
            self.risers += [(element.ox + rx, element.oy + ry, net) for rx, ry, net in element.risers]

    def pins(self, x, y):
        return [pin for element in self.elements for pin in element_pins(element, x + element.ox, y + element.oy)]


# Empty room in a row, kept free for links
class Gap:
    def __init__(self, width):
        self.width = width
        self.height = self.bottom = self.top = 0.0
        self.risers = []

    def prepare(self, leaf):
        pass

    def draw(self, leaf, x, y):
        pass

    def pins(self, x, y):
        return []


def element_pins(element, x, y):
    if isinstance(element, Mos):
        return [(net, box.moved(db.DVector(x, y))) for box, net in zip(element.stripe_boxes, element.stripes)
                if net is not None]
    return element.pins(x, y)


# A row with Metal2 lines over it, given as (height above Activ, "net|net") from the bottom, or with
# a third item, the one element whose pins the line takes. A height may be a function, called once
# the elements are sized. A stripe whose line crosses it is tied to it by Via1; "^net" sends a
# stripe up to the channel above, and a stripe with no line drops to the channel below.
class LineRow(Row):
    def __init__(self, well, elements, lines=(), gap=ROW_GAP, tap_net=None, align=0.0):
        super().__init__(well, elements, gap=gap, tap_net=tap_net)
        self.lines = [(line[0], line[1].split("|"), line[2] if len(line) > 2 else None) for line in lines]
        self.align = align

    def prepare(self, leaf):
        super().prepare(leaf)
        self.lines = [(y() if callable(y) else y, nets, owner) for y, nets, owner in self.lines]

    def draw(self, leaf):
        for element in self.elements:
            element.draw(leaf, element.x, self.y)
            for x, y, net in element.risers:
                # a gate bar under a line of its net meets it through Via1 instead of rising
                x = element.x + x
                bar = y - (BAR_METAL[1] - BAR_METAL[0]) / 2
                line = next((height for height, nets, _ in self.lines if net in nets and abs(height - bar) < 0.06), None)
                if line is None:
                    self.risers.append((x, y, net))
                    continue
                leaf.via1(x, self.y + bar)
                leaf.rect(METAL1, x - 0.18, self.y + y - (BAR_METAL[1] - BAR_METAL[0]), x + 0.18, self.y + y)
                leaf.line_points.setdefault((leaf.stack.index(self), line, net), []).extend([x - 0.15, x + 0.15])
            for net, box in element_pins(element, element.x, self.y):
                leaf.attach(self, net, box, element)
        self.draw_tap(leaf)


class TightChannel(Channel):
    def __init__(self, tracks, space=0.3, margin=0.45):
        super().__init__(tracks)
        self.space = space
        self.margin = margin

    def place(self, y, track_width):
        self.bottom = y
        self.y = {}
        self.width = {}
        edge = y + self.margin
        for nets in self.tracks:
            width = max(track_width(net) for net in nets)
            for net in nets:
                self.y[net] = edge + width / 2
                self.width[net] = width
            edge += width + self.space
        self.top = edge - self.space + self.margin if self.tracks else y
        if isinstance(self.above, Row) and self.above.tap:
            self.tap_net = self.above.tap_net

    def draw(self, leaf):
        # the tap's track ends with its row, so it adds nothing to the leaf's width
        if self.tap_net is None:
            super().draw(leaf)
            return
        row = self.above
        ends = row.x_start, row.x_end
        row.x_start, row.x_end = ends[0] + 0.3, ends[1] - 0.3
        super().draw(leaf)
        row.x_start, row.x_end = ends


class PackedLeaf(Leaf):
    def __init__(self, name, ports, wide=(), links=None):
        super().__init__(name, ports, wide)
        self.link_count = links or {}
        self.metal = {METAL2: [], METAL3: []}
        self.line_points = {}
        self.via2_spots = []

    def track_width(self, net):
        return DRIVER_WIDE if net in self.wide else LINE

    def wire(self, layer, x1, y1, x2, y2, net):
        self.rect(layer, x1, y1, x2, y2)
        self.metal[layer].append(((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)), net))

    def build(self, stack):
        self.stack = stack
        for row in self.rows():
            row.prepare(self)
        self.place_rows([], ())
        for row in self.rows():
            row.shift(snap(row.align - row.x_start))
        for row in self.rows():
            row.draw(self)
        for index, row in enumerate(self.stack):
            if isinstance(row, Row):
                above = self.stack[index + 1]
                for x, y, net in row.risers:
                    self.riser(x, row.y + y, above.track_y(net, x), net == above.tap_net)
        self.link_all()
        self.draw_lines()
        for channel in self.channels():
            channel.draw(self)
            for net, y in channel.track_nets():
                x1, x2 = channel.extent[net]
                half = channel.width.get(net, TRACK) / 2
                self.metal[METAL2].append(((x1, y - half, x2, y + half), net))
        self.fill_notches()
        self.check()
        self.draw_labels()

    # pins

    def attach(self, row, net, box, element):
        index = self.stack.index(row)
        up = net.startswith("^")
        net = net.lstrip("^")
        if not up:
            for y, nets, owner in row.lines:
                if net not in nets or owner not in (None, element):
                    continue
                line_y = row.y + y
                half = self.track_width(net) / 2
                low, high = max(box.bottom, line_y - half) + EDGE, min(box.top, line_y + half) - EDGE
                if low > high + 1e-6:
                    continue
                self.via_field(box, low, high, net)
                self.line_points.setdefault((index, y, net), []).extend([box.left, box.right])
                return
            if any(net in nets for _, nets, _ in row.lines):
                raise RuntimeError(f"{self.name}: no line of {net} crosses its pin at {box}")
        x = snap(box.center().x)
        if up:
            channel = self.stack[index + 1]
            y = box.top - 0.35
            track_y = channel.track_y(net, x)
            self.stack_via(x, y, net)
            self.wire(METAL3, x - PAD / 2, y - PAD / 2, x + PAD / 2, track_y + PAD / 2, net)
        else:
            channel = self.stack[index - 1]
            y = box.bottom + DROP_Y if box.height() > 0.8 else box.center().y
            track_y = channel.track_y(net, x)
            self.stack_via(x, y, net)
            self.wire(METAL3, x - PAD / 2, track_y - PAD / 2, x + PAD / 2, y + PAD / 2, net)

        # Stripes from above and below may land side by side on one track; the later one shares
        # the other's via, and the notch between their Metal3 is filled later.
        self.via2_once(x, track_y)

    def via2_once(self, x, y):
        # a Via2 where another of the same net already stands nearby is left out
        x, y = snap(x), snap(y)
        if all(abs(x - other_x) > VIA + 0.22 or abs(y - other_y) > VIA + 0.22 for other_x, other_y in self.via2_spots):
            self.via2(x, y)
            self.via2_spots.append((x, y))

    def stack_via(self, x, y, net):
        self.square(METAL1, x, y, PAD)
        self.via1(x, y)
        self.wire(METAL2, x - PAD / 2, y - 0.3, x + PAD / 2, y + 0.3, net)
        self.via2_once(x, y)

    def via_field(self, box, low, high, net):
        # Via1 between the pin's Metal1 and its line, with a pad where the pin is narrower than a via
        if box.width() > 1.0:
            xs = spots(box.left + EDGE, box.right - EDGE)
        else:
            xs = [box.center().x]
        ys = spots(low, high, limit=4)
        for x in xs:
            for y in ys:
                self.via1(x, y)
        if box.width() < PAD:
            x = snap(box.center().x)
            self.rect(METAL1, x - PAD / 2, min(ys) - EDGE, x + PAD / 2, max(ys) + EDGE)

    # links between the lines and tracks of one net

    def anchors(self, net):
        found = []
        for (index, y, name), points in self.line_points.items():
            if name == net:
                row = self.stack[index]
                others = [other for (other_index, other_y, other), _ in self.line_points.items()
                          if (other_index, other_y) == (index, y) and other != net]
                others = [self.line_points[(index, y, other)] for other in others]
                found.append({"y": row.y + y, "width": self.track_width(net), "points": points, "others": others})
        for channel in self.channels():
            for name, y in channel.track_nets():
                if name != net:
                    continue
                points = channel.points.setdefault(net, [])
                if net == channel.tap_net:
                    span = [channel.above.x_start, channel.above.x_end]
                    found.append({"y": y, "width": TRACK, "points": points, "span": span, "others": []})
                else:
                    track = next(nets for nets in channel.tracks if net in nets)
                    others = [channel.points.setdefault(other, []) for other in track if other != net]
                    found.append({"y": y, "width": channel.width[net], "points": points, "others": others})
        return sorted(found, key=lambda anchor: anchor["y"])

    def extent(self, anchor):
        xs = anchor["points"] + anchor.get("span", [])
        return min(xs), max(xs)

    def link_all(self):
        nets = sorted({net for (_, _, net) in self.line_points} |
                      {net for channel in self.channels() for net, _ in channel.track_nets()})
        found = {}
        pairs = []
        for net in nets:
            found[net] = [anchor for anchor in self.anchors(net) if anchor["points"] or anchor.get("span")]
            for lower, upper in zip(found[net], found[net][1:]):
                (a1, a2), (b1, b2) = self.extent(lower), self.extent(upper)
                room = min(a2, b2) - max(a1, b1)
                pairs.append((room if room > -0.5 else 100.0 - room, net, lower, upper))

        # the links with the least room go first, and those that must stretch a line last
        group = {}

        def root(anchor):
            key = id(anchor)
            while group.get(key, key) != key:
                key = group[key]
            return key

        for _, net, lower, upper in sorted(pairs, key=lambda pair: (pair[0], pair[1])):
            if self.link(net, lower, upper):
                group[root(upper)] = root(lower)

        # join what is still apart, the nearest pair that has room first
        for net in nets:
            anchors = found[net]
            while len({root(anchor) for anchor in anchors}) > 1:
                options = []
                for i, first in enumerate(anchors):
                    for second in anchors[i + 1:]:
                        if root(first) == root(second):
                            continue
                        (a1, a2), (b1, b2) = self.extent(first), self.extent(second)
                        gap = max(0.0, max(a1, b1) - min(a2, b2))
                        options.append((abs(first["y"] - second["y"]) + gap, first, second))
                for _, first, second in sorted(options, key=lambda option: option[0]):
                    lower, upper = sorted((first, second), key=lambda anchor: anchor["y"])
                    if self.link(net, lower, upper):
                        group[root(upper)] = root(lower)
                        break
                else:
                    raise RuntimeError(f"{self.name}: no room to join the lines and tracks of {net}")

    def link(self, net, lower, upper):
        # place every link of the pair, or none
        wide = net in self.wide
        width = WIDE_LINK if wide else LINK
        count = self.link_count.get(net, 4 if wide else 1)
        (a1, a2), (b1, b2) = self.extent(lower), self.extent(upper)
        low, high = max(a1, b1), min(a2, b2)
        if low > high:
            low, high = high, low
        else:
            low, high = low + width / 2, high - width / 2
            if low > high:
                low = high = (low + high) / 2
        y1 = lower["y"] - lower["width"] / 2
        y2 = upper["y"] + upper["width"] / 2
        saved = list(lower["points"]), list(upper["points"])
        placed = []
        for k in range(count):
            target = low + (k + 0.5) * (high - low) / count
            x = self.free_column(net, target, low, high, width, y1, y2, (lower, upper))

            # failing that, anywhere under both anchors and the lines stretch to it
            if x is None:
                x = self.free_column(net, target, min(a1, b1) - 2.0, max(a2, b2) + 2.0, width, y1, y2,
                                     (lower, upper))
            if x is None:
                lower["points"][:], upper["points"][:] = saved
                return False
            placed.append(x)
            for anchor in (lower, upper):
                anchor["points"].extend([x - width / 2, x + width / 2])
        for x in placed:
            self.wire(METAL3, x - width / 2, y1, x + width / 2, y2, net)
            columns = spots(x - width / 2 + EDGE, x + width / 2 - EDGE)
            for anchor in (lower, upper):
                half = anchor["width"] / 2
                for cx in columns:
                    for cy in spots(anchor["y"] - half + EDGE, anchor["y"] + half - EDGE, limit=4):
                        self.via2_once(cx, cy)
        return True

    def stretch_clear(self, net, anchor, x1, x2):
        # a line may stretch to a link only where no other net shares its height
        start, end = self.extent(anchor)
        start, end = min(start, x1) - 0.1, max(end, x2) + 0.1
        if any(points and max(points) + 0.1 + 0.3 > start and min(points) - 0.1 - 0.3 < end
               for points in anchor["others"]):
            return False
        half = anchor["width"] / 2
        box = (start, anchor["y"] - half, end, anchor["y"] + half)
        return not any(other != net and overlaps(box, shape, rule_space(box, shape) + 0.01)
                       for shape, other in self.metal[METAL2])

    def free_column(self, net, target, low, high, width, y1, y2, anchors):
        step = 0.05
        for k in range(0, 2000):
            for x in (target + k * step, target - k * step):
                if x < low - 1e-6 or x > high + 1e-6:
                    continue
                x = snap(x)
                box = (x - width / 2, y1, x + width / 2, y2)
                if any(other != net and overlaps(box, shape, rule_space(box, shape) + 0.01)
                       for shape, other in self.metal[METAL3]):
                    continue
                if all(self.stretch_clear(net, anchor, x - width / 2, x + width / 2) for anchor in anchors):
                    return x
            if target + k * step > high and target - k * step < low:
                return None
        return None

    def draw_lines(self):
        for (index, y, net), points in self.line_points.items():
            row = self.stack[index]
            half = self.track_width(net) / 2
            x1, x2 = min(points) - 0.1, max(points) + 0.1
            self.wire(METAL2, x1, row.y + y - half, x2, row.y + y + half, net)

    def fill_notches(self):
        # close the gaps narrower than the spacing rule between shapes of one net
        for layer in (METAL2, METAL3):
            shapes = sorted(self.metal[layer], key=lambda item: item[0][0])
            fills = []
            for i, (box, net) in enumerate(shapes):
                for other, other_net in shapes[i + 1:]:
                    if other[0] > box[2] + SPACE:
                        break
                    if net != other_net or not overlaps(box, other, SPACE) or overlaps(box, other, 0.0):
                        continue
                    if box[0] < other[2] and other[0] < box[2]:
                        fill = (max(box[0], other[0]), min(box[3], other[3]), min(box[2], other[2]), max(box[1], other[1]))
                    elif box[1] < other[3] and other[1] < box[3]:
                        fill = (min(box[2], other[2]), max(box[1], other[1]), max(box[0], other[0]), min(box[3], other[3]))
                    else:
                        fill = (min(box[0], other[0]), min(box[1], other[1]), max(box[2], other[2]), max(box[3], other[3]))
                    fills.append((fill, net))
            for fill, net in fills:
                self.wire(layer, *fill, net)

    def check(self):
        # different nets on one metal must keep the spacing rule
        for layer, shapes in self.metal.items():
            ordered = sorted(shapes, key=lambda item: item[0][0])
            for i, (box, net) in enumerate(ordered):
                for other, other_net in ordered[i + 1:]:
                    if other[0] > box[2] + SPACE:
                        break
                    if net != other_net and overlaps(box, other, rule_space(box, other) - 0.001):
                        raise RuntimeError(f"{self.name}: {net} and {other_net} too close on layer {layer}: "
                                           f"{[round(v, 3) for v in box]} {[round(v, 3) for v in other]}")

    def draw_labels(self):
        for port in self.ports:
            candidates = [(self.stack[index].y + y, points) for (index, y, net), points in self.line_points.items()
                          if net == port]
            for channel in self.channels():
                for net, y in channel.track_nets():
                    if net == port and net != channel.tap_net:
                        candidates.append((y, list(channel.extent[net])))
            if not candidates:
                raise RuntimeError(f"{self.name}: port {port} has no line or track")
            y, points = candidates[0]
            self.label(METAL2, port, (min(points) + max(points)) / 2, y)


def drive_plan():
    # 55 cascoded units, mirrored about the replica's DRV0 unit B: main units a, b and c of the
    # three segments spread evenly, the replica's units A and C next to each other in each half
    counts = {"a": 10, "c": 10, "b": 5}
    done = dict.fromkeys(counts, 0)
    half = []
    for _ in range(sum(counts.values())):
        letter = min(counts, key=lambda segment: ((done[segment] + 0.5) / counts[segment], "acb".index(segment)))
        done[letter] += 1
        half.append(letter)
    half[12:12] = ["C", "A"]
    return half + ["B"] + half[::-1]


MID = {"a": "src_a", "b": "src_b", "c": "src_c", "A": "rep_a", "B": "rep_b", "C": "rep_c"}
CASCODE_GATE = {"a": "PCAS", "b": "cas0", "c": "cas1", "A": "PCAS", "B": "cas0", "C": "cas1"}


def level(group, index):
    # height of a line through the terminals of one level of a stacked group; in a level of several
    # resistors the last, which has the shortest terminals, sets it
    element = group.elements[index]
    first = element.elements[-1] if isinstance(element, Group) else element
    return element.oy + first.terminals[0].center().y


def slvs_tx_driver():
    leaf = PackedLeaf("slvs_tx_driver",
                      ["VDD", "VSS", "PBIAS", "PCAS", "DP", "DN", "DRV0", "DRV1", "NGATE", "VCMS", "TXP", "TXN"],
                      wide=["top", "TXP", "TXN", "low", "sink", "VDD", "VSS"],
                      links={"low": 2, "VDD": 3, "VSS": 3, "src_a": 3, "src_b": 3, "src_c": 3})
    plan = drive_plan()

    # sink: 60 main fingers of 20 um, the replica's 6 as a slice in the middle, a dummy at each end
    stripes = ["VSS", "VSS"]
    for drain in range(33):
        stripes += ["rep_sink" if 15 <= drain <= 17 else "sink", "VSS"]
    stripes.append("VSS")
    sink = Mos("nmos", 20.0, 0.3, stripes, ["VSS"] + ["NGATE"] * 66 + ["VSS"], ties=(0, 68))

    # sink degeneration between low and sink, then the replica's load and degeneration
    rppd = {"w": "20u", "b": "0"}
    degeneration = [Bar("rppd", dict(rppd, l="4.35u"), ["deg1", "low"]), Bar("rppd", dict(rppd, l="6.65u"), ["low", "sink"])]
    rsil = {"w": f"{REPLICA_RSIL_WIDTH}u", "l": "33u", "b": "0"}
    rhigh = {"w": f"{REPLICA_RHIGH_WIDTH}u", "l": "0.96u", "b": "0"}
    replica_rppd = {"w": "2u", "b": "0"}
    load = Group([
        Bar("rsil", rsil, ["rep_nm", "rep_n"]),
        Bar("rsil", rsil, ["rep_pm", "rep_p"]),
        Group([Bar("rhigh", rhigh, ["rep_pm", "VCMS"]),
               Bar("rhigh", rhigh, ["VCMS", "rep_nm"]),
               Bar("rppd", dict(replica_rppd, l="6.65u"), ["rep_sink", "rep_low"]),
               Bar("rppd", dict(replica_rppd, l="4.35u"), ["rep_low", "rep_deg1"])]),
    ], vertical=True)

    # H-bridge: upper switches share the top node, lower switches mirrored outside them
    lower_p = Mos("nmos", 5.0, 0.13, ["low" if k % 2 == 0 else "TXP" for k in range(21)], ["DN"] * 20)
    upper = Mos("nmos", 5.0, 0.13,
                ["^top" if k % 2 == 0 else ("TXP" if k < 24 else "TXN") for k in range(49)],
                ["DP"] * 24 + ["DN"] * 24)
    lower_n = Mos("nmos", 5.0, 0.13, ["low" if k % 2 == 0 else "TXN" for k in range(21)], ["DP"] * 20)

    # degeneration switches on one diffusion: DRV0 to deg1, then DRV1 and drv3 straight to low
    stripes = ["deg1" if k % 2 else "sink" for k in range(11)] + ["low" if k % 2 else "sink" for k in range(1, 41)]
    switches = Mos("nmos", 5.0, 0.13, stripes, ["DRV0"] * 10 + ["DRV1"] * 10 + ["drv3"] * 30)

    # replica switches and degeneration switches
    replica_upper = Mos("nmos", 6.0, 0.13, ["rep_p", "rep_top", "rep_p"], ["VDD", "VDD"])
    replica_lower = Mos("nmos", 5.0, 0.13, ["rep_n", "rep_low", "rep_n"], ["VDD", "VDD"])
    replica_switches = Mos("nmos", 5.0, 0.13, ["rep_deg1", "rep_sink", "rep_low", "rep_sink", "rep_low", "rep_sink"],
                           ["DRV0", "DRV1", "drv3", "drv3", "drv3"])

    # segment select and DRV 3 decode
    select_n = Mos("nmos", 1.0, 0.13, ["^cas0", "^PCAS", "^cas1"], ["DRV0", "DRV1"])
    decode_n = Mos("nmos", 1.0, 0.13, ["^and_n", None, "VSS", "^drv3"], ["DRV0", "DRV1", "and_n"])
    logic_p = [Mos("pmos", 1.0, 0.13, ["cas0", "VDD", "and_n"], ["DRV0", "DRV0"]),
               Mos("pmos", 1.0, 0.13, ["and_n", "VDD", "cas1"], ["DRV1", "DRV1"]),
               Mos("pmos", 2.0, 0.13, ["VDD", "drv3"], ["and_n"])]

    # cascodes: runs of main units share their top stripes, replica units stand apart
    dummy = Mos("pmos", 6.0, 0.3, ["VDD"] * 3, ["VDD"] * 2, ties=(0, 2))
    cascodes = [dummy]
    start = 0
    for index in range(1, len(plan) + 1):
        if index < len(plan) and plan[index].islower() == plan[start].islower():
            continue
        group = plan[start:index]
        drain = "top" if group[0].islower() else "rep_top"
        stripes = [drain]
        gates = []
        for letter in group:
            stripes += [MID[letter], drain]
            gates += [CASCODE_GATE[letter]] * 2
        cascodes.append(Mos("pmos", 6.0, 0.3, stripes, gates))
        start = index
    cascodes.append(Mos("pmos", 6.0, 0.3, ["VDD"] * 3, ["VDD"] * 2, ties=(0, 2)))

    # sources: every unit on one diffusion between shared VDD stripes, a dummy finger at each end
    stripes = ["VDD", "VDD"]
    for letter in plan:
        stripes += [MID[letter], "VDD"]
    stripes.append("VDD")
    fingers = 2 * len(plan)
    source = Mos("pmos", 6.0, 0.5, stripes, ["VDD"] + ["PBIAS"] * fingers + ["VDD"], ties=(0, fingers + 2))

    mids = ["src_a", "src_b", "src_c", "rep_a", "rep_b", "rep_c"]
    leaf.build([
        TightChannel([]),
        LineRow("nmos", [sink] + degeneration + [load], lines=[
            (lambda: level(load, 0), "rep_nm|rep_n", load), (lambda: level(load, 1), "rep_pm|rep_p", load),
            (lambda: level(load, 2), "rep_pm|VCMS|rep_nm|rep_sink|rep_low|rep_deg1", load),
            (5.0, "VSS"), (8.0, "low"), (10.5, "rep_sink"), (12.5, "deg1"), (15.5, "sink")]),
        TightChannel(["NGATE"]),

        # The bridge row ends with the cascode row above, so the decode NMOS stand under the PMOS.
        LineRow("nmos", [lower_p, upper, lower_n, switches, replica_lower, replica_switches, replica_upper,
                         select_n, decode_n], lines=[
            (0.55, "TXP|TXN|sink|rep_low|rep_p"), (2.85, "low|rep_n|rep_sink"), (4.5, "deg1|rep_deg1"), (5.55, "rep_top")],
            align=5.3),
        TightChannel(["top", "DP|DRV1", "DN|DRV0", "drv3", "and_n", "cas0", "cas1", "PCAS"]),
        LineRow("pmos", cascodes + [Gap(1.0), logic_p[0], Gap(0.6), logic_p[1], Gap(0.6), logic_p[2]],
                lines=[(0.95 + 0.65 * k, net) for k, net in enumerate(mids)] +
                      [(5.0, "rep_top"), (0.8, "cas0|and_n|cas1|drv3"), (1.41, "DRV0|DRV1"), (2.41, "and_n")]),
        TightChannel(["PCAS", "cas0", "cas1"]),
        LineRow("pmos", [source], lines=[(0.22 + 0.65 * k, net) for k, net in enumerate(mids)] + [(5.2, "VDD")]),
        TightChannel(["PBIAS"]),
    ])
    return leaf


def slvs_cmfb_ota():
    leaf = Leaf("slvs_cmfb_ota", ["VDD", "VSS", "PBIAS", "VCMS", "VREF", "NGATE"])

    # mirror load, one finger each, a dummy at each end
    load = Mos("nmos", 6.0, 4.0, ["mirror", "VSS", "NGATE"], ["mirror", "mirror"])
    nmos_dummies = [Mos("nmos", 6.0, 4.0, ["VSS", "VSS"], ["VSS"], ties=(side,)) for side in (0, 1)]

    # input pair: two rows of two-finger units, ABBA ABBA below and BAAB BAAB above, sources shared
    pairs = []
    for plan in ("ABBAABBA", "BAABBAAB"):
        stripes = ["tail"]
        gates = []
        for letter in plan:
            drain, gate = {"A": ("mirror", "VCMS"), "B": ("NGATE", "VREF")}[letter]
            stripes += [drain, "tail"]
            gates += [gate, gate]
        pairs.append(Mos("pmos", 4.0, 2.0, stripes, gates))
    pmos_dummies = [Mos("pmos", 4.0, 2.0, ["VDD"] * 3, ["VDD"] * 2, ties=(0, 2)) for _ in range(4)]
    tail = Mos("pmos", 3.0, 0.5, ["VDD", "tail"], ["PBIAS"])

    leaf.build([
        Channel(["mirror", "NGATE"]),
        Row("nmos", [nmos_dummies[0], load, nmos_dummies[1]]),
        Channel(["mirror", "tail", "NGATE"]),
        Row("pmos", [tail, pmos_dummies[0], pairs[0], pmos_dummies[1]]),
        Channel(["PBIAS", "VCMS", "VREF", "tail", "mirror", "NGATE"]),
        Row("pmos", [pmos_dummies[2], pairs[1], pmos_dummies[3]]),
        Channel(["VCMS", "VREF"]),
    ], trunks=["VSS", "VDD", "mirror", "NGATE", "tail", "PBIAS", "VCMS", "VREF"])

    # 7.8 pF over the rows, its bottom plate dropped to the VSS trunk
    rows = leaf.top.dbbox()
    mim = Canopy(72.0, "NGATE", "VSS", rows.left + Canopy.EDGE, rows.bottom + Canopy.EDGE)
    mim.draw(leaf)
    for y in track_ys(leaf, "VSS"):
        leaf.via_stack("Metal3", "Metal5", leaf.trunk_x["VSS"], y)

    # top plate to NGATE through a tower just below the plate, next to the lowest NGATE track
    tower_y = mim.plate().bottom - ISLAND_SPACE - ISLAND
    x = tower(leaf, "NGATE", tower_y)
    leaf.rect(TOPMETAL1, x - TOWER_PAD, tower_y - TOWER_PAD, x + TOWER_PAD, mim.top_plate().bottom + 1.0)
    print(f"slvs_cmfb_ota: rows {rows.width():.2f} x {rows.height():.2f} um under the MIM")
    return leaf


def slvs_bias():
    leaf = Leaf("slvs_bias", ["VDD", "VSS", "IBIAS", "PBIAS", "PCAS", "VREF"])

    # PCAS sink and its diode as two-finger units in ABBA order, a dummy at each end
    stripes = ["VSS"]
    for letter in "ABBA":
        stripes += [{"A": "pcas_ref", "B": "PCAS"}[letter], "VSS"]
    sink = Mos("nmos", 10.0, 1.0, stripes, ["pcas_ref"] * 8)
    dummies = [Mos("nmos", 10.0, 1.0, ["VSS", "VSS"], ["VSS"], ties=(side,)) for side in (0, 1)]

    # unit copies and their cascodes as the bridge's units, a dummy unit where a cascode is missing
    dummy = ("VDD", "VDD", "VDD")
    source = units("pmos", 6.0, 0.5, "DIPRD", {"D": dummy, "I": ("VDD", "IBIAS", "diode_mid"),
                                             "P": ("VDD", "PBIAS", "pcas_ref"), "R": ("VDD", "PBIAS", "vref_mid")})
    cascode = units("pmos", 6.0, 0.3, "DIDRD", {"D": dummy, "I": ("diode_mid", "PCAS", "IBIAS"),
                                              "R": ("vref_mid", "PCAS", "VREF")})
    weak_diode = Mos("pmos", 2.0, 0.5, ["VDD", "PCAS"], ["PCAS"])

    # filter and reference resistors
    filter_resistor = Resistor("rppd", {"w": "0.5u", "l": f"{FILTER_SEGMENT}u", "b": "2"}, ["IBIAS", "PBIAS"])
    reference_resistor = Resistor("rppd", {"w": "1u", "l": "15.5u", "b": "0"}, ["VREF", "VSS"])

    leaf.build([
        Channel(["VREF", "VSS"]),
        Row(None, [reference_resistor]),
        Channel(["pcas_ref", "PCAS"]),
        Row("nmos", [dummies[0], sink, dummies[1]]),
        Channel(["pcas_ref", "diode_mid", "vref_mid", "PCAS"]),
        Row("pmos", source + [weak_diode], pitch=2.7),
        Channel(["IBIAS", "PBIAS", "PCAS", "diode_mid", "vref_mid", "VREF"]),
        Row("pmos", cascode, pitch=2.7),
        Channel(["PCAS", "IBIAS", "PBIAS"]),
        Row(None, [filter_resistor]),
    ], trunks=["VSS", "VDD", "pcas_ref", "diode_mid", "vref_mid", "IBIAS", "PBIAS", "PCAS", "VREF"])

    # the three MIMs side by side over the rows: PBIAS's and PCAS's share one VDD plate, VREF's has its own on VSS
    rows = leaf.top.dbbox()
    x, y = rows.left + Canopy.EDGE, rows.bottom + Canopy.EDGE
    pbias = Canopy(64.0, "PBIAS", "VDD", x, y)
    pcas = Canopy(26.0, "PCAS", "VDD", pbias.top_plate().right + TOP_SPACE + Canopy.OVERHANG, y)
    vref = Canopy(52.0, "VREF", "VSS", pcas.plate().right + PLATE_SPACE + Canopy.EDGE, y)
    for mim in (pbias, pcas, vref):
        mim.draw(leaf)
    leaf.rect(METAL5, pbias.plate().right - 0.1, pcas.plate().bottom, pcas.plate().left + 0.1, pcas.plate().top)

    # VDD drops onto the shared plate where it reaches the trunk, VSS runs in Metal4 to the VREF plate
    vdd_y = track_ys(leaf, "VDD")[0]
    if vdd_y + ISLAND > pcas.plate().top:
        raise RuntimeError("slvs_bias: the VDD track is clear of its plate")
    leaf.via_stack("Metal3", "Metal5", leaf.trunk_x["VDD"], vdd_y)
    vss_y = track_ys(leaf, "VSS")[0]
    plate_x = vref.plate().left + 1.5
    leaf.via_stack("Metal3", "Metal4", leaf.trunk_x["VSS"], vss_y)
    leaf.rect(METAL4, leaf.trunk_x["VSS"] - 0.35, vss_y - 0.3, plate_x + 0.35, vss_y + 0.3)
    leaf.via_stack("Metal4", "Metal5", plate_x, vss_y)

    # The top plates reach their trunks in the room above PCAS's MIM, one tower above the other,
    # so that no two TopMetal1 nets come within 1.64 um.
    pcas_y = pcas.plate().top + ISLAND_SPACE + ISLAND
    pbias_y = pcas_y + 2 * TOWER_PAD + TOP_SPACE
    vref_y = pbias_y + 2 * TOWER_PAD + TOP_SPACE
    x = tower(leaf, "PCAS", pcas_y)
    leaf.rect(TOPMETAL1, x - TOWER_PAD, pcas.top_plate().top - 1.0, x + TOWER_PAD, pcas_y + TOWER_PAD)
    x = tower(leaf, "PBIAS", pbias_y)
    leaf.rect(TOPMETAL1, pbias.top_plate().right - 1.0, pbias_y - TOWER_PAD, x + TOWER_PAD, pbias_y + TOWER_PAD)
    x = tower(leaf, "VREF", vref_y)
    leaf.rect(TOPMETAL1, x - TOWER_PAD, vref_y - TOWER_PAD, vref.top_plate().left + 1.0, vref_y + TOWER_PAD)
    print(f"slvs_bias: rows {rows.width():.2f} x {rows.height():.2f} um under the MIMs")
    return leaf


def slvs_tx_predriver():
    leaf = Leaf("slvs_tx_predriver", ["VDD", "VSS", "TXD", "DP", "DN"])

    # inverters from the left: DP's last stage, its chain, the input, DN's chain, DN's last stage
    # Each entry is output, input, then finger width and fingers of the PMOS and of the NMOS.
    stages = [
        ("DP", "dp2", 4.0, 12, 2.0, 8),
        ("dp2", "dp1", 4.0, 4, 2.0, 4),
        ("dp1", "txd_b", 2.5, 4, 2.0, 2),
        ("txd_b", "TXD", 2.0, 2, 1.0, 2),
        ("dn1", "txd_b", 4.0, 2, 2.0, 2),
        ("DN", "dn1", 4.0, 12, 2.0, 8),
    ]
    pmos, nmos = [], []
    for output, gate, p_width, p_fingers, n_width, n_fingers in stages:
        pmos.append(Mos("pmos", p_width, 0.13, ["VDD", output] * (p_fingers // 2) + ["VDD"], [gate] * p_fingers))
        nmos.append(Mos("nmos", n_width, 0.13, ["VSS", output] * (n_fingers // 2) + ["VSS"], [gate] * n_fingers))

    # DP's chain has its trunks on the left and DN's on the right, so the last stages and their outputs are
    # mirror images, and nets of the two sides share a track end to end.
    # TXD is kept off the tracks and trunk next to txd_b, because the two swing at once in opposite directions.
    leaf.build([
        Channel(["DP|DN", "dp2|dn1", "dp1|txd_b"]),
        Row("nmos", nmos),
        Channel(["DP|DN", "txd_b", "dp2|dn1", "dp1|TXD"]),
        Row("pmos", pmos),
        Channel(["txd_b", "dp2|dn1", "dp1|TXD"]),
    ], trunks=["DN", "txd_b", "dn1", "TXD"], left=["DP", "dp2", "dp1"])
    return leaf


LEAVES = {
    "slvs_tx_driver": slvs_tx_driver,
    "slvs_cmfb_ota": slvs_cmfb_ota,
    "slvs_bias": slvs_bias,
    "slvs_tx_predriver": slvs_tx_predriver,
}


def draw_leaves(script, leaves, arguments):
    if len(arguments) < 1:
        sys.exit(f"usage: {script}.py OUTPUT_FOLDER [LEAF ...]")
    folder = arguments[0]
    names = arguments[1:] or list(leaves)
    unknown = [name for name in names if name not in leaves]
    if unknown:
        sys.exit(f"{script}: unknown leaf {' '.join(unknown)}")
    for name in names:
        print(f"{script}: drawing {name}")
        leaves[name]().write(folder)


def main():
    draw_leaves("slvs_tx_layout", LEAVES, sys.argv[1:])


if __name__ == "__main__":
    main()
