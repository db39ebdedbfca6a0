"""Model bench: the real-number model (model/lynqor.sv) against the transistors.

At signoff's corner, in $SIGNOFF_DIR:
1. benches/model_blocks.sp runs after $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the drawn core from
   its extraction) and writes, at 0, 50 and 100 uA, the block runs that the model's parameters
   come from, and the transistors' response from the photodiode to O.
2. The parameters are read off those runs (the functions below, one a parameter):
     r_in   Re Zin at 1 MHz                     l_in  Im Zin / w at 30 MHz
     r_p, c_x  Zin at 2 GHz less the loop branch (r_in + j w l_in): 1/Re and Im / w of the rest
     alpha, f_f  the current into Z held at AC ground, over the test current at X less what
            c_x takes: its magnitude at 10 MHz and its -3 dB frequency
     r_yr   Re Z(YR) at 10 MHz, from a test current at YR. YR is an active return: its loop,
            and C2 through RS above the loop's reach, hold it to a few ohm from 1 kHz to past
            the band (at tt, 50 uA: 8.1 ohm, within 0.4 ohm from 1 to 30 MHz, 14.5 at most), so
            the model carries it as one resistance in series with R_Z, its value in the loop's
            flat band. It is read at YR: Z's own impedance hides it, Z's resistance moving by as
            much between 100 kHz and 100 MHz (R_Z's spread capacitance)
     r_z, c_z  1 / Re Y_Z at 100 MHz less Re Z(YR) there, and Im Y_Z / w (c_z as benches/zcap.sp)
     a_b, f_b, q_b  v(O)/v(Z) of the Z run: its magnitude at 10 MHz; its -3 dB frequency f3 and
            its magnitude at f3/2 give f_b and q_b, peaked or not
     in_density  the input noise current from 1 to 300 MHz over the root of the band
     vz_op, vo_op  the operating point; ipd_op the photocurrent
   None is read off the transistors' response from the photodiode to O.
3. The model runs in Icarus (model/lynqor_ac.sv) on each set, and measures its own bandwidth.
4. The transistors' bandwidth is read from their AC run as benches/tz.sp reads it, against the
   response at 100 kHz; the model's against its own at 100 kHz.
Printed at each photocurrent: tz_bw_mhz, model_bw_mhz, bw_error_pct = 100 |model - tz| / tz;
at 50 uA: gain_dbohm (transistors, Z at 100 kHz) and model_gain_dbohm (the model's, at Z).
The 50 uA set is also written as params_<corner>.txt, the form of model/params/.
Exit 1 on a failed or missing run, a garbled file or a figure that is not a finite number.
"""

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy

import ngrun  # benches/ngrun.py, beside this file

ROOT = pathlib.Path(__file__).resolve().parent.parent
CURRENTS = (("0", 0.0), ("50u", 50e-6), ("100u", 100e-6))
F_REF = 10e6
# the gain and the bandwidth are read against the flat band at 100 kHz, as benches/tz.sp does
TZ_REF = 100e3
# file order of the model's parameters
NAMES = ("ipd_op", "r_in", "l_in", "r_p", "c_x", "alpha", "f_f", "r_z", "c_z", "r_yr", "a_b",
         "f_b", "q_b", "in_density", "vz_op", "vo_op")
# a constant r_yr may miss Z(YR) by at most this share of r_z from 1 kHz to 1 GHz
YR_FORM = 0.01


class BenchError(Exception):
    pass


def read_columns(path, vectors, complex_values=True):
    """Frequency and the vectors of a wrdata file: per vector the columns x, re, im (complex) or
    x, value (real)."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}")
    width = 3 if complex_values else 2
    if data.shape[1] != width * vectors or data.shape[0] < 1:
        raise BenchError(f"{path}: {data.shape[1]} columns, expected {width * vectors}")
    if not numpy.all(numpy.isfinite(data)):
        raise BenchError(f"{path}: a value is not a finite number")
    x = data[:, 0]
    if complex_values:
        values = [data[:, width * k + 1] + 1j * data[:, width * k + 2] for k in range(vectors)]
    else:
        values = [data[:, width * k + 1] for k in range(vectors)]
    if len(x) > 1 and not numpy.all(numpy.diff(x) > 0):
        raise BenchError(f"{path}: frequency does not rise")
    return x, values


def at(freq, x, y):
    """y at freq, linear in log frequency; freq must lie inside the sweep."""
    if not x[0] <= freq <= x[-1]:
        raise BenchError(f"{freq:g} Hz lies outside the sweep {x[0]:g} to {x[-1]:g} Hz")
    lx = numpy.log(x)
    return (numpy.interp(math.log(freq), lx, numpy.real(y))
            + 1j * numpy.interp(math.log(freq), lx, numpy.imag(y)))


def bandwidth(freq, h, ref=F_REF):
    """First frequency above ref where |h| falls through |h(ref)| / sqrt 2, linear in log f."""
    mag = numpy.abs(h)
    level = abs(at(ref, freq, h)) / math.sqrt(2.0)
    for k in range(len(freq) - 1):
        if freq[k] >= ref and mag[k] >= level > mag[k + 1]:
            return math.exp(numpy.interp(level, [mag[k + 1], mag[k]],
                                         [math.log(freq[k + 1]), math.log(freq[k])]))
    raise BenchError(f"the response never falls 3 dB below its value at {ref:g} Hz")


def zin_parameters(freq, zin):
    """r_in, l_in, r_p, c_x of Zin = (r_in + s l_in) || r_p || 1/(s c_x)."""
    r_in = at(1e6, freq, zin).real
    l_in = at(30e6, freq, zin).imag / (2 * math.pi * 30e6)
    w = 2 * math.pi * 2e9
    rest = 1.0 / at(2e9, freq, zin) - 1.0 / (r_in + 1j * w * l_in)
    if not (r_in > 0 and l_in > 0 and rest.real > 0 and rest.imag > 0):
        raise BenchError(f"Zin does not have the form (R + sL) || R_P || C_X: r_in {r_in:g}, "
                         f"l_in {l_in:g}, rest at 2 GHz {rest:g}")
    return r_in, l_in, 1.0 / rest.real, rest.imag / w


def conveyed_parameters(freq, i_z, v_x, c_x):
    """alpha, f_f: the current into the held Z per unit test current at X, less c_x's share."""
    share = i_z / (1.0 - 2j * math.pi * freq * c_x * v_x)
    return abs(at(F_REF, freq, share)), bandwidth(freq, share)


def yr_parameter(freq, z_yr):
    """r_yr = Re Z(YR) at 10 MHz from the voltage at YR per unit test current into YR."""
    r_yr = at(F_REF, freq, z_yr).real
    if not r_yr > 0:
        raise BenchError(f"YR's resistance at {F_REF:g} Hz is {r_yr:g} ohm")
    return r_yr


def z_parameters(freq, v_z, z_yr, r_yr):
    """r_z, c_z of Z_Z = (r_z + Z(YR)) || 1/(s c_z) from the voltage at Z per unit test current
    into Z, and Z(YR) on the same frequencies. The model keeps Z(YR) at r_yr: it must stay within
    YR_FORM r_z of it from 1 kHz to 1 GHz."""
    w_hi = 2 * math.pi * 100e6
    y_hi = 1.0 / at(100e6, freq, v_z)
    r_z = 1.0 / y_hi.real - at(100e6, freq, z_yr).real
    c_z = y_hi.imag / w_hi
    if not (r_z > 0 and c_z > 0):
        raise BenchError(f"Z is not R_Z to YR with C_Z: r_z {r_z:g}, c_z {c_z:g}")
    if freq[0] > 1e3 * 1.0001 or freq[-1] < 1e9 * 0.9999:
        raise BenchError(f"the Z and YR runs {freq[0]:g} to {freq[-1]:g} Hz miss 1 kHz to 1 GHz")
    band = (freq >= 1e3 * 0.9999) & (freq <= 1e9 * 1.0001)
    miss = float(numpy.abs(z_yr[band] - r_yr).max())
    if not miss <= YR_FORM * r_z:
        raise BenchError(f"YR is not a resistance beside R_Z: Z(YR) departs {miss:g} ohm from "
                         f"r_yr {r_yr:g}, more than {100 * YR_FORM:g} % of r_z {r_z:g}")
    return r_z, c_z


def buffer_parameters(freq, h):
    """a_b, f_b, q_b of a_b / (1 + s/(w_b q_b) + (s/w_b)^2) from v(O)/v(Z): a_b is |h| at 10 MHz;
    the -3 dB point f3 and m = |h(f3/2)| / a_b fix the pair whatever its q, peaked or not. With
    u = (f3 / f_b)^2 the two points give (1 - u)^2 + u/q^2 = 2 and (1 - u/4)^2 + u/(4 q^2) = 1/m^2,
    so u^2 = (16/3)(5/4 - 1/m^2), 1/q^2 = (2 - (1 - u)^2) / u and f_b = f3 / sqrt(u). A single pole
    gives m^2 = 0.8, the least that a pair can: a response below it has no such form."""
    a_b = abs(at(F_REF, freq, h))
    f3 = bandwidth(freq, h)
    m2 = (abs(at(f3 / 2.0, freq, h)) / a_b) ** 2
    u2 = 16.0 / 3.0 * (1.25 - 1.0 / m2)
    if not u2 > 0.0:
        raise BenchError(f"v(O)/v(Z) falls faster than a pole pair: |h(f3/2)|^2 {m2:.4f} of its 10 MHz value")
    u = math.sqrt(u2)
    inv_q2 = (2.0 - (1.0 - u) ** 2) / u
    if not inv_q2 > 0.0:
        raise BenchError(f"v(O)/v(Z) has no pole pair's form: 1/q^2 {inv_q2:g}")
    return a_b, f3 / math.sqrt(u), 1.0 / math.sqrt(inv_q2)


def noise_density(freq, density, f_lo=1e6, f_hi=300e6):
    """White density of the same rms from f_lo to f_hi: sqrt(integral of density^2 / band), the
    density taken linear in log frequency between the sweep's points and at the band's edges."""
    if freq[0] > f_lo * 1.0001 or freq[-1] < f_hi * 0.9999:
        raise BenchError(f"noise sweep {freq[0]:g} to {freq[-1]:g} Hz misses 1 to 300 MHz")
    inside = freq[(freq > f_lo) & (freq < f_hi)]
    f = numpy.concatenate(([f_lo], inside, [f_hi]))
    d2 = numpy.interp(numpy.log(f), numpy.log(freq), density) ** 2
    power = float(numpy.sum((d2[1:] + d2[:-1]) / 2.0 * numpy.diff(f)))
    return math.sqrt(power / (f_hi - f_lo))


def write_params(path, values, header):
    lines = [f"# {line}" for line in header]
    lines += [f"{name} {values[name]:.8g}" for name in NAMES]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def parameters(folder, label, ipd):
    """The model's parameters at one photocurrent from the block runs in folder."""
    f, (v_z_zz, v_o_zz) = read_columns(folder / f"zz_{label}", 2)
    f_yr, (z_yr,) = read_columns(folder / f"zyr_{label}", 1)
    if len(f_yr) != len(f) or not numpy.allclose(f_yr, f, rtol=1e-9):
        raise BenchError(f"zyr_{label} and zz_{label} do not share their frequencies")
    r_yr = yr_parameter(f, z_yr)
    r_z, c_z = z_parameters(f, v_z_zz, z_yr, r_yr)
    a_b, f_b, q_b = buffer_parameters(f, v_o_zz / v_z_zz)
    f, (zin,) = read_columns(folder / f"zin_{label}", 1)
    r_in, l_in, r_p, c_x = zin_parameters(f, zin)
    f, (i_hold, v_x) = read_columns(folder / f"cv_{label}", 2)
    # the test current enters X; vhold#branch is the current from Z through the hold into ground
    alpha, f_f = conveyed_parameters(f, i_hold, v_x, c_x)
    f, (density,) = read_columns(folder / f"nz_{label}", 1, complex_values=False)
    in_density = noise_density(f, density)
    _, (vz_op, vo_op) = read_columns(folder / f"op_{label}", 2, complex_values=False)
    return {"ipd_op": ipd, "r_in": r_in, "l_in": l_in, "r_p": r_p, "c_x": c_x, "alpha": alpha,
            "f_f": f_f, "r_z": r_z, "c_z": c_z, "r_yr": r_yr, "a_b": a_b, "f_b": f_b, "q_b": q_b,
            "in_density": in_density, "vz_op": float(vz_op[0]), "vo_op": float(vo_op[0])}


def transistor_response(folder, label):
    f, (v_o, v_z) = read_columns(folder / f"tz_{label}", 2)
    return bandwidth(f, v_o, TZ_REF), abs(at(TZ_REF, f, v_z))


def run_blocks(folder):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run by signoff)")
    body = (ROOT / "benches" / "model_blocks.sp").read_text().splitlines()
    deck = [body[0], f".include {header}", f".include {netlist}"]
    deck += [ngrun.resolve(l, ROOT / "benches") for l in body[1:]]
    (folder / "blocks.sp").write_text("\n".join(deck) + "\n")
    try:
        ngrun.run(folder, "blocks.sp", "blocks.log")
    except ngrun.RunError as err:
        raise BenchError(f"the block runs: {err}") from None


def run_model(folder, params_path, label):
    """Icarus on model/lynqor_ac.sv with one parameter file: (|H| at 100 kHz to O, to Z, bw)."""
    binary = folder / f"model_ac_{label}.vvp"
    compile_cmd = ["iverilog", "-g2012", "-s", "lynqor_ac", f'-Plynqor_ac.PARAMS="{params_path}"',
                   f"-Plynqor_ac.F_REF={TZ_REF:g}",
                   "-o", str(binary), str(ROOT / "model" / "lynqor.sv"),
                   str(ROOT / "model" / "lynqor_ac.sv")]
    result = subprocess.run(compile_cmd, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / f"model_ac_{label}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model's run failed at {label}: {result.stdout + result.stderr}")
    return parse_model_output(result.stdout)


def parse_model_output(text):
    figures = {}
    for name in ("ref_ohm", "gain_z_ohm", "bw_mhz"):
        match = re.search(rf"^{name} = (\S+)$", text, re.M)
        if not match:
            raise BenchError(f"the model's run printed no {name}")
        value = float(match.group(1))
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"the model's {name} is {value}")
        figures[name] = value
    return figures


def bw_error_pct(model_mhz, transistor_mhz):
    if not transistor_mhz > 0:
        raise BenchError(f"transistor bandwidth {transistor_mhz}")
    return 100.0 * abs(model_mhz - transistor_mhz) / transistor_mhz


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    run_blocks(folder)
    lines = []
    for label, ipd in CURRENTS:
        values = parameters(folder, label, ipd)
        header = [f"lynqor model parameters, corner {corner}, photocurrent {label}A",
                  "generated by benches/model.py from benches/model_blocks.sp "
                  "(signoff run signoff/lynqor.toml, bench model); do not edit"]
        params_path = folder / f"params_{label}.txt"
        write_params(params_path, values, header)
        if label == "50u":
            write_params(folder / f"params_{corner}.txt", values, header)
        tz_bw, tz_gain = transistor_response(folder, label)
        model = run_model(folder, params_path, label)
        error = bw_error_pct(model["bw_mhz"], tz_bw / 1e6)
        lines.append(f"tz_bw_mhz = {tz_bw / 1e6:.6g}")
        lines.append(f"model_bw_mhz = {model['bw_mhz']:.6g}")
        lines.append(f"bw_error_pct = {error:.6g}")
        if label == "50u":
            lines.append(f"gain_dbohm = {20 * math.log10(tz_gain):.6g}")
            lines.append(f"model_gain_dbohm = {20 * math.log10(model['gain_z_ohm']):.6g}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
