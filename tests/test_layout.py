import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "layout/storage_cell.py"

METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1"}
DRAWING = 0  # datatype of drawn metal


def run_layout(chosen, output):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"

    # Check the script first, because klayout fails on a missing script too and
    # the error cases below would then pass for the wrong reason.
    assert (ROOT / SCRIPT).is_file(), f"{SCRIPT} does not exist"

    env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    return subprocess.run(
        [klayout, "-zz", "-rd", f"chosen={chosen}", "-rd", f"output={output}", "-r", SCRIPT],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)


def ports():
    for line in (ROOT / "cells" / "ms_cell.spice").read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "ms_cell":
            return words[2:]
    raise AssertionError("cells/ms_cell.spice has no .subckt ms_cell line")


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    output = tmp_path_factory.mktemp("layout") / "ms_cell.gds"
    result = run_layout("design/chosen.toml", output)
    assert result.returncode == 0, result.stdout + result.stderr

    layout = kdb.Layout()
    layout.read(str(output))
    assert layout.cell("ms_cell") is not None, "the GDS has no cell ms_cell"
    return layout


@pytest.fixture(scope="module")
def labels(layout):
    found = {}
    top = layout.cell("ms_cell")
    for index in layout.layer_indexes():
        number = layout.get_info(index).layer
        for shape in top.shapes(index).each(kdb.Shapes.STexts):
            found.setdefault(shape.text_string, []).append((number, shape.text_pos))
    return found


# PORT LABELS

def test_every_port_labelled(labels):
    missing = [port for port in ports() if port not in labels]
    assert not missing, f"ports without a label in ms_cell: {missing}"


def test_port_labels_on_metal(labels):
    wrong = [(port, number) for port in ports() for number, _ in labels.get(port, []) if number not in METALS]
    assert not wrong, f"port labels off the metal layers: {wrong}"


def test_port_labels_on_drawn_metal(layout, labels):
    top = layout.cell("ms_cell")
    floating = []
    for port in ports():
        for number, position in labels.get(port, []):
            index = layout.find_layer(number, DRAWING)
            drawn = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))
            probe = kdb.Region(kdb.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
            if drawn.interacting(probe).is_empty():
                floating.append((port, METALS.get(number, number), f"{position.x},{position.y}"))
    assert not floating, f"port labels on no drawn shape of their metal: {floating}"


# BAD DESIGN POINTS

def test_unknown_kit(tmp_path):
    output = tmp_path / "ms_cell.gds"
    result = run_layout("tests/cases/nokit_chosen.toml", output)

    assert result.returncode != 0
    assert "nokit" in result.stdout + result.stderr
    assert not output.exists()


def test_missing_design_point(tmp_path):
    output = tmp_path / "ms_cell.gds"
    chosen = tmp_path / "absent_chosen.toml"
    result = run_layout(chosen, output)

    assert result.returncode != 0
    assert "absent_chosen.toml" in result.stdout + result.stderr
    assert not output.exists()
