import dataclasses
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kotka_sizer import design as design_module
from kotka_sizer import measure, netlist, ngspice, psrr_paths, spec
from kotka_sizer.psrr_paths import GROUPS, LEVELS, PathsError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCHES = ["write", "boundary", "droop", "inl", "readout", "pedestal", "psrr"]
MOS = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) sg13_\w+ ")


@pytest.fixture(scope="module")
def chosen():
    return design_module.load()


@pytest.fixture(scope="module")
def config():
    return spec.load_config()


def paths_deck(chosen):
    return netlist.render(chosen, psrr_paths.TEMPLATE)


def terminals(text):
    """(subcircuit, instance, terminal) -> net of every MOS device; top-level devices are in subcircuit ""."""
    found, subcircuit = {}, ""
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            subcircuit = line.split()[1]
        elif line.lower().startswith(".ends"):
            subcircuit = ""
        elif match := MOS.match(line):
            for terminal, net in zip("dgsb", match.groups()[1:]):
                found[(subcircuit, match.group(1), terminal)] = net
    return found


# SUM OF THE PATHS AGAINST THE BENCH

def test_sum_of_the_paths_against_the_psrr_bench_at_tt(tmp_path, chosen, config):
    tt = config.spec.corner("tt")
    shares = psrr_paths.run(chosen, [tt], tmp_path / "paths", options=config.options)
    bench = psrr_paths.bench_rejection(config, chosen, [tt], tmp_path / "bench")
    total = psrr_paths.summed(shares["tt"])

    assert set(shares["tt"]) == set(GROUPS) | {psrr_paths.ALL}
    for level in LEVELS:
        assert psrr_paths.rejection_db(total[level]) == pytest.approx(bench["tt"][level], abs=1.0), level
        assert psrr_paths.rejection_db(shares["tt"]["all"][level]) == pytest.approx(bench["tt"][level], abs=1.0)
    assert bench["tt"][0.6] < bench["tt"][0.4] < bench["tt"][0.2]

    # The 1 dB band catches a lost or flipped select, phisn, mirror or bias
    # path at 0.6 V. The well and phifn_inh paths are too small to show here,
    # so the terminal tests below hold their wiring.
    for group in ("select", "phisn", "mirror", "bias"):
        for sign in (0, -1):
            changed = total[0.6] + (sign - 1) * shares["tt"][group][0.6]
            assert abs(psrr_paths.rejection_db(changed) - bench["tt"][0.6]) > 1.0, (group, sign)


def test_a_run_that_ngspice_fails_names_every_group(tmp_path, chosen, config):
    broken = dataclasses.replace(config.spec.corner("tt"), cap="nokit")
    with pytest.raises(PathsError) as raised:
        psrr_paths.run(chosen, [broken], tmp_path, options=config.options)

    for case in (*GROUPS, psrr_paths.ALL):
        assert f"tt, {case}: " in str(raised.value)


# SHARES FROM THE DECK'S FIGURES

def test_shares_of_a_deck_with_known_paths(tmp_path, chosen):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = netlist.environment().from_string((CASES / "known_paths.sp.j2").read_text()).render(
        **chosen, read=50.0, window=1050.0, stop=2050.0)
    deck = tmp_path / "known.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert not ngspice.error_lines(output.splitlines())
    shares = psrr_paths.shares(measure.parse_figures(output), "known deck")

    # Gain 0.8: -0.2 and +0.4 of the ripple are -0.25 and +0.5 at the input,
    # and 0.016 through a 45 degree lag is 0.02 / (1 + j).
    assert shares[0.2] == pytest.approx(-0.25, abs=1e-3)
    assert shares[0.4] == pytest.approx(complex(0.01, -0.01), abs=2e-4)
    assert shares[0.6] == pytest.approx(0.5, abs=1e-3)


def figures_of(gain=0.8, rail=(0.0, -9.92), outputs=None):
    figures = {"gain": gain, "rail_real_mv": rail[0], "rail_imaginary_mv": rail[1]}
    for name, (real, imaginary) in (outputs or {"low": (0.0, 0.1), "middle": (0.0, 0.2),
                                                "high": (0.0, 0.4)}).items():
        figures[f"output_{name}_real_mv"] = real
        figures[f"output_{name}_imaginary_mv"] = imaginary
    return figures


def test_shares_against_hand_calculation():
    # The rail is -9.92j mV. An output of -0.4j mV at a gain of 0.8 is in
    # phase with it, 0.4 / 0.8 / 9.92 = 5.04 %, and +0.4 mV leads it by 90 degrees.
    shares = psrr_paths.shares(figures_of(outputs={"low": (0.0, 0.4), "middle": (0.4, 0.0),
                                                   "high": (0.0, -0.4)}), "hand")

    assert shares[0.6] == pytest.approx(0.4 / 0.8 / 9.92, rel=1e-12)
    assert shares[0.2] == pytest.approx(-0.4 / 0.8 / 9.92, rel=1e-12)
    assert shares[0.4] == pytest.approx(complex(0, 0.4 / 0.8 / 9.92), rel=1e-12)


@pytest.mark.parametrize("lost, named", [
    ("output_middle_imaginary_mv", "level 0.4 V"),
    ("output_high_real_mv", "level 0.6 V"),
    ("rail_real_mv", "rail ripple"),
    ("gain", "gain"),
])
def test_a_missing_figure_fails_naming_it(lost, named):
    figures = figures_of()
    del figures[lost]
    with pytest.raises(PathsError, match=f"ss_cold, mirror: no figure {lost} \\({named}"):
        psrr_paths.shares(figures, "ss_cold, mirror")


def test_a_zero_gain_fails():
    with pytest.raises(PathsError, match="cannot refer the outputs"):
        psrr_paths.shares(figures_of(gain=0.0), "tt, well")


# REJECTION AND SUM

def test_rejection_against_hand_calculation():
    assert psrr_paths.rejection_db(0.01) == pytest.approx(40.0, abs=1e-9)
    assert psrr_paths.rejection_db(-0.01) == pytest.approx(40.0, abs=1e-9)
    assert psrr_paths.rejection_db(complex(0.003, -0.004)) == pytest.approx(46.0206, abs=1e-4)
    with pytest.raises(ValueError):
        psrr_paths.rejection_db(0j)


def test_paths_of_opposite_sign_partly_cancel():
    # 2 % and -1.5 % in phase, with 0.3 % in quadrature on a third path: the
    # sum is 0.5 + 0.3j %, 44.69 dB, where adding magnitudes would give 28.4 dB.
    corner = {group: {level: 0j for level in LEVELS} for group in GROUPS}
    corner["mirror"] = {level: complex(0.02, 0) for level in LEVELS}
    corner["bias"] = {level: complex(-0.015, 0) for level in LEVELS}
    corner["select"] = {level: complex(0, 0.003) for level in LEVELS}
    total = psrr_paths.summed(corner)

    for level in LEVELS:
        assert total[level] == pytest.approx(complex(0.005, 0.003), abs=1e-15)
        assert psrr_paths.rejection_db(total[level]) == pytest.approx(-20 * math.log10(math.hypot(0.005, 0.003)),
                                                                      abs=1e-9)
    assert psrr_paths.rejection_db(total[0.6]) == pytest.approx(44.69, abs=0.01)


def test_sum_with_a_missing_group_or_level_fails_naming_it():
    corner = {group: {level: 0.001j for level in LEVELS} for group in GROUPS}
    without_well = {group: shares for group, shares in corner.items() if group != "well"}
    with pytest.raises(PathsError, match="no share of the group well"):
        psrr_paths.summed(without_well)

    corner["phisn"] = {0.2: 0.001j, 0.6: 0.001j}
    with pytest.raises(PathsError, match="no share at 0.4 V of the group phisn"):
        psrr_paths.summed(corner)


@pytest.mark.parametrize("first, second", [(0.3, 1.2), (1.2, 0.3)])
def test_largest_difference_from_the_bench_in_either_order(first, second):
    # Every path at 0.1 % in phase sums to 0.6 %, 44.44 dB.
    corner = {group: {level: 0.001 + 0j for level in LEVELS} for group in GROUPS}
    paths = {"tt": corner, "ss_cold": corner}
    exact = -20 * math.log10(0.006)
    bench = {"tt": {0.2: exact, 0.4: exact - first, 0.6: exact},
             "ss_cold": {0.2: exact, 0.4: exact, 0.6: exact + second}}
    worst = psrr_paths.largest_difference(paths, bench)

    assert worst[0] == pytest.approx(max(first, second), abs=1e-9)
    assert worst[1:] == (("tt", 0.4) if first > second else ("ss_cold", 0.6))


@pytest.mark.parametrize("difference", [0.99, 1.01])
def test_agreement_just_inside_and_just_past_the_tolerance(difference):
    corner = {group: {level: 0.001 + 0j for level in LEVELS} for group in GROUPS}
    exact = -20 * math.log10(0.006)
    bench = {"fs_cold": {0.2: exact, 0.4: exact, 0.6: exact + difference}}

    if difference < psrr_paths.TOLERANCE_DB:
        assert psrr_paths.check_agreement({"fs_cold": corner}, bench)[1:] == ("fs_cold", 0.6)
    else:
        with pytest.raises(PathsError, match="by 1.01 dB at fs_cold, 0.6 V"):
            psrr_paths.check_agreement({"fs_cold": corner}, bench)


def test_unknown_corner_fails(capsys):
    assert psrr_paths.main(["--corner", "nokit_hot"]) == 2
    assert "corners not in the specification: nokit_hot" in capsys.readouterr().err


# THE DECK AGAINST THE BENCH

def test_refactor_left_the_cell_and_benches_unchanged(chosen):
    assert netlist.render(chosen, netlist.CELL_TEMPLATE) == (ROOT / "cells" / "ms_cell.spice").read_text()
    for bench in BENCHES:
        rendered = netlist.render(chosen, f"{bench}.sp.j2")
        assert rendered == (ROOT / "benches" / f"{bench}.sp").read_text(), f"benches/{bench}.sp changed"


def test_split_cell_has_the_devices_of_the_cell(chosen):
    cell = terminals((ROOT / "cells" / "ms_cell.spice").read_text())
    split = terminals(paths_deck(chosen))
    rails = {"VDD_MIRROR", "VDD_SELECT", "VDD_WELL"}
    merged = {("ms_cell", instance, terminal): "VDD" if net in rails else net
              for (subcircuit, instance, terminal), net in split.items() if subcircuit == "ms_cell_paths"}

    assert merged == cell


def test_every_rippling_terminal_is_in_exactly_one_group(chosen):
    nets = terminals(paths_deck(chosen))
    on = {}
    for place, net in nets.items():
        on.setdefault(net, set()).add(place)
    cell, half = "ms_cell_paths", "vref_half_paths"

    assert on["VDD_MIRROR"] == {(cell, "XQ7", "s"), (cell, "XQ8", "s"), (half, "XQ8", "s")}
    assert on["VDD_BIAS"] == {("", "XQbp", "s"), ("", "XQbpr", "s")}
    assert on["VDD_SELECT"] == {(cell, "XQ15", "d"), (cell, "XQ16", "d"), (half, "XQ12", "g"), (half, "XQ14", "g"),
                                (half, "XQ16", "d")}
    assert on["VDD_WELL"] == ({(cell, f"XQ{number}", "b") for number in (7, 8, 11, 12, 13, 14)}
                              | {(half, f"XQ{number}", "b") for number in (8, 12, 14)}
                              | {("", "XQbp", "b"), ("", "XQbpr", "b"), ("", "XQmode", "b")})
    assert "VDD" not in on


def test_deck_with_every_group_rippling_is_the_bench(chosen):
    deck = paths_deck(chosen)
    bench = (ROOT / "benches" / "psrr.sp").read_text()
    every = re.sub(r"\{vdd\+ripple_(\w+)\*\(([+-][\d.]+)\)\}", r"{vdd\2}", deck)
    sources = {line.split()[0]: line for line in bench.splitlines() if line.startswith(("V", "I"))}
    split = {line.split()[0]: line for line in every.splitlines() if line.startswith(("V", "I"))}

    # Vdd keeps only Isink, so its ripple is on the group rails instead.
    assert split.pop("Vdd") == "Vdd VDD 0 {vdd}"
    rail = sources.pop("Vdd").split(" ", 3)[3]
    for name in ("Vmirror", "Vbias", "Vselect", "Vwell"):
        assert split.pop(name).split(" ", 3)[3] == rail
    assert split.pop("Vripple").split(" ", 3)[3] == rail.replace("{vdd}", "0").replace("{vdd", "").replace("}", "")
    assert split == sources
    for line in ("tran ", ".options "):
        assert [text for text in deck.splitlines() if text.startswith(line)] == \
               [text for text in bench.splitlines() if text.startswith(line)]
