import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from fill import draw_fill  # noqa: E402
from reference_cell import draw_reference_cell  # noqa: E402
from storage_cell import (  # noqa: E402
    IN_SPAN, INNER_PAD, LAYERS, METAL_WIDTH, MIM_Y, PIN_LAYERS, RING_BOTTOM, ROW1, S_BAR, SUPPLY_WIDTH, VIA,
    TAP_GAP, TAP_SIZE, VIA_PAD, Cell, Transistor, draw_storage_cell, draw_well_tap, place_guard_ring, place_well,
    plan_write_path, run_script, snap)

ROWS, COLUMNS, HALF_ROWS = 4, 4, 2
RING_OVERLAP = 0.5         # neighbouring cells share a guard-ring side
HALF_GAP = 2.0             # between the guard rings of rows 2 and 3, where the half clocks break
HALF_NETS = ("PHIS", "PHISN", "INH")
EDGE = 1.5                 # tile guard ring to the nearest drawn shape
SPINE_WIDTH = {"IN": 2.0, "VDD": SUPPLY_WIDTH}    # Metal3 lines that join the row lines at the left edge
SPINE_NETS = ("IN", "VLO", "VBP", "VDD", "VCAS")
BUS_PITCH = 0.9            # bus lines under the bottom dummies
REFERENCE_GAP = 3.0        # right dummies to reference cell


# CELL FACTS READ FROM THE DRAWN CELLS

def ports(cell, layout):
    """Port labels of a cell: name -> (layer name, x, y) in um."""
    found = {}
    for name, number in PIN_LAYERS.items():
        shapes = cell.shapes(layout.layer(number, 2))
        for shape in shapes.each():
            if shape.is_text():
                found[shape.text.string] = (name, shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    return found


def ring_frame(cell, layout):
    """Outer edges of a cell's guard ring, the outermost Activ."""
    box = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).bbox().to_dtype(layout.dbu)
    return snap(box.left), snap(box.bottom), snap(box.right), snap(box.top)


def column_lines(cell, layout, frame):
    """Metal3 and Metal4 lines that run the cell's whole height: (layer, x, width)."""
    lines = []
    for layer in ("Metal3", "Metal4"):
        region = db.Region(cell.shapes(layout.layer(*LAYERS[layer])))
        for polygon in region.each():
            box = polygon.bbox().to_dtype(layout.dbu)
            if abs(box.bottom - frame[1]) < 1e-3 and abs(box.top - frame[3]) < 1e-3:
                lines.append((layer, snap(box.center().x), snap(box.width())))
    return lines


def via_array(c, cut, x1, y1, x2, y2, margin=0.1):
    """Cuts of 0.19 um at a 0.42 um pitch over a box, kept margin inside it.

    Three columns at most, because a wider array of more than three rows needs
    a larger space (V2.b1).
    """
    pitch = 0.42
    columns = min(3, max(1, int((x2 - x1 - 2 * margin - VIA) / pitch) + 1))
    rows = max(1, int((y2 - y1 - 2 * margin - VIA) / pitch) + 1)
    x0 = 0.5 * (x1 + x2) - 0.5 * (columns - 1) * pitch
    y0 = 0.5 * (y1 + y2) - 0.5 * (rows - 1) * pitch
    for i in range(columns):
        for j in range(rows):
            c.centred(cut, snap(x0 + i * pitch), snap(y0 + j * pitch), VIA, VIA)


def via_stack_at(cell, layout, y):
    """Centre of the leftmost Metal4 pad of a cell whose centre is at y: the first unit's S stack."""
    pads = []
    for polygon in db.Region(cell.shapes(layout.layer(*LAYERS["Metal4"]))).each():
        box = polygon.bbox().to_dtype(layout.dbu)
        if abs(box.center().y - y) < 1e-3 and box.width() < 1.0:
            pads.append((snap(box.center().x), snap(box.center().y)))
    if not pads:
        raise RuntimeError(f"{cell.name}: no Metal4 via pad at y = {y:g} um")
    return min(pads)


# EDGE DUMMY

def draw_dummy(layout, design):
    """An edge dummy: the data cell's capacitor and Q1 where a neighbour cell would have them, all on VSS.

    Returns the cell and the tie point on Metal1, in the frame of the cell it stands in for.
    """
    device = design["device"]
    c = Cell(layout, design.get("tile", {}).get("dummy", "ms_dummy"))
    plan = plan_write_path(device, 0.0)

    # Q1 with its gate, source and drain joined under the device
    q1 = Transistor(c, "Q1", device["Q1"], plan.q1, ROW1)
    y_gate = q1.gate_contact("bottom")
    c.box("Metal1", q1.strips[0] - 0.08, y_gate - 0.15, q1.strips[-1] + 0.08, q1.y + 0.1)

    # capacitor with its top plate strapped to the bottom plate beside it
    cap = device["C"]
    s_via_x = Transistor.strip_positions(device["Q2"], plan.q2)[1]    # where a cell's Q2 has its S strip
    s_bar = S_BAR
    c.pcell("cmim", {"w": f"{cap['w']:g}u", "l": f"{cap['l']:g}u"}, plan.mim_x, MIM_Y)
    c.via(s_via_x, s_bar, "Metal1", "Metal5")
    c.centred("Metal5", s_via_x, s_bar, 0.62, 0.62)
    c.box("Metal5", s_via_x, s_bar - 0.31, plan.mim_x - 0.59, s_bar + 0.31)
    c.centred("TopVia1", s_via_x, s_bar, 0.42, 0.42)
    c.box("TopMetal1", s_via_x - 0.63, s_bar - 0.82, plan.mim_x + 0.5, s_bar + 0.82)
    c.box("Metal1", q1.strips[-1] - 0.08, y_gate - 0.15, s_via_x + 0.08, y_gate + 0.15)
    c.box("Metal1", s_via_x - 0.08, y_gate - 0.15, s_via_x + 0.08, s_bar)
    return c.cell, (q1.strips[0], y_gate)


# TILE

class Tile:
    def __init__(self, layout, design):
        self.layout = layout
        self.design = design
        self.device = design["device"]
        self.name = design.get("tile", {}).get("cell", "ms_tile")
        self.c = Cell(layout, self.name)
        self.top = self.c.cell
        self.storage = draw_storage_cell(layout, design)
        self.reference = draw_reference_cell(layout, design)
        self.dummy, self.dummy_tie = draw_dummy(layout, design)
        self.cell_frame = ring_frame(self.storage, layout)
        self.cell_ports = ports(self.storage, layout)
        self.reference_ports = ports(self.reference, layout)
        left, bottom, right, top = self.cell_frame
        self.pitch_x = snap(right - left - RING_OVERLAP)
        self.pitch_y = snap(top - bottom - RING_OVERLAP)

    # placement
    def row_origin(self, row):
        """y of row r's origin (row 1 is the top row); rows 3 and 4 form the lower half."""
        lower = ROWS - row
        y = lower * self.pitch_y
        if row <= HALF_ROWS:
            y += HALF_GAP + RING_OVERLAP
        return snap(y)

    def column_origin(self, column):
        return snap((column - 1) * self.pitch_x)

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def label(self, layer, net, x, y):
        self.c.label(layer, net, x, y)

    def draw(self):
        left, bottom, right, top = self.cell_frame
        for row in range(1, ROWS + 1):
            for column in range(1, COLUMNS + 1):
                self.place(self.storage, self.column_origin(column), self.row_origin(row))
        self.array_right = snap(self.column_origin(COLUMNS) + right)
        self.array_bottom = snap(self.row_origin(ROWS) + bottom)
        self.array_top = snap(self.row_origin(1) + top)

        self.place_dummies()
        self.bridge_halves()
        self.label_rows()
        self.label_columns()
        self.draw_spines()
        self.draw_buses()
        self.draw_reference()
        self.draw_bias()
        self.draw_ring()
        self.tie_dummies()
        self.draw_fill()
        return self.top

    # density fill, with no metal filler over the placed cells
    # Magic drops the part of a wire's capacitance that goes to floating fill
    # under it, which read the storage node about a third low in the cell.
    def draw_fill(self):
        boxes = [instance.dbbox() for instance in self.top.each_inst()]
        draw_fill(self.layout, self.top, metal_keepout=boxes)

    # edge dummies: a ring of capacitors and Q1s around the array, at the cells' pitch
    def place_dummies(self):
        self.dummies = []
        for column in range(1, COLUMNS + 1):
            x = self.column_origin(column)
            self.dummies.append(("top", x, snap(self.row_origin(1) + self.pitch_y)))
            self.dummies.append(("bottom", x, snap(self.row_origin(ROWS) - self.pitch_y)))
        for row in range(1, ROWS + 1):
            y = self.row_origin(row)
            self.dummies.append(("left", self.column_origin(0), y))
            self.dummies.append(("right", self.column_origin(COLUMNS + 1), y))
        for _, x, y in self.dummies:
            self.place(self.dummy, x, y)
        self.dummy_bottom = min(y for _, _, y in self.dummies) + self.dummy_tie[1] - 0.5

    def tie_dummies(self):
        """Metal1 from each dummy's tie point to the nearest guard ring on VSS."""
        frame = self.cell_frame
        tie_x, tie_y = self.dummy_tie
        for side, x, y in self.dummies:
            x_tie, y_tie = snap(x + tie_x), snap(y + tie_y)
            if side == "top":
                end = self.row_origin(1) + frame[3] - 0.25
                self.c.box("Metal1", x_tie - 0.08, end, x_tie + 0.08, y_tie)
            elif side == "bottom":
                end = self.row_origin(ROWS) + frame[1] + 0.25
                self.c.box("Metal1", x_tie - 0.08, y_tie, x_tie + 0.08, end)
            elif side == "left":
                end = self.ring[0] + 0.25
                self.c.box("Metal1", end, y_tie - 0.15, x_tie, y_tie + 0.15)
            else:
                end = self.column_origin(COLUMNS) + frame[2] - 0.25
                self.c.box("Metal1", end, y_tie - 0.15, x_tie, y_tie + 0.15)

    # half gap: every column line but the half clocks crosses it
    def bridge_halves(self):
        frame = self.cell_frame
        plan = plan_write_path(self.device, 0.0)
        half = {snap(plan.x_phis), snap(plan.x_phisn), snap(self.cell_ports["INH"][1])}
        low = snap(self.row_origin(HALF_ROWS + 1) + frame[3])
        high = snap(self.row_origin(HALF_ROWS) + frame[1])
        for layer, x, width in column_lines(self.storage, self.layout, frame):
            if layer == "Metal3" and x in half:
                continue
            for column in range(1, COLUMNS + 1):
                x0 = self.column_origin(column) + x
                self.c.box(layer, x0 - width / 2, low - 0.01, x0 + width / 2, high + 0.01)

    # pins
    def label_rows(self):
        for row in range(1, ROWS + 1):
            y0 = self.row_origin(row)
            for net in ("PHIF", "PHIFN", "RST", "ROWSELN"):
                layer, x, y = self.cell_ports[net]
                self.label(layer, f"{net}_R{row}", x, y0 + y)

    def label_columns(self):
        frame = self.cell_frame
        for column in range(1, COLUMNS + 1):
            x0 = self.column_origin(column)
            for net in HALF_NETS:
                layer, x, _ = self.cell_ports[net]
                upper = net.replace("PHIS", "PHIS1").replace("INH", "INH1")
                lower = net.replace("PHIS", "PHIS2").replace("INH", "INH2")
                self.label(layer, f"{upper}_C{column}", x0 + x, self.row_origin(1) + frame[3] - 0.3)
                self.label(layer, f"{lower}_C{column}", x0 + x, self.row_origin(ROWS) + frame[1] + 0.3)
            layer, x, _ = self.cell_ports["COLSELN"]
            self.label(layer, f"COLSELN_C{column}", x0 + x, self.row_origin(1) + frame[3] - 0.3)

    # shared row lines join on Metal3 spines left of the array
    def draw_spines(self):
        self.spines = {}
        x = 0.0
        for net in SPINE_NETS:
            width = SPINE_WIDTH.get(net, METAL_WIDTH)
            x = snap(x - 0.6 - width / 2)
            self.spines[net] = x
            ys = [self.row_origin(row) + self.cell_ports[net][2] for row in range(1, ROWS + 1)]
            for y in ys:
                if net == "IN":
                    # the write line's stub and its via array carry the whole row's current
                    low, high = y - self.cell_ports[net][2] + IN_SPAN[0], y - self.cell_ports[net][2] + IN_SPAN[1]
                    self.c.box("Metal2", x - width / 2, low, 0.0, high)
                    via_array(self.c, "Via2", x - width / 2, low, x + width / 2, high)
                else:
                    self.c.box("Metal2", x - VIA_PAD / 2, y - METAL_WIDTH / 2, 0.0, y + METAL_WIDTH / 2)
                    self.c.via(x, y, "Metal2", "Metal3")
            bottom, top = min(ys) - VIA_PAD / 2, max(ys) + VIA_PAD / 2
            if net == "IN":
                bottom = min(ys) - self.cell_ports[net][2] + IN_SPAN[0]
                top = max(ys) - self.cell_ports[net][2] + IN_SPAN[1]
            self.c.box("Metal3", x - width / 2, bottom, x + width / 2, top)
            # IN is driven at the middle of its spine, so no row is more than two rows from it
            self.label("Metal3", net, x, 0.5 * (min(ys) + max(ys)) if net == "IN" else max(ys))
            x = snap(x - width / 2)

    # OUT and OUTB below the array, and the VREF columns down to their line, which draw_reference draws
    def draw_buses(self):
        bottom = self.array_bottom
        self.bus = {"OUT": snap(bottom - 1.0), "OUTB": snap(bottom - 1.0 - BUS_PITCH),
                    "VREF": snap(bottom - 1.0 - 2 * BUS_PITCH)}
        xs = {net: self.cell_ports[net][1] for net in ("OUT", "OUTB", "VREF")}
        for net, y in self.bus.items():
            columns = [self.column_origin(column) + xs[net] for column in range(1, COLUMNS + 1)]
            for x in columns:
                if net == "VREF":
                    self.c.box("Metal4", x - METAL_WIDTH / 2, y - METAL_WIDTH / 2, x + METAL_WIDTH / 2, bottom + 0.01)
                else:
                    self.c.box("Metal3", x - METAL_WIDTH / 2, y, x + METAL_WIDTH / 2, bottom + 0.01)
                    self.c.via(x, y, "Metal2", "Metal3")
            if net != "VREF":
                self.c.box("Metal2", self.spines["IN"] - VIA_PAD / 2, y - METAL_WIDTH / 2,
                           max(columns) + VIA_PAD / 2, y + METAL_WIDTH / 2)
        self.label("Metal2", "OUT", self.column_origin(1) + xs["OUT"], self.bus["OUT"])
        self.label("Metal2", "OUTB", self.column_origin(1) + xs["OUTB"], self.bus["OUTB"])
        self.vref_x = [self.column_origin(column) + xs["VREF"] for column in range(1, COLUMNS + 1)]

    # reference cell right of the array, its row lines level with row 4's
    def draw_reference(self):
        frame = ring_frame(self.reference, self.layout)
        x0 = snap(self.column_origin(COLUMNS + 2) + REFERENCE_GAP - frame[0])
        y0 = self.row_origin(ROWS)
        self.place(self.reference, x0, y0)
        self.reference_box = (x0 + frame[0], y0 + frame[1], x0 + frame[2], y0 + frame[3])

        # IN, VLO and the VSS line cross the gap on Metal2
        _, _, y = self.cell_ports["VLO"]
        self.c.box("Metal2", self.array_right - 0.5, y0 + y - METAL_WIDTH / 2, x0 + frame[0] + 0.5,
                   y0 + y + METAL_WIDTH / 2)
        self.c.box("Metal2", self.array_right - 0.5, y0 + IN_SPAN[0], x0 + frame[0] + 0.5, y0 + IN_SPAN[1])
        y_vss = y0 + RING_BOTTOM + 0.25
        self.c.box("Metal2", self.array_right - 0.5, y_vss - SUPPLY_WIDTH / 2, x0 + frame[0] + 0.5,
                   y_vss + SUPPLY_WIDTH / 2)

        for net, suffix in (("PHIF", "PHIF_REF"), ("PHIFN", "PHIFN_REF"), ("RST", "RST_REF"),
                            ("PHIS", "PHIS_REF"), ("PHISN", "PHISN_REF"), ("INH", "INH_REF")):
            layer, x, y = self.reference_ports[net]
            self.label(layer, suffix, x0 + x, y0 + y)

        # VREF rises from the bus to the S stack of the first unit, over a grounded Metal3 shield
        _, x, y = self.reference_ports["VREF"]
        x, y = via_stack_at(self.reference, self.layout, y)
        x_vref, y_vref = snap(x0 + x), snap(y0 + y)
        y_bus = self.bus["VREF"]
        self.c.box("Metal4", self.vref_x[0] - VIA_PAD / 2, y_bus - METAL_WIDTH / 2, x_vref + METAL_WIDTH / 2,
                   y_bus + METAL_WIDTH / 2)
        self.c.box("Metal4", x_vref - METAL_WIDTH / 2, y_bus - METAL_WIDTH / 2, x_vref + METAL_WIDTH / 2, y_vref)
        shield_top = snap(y_vref - INNER_PAD / 2 - 0.25)
        self.c.box("Metal3", x_vref - 0.35, self.reference_box[1], x_vref + 0.35, shield_top)
        self.c.centred("Via2", x_vref, y_vss, VIA, VIA)

    # bus sinks, their diode and the follower mirror's diode
    def draw_bias(self):
        c = self.c
        sink = self.device["QSINK"]
        top = snap(min(self.bus["VREF"], self.dummy_bottom) - 1.5)
        x = snap(self.column_origin(1) + 2.0)
        self.bias_devices = {}
        for name in ("QSINK_OUT", "QSINK_OUTB", "QBN"):
            t = Transistor(c, name, sink, x, top, top_aligned=True)
            self.bias_devices[name] = t
            x = snap(t.right + 1.5)
        # One finger has its source left and its drain right; two share the
        # drain between them, so that the sources go down to VSS outside the
        # bar that joins the gates.
        if sink["ng"] > 2:
            raise ValueError(f"the bus sinks are drawn with one or two fingers, not {sink['ng']}")
        y_vbn = snap(top - sink["w"] / sink["ng"] - 1.2)
        y_vss = snap(y_vbn - 0.9)
        for name, t in self.bias_devices.items():
            y_gate = t.gate_contact("bottom")
            t.stub(t.gates[0], y_gate, y_vbn)
            for strip in t.parity(0):
                t.extend(strip, y_vss)
                c.via(t.strips[strip], y_vss, "Metal1", "Metal2")
        first, last = self.bias_devices["QSINK_OUT"], self.bias_devices["QBN"]
        drain = 1  # the strip of each sink and of the diode that is its drain
        c.hwire("Metal2", first.gates[0], last.strips[drain], y_vbn)
        c.hwire("Metal2", first.strips[0], last.strips[-1], y_vss, SUPPLY_WIDTH)
        self.y_bias_vss = y_vss

        # drains: OUT and OUTB up to their buses, QBN's to its gate line
        for name, net in (("QSINK_OUT", "OUT"), ("QSINK_OUTB", "OUTB")):
            t = self.bias_devices[name]
            c.via(t.strips[drain], top - 0.5, "Metal1", "Metal3")
            c.vwire("Metal3", t.strips[drain], top - 0.5, self.bus[net])
            c.via(t.strips[drain], self.bus[net], "Metal2", "Metal3")
        qbn = self.bias_devices["QBN"]
        c.via(qbn.strips[drain], top - 0.5, "Metal1", "Metal3")
        c.vwire("Metal3", qbn.strips[drain], top - 0.5, y_vbn)
        c.via(qbn.strips[drain], y_vbn, "Metal2", "Metal3")
        self.label("Metal2", "VBN", qbn.gates[0], y_vbn)

        # follower mirror diodes and the mode switch in one well, diode sources and well on VDD
        # A tap follows every device, because the row outgrows the 20 um that LU.a allows to a tap.
        names = ["QBP"] + [f"QBPR{index}" for index in range(1, self.design["bias"]["read_ratio"])] + ["QMODE"]
        x = snap(qbn.right + 3.0)
        row, tap_xs = [], []
        for name in names:
            t = Transistor(c, name, self.device["QMODE" if name == "QMODE" else "Q7"], x, top, top_aligned=True)
            row.append(t)
            tap_xs.append(snap(t.right + TAP_GAP))
            x = snap(tap_xs[-1] + TAP_SIZE + TAP_GAP)
        qbp, diodes, mode = row[0], row[:-1], row[-1]
        bottom = min(t.y for t in row)
        last = place_well(c, qbp.x - 0.31, tap_xs[-1] + TAP_SIZE + 0.24, bottom - 0.31, top + 0.31, tap_xs[-1])
        taps = [draw_well_tap(c, tap_x, last[1] - 0.03) for tap_x in tap_xs[:-1]] + [last]
        y_vdd = snap(bottom - 1.2)
        for t in diodes:
            for strip in t.parity(0):
                t.extend(strip, y_vdd)
                c.via(t.strips[strip], y_vdd, "Metal1", "Metal2")
        for tap in taps:
            c.box("Metal1", tap[0] + 0.3, y_vdd, tap[0] + 0.46, tap[1] + 0.1)
            c.via(tap[0] + 0.38, y_vdd, "Metal1", "Metal2")
        c.hwire("Metal2", qbp.strips[0], last[0] + 0.38, y_vdd, SUPPLY_WIDTH)

        # gates and the switch's sources on one Metal1 bar, which is VBP
        for t in diodes:
            y_gate = t.gate_contact("top", -1e9)  # no floor: the default keeps contacts above a cell's origin
        switch_sources = mode.parity(0)
        for strip in switch_sources:
            mode.extend(strip, y_gate + 0.15)
        c.box("Metal1", qbp.gates[0] - 0.15, y_gate - 0.15, mode.strips[switch_sources[-1]] + 0.08, y_gate + 0.15)
        c.via(qbp.gates[0], y_gate, "Metal1", "Metal2")

        # drains: the first diode's join its gate on Metal2, the others VBPR with the switch's
        y_mid = snap(0.5 * (qbp.y + qbp.top))
        drains = qbp.parity(1)
        for strip in drains:
            qbp.strip_via(strip, y_mid)
        x_drain = qbp.strips[drains[-1]]
        c.hwire("Metal2", qbp.strips[drains[0]], x_drain, y_mid)
        c.vwire("Metal2", x_drain, y_mid, y_gate)
        vbpr = [(t, strip) for t in diodes[1:] + [mode] for strip in t.parity(1)]
        for t, strip in vbpr:
            t.strip_via(strip, y_mid, reach=True)
        c.hwire("Metal2", vbpr[0][0].strips[vbpr[0][1]], vbpr[-1][0].strips[vbpr[-1][1]], y_mid)

        # WMODE from below the switch
        y_mode = mode.gate_contact("bottom")
        c.via(mode.gates[0], y_mode, "Metal1", "Metal2")
        c.hwire("Metal2", mode.gates[0], mode.gates[-1], y_mode)
        self.label("Metal2", "WMODE", mode.gates[0], y_mode)

        # VBP and VDD to their spines
        for net, y in (("VBP", y_gate), ("VDD", y_vdd)):
            spine = self.spines[net]
            c.hwire("Metal2", spine, x_drain if net == "VBP" else qbp.strips[0], y)
            c.via(spine, y, "Metal2", "Metal3")
            top_of_spine = self.row_origin(ROWS) + self.cell_ports[net][2]
            c.vwire("Metal3", spine, y, top_of_spine, SUPPLY_WIDTH if net == "VDD" else METAL_WIDTH)

    # tile guard ring
    def draw_ring(self):
        shapes = db.Region(self.top.begin_shapes_rec(self.layout.layer(*LAYERS["Activ"])))
        for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "NWell"):
            shapes += db.Region(self.top.begin_shapes_rec(self.layout.layer(*LAYERS[name])))
        box = shapes.bbox().to_dtype(self.layout.dbu)
        x1, y1 = snap(box.left - EDGE - 0.5), snap(box.bottom - EDGE - 0.5)
        x2, y2 = snap(box.right + EDGE + 0.5), snap(box.top + EDGE + 0.5)
        place_guard_ring(self.c, x1, y1, x2, y2)
        self.label("Metal1", "VSS", x1 + 0.25, 0.5 * (y1 + y2))
        self.ring = (x1, y1, x2, y2)

        # every row's VSS lines and the bias VSS line reach the ring's left side
        x_ring = snap(x1 + 0.25)
        lines = [self.y_bias_vss]
        for row in range(1, ROWS + 1):
            lines += [self.row_origin(row) + self.cell_frame[1] + 0.25, self.row_origin(row) + self.cell_frame[3] - 0.25]
        for y in sorted(set(snap(y) for y in lines)):
            end = self.bias_devices["QSINK_OUT"].strips[0] if y == snap(self.y_bias_vss) else self.cell_frame[0] + 0.5
            self.c.box("Metal2", x_ring, y - SUPPLY_WIDTH / 2, end, y + SUPPLY_WIDTH / 2)
            self.c.via(x_ring, y, "Metal1", "Metal2")


def draw_tile(layout, design):
    return Tile(layout, design).draw()


if __name__ == "__main__":
    run_script(draw_tile, "ms_tile", globals())
