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
    ("no_tile", "no [tile] table"),
    ("dummy_named_as_cell", "[tile]: 'dummy' must name a cell apart from ms_cell, ms_ref, ms_tile, found 'ms_cell'"),
    ("small_ratio", "[bias]: read_ratio must be a whole number from 2 to 8, found 1"),
    ("large_ratio", "[bias]: read_ratio must be a whole number from 2 to 8, found 9"),
    ("fractional_ratio", "[bias]: read_ratio must be a whole number from 2 to 8, found 2.5"),
    ("negative_lag", "[timing]: phifn_lag_ns must be at least 0 and less than row_gap_ns (0.5), found -0.01"),
    ("long_lag", "[timing]: phifn_lag_ns must be at least 0 and less than row_gap_ns (0.5), found 0.5"),
    ("slow_fall", "[timing]: row_gap_ns less half of phif_rise_ns and phif_fall_ns leaves 0.05 ns"),
]


def instances(text):
    return {line.split()[0] for line in text.splitlines() if line.startswith("X")}


# RENDER COMMAND

def test_render_command(tmp_path):
    assert cli.main(["render", "--root", str(tmp_path)]) == 0
    assert (tmp_path / "cells" / "ms_cell.spice").is_file()
    assert (tmp_path / "benches" / "write.sp").is_file()


# NUMBERS

def test_late_edges_keep_their_resolution():
    assert netlist.ns(11754.45) == "11754.45n"
    assert netlist.ns(11754.4) == "11754.4n"
    assert netlist.ns(0.1 + 0.2) == "0.3n"
    assert netlist.um(15.7) == "15.7u"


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

RANGES = design_module.KITS["ihp-sg13g2"]


@pytest.mark.parametrize("model, key", [(model, key) for model in sorted(RANGES) for key in RANGES[model]])
def test_kit_range_edges(model, key):
    kind = design_module.KINDS[model]
    low, high = RANGES[model][key]
    step = 1 if key == "nx" else 0.01
    inside = {name: round(sum(bounds) / 2, 2) if name != "nx" else low for name, bounds in RANGES[model].items()}
    message = "must be a whole number of emitters" if key == "nx" else "outside the kit's"
    for value, fits in ((low, True), (high, True), (round(low - step, 2), False), (round(high + step, 2), False)):
        entry = dict(inside, model=model, **{key: value})
        if kind in ("nmos", "pmos"):
            entry["ng"] = 1
        if fits:
            design_module._check_device("case", "Q", kind, entry, RANGES)
        else:
            with pytest.raises(DesignError, match=message):
                design_module._check_device("case", "Q", kind, entry, RANGES)


@pytest.mark.parametrize("entry, message", [
    ({"model": "npn13G2", "nx": 1.5}, "'nx' must be a whole number of emitters from 1 to 10, found 1.5"),
    ({"model": "npn13G2", "nx": 1, "w": 1.0}, r"unknown keys \['w'\]"),
    ({"model": "rppd", "w": 1.0, "l": 0.5, "ng": 2}, r"unknown keys \['ng'\]"),
    ({"model": "sg13_lv_nmos", "w": 1.0, "l": 0.5, "ng": 1}, "model sg13_lv_nmos is not a npn"),
])
def test_buffer_device_entries(entry, message):
    kind = "res" if entry["model"] == "rppd" else "npn"
    with pytest.raises(DesignError, match=message):
        design_module._check_device("case", "QB", kind, entry, RANGES)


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


def pwl_points(value):
    """(time in ns, level text) of a PWL value written in ns."""
    tokens = value[len("PWL("):-1].split()
    return [(float(time.rstrip("n")), level) for time, level in zip(tokens[::2], tokens[1::2])]


def test_psrr_write_controls_follow_the_rail_through_the_writes():
    text = netlist.render(design_module.load(), "psrr_write.sp.j2")
    found = sources(text)
    first_read = min(time for time, level in pwl_points(found["Vrowsel1"][1]) if level == "0" and time > 0)
    # The write line's buffer, its input and its replica are on the 1.5 V rail,
    # and the trim windows drive only the bench's trim integrators.
    controls = {name for name in found if name not in ("Vdd", "Vss", "Vlo", "Vcas", "Vbuf", "Vlevel", "Vreplica",
                                                       "Vbufbias") and not name.startswith("Vtrimwindow")}

    assert controls == {"Vwmode", "Vrst", "Vphif1", "Vphifn1", "Vphif2", "Vphifn2", "Vphif3", "Vphifn3", "Vphif4",
                        "Vphifn4", "Vphis1",
                        "Vphisn1", "Vinh1", "Vphis2", "Vphisn2", "Vinh2", "Vphifr", "Vphifnr", "Vphisr", "Vphisnr",
                        "Vinhr", "Vrowsel1", "Vrowsel2", "Vrowsel3", "Vcolsel"}
    for name in controls:
        levels = [level for time, level in pwl_points(found[name][1]) if time < first_read]
        assert any(level.startswith(("{vdd+", "{vdd-")) for level in levels), name
        assert all(level == "0" or level.startswith("{vdd") for level in levels), name


def test_psrr_write_reference_takes_its_tile_slot_and_the_phase_steps_by_a_third():
    design = design_module.load()
    found = sources(netlist.render(design, "psrr_write.sp.j2"))
    slot = design["timing"]["row_gate_ns"] + design["timing"]["row_gap_ns"]
    rises = {}
    for name in ("Vphif1", "Vphifr"):
        points = pwl_points(found[name][1])
        rises[name] = [later for (earlier, low), (later, high) in zip(points, points[1:])
                       if low == "0" and high != "0"]

    # Row 1's first three gates are the trim gates, one at each level, before the first write.
    trim = rises["Vphif1"][:3]
    rises["Vphif1"] = rises["Vphif1"][3:]
    assert max(trim) < min(rises["Vphif1"]) - 100.0
    assert len(rises["Vphif1"]) == len(rises["Vphifr"]) == 3
    for cell, reference in zip(rises["Vphif1"], rises["Vphifr"]):
        assert reference - cell == pytest.approx(16 * slot)
    for earlier, later in zip(rises["Vphif1"], rises["Vphif1"][1:]):
        # 7/3 of the 1 us period: the phase at the write moves by 120 degrees
        assert later - earlier == pytest.approx(7000.0 / 3)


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
    assert multipliers == {name: str(16 - cells) for name in ("XQ6", "XQ8", "XQ10", "XQ12", "XQ14", "XQ16")}
    assert placed == ["Xvref VREF VBP VCAS OUTB1 VDD VSS vref_half"]


# TILE

TILE_PORTS = (
    "IN VLO VBP VBN VCAS WMODE OUT OUTB VDD VSS "
    + " ".join(f"PHIF_R{r} PHIFN_R{r} RST_R{r} ROWSELN_R{r}" for r in range(1, 5)) + " "
    + " ".join(f"PHIS1_C{c} PHIS1N_C{c} PHIS2_C{c} PHIS2N_C{c} INH1_C{c} INH2_C{c} COLSELN_C{c}" for c in range(1, 5))
    + " PHIF_REF PHIFN_REF PHIS_REF PHISN_REF INH_REF RST_REF").split()


def subcircuits(text):
    """{name: (ports, [instance lines])} of a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", "", text)
    found = {}
    for match in re.finditer(r"^\.subckt (\S+) (.*?)$(.*?)^\.ends \1$", joined, re.MULTILINE | re.DOTALL):
        body = [line.split() for line in match.group(3).splitlines() if line and not line.startswith("*")]
        found[match.group(1)] = (match.group(2).split(), body)
    return found


@pytest.fixture(scope="module")
def tile():
    return subcircuits((ROOT / "cells" / "ms_tile.spice").read_text())


def test_tile_ports_in_order(tile):
    ports, _ = tile["ms_tile"]
    assert ports == TILE_PORTS
    assert netlist.tile_ports() == TILE_PORTS


def test_tile_cells_take_the_clocks_of_their_row_and_half(tile):
    cells = {line[0]: line[1:] for line in tile["ms_tile"][1] if line[-1] == "ms_cell"}

    assert sorted(cells) == sorted(f"Xc{r}{c}" for r in range(1, 5) for c in range(1, 5))
    assert cells["Xc24"] == ["IN", "PHIF_R2", "PHIFN_R2", "PHIS1_C4", "PHIS1N_C4", "INH1_C4", "RST_R2", "VLO", "VREF",
                             "VBP", "VCAS", "ROWSELN_R2", "COLSELN_C4", "OUT", "OUTB", "VDD", "VSS", "ms_cell"]
    assert cells["Xc31"][3:6] == ["PHIS2_C1", "PHIS2N_C1", "INH2_C1"]
    assert all(nodes[13:15] == ["OUT", "OUTB"] for nodes in cells.values())


def test_tile_edge_and_reference(tile):
    design = design_module.load()
    lines = {line[0]: line[1:] for line in tile["ms_tile"][1]}
    sink, follower = design["device"]["QSINK"], design["device"]["Q7"]
    sink_size = ["sg13_lv_nmos", f"w={sink['w']:g}u", f"l={sink['l']:g}u", f"ng={sink['ng']}", "m=1"]

    assert lines["Xref"] == "IN PHIF_REF PHIFN_REF PHIS_REF PHISN_REF INH_REF RST_REF VLO VREF VSS ms_ref".split()
    assert lines["XQsink_out"] == ["OUT", "VBN", "VSS", "VSS"] + sink_size
    assert lines["XQsink_outb"] == ["OUTB", "VBN", "VSS", "VSS"] + sink_size
    assert lines["XQbn"] == ["VBN", "VBN", "VSS", "VSS"] + sink_size
    assert lines["XQbp"][:5] == ["VBP", "VBP", "VDD", "VDD", "sg13_lv_pmos"]
    assert lines["XQbp"][5:7] == [f"w={follower['w']:g}u", f"l={follower['l']:g}u"]
    assert lines["XQbp"][-1] == "m=1"
    assert sorted(name for name, nodes in lines.items() if nodes == ["VSS", "ms_dummy"]) == sorted(
        f"Xdummy{index}" for index in range(1, 17))


def test_tile_mode_switch_joins_the_read_diodes(tile):
    design = design_module.load()
    lines = {line[0]: line[1:] for line in tile["ms_tile"][1]}
    follower = design["device"]["Q7"]

    assert lines["XQbpr"][:5] == ["VBPR", "VBP", "VDD", "VDD", "sg13_lv_pmos"]
    assert lines["XQbpr"][5:7] == [f"w={follower['w']:g}u", f"l={follower['l']:g}u"]
    assert lines["XQbpr"][-1] == f"m={design['bias']['read_ratio'] - 1}"
    assert lines["XQmode"][:5] == ["VBPR", "WMODE", "VBP", "VDD", "sg13_lv_pmos"]


def test_cascodes_hold_the_read_branches_off_vdd():
    cells = subcircuits((ROOT / "cells" / "ms_cell.spice").read_text())
    lines = {line[0]: line[1:5] for line in cells["ms_cell"][1]}

    assert lines["XQ15"] == ["VDD", "VCAS", "N15", "VSS"]
    assert lines["XQ16"] == ["VDD", "VCAS", "N16", "VSS"]
    assert lines["XQ13"][2] == "N15" and lines["XQ14"][2] == "N16"


def test_tile_holds_no_ideal_element(tile):
    for name, (_, body) in tile.items():
        assert all(line[0].startswith("X") for line in body), name


def test_edge_dummy_is_tied_off(tile):
    design = design_module.load()
    ports, body = tile["ms_dummy"]
    capacitor, switch = design["device"]["C"], design["device"]["Q1"]

    assert ports == ["VSS"]
    assert body == [["XC", "VSS", "VSS", "cap_cmim", f"w={capacitor['w']:g}u", f"l={capacitor['l']:g}u", "m=1"],
                    ["XQ1", "VSS", "VSS", "VSS", "VSS", "sg13_lv_nmos", f"w={switch['w']:g}u", f"l={switch['l']:g}u",
                     f"ng={switch['ng']}", "m=1"]]


# TILE BENCHES

def pwl_edges(value):
    """(time in ns, level) points of a PWL source."""
    numbers = value[value.index("(") + 1:value.rindex(")")].split()
    return [(float(time.rstrip("n")), level) for time, level in zip(numbers[::2], numbers[1::2])]


@pytest.mark.parametrize("template", ["write.sp.j2", "boundary.sp.j2"])
def test_tile_bench_drives_every_input_pin_once(template):
    text = netlist.render(design_module.load(), template)
    driven = [node for node, _ in sources(text).values() if node != "WINDOW"]  # the write bench's step window
    tile_line = next(line.split() for line in re.sub(r"\n\+", "", text).splitlines() if line.startswith("Xtile "))

    assert tile_line[1:] == TILE_PORTS + ["ms_tile"]
    inputs = [pin for pin in TILE_PORTS if pin not in ("VBP", "VBN", "OUT", "OUTB")]
    assert sorted(driven) == sorted(inputs)
    assert "Ifollower VBP 0 " in text and "Isink VDD VBN " in text


def test_buffer_bench_drives_the_line_through_the_buffer():
    text = netlist.render(design_module.load(), "buffer.sp.j2")
    driven = [node for node, _ in sources(text).values()]
    tile_line = next(line.split() for line in re.sub(r"\n\+", "", text).splitlines() if line.startswith("Xtile "))

    assert tile_line[1:] == TILE_PORTS + ["ms_tile"]
    inputs = [pin for pin in TILE_PORTS if pin not in ("IN", "VBP", "VBN", "OUT", "OUTB")]
    assert sorted(node for node in driven if node in TILE_PORTS) == sorted(inputs)
    assert "\nXbuf VIN IN VBUF VBNBUF VSS ms_buffer\n" in text
    assert "Ibias VBIAS VBNBUF " in text


# WRITE LINE OF THE DIFFERENTIAL BENCHES

LINE_BENCHES = [("droop.sp.j2", (1, 2)), ("inl.sp.j2", (1, 2)), ("psrr_write.sp.j2", (1, 2, 3))]


@pytest.mark.parametrize("template, rows", LINE_BENCHES)
def test_differential_benches_drive_the_line_through_the_buffer(template, rows):
    text = netlist.render(design_module.load(), template)
    lines = text.splitlines()
    names = [line.split()[0] for line in lines if line and line[0] in "XVRIE"]

    assert not any(line.startswith("Vin ") for line in lines)
    assert "Xbuf VIN IN VBUF VBNBUF VSS ms_buffer" in lines
    assert "Rsource VSOURCE VIN 50" in lines
    # The buffer comes after the cells and the VREF load, so their draws of
    # mismatch stay as they were.
    assert names.index("Xbuf") > names.index("Xvref") > max(
        index for index, name in enumerate(names) if name in ("Xref", "Xlow", "Xhigh", "Xsame", "Xcell"))
    # Each row carries the cells of the other columns on the line, four in a
    # row that holds no cell of the bench, each row on its own clocks.
    loads = {line.split()[2]: line.split()[-1] for line in lines if line.startswith("Xline")}
    assert loads == {f"PHIF{row}": f"line_load_{3 if row in rows else 4}" for row in (1, 2, 3, 4)}
    for row in (1, 2, 3, 4):
        assert any(line.startswith(f"Vphif{row} PHIF{row} 0 ") for line in lines)


def test_line_load_is_the_write_path_of_the_other_cells():
    text = netlist.render(design_module.load(), "inl.sp.j2")
    cells = subcircuits(text)
    for m in (3, 4):
        ports, body = cells[f"line_load_{m}"]
        assert ports == ["IN", "PHIF", "PHIFN", "VLO", "INH", "VSS"]
        assert [line[:4] for line in body] == [["XQ1", "IN", "PHIF", "M"], ["XQ1D", "M", "PHIFN", "M"],
                                               ["XQ3", "M", "INH", "VLO"]]
        assert all(line[-1] == f"m={m}" for line in body)


def test_buffer_holds_no_ideal_element():
    cells = subcircuits(netlist.render(design_module.load(), netlist.BUFFER_TEMPLATE))
    ports, body = cells["ms_buffer"]
    assert ports == ["VIN", "OUT", "VBUF", "VBN", "VSS"]
    assert [line[0] for line in body] == ["XRB", "XQB", "XQBS", "XQBD"]
    assert [line[-1] for line in body if line[0] == "XQB"] == ["Nx=%d" % design_module.load()['device']['QB']['nx']]


def test_write_bench_windows():
    text = netlist.render(design_module.load(), "write.sp.j2")
    found = sources(text)
    measured = dict(re.findall(r"^meas tran (\w+) find \S+ at=([0-9.]+)n$", text, re.MULTILINE))
    row2 = pwl_edges(found["Vphif_r2"][1])
    row3 = pwl_edges(found["Vphif_r3"][1])
    phis2 = pwl_edges(found["Vphis2_c4"][1])
    inh1 = pwl_edges(found["Vinh1_c4"][1])

    # S is read on the top level of the second row-2 gate
    assert row2[-3][0] < float(measured["s_top"]) < row2[-2][0]
    # the lower-half window runs from the second row-3 gate to its PHIS2 falling, and holds INH1's rise
    assert row3[-1][0] < float(measured["lower_gated"]) < inh1[-2][0]
    assert inh1[-1][0] < float(measured["lower_joined"]) < phis2[-2][0]
    assert found["Vinh2_c4"][1] != "{vdd}"


def test_pulses_for_a_pin_that_takes_none_fail():
    with pytest.raises(ValueError, match="PHIFN_R2, ROWSELN_R1"):
        netlist.tile_controls({"PHIF_R2": [], "PHIFN_R2": [], "ROWSELN_R1": []})
    with pytest.raises(ValueError, match="PHIF_R5"):
        netlist.tile_controls({"PHIF_R5": []})


def test_write_bench_holds_its_step_over_the_written_gate():
    text = netlist.render(design_module.load(), "write.sp.j2")
    found = sources(text)
    window = [time for time, _ in pwl_edges(found["Vwindow"][1])][1:]
    top = float(re.search(r"^meas tran s_top find \S+ at=([0-9.]+)n$", text, re.MULTILINE).group(1))
    steps = [later - earlier for earlier, later in zip(window, window[1:])]
    assert max(steps) == pytest.approx(0.3)
    # PHIF holds its top for 5 - (0.1 + 0.5) / 2 = 4.7 ns before the top.
    assert window[0] <= top - 4.6 and window[-1] >= top
