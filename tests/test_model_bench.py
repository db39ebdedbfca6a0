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


def active_return(r_yr=7.0, l_yr=20e-9, r_b=10.0):
    """A return of the active kind: r_yr, then a rise through l_yr up to r_b more (the loop giving
    up to C2 behind RS): Re Z(YR) is about r_yr at 10 MHz and about r_yr + 6 ohm at 100 MHz."""
    return r_yr + 1 / (1 / (S * l_yr) + 1 / r_b)


def z_of(r_z, c_z, z_yr):
    return 1 / (1 / (r_z + z_yr) + S * c_z)


def test_yr_and_z_parameters():
    r_z, c_z = 2500.0, 120e-15
    z_yr = active_return()
    r_yr = bench.yr_parameter(F, z_yr)
    assert r_yr == pytest.approx(bench.at(10e6, F, z_yr).real, rel=1e-3)
    assert r_yr == pytest.approx(7.16, abs=0.02)
    got_r_z, got_c_z = bench.z_parameters(F, z_of(r_z, c_z, z_yr), z_yr, r_yr)
    # YR's 13 ohm at 100 MHz taken off: R_Z alone, to well within those 13 ohm
    assert got_r_z == pytest.approx(r_z, abs=1.0)
    assert got_c_z == pytest.approx(c_z, rel=0.02)


def test_twice_the_return_reads_twice_r_yr_and_the_same_r_z():
    z_yr = 2 * active_return()
    r_yr = bench.yr_parameter(F, z_yr)
    assert r_yr == pytest.approx(2 * 7.16, abs=0.04)
    r_z, _ = bench.z_parameters(F, z_of(2500.0, 120e-15, z_yr), z_yr, r_yr)
    assert r_z == pytest.approx(2500.0, abs=1.0)


def test_yr_that_is_no_resistance_fails():
    # a resonance of the return's loop with C2: 100 ohm at 150 MHz, past 1 % of R_Z
    w0, q = 2 * math.pi * 150e6, 10.0
    ringing = active_return() + 100 * (S / (w0 * q)) / (1 + S / (w0 * q) + (S / w0) ** 2)
    r_yr = bench.yr_parameter(F, ringing)
    with pytest.raises(bench.BenchError):
        bench.z_parameters(F, z_of(2500.0, 120e-15, ringing), ringing, r_yr)
    # a return read with its sign swapped
    with pytest.raises(bench.BenchError):
        bench.yr_parameter(F, -active_return())


def test_z_without_its_form_fails():
    z_yr = active_return()
    with pytest.raises(bench.BenchError):      # an inductor at Z: no capacitance
        bench.z_parameters(F, 2500.0 + S * 1e-6, z_yr, 7.16)


@pytest.mark.parametrize("q", [0.5, 0.6, 0.77, 1.2])
def test_buffer_parameters(q):
    w = 2 * math.pi * 1.4e9
    h = 0.88 / (1 + S / (w * q) + (S / w) ** 2)
    a_b, f_b, q_b = bench.buffer_parameters(F, h)
    assert a_b == pytest.approx(0.88, rel=0.005)
    assert q_b == pytest.approx(q, rel=0.02)
    assert f_b == pytest.approx(1.4e9, rel=0.02)


def test_buffer_parameters_of_two_real_poles():
    """Two real poles at 1.3 and 2.6 GHz: a pair of q = sqrt(2)/3, f_b = 1.84 GHz."""
    h = 0.9 / ((1 + S / (2 * math.pi * 1.3e9)) * (1 + S / (2 * math.pi * 2.6e9)))
    a_b, f_b, q_b = bench.buffer_parameters(F, h)
    assert q_b == pytest.approx(math.sqrt(2) / 3, rel=0.02)
    assert f_b == pytest.approx(math.sqrt(1.3e9 * 2.6e9), rel=0.02)


def test_buffer_parameters_of_a_shelf_fail():
    """A pole at 100 MHz with a zero at 400 MHz droops below f3 more than a single pole does:
    no pair's form, and the reading fails rather than give a pair."""
    h = 0.9 * (1 + S / (2 * math.pi * 400e6)) / (1 + S / (2 * math.pi * 100e6))
    h = h / (1 + S / (2 * math.pi * 5e9))
    with pytest.raises(bench.BenchError):
        bench.buffer_parameters(F, h)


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


def write_runs(folder, label="50u"):
    """Block runs of known values in the wrdata form that benches/model.py reads."""
    r_in, l_in, r_p, c_x, alpha, f_f = 3.0, 90e-9, 400.0, 300e-15, 0.95, 700e6
    r_z, c_z = 2500.0, 120e-15
    w_b, q_b = 2 * math.pi * 1.4e9, 0.9
    f, s = F, S
    z_yr = active_return()
    v_z = 1 / (1 / (r_z + z_yr) + s * c_z)
    v_o = v_z * 0.88 / (1 + s / (w_b * q_b) + (s / w_b) ** 2)
    v_x = 1 / (1 / (r_in + s * l_in) + 1 / r_p + s * c_x)
    i_z = alpha / (1 + s / (2 * math.pi * f_f)) * (1 - s * c_x * v_x)

    def complex_file(name, *vectors):
        numpy.savetxt(folder / f"{name}_{label}", numpy.column_stack(
            [c for v in vectors for c in (f, v.real, v.imag)]))
    complex_file("zz", v_z, v_o)
    complex_file("zyr", z_yr)
    complex_file("zin", v_x)
    complex_file("cv", i_z, v_x)
    fn = numpy.logspace(6, 9, 61)
    numpy.savetxt(folder / f"nz_{label}", numpy.column_stack((fn, numpy.full_like(fn, 8e-12))))
    (folder / f"op_{label}").write_text("0 0.95 0 1.33\n")


def test_parameters_from_runs(tmp_path):
    write_runs(tmp_path)
    got = bench.parameters(tmp_path, "50u", 50e-6)
    assert set(got) == set(bench.NAMES)
    assert got["r_yr"] == pytest.approx(7.16, abs=0.02)
    assert got["r_z"] == pytest.approx(2500.0, abs=1.0)
    assert got["c_z"] == pytest.approx(120e-15, rel=0.02)
    assert got["a_b"] == pytest.approx(0.88, rel=0.005)
    assert got["vz_op"] == 0.95 and got["vo_op"] == 1.33
    path = tmp_path / "params.txt"
    bench.write_params(path, got, ["test"])
    names = [line.split()[0] for line in path.read_text().splitlines()[1:]]
    assert names == list(bench.NAMES) and "r_yr" in names and "r_th" not in names


@pytest.mark.parametrize("fault", ["missing", "garbled", "other frequencies"])
def test_parameters_with_a_bad_yr_run_fail(tmp_path, fault):
    write_runs(tmp_path)
    run = tmp_path / "zyr_50u"
    if fault == "missing":
        run.unlink()
    elif fault == "garbled":
        run.write_text(run.read_text().replace("e", "x", 5))
    else:
        half = F[::2]
        numpy.savetxt(run, numpy.column_stack((half, numpy.full_like(half, 7.0),
                                               numpy.zeros_like(half))))
    with pytest.raises(bench.BenchError):
        bench.parameters(tmp_path, "50u", 50e-6)
