import math
import pathlib
import struct
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import eye  # noqa: E402
import model_eye  # noqa: E402
from prbs7 import PERIOD, prbs7_bits  # noqa: E402
from printed import run_printing  # noqa: E402

SCRIPT = ROOT / "scripts" / "model_eye.py"
BITS = numpy.array(prbs7_bits())
BIT = 2e-9
STEP = 20e-12
EDGE = 100e-12
LONG = 80 * PERIOD  # 10160 bits: 79 whole periods, 10033 bits, after the first 200 ns
FIRST = 100  # the first judged bit end, 200 ns / BIT
LOW, SWING, SIGMA = 1.2, 0.2, 0.01
ERFC_CHECKS = [0.1, 1.0, 3.0, 6.0, 9.99, 10.0, 10.5, 13.0, 18.0, 22.0, 26.0]


def grid(bits, step=STEP):
    return numpy.arange(int(round(bits * BIT / step))) * step


def first_order(time, tau, bits):
    """Exact response of a first-order stage, at rest at 0 at t = 0, to the 0/1 PRBS7 with
    steps at the bit starts; and its values at the bit starts (starts[k] ends bit k - 1)."""
    starts = numpy.zeros(bits + 2)
    for k in range(bits + 1):
        level = BITS[k % PERIOD]
        starts[k + 1] = level + (starts[k] - level) * math.exp(-BIT / tau)
    k = numpy.floor(time / BIT).astype(int)
    level = BITS[k % PERIOD]
    return level + (starts[k] - level) * numpy.exp(-(time - k * BIT) / tau), starts


def ramp_nrz(time):
    """0/1 PRBS7 with EDGE linear ramps from each bit start, as the photocurrent."""
    k = numpy.floor(time / BIT).astype(int)
    current, previous = BITS[k % PERIOD], BITS[(k - 1) % PERIOD]
    return previous + (current - previous) * numpy.clip((time - k * BIT) / EDGE, 0, 1)


def write_eye(path, time, *columns, bits, step_ps=20):
    """The model testbench's format, with a further key=value field in the first line."""
    with open(path, "w") as handle:
        handle.write(f"# lynqor model eye: bit_ps=2000 bits={bits} step_ps={step_ps:g} seed=7 corner=tt sigma_na=138\n")
        numpy.savetxt(handle, numpy.column_stack((time,) + columns), fmt="%.12e" + " %.9f" * len(columns))
    return path


def run(path, *options):
    command = [sys.executable, str(SCRIPT), "--file", str(path)] + list(options)
    return run_printing(command)


def direct_ber(distance, sigma):
    return math.log10(numpy.mean([0.5 * math.erfc(d / (sigma * math.sqrt(2))) for d in distance]))


@pytest.fixture(scope="module")
def long_eye(tmp_path_factory):
    """First-order stage with tau = T / 4 behind the PRBS7, 200 mV, plus 10 mV rms of white
    noise at each 20 ps sample, written as the model's testbench writes it."""
    time = grid(LONG)
    wave, starts = first_order(time, BIT / 4, LONG)
    clean = LOW + SWING * wave
    noise = SIGMA * numpy.random.default_rng(7).standard_normal(len(time))
    path = write_eye(tmp_path_factory.mktemp("long") / "eye_tt.txt", time, clean + noise, clean, bits=LONG)
    png = path.with_name("plot.png")
    code, figures, error = run(path, "--png", str(png))
    assert code == 0, error
    return dict(time=time, clean=clean, noise=noise, starts=starts, figures=figures, png=png, stderr=error)


def test_first_order_eye_with_noise(long_eye):
    figures = long_eye["figures"]
    assert list(figures) == ["opening_pct", "opening_mv", "clean_opening_pct", "swing_mv", "noise_mv", "q",
                             "ber_log10", "bits"]
    assert figures["bits"] == 79 * PERIOD == 10033
    # Clean eye: sampled at the bit ends, opening 1 - 2 exp(-4) of the swing (e^-24 terms aside).
    assert figures["clean_opening_pct"] == pytest.approx(100 * (1 - 2 * math.exp(-4)), abs=1e-3)
    assert figures["swing_mv"] == pytest.approx(1e3 * SWING, rel=1e-6)
    # Noise at the judged instants, the bit ends m T, m = 100 .. 10132 (on the 20 ps grid).
    ends = FIRST + numpy.arange(10033)
    at = long_eye["noise"][ends * 100]
    assert figures["noise_mv"] == pytest.approx(1e3 * math.sqrt(numpy.mean(at**2)), rel=1e-5)
    assert figures["noise_mv"] == pytest.approx(1e3 * SIGMA, rel=0.05)
    sigma = figures["noise_mv"] * 1e-3
    clean_opening = SWING * (1 - 2 * math.exp(-4))
    assert figures["q"] == pytest.approx(clean_opening / 2 / sigma, rel=1e-5)
    assert figures["q"] == pytest.approx(9.63, abs=0.5)
    # Bit errors from the exact samples, summed directly: bit m - 1 ends at m T.
    sample = LOW + SWING * long_eye["starts"][ends]
    ones = BITS[(ends - 1) % PERIOD] == 1
    threshold = 0.5 * (sample[ones].min() + sample[~ones].max())
    distance = numpy.where(ones, sample - threshold, threshold - sample)
    assert distance.min() == pytest.approx(clean_opening / 2, rel=1e-6)
    assert figures["ber_log10"] == pytest.approx(direct_ber(distance, sigma), abs=1e-4)
    # The noisy eye is smaller than the clean one and in the same units.
    assert figures["opening_pct"] < figures["clean_opening_pct"] - 10
    assert figures["opening_mv"] == pytest.approx(figures["opening_pct"] / 100 * figures["swing_mv"], rel=0.02)
    assert figures["opening_mv"] < 1e3 * clean_opening - 4 * figures["noise_mv"]


def test_eyes_are_eye_py_figures(long_eye):
    time, clean, noise = long_eye["time"], long_eye["clean"], long_eye["noise"]
    figures = long_eye["figures"]
    clean_eye = eye.measure(time, clean, BIT, 200e-9)
    noisy_eye = eye.measure(time, clean + noise, BIT, 200e-9)
    assert figures["clean_opening_pct"] == pytest.approx(clean_eye["opening_pct"], abs=1e-4)
    assert figures["swing_mv"] == pytest.approx(clean_eye["swing_mv"], rel=1e-6)
    assert figures["opening_pct"] == pytest.approx(noisy_eye["opening_pct"], abs=1e-4)
    assert clean_eye["latency_ps"] + clean_eye["phase_ps"] == pytest.approx(BIT * 1e12)


def test_plot(long_eye):
    png = long_eye["png"]
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", data[16:24]) == (600, 400)
    assert len(data) < 80_000
    title = model_eye.title({"corner": "ss_hot", "bits": 10160}, long_eye["figures"])
    assert "ss_hot" in title and "10033 bits" in title and "10160" in title


def test_log_erfc():
    expected = numpy.array([math.log(math.erfc(x)) for x in ERFC_CHECKS])
    assert numpy.allclose(model_eye.log_erfc(ERFC_CHECKS), expected, rtol=1e-10, atol=0)
    negative = model_eye.log_erfc([-0.5, -3.0, -40.0])
    assert numpy.allclose(negative, [math.log(math.erfc(-0.5)), math.log(math.erfc(-3.0)), math.log(2)], rtol=1e-12)
    far = model_eye.log_erfc([30.0, 100.0, 1e4])
    assert numpy.all(numpy.isfinite(far)) and numpy.all(numpy.diff(far) < 0)
    assert far[1] == pytest.approx(-1e4 - math.log(100 * math.sqrt(math.pi)) - 1 / 2e4, rel=1e-11)


def test_bit_error_in_logs():
    # All bits at the same distance: Q = 4 gives 0.5 erfc(4 / sqrt 2) = 3.17e-5.
    ones = numpy.tile([True, False], 5000)
    sample = numpy.where(ones, 1.0, 0.0)
    assert model_eye.bit_error_log10(sample, ones, 1 / 8) == pytest.approx(math.log10(3.1671e-5), abs=1e-4)
    # Q = 40 would underflow as erfc; the tail of the normal distribution gives it in logs.
    q = 40.0
    tail = -q * q / 2 / math.log(10) - math.log10(q * math.sqrt(2 * math.pi)) + math.log10(1 - 1 / q**2 + 3 / q**4)
    assert model_eye.bit_error_log10(sample, ones, 1 / 80) == pytest.approx(tail, abs=1e-6)
    # Unequal distances: the mean is over the bits, the threshold from the lowest 1 and highest 0.
    spread = numpy.where(ones, 1.0, 0.0) + numpy.where(ones, -0.3, 0.2) * (numpy.arange(10000) % 7 == 0)
    threshold = 0.5 * (0.7 + 0.2)
    distance = numpy.where(ones, spread - threshold, threshold - spread)
    assert model_eye.bit_error_log10(spread, ones, 0.1) == pytest.approx(direct_ber(distance, 0.1), abs=1e-9)


@pytest.mark.parametrize("order", ["low one", "high zero"])
def test_threshold_follows_the_worst_bit_either_way(order):
    ones = numpy.tile([True, False], 5000)
    sample = numpy.where(ones, 1.0, 0.0)
    if order == "low one":
        sample[10] = 0.8  # threshold 0.4: zeros 0.4 away, ones 0.6 away, one 1 at 0.4
    else:
        sample[11] = 0.2  # threshold 0.6: ones 0.4 away, zeros 0.6 away, one 0 at 0.4
    distance = numpy.full(10000, 0.6)
    distance[~ones if order == "low one" else ones] = 0.4
    distance[10 if order == "low one" else 11] = 0.4
    expected = direct_ber(distance, 0.1)
    assert model_eye.bit_error_log10(sample, ones, 0.1) == pytest.approx(expected, abs=1e-9)
    assert model_eye.bit_error_log10(sample[::-1], ones[::-1], 0.1) == pytest.approx(expected, abs=1e-9)
    # A 1 below the highest 0 is on the wrong side: its error share exceeds one half.
    sample[12] = -0.5
    assert model_eye.bit_error_log10(sample, ones, 0.1) > math.log10(0.5 / 10000)


def test_q_of_four_and_a_factor_of_two_in_sigma():
    """Ideal NRZ with the photocurrent's edges: every judged bit sits half the swing from the
    threshold, so Q = 4 at sigma = swing / 8 and 0.5 erfc(4 / sqrt 2) = 3.2e-5."""
    time = grid(LONG)
    clean = LOW + SWING * ramp_nrz(time)
    noise = numpy.random.default_rng(11).standard_normal(len(time))
    results = []
    for sigma in (SWING / 8, SWING / 4):
        figures, _, _ = model_eye.analyse(time, clean + sigma * noise, clean, BIT, 200e-9)
        assert figures["clean_opening_pct"] == pytest.approx(100, abs=1e-6)
        assert figures["noise_mv"] == pytest.approx(1e3 * sigma, rel=0.05)
        q = figures["q"]
        assert q == pytest.approx(0.5 * SWING / (figures["noise_mv"] * 1e-3), rel=1e-9)
        assert figures["ber_log10"] == pytest.approx(math.log10(0.5 * math.erfc(q / math.sqrt(2))), abs=1e-9)
        results.append(figures)
    assert results[0]["q"] == pytest.approx(4, abs=0.1)
    assert results[0]["ber_log10"] == pytest.approx(-4.5, abs=0.1)
    assert results[1]["q"] == pytest.approx(2, abs=0.05)
    assert results[1]["ber_log10"] == pytest.approx(math.log10(0.0228), abs=0.05)
    assert results[0]["q"] / results[1]["q"] == pytest.approx(2, rel=1e-9)
    assert results[1]["noise_mv"] / results[0]["noise_mv"] == pytest.approx(2, rel=1e-9)
    assert results[1]["opening_pct"] < results[0]["opening_pct"]


def test_inverted_output_is_a_closed_eye():
    time = grid(LONG)
    clean = LOW + SWING * (1 - first_order(time, BIT / 4, LONG)[0])
    noisy = clean + SIGMA * numpy.random.default_rng(3).standard_normal(len(time))
    figures, _, _ = model_eye.analyse(time, noisy, clean, BIT, 200e-9)
    assert figures["clean_opening_pct"] < 0 and figures["opening_pct"] < 0
    assert figures["q"] < 0
    assert figures["ber_log10"] > -1


def test_skip_sets_the_judged_bits():
    time = grid(LONG, step=200e-12)
    clean = LOW + SWING * ramp_nrz(time)
    with pytest.raises(model_eye.ModelEyeError, match="9779 judged bits, fewer than 10000.*10333 bits"):
        model_eye.analyse(time, clean, clean, BIT, 600e-9)


@pytest.fixture(scope="module")
def coarse(tmp_path_factory):
    """A good file at 200 ps steps, to keep the files small: sampling instants between two
    samples take a mean of two noise values, so the noise reads up to 1/sqrt(2) lower."""
    time = grid(LONG, step=200e-12)
    clean = LOW + SWING * ramp_nrz(time)
    noisy = clean + SIGMA * numpy.random.default_rng(5).standard_normal(len(time))
    folder = tmp_path_factory.mktemp("coarse")
    path = write_eye(folder / "good.txt", time, noisy, clean, bits=LONG, step_ps=200)
    return dict(folder=folder, path=path, time=time, noisy=noisy, clean=clean)


def test_coarse_file_passes(coarse):
    code, figures, error = run(coarse["path"], "--png", str(coarse["folder"] / "good.png"))
    assert code == 0, error
    assert figures["bits"] == 10033 and figures["clean_opening_pct"] == pytest.approx(100, abs=1e-6)
    assert 0.95 / math.sqrt(2) < figures["noise_mv"] / (1e3 * SIGMA) < 1.05


def bad_file(coarse, kind):
    folder, time, noisy, clean = coarse["folder"], coarse["time"], coarse["noisy"], coarse["clean"]
    path = folder / f"{kind.replace(' ', '_')}.txt"
    if kind == "missing":
        return path
    if kind == "empty":
        path.write_text("")
        return path
    if kind == "short":
        keep = time < 10000 * BIT
        return write_eye(path, time[keep], noisy[keep], clean[keep], bits=10000, step_ps=200)
    if kind == "two columns":
        return write_eye(path, time, noisy, bits=LONG, step_ps=200)
    if kind == "four columns":
        return write_eye(path, time, noisy, clean, clean, bits=LONG, step_ps=200)
    if kind == "no noise":
        return write_eye(path, time, clean, clean, bits=LONG, step_ps=200)
    if kind == "step":
        return write_eye(path, time, noisy, clean, bits=LONG, step_ps=20)
    if kind == "span":
        return write_eye(path, time, noisy, clean, bits=2 * LONG, step_ps=200)
    lines = coarse["path"].read_text().splitlines()
    if kind == "garbled":
        lines[5000] = lines[5000][:25] + "x" + lines[5000][26:]
    elif kind == "torn":
        lines[5000] = " ".join(lines[5000].split()[:2])
    elif kind == "nan":
        lines[5000] = lines[5000].split()[0] + " nan " + lines[5000].split()[2]
    elif kind == "time back":
        lines[5000], lines[5001] = lines[5001], lines[5000]
    elif kind == "header only":
        lines = lines[:1]
    elif kind == "no header":
        lines = lines[1:]
    elif kind == "header order":
        lines[0] = f"# lynqor model eye: bits={LONG} bit_ps=2000 step_ps=200 seed=7 corner=tt"
    elif kind == "header without corner":
        lines[0] = f"# lynqor model eye: bit_ps=2000 bits={LONG} step_ps=200 seed=7"
    elif kind == "header number":
        lines[0] = "# lynqor model eye: bit_ps=2000 bits=10k step_ps=200 seed=7 corner=tt"
    elif kind == "header field":
        lines[0] = f"# lynqor model eye: bit_ps=2000 bits={LONG} step_ps=200 seed=7 corner=tt sigma"
    path.write_text("\n".join(lines) + "\n")
    return path


BAD = {
    "missing": "cannot read",
    "empty": "empty",
    "short": "9779 judged bits, fewer than 10000",
    "two columns": "2 columns",
    "four columns": "4 columns",
    "no noise": "no noise",
    "step": "apart",
    "span": "end at",
    "garbled": "garbled",
    "torn": "garbled",
    "nan": "non-finite",
    "time back": "does not increase",
    "header only": "0 samples",
    "no header": "first line",
    "header order": "first line",
    "header without corner": "first line",
    "header number": "first line",
    "header field": "further key=value",
}


@pytest.mark.parametrize("kind", list(BAD))
def test_bad_file_gives_no_figure(coarse, kind, capsys):
    path = bad_file(coarse, kind)
    code = model_eye.main(["--file", str(path), "--png", str(path.with_suffix(".png"))])
    captured = capsys.readouterr()
    assert code != 0
    assert "opening_pct" not in captured.out and "ber_log10" not in captured.out
    assert BAD[kind] in captured.err
    assert not path.with_suffix(".png").exists()


@pytest.mark.parametrize("kind", ["missing", "garbled"])
def test_bad_file_exit_status(coarse, kind):
    code, figures, error = run(bad_file(coarse, kind))
    assert code == 1 and not figures and BAD[kind] in error
