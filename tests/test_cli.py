import csv
from pathlib import Path
from types import SimpleNamespace

from kotka_sizer import cli

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_hot", "fs_cold"]


def test_measure_two_benches_at_every_corner(tmp_path, capsys):
    assert cli.main(["measure", "--out", str(tmp_path), "--bench", "write", "--bench", "boundary"]) == 0
    printed = capsys.readouterr().out

    assert "[14/14] " in printed
    assert "| write_error | at most 0.4 mV |" in printed
    assert "not measured: droop (bench droop not run)" in printed
    assert "not measured: npn_vce (bench buffer not run)" in printed
    assert "not measured: array_current (no bench array)" in printed
    with (tmp_path / "table.csv").open() as handle:
        lines = list(csv.DictReader(handle))
    for row in ("write_error", "column_boundary"):
        assert [line["corner"] for line in lines if line["row"] == row] == CORNERS
    assert all(line["status"] == "met" for line in lines)
    assert (tmp_path / "table.md").read_text() in printed
    assert (tmp_path / "runs" / "write" / "ss_cold" / "batch1.log").is_file()


def test_measure_with_a_bad_specification(tmp_path, capsys):
    config = tmp_path / "bad.toml"
    config.write_text('include = "tests/cases/spec_nokit.limits.toml"\n')

    assert cli.main(["measure", "--config", str(config), "--out", str(tmp_path / "out")]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_measure_an_unknown_bench(tmp_path, capsys):
    assert cli.main(["measure", "--out", str(tmp_path / "out"), "--bench", "nobench"]) == 2
    assert "no bench with a template named nobench" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_measure_fails_a_missed_row(tmp_path, capsys):
    # The chosen point writes with more than 0.02 mV of error at every corner
    # on the schematic, so this bound is missed.
    config = tmp_path / "tight.toml"
    config.write_text('include = "signoff/microstore.limits.toml"\n\n'
                      '[[bench]]\nname = "write"\ndeck = "benches/write.sp"\n\n'
                      '[[spec]]\nname = "write_tight"\nfigure = "write.error_mv"\nmax = 0.02\nunit = "mV"\n')

    assert cli.main(["measure", "--config", str(config), "--out", str(tmp_path / "out"), "--bench", "write"]) == 1
    captured = capsys.readouterr()
    assert "[7/7] " in captured.out
    # a binding row without a bench in the configuration is missed as well
    assert captured.err.splitlines()[-1] == ("missed: write_tight, droop, inl, pedestal_spread, psrr, psrr_mismatch, "
                                             "readout_settling, npn_vce")
    assert "| write_tight | at most 0.02 mV |" in captured.out


def test_misses_on_the_pending_list_leave_the_measure_open(capsys):
    pending = {"tight:spec:write_t*": "a stricter row than the write bench meets",
               "t*:spec:*": "no bench in this configuration"}
    assert cli.verdict(SimpleNamespace(name="tight"), pending, ["write_tight", "npn_vce"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["open: write_tight (pending as tight:spec:write_t*)", "open: npn_vce (pending as t*:spec:*)",
                       "measure: OPEN, every missed row is on the pending list"]


def test_one_miss_off_the_pending_list_fails_the_measure(capsys):
    pending = {"tight:spec:write_t*": "a stricter row than the write bench meets"}
    assert cli.verdict(SimpleNamespace(name="tight"), pending, ["write_tight", "npn_vce"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "open: write_tight (pending as tight:spec:write_t*)\n"
    assert captured.err == "missed: npn_vce\n"


def test_measure_with_a_garbled_pending_list_runs_nothing(tmp_path, capsys):
    config = tmp_path / "signoff" / "microstore.toml"
    config.parent.mkdir()
    config.write_text('include = "signoff/microstore.limits.toml"\n')
    (config.parent / "pending").write_text("microstore-spec-psrr   a key without its check\n")
    assert cli.main(["measure", "--config", str(config), "--out", str(tmp_path / "out")]) == 2
    assert "pending:1: not a key of the form NAME:CHECK or NAME:CHECK:ITEM" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
