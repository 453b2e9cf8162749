import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import compare_decks  # noqa: E402


def test_largest_change_in_either_order():
    mean, seed, change = compare_decks.differences({1: 4.0, 2: 5.0, 3: 6.0}, {1: 4.1, 2: 5.0, 3: 5.5})
    assert (seed, change) == (3, pytest.approx(0.5))
    assert mean == pytest.approx(0.4 / 3)

    mean, seed, change = compare_decks.differences({1: 4.0, 2: 5.0, 3: 6.0}, {1: 4.6, 2: 5.0, 3: 5.9})
    assert (seed, change) == (1, pytest.approx(-0.6))


def test_runs_with_other_seeds_fail():
    with pytest.raises(compare_decks.CompareError, match="different seeds"):
        compare_decks.differences({1: 4.0, 2: 5.0}, {1: 4.0, 3: 5.0})


def test_earlier_body_follows_signoff_header():
    header = "* run at tt\n.lib models.lib mos_tt\n.include cells.spice\nVold a 0 1\n.end\n"
    deck = compare_decks.with_body(header, "Vnew a 0 2\n.end\n")
    assert deck == "* run at tt\n.lib models.lib mos_tt\n.include cells.spice\nVnew a 0 2\n.end\n"


def test_deck_without_cell_include_fails():
    with pytest.raises(compare_decks.CompareError, match="include"):
        compare_decks.with_body("* run at tt\nVold a 0 1\n.end\n", "Vnew a 0 2\n.end\n")
