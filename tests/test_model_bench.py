"""benches/model.py: the model's parameters read off synthetic block runs of known values."""

import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402

F = numpy.logspace(3, 10, 1401)
S = 2j * math.pi * F


def test_bandwidth_of_one_pole():
    assert bench.bandwidth(F, 2500 / (1 + S / (2 * math.pi * 300e6))) / 1e6 == pytest.approx(
        300, rel=0.005)
    # half the pole, half the bandwidth
    assert bench.bandwidth(F, 2500 / (1 + S / (2 * math.pi * 150e6))) / 1e6 == pytest.approx(
        150, rel=0.005)


def test_bandwidth_takes_the_first_fall_above_10_mhz():
    w0 = 2 * math.pi * 500e6
    peaked = 1 / (1 + S / (w0 * 2.0) + (S / w0) ** 2)   # q = 2: peaks, then falls past 700 MHz
    expected = 500e6 * math.sqrt(1 - 1 / 8 + math.sqrt((1 - 1 / 8) ** 2 + 1))
    assert bench.bandwidth(F, peaked) == pytest.approx(expected, rel=0.005)


def test_bandwidth_that_never_falls_fails():
    with pytest.raises(bench.BenchError):
        bench.bandwidth(F, numpy.ones_like(S))


def test_zin_parameters():
    r_in, l_in, r_p, c_x = 3.0, 90e-9, 400.0, 300e-15
    zin = 1 / (1 / (r_in + S * l_in) + 1 / r_p + S * c_x)
    got = bench.zin_parameters(F, zin)
    assert got[0] == pytest.approx(r_in, rel=0.02)
    assert got[1] == pytest.approx(l_in, rel=0.02)
    assert got[2] == pytest.approx(r_p, rel=0.02)
    assert got[3] == pytest.approx(c_x, rel=0.02)


def test_zin_without_its_form_fails():
    with pytest.raises(bench.BenchError):
        bench.zin_parameters(F, 1 / (S * 1e-12))        # a bare capacitor


def test_z_parameters():
    r_z, c_z, r_th, c_yr = 2500.0, 120e-15, 450.0, 90e-12
    z = 1 / (1 / (r_z + 1 / (1 / r_th + S * c_yr)) + S * c_z)
    got = bench.z_parameters(F, z)
    for value, expected in zip(got, (r_z, c_z, r_th, c_yr)):
        assert value == pytest.approx(expected, rel=0.02)


def test_z_with_swapped_resistances_reads_them_swapped():
    z = 1 / (1 / (450.0 + 1 / (1 / 2500.0 + S * 90e-12)) + S * 120e-15)
    r_z, _, r_th, _ = bench.z_parameters(F, z)
    assert r_z < r_th


@pytest.mark.parametrize("q", [0.6, 0.77, 1.2])
def test_buffer_parameters(q):
    w = 2 * math.pi * 1.4e9
    h = 0.88 / (1 + S / (w * q) + (S / w) ** 2)
    a_b, f_b, q_b = bench.buffer_parameters(F, h)
    assert a_b == pytest.approx(0.88, rel=0.005)
    if q >= 1 / math.sqrt(2):
        assert q_b == pytest.approx(q, rel=0.02)
        assert f_b == pytest.approx(1.4e9, rel=0.02)
    else:
        # no peak: read as 0.707, the -3 dB point kept
        assert q_b == pytest.approx(1 / math.sqrt(2), rel=1e-6)


def test_conveyed_parameters():
    alpha, f_f, c_x = 0.95, 700e6, 300e-15
    v_x = 1 / (1 / (3 + S * 90e-9) + 1 / 400 + S * c_x)
    i_z = alpha / (1 + S / (2 * math.pi * f_f)) * (1 - S * c_x * v_x)
    got = bench.conveyed_parameters(F, i_z, v_x, c_x)
    assert got[0] == pytest.approx(alpha, rel=0.005)
    assert got[1] == pytest.approx(f_f, rel=0.01)


def test_noise_density():
    f = numpy.logspace(6, 9, 61)
    assert bench.noise_density(f, numpy.full_like(f, 8e-12)) == pytest.approx(8e-12, rel=1e-6)
    # density rising as f: rms^2 = k^2 (f2^3 - f1^3) / 3 over the band
    k = 1e-20
    expected = math.sqrt(k ** 2 * (300e6 ** 3 - 1e6 ** 3) / 3 / (300e6 - 1e6))
    assert bench.noise_density(f, k * f) == pytest.approx(expected, rel=0.01)
    with pytest.raises(bench.BenchError):
        bench.noise_density(numpy.logspace(7, 9, 41), numpy.full(41, 8e-12))


def test_bw_error_in_both_orders():
    assert bench.bw_error_pct(440.0, 400.0) == pytest.approx(10.0)
    assert bench.bw_error_pct(360.0, 400.0) == pytest.approx(10.0)
    assert bench.bw_error_pct(400.0, 440.0) == pytest.approx(100 * 40 / 440)
    with pytest.raises(bench.BenchError):
        bench.bw_error_pct(400.0, 0.0)


def test_read_columns(tmp_path):
    good = tmp_path / "good"
    good.write_text("1e6 1 2 1e6 3 4\n2e6 5 6 2e6 7 8\n")
    f, (a, b) = bench.read_columns(good, 2)
    assert list(f) == [1e6, 2e6] and a[1] == 5 + 6j and b[0] == 3 + 4j
    cases = {"missing": None, "garbled": "1e6 1 x 1e6 3 4\n", "columns": "1e6 1 2\n",
             "nan": "1e6 nan 2 1e6 3 4\n", "falling": "2e6 1 2 2e6 3 4\n1e6 5 6 1e6 7 8\n"}
    for name, text in cases.items():
        path = tmp_path / name
        if text is not None:
            path.write_text(text)
        with pytest.raises(bench.BenchError):
            bench.read_columns(path, 2)


def test_model_output():
    got = bench.parse_model_output("ref_ohm = 2184\ngain_z_ohm = 2473\nbw_mhz = 592.8\n")
    assert got["bw_mhz"] == 592.8
    for text in ("ref_ohm = 2184\ngain_z_ohm = 2473\n", "ref_ohm = 2184\ngain_z_ohm = 2473\n"
                 "bw_mhz = nan\n", "ref_ohm = 2184\ngain_z_ohm = 2473\nbw_mhz = -5\n"):
        with pytest.raises(bench.BenchError):
            bench.parse_model_output(text)
