import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import noise_parts  # noqa: E402

SCRIPT = ROOT / "benches" / "noise_parts.py"


def listing(rz=3e-5, mn2=4e-5, total=5e-5, input_na=100.0):
    # two devices with their leaf sources and their totals, which must not be counted twice
    return "\n".join([
        f"in_rms_na = {input_na}",
        f"onoise_total = {total}",
        f"onoise_total_r.xdut.xcore.xrz.rbody = {rz}",
        f"onoise_total_r.xdut.xcore.xrz.rbody_thermal = {rz}",
        "onoise_total_r.xdut.xcore.xrz.rbody_1overf = 0",
        f"onoise_total.m.xdut.xcore.xmn2.msky130_fd_pr__nfet_01v8_lvt = {mn2}",
        f"onoise_total.m.xdut.xcore.xmn2.msky130_fd_pr__nfet_01v8_lvt.id = {mn2 * 0.6}",
        f"onoise_total.m.xdut.xcore.xmn2.msky130_fd_pr__nfet_01v8_lvt.1overf = {mn2 * 0.8}",
        "onoise_total_rpd_thermal = 0",
    ]) + "\n"


def run(path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--file", str(path)], capture_output=True,
                          text=True, timeout=60)
    return done.returncode, done.stdout, done.stderr


def test_known_shares():
    shares, total = noise_parts.parts(listing())
    assert total == 100.0
    assert shares[("xcore", "xrz")] == pytest.approx(60.0, rel=1e-6)
    assert shares[("xcore", "xmn2")] == pytest.approx(80.0, rel=1e-6)


def test_largest_first_in_both_orders(tmp_path):
    for rz, mn2, first in ((3e-5, 4e-5, "noise_core_mn2_na"), (4e-5, 3e-5, "noise_core_rz_na")):
        path = tmp_path / "parts.txt"
        path.write_text(listing(rz=rz, mn2=mn2))
        code, out, _ = run(path)
        assert code == 0
        assert out.splitlines()[0].startswith(first)


def test_scales_with_input_total(tmp_path):
    path = tmp_path / "parts.txt"
    path.write_text(listing(input_na=200.0))
    code, out, _ = run(path)
    assert code == 0
    assert out.splitlines()[0] == "noise_core_mn2_na = 160"


def test_missing_file_fails(tmp_path):
    code, _, err = run(tmp_path / "none.txt")
    assert code != 0 and "missing" in err


def test_missing_total_fails(tmp_path):
    path = tmp_path / "parts.txt"
    path.write_text("\n".join(listing().splitlines()[2:]))
    code, _, _ = run(path)
    assert code != 0


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "parts.txt"
    path.write_text(listing().replace("= 3e-05", "= 3e-0x5", 1))
    code, _, err = run(path)
    assert code != 0 and "unparsed" in err
