import sqlite3
from pathlib import Path

import pytest

from kotka_sizer import check_search, cli, ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

COMMANDS = {
    "measure": lambda out: cli.main(["measure", "--out", str(out)]),
    "model": lambda out: cli.main(["model", "--out", str(out)]),
    "search": lambda out: cli.main(["search", "--out", str(out)]),
    "check-search": lambda out: check_search.main(["--out", str(out)]),
}


def on_path(monkeypatch, tmp_path, stand_in):
    """PATH with the stand-in first, under the name ngspice."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").symlink_to(stand_in)
    monkeypatch.setenv("PATH", f"{folder}:{ngspice.os.environ['PATH']}")


def studies(database):
    if not database.exists():
        return []
    with sqlite3.connect(database) as connection:
        return [name for (name,) in connection.execute("select study_name from studies")]


# MISSING KIT OR SIMULATOR

@pytest.mark.parametrize("command", COMMANDS)
def test_empty_kit_folder_is_named_before_any_run(monkeypatch, tmp_path, capsys, command):
    monkeypatch.setattr(ngspice, "PDK_ROOT", tmp_path / "pdk")
    monkeypatch.setattr(ngspice, "KIT", tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice")
    (tmp_path / "pdk").mkdir()

    assert COMMANDS[command](tmp_path / "out") == 2
    assert capsys.readouterr().err.startswith(f"error: the IHP SG13G2 kit is not at {tmp_path / 'pdk' / 'ihp-sg13g2'} "
                                              f"(PDK_ROOT={tmp_path / 'pdk'}): no ")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("command", COMMANDS)
def test_missing_simulator_is_named_before_any_run(monkeypatch, tmp_path, capsys, command):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert COMMANDS[command](tmp_path / "out") == 2
    assert capsys.readouterr().err == "error: ngspice is not on PATH\n"
    assert not (tmp_path / "out").exists()


# HUNG OR FAILING SIMULATOR

def test_measure_stops_at_a_hung_simulator(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(ngspice, "STALL_WINDOW", 1.0)
    on_path(monkeypatch, tmp_path, CASES / "hung_ngspice.py")

    assert cli.main(["measure", "--out", str(tmp_path / "out"), "--bench", "write", "--jobs", "2"]) == 2
    error = capsys.readouterr().err
    assert error.startswith("error: ngspice made no progress for 1 s (no CPU time used) and was ended; run folder ")
    started = [folder for folder in (tmp_path / "out" / "runs" / "write").iterdir()]
    assert len(started) == 2, "batches after the first stall must not start"


def test_search_whose_agreement_stop_hangs_stores_no_study(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(ngspice, "STALL_WINDOW", 1.0)
    on_path(monkeypatch, tmp_path, CASES / "hung_ngspice.py")

    assert cli.main(["search", "--out", str(tmp_path / "out"), "--jobs", "2"]) == 2
    captured = capsys.readouterr()
    assert "agreement stop: the hand model against the simulation" in captured.out
    assert "ngspice made no progress for 1 s" in captured.err
    assert studies(tmp_path / "out" / "microstore.db") == []


def test_check_names_a_simulator_that_exits_with_an_error(monkeypatch, tmp_path, capsys):
    failing = tmp_path / "failing_ngspice"
    failing.write_text("#!/bin/sh\n# Stands in for an ngspice that fails before it prints anything.\nexit 1\n")
    failing.chmod(0o755)
    on_path(monkeypatch, tmp_path, failing)

    assert check_search.main(["--out", str(tmp_path / "out"), "--jobs", "2"]) == 2
    last = capsys.readouterr().out.splitlines()[-1]
    assert last.startswith("check-search: error: trial 0: write at ")
    assert ": the deck did not reach its first candidate: ngspice exited with exit code 1 (log " in last
