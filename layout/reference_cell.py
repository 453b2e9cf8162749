import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from storage_cell import (  # noqa: E402
    BOTTOM_TRACKS, CONTACT_PITCH, MIM_Y, RING_BOTTOM, RING_WIDTH, SHIELD, TRACK_IN, TRACK_MID,
    TRACK_VLO, Cell, draw_write_unit, plan_write_path, run_script, snap)

PLATE_MARGIN = 0.60        # cmim bottom plate beyond the MIM
PLATE_TO_EDGE = 1.10       # bottom plate to the outer edge of the guard ring
LANE_PITCH = 0.60          # Metal3 lanes that join the unit rows
LANES = {"IN": TRACK_IN, "VLO": TRACK_VLO, "PHIF": BOTTOM_TRACKS["PHIF"], "PHIFN": BOTTOM_TRACKS["PHIFN"],
         "RST": BOTTOM_TRACKS["RST"], "M": TRACK_MID}


def ring_length(minimum):
    # Neighbouring units overlap on a ring side, so the end contacts of their
    # top and bottom sides fall close together. A side of 0.2 um plus whole
    # contact pitches puts its end contacts 0.5 um in, clear of any neighbour.
    return snap(0.2 + CONTACT_PITCH * math.ceil((minimum - 0.2) / CONTACT_PITCH - 1e-6))


def draw_reference_cell(layout, design):
    device = design["device"]
    cap = device["C"]
    k = design["reference"]["k"]
    cell = Cell(layout, design["reference"]["cell"])
    c = cell
    plan = plan_write_path(device, 0.0)

    # UNIT GRID
    # A MIM reaches over the first devices of the unit to its right and over
    # the bottom tracks of the unit above. Its bottom plate must clear the S
    # pad of the unit to its right and the plate of the unit above.
    rows = 2 if k % 2 == 0 else 1
    columns = k // rows
    pitch_x = max(plan.x_vss_right + 0.3, plan.mim_x - plan.q2 + cap["w"] + PLATE_MARGIN + 0.6)
    unit_width = ring_length(pitch_x + RING_WIDTH)
    pitch_x = snap(unit_width - RING_WIDTH)
    pitch_y = snap(max(SHIELD[1] + 0.2 - RING_BOTTOM, cap["l"] + 2 * PLATE_MARGIN + 0.3))
    lanes = {}
    channel = 0.0
    if rows > 1:
        lanes = {net: snap(RING_WIDTH + 0.45 + LANE_PITCH * index) for index, net in enumerate(LANES)}
        channel = snap(CONTACT_PITCH * math.ceil((lanes["M"] + 0.45 - plan.q1) / CONTACT_PITCH - 1e-6))
    origins_x = [snap(channel + column * pitch_x) for column in range(columns)]
    origins_y = [snap(row * pitch_y) for row in range(rows)]

    # UNITS
    units = {}
    for row, y in enumerate(origins_y):
        bottom = y + RING_BOTTOM
        top = y + pitch_y + RING_BOTTOM + RING_WIDTH
        if row == rows - 1:
            top = y + MIM_Y + cap["l"] + PLATE_MARGIN + PLATE_TO_EDGE
        for column, x in enumerate(origins_x):
            left = 0.0 if column == 0 else x
            right = x + unit_width
            if column == columns - 1:
                right = left + ring_length(x + plan.mim_x + cap["w"] + PLATE_MARGIN + PLATE_TO_EDGE - left)
            frame = tuple(snap(value) for value in (left, bottom, right, top))
            units[row, column] = draw_write_unit(c, device, x, y, frame, labelled=(row, column) == (0, 0))

    # COLUMN LINES: PHIS and PHISN joined along the bottom unit row, INH along the top edge
    # INH would cross the VREF strips of Q2 on the bottom row's middle tracks.
    first, last = units[0, 0], units[0, columns - 1]
    for net, track in (("PHIS", BOTTOM_TRACKS["PHIS"]), ("PHISN", BOTTOM_TRACKS["PHISN"])):
        if columns > 1 and net in first.columns:
            c.hwire("Metal2", first.columns[net], last.columns[net], origins_y[0] + track)
    if columns > 1:
        y_inh = snap(origins_y[-1] + MIM_Y + cap["l"] + PLATE_MARGIN + PLATE_TO_EDGE - 0.85)
        c.hwire("Metal2", first.columns["INH"], last.columns["INH"], y_inh)
        for column in range(columns):
            c.via(units[rows - 1, column].columns["INH"], y_inh, "Metal2", "Metal3")

    # ROW LINES AND M: joined in a channel left of the first unit column
    for net, x in lanes.items():
        low, high = origins_y[0] + LANES[net], origins_y[-1] + LANES[net]
        c.via(x, low, "Metal2", "Metal3")
        c.via(x, high, "Metal2", "Metal3")
        c.vwire("Metal3", x, low, high)
    for row in range(rows):
        first, last = units[row, 0], units[row, columns - 1]
        start = lanes["M"] if lanes else first.q1.strips[1]
        c.hwire("Metal2", start, last.q2.strips[0], first.track_mid)

    # VREF: TopMetal1 from every top plate to the next unit's S bar and to the plate above
    # Stacked top plates are closer than the TopMetal1 space, so the whole gap between them is filled.
    for (row, column), unit in units.items():
        plate = unit.top_plate
        if column + 1 < columns:
            neighbour = units[row, column + 1]
            c.box("TopMetal1", plate.right - 0.5, unit.s_bar - 0.82, neighbour.s_via_x, unit.s_bar + 0.82)
        if row + 1 < rows:
            above = units[row + 1, column].top_plate
            c.box("TopMetal1", plate.left, plate.top, plate.right, above.bottom)
            # the bottom plates meet under the strap, so it keeps its shield over the column clocks
            c.box("Metal5", plate.left - PLATE_MARGIN, plate.top, plate.right + PLATE_MARGIN, above.bottom)
    first = units[0, 0]
    c.label("Metal1", "VREF", snap(0.5 * (first.s_via_x + first.q4.strips[0])), first.s_bar)

    return cell.cell


if __name__ == "__main__":
    run_script(draw_reference_cell, "ms_ref", globals())
