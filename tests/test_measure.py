import csv

import pytest

from kotka_sizer import measure, spec
from kotka_sizer.measure import MISSED, MET, NO_FIGURE, RUN_FAILED, MeasureError
from kotka_sizer.ngspice import Result

WRITE = spec.Row(name="write_error", figure="write.error_mv", max=0.4, unit="mV")
PSRR = spec.Row(name="psrr", figure="psrr.psrr_db", min=40, unit="dB")
WINDOW = spec.Row(name="window", figure="bias.level_v", min=0.2, max=0.6, unit="V")


def run(**figures):
    return Result(number=0, figures=figures)


# PARSING

def test_parse_meas_and_print_lines():
    text = "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "s_top               =  6.001203e-01",
        "error_mv = 1.2030000000e-01",
        "No. of Data Rows : 9086",
    ])
    assert measure.parse_figures(text) == {"s_top": 0.6001203, "error_mv": 0.1203}


@pytest.mark.parametrize("line", ["error_mv = 1.2.3", "error_mv = nan", "error_mv = inf", "error_mv = 0.12mV"])
def test_garbled_figure_fails(line):
    with pytest.raises(MeasureError, match="error_mv"):
        measure.parse_figures(line)


def test_figure_printed_twice_with_two_values_fails():
    with pytest.raises(MeasureError, match="printed twice"):
        measure.parse_figures("error_mv = 0.1\nerror_mv = 0.2\n")


# JUDGING ONE CORNER

@pytest.mark.parametrize("row, value, status", [
    (WRITE, 0.4, MET), (WRITE, 0.4001, MISSED),
    (PSRR, 40.0, MET), (PSRR, 39.99, MISSED),
    (WINDOW, 0.6001, MISSED), (WINDOW, 0.1999, MISSED), (WINDOW, 0.4, MET),
])
def test_value_at_and_just_past_the_limit(row, value, status):
    entry = measure.judge(row, "tt", run(**{row.key: value}))
    assert entry.status == status
    assert (entry.margin >= 0) == (status == MET)


def test_margin_by_hand():
    # 0.4 mV - 0.1203 mV; 46.5 dB - 40 dB; the window's nearer bound is 0.6 V
    assert measure.judge(WRITE, "tt", run(error_mv=0.1203)).margin == pytest.approx(0.2797, abs=1e-12)
    assert measure.judge(PSRR, "tt", run(psrr_db=46.5)).margin == pytest.approx(6.5)
    assert measure.judge(WINDOW, "tt", run(level_v=0.55)).margin == pytest.approx(0.05)


def test_missing_figure_fails():
    entry = measure.judge(WRITE, "tt", run(error_signed_mv=0.1))
    assert entry.status == NO_FIGURE and entry.failed and entry.value is None


def test_failed_run_fails_even_with_figures():
    failed = Result(number=0, figures={"error_mv": 0.1}, failed=True, reason="ngspice reported: Error")
    entry = measure.judge(WRITE, "tt", failed)
    assert entry.status == RUN_FAILED and entry.failed and entry.value is None


def test_bench_not_run_fails():
    assert measure.judge(WRITE, "tt", None).status == RUN_FAILED


# WORST OF THE CORNERS

@pytest.mark.parametrize("row, values, expected", [
    (WRITE, (0.1, 0.3), 0.3), (WRITE, (0.3, 0.1), 0.3),
    (PSRR, (45.0, 41.0), 41.0), (PSRR, (41.0, 45.0), 41.0),
    (WINDOW, (0.25, 0.58), 0.58), (WINDOW, (0.58, 0.25), 0.58),
])
def test_worst_in_both_orders(row, values, expected):
    entries = [measure.judge(row, corner, run(**{row.key: value})) for corner, value in zip(("a", "b"), values)]
    assert measure.worst(entries).value == expected


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unmeasured_corner_is_worst(order):
    entries = [measure.judge(WRITE, "a", run(error_mv=0.39)), measure.judge(WRITE, "b", run())]
    worst = measure.worst([entries[index] for index in order])
    assert worst.corner == "b" and worst.status == NO_FIGURE


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst([])


# TABLES

def test_table_csv_and_markdown(tmp_path):
    limits = spec.load_limits(spec.ROOT / "signoff" / "microstore.limits.toml")
    write = next(row for row in limits.rows if row.name == "write_error")
    runs = {("write", corner.name): run(error_mv=0.1 + index / 100) for index, corner in enumerate(limits.corners)}
    del runs[("write", "ff_hot")]
    entries = measure.table(limits, runs, [write])

    measure.write_csv(entries, tmp_path / "table.csv")
    with (tmp_path / "table.csv").open() as handle:
        lines = list(csv.DictReader(handle))
    assert len(lines) == 7
    assert lines[0] == {"row": "write_error", "corner": "tt", "value": "0.1", "unit": "mV", "min": "", "max": "0.4",
                        "margin": "0.3", "status": "met", "note": ""}
    assert lines[4]["status"] == RUN_FAILED and lines[4]["value"] == ""

    text = measure.markdown(entries, [corner.name for corner in limits.corners])
    row_line = text.splitlines()[2]
    assert row_line.startswith("| write_error | at most 0.4 mV | 0.1 | 0.11 | 0.12 | 0.13 | run failed |")
    assert row_line.endswith("|  | ff_hot |  | missed |")
