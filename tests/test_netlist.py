import re
import subprocess
import sys
from pathlib import Path

import pytest

from kotka_sizer import cli, netlist
from kotka_sizer import design as design_module
from kotka_sizer.design import DesignError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

BAD_CASES = [
    ("garbled", "not valid TOML"),
    ("nokit", "unknown kit 'nokit'"),
    ("wide_finger", "device Q1D: width 10.01 um per finger is outside"),
    ("narrow_finger", "device Q4: width 0.14 um per finger is outside"),
    ("short_length", "device Q4: length 0.12 um is outside"),
    ("missing_device", "devices missing: Q9"),
    ("off_grid_finger", "device Q2: width per finger 0.755 um is not on the kit's 10 nm grid"),
    ("large_reference", "[reference]: k must be a whole number from 1 to 16, found 17"),
    ("fractional_reference", "[reference]: k must be a whole number from 1 to 16, found 2.5"),
    ("no_reference", "no [reference] table"),
]


def instances(text):
    return {line.split()[0] for line in text.splitlines() if line.startswith("X")}


# COMMITTED NETLISTS

def test_committed_netlists_match_rendering(tmp_path):
    written = netlist.render_all(root=tmp_path)

    relative = sorted(path.relative_to(tmp_path).as_posix() for path in written)
    assert relative == ["benches/boundary.sp", "benches/droop.sp", "benches/inl.sp", "benches/pedestal.sp",
                        "benches/psrr.sp", "benches/readout.sp", "benches/write.sp", "cells/ms_cell.spice",
                        "cells/ms_ref.spice"]
    for name in relative:
        assert (tmp_path / name).read_text() == (ROOT / name).read_text(), f"{name} is stale, run make netlists"


def test_render_command(tmp_path):
    assert cli.main(["render", "--root", str(tmp_path)]) == 0
    assert (tmp_path / "cells" / "ms_cell.spice").is_file()
    assert (tmp_path / "benches" / "write.sp").is_file()


# BAD DESIGN POINTS

def test_missing_design_point(tmp_path):
    chosen = tmp_path / "absent_chosen.toml"
    with pytest.raises(DesignError, match=re.escape(str(chosen))):
        netlist.render_all(chosen, root=tmp_path)


@pytest.mark.parametrize("case, message", BAD_CASES)
def test_bad_design_point(tmp_path, case, message):
    chosen = CASES / f"{case}_chosen.toml"
    with pytest.raises(DesignError) as raised:
        netlist.render_all(chosen, root=tmp_path)

    assert str(raised.value).startswith(f"{chosen}: ")
    assert message in str(raised.value)
    assert not any(tmp_path.iterdir())


def test_command_line_rejects_bad_input(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "kotka_sizer.netlist", "--chosen", "tests/cases/nokit_chosen.toml",
         "--root", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)

    assert result.returncode == 2
    assert result.stderr.startswith("error: ")
    assert "nokit" in result.stderr


@pytest.mark.parametrize("k", [1, 16])
def test_reference_scale_at_its_bounds(tmp_path, k):
    chosen = tmp_path / "chosen.toml"
    chosen.write_text((ROOT / "design" / "chosen.toml").read_text().replace("\nk = 8\n", f"\nk = {k}\n"))
    netlist.render_all(chosen, root=tmp_path)
    reference = (tmp_path / "cells" / "ms_ref.spice").read_text()

    capacitor = design_module.load(chosen)["device"]["C"]
    assert f"XC VREF VSS cap_cmim w={capacitor['w']:g}u l={capacitor['l']:g}u m={k}" in reference
    assert all(line.endswith(f" m={k}") for line in reference.splitlines() if line.startswith("XQ"))


# OPTIONAL DUMMY

def test_q2d_follows_its_width(tmp_path):
    committed = instances((ROOT / "cells" / "ms_cell.spice").read_text())
    netlist.render_all(CASES / "no_q2d_chosen.toml", root=tmp_path)
    without = instances((tmp_path / "cells" / "ms_cell.spice").read_text())

    assert "XQ2D" in committed
    assert without == committed - {"XQ2D"}


# KIT RANGES

@pytest.mark.parametrize("model", sorted(design_module.KITS["ihp-sg13g2"]))
@pytest.mark.parametrize("key", ["w", "l"])
def test_kit_range_edges(model, key):
    kind = "cap" if model.startswith("cap") else model.split("_")[-1]
    ranges = design_module.KITS["ihp-sg13g2"]
    low, high = ranges[model][key]
    inside = {name: round(sum(bounds) / 2, 2) for name, bounds in ranges[model].items()}
    for value, fits in ((low, True), (high, True), (round(low - 0.01, 2), False), (round(high + 0.01, 2), False)):
        entry = dict(inside, model=model, **{key: value})
        if kind != "cap":
            entry["ng"] = 1
        if fits:
            design_module._check_device("case", "Q", kind, entry, ranges)
        else:
            with pytest.raises(DesignError, match="outside the kit's"):
                design_module._check_device("case", "Q", kind, entry, ranges)


# DECKS

@pytest.mark.parametrize("text, message", [
    ("title\nR1 a 0 1k\n.end\n", "exactly one .control"),
    ("title\nR1 a 0 1k\n.control\nop\n.endc\n", "must end with .end"),
    ("title\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n", "exactly one .control"),
])
def test_garbled_deck_fails(text, message):
    with pytest.raises(ValueError, match=message):
        netlist.split_deck(text)


def test_split_deck():
    circuit, commands = netlist.split_deck("title\nR1 a 0 1k\n.control\n* MEASURES\nop\n\nprint v(a)\n.endc\n.end\n")
    assert circuit == "title\nR1 a 0 1k\n"
    assert commands == ["op", "print v(a)"]


# SUPPLY RIPPLE BENCH

def sources(text):
    """{name: (node, value)} of the voltage sources of a deck."""
    found = {}
    for line in text.splitlines():
        if line.startswith("V"):
            name, node, _, value = line.split(maxsplit=3)
            found[name] = (node, value)
    return found


def test_psrr_controls_high_during_the_read_follow_the_rail():
    text = netlist.render(design_module.load(), "psrr.sp.j2")
    found = sources(text)
    rail = found["Vdd"][1]
    tail = rail[rail.index(" ", len("PWL(0 {vdd}")):]

    assert tail.count("{vdd") > 40 and "{vdd-" in tail
    following = {node for node, value in found.values() if value.endswith(tail)}
    assert following == {"VDD", "PHIFN1", "PHIFN2", "PHIFN3", "PHIS1N", "PHIS2N", "INH1", "INH2",
                         "PHIFNR", "PHISNR", "INHR"}


def test_psrr_cells_take_the_clocks_of_their_half():
    text = netlist.render(design_module.load(), "psrr.sp.j2")
    cells = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith(("Xlow", "Xmiddle", "Xhigh"))}

    assert cells["Xlow"][4:7] == ["PHIS1", "PHIS1N", "INH1"]
    assert cells["Xmiddle"][4:7] == ["PHIS1", "PHIS1N", "INH1"]
    assert cells["Xhigh"][4:7] == ["PHIS2", "PHIS2N", "INH2"]
    assert [cells[name][-5] for name in ("Xlow", "Xmiddle", "Xhigh")] == ["OUT1", "OUT2", "OUT3"]


# VREF LOAD

def vref_load(text):
    """The m of each device of the vref_half subcircuit, and its instances."""
    body = re.search(r"^\.subckt vref_half .*?$(.*?)^\.ends vref_half", text, re.MULTILINE | re.DOTALL).group(1)
    multipliers = {line.split()[0]: line.split("m=")[-1] for line in body.splitlines() if line.startswith("X")}
    return multipliers, [line for line in text.splitlines() if line.startswith("X") and line.endswith(" vref_half")]


@pytest.mark.parametrize("template, cells", [
    ("droop.sp.j2", 2), ("inl.sp.j2", 2), ("readout.sp.j2", 2), ("pedestal.sp.j2", 1), ("psrr.sp.j2", 3),
])
def test_vref_carries_sixteen_reference_halves(template, cells):
    text = netlist.render(design_module.load(), template)
    multipliers, placed = vref_load(text)

    assert sum(1 for line in text.splitlines() if line.endswith(" ms_cell")) == cells
    assert multipliers == {name: str(16 - cells) for name in ("XQ6", "XQ8", "XQ10", "XQ12", "XQ14")}
    assert placed == ["Xvref VREF VBP OUTB1 VDD VSS vref_half"]
