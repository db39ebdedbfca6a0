"""benches/ngrun.py: the command benches' shared ngspice run."""
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ngrun  # noqa: E402


def test_relative_include_made_absolute_others_kept(tmp_path):
    assert ngrun.resolve(".include fixture.inc", tmp_path) == f".include {(tmp_path / 'fixture.inc').resolve()}"
    assert ngrun.resolve(".include /abs/x.inc", tmp_path) == ".include /abs/x.inc"
    assert ngrun.resolve("r1 a b 1k", tmp_path) == "r1 a b 1k"
    assert ngrun.include_of(".INCLUDE x.sp") == "x.sp" and ngrun.include_of("* .include x") is None


def test_a_run_that_prints_its_figure(tmp_path):
    (tmp_path / "d.sp").write_text("t\nr1 a 0 2k\ni1 0 a dc 1m\n.control\nop\nlet va = v(a)\n"
                                   "print va\n.endc\n.end\n")
    text = ngrun.run(tmp_path, "d.sp", "d.log")
    assert re.search(r"^va = 2\.0+e\+00$", text, re.M), text
    assert (tmp_path / ".spiceinit").read_text() == ngrun.SPICEINIT


@pytest.mark.parametrize("deck", [None, "t\nr1 a 0\n.end\n"])
def test_a_missing_or_broken_deck_fails(tmp_path, deck):
    if deck is not None:
        (tmp_path / "d.sp").write_text(deck)
    with pytest.raises(ngrun.RunError):
        ngrun.run(tmp_path, "d.sp", "d.log")
