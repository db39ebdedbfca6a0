import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import startup_standin as standin  # noqa: E402

STEP = 10e-6


def log(zbefore=0.8, zafter=0.844, istart=1e-22, iref=1e-5, gain=None, release=None, extra=""):
    """An ngspice log as the bench writes it, its printed figures right unless given."""
    gain = 20 * math.log10((zafter - zbefore) / STEP) if gain is None else gain
    release = 100 * abs(istart) / abs(iref) if release is None else release
    return (f"zearly              =  {zbefore:e} from=  1.094000e-04 to=  1.099000e-04\n"
            f"zbefore             =  {zbefore:e} from=  1.194000e-04 to=  1.199000e-04\n"
            f"zafter              =  {zafter:e} from=  1.216000e-04 to=  1.219000e-04\n"
            f"istart              =  {istart:e} from=  1.194000e-04 to=  1.199000e-04\n"
            f"iref                =  {iref:e} from=  1.194000e-04 to=  1.199000e-04\n"
            f"{extra}gain_dbohm = {gain:e}\nrelease_pct = {release:e}\n")


def test_known_step():
    # 44 mV for 10 uA is 4.4 kOhm, 72.869 dBOhm; 1e-22 A against 10 uA is 1e-15 %
    result = standin.figures(log(), STEP)
    assert result["gain_dbohm"] == pytest.approx(72.869, abs=0.01)
    assert result["release_pct"] == pytest.approx(1e-15, rel=1e-3)


def test_twice_the_rise_is_6_db_more():
    assert standin.figures(log(zafter=0.888), STEP)["gain_dbohm"] == pytest.approx(78.890, abs=0.01)


def test_falling_z_fails():
    with pytest.raises(standin.StandinError, match="does not rise"):
        standin.figures(log(zbefore=0.844, zafter=0.8, gain=72.869), STEP)


def test_print_disagreeing_with_levels_fails():
    with pytest.raises(standin.StandinError, match="gain_dbohm printed"):
        standin.figures(log(gain=72.869 + 6.02), STEP)
    with pytest.raises(standin.StandinError, match="release_pct printed"):
        standin.figures(log(istart=2e-8, release=0.1), STEP)


def test_missing_figure_fails():
    stopped = log().split("gain_dbohm")[0] + "startup: transient stopped at 6.1e-07 s\n"
    with pytest.raises(standin.StandinError, match="missing gain_dbohm, release_pct"):
        standin.figures(stopped, STEP)
    with pytest.raises(standin.StandinError, match="missing"):
        standin.figures("", STEP)


@pytest.mark.parametrize("bad", ["gain_dbohm = nan\n", "gain_dbohm = 7.2x\n", "zafter = 0.9\n"])
def test_garbled_or_twice_printed_fails(bad):
    with pytest.raises(standin.StandinError):
        standin.figures(log(extra=bad), STEP)


def test_limits():
    assert standin.judge({"gain_dbohm": 66.0, "release_pct": 1.0}, 66.0, 1.0) == []
    assert standin.judge({"gain_dbohm": 65.99, "release_pct": 1.01}, 66.0, 1.0) == [
        "gain_dbohm under 66", "release_pct over 1"]


def test_step_current():
    assert standin.step_current("t\nipd vpd anode pwl(0 0 120u 0 120.1u 10u)\n") == pytest.approx(1e-5)
    for deck in ["t\nvsup a 0 1\n", "t\nipd vpd anode dc 10u\n", "t\nipd vpd anode pwl(0 10u 1u 0)\n"]:
        with pytest.raises(standin.StandinError):
            standin.step_current(deck)


def test_swap_junctions():
    netlist = (".subckt core X VDD\nXMC F G X X sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40\n"
               "XDW X VDD sky130_fd_pr__model__parasitic__diode_pw2dn\n+ area=80 perim=36\n"
               "XD1 VSS OUT sky130_fd_pr__model__parasitic__diode_pd2nw area=460 perim=86 m=1\n.ends\n")
    text, count = standin.swap_junctions(netlist)
    assert count == 2
    assert "DDW X VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=80 pj=36" in text
    assert "DD1 VSS OUT sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=460 pj=86" in text
    assert "XMC F G X X sky130_fd_pr__nfet_01v8_lvt" in text


def test_included_netlist_junction_swapped(tmp_path):
    well = tmp_path / "well.spice"
    well.write_text(".subckt well X DNW\nxd X DNW sky130_fd_pr__model__parasitic__diode_pw2dn "
                    "area=96.35 perim=39.38\n.ends\n")
    plain = tmp_path / "plain.inc"
    plain.write_text("cout out 0 100f\n")
    body, count = standin.swap_includes(f".include {well}\n.include {plain}\nxdut a b well\n", tmp_path)
    assert count == 1
    assert body.splitlines() == [".include swapped_well.spice", f".include {plain}", "xdut a b well"]
    copy = (tmp_path / "swapped_well.spice").read_text()
    assert "Dd X DNW sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=96.35 pj=39.38" in copy


def test_included_netlist_missing_fails(tmp_path):
    with pytest.raises(OSError):
        standin.swap_includes(f".include {tmp_path / 'none.spice'}\n", tmp_path)


@pytest.mark.parametrize("line", [
    "XDW X VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=80 perim=36 m=2",
    "XDW X VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=80",
    "XDW X VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=80 perim=36 dtemp=5",
    "DDW X VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=80 pj=36"])
def test_junction_not_understood_fails(line):
    with pytest.raises(standin.StandinError):
        standin.swap_junctions(line + "\n")


def fake_kit(root):
    base = root / standin.COMBINED
    for name in ["parameters_fet_ss", "parameters_res_high", "parameters_cap_high"] + [
            f"models_{model}" for model in standin.MODELS]:
        (base / "continuous").mkdir(parents=True, exist_ok=True)
        (base / "continuous" / f"{name}.spice").write_text("")
    (base / "corners/ss").mkdir(parents=True)
    (base / "corners/ss.spice").write_text("")
    (base / "corners/ss/specialized_cells.spice").write_text("")
    (base / "rescap").mkdir()
    (base / "rescap/res_high__cap_high.spice").write_text("")
    (base / "rescap/res_high__cap_high__lin.spice").write_text("")
    return root


def test_header(tmp_path):
    corner = {"name": "ss_hot", "process": "ss", "vdd": 1.71, "temp": 85, "res": "high", "cap": "high"}
    text = standin.header(corner, fake_kit(tmp_path))
    assert "continuous/parameters_fet_ss.spice" in text and "rescap/res_high__cap_high__lin.spice" in text
    assert ".temp 85\n" in text and ".param vdd=1.71\n" in text
    with pytest.raises(standin.StandinError, match="not known"):
        standin.header(dict(corner, res="xhigh"), tmp_path)
    with pytest.raises(standin.StandinError, match="missing"):
        standin.header(dict(corner, process="ff"), tmp_path)


def test_locked_limits():
    corners, gain, release = standin.load_limits(ROOT / "signoff/lynqor.limits.toml")
    assert [corner["name"] for corner in corners] == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert (gain, release) == (66.0, 1.0)


def test_limits_without_startup_rows_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(standin.StandinError, match="no startup"):
        standin.load_limits(limits)


def test_missing_netlist_fails(tmp_path, capsys):
    config = tmp_path / "config.toml"
    config.write_text(f'[library]\ncells = ["lynqor_bias"]\nschematic = "{tmp_path}/{{cell}}.spice"\n')
    assert standin.main(["--config", str(config), "--out", str(tmp_path / "out")]) == 1
    assert "FAILED" in capsys.readouterr().out
