import copy
import re
from pathlib import Path

import pytest

from kotka_sizer import design as design_module
from kotka_sizer import evaluate, netlist, spec
from kotka_sizer import variables as variables_module
from kotka_sizer.variables import VariableError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def chosen():
    return design_module.load()


@pytest.fixture(scope="module")
def variables(chosen):
    return variables_module.load(design=chosen)


# THE DESIGN'S VARIABLES

def test_defaults_are_the_design_point(chosen, variables):
    values = variables_module.defaults(variables, chosen)

    assert values["q1_w"] == chosen["device"]["Q1"]["w"] and values["switch_l"] == 0.25
    assert values["follower_w"] == chosen["device"]["Q6"]["w"]
    assert values["sink_ua"] == chosen["bias"]["sink_ua"] and values["phif_fall_ns"] == chosen["timing"]["phif_fall_ns"]
    assert variables["driver_w"].max == 10.0 * chosen["device"]["Q9"]["ng"]  # fingers of at most 10 um
    assert values["k"] == chosen["reference"]["k"]


def test_every_variable_reaches_a_netlist(chosen, variables):
    cell, benches = evaluate.prepare(spec.load_config(), chosen, variables)

    assert "w={(q1_w*1e-06)}" in cell
    assert "l={(switch_l*1e-06)}" in cell.split("XQ1D")[1].splitlines()[0]
    assert "{(sink_ua*1e-06)}" in benches["write"].circuit
    assert "phif_fall_ns" in benches["boundary"].circuit


def test_numeric_rendering_at_a_candidate(chosen, variables):
    moved = variables_module.apply(chosen, {"follower_w": 3.5, "phif_fall_ns": 0.4}, variables)
    cell = netlist.render(moved, netlist.CELL_TEMPLATE)

    assert "XQ5 VSS S A A sg13_lv_pmos w=3.5u l=0.25u" in cell
    assert "XQ6 VSS VREF AB AB sg13_lv_pmos w=3.5u l=0.25u" in cell
    assert chosen["device"]["Q5"]["w"] != 3.5, "apply must not change the design point it was given"


# CANDIDATES

@pytest.mark.parametrize("name, value, fits", [
    ("q2_w", 0.15, True), ("q2_w", 10.0, True), ("q2_w", 0.149, False), ("q2_w", 10.001, False),
    ("vlo", 0.0, True), ("vlo", -0.001, False), ("phif_fall_ns", 1.001, False),
    ("k", 1, True), ("k", 16, True), ("k", 0, False), ("k", 17, False),
])
def test_candidate_bounds(variables, name, value, fits):
    if fits:
        variables_module.check({name: value}, variables)
    else:
        with pytest.raises(VariableError, match=re.escape(f"{name} = {value:g} is outside its bounds")):
            variables_module.check({name: value}, variables)


@pytest.mark.parametrize("candidate, message", [
    ({"k": 2.5}, "k = 2.5 is not a whole number"),
    ({"q9_w": 1.0}, "unknown variables ['q9_w']"),
    ({"q2_w": "wide"}, "q2_w must be a number"),
    ({"q2_w": float("nan")}, "q2_w must be a number"),
])
def test_bad_candidate(variables, candidate, message):
    with pytest.raises(VariableError, match=re.escape(message)):
        variables_module.check(candidate, variables)


# BAD VARIABLE FILES

@pytest.mark.parametrize("case, message", [
    ("past_kit", "variable q1_w: bounds 0.3 to 20.01 leave the kit's 0.3 to 20 for device.Q1.w"),
    ("garbled", "variable q2_w: 'max' must be a number"),
    ("shared_entry", "variable q5_w: device.Q5.w is set by follower_w too"),
])
def test_bad_variables_file(chosen, case, message):
    path = CASES / f"variables_{case}.toml"
    with pytest.raises(VariableError) as raised:
        variables_module.load(path, chosen)
    assert str(raised.value).startswith(f"{path}: ")
    assert message in str(raised.value)


def test_missing_variables_file(chosen, tmp_path):
    with pytest.raises(VariableError, match="cannot read the variables"):
        variables_module.load(tmp_path / "absent.toml", chosen)


def test_variable_that_no_netlist_uses_fails():
    without_dummy = design_module.load(CASES / "no_q2d_chosen.toml")
    variables = variables_module.load(CASES / "variables_dummy_length.toml", without_dummy)
    with pytest.raises(VariableError, match="variables that no netlist uses: q2d_l"):
        evaluate.prepare(spec.load_config(), without_dummy, variables)


def test_matched_devices_must_agree(chosen):
    unmatched = copy.deepcopy(chosen)
    unmatched["device"]["Q6"]["w"] = 2.5
    with pytest.raises(VariableError, match="variable follower_w: the design point gives its entries different"):
        variables_module.load(design=unmatched)


def test_whole_variable_needs_whole_values(chosen, tmp_path):
    fractional = copy.deepcopy(chosen)
    fractional["reference"]["k"] = 7.5
    with pytest.raises(VariableError, match="variable k: the design point's 7.5 is not a whole number"):
        variables_module.load(design=fractional)

    path = tmp_path / "variables.toml"
    path.write_text('[k]\nsets = ["reference.k"]\nmin = 1\nmax = 16.5\nwhole = true\n')
    with pytest.raises(VariableError, match="a whole variable needs whole bounds, found 1 to 16.5"):
        variables_module.load(path, chosen)


def test_reference_scale_reaches_the_reference_cell(chosen, variables):
    cell, _ = evaluate.prepare(spec.load_config(), chosen, variables)
    reference = cell.split(".subckt ms_ref")[1]

    assert "XC VREF VSS cap_cmim w={(c_side*1e-06)} l={(c_side*1e-06)} m={k}" in reference
    assert "m={k}" not in cell.split(".subckt ms_ref")[0]


def test_design_point_outside_bounds(chosen):
    outside = copy.deepcopy(chosen)
    outside["bias"]["sink_ua"] = 6.0
    with pytest.raises(VariableError, match="variable sink_ua: the design point's 6 is outside 10 to 100"):
        variables_module.load(design=outside)

