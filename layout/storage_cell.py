import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kotka_sizer import design as design_module  # noqa: E402

GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "MIM": (36, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN_LAYERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
PIN, TEXT = 2, 25

CONTACT = 0.16
GATE_CONTACT_GAP = 0.35    # gate contact centre to the end of the active area
METAL_WIDTH = 0.30         # signal tracks on Metal2 and Metal3
SUPPLY_WIDTH = 0.40
VIA = 0.19
VIA_PAD = 0.29             # via plus 0.05 on every side, meets every enclosure rule
INNER_PAD = 0.39           # a pad that is only part of a stack must meet the 0.144 um2 area rule
VREF_PAD = (0.50, 0.29)    # Metal2 and Metal3 pads of the VREF via, oblong across the line
VREF_SHIELD = 0.70         # grounded Metal3 under the VREF line
DEVICE_GAP = 0.60
MIN_AREA = 0.144           # Metal2 to Metal5
WELL_SPACE = 1.85          # n-wells on different nets (NW.b1 is 1.8)
WELL_MARGIN = 0.31         # n-well beyond a PMOS
TAP_MARGIN = 0.24          # n-well beyond a well tap
TAP_SIZE = 1.0
TAP_GAP = 0.25             # PMOS to well tap, 0.18 of pSD (pSD.c) and 0.03 beyond it (pSD.d1)
RING_WIDTH = 0.50
CONTACT_PITCH = 0.40       # guard ring contacts

# WRITE PATH PLAN (um above the unit's origin)
ROW1, ROW1_TOP = 0.0, 4.0                       # NMOS band
TRACK_IN, TRACK_VLO, TRACK_OUT, TRACK_MID = 0.35, 1.05, 2.25, 3.45
# The unselected cells of a pulsing row draw current from IN through Q1 and Q3,
# so a narrow line drops tenths of a millivolt before the row's far cell. IN
# fills the space between PHIF and VLO, and TRACK_IN is where its vias land.
IN_SPAN = (-1.40, 0.65)
# The clock tracks keep 0.6 um clear of Q2's storage-node strip, whose bottom end reaches y = -1.0 at a
# 5 um finger, because nothing can shield a Metal2 line from the Metal1 right under it.
BOTTOM_TRACKS = {"PHIF": -1.8, "PHIFN": -2.4, "RST": -3.0, "PHIS": -3.6, "PHISN": -4.2}
S_BAR = 4.45
SHIELD = (4.1, 4.9)
MIM_Y = 1.0
RING_BOTTOM = -5.5

UPPER_ROW = ("Q5", "Q7", "Q11", "Q13", "Q14", "Q12", "Q8", "Q6")
JOG = 0.42                 # strip to a gate jog: half the strip, M1.b (0.18) and half a via pad


def snap(value):
    return round(round(value / GRID) * GRID, 6)


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.library = db.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise RuntimeError("the SG13_dev PCell library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(left, bottom, right, top))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hwire(self, layer, x1, x2, y, width=METAL_WIDTH):
        left, right = min(x1, x2) - VIA_PAD / 2, max(x1, x2) + VIA_PAD / 2
        short = MIN_AREA / width - (right - left)
        if short > 0:
            left, right = left - short / 2, right + short / 2
        self.box(layer, left, y - width / 2, right, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=METAL_WIDTH):
        self.box(layer, x - width / 2, min(y1, y2) - VIA_PAD / 2, x + width / 2, max(y1, y2) + VIA_PAD / 2)

    def via(self, x, y, lower, upper):
        metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        cuts = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
        levels = metals[metals.index(lower):metals.index(upper) + 1]
        for metal in levels:
            size = VIA_PAD if metal in (lower, upper) else INNER_PAD
            self.centred(metal, x, y, size, size)
        for metal in metals[metals.index(lower):metals.index(upper)]:
            self.centred(cuts[metal], x, y, VIA, VIA)

    def pcell(self, name, params, x, y):
        variant = self.layout.add_pcell_variant(self.library, self.library.layout().pcell_id(name), params)
        self.cell.insert(db.DCellInstArray(variant, db.DTrans(db.DVector(snap(x), snap(y)))))
        return self.layout.cell(variant)

    def row_line(self, net, y, span, width=METAL_WIDTH, label=True):
        self.box("Metal2", span[0], y - width / 2, span[1], y + width / 2)
        if label:
            self.label("Metal2", net, span[0] + 0.3, y)

    def column_line(self, net, x, span, label=True, width=METAL_WIDTH):
        self.box("Metal3", x - width / 2, span[0], x + width / 2, span[1])
        if label:
            self.label("Metal3", net, x, span[0] + 0.3)

    def label(self, layer, net, x, y, port=True):
        number = PIN_LAYERS[layer]
        if port:
            pin = self.layout.layer(number, PIN)
            self.cell.shapes(pin).insert(db.DBox(snap(x) - 0.1, snap(y) - 0.1, snap(x) + 0.1, snap(y) + 0.1))
            self.cell.shapes(pin).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))
        text = self.layout.layer(number, TEXT)
        self.cell.shapes(text).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))


class Transistor:
    PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV"}

    def __init__(self, cell, name, device, x, y, top_aligned=False):
        self.cell, self.name = cell, name
        self.w, self.l, self.ng = device["w"], device["l"], device["ng"]
        self.finger = snap(self.w / self.ng)
        self.pitch = self.finger_pitch(device)
        self.width = self.footprint(device)
        self.x = snap(x)
        self.y = snap(y - self.finger) if top_aligned else snap(y)
        self.top = snap(self.y + self.finger)
        params = {"model": device["model"], "w": f"{self.w:g}u", "l": f"{self.l:g}u", "ng": str(self.ng)}
        placed = cell.pcell(self.PCELLS[device["model"]], params, self.x, self.y)
        self.strips = self.strip_positions(device, self.x)
        self.gates = [snap(self.x + 0.34 + self.l / 2 + k * self.pitch) for k in range(self.ng)]
        self._check(placed)

    @staticmethod
    def finger_pitch(device):
        return device["l"] + 0.38

    @classmethod
    def strip_positions(cls, device, x):
        """x of each source and drain strip of the device's PCell placed at x."""
        pitch = cls.finger_pitch(device)
        return [snap(snap(x) + 0.15 + k * pitch) for k in range(device["ng"] + 1)]

    @classmethod
    def footprint(cls, device):
        return device["ng"] * cls.finger_pitch(device) + 0.30

    def _check(self, placed):
        metal = placed.layout().layer(*LAYERS["Metal1"])
        drawn = sorted({snap(box.center().x) for box in
                        (shape.dbbox() for shape in placed.each_shape(metal)) if box.height() > 0.2})
        expected = [snap(x - self.x) for x in self.strips]
        if drawn != expected:
            raise RuntimeError(f"{self.name}: PCell strips at {drawn}, expected {expected}")

    @property
    def right(self):
        return snap(self.x + self.width)

    def gate_contact(self, side, lowest=None):
        if side == "bottom":
            y = snap(self.y - GATE_CONTACT_GAP)
            poly_end = self.y - 0.18
        else:
            y = snap(max(self.top + GATE_CONTACT_GAP, lowest or 0.0))
            poly_end = self.top + 0.18
        c = self.cell
        half = max(0.15, self.l / 2)
        for gate in self.gates:
            c.box("GatPoly", gate - self.l / 2, poly_end, gate + self.l / 2, y)
            c.box("GatPoly", gate - half, y - 0.15, gate + half, y + 0.15)
            c.centred("Cont", gate, y, CONTACT, CONTACT)
        if self.ng > 1:
            c.box("GatPoly", self.gates[0] - half, y - 0.15, self.gates[-1] + half, y + 0.15)
        c.box("Metal1", self.gates[0] - 0.15, y - 0.15, self.gates[-1] + 0.15, y + 0.15)
        return y

    def stub(self, x, y_from, y_to, via_at_end=True):
        self.cell.box("Metal1", x - 0.08, y_from, x + 0.08, y_to)
        if via_at_end:
            self.cell.via(x, y_to, "Metal1", "Metal2")

    def strip_via(self, index, y, upper="Metal2", reach=False):
        x = self.strips[index]
        if not self.y - 0.02 <= y - VIA_PAD / 2 or not y + VIA_PAD / 2 <= self.top + 0.02:
            if not reach:
                raise RuntimeError(
                    f"{self.name}: strip {index} spans {self.y:g} to {self.top:g} um, no room for a via at {y:g}")
            self.extend(index, y)
        self.cell.via(x, y, "Metal1", upper)

    def parity(self, parity):
        return list(range(parity, self.ng + 1, 2))

    def extend(self, index, y_to):
        x = self.strips[index]
        self.cell.box("Metal1", x - 0.08, min(self.y, y_to), x + 0.08, max(self.top, y_to))


def place_guard_ring(cell, x1, y1, x2, y2, width=RING_WIDTH):
    sides = [
        (x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
        (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2),
    ]
    for left, bottom, right, top in sides:
        cell.box("Activ", left, bottom, right, top)
        cell.box("pSD", left - 0.05, bottom - 0.05, right + 0.05, top + 0.05)
        cell.box("Metal1", left, bottom, right, top)
    pitch = CONTACT_PITCH
    sides[2] = (x1, y1 + width, x1 + width, y2 - width)
    sides[3] = (x2 - width, y1 + width, x2, y2 - width)
    for left, bottom, right, top in sides:
        horizontal = right - left > top - bottom
        length = (right - left) if horizontal else (top - bottom)
        count = int((length - 0.4) / pitch)
        start = (length - (count - 1) * pitch) / 2
        for k in range(count):
            if horizontal:
                x, y = left + start + k * pitch, (bottom + top) / 2
            else:
                x, y = (left + right) / 2, bottom + start + k * pitch
            cell.centred("Cont", snap(x), snap(y), CONTACT, CONTACT)


def draw_well_tap(cell, x, y):
    # An ntap1 narrower than 1 um breaks the kit's NBL.a rule.
    cell.pcell("ntap1", {"w": "1u", "l": "1u"}, x, y)
    return (x + 0.08, y + 0.03, x + 0.92, y + 0.97)


def plan_write_path(device, x):
    """Left edges of the write devices, and the x of the lines between them, for a unit whose frame starts at x."""
    def right(left, name):
        return snap(left + Transistor.footprint(device[name]))

    plan = SimpleNamespace(q1=snap(x + 1.5))
    q1_right = right(plan.q1, "Q1")
    plan.x_phis = snap(q1_right + DEVICE_GAP / 2)
    plan.q1d = snap(q1_right + DEVICE_GAP)
    q1d_right = right(plan.q1d, "Q1D")
    plan.x_phisn = snap(q1d_right + DEVICE_GAP / 2)
    plan.q3 = snap(q1d_right + DEVICE_GAP)
    q3_right = right(plan.q3, "Q3")
    plan.x_vss_left = snap(q3_right + DEVICE_GAP / 2)
    plan.q2 = snap(q3_right + DEVICE_GAP)
    q2_right = right(plan.q2, "Q2")
    plan.q2d = None
    plan.q4 = snap(q2_right + DEVICE_GAP)
    if device["Q2D"]["w"] > 0:
        plan.q2d = snap(q2_right + 0.80)
        plan.q4 = snap(right(plan.q2d, "Q2D") + 0.80)
    plan.x_vss_right = snap(right(plan.q4, "Q4") + 0.80)
    plan.mim_x = snap(q2_right + 1.40)
    return plan


def draw_write_unit(c, device, x, y, frame, labelled=True):
    """One data cell's write path and capacitor, with its origin at (x, y), inside a guard ring on frame.

    The row and column lines span the frame, so units whose frames share a ring side join them.
    """
    plan = plan_write_path(device, x)
    ring_left, ring_bottom, ring_right, ring_top = frame
    row1, row1_top = y + ROW1, y + ROW1_TOP
    track_in, track_vlo, track_out, track_mid = (y + track for track in (TRACK_IN, TRACK_VLO, TRACK_OUT, TRACK_MID))
    bottom_tracks = {net: y + track for net, track in BOTTOM_TRACKS.items()}
    s_bar = y + S_BAR
    shield = (y + SHIELD[0], y + SHIELD[1])

    # WRITE SWITCHES
    q1 = Transistor(c, "Q1", device["Q1"], plan.q1, row1)
    q1d = Transistor(c, "Q1D", device["Q1D"], plan.q1d, row1)
    q3 = Transistor(c, "Q3", device["Q3"], plan.q3, track_mid - device["Q3"]["w"] / 2)
    q2 = Transistor(c, "Q2", device["Q2"], plan.q2, row1_top, top_aligned=True)
    q2d = None
    if plan.q2d is not None:
        q2d = Transistor(c, "Q2D", device["Q2D"], plan.q2d, row1_top, top_aligned=True)
    q4 = Transistor(c, "Q4", device["Q4"], plan.q4, row1_top, top_aligned=True)
    x_phis, x_phisn = plan.x_phis, plan.x_phisn
    x_vss_left, x_vss_right = plan.x_vss_left, plan.x_vss_right

    # GUARD RING AND ROW LINES
    place_guard_ring(c, *frame)
    span = (ring_left, ring_right)
    c.box("Metal2", span[0], y + IN_SPAN[0], span[1], y + IN_SPAN[1])
    if labelled:
        c.label("Metal2", "IN", span[0] + 0.3, track_in)
    c.row_line("VLO", track_vlo, span, label=labelled)
    for net in ("PHIF", "PHIFN", "RST"):
        c.row_line(net, bottom_tracks[net], span, label=labelled)
    for y_ring in (ring_bottom + 0.25, ring_top - 0.25):
        c.box("Metal2", ring_left, y_ring - SUPPLY_WIDTH / 2, ring_right, y_ring + SUPPLY_WIDTH / 2)
        for x_ring in (ring_left + 0.25, ring_right - 0.25):
            c.via(x_ring, y_ring, "Metal1", "Metal2")
    if labelled:
        c.label("Metal1", "VSS", ring_left + 0.25, 0.5 * (ring_bottom + ring_top))

    # WRITE PATH: Q1, Q1D, Q3, Q2
    column = (ring_bottom, ring_top)
    for strip in (0, 2):
        q1.strip_via(strip, track_in)
    q1.strip_via(1, track_mid)
    y_gate = q1.gate_contact("bottom")
    q1.stub(q1.strips[1], y_gate, bottom_tracks["PHIF"])
    for strip in (0, 1):
        q1d.strip_via(strip, track_mid)
    y_gate = q1d.gate_contact("bottom")
    q1d.stub(q1d.gates[0], y_gate, bottom_tracks["PHIFN"])
    c.hwire("Metal2", q1.strips[1], q2.strips[0], track_mid)

    q3.strip_via(0, track_mid)
    q3.extend(0, q3.y - 0.40)
    q3.extend(1, track_vlo - 0.15)
    c.via(q3.strips[1], track_vlo, "Metal1", "Metal2")
    y_gate = q3.gate_contact("bottom")
    q3.stub(q3.gates[0], y_gate, track_out, via_at_end=False)
    c.via(q3.gates[0], track_out, "Metal1", "Metal3")
    c.column_line("INH", q3.gates[0], column, label=labelled)

    q2.strip_via(0, track_mid)
    y_gate = q2.gate_contact("bottom")
    q2.stub(q2.gates[0], y_gate, bottom_tracks["PHIS"])
    c.hwire("Metal2", x_phis, q2.gates[0], bottom_tracks["PHIS"])
    c.via(x_phis, bottom_tracks["PHIS"], "Metal2", "Metal3")
    c.column_line("PHIS", x_phis, column, label=labelled)
    columns = {"PHIS": x_phis, "INH": q3.gates[0]}

    # STORAGE NODE: Q2, Q2D and Q4
    s_devices = [(q2, 1)] + ([(q2d, 0), (q2d, 1)] if q2d else []) + [(q4, 0)]
    for transistor, strip in s_devices:
        transistor.extend(strip, s_bar + 0.15)
    c.box("Metal1", q2.strips[1] - 0.145, s_bar - 0.15, q4.strips[0] + 0.08, s_bar + 0.15)
    if q2d:
        y_gate = q2d.gate_contact("bottom")
        q2d.stub(q2d.gates[0], y_gate, bottom_tracks["PHISN"])
        c.hwire("Metal2", x_phisn, q2d.gates[0], bottom_tracks["PHISN"])
        c.via(x_phisn, bottom_tracks["PHISN"], "Metal2", "Metal3")
        c.column_line("PHISN", x_phisn, column, label=labelled)
        columns["PHISN"] = x_phisn
    else:
        c.box("Metal3", x_phisn - METAL_WIDTH / 2, column[0], x_phisn + METAL_WIDTH / 2, column[0] + 1.0)
        if labelled:
            c.label("Metal3", "PHISN", x_phisn, column[0] + 0.3)
    y_gate = q4.gate_contact("bottom")
    q4.stub(q4.gates[0], y_gate, bottom_tracks["RST"])
    q4_vlo_x = snap(q4.right + 0.30)
    c.box("Metal1", q4.strips[1] - 0.08, q4.top - 0.26, q4_vlo_x + 0.08, q4.top - 0.10)
    c.box("Metal1", q4_vlo_x - 0.08, track_vlo, q4_vlo_x + 0.08, q4.top - 0.10)
    c.via(q4_vlo_x, track_vlo, "Metal1", "Metal2")

    # SHIELD: grounded Metal2 over the storage node, tied to VSS columns either side
    s_via_x = q2.strips[1]
    c.box("Metal2", s_via_x + 0.45, shield[0], x_vss_right + 0.15, shield[1])
    c.column_line("VSS", x_vss_left, column, label=False)
    c.column_line("VSS", x_vss_right, column, label=False)
    c.via(x_vss_right, 0.5 * sum(shield), "Metal2", "Metal3")
    for x_column in (x_vss_left, x_vss_right):
        for y_ring in (ring_bottom + 0.25, ring_top - 0.25):
            c.via(x_column, y_ring, "Metal2", "Metal3")

    # STORAGE CAPACITOR: top plate on S, bottom plate on VSS
    cap = device["C"]
    mim_x, mim_y = plan.mim_x, y + MIM_Y
    placed = c.pcell("cmim", {"w": f"{cap['w']:g}u", "l": f"{cap['l']:g}u"}, mim_x, mim_y)
    top_plate = placed.dbbox_per_layer(c.index["TopMetal1"]).moved(mim_x, mim_y)
    c.via(s_via_x, s_bar, "Metal1", "Metal5")
    c.centred("Metal5", s_via_x, s_bar, 0.62, 0.62)
    c.centred("TopVia1", s_via_x, s_bar, 0.42, 0.42)
    c.box("TopMetal1", s_via_x - 0.63, s_bar - 0.82, mim_x + 0.5, s_bar + 0.82)
    for y_via in (mim_y + 1.0, mim_y + cap["l"] - 1.0):
        c.via(x_vss_right, y_via, "Metal3", "Metal5")
        # the Metal3 end may land on no wire, so it takes the area rule's pad
        c.centred("Metal3", x_vss_right, y_via, INNER_PAD, INNER_PAD)

    return SimpleNamespace(
        q1=q1, q1d=q1d, q3=q3, q2=q2, q2d=q2d, q4=q4, columns=columns, s_via_x=s_via_x, s_bar=s_bar,
        top_plate=top_plate, track_mid=track_mid)


def place_well(c, left, right, bottom, top, tap_x):
    """Draws an n-well with a tap at tap_x, and returns the tap's Metal1 box."""
    # The kit derives a buried layer from every n-well over 3 um wide, and the
    # tap draws its own. Where the two overlap at a corner they fail NBL.a, so
    # the tap is centred in the well's height.
    height = max(top - bottom, TAP_SIZE + 2 * TAP_MARGIN)
    tap_y = snap(bottom + height / 2 - TAP_SIZE / 2)
    c.box("NWell", left, bottom, right, 2 * tap_y + TAP_SIZE - bottom)
    return draw_well_tap(c, tap_x, tap_y)


def tie_to_tap(c, transistor, strip, tap):
    y = min(max(0.5 * (tap[1] + tap[3]), transistor.y + 0.15), transistor.top - 0.15)
    x = transistor.strips[strip]
    edge = tap[0] + 0.1 if tap[0] > x else tap[2] - 0.1
    c.box("Metal1", x - 0.08, y - 0.15, edge, y + 0.15)


def fill_implant(c, devices):
    # p+ implant over the gaps
    for left, right in zip(devices, devices[1:]):
        c.box("pSD", left.right, left.y - 0.30, right.x, min(left.top, right.top) + 0.30)


def align_gate(device, targets, least):
    """Left edge that puts a device's first gate under the first target x it can reach."""
    offset = 0.34 + device["l"] / 2
    return next((snap(x - offset) for x in targets if x - offset >= least), snap(least))


def link_gate(c, follower, x, y_to):
    y = follower.gate_contact("top")
    if not follower.gates[0] <= x <= follower.gates[-1]:
        c.box("Metal1", min(x - 0.08, follower.gates[0] - 0.15), y - 0.15,
              max(x + 0.08, follower.gates[-1] + 0.15), y + 0.15)
    c.box("Metal1", x - 0.08, y, x + 0.08, y_to)


def jog_gate(c, transistor, x, y_to):
    """Bottom gate contact led round the device at x and up to a Metal2 line at y_to."""
    y = transistor.gate_contact("bottom")
    c.box("Metal1", min(x - 0.08, transistor.gates[0]), y - 0.15, max(x + 0.08, transistor.gates[-1]), y + 0.15)
    c.box("Metal1", x - 0.08, y, x + 0.08, y_to)
    c.via(x, y_to, "Metal1", "Metal2")


def strip_at(device, index, x):
    """Left edge that puts strip index of a device at x."""
    return snap(x - Transistor.strip_positions(device, 0.0)[index])


def drop_to_line(c, transistor, strips, y):
    for strip in strips:
        transistor.extend(strip, y - 0.15)
        c.via(transistor.strips[strip], y, "Metal1", "Metal2")


def wire_second_follower(c, follower, bus, switch, track_out, track_mid, track_drain, column):
    # Sources on the outer and every second strip drive the bus column; the
    # drains go up to the first read switch on a Metal3 jumper.
    sources, drains = follower.parity(0), follower.parity(1)
    for strip in sources:
        follower.strip_via(strip, track_out, reach=True)
    middle = follower.strips[sources[len(sources) // 2]]
    c.hwire("Metal2", follower.strips[sources[0]], follower.strips[sources[-1]], track_out)
    c.via(middle, track_out, "Metal2", "Metal3")
    c.column_line(bus, middle, column)
    for strip in drains:
        follower.strip_via(strip, track_mid, reach=True)
    jumper = follower.strips[drains[-1]]
    c.hwire("Metal2", follower.strips[drains[0]], jumper, track_mid)
    c.via(jumper, track_mid, "Metal2", "Metal3")
    c.vwire("Metal3", jumper, track_mid, track_drain)
    c.via(jumper, track_drain, "Metal2", "Metal3")
    transistor, strips = switch
    ends = [transistor.strips[strip] for strip in (strips[0], strips[-1])]
    c.hwire("Metal2", min(ends + [jumper]), max(ends + [jumper]), track_drain)
    for strip in strips:
        transistor.strip_via(strip, track_drain)


def join_switches(c, first, second, y):
    left, right = first.parity(1), second.parity(0)
    for strip in left:
        first.strip_via(strip, y)
    for strip in right:
        second.strip_via(strip, y)
    c.hwire("Metal2", first.strips[left[0]], second.strips[right[-1]], y)


def draw_vref_line(c, x, y_via, column, vss_rows):
    """VREF on Metal4 over a grounded Metal3 shield, which it leaves only at its via to Q6's gate.

    The line crosses the row clocks on Metal2, so the shield lies between them.
    """
    c.via(x, y_via, "Metal1", "Metal2")
    c.centred("Via2", x, y_via, VIA, VIA)
    # oblong pads meet the area rule and keep the shield's gap short
    c.centred("Metal2", x, y_via, VREF_PAD[0], VREF_PAD[1])
    c.centred("Metal3", x, y_via, VREF_PAD[0], VREF_PAD[1])
    c.centred("Via3", x, y_via, VIA, VIA)
    c.centred("Metal4", x, y_via, VIA_PAD, VIA_PAD)
    c.box("Metal4", x - METAL_WIDTH / 2, column[0], x + METAL_WIDTH / 2, column[1])
    c.label("Metal4", "VREF", x, column[0] + 0.3)

    gap = VREF_PAD[1] / 2 + 0.21
    for bottom, top in ((column[0], y_via - gap), (y_via + gap, column[1])):
        c.box("Metal3", x - VREF_SHIELD / 2, bottom, x + VREF_SHIELD / 2, top)
    for y in vss_rows:
        c.centred("Via2", x, y, VIA, VIA)


def draw_storage_cell(layout, design):
    device = design["device"]
    cell = Cell(layout, design["cell"])
    c = cell
    write = plan_write_path(device, 0.0)

    # VERTICAL PLAN (um)
    # Fingers over 4 um tall push the lines above the PMOS band, and the ring,
    # up. VBP also clears the Metal2 pad of the via on Q6's gate. Short fingers
    # reach up to their supply line, and their gate contacts go above its via.
    row2 = 6.0                          # PMOS band
    track_link = 5.3                    # A and AB under the band
    track_vcas = snap(0.5 * (TRACK_VLO + TRACK_OUT))   # VCAS, between VLO and OUT
    track_vdd, track_vss, track_drain, track_node = 6.9, 7.6, 8.5, 9.1
    finger = {name: snap(device[name]["w"] / device[name]["ng"]) for name in UPPER_ROW}
    track_vbp = snap(row2 + max(max(finger.values()) + 0.9, finger["Q6"] + 0.905, 4.9))
    over_vdd = track_vdd + VIA_PAD / 2 + 0.33                      # lowest gate contact over a VDD via
    over_vss = track_vss + (SUPPLY_WIDTH + INNER_PAD) / 2 + 0.21   # lowest gate via over the VSS line
    track_rowsel, track_colsel = snap(track_vbp + 0.6), snap(track_vbp + 1.2)
    ring_bottom, ring_top = RING_BOTTOM, snap(track_colsel + 1.3)
    well_bottom = row2 - WELL_MARGIN

    # ROW 2: A WELL, VDD WELL WITH ITS TAP AMID THE READ SWITCHES, AB WELL
    q5 = Transistor(c, "Q5", device["Q5"], (write.q2 if write.q2d is None else write.q2d) + 0.10, row2)
    tap_a_x = snap(q5.right + TAP_GAP)
    q7 = Transistor(c, "Q7", device["Q7"], tap_a_x + TAP_SIZE + TAP_MARGIN + WELL_SPACE + WELL_MARGIN, row2)
    q11 = Transistor(c, "Q11", device["Q11"], q7.right + DEVICE_GAP, row2)
    q13 = Transistor(c, "Q13", device["Q13"], q11.right + 0.50, row2)
    tap_vdd_x = snap(q13.right + TAP_GAP)
    q14 = Transistor(c, "Q14", device["Q14"], tap_vdd_x + TAP_SIZE + TAP_GAP, row2)
    q12 = Transistor(c, "Q12", device["Q12"], q14.right + 0.50, row2)
    q8 = Transistor(c, "Q8", device["Q8"], q12.right + DEVICE_GAP, row2)
    tap_ab_x = snap(q8.right + WELL_MARGIN + WELL_SPACE + TAP_MARGIN)
    q6 = Transistor(c, "Q6", device["Q6"], tap_ab_x + TAP_SIZE + TAP_GAP, row2)

    # ROW 1: SECOND FOLLOWERS, each under the mirror source on its gate
    a_strips, ab_strips = q7.parity(0), q8.parity(1)
    a_x = [q7.strips[strip] for strip in a_strips]
    ab_x = [q8.strips[strip] for strip in ab_strips]
    q9_x = align_gate(device["Q9"], a_x, write.x_vss_right + 0.30)
    q9 = Transistor(c, "Q9", device["Q9"], q9_x, ROW1_TOP, top_aligned=True)
    q10_x = align_gate(device["Q10"], ab_x, q9.right + 0.80)
    q10 = Transistor(c, "Q10", device["Q10"], q10_x, ROW1_TOP, top_aligned=True)

    # ROW 1: READ CASCODES, each source strip under the switch strip it feeds
    n15, n16 = q13.parity(1), q14.parity(0)
    q15_x = strip_at(device["Q15"], device["Q15"]["ng"], q13.strips[n15[-1]])
    q15 = Transistor(c, "Q15", device["Q15"], q15_x, ROW1_TOP, top_aligned=True)
    q16 = Transistor(c, "Q16", device["Q16"], strip_at(device["Q16"], 0, q14.strips[n16[0]]), ROW1_TOP,
                     top_aligned=True)
    if q15.x < q9.right + DEVICE_GAP or q16.right > q10.x - DEVICE_GAP:
        raise RuntimeError(f"Q15 and Q16 ({q15.x:g} to {q16.right:g} um) do not fit between Q9 and Q10 "
                           f"({q9.right:g} to {q10.x:g} um)")

    ring_left, ring_right = 0.0, snap(max(q6.right + WELL_MARGIN, q10.right) + 1.2)

    # WRITE PATH AND STORAGE CAPACITOR
    unit = draw_write_unit(c, device, 0.0, 0.0, (ring_left, ring_bottom, ring_right, ring_top))
    s_bar = unit.s_bar
    c.label("Metal1", "S", unit.q4.strips[0], s_bar, port=False)

    # WELLS AND TAPS
    vdd_devices = (q7, q11, q13, q14, q12, q8)
    tap_a = place_well(c, q5.x - WELL_MARGIN, tap_a_x + TAP_SIZE + TAP_MARGIN, well_bottom,
                       q5.top + WELL_MARGIN, tap_a_x)
    tap_vdd = place_well(c, q7.x - WELL_MARGIN, q8.right + WELL_MARGIN, well_bottom,
                         max(t.top for t in vdd_devices) + WELL_MARGIN, tap_vdd_x)
    tap_ab = place_well(c, tap_ab_x - TAP_MARGIN, q6.right + WELL_MARGIN, well_bottom,
                        q6.top + WELL_MARGIN, tap_ab_x)
    fill_implant(c, vdd_devices[:3])
    fill_implant(c, vdd_devices[3:])

    # READOUT ROW LINES (Metal2)
    span = (ring_left, ring_right)
    c.row_line("VDD", track_vdd, span, SUPPLY_WIDTH)
    c.box("Metal2", span[0], track_vss - SUPPLY_WIDTH / 2, span[1], track_vss + SUPPLY_WIDTH / 2)
    for x in (ring_left + 0.25, ring_right - 0.25):
        c.via(x, track_vss, "Metal1", "Metal2")
    c.row_line("VBP", track_vbp, span)
    c.row_line("ROWSELN", track_rowsel, span)
    c.row_line("VCAS", track_vcas, span)
    column = (ring_bottom, ring_top)
    x_vdd_tap = snap(0.5 * (tap_vdd[0] + tap_vdd[2]))
    c.box("Metal1", x_vdd_tap - 0.08, track_vdd, x_vdd_tap + 0.08, tap_vdd[1] + 0.1)
    c.via(x_vdd_tap, track_vdd, "Metal1", "Metal2")

    # SIGNAL HALF: Q5, Q7, Q9, Q11, Q13
    # Q5's strip next to its tap is A. Its gate takes S from below, so further
    # A strips are joined above the device.
    y = q5.gate_contact("bottom")
    c.box("Metal1", q5.gates[0] - 0.08, s_bar, q5.gates[0] + 0.08, y)
    for strip in q5.parity(1 - q5.ng % 2):
        q5.strip_via(strip, track_vss, reach=True)
    q5_a = q5.parity(q5.ng % 2)
    if len(q5_a) > 1:
        bar = max(q5.top, track_vss + VIA_PAD / 2) + 0.25
        for strip in q5_a:
            q5.extend(strip, bar + 0.20)
        c.box("Metal1", q5.strips[q5_a[0]] - 0.08, bar, q5.strips[q5_a[-1]] + 0.08, bar + 0.20)
    tie_to_tap(c, q5, q5.ng, tap_a)
    a_via_x = snap(0.5 * (tap_a[0] + tap_a[2]))
    c.box("Metal1", a_via_x - 0.08, track_link, a_via_x + 0.08, tap_a[1] + 0.1)
    c.via(a_via_x, track_link, "Metal1", "Metal2")

    drop_to_line(c, q7, a_strips, track_link)
    c.hwire("Metal2", a_via_x, a_x[-1], track_link)
    for strip in q7.parity(1):
        q7.strip_via(strip, track_vdd, reach=True)
    y = q7.gate_contact("top", over_vdd)
    q7.stub(q7.gates[0], y, track_vbp)

    wire_second_follower(c, q9, "OUT", (q11, q11.parity(0)), TRACK_OUT, TRACK_MID, track_drain, column)
    link_gate(c, q9, min(a_x, key=lambda x: abs(x - q9.gates[0])), track_link)

    y = q11.gate_contact("top")
    q11.stub(q11.gates[0], y, track_rowsel)
    join_switches(c, q11, q13, track_node)
    y = q13.gate_contact("top")
    q13.stub(q13.gates[0], y, track_colsel)

    # REFERENCE HALF: Q6, Q8, Q10, Q12, Q14
    y = q14.gate_contact("top")
    q14.stub(q14.gates[0], y, track_colsel)
    x_colsel = snap(0.5 * (q13.right + q14.x))
    c.hwire("Metal2", q13.gates[0], q14.gates[0], track_colsel)
    c.via(x_colsel, track_colsel, "Metal2", "Metal3")
    c.column_line("COLSELN", x_colsel, column)
    join_switches(c, q14, q12, track_node)
    y = q12.gate_contact("top")
    q12.stub(q12.gates[0], y, track_rowsel)

    wire_second_follower(c, q10, "OUTB", (q12, q12.parity(1)), TRACK_OUT, TRACK_MID, track_drain, column)
    link_gate(c, q10, min(ab_x, key=lambda x: abs(x - q10.gates[0])), track_link)

    drop_to_line(c, q8, ab_strips, track_link)
    for strip in q8.parity(0):
        q8.strip_via(strip, track_vdd, reach=True)
    y = q8.gate_contact("top", over_vdd)
    q8.stub(q8.gates[0], y, track_vbp)

    q6_ab = q6.parity(0)
    drop_to_line(c, q6, q6_ab, track_link)
    c.hwire("Metal2", ab_x[0], q6.strips[q6_ab[-1]], track_link)
    for strip in q6.parity(1):
        q6.strip_via(strip, track_vss, reach=True)
    tie_to_tap(c, q6, 0, tap_ab)
    y = q6.gate_contact("top", over_vss)
    draw_vref_line(c, q6.gates[0], y, column, (ring_bottom + 0.25, track_vss, ring_top - 0.25))

    # READ CASCODES: Q15 AND Q16
    # Sources join their switch strips on a Metal1 bar between the bands.
    y_bar = snap(0.5 * (ROW1_TOP + well_bottom) - 0.10)
    sources = {q15: q15.parity(q15.ng % 2), q16: q16.parity(0)}
    for switch, switch_strips, cascode in ((q13, n15, q15), (q14, n16, q16)):
        for strip in switch_strips:
            switch.extend(strip, y_bar)
        for strip in sources[cascode]:
            cascode.extend(strip, y_bar + 0.20)
        xs = [switch.strips[strip] for strip in switch_strips] + [cascode.strips[strip] for strip in sources[cascode]]
        c.box("Metal1", min(xs) - 0.08, y_bar, max(xs) + 0.08, y_bar + 0.20)

    # Drains reach VDD up the tap's column, gates VCAS round the outer strips.
    ends = [x_vdd_tap]
    for cascode, source_strips in sources.items():
        for strip in range(cascode.ng + 1):
            if strip not in source_strips:
                cascode.strip_via(strip, TRACK_MID, reach=True)
                ends.append(cascode.strips[strip])
    c.hwire("Metal2", min(ends), max(ends), TRACK_MID)
    c.vwire("Metal2", x_vdd_tap, TRACK_MID, track_vdd)
    jog_gate(c, q15, q15.strips[0] - JOG, track_vcas)
    jog_gate(c, q16, q16.strips[-1] + JOG, track_vcas)

    return cell.cell


def write_gds(draw, chosen, output):
    try:
        design = design_module.load(chosen)
    except design_module.DesignError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = draw(layout, design)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(output, options)
    print(f"wrote {output} ({top.name}, {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um)")


def run_script(draw, name, variables):
    """Draw one cell as KLayout's -rd chosen=... and output=... ask, or from the defaults."""
    chosen = variables.get("chosen") or str(ROOT / "design" / "chosen.toml")
    output = variables.get("output") or str(ROOT / "build" / "gds" / f"{name}.gds")
    write_gds(draw, chosen, output)


if __name__ == "__main__":
    run_script(draw_storage_cell, "ms_cell", globals())
