import math
from types import SimpleNamespace

import pytest

from kotka_sizer import design as design_module
from kotka_sizer import handmodel

CHOSEN = design_module.load(design_module.CHOSEN)
CORNER = SimpleNamespace(name="tt", temp=27.0, vdd=1.2, params={"vbuf": 1.5})


class FakeTable:
    """gm/ID of 20 /V at every current density and bias."""

    def gm_id(self, id_w, vds, vsb):
        return 20.0


class FakeSweeps:
    """Sweep figures made up for the hand model: every request gets the same
    device figures unless one is set for it, and Forced requests solve their
    source at a fixed offset from the gate."""

    def __init__(self, overrides=None, missing=()):
        self.overrides = overrides or {}
        self.missing = set(missing)
        self.calls = 0
        self.tables = 0

    def figures(self, request):
        if isinstance(request, handmodel.Capacitor):
            return {"c": 200e-15}
        found = {"id": 1e-13, "ig": 0.0, "gm": 50e-6, "gmb": 5e-6, "gds": 1e-6, "cgg": 10e-15,
                 "cgs": 4e-15, "cgd": 4e-15, "vs": getattr(request, "vs", None)}
        if isinstance(request, handmodel.Forced):
            pmos = "pmos" in request.device.model
            found["vs"] = request.vg + 0.4 if pmos else request.vg - 0.4
        found.update(self.overrides.get(request, {}))
        return found

    def table(self, corner, model, l, vds, vsb, **options):
        self.tables += 1
        return FakeTable()

    def __call__(self, corners, requests, **options):
        self.calls += 1
        return {(corner.name, request): self.figures(request) for corner in corners for request in requests
                if request not in self.missing}


def run(sweeps, corners=(CORNER,)):
    return handmodel.run(CHOSEN, list(corners), measure=sweeps, table=sweeps.table)


def test_write_error_against_a_hand_calculation():
    requests = handmodel.Requests(CHOSEN, CORNER)
    sweeps = FakeSweeps({requests.q1_on: {"gds": 1e-3}, requests.q2_on: {"gds": 0.5e-3}})
    result = run(sweeps)["tt"]

    # 1 kOhm and 2 kOhm in series with 200 fF is 0.6 ns. The chosen point's
    # PHIF holds its top level for 5 - (0.1 + 0.5) / 2 = 4.7 ns, which is
    # 7.8333 time constants, and 0.4 V * exp(-7.8333) = 0.15852 mV.
    assert result.figures["write_tau_ns"] == pytest.approx(0.6, rel=1e-9)
    assert result.figures["write_constants"] == pytest.approx(7.8333, rel=1e-4)
    assert result.figures["write_settling_mv"] == pytest.approx(0.15852, rel=1e-3)


def test_follower_approach_against_a_hand_calculation():
    # 2.5 uA into 50 fF slews at 50 V/us; with gm = 50 uS the scale is
    # 50 mV and the time constant 1 ns. A 0.4 V step is u0 = 8, and after
    # 4.85 ns exp(u) = 1 + (exp(8) - 1) exp(-4.85) = 24.323, so A rises at
    # 50 (1 - 1 / 24.323) = 47.94 V/us with 50 mV * ln(24.323) = 159.6 mV to go.
    rate, left = handmodel.approach(2.5e-6, 50e-15, 50e-6, 0.4, 4.85e-9)
    assert rate == pytest.approx(47.94e6, rel=1e-3)
    assert left == pytest.approx(0.1596, rel=1e-3)


def test_write_error_is_the_coupled_offset_less_the_settling():
    requests = handmodel.Requests(CHOSEN, CORNER)
    # Far more settling error than offset leaves S below the line, and the
    # other way round above it; the error is the size of the difference.
    slow = handmodel.write_figures(1e-9, 4.85, 0.5e-3)
    assert slow["write_signed_mv"] == pytest.approx(0.5 - 400 * math.exp(-4.85))
    assert slow["write_error_mv"] == pytest.approx(abs(slow["write_signed_mv"]))
    assert slow["write_signed_mv"] < 0
    fast = handmodel.write_figures(0.1e-9, 4.85, 0.5e-3)
    assert fast["write_signed_mv"] == pytest.approx(0.5, rel=1e-6)
    assert requests.q1_on in requests.first(None)


def test_ktc_against_a_hand_calculation():
    # sqrt(1.380649e-23 * 300.15 / 100e-15) = 203.57 uV
    assert handmodel.ktc_uv(27.0, 100e-15) == pytest.approx(203.57, rel=1e-4)


def test_droop_sign_and_size():
    # 1 pA out of 100 fF for 10 us is -0.1 mV; a current into the node raises it.
    assert handmodel.droop_mv(1e-12, 100e-15) == pytest.approx(-0.1)
    assert handmodel.droop_mv(-1e-12, 100e-15) == pytest.approx(0.1)


def test_droop_takes_the_leakage_of_each_device_with_its_sign():
    requests = handmodel.Requests(CHOSEN, CORNER)
    # At 0.6 V, Q2 and Q4 leak out of S and Q2D's gate feeds 0.5 pA in.
    overrides = {requests.q2_off[0.6]: {"id": 2e-12}, requests.q4_off[0.6]: {"id": 1e-12},
                 requests.q2d_on[0.6]: {"ig": 0.5e-12}}
    result = run(FakeSweeps(overrides))["tt"]
    assert result.figures["leakage_high_pa"] == pytest.approx(2.5)
    assert result.figures["droop_high_mv"] == pytest.approx(-1e3 * 2.5e-12 * 10e-6 / 200e-15)


def test_mode_shift_against_a_hand_calculation():
    requests = handmodel.Requests(CHOSEN, CORNER)
    q5, q7 = requests.q["Q5"], requests.q["Q7"]
    # Q7 passes 1 uA in read mode and 4 uA in write mode, Q5's source sits at
    # 1.00 and 1.06 V over S at 0.6 V, and Q5 held has 10 fF of gate with
    # 4 fF to its drain. A falls 60 mV when WMODE falls, so S moves by
    # -6 fF * 60 mV / (200 fF + 6 fF) = -1.7476 mV.
    write_gate = 1.2 - 0.5
    overrides = {
        requests.vbp_write_diode: {"vs": 0.5},
        handmodel.Point(q7, 1.0, 0.8, 1.2, 1.2): {"id": -1e-6},
        handmodel.Point(q7, 0.6 + 0.4, write_gate, 1.2, 1.2): {"id": -4e-6},
        handmodel.Forced(q5, 0.0, 0.6, 1e-6, None): {"vs": 1.0},
        handmodel.Forced(q5, 0.0, 0.6, 4e-6, None): {"vs": 1.06},
        handmodel.Point(q5, 0.0, 0.6, 1.0, 1.0): {"cgg": 10e-15, "cgd": 4e-15},
    }
    result = run(FakeSweeps(overrides))["tt"]

    assert result.figures["mode_shift_high_mv"] == pytest.approx(-1.7476, rel=1e-4)
    assert result.figures["droop_high_mv"] == pytest.approx(
        handmodel.droop_mv(result.figures["leakage_high_pa"] * 1e-12, 200e-15) - 1.7476, rel=1e-4)


def test_settling_slews_then_settles():
    # 10 pF at 100 uS is 0.1 us a time constant, 6.238 of them to 1/512; a
    # 0.3 V fall at 20 uA slews for 150 ns first.
    assert handmodel.settling_ns(100e-6) == pytest.approx(623.8, rel=1e-3)
    assert handmodel.settling_ns(100e-6, 0.3, 20e-6) == pytest.approx(150 + 623.8, rel=1e-3)


def test_paths_do_not_depend_on_the_level_when_the_devices_do_not():
    requests = handmodel.Requests(CHOSEN, CORNER)
    result = run(FakeSweeps())["tt"]
    # Every device figure is the same at every level, so a data cell at any
    # level differs from the reference half only in VREF's load, and each
    # path's share is the same at the three levels.
    for group in handmodel.GROUPS:
        for level in (0.4, 0.6):
            assert result.paths[group][level] == pytest.approx(result.paths[group][0.2], abs=1e-15)
    # VREF carries sixteen Q5-sized gates, so A's ripple moves it more than
    # a data node and the cell's output ripples less: negative for a group
    # that raises A, positive for one that lowers it.
    assert result.paths["mirror"][0.6].real < 0
    assert result.paths["select"][0.6] == 0
    assert requests.q2d_on[0.2] in requests.first(None)


def test_rejection_of_two_paths_of_opposite_sign():
    # +1 % and -0.5 % leave 0.5 %, which is 46.02 dB; their sizes alone would give 40 dB.
    assert handmodel.rejection_db(complex(0.01) + complex(-0.005)) == pytest.approx(46.02, abs=0.01)
    assert handmodel.rejection_db(complex(-0.005) + complex(0.01)) == pytest.approx(46.02, abs=0.01)


def test_a_missing_sweep_names_its_request_and_corner():
    requests = handmodel.Requests(CHOSEN, CORNER)
    with pytest.raises(handmodel.HandModelError, match=r"tt: no sweep result for Point\(device=Device\(model='sg13_lv_nmos', w=5.0"):
        run(FakeSweeps(missing={requests.q2_on}))


def test_a_missing_figure_is_named():
    requests = handmodel.Requests(CHOSEN, CORNER)
    sweeps = FakeSweeps({requests.capacitor: {"c": None}})
    sweeps.figures = lambda request, original=sweeps.figures: (
        {} if isinstance(request, handmodel.Capacitor) else original(request))
    with pytest.raises(handmodel.HandModelError, match="has no figure c"):
        run(sweeps)


def test_a_garbled_figure_fails():
    requests = handmodel.Requests(CHOSEN, CORNER)
    with pytest.raises(handmodel.HandModelError, match="gds = nan"):
        run(FakeSweeps({requests.q1_on: {"gds": math.nan}}))


def test_every_corner_is_swept_in_each_round():
    other = SimpleNamespace(name="ss_cold", temp=-40.0, vdd=1.2, params={"vbuf": 1.5})
    sweeps = FakeSweeps()
    results = run(sweeps, (CORNER, other))
    assert sorted(results) == ["ss_cold", "tt"]
    assert sweeps.calls == 6
    assert sweeps.tables == 4  # Q5 and Q9 at each corner
    assert results["ss_cold"].figures["ktc_uv"] < results["tt"].figures["ktc_uv"]


def test_follower_gm_is_gm_over_id_times_the_current():
    result = run(FakeSweeps())["tt"]
    # 20 /V at the 20 uA of the bus sink is 400 uS.
    assert result.figures["gm9_us"] == pytest.approx(400.0)
    assert result.figures["q9_gm_id"] == 20.0


def test_a_gm_id_table_that_cannot_answer_fails_with_its_name():
    sweeps = FakeSweeps()

    class Outside(FakeTable):
        def gm_id(self, id_w, vds, vsb):
            raise handmodel.sweeps.SweepError(f"ID/W {id_w:g} A/um is outside the table")

    sweeps.table = lambda *arguments, **options: Outside()
    with pytest.raises(handmodel.HandModelError, match="tt: gm/ID table: ID/W .* is outside the table"):
        run(sweeps)
