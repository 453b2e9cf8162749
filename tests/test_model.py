import cmath
import math
from types import SimpleNamespace

import pytest

from kotka_sizer import model
from kotka_sizer.ngspice import Result


@pytest.mark.parametrize("hand, simulated, verdict", [
    (1.0, 0.49, "disagrees"),   # hand above the simulated figure
    (1.0, 0.51, "agrees"),
    (1.0, 1.99, "agrees"),
    (1.0, 2.01, "disagrees"),   # hand below the simulated figure
    (0.49, 1.0, "disagrees"),
    (1.99, 1.0, "agrees"),
    (-1.0, 1.0, "disagrees"),   # opposite sense
    (-1.0, -1.5, "agrees"),
])
def test_band(hand, simulated, verdict):
    assert model.Comparison("write_tau_ns", "tt", hand, simulated).verdict == verdict


def test_floor():
    # write_error_mv has a floor of 0.04 mV: two figures under it are not
    # compared, and one over it is.
    assert model.Comparison("write_error_mv", "tt", 0.01, 0.039).verdict == "below floor"
    assert model.Comparison("write_error_mv", "tt", 0.01, 0.041).verdict == "disagrees"
    assert model.Comparison("write_error_mv", "tt", 0.041, 0.01).verdict == "disagrees"


@pytest.mark.parametrize("hand, simulated", [(None, 1.0), (1.0, None), (math.nan, 1.0), (1.0, math.inf)])
def test_missing_figure(hand, simulated):
    entry = model.Comparison("ktc_uv", "ss_cold", hand, simulated)
    assert entry.verdict == "missing"
    assert model.failures([entry]) == [entry]


def test_missing_corner_fails_every_quantity():
    hand = {"tt": {name: 1.0 for name in model.QUANTITIES}}
    simulated = {"tt": {name: 1.0 for name in model.QUANTITIES}}
    comparisons = model.compare(hand, simulated, ["tt", "ff_hot"])
    failed = model.failures(comparisons)
    assert {entry.corner for entry in failed} == {"ff_hot"}
    assert len(failed) == len(model.QUANTITIES)


def test_failures_in_either_order():
    first = model.Comparison("gm5_us", "tt", 50.0, 120.0)
    second = model.Comparison("gm9_us", "tt", 400.0, 420.0)
    assert model.failures([first, second]) == [first]
    assert model.failures([second, first]) == [first]


def test_simulated_figures_from_failed_or_absent_runs_are_missing():
    corner = SimpleNamespace(name="tt")
    failed = Result(0, failed=True, reason="ngspice reported: error")
    benches = {("write", "tt"): failed}
    figures = model.simulated_figures(corner, benches, None, None, {})
    assert figures["write_tau_ns"] is None
    assert figures["droop_low_mv"] is None
    assert figures["q7_vds_top_v"] is None
    assert figures["path_mirror_600mv"] is None


def test_droop_is_scaled_to_ten_microseconds():
    corner = SimpleNamespace(name="tt")
    droop = Result(0, figures={"hold_us": 11.0, "droop_node_low_mv": 2.2, "droop_node_high_mv": -1.1})
    figures = model.simulated_figures(corner, {("droop", "tt"): droop}, None, None, {})
    assert figures["droop_low_mv"] == pytest.approx(2.0)
    assert figures["droop_high_mv"] == pytest.approx(-1.0)


def test_pedestal_per_volt_sense():
    corner = SimpleNamespace(name="tt")
    pedestal = Result(0, figures={"pedestal_low_mv": -3.0, "pedestal_high_mv": -5.0})
    figures = model.simulated_figures(corner, {("pedestal", "tt"): pedestal}, None, None, {})
    # S falls 2 mV further at 0.6 V than at 0.2 V: -5 mV/V.
    assert figures["pedestal_per_v_mv"] == pytest.approx(-5.0)


def test_command_stops_on_a_disagreement(monkeypatch, tmp_path, capsys):
    hand = {name: 1.0 for name in model.QUANTITIES}

    def fake_hand(design, corners, **options):
        return {corner.name: SimpleNamespace(figures=hand, paths={}) for corner in corners}

    monkeypatch.setattr(model.handmodel, "run", fake_hand)
    monkeypatch.setattr(model, "hand_figures", lambda result: dict(result.figures))
    agreeing = {name: 1.5 for name in model.QUANTITIES}
    monkeypatch.setattr(model, "simulate", lambda *args, **options: ({}, {}, {}))
    monkeypatch.setattr(model, "simulated_figures", lambda corner, *args: dict(agreeing))
    assert model.model_command(["--corner", "tt", "--out", str(tmp_path)]) == 0
    judged = sum(1 for quantity in model.QUANTITIES.values() if quantity[1] is not None)
    last = capsys.readouterr().out.splitlines()[-1]
    assert last == f"model: every quantity agrees, {judged} comparisons within 0.5 to 2 or under their floors"

    agreeing["ktc_uv"] = 2.01
    assert model.model_command(["--corner", "tt", "--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "disagrees: ktc_uv at tt: hand 1, simulated 2.01" in captured.err
    assert captured.out.splitlines()[-1] == f"model: 1 of {judged} comparisons are missing or lie outside 0.5 to 2"


def test_command_refuses_an_unknown_corner(tmp_path, capsys):
    assert model.model_command(["--corner", "nokit_hot", "--out", str(tmp_path)]) == 2
    assert "no corner named nokit_hot" in capsys.readouterr().err


@pytest.mark.parametrize("hand, simulated, verdict", [
    (0.02 + 0.0j, 0.03 + 0.0j, "agrees"),
    (0.02 + 0.0j, -0.03 + 0.0j, "disagrees"),       # same size, opposite sense
    (0.02j, 0.02 * cmath.exp(1j * math.radians(149)), "agrees"),     # 59 degrees apart
    (0.02j, 0.02 * cmath.exp(1j * math.radians(151)), "disagrees"),  # 61 degrees apart
    (0.02 * cmath.exp(1j * math.radians(151)), 0.02j, "disagrees"),
    (-0.02 + 0.001j, -0.02 - 0.001j, "agrees"),     # either side of 180 degrees
    (0.02 + 0.0j, None, "missing"),
])
def test_shares_by_size_and_phase(hand, simulated, verdict):
    assert model.comparison("path_select_600mv", "tt", hand, simulated).verdict == verdict


def test_share_sizes_are_percent():
    entry = model.comparison("path_select_600mv", "tt", 0.03 + 0.04j, 0.05)
    assert entry.hand == pytest.approx(5.0)
    assert entry.simulated == pytest.approx(5.0)
    assert entry.hand_phase == pytest.approx(math.degrees(math.atan2(4, 3)))


def test_summary_marks_what_is_not_agreed():
    comparisons = [model.Comparison("gm5_us", "tt", 50.0, 51.0), model.Comparison("gm5_us", "ff_hot", 50.0, 120.0),
                   model.Comparison("write_error_mv", "tt", 0.01, 0.02)]
    text = model.summary(comparisons, ["tt", "ff_hot"])
    assert "| gm5_us | uS | 50 / 51 | 50 / 120 (DISAGREES) |" in text
    assert "| write_error_mv | mV | 0.01 / 0.02 (under floor) | none (MISSING) |" in text


def test_hand_table_keeps_each_corner_in_its_column():
    results = {"tt": SimpleNamespace(figures={"gm5_us": 50.0, "ktc_uv": 118.0}),
               "ss_cold": SimpleNamespace(figures={"gm5_us": 60.0})}
    text = model.hand_table(results, ["tt", "ss_cold"])
    assert "| gm5_us | 50 | 60 |" in text
    assert "| ktc_uv | 118 | none |" in text
