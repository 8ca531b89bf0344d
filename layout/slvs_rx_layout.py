# Receiver leaf layouts

import sys

from slvs_tx_layout import METAL1, METAL2, METAL5, TOPMETAL1, Channel, Leaf, Mos, Row, db, draw_leaves, unique_boxes

POLYRES = (128, 0)

# termination: each leg is an rsil section in series with an rhigh section, and a MIM on the centre tap
RSIL_WIDTH = 10.0
RSIL_LENGTH = 33.0
RHIGH_WIDTH = 64.0
RHIGH_LENGTH = 0.96
CTAP_MIM = 36.0

# termination spacing: rhigh implants to the centre line, strap height, strap to rsil
AXIS_CLEARANCE = 0.6
STRAP = 2.6
STRAP_GAP = 1.0

# vias along a terminal, 0.4 mA each
VIA_PITCH = 0.5
VIA_MARGIN = 0.35
TERMINAL_METAL = 1.1
PIN_METAL = 2.5

# centre tap column between the rhigh sections and the MIM
TAP_OFFSET = 2.0
TAP_GAP = 1.5
TAP_LENGTH = 10.0
TOWER_OFFSET = 2.5
MIM_OFFSET = 4.5


# A leaf seen through a flip, so that one leg drawn once comes out twice
class Mirrored:
    def __init__(self, leaf, flip):
        self.leaf = leaf
        self.flip = flip

    def rect(self, layer, x1, y1, x2, y2):
        box = self.flip * db.DBox(x1, y1, x2, y2)
        self.leaf.rect(layer, box.left, box.bottom, box.right, box.top)

    def via1(self, x, y):
        point = self.flip * db.DPoint(x, y)
        self.leaf.via1(point.x, point.y)

    def place(self, cell, trans):
        placed = self.flip * trans
        rotation = db.DTrans(placed.angle, placed.is_mirror(), db.DVector())
        self.leaf.place(cell, placed.disp.x, placed.disp.y, rotation)

    def point(self, x, y):
        return self.flip * db.DPoint(x, y)


def via_column(canvas, x, y1, y2):
    count = int((y2 - y1 - 2 * VIA_MARGIN) / VIA_PITCH) + 1
    step = (y2 - y1 - 2 * VIA_MARGIN) / max(count - 1, 1)
    for k in range(count):
        canvas.via1(x, y1 + VIA_MARGIN + k * step)
    return count


def via_row(canvas, y, x1, x2):
    count = int((x2 - x1 - 2 * VIA_MARGIN) / (2 * VIA_PITCH)) + 1
    step = (x2 - x1 - 2 * VIA_MARGIN) / max(count - 1, 1)
    for k in range(count):
        canvas.via1(x1 + VIA_MARGIN + k * step, y)
    return count


def termination_leg(leaf, flip, rsil, rhigh, pin):
    # Draw one leg below the centre line. The other leg is the same drawing flipped about it.
    canvas = Mirrored(leaf, flip)

    # place the rhigh section under the centre line, its upper terminal on the centre tap
    terminals = sorted(unique_boxes(rhigh, METAL1), key=lambda box: box.bottom)
    rhigh_y = rhigh_offset(rhigh)
    canvas.place(rhigh, db.DTrans(db.DVector(0, rhigh_y)))
    lower = terminals[0].moved(db.DVector(0, rhigh_y))

    # strap the lower terminal in Metal1 and Metal2 with two rows of vias
    strap_bottom = lower.top - STRAP
    canvas.rect(METAL1, lower.left, strap_bottom, lower.right, lower.top)
    canvas.rect(METAL2, lower.left, strap_bottom, lower.right, lower.top)
    for offset in (0.6, 1.3):
        via_row(canvas, strap_bottom + offset, lower.left, lower.right)

    # lay the rsil section along x under the strap, the pin at its left end
    turn = db.DTrans(db.DTrans.R90)
    body = turn * unique_boxes(rsil, POLYRES)[0]
    shift = db.DVector(-body.left, strap_bottom - STRAP_GAP - body.top)
    canvas.place(rsil, db.DTrans(db.DTrans.R90, shift))
    ends = sorted(((turn * box).moved(shift) for box in unique_boxes(rsil, METAL1)), key=lambda box: box.left)

    # widen the pin end in Metal1 and bring it up to the Metal2 pin
    left = ends[0]
    canvas.rect(METAL1, left.left - TERMINAL_METAL, left.bottom, left.right, left.top)
    vias = via_column(canvas, left.left - TERMINAL_METAL / 2, left.bottom, left.top)
    canvas.rect(METAL2, left.left - PIN_METAL, left.bottom, left.right, left.top)
    label = canvas.point(left.left - PIN_METAL / 2, left.center().y)
    leaf.label(METAL2, pin, label.x, label.y)

    # bring the joint end up the same way and run its Metal2 into the strap
    right = ends[1]
    canvas.rect(METAL1, right.left, right.bottom, right.right + TERMINAL_METAL, right.top)
    via_column(canvas, right.right + TERMINAL_METAL / 2, right.bottom, right.top)
    canvas.rect(METAL2, right.left, right.bottom, right.right + TERMINAL_METAL + 0.7, strap_bottom + 0.5)
    return vias


def rhigh_offset(rhigh):
    return -(rhigh.dbbox().top + AXIS_CLEARANCE)


def slvs_rx_term():
    leaf = Leaf("slvs_rx_term", ["RXP", "RXN", "VSS"])
    rsil = leaf.pcell("rsil", {"w": f"{RSIL_WIDTH:.3f}u", "l": f"{RSIL_LENGTH:.3f}u"})
    rhigh = leaf.pcell("rhigh", {"w": f"{RHIGH_WIDTH:.3f}u", "l": f"{RHIGH_LENGTH:.3f}u"})

    # draw RXP's leg below the centre line and RXN's above it as its mirror image
    for flip, pin in ((db.DTrans.R0, "RXP"), (db.DTrans.M0, "RXN")):
        vias = termination_leg(leaf, db.DTrans(flip), rsil, rhigh, pin)
    print(f"slvs_rx_term: {vias} vias on each rsil terminal")

    # join the inner rhigh terminals as the centre tap and run it out to the right
    upper = max(unique_boxes(rhigh, METAL1), key=lambda box: box.top)
    edge = rhigh_offset(rhigh) + upper.bottom
    tower_x = RHIGH_WIDTH + TOWER_OFFSET
    leaf.rect(METAL1, upper.left, edge, upper.right, -edge)
    leaf.rect(METAL1, upper.right - 1.0, -0.6, tower_x + 0.35, 0.6)

    # tie the substrate above and below the centre tap to the MIM's bottom plate
    mim_x = RHIGH_WIDTH + MIM_OFFSET
    tap = leaf.pcell("ptap1", {"w": "1u", "l": f"{TAP_LENGTH:.3f}u"})
    lower_tower = leaf.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2})
    for sign in (-1, 1):
        start = TAP_GAP if sign > 0 else -TAP_GAP - TAP_LENGTH
        leaf.place(tap, RHIGH_WIDTH + TAP_OFFSET, start)
        middle = sign * (TAP_GAP + TAP_LENGTH / 2)
        leaf.rect(METAL1, RHIGH_WIDTH + TAP_OFFSET + 0.08, start + 0.3, RHIGH_WIDTH + TAP_OFFSET + 0.92,
                  start + TAP_LENGTH - 0.3)
        leaf.place(lower_tower, tower_x, middle)
        leaf.rect(METAL5, tower_x - 0.35, middle - 0.5, mim_x - 0.3, middle + 0.5)
    leaf.label(METAL1, "VSS", RHIGH_WIDTH + TAP_OFFSET + 0.5, TAP_GAP + TAP_LENGTH / 2 + 1.0)

    # centre the MIM on the centre line, its top plate on the centre tap
    mim = leaf.pcell("cmim", {"w": f"{CTAP_MIM:.3f}u", "l": f"{CTAP_MIM:.3f}u"})
    leaf.place(mim, mim_x, -CTAP_MIM / 2)
    upper_tower = leaf.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                                           "vt1_columns": 1, "vt1_rows": 1})
    leaf.place(upper_tower, tower_x, 0)
    leaf.rect(TOPMETAL1, tower_x - 0.82, -0.82, mim_x + 2.0, 0.82)
    return leaf


def switch(kind, width, fingers, gate, tx, rx):
    # put the transmitter side on the outer stripes, where the schematic has its larger source area
    stripes = [tx if k % 2 == 0 else rx for k in range(fingers + 1)]
    return Mos(kind, width, 0.13, stripes, [gate] * fingers)


def slvs_loopback():
    leaf = Leaf("slvs_loopback", ["VDD", "VSS", "LPBK", "TXP", "TXN", "RXP", "RXN"],
                wide=["TXP", "TXN", "RXP", "RXN"])

    # place P's switches on the left, N's on the right and the inverter between them
    nmos = [switch("nmos", 10.0, 32, "LPBK", "TXP", "RXP"),
            Mos("nmos", 1.0, 0.13, ["VSS", "lpbk_b"], ["LPBK"]),
            switch("nmos", 10.0, 32, "LPBK", "TXN", "RXN")]
    pmos = [switch("pmos", 5.0, 2, "lpbk_b", "TXP", "RXP"),
            Mos("pmos", 2.0, 0.13, ["VDD", "lpbk_b"], ["LPBK"]),
            switch("pmos", 5.0, 2, "lpbk_b", "TXN", "RXN")]

    leaf.build([
        Channel(["RXP|RXN", "TXP|TXN", "lpbk_b"]),
        Row("nmos", nmos),
        Channel(["LPBK", "TXP|TXN", "RXP|RXN", "lpbk_b"]),
        Row("pmos", pmos),
        Channel(["LPBK", "lpbk_b"]),
    ], trunks=["TXN", "RXN", "lpbk_b"], left=["TXP", "RXP", "LPBK"])
    return leaf


def slvs_rx_comp():
    leaf = Leaf("slvs_rx_comp", ["VDD", "VSS", "PBIAS", "INP", "INN", "OUT"])

    # tail and the unit-size ptail diode on one diffusion, the diode's drain in the middle, a dummy finger at each end
    stripes = ["VDD", "VDD"]
    for drain in range(17):
        stripes += ["ptail" if drain == 8 else "tail", "VDD"]
    stripes.append("VDD")
    tail = Mos("pmos", 6.0, 0.5, stripes, ["VDD"] + ["ptail"] * 34 + ["VDD"], ties=(0, 36))
    bias_copy = Mos("pmos", 3.0, 0.5, ["VDD", "bref"], ["PBIAS"])

    # PMOS mirror in ABBA order with the diode's drains outside, a separate dummy finger at each end
    mirror = Mos("pmos", 5.0, 0.2, ["pd", "VDD", "OUT", "VDD", "pd"], ["pd"] * 4)
    pmos_dummies = [Mos("pmos", 5.0, 0.2, ["VDD", "VDD"], ["VDD"], ties=(side,)) for side in (0, 1)]

    # The loads and their copies alternate (load_p, copy_p, load_n, copy_n) as two-finger units, so a
    # linear gradient shifts both mirror ratios alike and leaves no offset.
    stripes = ["VSS", "VSS"]
    for drain in ("da", "pd", "db", "OUT"):
        stripes += [drain, "VSS"]
    stripes.append("VSS")
    loads = Mos("nmos", 6.0, 0.3, stripes, ["VSS"] + ["da"] * 4 + ["db"] * 4 + ["VSS"], ties=(0, 10))

    # bias diode and sink sharing their source
    bias_sink = Mos("nmos", 4.0, 2.0, ["bref", "VSS", "ptail"], ["bref", "bref"])

    # input pair: two-finger units ABBA ABBA around shared sources, in its own well on tail, a dummy finger at each end
    stripes = ["tail", "tail"]
    gates = ["tail"]
    for letter in "ABBAABBA":
        drain, gate = {"A": ("da", "INP"), "B": ("db", "INN")}[letter]
        stripes += [drain, "tail"]
        gates += [gate, gate]
    stripes.append("tail")
    gates.append("tail")
    pair = Mos("pmos", 10.0, 0.2, stripes, gates, ties=(0, 18))

    # Quiet bias tracks separate pd, OUT, da and db, which swing against each other.
    leaf.build([
        Channel(["pd", "tail", "ptail", "bref", "OUT"]),
        Row("pmos", [tail, bias_copy, pmos_dummies[0], mirror, pmos_dummies[1]]),
        Channel(["pd", "PBIAS", "da", "ptail", "db", "bref", "OUT"]),
        Row("nmos", [bias_sink, loads], right=True),
        Channel(["da", "bref", "db"]),
        Row("pmos", [pair], tap_net="tail", right=True),
        Channel(["INP", "INN"]),
    ], trunks=["pd", "OUT", "da", "db", "ptail", "bref", "tail"])
    return leaf


# Empty room in a row, to lengthen the tap strip under a row of one small device
class Space:
    def __init__(self, width):
        self.width = width
        self.height = 0.0
        self.bottom = 0.0
        self.top = 0.0

    def prepare(self, leaf):
        pass

    def draw(self, leaf, x, y):
        self.drops = []
        self.risers = []


def slvs_rx_buffer():
    leaf = Leaf("slvs_rx_buffer", ["VDD", "VSS", "IN", "OUT"])

    # A tap under one finger alone is too short for its vias, so each row gets room on both sides.
    nmos = Mos("nmos", 4.0, 0.13, ["VSS", "OUT"], ["IN"])
    pmos = Mos("pmos", 4.0, 0.13, ["VDD", "OUT"], ["IN"])
    leaf.build([
        Channel(["OUT"]),
        Row("nmos", [Space(0.6), nmos, Space(0.6)]),
        Channel(["IN", "OUT"]),
        Row("pmos", [Space(0.6), pmos, Space(0.6)]),
        Channel(["IN"]),
    ], trunks=["OUT", "IN"])
    return leaf


LEAVES = {
    "slvs_rx_term": slvs_rx_term,
    "slvs_loopback": slvs_loopback,
    "slvs_rx_comp": slvs_rx_comp,
    "slvs_rx_buffer": slvs_rx_buffer,
}


def main():
    draw_leaves("slvs_rx_layout", LEAVES, sys.argv[1:])


if __name__ == "__main__":
    main()
