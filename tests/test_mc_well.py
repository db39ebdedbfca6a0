import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent


def subckt_body(text, name):
    found = re.findall(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.M | re.S)
    assert len(found) == 1, f"one subckt {name}"
    return found[0]


def netlist_junction():
    text = subckt_body((ROOT / "spice/lynqor_wells.spice").read_text(), "lynqor_mcwell")
    lines = [line for line in text.splitlines() if "diode_pw2dn" in line]
    assert len(lines) == 1, "one pw2dn junction for MC's well"
    values = dict(re.findall(r"(area|perim)=([0-9.]+)", lines[0]))
    return float(values["area"]), float(values["perim"])


def drawn_well():
    report = ROOT / "build/layout/mc_well.txt"
    assert report.is_file(), "run make layout first"
    words = report.read_text().split()
    assert words[0::2] == ["area", "perim"]
    return float(words[1]), float(words[3])


def test_junction_matches_drawn_well():
    area, perim = drawn_well()
    assert area > 10 and perim > 10
    assert netlist_junction() == (area, perim)


def test_top_instantiates_each_junction_once():
    top = (ROOT / "spice/lynqor.spice").read_text()
    assert len(re.findall(r"^x\w+ IN VDD lynqor_mcwell$", top, re.M)) == 1
    assert len(re.findall(r"^x\w+ ZB VDD lynqor_zbwell$", top, re.M)) == 1
    blocks = (ROOT / "benches/blocks.inc").read_text()
    assert len(re.findall(r"^x\w+ in vdd lynqor_mcwell$", blocks, re.M)) == 1
    assert len(re.findall(r"^x\w+ zb vdd lynqor_zbwell$", blocks, re.M)) == 1


def test_the_z_buffer_junction_is_counted_once():
    """The Z buffer's well junction lives in the wells' file only, not in its own cell as well."""
    wells = subckt_body((ROOT / "spice/lynqor_wells.spice").read_text(), "lynqor_zbwell")
    assert "diode_pw2dn" in wells
    for path in (ROOT / "xschem/lynqor_zbuf.dev", ROOT / "xschem/lynqor_zbuf.sch"):
        assert "pw2dn" not in path.read_text(), path.name


def test_stand_ins_define_both_wells_as_capacitors():
    text = (ROOT / "benches/wells_cap.inc").read_text()
    for name, femto in (("lynqor_mcwell", 47.8), ("lynqor_zbwell", 30.2)):
        body = subckt_body(text, name)
        assert "pw2dn" not in body
        values = re.findall(r"^c\w* \w+ DNW ([0-9.]+)f$", body, re.M)
        assert [float(v) for v in values] == [femto], name


def junction_includes(deck):
    """The MC junction files a deck includes: the kit's junction or the long transients' stand-in."""
    text = deck.read_text()
    return re.findall(r"^\.include (\.\./spice/lynqor_wells\.spice|wells_cap\.inc)$", text, re.M)


def test_every_deck_with_the_top_carries_the_junction_once():
    decks = sorted((ROOT / "benches").glob("*.sp"))
    assert len(decks) > 10
    for deck in decks:
        text = deck.read_text()
        if re.search(r"^\.include \.\./spice/lynqor\.spice$", text, re.M):
            assert len(junction_includes(deck)) == 1, f"{deck.name}: MC's junction missing or twice"


def test_junction_check_catches_a_missing_include(tmp_path):
    deck = tmp_path / "bare.sp"
    deck.write_text("title\n.include ../spice/lynqor.spice\n.include fixture.inc\n.end\n")
    assert junction_includes(deck) == []
    deck.write_text("title\n.include ../spice/lynqor.spice\n.include wells_cap.inc\n.end\n")
    assert junction_includes(deck) == ["wells_cap.inc"]
