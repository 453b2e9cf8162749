import math

import pytest

from kotka_sizer import buffer_hand, spec
from kotka_sizer import design as design_module
from kotka_sizer import variables as variables_module


# HAND FORMULAS

def test_base_resistance_of_squares_and_heads():
    # two squares of 250 Ohm and two heads of 35 Ohm um at 0.5 um
    assert buffer_hand.base_resistance_ohm(0.5, 1.0) == pytest.approx(640.0)


def test_output_resistance_of_a_follower():
    # Vt at 27 C is 25.86 mV: 129.3 Ohm at 200 uA, 28.52 Ohm of emitter, and 200 Ohm over beta + 1 = 101
    emitter = buffer_hand.emitter_resistance_ohm(1)
    assert emitter == pytest.approx(28.52)
    assert buffer_hand.output_resistance_ohm(200e-6, 100.0, 200.0, emitter, 27.0) == pytest.approx(
        129.32 + 28.52 + 1.98, rel=1e-3)


def test_follower_without_current_fails():
    with pytest.raises(buffer_hand.BufferHandError, match="no follower to model"):
        buffer_hand.output_resistance_ohm(0.0, 100.0, 200.0, 28.52, 27.0)


def test_bandwidth_of_a_pole():
    assert buffer_hand.bandwidth_mhz(100.0, 1000.0) == pytest.approx(1e3 / (2 * math.pi * 0.1), rel=1e-9)


# AGAINST THE BENCH

def test_hand_output_resistance_and_bandwidth_against_the_bench_at_tt(tmp_path):
    config = spec.load_config()
    design = design_module.load()
    variables = variables_module.load(design=design)
    rows = buffer_hand.compare(config, design, variables, [config.spec.corner("tt")], tmp_path)
    compared = {quantity: ratio for _, quantity, _, _, ratio in rows if ratio is not None}
    assert sorted(compared) == ["bandwidth_mhz", "rout_ohm"]
    assert buffer_hand.outside(rows) == [], buffer_hand.table(rows)


def test_unknown_corner_fails_before_any_run(tmp_path, capsys):
    assert buffer_hand.main(["--corner", "nokit_hot", "--out", str(tmp_path / "out")]) == 2
    assert "no corner named nokit_hot" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
