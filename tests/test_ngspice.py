import re
import shutil
import time
from pathlib import Path

import pytest

from kotka_sizer import design as design_module
from kotka_sizer import evaluate, netlist, ngspice, spec
from kotka_sizer import variables as variables_module
from kotka_sizer.ngspice import Batch, Candidate, RunnerError, StalledError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAKE = CASES / "fake_ngspice.py"
HUNG = CASES / "hung_ngspice.py"
BUSY = CASES / "busy_ngspice.py"
CORNER = spec.Corner("tt", "tt", 1.2, 27.0)
LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")


@pytest.fixture(scope="module")
def setup():
    config = spec.load_config()
    chosen = design_module.load()
    variables = variables_module.load(design=chosen)
    cell, benches = evaluate.prepare(config, chosen, variables)
    circuit, commands = netlist.split_deck((CASES / "follower_op.sp").read_text())
    return {
        "config": config, "chosen": chosen, "variables": variables, "cell": cell, "benches": benches,
        "defaults": variables_module.defaults(variables, chosen), "circuit": circuit, "commands": commands,
        "tt": config.spec.corner("tt"),
    }


def follower(setup, **values):
    return Candidate(dict(setup["defaults"], **values), setup["commands"])


def other_width(setup):
    """A follower width 1 um away from the chosen point's."""
    return setup["defaults"]["follower_w"] + 1.0


def op_batch(setup, folder, sample=None, command="ngspice"):
    return Batch(folder, setup["circuit"], setup["cell"], setup["tt"], setup["defaults"], sample=sample,
                 ngspice=command)


# HEADER

def test_header_sections():
    limits = spec.load_limits(ROOT / "signoff" / "microstore.limits.toml")
    nominal = ngspice.header(limits.corner("sf_hot"), options="reltol=1e-4")
    sample = ngspice.header(limits.corner("ss_cold"), sample=7)

    assert "cornerMOSlv.lib mos_sf\n" in nominal and "cornerDIO.lib dio_tt\n" in nominal
    assert ".option seed=1 reltol=1e-4\n" in nominal and ".temp 85\n" in nominal and ".param vbuf=1.5\n" in nominal
    for line in ("cornerMOSlv.lib mos_ss_mismatch", "cornerMOShv.lib mos_ss_mismatch", "cornerRES.lib res_wcs_mismatch",
                 "cornerCAP.lib cap_wcs_mismatch", "cornerHBT.lib hbt_wcs_mismatch", "cornerDIO.lib dio_ss"):
        assert line + "\n" in sample
    assert ".option seed=7\n" in sample and ".temp -40\n" in sample


# ERROR TEXT

def test_error_lines():
    output = [
        "Circuit: readout bench: settling error of a falling read",
        "Reset re-loads circuit readout bench: settling error of a falling read",
        "error_mv = 1.2030000000e-01",
        "Warning: Dynamic gmin stepping failed",
        "Error: measure  s_top  find(AT) : out of interval",
        " meas tran s_top find v(xcell.s) at=100n failed!",
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-21: trouble with node \"s\"",
        "tran simulation(s) aborted",
    ]
    assert ngspice.error_lines(output) == [line.strip() for line in output[4:]]


# RUNNER LOGIC, ON A STAND-IN FOR NGSPICE

def fake_batch(tmp_path, circuit="fake bench\n", command=FAKE):
    return Batch(tmp_path, circuit, "", CORNER, {"behave": 0, "size": 0}, ngspice=str(command))


def fake(behave, size):
    return Candidate({"behave": behave, "size": size}, ["op"])


def calls(folder):
    return len((folder / "calls").read_text().splitlines())


@pytest.mark.parametrize("behave, reason", [
    (1, "unparsed output (figure size_v has no number"),
    (2, "ngspice reported: Error: measure  size_v  find(AT) : out of interval"),
    (3, f"{FAKE} was ended by signal 11 (log "),
    (4, "the candidate made no new plot"),
    (5, "old plot tran1 was still current at the start"),
])
def test_failed_candidate_restarts_the_process(tmp_path, behave, reason):
    results = fake_batch(tmp_path).run([fake(0, 1.5), fake(behave, 2.5), fake(0, 3.5)])

    assert [result.failed for result in results] == [False, True, False]
    assert results[1].reason.startswith(reason)
    assert results[1].figures == {}, "a failed candidate must show no figures, stale or not"
    assert results[0].figures == {"size_v": 1.5} and results[2].figures == {"size_v": 3.5}
    assert [result.process for result in results] == [1, 1, 2]
    assert calls(tmp_path) == 2


def test_clean_batch_is_one_process(tmp_path):
    results = fake_batch(tmp_path).run([fake(0, size) for size in (1.0, 2.0, 3.0)])

    assert [result.figures["size_v"] for result in results] == [1.0, 2.0, 3.0]
    assert [result.plot for result in results] == ["tran1"] * 3
    assert calls(tmp_path) == 1


def test_deck_that_does_not_load_fails_every_candidate(tmp_path):
    results = fake_batch(tmp_path, "fake bench\n* LOAD FAILS\n").run([fake(0, 1.0), fake(0, 2.0)])

    assert all(result.failed for result in results)
    assert results[0].reason == "the deck did not reach its first candidate: Error: circuit not parsed."
    assert calls(tmp_path) == 1


def test_missing_ngspice_fails(tmp_path):
    batch = Batch(tmp_path, "fake bench\n", "", CORNER, {"size": 0}, ngspice="no-such-ngspice")
    with pytest.raises(RunnerError, match="no-such-ngspice is not on PATH"):
        batch.run([Candidate({"size": 1.0}, ["op"])])


def test_ngspice_that_exits_with_an_error_is_named(tmp_path):
    failing = tmp_path / "failing_ngspice"
    failing.write_text("#!/bin/sh\n# Stands in for an ngspice that fails before it prints anything.\nexit 1\n")
    failing.chmod(0o755)
    results = fake_batch(tmp_path / "batch", command=failing).run([fake(0, 1.0)])
    plain = ngspice.run_plain(tmp_path / "plain", "fake bench\n", "", CORNER, ["op"], ngspice=str(failing))

    assert results[0].reason == (f"the deck did not reach its first candidate: {failing} exited with exit code 1 "
                                 f"(log {tmp_path / 'batch' / 'batch1.log'})")
    assert plain.failed
    assert plain.reason == f"{failing} exited with exit code 1 (log {tmp_path / 'plain' / 'plain.log'})"


def test_candidate_with_an_unknown_parameter_fails(tmp_path):
    with pytest.raises(RunnerError, match=r"parameters the deck does not define: \['width'\]"):
        fake_batch(tmp_path).run([Candidate({"width": 1.0}, ["op"])])


def test_unevaluated_expression_in_a_command_fails(tmp_path):
    with pytest.raises(RunnerError, match="unevaluated expression"):
        fake_batch(tmp_path).run([Candidate({"size": 1.0}, ["tran 5p {((36.05-(phif_fall_ns/2.0))*1e-09)}"])])


# STALLED RUNS

@pytest.fixture
def short_window(monkeypatch):
    monkeypatch.setattr(ngspice, "STALL_WINDOW", 1.0)


def gone(folder):
    return not Path(f"/proc/{int((folder / 'pid').read_text())}").exists()


def test_hung_ngspice_is_ended(tmp_path, short_window):
    start = time.monotonic()
    with pytest.raises(StalledError) as raised:
        fake_batch(tmp_path, command=HUNG).run([fake(0, 1.0)])

    assert time.monotonic() - start < 4
    assert str(raised.value) == (f"{HUNG} made no progress for 1 s (no CPU time used) and was ended; "
                                 f"run folder {tmp_path}")
    assert gone(tmp_path)
    assert "ngspice stand-in: waiting" in (tmp_path / "batch1.log").read_text()


def test_busy_ngspice_is_not_ended(tmp_path, short_window, monkeypatch):
    monkeypatch.setenv("BUSY_NGSPICE_SECONDS", "3")
    results = fake_batch(tmp_path, command=BUSY).run([fake(0, 1.5)])
    assert results[0].figures == {"size_v": 1.5}, results[0].reason


def test_first_stall_stops_the_batches(tmp_path, short_window):
    folders = [tmp_path / f"batch{number}" for number in range(4)]
    jobs = [(number, fake_batch(folder, command=HUNG), [fake(0, 1.0)]) for number, folder in enumerate(folders)]
    start = time.monotonic()
    with pytest.raises(StalledError, match="batch0$"):
        ngspice.run_batches(jobs, jobs_at_once=1)

    assert time.monotonic() - start < 4
    assert [folder.exists() for folder in folders] == [True, False, False, False]


def test_interrupt_ends_the_running_batches(tmp_path):
    hung, clean = tmp_path / "hung", tmp_path / "clean"

    def interrupt(*_):
        while not (hung / "pid").exists():
            time.sleep(0.05)
        raise KeyboardInterrupt

    jobs = [("hung", fake_batch(hung, command=HUNG), [fake(0, 1.0)]), ("clean", fake_batch(clean), [fake(0, 1.0)])]
    start = time.monotonic()
    with pytest.raises(KeyboardInterrupt):
        ngspice.run_batches(jobs, jobs_at_once=2, progress=interrupt)

    assert time.monotonic() - start < 4
    assert gone(hung) and not ngspice._STOPPING.is_set()


# TOOLS

def test_missing_simulator_fails_the_check():
    with pytest.raises(RunnerError, match="^no-such-ngspice is not on PATH$"):
        ngspice.check_tools("no-such-ngspice")


def test_missing_kit_file_fails_the_check(monkeypatch, tmp_path):
    kit = tmp_path / "ihp-sg13g2"
    monkeypatch.setattr(ngspice, "PDK_ROOT", tmp_path)
    monkeypatch.setattr(ngspice, "KIT", kit / "libs.tech" / "ngspice")
    with pytest.raises(RunnerError) as raised:
        ngspice.check_tools()
    assert str(raised.value) == f"the IHP SG13G2 kit is not at {kit} (PDK_ROOT={tmp_path}): no {ngspice.KIT}"

    # Every file that a deck loads, each left out in turn
    files = [Path(name) for name in re.findall(r"^(?:\.lib|\.include|osdi) (\S+)",
                                               ngspice.header(CORNER) + ngspice.spiceinit(), re.M)]
    assert len(files) == 11
    for path in files:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.touch()
    ngspice.check_tools()
    for path in files:
        path.unlink()
        with pytest.raises(RunnerError, match=f"^the IHP SG13G2 kit is not at .*: no {re.escape(str(path))}$"):
            ngspice.check_tools()
        path.touch()


def test_installed_kit_passes_the_check():
    ngspice.check_tools()


# NGSPICE

def test_corner_libraries_are_opened_once_a_process(setup, tmp_path):
    strace = shutil.which("strace")
    assert strace, "strace is not on PATH; .ci/run installs it"
    wrapper = tmp_path / "ngspice_traced"
    wrapper.write_text(f'#!/bin/sh\nexec {strace} -f -e trace=openat -o "$PWD/opens.$$" ngspice "$@"\n')
    wrapper.chmod(0o755)

    candidates = [follower(setup), follower(setup, follower_w=other_width(setup)), follower(setup, q2_w=2.0)]
    for sample in (None, 1):
        folder = tmp_path / f"sample{sample}"
        results = op_batch(setup, folder, sample, command=str(wrapper)).run(candidates)
        assert not any(result.failed for result in results), [result.reason for result in results]

        traces = list(folder.glob("opens.*"))
        assert len(traces) == 1, "one ngspice process for the batch"
        lines = traces[0].read_text().splitlines()
        for library in LIBRARIES:
            opened = [line for line in lines if f"/{library}\"" in line and "ENOENT" not in line]
            assert len(opened) == 1, f"{library} opened {len(opened)} times for sample {sample}"


@pytest.mark.parametrize("order", ["ABA", "BAB"])
def test_mismatch_sample_repeats_across_candidates(setup, tmp_path, order):
    candidates = {"A": follower(setup), "B": follower(setup, follower_w=other_width(setup))}
    results = op_batch(setup, tmp_path, sample=3).run([candidates[name] for name in order])

    assert not any(result.failed for result in results)
    assert results[0].figures == results[2].figures
    assert results[0].figures != results[1].figures
    assert abs(results[0].figures["diff_mv"]) > 0.01, "a mismatch sample must show an offset"


def test_mismatch_is_the_same_in_both_orders(setup, tmp_path):
    moved = follower(setup, follower_w=other_width(setup))
    first = op_batch(setup, tmp_path / "ab", sample=3).run([follower(setup), moved])
    second = op_batch(setup, tmp_path / "ba", sample=3).run([moved, follower(setup)])
    assert first[0].figures == second[1].figures
    assert first[1].figures == second[0].figures


def test_partial_candidate_takes_the_defaults(setup, tmp_path):
    moved = Candidate({"follower_w": other_width(setup)}, setup["commands"])
    partial = Candidate({}, setup["commands"])
    results = op_batch(setup, tmp_path, sample=3).run([moved, partial, follower(setup)])
    assert results[1].figures == results[2].figures != results[0].figures


def test_nominal_process_shows_no_spread(setup, tmp_path):
    candidate = [follower(setup)]
    one = op_batch(setup, tmp_path / "one").run(candidate)
    two = op_batch(setup, tmp_path / "two").run(candidate)
    seeded = [op_batch(setup, tmp_path / f"seed{seed}", sample=seed).run(candidate)[0] for seed in (1, 2)]

    assert one[0].figures == two[0].figures
    assert abs(one[0].figures["diff_mv"]) < 1e-3
    assert seeded[0].figures["diff_mv"] != seeded[1].figures["diff_mv"], "the probe must see mismatch spread"


@pytest.mark.parametrize("sample", [None, 1])
def test_invalid_middle_candidate(setup, tmp_path, sample):
    # W = 0 crashed ngspice on the plain sections and left it without a deck
    # on the mismatch sections.
    valid = follower(setup, follower_w=other_width(setup))
    results = op_batch(setup, tmp_path / "batch", sample).run([follower(setup), follower(setup, q2_w=0.0), valid])
    fresh = op_batch(setup, tmp_path / "fresh", sample).run([valid])

    assert [result.failed for result in results] == [False, True, False]
    assert results[1].figures == {}
    assert results[2].process == 2
    assert results[2].figures == fresh[0].figures


MOVED = {"q2_w": 2.5, "phif_fall_ns": 0.3}


@pytest.fixture(scope="module")
def write_batch(setup, tmp_path_factory):
    """The chosen point and a moved candidate in one batch of the write bench at tt."""
    bench = setup["benches"]["write"]
    candidates = [Candidate(dict(setup["defaults"], **values),
                            evaluate.commands(setup["chosen"], setup["variables"], bench, values))
                  for values in ({}, MOVED)]
    batch = Batch(tmp_path_factory.mktemp("write"), bench.circuit, setup["cell"], setup["tt"], setup["defaults"],
                  options=setup["config"].options)
    results = batch.run(candidates)
    assert not any(result.failed for result in results), [result.reason for result in results]
    return results, candidates[1]


def test_write_figure_equals_a_plain_run(setup, write_batch, tmp_path):
    # The plain run is the same deck with the candidate's values as .param
    # lines, so alterparam and reset must give exactly its figures.
    results, moved = write_batch
    bench = setup["benches"]["write"]
    plain = ngspice.run_plain(tmp_path, bench.circuit, setup["cell"], setup["tt"], moved.commands,
                              params=moved.params, options=setup["config"].options)

    assert not plain.failed, plain.reason
    assert results[1].figures["error_mv"] == plain.figures["error_mv"]
    assert results[1].figures == plain.figures
    assert results[1].figures["error_mv"] != pytest.approx(results[0].figures["error_mv"], rel=1e-3)


def test_parametric_deck_matches_the_rendered_deck(setup, write_batch, tmp_path):
    # Breakpoints given as expressions differ from the rendered ones in the
    # last bit, which moves the time steps, so the two agree to the solver's
    # tolerance only: 1 uV of error against a limit of 400 uV.
    results, _ = write_batch
    bench = setup["benches"]["write"]
    moved = variables_module.apply(setup["chosen"], MOVED, setup["variables"])
    circuit, commands = netlist.split_deck(netlist.render(moved, bench.template))
    cells = "".join(netlist.render(moved, template) for template in netlist.CELL_TEMPLATES)
    plain = ngspice.run_plain(tmp_path, circuit, cells, setup["tt"], commands, options=setup["config"].options)

    plain_deck = (tmp_path / "plain.sp").read_text()
    expressions = " ".join(re.findall(r"\{[^{}]*\}", plain_deck))
    used = set(re.findall(r"[A-Za-z_]\w*", expressions))
    assert not used & set(setup["variables"]), "the rendered deck must be numeric"
    assert "vdd" in used
    assert not plain.failed, plain.reason
    assert results[1].figures["error_mv"] == pytest.approx(plain.figures["error_mv"], abs=1e-3)


# TIME-POINT LIMIT

RC_DECK = "rc low-pass\nV1 in 0 PULSE(0 1 1n 10p 10p 5n 10n)\nR1 in out 1k\nC1 out 0 1p\n"
RC_COMMANDS = ["tran 10p 100n 0 0.1n", "meas tran level find v(out) at=95n", "let level_v = level",
               "print level_v"]


# The deck takes 1209 time points, and a run that reaches the limit fails.
@pytest.mark.parametrize("limit, failed", [(1209, True), (1210, False)])
def test_run_past_its_time_point_limit_fails(tmp_path, limit, failed):
    corner = spec.Corner("tt", "tt", 1.2, 27.0)
    batch = Batch(tmp_path, RC_DECK, "", corner, {"width": 1.0}, step_limit=limit)
    results = batch.run([Candidate({}, RC_COMMANDS), Candidate({}, RC_COMMANDS)])
    assert [result.failed for result in results] == [failed, failed]
    assert batch.processes == (2 if failed else 1)
    if failed:
        assert "condition met: stop" in results[0].reason
    else:
        assert results[0].figures["level_v"] == pytest.approx(results[1].figures["level_v"])
