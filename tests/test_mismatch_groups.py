import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import mismatch_groups  # noqa: E402

CORE = """.subckt lynqor_core A B
XMN2 TN X TAILN VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=56 nf=14 ad=1
+ ps=2 nrd=0 sa=0 sb=0 sd=0 mult=1 m=1
XMX X NQ SX VSS sky130_fd_pr__nfet_01v8 L=1 W=72 nf=12 ad=1
+ ps=2 nrd=0 sa=0 sb=0 sd=0 mult=1 m=1
XRZ YR Z VSS sky130_fd_pr__res_high_po W=1.41 L=10 mult=1 m=1
.ends
"""


def netlists(tmp_path):
    folder = tmp_path / "netlist"
    folder.mkdir()
    for cell in mismatch_groups.CELLS:
        text = CORE if cell == "lynqor_core" else f".subckt {cell} A\nXR1 A B VSS sky130_fd_pr__res_high_po W=1 L=1 mult=1 m=1\n.ends\n"
        (folder / f"{cell}.spice").write_text(text)
    return folder


def test_pair_keeps_its_draw_alone(tmp_path):
    out = mismatch_groups.write("pair", netlists(tmp_path), tmp_path / "out")
    core = (out / "lynqor_core.spice").read_text().splitlines()
    assert core[2].endswith("mult=1 m=1")
    assert core[4].endswith("mult=1e12 m=1")
    assert core[5].endswith("mult=1e12 m=1")
    assert "mult=1e12" in (out / "lynqor_bias.spice").read_text()


def test_lines_silence_the_core(tmp_path):
    out = mismatch_groups.write("lines", netlists(tmp_path), tmp_path / "out")
    assert (out / "lynqor_core.spice").read_text().count("mult=1e12") == 3
    assert "mult=1e12" not in (out / "lynqor_bias.spice").read_text()
    # m, the real multiplier, is never touched
    assert (out / "lynqor_core.spice").read_text().count(" m=1\n") == 3


def test_unknown_group_fails(tmp_path):
    with pytest.raises(SystemExit):
        mismatch_groups.write("nogroup", netlists(tmp_path), tmp_path / "out")


def test_missing_netlist_fails(tmp_path):
    folder = netlists(tmp_path)
    (folder / "lynqor_trim.spice").unlink()
    with pytest.raises(SystemExit):
        mismatch_groups.write("pair", folder, tmp_path / "out")


def test_garbled_netlist_fails(tmp_path):
    folder = netlists(tmp_path)
    (folder / "lynqor_vref.spice").write_text("garbage\n")
    with pytest.raises(SystemExit):
        mismatch_groups.write("pair", folder, tmp_path / "out")


def test_end_finger_dummies_are_in_no_group(tmp_path):
    # the core's dummies (DN*, DP*, DD*: off end fingers) keep no draw in any group's run
    table = (ROOT / "xschem/lynqor_core.dev").read_text().splitlines()
    dummies = [line.split()[0] for line in table if line.startswith("D")]
    assert {"DN1", "DP1", "DD1", "DD3", "DD4"} <= set(dummies)
    folder = netlists(tmp_path)
    lines = "".join(f"X{name} VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 mult=1 m=1\n" for name in dummies)
    (folder / "lynqor_core.spice").write_text(CORE.replace(".ends", lines + ".ends"))
    for group in mismatch_groups.GROUPS:
        core = (mismatch_groups.write(group, folder, tmp_path / "out") / "lynqor_core.spice").read_text()
        for name in dummies:
            assert f"X{name} VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 mult=1e12 m=1" in core, (group, name)
