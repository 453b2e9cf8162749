import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import fill  # noqa: E402

FILLER = 22
DRAWN = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
         "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
TOP_METALS = ["TopMetal1", "TopMetal2"]
KEEPOUT = (60.0, 5.0, 75.0, 25.0)


def draw(layout, cell, layer, *box):
    cell.shapes(layout.layer(*DRAWN[layer])).insert(kdb.DBox(*box))


def small_block(path):
    """A block of 100 x 50 um with one device in a subcell, written to path and read back."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    device = layout.create_cell("device")
    draw(layout, device, "Activ", 0, 0, 10, 4)
    draw(layout, device, "GatPoly", 2, -0.5, 2.5, 4.5)
    draw(layout, device, "Cont", 5, 1.5, 5.16, 1.66)
    top.insert(kdb.DCellInstArray(device.cell_index(), kdb.DTrans(kdb.DVector(10, 10))))
    draw(layout, top, "GatPoly", 0, 30, 100, 30.5)
    draw(layout, top, "NWell", 30, 5, 55, 25)
    draw(layout, top, "pSD", 32, 7, 40, 12)
    draw(layout, top, "Activ", 33, 8, 39, 11)
    draw(layout, top, "Metal1", 0, 0, 100, 1)
    draw(layout, top, "Metal2", 20, 0, 21, 50)
    draw(layout, top, "Metal3", 0, 40, 100, 41)
    draw(layout, top, "Metal5", 5, 15, 25, 45)
    draw(layout, top, "TopMetal1", 70, 30, 95, 50)
    path = path / "block.gds"
    layout.write(str(path))
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.cell("block")


def drawn(layout, top, layer):
    index = layout.find_layer(*DRAWN[layer])
    return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()


def filler(layout, cell, layer):
    index = layout.find_layer(DRAWN[layer][0], FILLER)
    return kdb.Region() if index is None else kdb.Region(cell.shapes(index)).merged()


def um(value):
    return round(value * 1000)


def clear_of(shapes, fillers, distance):
    """No filler overlaps shapes or comes closer than distance to them."""
    return (shapes & fillers).is_empty() and shapes.separation_check(fillers, um(distance)).is_empty()


@pytest.fixture(scope="module")
def filled(tmp_path_factory):
    layout, top = small_block(tmp_path_factory.mktemp("fill"))
    extent = top.bbox()
    cell = fill.draw_fill(layout, top, keepout=[KEEPOUT])
    return layout, top, cell, extent


# LAYERS AND EXTENT

def test_fill_is_a_child_on_the_filler_datatype(filled):
    layout, top, cell, _ = filled
    assert cell.name == "block_fill"
    assert [layout.cell(index).name for index in top.each_child_cell()].count("block_fill") == 1
    used = [layout.get_info(index) for index in layout.layer_indexes() if not cell.shapes(index).is_empty()]
    assert used and all(info.datatype == FILLER for info in used)
    assert {info.layer for info in used} == {DRAWN[name][0] for name in ["Activ", "GatPoly"] + METALS + TOP_METALS}


def test_fill_stays_inside_the_extent(filled):
    layout, _, cell, extent = filled
    assert extent.contains(cell.bbox().p1) and extent.contains(cell.bbox().p2)


def test_fill_stays_out_of_the_keepout(filled):
    layout, _, cell, _ = filled
    keepout = kdb.Region(kdb.DBox(*KEEPOUT).to_itype(layout.dbu))
    for layer in ["Activ", "GatPoly"] + METALS + TOP_METALS:
        assert (filler(layout, cell, layer) & keepout).is_empty(), layer


def test_keepout_as_region(tmp_path):
    layout, top = small_block(tmp_path)
    keepout = kdb.Region(kdb.Box(0, 0, um(100), um(50)))
    cell = fill.draw_fill(layout, top, keepout=keepout)
    assert all(cell.shapes(index).is_empty() for index in layout.layer_indexes())


def test_metal_keepout_leaves_other_layers_filled(tmp_path):
    layout, top = small_block(tmp_path)
    cell = fill.draw_fill(layout, top, metal_keepout=[KEEPOUT])
    keepout = kdb.Region(kdb.DBox(*KEEPOUT).to_itype(layout.dbu))
    for layer in METALS:
        assert (filler(layout, cell, layer) & keepout).is_empty(), layer
    for layer in ["Activ", "GatPoly", "TopMetal2"]:
        assert not (filler(layout, cell, layer) & keepout).is_empty(), layer


def test_garbled_keepout_fails(tmp_path):
    layout, top = small_block(tmp_path)
    with pytest.raises(TypeError):
        fill.draw_fill(layout, top, keepout=["60 5 75 25"])


# SPACINGS

def test_activ_filler_spacings(filled):
    layout, top, cell, _ = filled
    activ = filler(layout, cell, "Activ")
    nwell = drawn(layout, top, "NWell")
    assert clear_of(drawn(layout, top, "Activ"), activ, 0.42)                                   # AFil.c1
    assert clear_of(drawn(layout, top, "GatPoly") + drawn(layout, top, "Cont"), activ, 1.1)     # AFil.c
    assert nwell.separation_check(activ, um(1.0)).is_empty()                                      # AFil.d
    assert not activ.inside(nwell).is_empty()
    assert nwell.enclosing_check(activ.inside(nwell), um(1.0)).is_empty()
    assert (activ.not_outside(nwell) - nwell).is_empty()


def test_gatpoly_filler_spacings(filled):
    layout, top, cell, _ = filled
    gatpoly = filler(layout, cell, "GatPoly")
    nearby = drawn(layout, top, "Activ") + drawn(layout, top, "GatPoly") + drawn(layout, top, "Cont")
    assert clear_of(nearby + drawn(layout, top, "pSD"), gatpoly, 1.1)                           # GFil.d
    assert drawn(layout, top, "NWell").separation_check(gatpoly, um(1.1)).is_empty()            # GFil.e


def test_activ_and_gatpoly_fillers_apart(filled):
    layout, _, cell, _ = filled
    activ, gatpoly = filler(layout, cell, "Activ"), filler(layout, cell, "GatPoly")
    assert not activ.is_empty() and not gatpoly.is_empty()
    assert clear_of(activ, gatpoly, 0.8)


# layer, space to drawn metal and between fillers, least width, greatest extent (um)
METAL_LIMITS = [(layer, 0.42, 1.0, 5.0) for layer in METALS] + [(layer, 3.0, 5.0, 10.0) for layer in TOP_METALS]


@pytest.mark.parametrize("layer, space, width, extent", METAL_LIMITS)
def test_metal_filler_spacings(filled, layer, space, width, extent):
    # MFil.c, MFil.b, MFil.a1 and MFil.a2, and the same rules of the top metals
    layout, top, cell, _ = filled
    shapes = filler(layout, cell, layer)
    assert clear_of(drawn(layout, top, layer), shapes, space)
    assert shapes.space_check(um(space)).is_empty()
    assert shapes.width_check(um(width)).is_empty()
    assert all(polygon.bbox().width() < um(extent) and polygon.bbox().height() < um(extent)
               for polygon in shapes.each())


def test_front_end_filler_widths(filled):
    layout, _, cell, _ = filled
    activ, gatpoly = filler(layout, cell, "Activ"), filler(layout, cell, "GatPoly")
    assert activ.width_check(um(1.0)).is_empty() and activ.space_check(um(0.42)).is_empty()      # AFil.a1, AFil.b
    assert activ.sized(-um(2.5)).is_empty()                                                      # AFil.a
    assert gatpoly.width_check(um(0.7)).is_empty() and gatpoly.space_check(um(0.8)).is_empty()   # GFil.b, GFil.c
    assert gatpoly.sized(-um(2.5)).is_empty()                                                    # GFil.a


# DENSITY

def test_densities_within_the_rules(filled):
    layout, top, _, _ = filled
    found = fill.densities(layout, top)
    assert 0.35 <= found["Activ"] <= 0.55
    assert found["GatPoly"] >= 0.15
    assert all(0.35 <= found[layer] <= 0.60 for layer in METALS)
    assert all(0.25 <= found[layer] <= 0.70 for layer in TOP_METALS)


@pytest.mark.parametrize("plate, filled_in", [(0.44, True), (0.46, False)])
def test_metal_at_the_target_gets_no_fill(plate, filled_in):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("plate")
    draw(layout, top, "Metal5", 0, 0, 100 * plate, 100)
    draw(layout, top, "Metal1", 99, 99, 100, 100)
    cell = fill.draw_fill(layout, top)
    assert filler(layout, cell, "Metal5").is_empty() != filled_in
    assert fill.densities(layout, top)["Metal5"] < 0.5


def test_widest_pattern_within_the_limits(monkeypatch):
    monkeypatch.setattr(fill, "TARGET", 1.0)
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("empty")
    draw(layout, top, "Metal1", 0, 0, 0.5, 0.5)
    draw(layout, top, "Metal1", 59.5, 59.5, 60, 60)
    cell = fill.draw_fill(layout, top)
    widest = {"Activ": 5.0, "GatPoly": 5.0} | {name: 5.0 for name in METALS} | {name: 10.0 for name in TOP_METALS}
    for layer, limit in widest.items():
        shapes = filler(layout, cell, layer)
        assert not shapes.is_empty() and shapes.sized(-um(limit / 2)).is_empty(), layer
        if layer in METALS + TOP_METALS:
            assert all(max(shape.bbox().width(), shape.bbox().height()) < um(limit) for shape in shapes.each()), layer
    assert fill.densities(layout, top)["Activ"] <= 0.55


def test_second_call_replaces_the_fill(tmp_path):
    layout, top = small_block(tmp_path)
    fill.draw_fill(layout, top)
    first = fill.densities(layout, top)
    fill.draw_fill(layout, top)
    assert [layout.cell(index).name for index in top.each_child_cell()].count("block_fill") == 1
    assert fill.densities(layout, top) == first


# NO ROOM

@pytest.mark.parametrize("size", [20.0, 0.5])
def test_no_room_gets_no_fill(size):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("full")
    for layer in DRAWN:
        draw(layout, top, layer, 0, 0, size, size)
    cell = fill.draw_fill(layout, top)
    assert all(cell.shapes(index).is_empty() for index in layout.layer_indexes())
