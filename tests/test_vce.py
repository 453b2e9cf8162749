from pathlib import Path

import pytest

from kotka_sizer import design as design_module
from kotka_sizer import evaluate, measure, ngspice, spec, vce
from kotka_sizer import variables as variables_module

ROOT = Path(__file__).resolve().parent.parent

CELLS = """.subckt follower VIN OUT VBUF VBN VSS
XRB VIN B VSS rppd w=1u l=0.5u b=0 m=1
XQB VBUF B OUT VSS npn13G2 Nx=2
.ends follower
.subckt pair IN OUT VBUF VSS
Xone IN MID VBUF VBN VSS follower
Xtwo MID OUT VBUF VBN VSS
+ follower
.ends pair
.subckt unused A B C
XQ A B C C npn13G2 Nx=1
.ends unused
"""

BENCH = """bench
Xpair VIN OUT VBUF VSS pair
XQreplica B B VSS VSS npn13G2l Nx={qb_nx}
XM1 D G S B sg13_lv_nmos w=1u l=1u
"""

PATHS = ["xpair.xone.xqb", "xpair.xtwo.xqb", "xqreplica"]


def figures(**values):
    return {vce.figure_name(path): value for path, value in zip(PATHS, values.values())}


# DEVICES

def test_every_npn13g2_through_the_subcircuits():
    assert vce.devices(BENCH, CELLS) == PATHS


def test_bench_without_an_npn13g2_has_none():
    assert vce.devices("bench\nXM1 D G S B sg13_lv_nmos w=1u l=1u\nXt A B unused\n", "") == []


def test_buffer_bench_holds_the_follower_and_its_replica():
    config = spec.load_config()
    chosen = design_module.load()
    _, benches = evaluate.prepare(config, chosen, variables_module.load(design=chosen))
    assert benches["buffer"].npn == ("xqreplica", "xbuf.xqb")
    # The differential benches drive their line through the buffer as well.
    for name in ("droop", "inl", "psrr_write"):
        assert benches[name].npn == ("xqreplica", "xbuf.xqb")
    assert all(not bench.npn for name, bench in benches.items() if name not in ("buffer", "droop", "inl", "psrr_write"))


# LARGEST VCE

@pytest.mark.parametrize("first, second", [(1.2, 1.4), (1.4, 1.2)])
def test_largest_of_unequal_devices_in_both_orders(first, second):
    found = figures(one=first, two=second, replica=0.8)
    found[vce.LARGEST] = 1.4
    assert vce.largest(found, PATHS) == 1.4


def test_largest_that_is_not_the_devices_largest_fails():
    found = figures(one=1.2, two=1.4, replica=0.8)
    found[vce.LARGEST] = 1.2
    with pytest.raises(vce.VceError, match="vce_max_v = 1.2 is not the largest device VCE, 1.4"):
        vce.largest(found, PATHS)


def test_missing_device_figure_fails():
    found = figures(one=1.2, two=1.4)
    found[vce.LARGEST] = 1.4
    with pytest.raises(vce.VceError, match="the run printed no vce_xqreplica_v"):
        vce.largest(found, PATHS)


def test_run_of_a_bench_with_an_npn13g2_and_no_vce_fails():
    result = vce.check(ngspice.Result(0, figures={"settle_ns": 4.0}), PATHS)
    assert result.failed and result.figures == {}
    assert result.reason.startswith("VCE monitor: the run printed no vce_xpair_xone_xqb_v")


def test_run_of_a_bench_without_an_npn13g2_needs_no_vce():
    result = vce.check(ngspice.Result(0, figures={"settle_ns": 4.0}), [])
    assert not result.failed


def test_garbled_vce_fails_the_run():
    block = {"lines": ["vce_max_v = 1.2.3", "vce_xqreplica_v = 0.8"], "begin": "const", "end": "tran1"}
    result = vce.check(ngspice.judge(0, block, 1), ["xqreplica"])
    assert result.failed and result.reason.startswith("unparsed output (figure vce_max_v has no number")


# THE ROW

@pytest.mark.parametrize("value, status", [(1.49, measure.MET), (1.5, measure.MET), (1.51, measure.MISSED)])
def test_npn_vce_row_at_its_bound(value, status):
    row = next(row for row in spec.load_config().spec.rows if row.name == "npn_vce")
    result = ngspice.Result(0, figures={vce.LARGEST: value, "vce_xqreplica_v": value})
    assert measure.judge(row, "tt", vce.check(result, ["xqreplica"])).status == status
