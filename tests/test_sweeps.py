import dataclasses
import math
import re
import shutil
from pathlib import Path

import pytest

from kotka_sizer import netlist, ngspice, spec, sweeps
from kotka_sizer.sweeps import Capacitor, Device, Forced, Point, SweepError

ROOT = Path(__file__).resolve().parent.parent
FAKE = ROOT / "tests" / "cases" / "fake_sweep_ngspice.py"

NMOS = Device("sg13_lv_nmos", 1.0, 0.25)
PMOS = Device("sg13_lv_pmos", 4.0, 0.25)
HV = Device("sg13_hv_nmos", 1.0, 0.45)
Q2 = Device("sg13_lv_nmos", 5.0, 0.25)
STEP = 1e-3  # V, for the central differences

SWITCH = Point(NMOS, vd=0.6, vg=1.2, vs=0.6, vb=0.0)
DUMMY = Point(HV, vd=0.4, vg=0.0, vs=0.4, vb=0.0)
OFF = Point(Q2, vd=0.6, vg=0.0, vs=0.25, vb=0.0)
OFF_REVERSED = Point(Q2, vd=0.2, vg=0.0, vs=0.25, vb=0.0)
FOLLOWER = Forced(PMOS, vd=0.0, vg=0.6, current=2.5e-6)
SINK = Forced(NMOS, vd=1.2, vg=0.9, current=2.5e-6, vb=0.0)
CAPACITOR = Capacitor(14.0, 14.0)

# Bias points of the derivative checks, forward and reversed for each polarity
DERIVATIVES = {
    "nmos": Point(NMOS, vd=0.6, vg=0.9, vs=0.2, vb=0.0),
    "nmos reversed": Point(NMOS, vd=0.2, vg=0.9, vs=0.6, vb=0.0),
    "pmos": Point(PMOS, vd=0.0, vg=0.3, vs=0.9, vb=1.2),
    "pmos reversed": Point(PMOS, vd=0.9, vg=0.3, vs=0.0, vb=1.2),
    "hv nmos": Point(HV, vd=1.0, vg=1.2, vs=0.1, vb=0.0),
}
TERMINALS = {"gm": "vg", "gds": "vd", "gmb": "vb"}


def shifted(request, terminal, sign):
    return dataclasses.replace(request, **{terminal: getattr(request, terminal) + sign * STEP})


def derivative_requests():
    requests = []
    for request in DERIVATIVES.values():
        requests.append(request)
        for terminal in ("vg", "vd", "vb"):
            requests += [shifted(request, terminal, -1), shifted(request, terminal, 1)]
    return requests


def ron_requests():
    """The switch at vds = 0 and 1 mV either side, for ron from a DC difference."""
    return [SWITCH, dataclasses.replace(SWITCH, vd=0.6 + STEP), dataclasses.replace(SWITCH, vd=0.6 - STEP)]


def budget_requests():
    return [Point(Device("sg13_lv_nmos", 1.0, length), vd=0.6, vg=1.2, vs=0.6, vb=0.0) for length in (0.13, 0.25)] + \
        [Point(Device("sg13_lv_nmos", 1.0, 0.13), vd=0.6, vg=0.0, vs=0.0, vb=0.0)]


@pytest.fixture(scope="module")
def corners():
    return spec.load_config().spec


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


@pytest.fixture(scope="module")
def measured(corners, folder):
    """One real run of every request of these tests at tt, ss_cold and ff_hot."""
    requests = [SWITCH, DUMMY, OFF, OFF_REVERSED, FOLLOWER, SINK, CAPACITOR]
    requests += derivative_requests() + ron_requests() + budget_requests()
    chosen = [corners.corner(name) for name in ("tt", "ss_cold", "ff_hot")]
    return sweeps.measure(chosen, requests, folder=folder)


def fake(monkeypatch, tmp_path, mode="clean"):
    calls = tmp_path / "calls"
    monkeypatch.setenv("FAKE_SWEEP_MODE", mode)
    monkeypatch.setenv("FAKE_SWEEP_CALLS", str(calls))
    return calls


def count(calls):
    return len(calls.read_text().splitlines()) if calls.exists() else 0


# SIGN AND SIZE AT TT

def test_switch_resistance_is_some_kohm(measured):
    figures = measured[("tt", SWITCH)]
    assert 2e3 < 1 / figures.gds < 20e3
    assert abs(figures.id) < 1e-10
    assert 1e-13 < figures.ig < 1e-10                 # tunnelling into a gate above its channel
    assert 1e-15 < figures.cgg < 5e-15


def test_off_switch_leaks_picoamperes(measured):
    figures = measured[("tt", OFF)]
    assert 1e-13 < figures.id < 1e-11                 # into the drain, the higher terminal
    assert figures.ig < 0                             # a gate below both ends gives current out
    assert figures.vs == 0.25


def test_off_switch_reversed_leaks_out_of_the_drain(measured):
    assert -1e-11 < measured[("tt", OFF_REVERSED)].id < -1e-15


def test_forced_sources_sit_one_vgs_from_the_gate(measured):
    follower = measured[("tt", FOLLOWER)]
    sink = measured[("tt", SINK)]
    assert 0.9 < follower.vs < 1.2                    # above its 0.6 V gate
    assert follower.id < 0 and follower.gm > 0 and follower.gds > 0
    assert 0.3 < sink.vs < 0.7                        # below its 0.9 V gate
    assert sink.id > 0 and sink.gm > 0 and sink.gmb > 0


def test_switch_budget_figures(measured):
    """About 50 kOhm um at L = 0.13 um and 9 to 11 kOhm um at L = 0.25 um (ss_cold), 1.1 nA/um at Vgs = 0 (ff_hot)."""
    short, long_, off = budget_requests()
    assert 1 / measured[("ss_cold", short)].gds == pytest.approx(50e3, rel=0.1, abs=0)
    assert 9e3 < 1 / measured[("ss_cold", long_)].gds < 11e3
    assert measured[("ff_hot", off)].id == pytest.approx(1.1e-9, rel=0.1, abs=0)


def test_capacitor_is_positive_and_follows_its_corner(measured):
    assert measured[("ss_cold", CAPACITOR)].c > measured[("tt", CAPACITOR)].c > measured[("ff_hot", CAPACITOR)].c > 0


# SECOND METHODS

@pytest.mark.parametrize("name", list(DERIVATIVES))
@pytest.mark.parametrize("figure", list(TERMINALS))
def test_conductances_match_differences_of_id(measured, name, figure):
    request = DERIVATIVES[name]
    terminal = TERMINALS[figure]
    high = measured[("tt", shifted(request, terminal, 1))].id
    low = measured[("tt", shifted(request, terminal, -1))].id
    assert measured[("tt", request)][figure] == pytest.approx((high - low) / (2 * STEP), rel=1e-3, abs=0)


def test_reversed_device_has_negative_gm(measured):
    assert measured[("tt", DERIVATIVES["nmos reversed"])].gm < 0
    assert measured[("tt", DERIVATIVES["pmos reversed"])].gm < 0


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_ron_matches_a_dc_difference(measured, corner):
    switch, above, below = ron_requests()
    ron = 2 * STEP / (measured[(corner, above)].id - measured[(corner, below)].id)
    assert 1 / measured[(corner, switch)].gds == pytest.approx(ron, rel=1e-3, abs=0)


@pytest.mark.parametrize("request_", [FOLLOWER, SINK])
def test_forced_current_balances_at_the_source(measured, request_):
    """With the bulk on the source, drain and gate currents add up to the forced current."""
    figures = measured[("tt", request_)]
    sign = 1 if sweeps.polarity(request_.device.model) == "n" else -1
    assert figures.id + figures.ig == pytest.approx(sign * request_.current, rel=1e-6, abs=0)


def test_forced_source_voltage_gives_the_current_as_a_point(corners, folder, measured):
    figures = measured[("tt", FOLLOWER)]
    point = Point(PMOS, vd=FOLLOWER.vd, vg=FOLLOWER.vg, vs=figures.vs, vb=figures.vs)
    again = sweeps.measure([corners.corner("tt")], [point], folder=folder)[("tt", point)]
    assert again.id == pytest.approx(figures.id, rel=1e-4, abs=0)


def psp_run(corners, tmp_path, requests, names):
    """The sweep deck of requests with PSP's own values of the named quantities printed after it."""
    circuit, commands = netlist.split_deck(sweeps.render("tt", requests))
    extra = []
    for k, request in enumerate(requests):
        device = f"@n.xr{k}.n{request.device.model}"
        for name in names:
            extra.append(f"let p{k}_{name} = {device}[{name}]")
        extra.append(f"let p{k}_cgg_total = {device}[cgg] + {device}[cgsol] + {device}[cgdol]")
    extra.append("print " + " ".join(f"p{k}_{name}" for k in range(len(requests)) for name in (*names, "cgg_total")))
    result = ngspice.run_plain(tmp_path, circuit, "", corners.corner("tt"), commands + extra)
    assert not result.failed, result.reason
    return {k: sweeps.figures_of(result.figures, k, request) for k, request in enumerate(requests)}, result.figures


def test_cgg_id_and_ig_against_the_models_own_values(corners, tmp_path):
    """cgg from the AC point against PSP's intrinsic and overlap capacitances, id and ig against its currents."""
    requests = [DERIVATIVES["nmos"], DERIVATIVES["pmos"], DERIVATIVES["hv nmos"], SWITCH]
    figures, psp = psp_run(corners, tmp_path, requests, ("ide", "ige"))
    assert figures[0].cgg == pytest.approx(psp["p0_cgg_total"], rel=1e-6, abs=0)
    assert figures[1].cgg == pytest.approx(psp["p1_cgg_total"], rel=1e-3, abs=0)
    assert figures[0].id == pytest.approx(psp["p0_ide"], rel=1e-6, abs=0)
    assert figures[3].ig == pytest.approx(psp["p3_ige"], rel=1e-5, abs=0)


def test_hv_cgg_holds_its_gate_bulk_overlap(corners, tmp_path):
    """The hv device's AC cgg exceeds PSP's sum by its gate-bulk overlap, a few percent and never less."""
    figures, psp = psp_run(corners, tmp_path, [DERIVATIVES["hv nmos"]], ())
    assert 1.0 < figures[0].cgg / psp["p0_cgg_total"] < 1.1


def gate_charge_run(corners, tmp_path, requests, terminal):
    """The gate's AC current with a unit AC signal on the source or drain of every request, as -dQg/dV."""
    circuit, _ = netlist.split_deck(sweeps.render("tt", requests))
    circuit = re.sub(rf"^(V{terminal}\d+ .*)$", r"\1 ac 1", circuit.replace(" ac 1", ""), flags=re.M)
    names = [f"a{k}_c" for k in range(len(requests))]
    commands = ["op", "ac lin 1 1e6 1e6"]
    commands += [f"let {name} = imag(i(vg{k})) / (2 * pi * 1e6)" for k, name in enumerate(names)]
    commands.append("print " + " ".join(names))
    result = ngspice.run_plain(tmp_path / terminal, circuit, "", corners.corner("tt"), commands)
    assert not result.failed, result.reason
    return [result.figures[name] for name in names]


def test_cgs_and_cgd_against_ac_runs_on_source_and_drain(corners, tmp_path, measured):
    """Forward and reversed, where PSP's own cgs and cgd trade places."""
    requests = [DERIVATIVES["pmos"], DERIVATIVES["pmos reversed"], DERIVATIVES["nmos reversed"], DUMMY]
    for terminal, figure in (("s", "cgs"), ("d", "cgd")):
        for request, value in zip(requests, gate_charge_run(corners, tmp_path, requests, terminal)):
            assert measured[("tt", request)][figure] == pytest.approx(value, rel=1e-6, abs=0)


def kit_area_capacitance(section):
    """cap_carea (F/um^2) of a section of the kit's cornerCAP.lib, a product of numbers there."""
    text = (ngspice.KIT / "models" / "cornerCAP.lib").read_text()
    match = re.search(rf"^\.LIB {section}\s*\n\.param cap_carea = (\S+)", text, re.M | re.I)
    assert match, f"no cap_carea in section {section}"
    return math.prod(float(factor) for factor in match.group(1).split("*"))


@pytest.mark.parametrize("corner, section", [("tt", "cap_typ"), ("ss_cold", "cap_wcs")])
def test_cmim_matches_area_times_the_kit_value(measured, corner, section):
    """Area at cap_carea and the 40 aF/um sides of cmim_core; the temperature terms are below 3e-4."""
    hand = kit_area_capacitance(section) * 14.0 * 14.0 + 40e-18 * 4 * 14.0
    assert measured[(corner, CAPACITOR)].c == pytest.approx(hand, rel=1e-3, abs=0)


# CACHE

def test_second_call_runs_no_ngspice(corners, folder, measured, monkeypatch, tmp_path):
    calls = fake(monkeypatch, tmp_path, mode="error")
    again = sweeps.measure([corners.corner("tt")], [SWITCH, CAPACITOR], folder=folder, ngspice_command=str(FAKE))
    assert count(calls) == 0
    assert again[("tt", SWITCH)] == measured[("tt", SWITCH)]
    assert again[("tt", CAPACITOR)] == measured[("tt", CAPACITOR)]


def test_new_request_runs_only_itself(corners, folder, measured, monkeypatch, tmp_path):
    """On a copy of the cache, so the stand-in's figures stay out of the other tests."""
    calls = fake(monkeypatch, tmp_path)
    copy = shutil.copytree(folder, tmp_path / "model")
    other = dataclasses.replace(SWITCH, vg=1.1)
    found = sweeps.measure([corners.corner("tt")], [SWITCH, other], folder=copy, ngspice_command=str(FAKE))
    assert count(calls) == 1
    assert found[("tt", other)].gm == 1e-6            # the stand-in's figure
    assert found[("tt", SWITCH)] == measured[("tt", SWITCH)]


def test_changed_corner_is_not_taken_from_the_cache(corners, folder, measured, monkeypatch, tmp_path):
    calls = fake(monkeypatch, tmp_path)
    copy = shutil.copytree(folder, tmp_path / "model")
    warmer = dataclasses.replace(corners.corner("tt"), temp=28.0)
    sweeps.measure([warmer], [SWITCH], folder=copy, ngspice_command=str(FAKE))
    assert count(calls) == 1


def test_gmid_table_is_cached(corners, tmp_path, monkeypatch):
    tt = corners.corner("tt")
    first = sweeps.gmid_table(tt, "sg13_lv_nmos", 0.25, 0.6, 0.0, folder=tmp_path)
    calls = fake(monkeypatch, tmp_path, mode="error")
    again = sweeps.gmid_table(tt, "sg13_lv_nmos", 0.25, 0.6, 0.0, folder=tmp_path, ngspice_command=str(FAKE))
    assert count(calls) == 0
    assert again == first


# FAILURES

@pytest.mark.parametrize("mode, words", [
    ("missing", "printed no gm"),
    ("garbled", "r1_gm has no number"),
    ("error", "no such vector"),
    ("unanswered", "printed no id"),
])
def test_bad_output_fails_naming_corner_and_request(corners, monkeypatch, tmp_path, mode, words):
    fake(monkeypatch, tmp_path, mode=mode)
    second = dataclasses.replace(SWITCH, vg=1.0)
    with pytest.raises(SweepError) as failure:
        sweeps.measure([corners.corner("ff_hot")], [SWITCH, second], folder=tmp_path, ngspice_command=str(FAKE))
    message = str(failure.value)
    assert words in message and "ff_hot" in message and sweeps.label(second) in message


def test_unknown_model_fails_naming_it(corners, tmp_path):
    unknown = Point(Device("nokit_nmos", 1.0, 0.25), vd=0.6, vg=1.2, vs=0.6, vb=0.0)
    with pytest.raises(SweepError, match=r"tt.*unknown subckt.*nokit_nmos 1/0\.25 um"):
        sweeps.measure([corners.corner("tt")], [SWITCH, unknown], folder=tmp_path)


def test_missing_ngspice_fails(corners, tmp_path):
    with pytest.raises(SweepError, match="not on PATH"):
        sweeps.measure([corners.corner("tt")], [SWITCH], folder=tmp_path, ngspice_command=str(tmp_path / "none"))


@pytest.mark.parametrize("request_, words", [
    (Forced(NMOS, vd=1.2, vg=0.9, current=-1e-6), "must be positive"),
    (Forced(NMOS, vd=1.2, vg=0.9, current=0.0), "must be positive"),
    (Point(Device("nokit_res", 1.0, 0.25), 0.6, 1.2, 0.6, 0.0), "neither an nmos nor a pmos"),
    (Point(NMOS, vd=float("nan"), vg=1.2, vs=0.6, vb=0.0), "vd must be a finite number"),
    (Point(Device("sg13_lv_nmos", 1.0, 0.25, ng=0), 0.6, 1.2, 0.6, 0.0), "ng must be"),
    (Capacitor(0.0, 14.0), "sides must be positive"),
])
def test_bad_request_fails_before_any_run(corners, tmp_path, request_, words):
    with pytest.raises(SweepError, match=words):
        sweeps.measure([corners.corner("tt")], [request_], folder=tmp_path, ngspice_command=str(tmp_path / "none"))


@pytest.mark.parametrize("mode, words", [("short_table", "120 rows, but the sweep reported 121"),
                                         ("garbled_table", "line 7 is not a row of numbers")])
def test_bad_gmid_table_fails(corners, monkeypatch, tmp_path, mode, words):
    fake(monkeypatch, tmp_path, mode=mode)
    with pytest.raises(SweepError, match=words):
        sweeps.gmid_table(corners.corner("tt"), "sg13_lv_nmos", 0.25, 0.6, 0.0, folder=tmp_path,
                          ngspice_command=str(FAKE))


# GM/ID TABLES

@pytest.fixture(scope="module")
def follower_table(corners, folder):
    return sweeps.gmid_table(corners.corner("tt"), "sg13_lv_nmos", 0.25, [0.3, 0.6], [0.2, 0.5], folder=folder, jobs=1)


def test_gmid_table_matches_operating_points(corners, folder, follower_table):
    """The DC sweep against single operating points at the same bias, source at 0.2 V above the bulk."""
    index = round(0.7 / 0.01)
    vgs = follower_table.vgs[index]
    curve = follower_table.curve(0.6, 0.2)
    point = Point(NMOS, vd=0.8, vg=0.2 + vgs, vs=0.2, vb=0.0)
    figures = sweeps.measure([corners.corner("tt")], [point], folder=folder)[("tt", point)]
    assert curve["id"][index] == pytest.approx(figures.id, rel=1e-4, abs=0)
    for name in ("gm", "gds", "gmb", "cgg"):
        assert curve[name][index] == pytest.approx(figures[name], rel=1e-4, abs=0)


def test_gmid_table_split_over_decks_is_the_same(corners, tmp_path, follower_table):
    table = sweeps.gmid_table(corners.corner("tt"), "sg13_lv_nmos", 0.25, [0.3, 0.6], [0.2, 0.5], folder=tmp_path,
                              jobs=3)
    assert table.vgs == follower_table.vgs and list(table.curves) == list(follower_table.curves)
    for pair, curve in follower_table.curves.items():
        for name, values in curve.items():
            assert table.curves[pair][name] == pytest.approx(values, rel=1e-6, abs=0)


def test_pmos_table_is_of_magnitudes(corners, folder):
    table = sweeps.gmid_table(corners.corner("tt"), "sg13_lv_pmos", 0.25, 0.6, 0.0, folder=folder)
    curve = table.curve(0.6, 0.0)
    assert table.vgs[0] == 0 and table.vgs[-1] == pytest.approx(1.2)
    assert all(value > 0 for name in ("id", "gm", "cgg") for value in curve[name])
    assert curve["id"][-1] > 1e-5


def test_lookups_match_a_forced_follower(corners, folder, measured):
    """VGS and gm/ID of the 2.5 uA PMOS follower from the table against its solved source (|VDS| about 1 V)."""
    table = sweeps.gmid_table(corners.corner("tt"), "sg13_lv_pmos", 0.25, 1.0, 0.0, folder=folder, w=PMOS.w)
    figures = measured[("tt", FOLLOWER)]
    density = FOLLOWER.current / PMOS.w
    assert table.vgs_at(density, 1.0, 0.0) == pytest.approx(figures.vs - FOLLOWER.vg, abs=0.5e-3)
    assert table.gm_id(density, 1.0, 0.0) == pytest.approx(figures.gm / FOLLOWER.current, rel=3e-3, abs=0)


def test_lookups_on_a_grid_point(follower_table):
    index = 40
    curve = follower_table.curve(0.6, 0.2)
    density = curve["id"][index] / follower_table.w
    assert follower_table.vgs_at(density, 0.6, 0.2) == pytest.approx(follower_table.vgs[index], abs=1e-9)
    assert follower_table.gm_id(density, 0.6, 0.2) == pytest.approx(curve["gm"][index] / curve["id"][index])


def test_lookup_between_swept_bulk_voltages_lies_between_them(follower_table):
    low = follower_table.vgs_at(1e-6, 0.6, 0.2)
    high = follower_table.vgs_at(1e-6, 0.6, 0.5)
    assert low < follower_table.vgs_at(1e-6, 0.6, 0.35) < high
    assert follower_table.vgs_at(1e-6, 0.6, 0.35) == pytest.approx((low + high) / 2)


@pytest.mark.parametrize("arguments, words", [
    ((1.0, 0.6, 0.2), "outside the table"),
    ((1e-6, 0.9, 0.2), "vds 0.9 V is outside the swept 0.3 to 0.6 V"),
    ((1e-6, 0.6, 0.1), "vsb 0.1 V is outside the swept 0.2 to 0.5 V"),
])
def test_lookup_outside_the_table_fails(follower_table, arguments, words):
    with pytest.raises(SweepError, match=words):
        follower_table.gm_id(*arguments)


def test_lookup_on_a_falling_current_fails(follower_table):
    curve = dict(follower_table.curve(0.6, 0.2))
    curve["id"] = curve["id"][:50] + (curve["id"][48],) + curve["id"][51:]
    broken = dataclasses.replace(follower_table, vds=(0.6,), vsb=(0.2,), curves={(0.6, 0.2): curve})
    with pytest.raises(SweepError, match="ID does not rise with VGS"):
        broken.vgs_at(1e-6, 0.6, 0.2)


@pytest.mark.parametrize("axis", [(0.3, 0.6), (0.6, 0.3)])
def test_neighbours_in_either_order(axis):
    (low, low_weight), (high, high_weight) = sweeps._neighbours(axis, 0.4, "vds")
    assert (low, high) == (0.3, 0.6)
    assert (low_weight, high_weight) == pytest.approx((2 / 3, 1 / 3))
