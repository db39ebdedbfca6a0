import math
import os
import pathlib
import re
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from prbs7 import PERIOD, prbs7_bits  # noqa: E402
from printed import run_printing  # noqa: E402

EYE = ROOT / "benches" / "eye.py"
BIT = 2e-9
EDGE = 100e-12
STOP = 1.2e-6
FILE_STEP = 10e-12
BITS = numpy.array(prbs7_bits())
ONES_END = 6
ZEROS_END = 12


def run_eye(path, *options, environment=None):
    command = [sys.executable, str(EYE)] + (["--file", str(path)] if path is not None else []) + list(options)
    return run_printing(command, environment=environment)


def write_wrdata(path, *vectors, names=None):
    """Columns as ngspice's wrdata writes them: time and value for each vector."""
    columns = [column for vector in vectors for column in vector]
    with open(path, "w") as handle:
        if names:
            handle.write(" ".join(f"{name:<15}" for name in names) + " \n")
        numpy.savetxt(handle, numpy.column_stack(columns), fmt=" %.8e", delimiter=" ", newline=" \n")
    return path


def uniform_time(stop=STOP, step=FILE_STEP):
    return numpy.arange(int(round(stop / step)) + 1) * step


def ramp_nrz(time, delay=0.0, edge=EDGE, bit=BIT):
    """Ideal 0/1 NRZ PRBS7, bit k from k bit + delay, each change a linear ramp of edge."""
    position = (time - delay) / bit
    index = numpy.floor(position).astype(int)
    phase = (position - index) * bit
    current, previous = BITS[index % PERIOD], BITS[(index - 1) % PERIOD]
    return previous + (current - previous) * numpy.clip(phase / edge, 0, 1)


def lowpass(time, tau, bit=BIT, edge=EDGE):
    """Exact response of a first-order low pass, at rest at t = 0, to ramp_nrz."""
    count = int(math.ceil(numpy.max(time) / bit)) + 1
    corners = numpy.sort(numpy.concatenate([numpy.arange(count) * bit, numpy.arange(count) * bit + edge]))
    inputs = ramp_nrz(corners, edge=edge, bit=bit)
    slopes = numpy.diff(inputs) / numpy.diff(corners)
    starts = numpy.zeros(len(corners))
    for segment, length in enumerate(numpy.diff(corners)):
        slope = slopes[segment]
        starts[segment + 1] = (
            inputs[segment] + slope * length - slope * tau
            + (starts[segment] - inputs[segment] + slope * tau) * math.exp(-length / tau)
        )
    segment = numpy.clip(numpy.searchsorted(corners, time, side="right") - 1, 0, len(slopes) - 1)
    elapsed = time - corners[segment]
    slope = slopes[segment]
    return (
        inputs[segment] + slope * elapsed - slope * tau
        + (starts[segment] - inputs[segment] + slope * tau) * numpy.exp(-elapsed / tau)
    )


def asymmetric(time, rise_tau, fall_tau, bit=BIT):
    """Exact response to the 0/1 PRBS7 with steps of a first-order stage that
    settles with rise_tau upwards and fall_tau downwards (at rest at t = 0)."""
    count = int(math.ceil(numpy.max(time) / bit)) + 1
    starts = numpy.zeros(count + 1)
    constants = numpy.zeros(count)
    for index in range(count):
        target = BITS[index % PERIOD]
        constants[index] = rise_tau if target > starts[index] else fall_tau
        starts[index + 1] = target + (starts[index] - target) * math.exp(-bit / constants[index])
    index = numpy.floor(time / bit).astype(int)
    target = BITS[index % PERIOD]
    return target + (starts[index] - target) * numpy.exp(-(time - index * bit) / constants[index])


def expected_eye(waveform, bit=BIT, first_bit=350, resolution=1e-12):
    """Best vertical eye of the 0/1 waveform over sampling offsets 0 to 2 bits after
    each bit start, one settled pattern period, by brute force."""
    offsets = numpy.arange(int(round(2 * bit / resolution)) + 1) * resolution
    index = first_bit + numpy.arange(PERIOD)
    labels = BITS[index % PERIOD]
    samples = waveform(index[None, :] * bit + offsets[:, None])
    openings = samples[:, labels == 1].min(axis=1) - samples[:, labels == 0].max(axis=1)
    best = int(numpy.argmax(openings))
    swing = samples[best, index % PERIOD == ONES_END][0] - samples[best, index % PERIOD == ZEROS_END][0]
    return 100 * openings[best] / swing, swing, offsets[best]


def isi_waveform(time_ps, delay_ps, best_ps, bit_ps=2000, strength=1.0, floor=0.05, depth=0.3):
    """0/1 NRZ with 1 ps edges from delay_ps, plus a term set by the previous bit
    that closes the eye everywhere but at best_ps after each bit start."""
    shifted = time_ps - delay_ps
    index = shifted // bit_ps
    phase = shifted % bit_ps
    ramp = numpy.clip(phase / 1.0, 0, 1)
    current, previous, before = BITS[index % PERIOD], BITS[(index - 1) % PERIOD], BITS[(index - 2) % PERIOD]
    level = previous + (current - previous) * ramp
    sign = (2 * before - 1) + 2 * (previous - before) * ramp
    weight = floor + depth * (1 - numpy.cos(2 * math.pi * (phase - best_ps) / bit_ps)) / 2
    return level + strength * sign * weight


@pytest.fixture(scope="module")
def time():
    return uniform_time()


def test_prbs7_against_a_shift_register():
    state, register_bits = 0x7F, []
    for _ in range(PERIOD):
        register_bits.append((state >> 6) & 1)
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    assert state == 0x7F
    assert prbs7_bits() == register_bits
    assert sum(register_bits) == 64
    windows = {tuple((register_bits * 2)[start:start + 7]) for start in range(PERIOD)}
    assert len(windows) == PERIOD and (0,) * 7 not in windows
    text = "".join(map(str, register_bits))
    assert text.startswith("1111111000000") and "1" * 8 not in text + text and "0" * 7 not in text + text


def test_pwl_include_is_current_and_follows_the_pattern(tmp_path):
    written = tmp_path / "prbs7.inc"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "prbs7_pwl.py"), "--output", str(written)], check=True)
    committed = (ROOT / "benches" / "prbs7.inc").read_text()
    assert written.read_text() == committed
    lines = committed.splitlines()
    assert lines[0].startswith("*") and "generated by scripts/prbs7_pwl.py" in lines[0] and "not edit" in lines[0]
    elements = [line for line in lines if not line.startswith("*")]
    assert len(elements) == 1
    match = re.fullmatch(r"ipd vpd anode pwl\((.*)\)", elements[0])
    assert match
    fields = match.group(1).split()
    times = numpy.array([float(field.rstrip("p")) * 1e-12 for field in fields[0::2]])
    values = numpy.array([{"0": 0.0, "100u": 100e-6}[field] for field in fields[1::2]])
    assert times[0] == 0 and values[0] == 0
    assert numpy.all(numpy.diff(times) > 0)
    middles = (numpy.arange(round(times[-1] / BIT)) + 0.5) * BIT
    assert numpy.array_equal(numpy.interp(middles, times, values), 100e-6 * BITS[numpy.arange(len(middles)) % PERIOD])
    ramps = numpy.diff(times)[numpy.diff(values) != 0]
    assert numpy.allclose(ramps, EDGE)
    starts = times[:-1][numpy.diff(values) != 0] / BIT
    assert numpy.allclose(starts, numpy.round(starts))
    assert times[-1] >= STOP


def test_ideal_nrz_is_fully_open(tmp_path, time):
    code, figures, _ = run_eye(write_wrdata(tmp_path / "eye.txt", (time, 1.3 + 0.25 * ramp_nrz(time))))
    assert code == 0
    assert figures["opening_pct"] == pytest.approx(100, abs=0.5)
    assert figures["swing_mv"] == pytest.approx(250, rel=1e-3)
    assert 40 <= figures["latency_ps"] <= 60
    assert EDGE * 1e12 <= figures["latency_ps"] + figures["phase_ps"] <= BIT * 1e12


@pytest.mark.parametrize("share", [0.25, 0.5, 1.0])
def test_first_order_low_pass(tmp_path, time, share):
    tau = share * BIT
    expected, swing, _ = expected_eye(lambda at: lowpass(at, tau))
    code, figures, _ = run_eye(write_wrdata(tmp_path / "eye.txt", (time, 1.3 + 0.25 * lowpass(time, tau))))
    assert code == 0
    assert figures["opening_pct"] == pytest.approx(expected, abs=0.5)
    assert figures["swing_mv"] == pytest.approx(250 * swing, rel=5e-3)
    if share == 0.5:
        assert expected == pytest.approx(72, abs=1.5)


@pytest.mark.parametrize("share", [0.25, 0.5])
def test_low_pass_of_steps_in_closed_form(tmp_path, time, share):
    wave = asymmetric(time, share * BIT, share * BIT)
    code, figures, _ = run_eye(write_wrdata(tmp_path / "eye.txt", (time, 1.3 + 0.25 * wave)))
    assert code == 0
    assert figures["opening_pct"] == pytest.approx(100 * (1 - 2 * math.exp(-1 / share)), abs=0.5)
    assert figures["latency_ps"] + figures["phase_ps"] == pytest.approx(BIT * 1e12, abs=0.5)


def test_bit_time_is_honoured(tmp_path):
    bit = 1e-9
    time = uniform_time()
    expected, _, _ = expected_eye(lambda at: lowpass(at, bit / 2, bit=bit), bit=bit, first_bit=700)
    path = write_wrdata(tmp_path / "eye.txt", (time, 1.3 + 0.25 * lowpass(time, bit / 2, bit=bit)))
    code, figures, _ = run_eye(path, "--bit-ps", "1000")
    assert code == 0
    assert figures["opening_pct"] == pytest.approx(expected, abs=0.5)
    time = uniform_time()
    path = write_wrdata(tmp_path / "slow.txt", (time, 1.3 + 0.25 * lowpass(time, BIT / 2)))
    code, figures, _ = run_eye(path, "--bit-ps", "1000")
    assert code == 0 and figures["opening_pct"] < 0


def test_swapped_edges(tmp_path, time):
    results = []
    for rise, fall in ((BIT / 2, BIT / 8), (BIT / 8, BIT / 2)):
        expected, swing, _ = expected_eye(lambda at: asymmetric(at, rise, fall))
        path = write_wrdata(tmp_path / f"eye_{rise:.0e}.txt", (time, 1.3 + 0.25 * asymmetric(time, rise, fall)))
        code, figures, _ = run_eye(path)
        assert code == 0
        assert figures["opening_pct"] == pytest.approx(expected, abs=0.5)
        assert figures["swing_mv"] == pytest.approx(250 * swing, rel=5e-3)
        results.append(figures["opening_pct"])
    assert results[0] == pytest.approx(results[1], abs=0.1)
    assert results[0] == pytest.approx(100 * (1 - math.exp(-2) - math.exp(-8)), abs=0.1)


@pytest.mark.parametrize("delay_ps, best_ps", [(300, 400), (5100, 1700)])
def test_best_phase_and_latency(tmp_path, delay_ps, best_ps):
    time_ps = numpy.union1d(numpy.arange(0, 1_200_001, 10), numpy.arange(0, 1_200_000, 2000) + delay_ps + 1)
    wave = 1.35 + 0.25 * isi_waveform(time_ps, delay_ps, best_ps)
    code, figures, _ = run_eye(write_wrdata(tmp_path / "eye.txt", (time_ps * 1e-12, wave)))
    assert code == 0
    assert figures["latency_ps"] == pytest.approx(delay_ps, abs=0.5)
    assert figures["phase_ps"] == pytest.approx(best_ps, abs=0.5)
    assert figures["opening_pct"] == pytest.approx(100 * 0.9 / 1.1, abs=0.05)
    assert figures["swing_mv"] == pytest.approx(250 * 1.1, rel=1e-3)


@pytest.mark.parametrize("shape", ["ideal", "low pass"])
def test_inverted_waveform_is_closed(tmp_path, time, shape):
    wave = ramp_nrz(time) if shape == "ideal" else lowpass(time, BIT / 2)
    code, figures, _ = run_eye(write_wrdata(tmp_path / "eye.txt", (time, 1.5 - 0.25 * wave)))
    assert code == 0
    assert figures["opening_pct"] <= 0


def test_scale_and_offset(tmp_path, time):
    wave = lowpass(time, BIT / 2)
    results = []
    for offset, swing in ((1.4, 0.25), (1.4, 0.0025), (-0.3, 0.25)):
        code, figures, _ = run_eye(write_wrdata(tmp_path / f"eye_{swing}_{offset}.txt", (time, offset + swing * wave)))
        assert code == 0
        results.append(figures)
    for figures in results[1:]:
        assert figures["opening_pct"] == pytest.approx(results[0]["opening_pct"], abs=0.01)
        assert figures["phase_ps"] == results[0]["phase_ps"] and figures["latency_ps"] == results[0]["latency_ps"]
    assert results[0]["swing_mv"] / results[1]["swing_mv"] == pytest.approx(100, rel=1e-3)
    assert results[2]["swing_mv"] == pytest.approx(results[0]["swing_mv"], rel=1e-6)


def test_window_starts_at_skip(tmp_path, time):
    wave = 1.3 + 0.25 * ramp_nrz(time)
    wave[time < 120e-9] = 0.2
    path = write_wrdata(tmp_path / "eye.txt", (time, wave))
    code, figures, _ = run_eye(path)
    assert code == 0 and figures["opening_pct"] == pytest.approx(100, abs=0.5)
    code, figures, _ = run_eye(path, "--skip-ns", "60")
    assert code == 0 and figures["opening_pct"] < 0


def test_named_columns_and_several_vectors(tmp_path, time):
    good, flat = 1.3 + 0.25 * ramp_nrz(time), numpy.full_like(time, 0.9)
    named = write_wrdata(tmp_path / "named.txt", (time, flat), (time, good), names=["time", "v(z)", "time", "v(out)"])
    code, figures, _ = run_eye(named)
    assert code == 0 and figures["opening_pct"] == pytest.approx(100, abs=0.5)
    plain = write_wrdata(tmp_path / "plain.txt", (time, good), (time, flat))
    code, figures, _ = run_eye(plain)
    assert code == 0 and figures["opening_pct"] == pytest.approx(100, abs=0.5)


def test_signoff_dir_names_the_input(tmp_path, time):
    write_wrdata(tmp_path / "eye.txt", (time, 1.3 + 0.25 * ramp_nrz(time)))
    code, figures, _ = run_eye(None, environment=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert code == 0 and figures["opening_pct"] == pytest.approx(100, abs=0.5)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    code, figures, error = run_eye(None, environment=environment)
    assert code != 0 and "opening_pct" not in figures and error


def bad_input(tmp_path, kind):
    time = uniform_time()
    wave = 1.3 + 0.25 * ramp_nrz(time)
    path = tmp_path / "eye.txt"
    if kind == "missing":
        return path
    if kind == "empty":
        path.write_text("")
        return path
    if kind == "short":
        keep = time <= 350e-9
        return write_wrdata(path, (time[keep], wave[keep]))
    if kind == "flat":
        return write_wrdata(path, (time, numpy.full_like(time, 1.4)))
    if kind == "nan":
        wave[70000] = numpy.nan
        return write_wrdata(path, (time, wave))
    write_wrdata(path, (time, wave))
    lines = path.read_text().splitlines()
    if kind == "garbled":
        lines[70000] = lines[70000][:20] + "x" + lines[70000][21:]
    elif kind == "torn":
        lines[70000] = lines[70000].split()[0]
    elif kind == "header only":
        lines = ["time v(out)"]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("kind", ["missing", "empty", "garbled", "torn", "short", "nan", "flat", "header only"])
def test_bad_input_gives_no_figure(tmp_path, kind):
    code, figures, error = run_eye(bad_input(tmp_path, kind))
    assert code != 0
    assert "opening_pct" not in figures
    assert error.strip()
