"""scripts/lvsnet.py: the macro's LVS netlist keeps the blocks and drops what is estimated."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/macro"
sys.path.insert(0, str(ROOT / "scripts"))
import lvsnet  # noqa: E402


def test_blocks_kept_and_resistors_shorted_to_the_port():
    ports, instances = lvsnet.drawn((CASES / "top.spice").read_text())
    assert ports == ["VDD", "VSS", "IN", "OUT"]
    # VDD_A joins the port VDD through ra; Q2 joins Q through rw; the well and loads are gone
    assert instances == [["xa", "VDD", "VSS", "IN", "Q", "alpha"],
                         ["xb", "VDD", "VSS", "Q", "OUT", "beta"]]


def test_wells_listed_on_joined_nets():
    assert lvsnet.wells((CASES / "top.spice").read_text()) == [("xw", "lynqor_abwell", ["Q", "VDD"])]


def test_resistor_order_does_not_matter():
    text = (CASES / "top.spice").read_text().replace("ra VDD VDD_A", "ra VDD_A VDD")
    assert lvsnet.drawn(text)[1][0][1] == "VDD"


@pytest.mark.parametrize("line, says", [
    ("rbad VDD VSS 1", "joins two ports"),
    ("v1 IN 0 1", "not a block"),
    ("rshort VDD", "not as"),
])
def test_garbled_top_fails(line, says):
    text = (CASES / "top.spice").read_text().replace(".ends lynqor", f"{line}\n.ends lynqor")
    with pytest.raises(lvsnet.NetError, match=says):
        lvsnet.drawn(text)


def test_missing_subcircuit_fails():
    with pytest.raises(lvsnet.NetError, match="0 subcircuits"):
        lvsnet.drawn("* nothing\n.subckt other A\n.ends other\n")


def test_command_writes_the_blocks_after_the_top(tmp_path):
    out = tmp_path / "lvs.spice"
    done = subprocess.run([sys.executable, str(ROOT / "scripts/lvsnet.py"), str(CASES / "top.spice"),
                           str(CASES / "alpha.spice"), str(CASES / "beta.spice"), "-o", str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "xb VDD VSS Q OUT beta" in text
    assert text.index(".ends lynqor") < text.index(".subckt alpha") < text.index(".subckt beta")
    assert "lynqor_abwell" not in text and "cwx" not in text


def test_command_without_a_block_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/lvsnet.py"), str(CASES / "top.spice"),
                           str(CASES / "alpha.spice"), "-o", str(tmp_path / "x.spice")],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "no netlist for beta" in done.stderr
