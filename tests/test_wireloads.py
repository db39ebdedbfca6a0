"""scripts/wireloads.py: each estimate against the macro's top wiring of its net."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/macro"
sys.path.insert(0, str(ROOT / "scripts"))
import wireloads  # noqa: E402


def rows(blocks=("alpha", "beta"), top=None):
    top = top or (CASES / "top.spice").read_text()
    return wireloads.compare(top, (CASES / "macro.spice").read_text(),
                             [(CASES / f"{b}.spice").read_text() for b in blocks])


def test_top_wiring_is_the_macro_less_the_blocks():
    # IN: macro 9 + 1 fF, block alpha's A 3 + 1 fF; Q (Q2 joined by rw): macro 20 + 1 fF,
    # alpha's Y 4 + 1 fF and beta's A 6 fF
    got = {net: (param, est, macro, own, top) for net, param, est, macro, own, top in rows()}
    assert got.keys() == {"IN", "Q"}
    for net, want in {"IN": ("cw_x", 10e-15, 10e-15, 4e-15, 6e-15),
                      "Q": ("cw_q", 25e-15, 21e-15, 11e-15, 10e-15)}.items():
        assert got[net][0] == want[0]
        assert got[net][1:] == pytest.approx(want[1:], rel=1e-9)


def test_block_order_does_not_matter():
    assert rows(("beta", "alpha")) == rows(("alpha", "beta"))


def run(*extra, top=CASES / "top.spice"):
    return subprocess.run([sys.executable, str(ROOT / "scripts/wireloads.py"), str(top),
                           str(CASES / "macro.spice"), str(CASES / "alpha.spice"),
                           str(CASES / "beta.spice"), *extra], capture_output=True, text=True)


def test_all_met_exits_0_and_a_low_estimate_exits_1(tmp_path):
    done = run()
    assert done.returncode == 0, done.stderr
    assert done.stdout.count(" ok") == 2
    low = tmp_path / "top.spice"
    # cw_x below IN's 6 fF of top wiring, the other above
    low.write_text((CASES / "top.spice").read_text().replace("cw_x=10f", "cw_x=5f"))
    done = run(top=low)
    assert done.returncode == 1
    assert [l.split()[0] for l in done.stdout.splitlines() if l.endswith("low")] == ["IN"]


def test_markdown_table():
    done = run("--markdown")
    assert done.returncode == 0
    assert "| Q | cw_q | 25.0 | 21.0 | 11.0 | 10.0 | ok |" in done.stdout


@pytest.mark.parametrize("old, new, says", [
    ("C1 q VSS 20f", "C1 q VSS twenty", "not a capacitance"),
    ("C0 IN VSS 9f", "C0 IN VSS", "not as"),
    (" q ", " r ", "no net q"),
])
def test_garbled_macro_fails(tmp_path, old, new, says):
    macro = tmp_path / "macro.spice"
    macro.write_text((CASES / "macro.spice").read_text().replace(old, new))
    with pytest.raises(wireloads.LoadError, match=says):
        wireloads.compare((CASES / "top.spice").read_text(), macro.read_text(),
                          [(CASES / f"{b}.spice").read_text() for b in ("alpha", "beta")])


def test_missing_block_or_parameter_fails():
    with pytest.raises(wireloads.LoadError, match="no extraction of beta"):
        rows(("alpha",))
    top = (CASES / "top.spice").read_text().replace("cw_q=2.5e-14", "")
    with pytest.raises(wireloads.LoadError, match="without a parameter"):
        rows(top=top)


def test_missing_file_exits_2(tmp_path):
    done = run(top=tmp_path / "none.spice")
    assert done.returncode == 2
