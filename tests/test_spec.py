import re
from pathlib import Path

import pytest

from kotka_sizer import spec
from kotka_sizer.spec import SpecError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "microstore.limits.toml"

BAD_CASES = [
    ("garbled", "not valid TOML"),
    ("nokit", "unknown kit 'nokit'"),
    ("no_vdd", "corner 'ff_hot': no vdd"),
    ("no_temp", "corner 'sf_hot': no temp"),
    ("no_bound", "row 'inl': no bound (min or max)"),
]


# THE LOCKED SPECIFICATION

def test_corners():
    limits = spec.load_limits(LIMITS)

    assert limits.kit == "ihp-sg13g2"
    assert [corner.name for corner in limits.corners] == [
        "tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_hot", "fs_cold"]
    ss_cold = limits.corner("ss_cold")
    assert (ss_cold.process, ss_cold.vdd, ss_cold.temp) == ("ss", 1.2, -40.0)
    assert (ss_cold.res, ss_cold.cap, ss_cold.hbt) == ("wcs", "wcs", "wcs")
    assert ss_cold.params == {"vbuf": 1.5}
    assert limits.corner("fs_cold").res == "typ"


def test_rows():
    limits = spec.load_limits(LIMITS)
    rows = {row.name: row for row in limits.rows}

    assert len(rows) == 15
    assert sorted(name for name, row in rows.items() if not row.stretch) == [
        "droop", "inl", "npn_vce", "pedestal_spread", "psrr", "psrr_mismatch", "readout_settling", "write_error"]
    write = rows["write_error"]
    assert (write.bench, write.key, write.max, write.min, write.unit) == ("write", "error_mv", 0.4, None, "mV")
    assert rows["psrr"].min == 40 and rows["psrr"].max is None
    pedestal = rows["pedestal_spread"]
    assert (pedestal.samples, pedestal.statistic, pedestal.corners) == (40, "sigma", ("tt", "ss_cold", "ff_hot"))
    assert [corner.name for corner in limits.corners_of(pedestal)] == ["tt", "ss_cold", "ff_hot"]
    assert len(limits.corners_of(write)) == 7


def test_config_adds_own_rows_benches_and_options():
    config = spec.load_config()

    own = {row.name: row for row in config.spec.rows[-6:]}
    assert own["column_boundary"].max == 0.4
    write = next(row for row in config.spec.rows if row.name == "write_error")
    assert (own["write_error_lower_half"].max, own["write_error_lower_half"].unit) == (write.max, write.unit)
    assert own["write_error_lower_half"].figure == "write.lower_half_mv"
    psrr = next(row for row in config.spec.rows if row.name == "psrr_mismatch")
    assert (own["psrr_mismatch_corners"].min, own["psrr_mismatch_corners"].samples) == (psrr.min, psrr.samples) == (40, 40)
    assert len(config.spec.corners_of(own["psrr_mismatch_corners"])) == 7
    assert own["inl_ghost"].max == next(row.max for row in config.spec.rows if row.name == "inl") == 2
    assert own["inl_ghost"].figure == "inl.ghost_mv"
    assert (own["inl_line_on_target"].max, own["inl_line_on_target"].figure) == (0.5, "inl.line_offset_mv")
    psrr_row = next(row for row in config.spec.rows if row.name == "psrr")
    assert (own["psrr_write"].min, own["psrr_write"].unit, own["psrr_write"].figure) == (
        psrr_row.min, psrr_row.unit, "psrr_write.psrr_db")
    assert len(config.spec.corners_of(own["psrr_write"])) == 7
    assert config.benches == {"write": "benches/write.sp", "boundary": "benches/boundary.sp",
                              "droop": "benches/droop.sp", "inl": "benches/inl.sp", "readout": "benches/readout.sp",
                              "pedestal": "benches/pedestal.sp", "psrr": "benches/psrr.sp",
                              "psrr_write": "benches/psrr_write.sp", "buffer": "benches/buffer.sp"}
    assert config.options == "reltol=1e-4"


# BAD FILES

def test_missing_file(tmp_path):
    absent = tmp_path / "absent.limits.toml"
    with pytest.raises(SpecError, match=re.escape(f"{absent}: cannot read the file")):
        spec.load_limits(absent)


@pytest.mark.parametrize("case, message", BAD_CASES)
def test_bad_limits(case, message):
    path = CASES / f"spec_{case}.limits.toml"
    with pytest.raises(SpecError) as raised:
        spec.load_limits(path)

    assert str(raised.value).startswith(f"{path}: ")
    assert message in str(raised.value)


def test_config_with_a_bad_include(tmp_path):
    config = tmp_path / "bad.toml"
    config.write_text('include = "tests/cases/spec_no_vdd.limits.toml"\n')
    with pytest.raises(SpecError, match="spec_no_vdd.limits.toml: corner 'ff_hot': no vdd"):
        spec.load_config(config)


def test_own_row_on_an_unknown_corner(tmp_path):
    config = tmp_path / "bad.toml"
    config.write_text('include = "signoff/microstore.limits.toml"\n\n'
                      '[[spec]]\nname = "x"\nfigure = "write.x"\nmax = 1\ncorners = ["nocorner"]\n')
    with pytest.raises(SpecError, match=re.escape(f"{config}: row 'x': corners not in the specification")):
        spec.load_config(config)


# PENDING LIST

def test_pending_rows_of_the_specification(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# OPEN\n\nmicrostore:spec:psrr*   unmet\nkotka:tool:front   not built\n"
                    "micro*:spec:npn_vce    no bench\nmicrostore:drc   tool: seen\n")
    pending = spec.load_pending(path)
    assert list(pending) == ["microstore:spec:psrr*", "kotka:tool:front", "micro*:spec:npn_vce", "microstore:drc"]
    assert pending["microstore:spec:psrr*"] == "unmet"
    assert spec.pending_key(pending, "microstore", "psrr_mismatch_corners") == "microstore:spec:psrr*"
    assert spec.pending_key(pending, "microstore", "npn_vce") == "micro*:spec:npn_vce"
    assert spec.pending_key(pending, "microstore", "write_error") is None
    assert spec.pending_key(pending, "other", "psrr") is None
    assert spec.pending_key({"microstore:spec": ""}, "microstore", "droop") == "microstore:spec"


def test_missing_pending_list_has_no_rows(tmp_path):
    assert spec.load_pending(tmp_path / "pending") == {}


@pytest.mark.parametrize("line", ["psrr unmet", "microstore::psrr unmet", "a:b:c:d unmet"])
def test_garbled_pending_row_fails(tmp_path, line):
    path = tmp_path / "pending"
    path.write_text(f"microstore:spec:droop   fine\n{line}\n")
    with pytest.raises(SpecError, match="pending:2: not a key"):
        spec.load_pending(path)


def test_configuration_name_and_its_pending_list():
    config = spec.load_config()
    assert config.name == "microstore"
    assert config.pending_path == ROOT / "signoff" / "pending"
