import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent


def netlist_junction():
    text = (ROOT / "spice/lynqor_mcwell.spice").read_text()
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


def test_top_instantiates_the_junction_once():
    top = (ROOT / "spice/lynqor.spice").read_text()
    assert len(re.findall(r"^x\w+ IN VDD lynqor_mcwell$", top, re.M)) == 1
    blocks = (ROOT / "benches/blocks.inc").read_text()
    assert len(re.findall(r"^x\w+ in vdd lynqor_mcwell$", blocks, re.M)) == 1


def junction_includes(deck):
    """The MC junction files a deck includes: the kit's junction or the long transients' stand-in."""
    text = deck.read_text()
    return re.findall(r"^\.include (\.\./spice/lynqor_mcwell\.spice|mcwell_cap\.inc)$", text, re.M)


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
    deck.write_text("title\n.include ../spice/lynqor.spice\n.include mcwell_cap.inc\n.end\n")
    assert junction_includes(deck) == ["mcwell_cap.inc"]
