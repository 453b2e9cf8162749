import random
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from kotka_sizer import shield_rule
from kotka_sizer.shield_rule import DISTANCE, LAYERS

ROOT = Path(__file__).resolve().parent.parent
PIN, TEXT = 2, 25
BAR = (4.0, 5.0, 9.0, 5.3)    # the S bar in the top cell, um


class Drawing:
    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ms_tile")

    def box(self, layer, x1, y1, x2, y2, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*LAYERS[layer])).insert(kdb.DBox(x1, y1, x2, y2))

    def label(self, layer, name, x, y, datatype=TEXT, cell=None):
        cell = cell or self.top
        index = self.layout.layer(LAYERS[layer][0], datatype)
        cell.shapes(index).insert(kdb.DText(name, kdb.DTrans(kdb.DVector(x, y))))


def draw(path, shield="wide", crossing=True, beside=None, corner=None, ring="closed", device=(2.0, 2.0),
         capacitor=None, storage_label=True, clock_label=True, stray_label=False, cells=1):
    """Writes a toy tile: ring, transistor, storage cells with an S bar under a VSS shield, and clocks."""
    d = Drawing()

    # GUARD RING
    if ring != "none":
        bottom = [(0, 0, 9, 0.5), (11, 0, 20, 0.5)] if ring == "open" else [(0, 0, 20, 0.5)]
        for x1, y1, x2, y2 in bottom + [(0, 9.5, 20, 10), (0, 0, 0.5, 10), (19.5, 0, 20, 10)]:
            d.box("Activ", x1, y1, x2, y2)
            d.box("pSD", x1 - 0.05, y1 - 0.05, x2 + 0.05, y2 + 0.05)

    # TRANSISTOR
    x, y = device
    d.box("Activ", x, y, x + 1.5, y + 1.0)
    d.box("GatPoly", x + 0.65, y - 0.2, x + 0.85, y + 1.2)

    # STORAGE CELLS, one S bar each, 2 um apart
    cell = d.layout.create_cell("ms_cell")
    d.box("Metal1", 0, 0, 5, 0.3, cell=cell)
    if storage_label:
        d.label("Metal1", "S", 1.0, 0.15, cell=cell)
    shields = {"wide": (-0.5, -0.6, 5.5, 0.9), "narrow": (0, 0, 5, 0.3)}
    if shield in shields:
        d.box("Metal2", *shields[shield], cell=cell)
        d.label("Metal2", "VSS", 0.0, 0.15, datatype=PIN, cell=cell)
    for number in range(cells):
        offset = kdb.DVector(BAR[0], BAR[1] + 2.0 * number)
        d.top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(offset)))

    # CLOCKS
    if crossing:
        d.box("Metal3", 6.85, 1.0, 7.15, 9.0)
        if clock_label:
            d.label("Metal3", "PHIF_R1", 7.0, 1.5)
    if stray_label:
        d.label("Metal2", "RST_R1", 15.0, 8.0)
    if beside is not None:
        bottom = BAR[3] + beside
        d.box("Metal2", BAR[0], bottom, BAR[2], bottom + 0.3)
        if clock_label:
            d.label("Metal2", "PHIS1N_C3", BAR[0] + 0.2, bottom + 0.15, datatype=PIN)
    if corner is not None:
        x, y = BAR[2] + corner[0], BAR[3] + corner[1]
        d.box("Metal2", x, y, x + 1.0, y + 0.3)
        d.label("Metal2", "PHIS1N_C3", x + 0.5, y + 0.15)

    # CAPACITOR: S on the top plate, a Metal4 clock running under the bottom plate
    if capacitor is not None:
        d.box("Metal5", 12, 2, 17, 7)
        if capacitor == "grounded":
            d.label("Metal5", "VSS", 12.2, 2.2)
        d.box("MIM", 12.5, 2.5, 16.5, 6.5)
        d.box("Vmim", 13, 3, 16, 6)
        d.box("TopMetal1", 12.6, 2.6, 16.4, 6.4)
        d.label("TopMetal1", "S", 14.5, 4.5)
        d.box("Metal4", 11, 4.35, 18, 4.65)
        d.label("Metal4", "INH2_C1", 11.2, 4.5)

    d.layout.write(str(path))
    return path


def run(path, capsys, *options):
    status = shield_rule.main([str(path), *options])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# CLEAN LAYOUTS
def test_clean_tile_passes(tmp_path, capsys):
    status, out, _ = run(draw(tmp_path / "tile.gds"), capsys)
    assert status == 0
    assert out.startswith("shield rule: clean, ms_tile")


def test_labels_in_subcells_name_separate_nets(tmp_path):
    report = shield_rule.check(draw(tmp_path / "tile.gds", cells=2))
    assert report.findings == []
    assert (report.storage, report.clocks, report.shields) == (2, 1, 2)


def test_module_runs_from_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "kotka_sizer.shield_rule", str(draw(tmp_path / "tile.gds")),
                             "--cell", "ms_tile"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "clean" in result.stdout


# SHIELD
def test_missing_shield_fails_once_per_crossing(tmp_path, capsys):
    status, out, _ = run(draw(tmp_path / "tile.gds", shield="none", cells=2), capsys)
    lines = out.splitlines()
    assert status == 1
    assert len(lines) == 2
    for line, y in zip(lines, (5.15, 7.15)):
        assert line.startswith(f"shield: PHIF_R1 (Metal3) within {DISTANCE:g} um of S (Metal1)")
        assert line.endswith(f"at (7.000, {y:.3f}) um")


@pytest.mark.parametrize("gap, clean", [(DISTANCE + 0.01, True), (DISTANCE, True), (DISTANCE - 0.01, False)])
def test_clock_beside_the_storage_bar(tmp_path, gap, clean):
    found = shield_rule.findings(draw(tmp_path / "tile.gds", shield="none", crossing=False, beside=gap))
    if clean:
        assert found == []
    else:
        assert [finding.text for finding in found] == [
            f"shield: PHIS1N_C3 (Metal2) within {DISTANCE:g} um of S (Metal1) with no VSS between"]
        assert found[0].location == pytest.approx((6.5, 5.3), abs=0.01)


# A corner grown as an octagon reaches both of these, but only the second is nearer than the distance.
@pytest.mark.parametrize("offset, clean", [((0.58, 0.2), True), ((0.56, 0.2), False)])
def test_clock_off_the_corner_of_the_storage_bar(tmp_path, offset, clean):
    found = shield_rule.findings(draw(tmp_path / "tile.gds", shield="none", crossing=False, corner=offset))
    assert len(found) == (0 if clean else 1)


def test_shield_on_the_clock_level_does_not_count(tmp_path):
    found = shield_rule.findings(draw(tmp_path / "tile.gds", shield="narrow", crossing=False, beside=0.5))
    assert [finding.text for finding in found] == [
        f"shield: PHIS1N_C3 (Metal2) within {DISTANCE:g} um of S (Metal1) with no VSS between"]


@pytest.mark.parametrize("plate, clean", [("grounded", True), ("floating", False)])
def test_clock_under_the_capacitor(tmp_path, plate, clean):
    found = shield_rule.findings(draw(tmp_path / "tile.gds", capacitor=plate))
    if clean:
        assert found == []
    else:
        assert [finding.text for finding in found] == [
            f"shield: INH2_C1 (Metal4) within {DISTANCE:g} um of S (MIM, TopMetal1) with no VSS between"]


def test_label_off_its_metal_fails(tmp_path, capsys):
    status, out, _ = run(draw(tmp_path / "tile.gds", stray_label=True), capsys)
    assert status == 1
    assert out.splitlines() == [
        "label RST_R1 sits on no Metal2 shape, its net can't be judged at (15.000, 8.000) um"]


# GUARD RING
def test_open_ring_fails(tmp_path, capsys):
    status, out, _ = run(draw(tmp_path / "tile.gds", ring="open"), capsys)
    assert status == 1
    assert out.splitlines() == ["guard ring: open, one closed loop expected at (10.000, 5.000) um"]


def test_device_outside_the_ring_fails(tmp_path, capsys):
    status, out, _ = run(draw(tmp_path / "tile.gds", device=(22.0, 2.0)), capsys)
    assert status == 1
    assert out.splitlines() == ["guard ring: transistor gate outside the ring at (22.750, 2.500) um"]


# INPUTS THE CHECK CAN'T JUDGE
def garbled(path):
    path.write_bytes(random.Random(7).randbytes(4096))
    return path


@pytest.mark.parametrize("make, options, message", [
    (lambda path: path, [], "does not exist"),
    (garbled, [], "can't be read"),
    (lambda path: draw(path), ["--cell", "ms_nocell"], "has no cell ms_nocell"),
    (lambda path: draw(path, ring="none"), [], "has no guard ring"),
    (lambda path: draw(path, storage_label=False), [], "has no storage net"),
    (lambda path: draw(path, clock_label=False), [], "has no clock or control net"),
])
def test_unjudged_input_fails(tmp_path, capsys, make, options, message):
    status, out, err = run(make(tmp_path / "tile.gds"), capsys, *options)
    assert status == 2
    assert out == ""
    assert err.startswith("error: ") and message in err
