"""Every isolated well's junction (review R29): Magic extracts none, so each stands in
spice/lynqor_wells.spice at the area and perimeter that its block's layout script prints, is
instantiated once in every simulated netlist, is in no schematic, and has a capacitor stand-in
for the long transients (benches/wells_cap.inc) and for the start-up ramp at zero bias
(benches/wells_cap0.inc)."""
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

# subcircuit in the wells file -> (file that the block's script writes, its nodes, the kit's
# junction, the schematics that must not carry it)
WELLS = {
    "lynqor_mcwell": ("mc_well", ("X", "DNW"), "pw2dn", "lynqor_core"),
    "lynqor_zbwell": ("zb_well", ("ZB", "DNW"), "pw2dn", "lynqor_zbuf"),
    "lynqor_yrwell": ("yr_well", ("YR", "DNW"), "pw2dn", "lynqor_vref"),
    "lynqor_obwell": ("ob_well", ("OUT", "SUB"), "ps2nw", "lynqor_obuf"),
}
# how each subcircuit is instantiated in the top and in benches/blocks.inc
TOP = {"lynqor_mcwell": "IN VDD_C", "lynqor_zbwell": "ZB VDD_Z", "lynqor_yrwell": "YRV VDD_V",
       "lynqor_obwell": "OUT VSS_O"}
BLOCKS = {"lynqor_mcwell": "in vdd", "lynqor_zbwell": "zb vdd", "lynqor_yrwell": "yr vdd",
          "lynqor_obwell": "out 0"}


def subckt_body(text, name):
    found = re.findall(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.M | re.S)
    assert len(found) == 1, f"one subckt {name}"
    return found[0]


def netlist_junction(name, kind):
    """The junction's area and perimeter; the kit's noresistor model, anode first."""
    body = subckt_body((ROOT / "spice/lynqor_wells.spice").read_text(), name)
    lines = [line for line in body.splitlines() if not line.startswith(".")]
    assert len(lines) == 1, f"{name}: one junction and nothing else"
    node, other = WELLS[name][1]
    anode, cathode = (node, other) if kind == "pw2dn" else (other, node)
    found = re.fullmatch(rf"d\w* {anode} {cathode} sky130_fd_pr__model__parasitic__diode_{kind}_noresistor"
                         r" area=([0-9.]+) pj=([0-9.]+)", lines[0])
    assert found, f"{name}: {lines[0]}"
    return float(found.group(1)), float(found.group(2))


def drawn_well(report):
    path = ROOT / "build/layout" / f"{report}.txt"
    assert path.is_file(), f"{path.name}: run make layout first"
    words = path.read_text().split()
    assert words[0::2] == ["area", "perim"], f"{path.name}: garbled"
    return float(words[1]), float(words[3])


def stand_in(path, name):
    body = subckt_body((ROOT / path).read_text(), name)
    assert "diode" not in body
    node, other = WELLS[name][1]
    values = re.findall(rf"^c\w* {node} {other} ([0-9.]+)f$", body, re.M)
    assert len(values) == 1, f"{path}: {name} is one capacitor"
    return float(values[0])


@pytest.mark.parametrize("name", sorted(WELLS))
def test_junction_matches_the_drawn_well(name):
    report, _, kind, _ = WELLS[name]
    area, perim = drawn_well(report)
    assert area > 10 and perim > 10
    assert netlist_junction(name, kind) == (area, perim)


@pytest.mark.parametrize("name", sorted(WELLS))
def test_each_junction_is_instantiated_once(name):
    top = (ROOT / "spice/lynqor.spice").read_text()
    assert len(re.findall(rf"^x\w+ {TOP[name]} {name}$", top, re.M)) == 1
    blocks = (ROOT / "benches/blocks.inc").read_text()
    assert len(re.findall(rf"^x\w+ {BLOCKS[name]} {name}$", blocks, re.M)) == 1


@pytest.mark.parametrize("name", sorted(WELLS))
def test_no_schematic_carries_a_well_junction(name):
    cell = WELLS[name][3]
    for path in (ROOT / f"xschem/{cell}.dev", ROOT / f"xschem/{cell}.sch"):
        text = path.read_text()
        assert not re.search(r"pw2dn|pd2nw|ps2nw", text), path.name


@pytest.mark.parametrize("name", sorted(WELLS))
def test_stand_ins_are_capacitors_the_zero_bias_one_the_larger(name):
    biased = stand_in("benches/wells_cap.inc", name)
    zero = stand_in("benches/wells_cap0.inc", name)
    assert 10 < biased < zero < 500


def test_every_deck_with_the_top_carries_one_set_of_junctions():
    pattern = r"^\.include (\.\./spice/lynqor_wells\.spice|wells_cap\.inc|wells_cap0\.inc)$"
    decks = sorted((ROOT / "benches").glob("*.sp"))
    assert len(decks) > 10
    for deck in decks:
        text = deck.read_text()
        if re.search(r"^\.include \.\./spice/lynqor\.spice$", text, re.M):
            assert len(re.findall(pattern, text, re.M)) == 1, f"{deck.name}: junctions missing or twice"


def test_the_start_up_ramp_uses_the_zero_bias_stand_ins():
    text = (ROOT / "benches/startup.sp").read_text()
    assert re.findall(r"^\.include (\S*well\S*)$", text, re.M) == ["wells_cap0.inc"]


def test_the_noresistor_models_are_tied_to_the_corner():
    """Each noresistor model's junction multipliers come from the combined set's corner
    parameters, and every configuration that simulates the wells includes both models."""
    text = (ROOT / "spice/lynqor_wells.spice").read_text()
    for kind, base, area, perim in (("pw2dn", "3.8945e-4", "sw_pw_dnw_cj", "sw_func_pw_dnw_cj"),
                                    ("ps2nw", "9.155e-5", "sw_nw_pw_cj", "sw_func_nw_pw_cj")):
        prefix = f"sky130_fd_pr__model__parasitic__diode_{kind}"
        assert re.search(rf"^\.param {prefix}__ajunction_mult = {{{area}/{base}}}$", text, re.M)
        assert re.search(rf"^\.param {prefix}__pjunction_mult = {{{perim}}}$", text, re.M)
    for config in ("signoff/lynqor.toml", "signoff/lynqor_core.toml", "signoff/lynqor_vref.toml",
                   "signoff/lynqor_zbuf.toml", "signoff/lynqor_obuf.toml", "runs/records.toml"):
        body = (ROOT / config).read_text()
        for kind in ("pw2dn", "ps2nw"):
            assert f"parasitics/sky130_fd_pr__model__parasitic__diode_{kind}_noresistor.model.spice" in body, config
