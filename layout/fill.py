import klayout.db as db

FILLER, NOFILL, SLIT, PIN = 22, 23, 24, 2     # datatypes
GRID = 0.005
MARGIN = 0.1                                  # kept over every spacing and width limit of the decks

# LAYERS
ACTIV, GATPOLY, CONT, PSD, TRANS, SALBLOCK, NWELL, NBULAY = 1, 5, 6, 14, 26, 28, 31, 32
ACTIV_MASK = (1, 20)
NSD_BLOCK = (7, 21)
PWELL_BLOCK = (46, 21)
NO_METAL_FILLER = (160, 0)
PR_BOUNDARY = (189, 0)
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67}
TOP_METALS = {"TopMetal1": 126, "TopMetal2": 134}

# DENSITY TARGET
# Activ must be 35 to 55 %, GatPoly at least 15 %, Metal1 to Metal5 35 to 60 %
# and the top metals 25 to 70 %. Activ and every metal are filled up to the same
# target and a layer already at it gets no fill, so Metal5 with its MIM bottom
# plates never grows towards 60 %. GatPoly has no upper bound and is filled
# wherever it fits.
TARGET = 0.45
ACTIV_MINIMUM, GATPOLY_MINIMUM = 0.35, 0.15     # AFil.g, GFil.g

# ACTIV AND GATPOLY PATTERN
# Columns of Activ squares alternate with GatPoly stripes, so the two fillers
# never overlap. The deck has no rule between them, and the gap is the GatPoly
# filler space.
ACTIV_SQUARE = 4.6          # AFil.a 5.0
ACTIV_PITCH = 5.2           # along a column, AFil.b 0.42
GATPOLY_STRIPE = 2.0        # GFil.a 5.0, GFil.b 0.7
FEOL_GAP = 0.8
FEOL_PERIOD = ACTIV_SQUARE + GATPOLY_STRIPE + 2 * FEOL_GAP

# METAL PATTERN
METAL_SQUARE = 4.9          # MFil.a2 5.0 on the bounding box
METAL_PITCH = 5.5           # MFil.b 0.42
TOP_SQUARE = 9.9            # TM1Fil.a1 and TM2Fil.a1 10.0
TOP_PITCH = 13.0            # TM1Fil.b and TM2Fil.b 3.0


class Block:
    """The top cell's shapes in database units, each layer read once."""

    def __init__(self, layout, top, keepout=None, metal_keepout=None):
        self.layout, self.top, self.read = layout, top, {}
        boundary = self.region(*PR_BOUNDARY)
        self.frame = db.Region(top.bbox())
        if not boundary.is_empty():
            self.frame &= boundary
        self.area = (boundary if not boundary.is_empty() else db.Region(top.bbox())).area()
        self.keepout = as_region(layout, keepout)
        self.metal_keepout = as_region(layout, metal_keepout)

    def dbu(self, value):
        return int(round(value / self.layout.dbu))

    def region(self, number, datatype=0):
        if (number, datatype) not in self.read:
            index = self.layout.find_layer(number, datatype)
            shapes = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self.read[number, datatype] = shapes.merged()
        return self.read[number, datatype]

    def regions(self, *specs):
        result = db.Region()
        for spec in specs:
            result += self.region(*spec) if isinstance(spec, tuple) else self.region(spec)
        return result.merged()

    def clear(self, region, rule):
        """Where a filler would come closer to region than the rule."""
        return region.sized(self.dbu(rule + MARGIN))

    def edges(self, region, rule):
        """Both sides of the edges of region, for the rules that let a filler lie well inside it."""
        return region.sized(self.dbu(rule + MARGIN)) - region.sized(-self.dbu(rule + MARGIN))

    def room(self, border, blocked):
        room = self.frame.sized(-self.dbu(border + MARGIN)) - self.keepout
        for region in blocked:
            room -= region
        return room.merged()

    def origin(self, border):
        """The corner of a pattern, at the frame's corner less the border, on the grid."""
        step = self.dbu(GRID)
        box = self.frame.bbox().enlarged(-self.dbu(border + MARGIN))
        return -(-box.left // step) * step, -(-box.bottom // step) * step


def as_region(layout, keepout):
    """A Region is taken as it is, in database units, and boxes in um."""
    if keepout is None:
        return db.Region()
    if isinstance(keepout, db.Region):
        return keepout.merged()
    region = db.Region()
    for item in keepout:
        if isinstance(item, (db.DBox, db.DPolygon)):
            region.insert(item.to_itype(layout.dbu))
        elif isinstance(item, (tuple, list)) and len(item) == 4 and all(isinstance(x, (int, float)) for x in item):
            region.insert(db.DBox(*item).to_itype(layout.dbu))
        else:
            raise TypeError(f"a keepout is a Region or boxes in um, not {item!r}")
    return region.merged()


def grid(room, origin, pitch, size, offset):
    """Boxes of size (width, height) at pitch (x, y) from origin, over the bounding box of room."""
    if room.is_empty():
        return db.Region()
    box = room.bbox()
    x0, y0 = origin[0] + offset[0], origin[1] + offset[1]
    columns = range(x0 + ((box.left - x0 - size[0]) // pitch[0] + 1) * pitch[0], box.right, pitch[0])
    rows = range(y0 + ((box.bottom - y0 - size[1]) // pitch[1] + 1) * pitch[1], box.top, pitch[1])
    return db.Region([db.Box(x, y, x + size[0], y + size[1]) for x in columns for y in rows])


def clipped(block, boxes, size, room, width, space):
    """boxes cut to room, without the parts narrower than width and without pieces too close to each other.

    The pitch of every pattern keeps whole boxes apart, so only the pieces of cut boxes are checked.
    """
    pieces, area = boxes & room, size[0] * size[1]
    whole, cut = pieces.with_area(area, area + 1, False), pieces.with_area(area, area + 1, True)
    half = block.dbu(width + MARGIN) // 2 + 1
    cut = cut.sized(-half).sized(half)
    for found in (cut.width_check(block.dbu(width + MARGIN)), cut.space_check(block.dbu(space + MARGIN))):
        if not found.is_empty():
            cut = cut.not_interacting(found.polygons(1))
    return whole + cut


def sizes(block, smallest, largest):
    """Square sizes in database units, in steps of twice the grid so that a centred square stays on it."""
    step = 2 * block.dbu(GRID)
    return list(range(-(-block.dbu(smallest) // step) * step, block.dbu(largest) // step * step + 1, step))


def phases(pitch):
    """Shifts of a pattern by quarters of its pitch, of which the fullest is drawn."""
    return [(pitch[0] * i // 4, pitch[1] * j // 4) for i in range(4) for j in range(4)]


def fitted(pattern, sizes, wanted):
    """The pattern at the smallest size whose area reaches wanted, or at the largest size."""
    if wanted <= 0:
        return db.Region()
    made = {}

    def make(index):
        if index not in made:
            made[index] = pattern(sizes[index])
        return made[index]

    low, high = 0, len(sizes) - 1
    if make(high).area() < wanted:
        return make(high)
    while low < high:
        middle = (low + high) // 2
        if make(middle).area() >= wanted:
            high = middle
        else:
            low = middle + 1
    return make(low)


def present(block, number):
    """The layer as the density deck counts it."""
    if number == ACTIV:
        return block.regions(ACTIV, ACTIV_MASK, (ACTIV, FILLER))
    if number == GATPOLY:
        return block.regions(GATPOLY, (GATPOLY, FILLER))
    return block.regions(number, (number, FILLER)) - block.region(number, SLIT)


# FRONT END
def front_end_fill(block):
    wells = block.regions(NWELL, NBULAY)
    trans = block.region(TRANS)
    activ_room = block.room(0.42, [
        block.region(ACTIV, NOFILL),
        block.clear(present(block, ACTIV), 0.42),                     # AFil.c1, AFil.b
        block.clear(block.regions(CONT, GATPOLY), 1.1),                # AFil.c
        block.edges(wells, 1.0),                                       # AFil.d
        block.clear(trans, 1.0),                                       # AFil.e
        block.clear(block.region(*PWELL_BLOCK), 1.5),                  # AFil.i, AFil.j
        block.region(GATPOLY, FILLER).sized(block.dbu(FEOL_GAP)),
    ])
    gatpoly_room = block.room(1.1, [
        block.region(GATPOLY, NOFILL),
        block.clear(block.regions(ACTIV, ACTIV_MASK, GATPOLY, CONT, PSD, NSD_BLOCK, SALBLOCK), 1.1),  # GFil.d
        block.clear(block.region(GATPOLY, FILLER), 0.8),               # GFil.c
        block.edges(wells, 1.1),                                       # GFil.e
        block.clear(trans, 1.1),                                       # GFil.f
        block.region(ACTIV, FILLER).sized(block.dbu(FEOL_GAP)),
    ])

    origin = block.origin(0.42)
    pitch = (block.dbu(FEOL_PERIOD), block.dbu(ACTIV_PITCH))
    slot = block.dbu(ACTIV_SQUARE)
    span = gatpoly_room.bbox()
    stripe = (block.dbu(GATPOLY_STRIPE), max(span.height(), 1))

    def squares(size, phase):
        inset = (slot - size) // 2
        boxes = grid(activ_room, origin, pitch, (size, size), (phase[0] + inset, phase[1] + inset))
        return clipped(block, boxes, (size, size), activ_room, 1.0, 0.42)     # AFil.a1, AFil.b

    def stripes(phase):
        boxes = grid(gatpoly_room, (origin[0], span.bottom), (pitch[0], stripe[1]), stripe,
                     (phase[0] + slot + block.dbu(FEOL_GAP), 0))
        return clipped(block, boxes, stripe, gatpoly_room, 0.7, 0.8)          # GFil.b, GFil.c

    # Take the shift whose weaker layer comes closest to its minimum.
    activ, gatpoly = present(block, ACTIV).area(), present(block, GATPOLY).area()
    square_sizes = sizes(block, 1.0 + MARGIN, ACTIV_SQUARE)

    def reach(shift):
        return min((activ + squares(square_sizes[-1], shift).area()) / ACTIV_MINIMUM,
                   (gatpoly + stripes(shift).area()) / GATPOLY_MINIMUM)

    phase = max(phases(pitch), key=reach)
    wanted = TARGET * block.area - activ
    return {ACTIV: fitted(lambda size: squares(size, phase), square_sizes, wanted), GATPOLY: stripes(phase)}


# METALS
def metal_fill(block, number):
    # The filler keeps the same space to its metal as to other filler on every metal.
    if number in TOP_METALS.values():
        square, pitch, smallest, space, trans = TOP_SQUARE, TOP_PITCH, 5.0, 3.0, 4.9      # TM1Fil.a, b, c, d
    else:
        square, pitch, smallest, space, trans = METAL_SQUARE, METAL_PITCH, 1.0, 0.42, 1.0  # MFil.a1, b, c, d
    room = block.room(space, [
        block.metal_keepout if number in METALS.values() else db.Region(),
        block.region(number, NOFILL),
        block.region(number, SLIT),
        block.region(*NO_METAL_FILLER),
        block.clear(block.regions(number, (number, PIN), (number, FILLER)), space),
        block.clear(block.region(TRANS), trans),
    ])
    origin = block.origin(space)
    step = block.dbu(pitch)

    def squares(size, phase):
        inset = (block.dbu(square) - size) // 2
        boxes = grid(room, origin, (step, step), (size, size), (phase[0] + inset, phase[1] + inset))
        return clipped(block, boxes, (size, size), room, smallest, space)

    square_sizes = sizes(block, smallest + MARGIN, square)
    phase = max(phases((step, step)), key=lambda shift: squares(square_sizes[-1], shift).area())
    wanted = TARGET * block.area - present(block, number).area()
    return fitted(lambda size: squares(size, phase), square_sizes, wanted)


def draw_fill(layout, top, keepout=None, metal_keepout=None):
    """Draw the filler of top into its child cell TOP_fill, made anew on every call, and return that cell.

    keepout gets no filler on any layer, and metal_keepout none on Metal1 to Metal5. Each is a Region
    in database units, or a list of DBox, DPolygon or (x1, y1, x2, y2) in um.
    """
    name = f"{top.name}_fill"
    if layout.has_cell(name):
        layout.delete_cell(layout.cell(name).cell_index())
    block = Block(layout, top, keepout, metal_keepout)

    shapes = front_end_fill(block)
    for number in list(METALS.values()) + list(TOP_METALS.values()):
        shapes[number] = metal_fill(block, number)

    cell = layout.create_cell(name)
    for number, region in shapes.items():
        if not region.is_empty():
            cell.shapes(layout.layer(number, FILLER)).insert(region)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    return cell


def densities(layout, top):
    """{layer name: density} as the kit's density deck counts them, over the boundary (189/0) or the extent."""
    block = Block(layout, top)
    names = {"Activ": ACTIV, "GatPoly": GATPOLY} | METALS | TOP_METALS
    return {name: present(block, number).area() / block.area for name, number in names.items()}
