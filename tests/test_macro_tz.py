"""benches/macro_tz.py: tz.sp on the macro's netlist, with the wells' junctions added."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/macro"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import lvsnet  # noqa: E402
import macro_tz  # noqa: E402


def test_deck_swaps_the_estimated_top_for_header_and_netlist(tmp_path):
    bench = "title\n.include ../spice/lynqor.spice\n.include fixture.inc\n.control\n.endc\n.end\n"
    deck = macro_tz.deck(bench, "/h/header.spice", "/n/macro.spice", tmp_path).splitlines()
    assert deck[:3] == ["title", ".include /h/header.spice", ".include /n/macro.spice"]
    assert f".include {(tmp_path / 'fixture.inc').resolve()}" in deck
    assert not any("lynqor.spice" in line for line in deck)


@pytest.mark.parametrize("bench", ["title\n.include fixture.inc\n",
                                   "title\n.include a/lynqor.spice\n.include b/lynqor.spice\n", ""])
def test_deck_without_one_top_include_fails(tmp_path, bench):
    with pytest.raises(macro_tz.BenchError):
        macro_tz.deck(bench, "h", "n", tmp_path)


def test_the_real_bench_has_one_top_include(tmp_path):
    deck = macro_tz.deck((ROOT / "benches/tz.sp").read_text(), "h", "n", ROOT / "benches")
    assert "print gain_dbohm bw_mhz flatness_db" in deck


LOG = """gain_dbohm = 6.900e+01
bw_mhz = 3.425e+02
flatness_db = 5.0e-02
gain_dbohm = 68.8
bw_mhz = 474.2
flatness_db = 0.03
gain_dbohm = 68.7
bw_mhz = 401
flatness_db = 0.04
"""


def test_figures_in_order():
    found = macro_tz.figures(LOG)
    assert found["bw_mhz"] == [342.5, 474.2, 401.0]
    assert found["gain_dbohm"] == [69.0, 68.8, 68.7]
    assert found["flatness_db"] == [0.05, 0.03, 0.04]


@pytest.mark.parametrize("log", [LOG.replace("bw_mhz = 401\n", ""),
                                 LOG.replace("bw_mhz = 401", "bw_mhz = nan"),
                                 LOG.replace("bw_mhz = 401", "bw_mhz = 4o1"), ""])
def test_missing_or_garbled_figures_fail(log):
    with pytest.raises(macro_tz.BenchError):
        macro_tz.figures(log)


def test_wells_added_on_the_extractions_names():
    text = macro_tz.with_wells((CASES / "macro.spice").read_text(), (CASES / "top.spice").read_text(),
                               (CASES / "wells.spice").read_text())
    lines = text.splitlines()
    d = [l for l in lines if l.startswith("d")]
    # the junction's P on the top's Q, an inner net (lower case in the extraction), N on VDD
    assert d == ["dxw q VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=12.5 pj=14.2"]
    assert lines.index(d[0]) == len(lines) - 2 and lines[-1] == ".ends lynqor"


def test_wells_on_a_missing_net_fail():
    macro = (CASES / "macro.spice").read_text().replace(" q ", " r ")
    with pytest.raises(lvsnet.NetError, match="no net q"):
        macro_tz.with_wells(macro, (CASES / "top.spice").read_text(), (CASES / "wells.spice").read_text())


def test_well_that_is_no_single_diode_fails():
    wells = (CASES / "wells.spice").read_text().replace("d1 P N", "c1 P N")
    with pytest.raises(lvsnet.NetError, match="not one diode"):
        macro_tz.with_wells((CASES / "macro.spice").read_text(), (CASES / "top.spice").read_text(), wells)
