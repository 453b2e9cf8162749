import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

DISTANCE = 0.6    # um, closest approach of a clock to a storage node with no shield between

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0), "Vmim": (129, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "pSD": (14, 0),
}
LABEL_DATATYPES = (2, 25)    # pin and text
LEVELS = {"Metal1": 1, "Metal2": 2, "Metal3": 3, "Metal4": 4, "Metal5": 5, "MIM": 5.5, "TopMetal1": 6}
LABELLED = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
STORAGE_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "MIM", "TopMetal1")
CLOCK_LAYERS = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
SHIELD_LAYERS = STORAGE_LAYERS

STORAGE_NAMES = ("S", "VREF")
CLOCK_PREFIXES = ("PHIF", "PHIS", "INH", "RST", "ROWSELN", "COLSELN")
SHIELD_NAME = "VSS"

CONDUCTORS = ("SourceDrain", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3",
              "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "Vmim", "MIM")
CONNECTIONS = (
    ("SourceDrain", "Cont"), ("GatPoly", "Cont"), ("Cont", "Metal1"),
    ("Metal1", "Via1"), ("Via1", "Metal2"), ("Metal2", "Via2"), ("Via2", "Metal3"),
    ("Metal3", "Via3"), ("Via3", "Metal4"), ("Metal4", "Via4"), ("Via4", "Metal5"),
    ("Metal5", "TopVia1"), ("TopVia1", "TopMetal1"), ("TopMetal1", "Vmim"), ("Vmim", "MIM"),
)


class CheckError(Exception):
    pass


@dataclass
class Finding:
    text: str
    location: tuple    # um

    def __str__(self):
        return f"{self.text} at ({self.location[0]:.3f}, {self.location[1]:.3f}) um"


@dataclass
class Net:
    name: str
    shapes: dict    # layer name to Region


@dataclass
class Report:
    path: str
    cell: str
    storage: int = 0
    clocks: int = 0
    shields: int = 0
    distance: float = DISTANCE
    findings: list = field(default_factory=list)

    def summary(self):
        return (f"shield rule: clean, {self.cell} in {self.path}, {self.storage} storage nets, "
                f"{self.clocks} clock nets, {self.shields} VSS nets, one closed guard ring, "
                f"distance {self.distance:g} um")


def role(name):
    if name in STORAGE_NAMES:
        return "storage"
    if name.startswith(CLOCK_PREFIXES):
        return "clock"
    if name == SHIELD_NAME:
        return "shield"
    return None


def centre(box, dbu):
    point = box.center()
    return (point.x * dbu, point.y * dbu)


# INPUT
def read(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} can't be read: {error}") from None
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise CheckError(f"{path} has no cell {cell}")
        return layout, top
    tops = list(layout.each_top_cell())
    if not tops:
        raise CheckError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(layout.cell(index).name for index in tops))
        raise CheckError(f"{path} has several top cells ({names}), give one with --cell")
    return layout, layout.cell(tops[0])


def region(layout, cell, name, recursive=True):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    if recursive:
        return db.Region(cell.begin_shapes_rec(index))
    return db.Region(cell.shapes(index))


# GUARD RING
def check_ring(layout, top, own_activ):
    dbu = layout.dbu
    ring = (own_activ & region(layout, top, "pSD")).merged()
    if ring.is_empty():
        raise CheckError(f"{top.name} has no guard ring (Activ under pSD in the cell itself)")
    pieces = list(ring.each())
    if len(pieces) > 1:
        return [Finding(f"guard ring: piece {number} of {len(pieces)}, one closed loop expected",
                        centre(piece.bbox(), dbu)) for number, piece in enumerate(pieces, 1)]
    loop = pieces[0]
    if loop.holes() != 1:
        state = "open" if loop.holes() == 0 else f"{loop.holes()} holes"
        return [Finding(f"guard ring: {state}, one closed loop expected", centre(loop.bbox(), dbu))]

    inside = db.Region(db.Polygon(list(loop.each_point_hole(0))))
    gates = (region(layout, top, "GatPoly") & region(layout, top, "Activ")).merged()
    capacitors = region(layout, top, "MIM").merged()
    findings = []
    for kind, devices in (("transistor gate", gates), ("MIM capacitor", capacitors)):
        for device in devices.not_inside(inside).each():
            findings.append(Finding(f"guard ring: {kind} outside the ring", centre(device.bbox(), dbu)))
    return findings


# NET EXTRACTION
def extract(layout, top):
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, spec in LAYERS.items():
        if name != "pSD":
            layers[name] = extractor.make_layer(layout.layer(*spec), name)
    layers["SourceDrain"] = layers["Activ"] - layers["GatPoly"]
    extractor.register(layers["SourceDrain"], "SourceDrain")
    for name in CONDUCTORS:
        extractor.connect(layers[name])
    for lower, upper in CONNECTIONS:
        extractor.connect(layers[lower], layers[upper])

    labels = []
    for name in LABELLED:
        number = LAYERS[name][0]
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            texts = extractor.make_text_layer(index, f"{name}.{datatype}")
            extractor.connect(layers[name], texts)
            labels += [(name, text) for text in texts.each()]
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise CheckError(f"no netlist was extracted for {top.name}")
    return extractor, layers, circuit, labels


def classify(layout, extractor, layers, circuit, labels):
    dbu = layout.dbu
    nets = {"storage": [], "clock": [], "shield": []}
    findings = []

    # LABELS OFF THEIR METAL
    for layer in LABELLED:
        spots = {}
        for name, text in labels:
            if name == layer and role(text.string) is not None:
                spots.setdefault(db.Box(text.position(), text.position()).enlarged(1, 1), set()).add(text.string)
        if not spots:
            continue
        marks = db.Region(list(spots))
        marks.merged_semantics = False
        for spot in marks.not_interacting(layers[layer]).each():
            for text in sorted(spots[spot.bbox()]):
                findings.append(Finding(f"label {text} sits on no {layer} shape, its net can't be judged",
                                        centre(spot.bbox(), dbu)))

    for net in circuit.each_net():
        names = sorted(set(net.name.split(","))) if net.name else []
        roles = {role(name) for name in names} - {None}
        if not roles:
            continue
        wanted = STORAGE_LAYERS if roles != {"clock"} else CLOCK_LAYERS
        shapes = {name: extractor.shapes_of_net(net, layers[name], True) for name in wanted}
        if len(roles) > 1:
            where = db.Region()
            for part in shapes.values():
                where += part
            findings.append(Finding(f"short: one net carries the labels {', '.join(names)}",
                                    centre(where.bbox(), dbu)))
            continue
        kind = roles.pop()
        label = ",".join(name for name in names if role(name) == kind)
        nets[kind].append(Net(label, shapes))
    return nets, findings


# SHIELD RULE
def approaches(node, clock, reach):
    if not node.interacting(clock).is_empty():
        return True
    return not node.separation_check(clock, reach, shielded=False).is_empty()


def check_shield(nets, distance, dbu):
    reach = round(distance / dbu)
    between = {}
    for low in LEVELS.values():
        for high in LEVELS.values():
            shield = db.Region()
            for layer in SHIELD_LAYERS:
                if min(low, high) < LEVELS[layer] < max(low, high):
                    for net in nets["shield"]:
                        shield += net.shapes[layer]
            between[low, high] = shield.merged()

    findings = []
    for clock in nets["clock"]:
        # Mode 1 grows corners as an octagon tangent to the circle of the
        # distance, so the part near a corner is slightly larger than exact.
        grown = {layer: shapes.sized(reach, reach, 1) for layer, shapes in clock.shapes.items()
                 if not shapes.is_empty()}
        for node in nets["storage"]:
            pieces = []
            for clock_layer, reached in grown.items():
                for node_layer in STORAGE_LAYERS:
                    shapes = node.shapes[node_layer]
                    if shapes.is_empty() or not shapes.bbox().overlaps(reached.bbox()):
                        continue
                    near = shapes & reached
                    if near.is_empty() or not approaches(shapes, clock.shapes[clock_layer], reach):
                        continue
                    bare = near - between[LEVELS[clock_layer], LEVELS[node_layer]]
                    if not bare.is_empty():
                        pieces.append((bare, clock_layer, node_layer))
            findings += crossings(clock.name, node.name, pieces, distance, dbu)
    return findings


def crossings(clock, node, pieces, distance, dbu):
    """One finding for every group of bare pieces that lie within the distance of each other."""
    if not pieces:
        return []
    everything = db.Region()
    for bare, _, _ in pieces:
        everything += bare
    findings = []
    for group in everything.sized(round(distance / dbu / 2)).merged().each():
        area = db.Region(group)
        clock_layers, node_layers, extent = set(), set(), db.Box()
        for bare, clock_layer, node_layer in pieces:
            touched = bare.interacting(area)
            if not touched.is_empty():
                clock_layers.add(clock_layer)
                node_layers.add(node_layer)
                extent += touched.bbox()
        clock_text = ", ".join(sorted(clock_layers, key=LEVELS.get))
        node_text = ", ".join(sorted(node_layers, key=LEVELS.get))
        findings.append(Finding(
            f"shield: {clock} ({clock_text}) within {distance:g} um of {node} ({node_text}) "
            f"with no {SHIELD_NAME} between", centre(extent, dbu)))
    return findings


def check(path, cell=None, distance=DISTANCE):
    """Runs the rule on one GDS and returns a Report, or raises CheckError when it can't judge."""
    layout, top = read(path, cell)
    report = Report(str(path), top.name, distance=distance)
    own_activ = region(layout, top, "Activ", recursive=False)
    report.findings += check_ring(layout, top, own_activ)

    # The extraction works on the flattened cell, so labels in subcells name
    # the nets they sit on. The layout is our own copy.
    top.flatten(True)
    extractor, layers, circuit, labels = extract(layout, top)
    nets, findings = classify(layout, extractor, layers, circuit, labels)
    report.findings += findings
    report.storage, report.clocks, report.shields = (len(nets[kind]) for kind in ("storage", "clock", "shield"))
    if not nets["storage"]:
        raise CheckError(f"{top.name} has no storage net ({' or '.join(STORAGE_NAMES)}) to judge")
    if not nets["clock"]:
        raise CheckError(f"{top.name} has no clock or control net ({', '.join(CLOCK_PREFIXES)}) to judge")

    report.findings += check_shield(nets, distance, layout.dbu)
    return report


def findings(path, cell=None, distance=DISTANCE):
    return check(path, cell, distance).findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kotka_sizer.shield_rule")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell to check (default: the only top cell)")
    options = parser.parse_args(argv)
    try:
        report = check(options.gds, options.cell)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if report.findings:
        for finding in report.findings:
            print(finding)
        return 1
    print(report.summary())
    return 0


if __name__ == "__main__":
    sys.exit(main())
