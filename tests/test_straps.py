"""The supply straps and YR's wire (review R30): spice/lynqor.spice carries the resistances that
layout/lynqor.tcl prints (build/layout/straps.txt, yr_wire.txt; make layout), YR's wire is under
2 ohm, and every block's supply pin hangs on its own tap."""
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build/layout"


def printed(name):
    path = LAYOUT / name
    assert path.is_file(), f"{path.name}: run make layout first"
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        assert len(words) == 2, f"{name}: garbled line {line!r}"
        values[words[0]] = float(words[1])
    assert values, f"{name}: empty"
    return values


def spice_params():
    text = (ROOT / "spice/lynqor.spice").read_text()
    return {k: float(v) for k, v in re.findall(r"\br_(\w+)=([0-9.]+)\b", text)}


def test_every_strap_in_the_top_as_printed():
    straps = printed("straps.txt")
    params = spice_params()
    in_spice = {k: v for k, v in params.items() if k != "yr"}
    assert set(straps) - {"yr_bar"} == set(in_spice)
    for name, value in in_spice.items():
        assert value == pytest.approx(straps[name], abs=5e-5), name


def test_yr_wire_as_printed_and_under_2_ohm():
    (text,) = (LAYOUT / "yr_wire.txt").read_text().split()
    assert spice_params()["yr"] == pytest.approx(float(text), abs=5e-4)
    assert 0.1 < float(text) < 2.0


def test_each_block_supply_pin_on_its_tap():
    text = (ROOT / "spice/lynqor.spice").read_text()
    body = re.search(r"^\.subckt lynqor .*?^\.ends lynqor$", text, re.M | re.S).group(0)
    blocks = re.findall(r"^(x\w+) (\S+) (\S+) .* lynqor_(bias|vref|core|zbuf|obuf)$", body, re.M)
    assert len(blocks) == 5
    for inst, vdd, vss, _ in blocks:
        for node in (vdd, vss):
            assert node not in ("VDD", "VSS"), f"{inst}: on the pin itself"
            assert re.search(rf"^r\w+ \w+ {node} ", body, re.M), f"{inst}: {node} has no tap"
