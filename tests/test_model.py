"""The real-number model's own tests (model/lynqor.sv), run in Icarus.

- a known gain and pole give the -3 dB point (model/lynqor_ac.sv) within 2 %, and so do they
  with half of the resistance at Z moved to YR (r_yr in series with r_z);
- a realistic parameter set gives the bandwidth of the model's equations, solved here in the
  frequency domain, within 1 %;
- a step gives its known 10-90 % rise and its known final value;
- a noise density of known value gives its known rms at OUT, and twice the density twice it;
- a missing, garbled, incomplete, repeated, unknown or out-of-range parameter file fails;
- with VDD below its on-level OUT reads 0 V, never an unknown, and the operating level once up.
"""

import math
import pathlib
import shutil
import subprocess

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
MODEL = ROOT / "model" / "lynqor.sv"



def icarus(tmp_path, top, sources, overrides):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed (a check that can't run fails)")
    binary = tmp_path / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(binary)]
    for name, value in overrides.items():
        text = f'"{value}"' if isinstance(value, (str, pathlib.Path)) else repr(value)
        command.append(f"-P{top}.{name}={text}")
    command += [str(s) for s in sources]
    built = subprocess.run(command, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                          cwd=tmp_path)


def figures(text):
    out = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            out[name.strip()] = float(value)
    return out


def ac(tmp_path, params, **overrides):
    run = icarus(tmp_path, "lynqor_ac", [MODEL, ROOT / "model" / "lynqor_ac.sv"],
                 {"PARAMS": params, **overrides})
    assert run.returncode == 0, run.stdout + run.stderr
    return figures(run.stdout)


def probe(tmp_path, params, **overrides):
    out = tmp_path / "probe.txt"
    run = icarus(tmp_path, "probe_tb", [MODEL, CASES / "probe_tb.sv"],
                 {"PARAMS": params, "FILE": out, **overrides})
    assert run.returncode == 0, run.stdout + run.stderr
    return numpy.loadtxt(out)


def read_params(path):
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split()[:2]
            values[name] = float(value)
    return values


def equations_response(p, f, c_pd=200e-15, r_sh=1e6, r_s=20.0):
    """|v(OUT)/i_pd| of the model's equations (model/lynqor.sv's header) in the frequency domain."""
    s = 2j * math.pi * f
    y_loop = 1.0 / (p["r_in"] + s * p["l_in"]) + 1.0 / p["r_p"]
    z_x = 1.0 / (y_loop + s * p["c_x"])
    z_pd = 1.0 / (s * c_pd + 1.0 / r_sh)
    v_x = z_pd / (z_pd + r_s + z_x) * z_x
    i_f = p["alpha"] * v_x * y_loop / (1 + s / (2 * math.pi * p["f_f"]))
    z_z = 1.0 / (1.0 / (p["r_z"] + p["r_yr"]) + s * p["c_z"])
    w_b = 2 * math.pi * p["f_b"]
    return numpy.abs(i_f * z_z * p["a_b"] / (1 + s / (w_b * p["q_b"]) + (s / w_b) ** 2))


def test_known_gain_and_pole(tmp_path):
    got = ac(tmp_path, CASES / "single_pole.txt", C_PD=1e-15, SETTLE_NS=100.0)
    assert got["bw_mhz"] == pytest.approx(200.0, rel=0.02)
    assert got["ref_ohm"] == pytest.approx(2500.0 / math.sqrt(1 + (10 / 200) ** 2), rel=0.01)
    assert got["gain_z_ohm"] == pytest.approx(got["ref_ohm"], rel=0.01)


def test_twice_the_capacitance_halves_the_bandwidth(tmp_path):
    text = (CASES / "single_pole.txt").read_text().replace("c_z 3.18309886e-13",
                                                           "c_z 6.36619772e-13")
    params = tmp_path / "double_c.txt"
    params.write_text(text)
    got = ac(tmp_path, params, C_PD=1e-15, SETTLE_NS=100.0)
    assert got["bw_mhz"] == pytest.approx(100.0, rel=0.02)


def test_r_yr_is_in_series_with_r_z(tmp_path):
    # half of the 2500 ohm moved to YR: the same gain and pole as R_Z alone
    text = (CASES / "single_pole.txt").read_text().replace("r_z 2500\n", "r_z 1250\n")
    params = tmp_path / "split.txt"
    params.write_text(text.replace("r_yr 0\n", "r_yr 1250\n"))
    got = ac(tmp_path, params, C_PD=1e-15, SETTLE_NS=100.0)
    assert got["bw_mhz"] == pytest.approx(200.0, rel=0.02)
    assert got["gain_z_ohm"] == pytest.approx(2500.0 / math.sqrt(1 + (10 / 200) ** 2), rel=0.01)


def test_realistic_set_against_its_equations(tmp_path):
    p = read_params(CASES / "tt_like.txt")
    f = numpy.logspace(7, 10, 200001)
    h = equations_response(p, f)
    ref = float(equations_response(p, numpy.array([10e6]))[0])
    k = int(numpy.nonzero((f > 10e6) & (h < ref / math.sqrt(2)))[0][0])
    expected = f[k] / 1e6
    got = ac(tmp_path, CASES / "tt_like.txt")
    assert got["ref_ohm"] == pytest.approx(ref, rel=0.005)
    assert got["bw_mhz"] == pytest.approx(expected, rel=0.01)


def test_step_rise_and_final_value(tmp_path):
    data = probe(tmp_path, CASES / "single_pole.txt", C_PD=1e-15, I_STEP=10e-6,
                 T_STEP_NS=5.0, T_END_NS=25.0)
    t, v = data[:, 0], data[:, 1]
    before = v[t < 5e-9][-1]
    final = v[-1]
    assert before == pytest.approx(1.3, abs=1e-6)
    assert final - before == pytest.approx(10e-6 * 2500, rel=0.005)
    rising = (v - before) / (final - before)
    t10 = numpy.interp(0.1, rising[t >= 5e-9], t[t >= 5e-9])
    t90 = numpy.interp(0.9, rising[t >= 5e-9], t[t >= 5e-9])
    tau = 2500 * 3.18309886e-13
    assert t90 - t10 == pytest.approx(math.log(9) * tau, rel=0.02)
    # a rise of the right length after the step, not before it (no swapped edge)
    assert 5e-9 < t10 < 5e-9 + tau


def noise_rms(tmp_path, params):
    data = probe(tmp_path, params, C_PD=1e-15, NOISE=1, SEED=7, I_STEP=0.0, T_STEP_NS=0.0,
                 T_END_NS=4020.0)
    t, v = data[:, 0], data[:, 1]
    return float(numpy.std(v[t > 20e-9]))


def test_noise_density_gives_its_rms(tmp_path):
    # white density i_n through one pole f_p and r_z: i_n r_z sqrt(pi f_p / 2)
    expected = 1e-11 * 2500 * math.sqrt(math.pi * 200e6 / 2)
    got = noise_rms(tmp_path, CASES / "single_pole.txt")
    assert got == pytest.approx(expected, rel=0.05)
    doubled = tmp_path / "double_noise.txt"
    doubled.write_text((CASES / "single_pole.txt").read_text().replace("in_density 1e-11",
                                                                        "in_density 2e-11"))
    (tmp_path / "second").mkdir()
    assert noise_rms(tmp_path / "second", doubled) == pytest.approx(2 * expected, rel=0.05)


BAD_FILES = {
    "missing": None,
    "garbled": "r_in two.5\n",
    "extra": "r_in 2.5 3.5\n",
    "unknown": "r_out 2.5\n",
    "repeated": "r_z 2500\n",
    "incomplete": "DROP vo_op",
    "negative": "NEGATIVE c_z",
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_bad_parameter_file_fails(tmp_path, case):
    good = (CASES / "single_pole.txt").read_text()
    path = tmp_path / "params.txt"
    change = BAD_FILES[case]
    if change is None:
        path = tmp_path / "absent.txt"
    elif change.startswith("DROP "):
        name = change.split()[1]
        path.write_text("\n".join(l for l in good.splitlines() if not l.startswith(name + " ")))
    elif change.startswith("NEGATIVE "):
        name = change.split()[1]
        path.write_text("\n".join(f"{name} -1e-13" if l.startswith(name + " ") else l
                                  for l in good.splitlines()))
    else:
        path.write_text(good + change)
    run = icarus(tmp_path, "probe_tb", [MODEL, CASES / "probe_tb.sv"],
                 {"PARAMS": path, "FILE": tmp_path / "probe.txt", "T_END_NS": 1.0})
    assert run.returncode != 0
    assert "lynqor model" in run.stdout + run.stderr


def test_power_up_has_no_unknown(tmp_path):
    data = probe(tmp_path, CASES / "single_pole.txt", C_PD=1e-15, RAMP_NS=10.0, I_STEP=0.0,
                 T_STEP_NS=0.0, T_END_NS=20.0)
    t, v = data[:, 0], data[:, 1]
    assert numpy.all(numpy.isfinite(data))
    assert numpy.all(v[t < 8e-9] == 0.0)            # below 1.5 V: off
    assert v[-1] == pytest.approx(1.3, abs=1e-6)     # up: the operating level
