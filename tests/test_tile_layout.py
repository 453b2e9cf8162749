import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from kotka_sizer import design as design_module
from kotka_sizer import shield_rule

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
COPIED = ("layout", "design", "kotka_sizer")


def build_tile(directory, patch=None, refused=None):
    """Copies the layout scripts, applies a patch from tests/cases, and draws the tile.

    With refused, the drawing must fail with that text in its output instead.
    """
    for folder in COPIED:
        shutil.copytree(ROOT / folder, directory / folder, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        applied = subprocess.run(["patch", "-p1", "-i", str(CASES / patch)], cwd=directory,
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr

    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    output = directory / "ms_tile.gds"
    # An own temporary folder: the kit's PCell library writes and deletes
    # fixed-name files there, so klayout runs must not share one.
    scratch = directory / "tmp"
    scratch.mkdir()
    env = dict(os.environ, TMPDIR=str(scratch),
               KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout")
    result = subprocess.run(
        [klayout, "-zz", "-rd", "chosen=design/chosen.toml", "-rd", f"output={output}", "-r", "layout/tile.py"],
        cwd=directory, env=env, capture_output=True, text=True, timeout=300)
    if refused:
        assert result.returncode != 0 and refused in result.stdout + result.stderr, result.stdout + result.stderr
        return None
    assert result.returncode == 0, result.stdout + result.stderr
    return output


def test_tile_passes(tmp_path):
    report = shield_rule.check(build_tile(tmp_path))
    assert report.findings == []


def test_tile_holds_its_capacitors(tmp_path):
    # LVS drops devices whose terminals are all on one net, so it cannot tell
    # whether the edge dummies are drawn: count the MIM plates instead.
    design = design_module.load(ROOT / "design" / "chosen.toml")
    layout = kdb.Layout()
    layout.read(str(build_tile(tmp_path)))
    plates = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(36, 0)))
    plates.merge()
    assert plates.count() == 16 + design["reference"]["k"] + 16


@pytest.mark.parametrize("patch, expected", [
    ("phif_over_storage_node.patch", "PHIF"),
    ("phif_past_shield_distance.patch", "PHIF"),
    ("open_guard_ring.patch", "ring"),
])
def test_planted_layout_fails(tmp_path, patch, expected):
    report = shield_rule.check(build_tile(tmp_path, patch))
    assert report.findings, f"{patch} passed the shield rule"
    assert any(expected in str(finding) for finding in report.findings), report.findings


def test_clock_just_inside_distance_passes(tmp_path):
    report = shield_rule.check(build_tile(tmp_path, "phif_inside_shield_distance.patch"))
    assert report.findings == []


def test_sinks_in_three_fingers_are_refused(tmp_path):
    build_tile(tmp_path, "three_finger_sink.patch", refused="one or two fingers, not 3")
