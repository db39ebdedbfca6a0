"""Long eye of the real-number model at O: opening, noise, Q and bit-error estimate.

Input: the text file of the model's eye testbench.
- First line: "# lynqor model eye: bit_ps=T bits=N step_ps=S seed=K corner=NAME", the five
  fields in that order, then optionally more key=value fields.
- Then one line a sample, every S ps from t = 0: "time_s v_noisy v_clean" (s, V), v_noisy
  being O with the seeded input noise and v_clean O of a second instance with the same
  photocurrent and no noise. Bit k of the photocurrent is PRBS7 bit k mod 127
  (benches/prbs7.py), k T <= t < (k + 1) T, 0 or 100 uA, 100 ps linear edges.

Figures, with the eye, its window, latency, best phase and settled swing as defined in
benches/eye.py (its measure(), applied with the file's bit time and the window from
--skip-ns on; the judged bits are that window's 127 N bits):
- opening_pct: measure()'s opening_pct of the v_noisy column.
- opening_mv: the noisy eye's opening at its best phase, min over the 1 bits - max over the
  0 bits, in mV.
- clean_opening_pct: measure()'s opening_pct of the v_clean column.
- swing_mv: the clean eye's settled swing S.
- noise_mv: sigma, the rms of v_noisy - v_clean at the clean eye's latency and best phase,
  over all judged bits. These instants are multiples of T / 100 (20 ps at 2000 ps bits) and
  fall on the samples when the step divides T / 100; between samples the interpolation
  averages two noise values and reads white noise up to 1/sqrt(2) low.
- q: (clean opening / 2) / sigma, the clean opening at its best phase.
- ber_log10: log10 of the mean over the judged bits of 0.5 erfc(d_k / (sigma sqrt 2)), d_k
  being bit k's clean sample at the clean best phase less the threshold for a 1 and the
  threshold less it for a 0 (negative on the wrong side), the threshold halfway between the
  lowest 1 and the highest 0 there. Summed in logs, with the asymptotic series of erfc for
  large arguments, so that it stays finite for any Q.
- bits: the number of judged bits, at least MIN_BITS = 10000, that is 79 whole periods: with
  the default --skip-ns 200 the file must hold 100 + 79 * 127 = 10133 bits (20.266 us).
An eye PNG of the v_noisy column over two bit times (600 x 400 px, a density of the traces)
is written to --png, default the input's name with .png.

Fails (exit 1, a message on stderr, no figures) on a missing, unreadable or garbled file, a
first line without the fields, a column count other than 3, non-finite values, time that
does not increase, a time step or span that disagrees with the first line, fewer than
MIN_BITS judged bits, or no noise (v_noisy equal to v_clean at the sampling instants).
"""

import argparse
import math
import pathlib
import re
import sys
import warnings

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import eye  # noqa: E402
from prbs7 import PERIOD, prbs7_bits  # noqa: E402

MIN_BITS = 10000
HEADER = re.compile(
    r"# lynqor model eye: bit_ps=(?P<bit_ps>\S+) bits=(?P<bits>\S+) step_ps=(?P<step_ps>\S+)"
    r" seed=(?P<seed>\S+) corner=(?P<corner>\S+)(?P<rest>(?: +\S+)*)\s*"
)
# Above this argument log erfc is taken from its asymptotic series; below, from math.erfc.
SERIES_FROM = 10.0
SERIES_TERMS = 7


class ModelEyeError(Exception):
    pass


def parse_header(line):
    """The first line's fields: bit_ps, bits, step_ps, seed, corner, then any further ones."""
    match = HEADER.fullmatch(line.rstrip("\r\n"))
    if not match:
        raise ModelEyeError(
            f"first line {line.strip()[:80]!r} is not"
            " '# lynqor model eye: bit_ps=T bits=N step_ps=S seed=K corner=NAME'"
        )
    try:
        header = {
            "bit_ps": float(match["bit_ps"]),
            "bits": int(match["bits"]),
            "step_ps": float(match["step_ps"]),
            "seed": int(match["seed"]),
            "corner": match["corner"],
        }
    except ValueError as error:
        raise ModelEyeError(f"first line: {error}")
    if not (math.isfinite(header["bit_ps"]) and header["bit_ps"] > 0):
        raise ModelEyeError(f"first line: bit_ps={match['bit_ps']} is not a positive time")
    if not (math.isfinite(header["step_ps"]) and 0 < header["step_ps"] < header["bit_ps"]):
        raise ModelEyeError(f"first line: step_ps={match['step_ps']} is not a positive time below bit_ps")
    if header["bits"] < 1:
        raise ModelEyeError(f"first line: bits={match['bits']} is not a positive count")
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", header["corner"]):
        raise ModelEyeError(f"first line: corner={header['corner']!r} is not a corner name")
    for field in match["rest"].split():
        key, equals, value = field.partition("=")
        if not (equals and re.fullmatch(r"[A-Za-z_]\w*", key) and value) or key in header:
            raise ModelEyeError(f"first line: {field!r} is not a further key=value field")
        header[key] = value
    return header


def read_model_eye(path):
    """Header and the time, v_noisy and v_clean columns of the model's eye file, checked."""
    try:
        with open(path, encoding="utf-8") as handle:
            first = handle.readline()
            if not first:
                raise ModelEyeError(f"{path}: empty file")
            header = parse_header(first)
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", UserWarning)  # an empty body is reported below
                data = numpy.loadtxt(handle, comments=None, ndmin=2)
    except (OSError, UnicodeDecodeError) as error:
        raise ModelEyeError(f"cannot read {path}: {error}")
    except ValueError as error:
        raise ModelEyeError(f"{path}: garbled data (row n is file line n + 1): {error}")
    if len(data) < 2:
        raise ModelEyeError(f"{path}: {len(data)} samples")
    if data.shape[1] != 3:
        raise ModelEyeError(f"{path}: {data.shape[1]} columns, not 3 (time_s v_noisy v_clean)")
    if not numpy.all(numpy.isfinite(data)):
        row = int(numpy.argmax(~numpy.all(numpy.isfinite(data), axis=1)))
        raise ModelEyeError(f"{path}: non-finite value in data row {row + 1}")
    time, noisy, clean = data[:, 0], data[:, 1], data[:, 2]
    steps = numpy.diff(time)
    if numpy.any(steps <= 0):
        row = int(numpy.argmax(steps <= 0)) + 2
        raise ModelEyeError(f"{path}: time does not increase at data row {row} ({time[row - 1]:.9g} s)")
    step_s, bit_s = header["step_ps"] * 1e-12, header["bit_ps"] * 1e-12
    if abs(time[0]) > 0.5 * step_s:
        raise ModelEyeError(f"{path}: time starts at {time[0]:.9g} s, not 0")
    mean_step = (time[-1] - time[0]) / (len(time) - 1)
    if abs(mean_step - step_s) > 0.01 * step_s:
        raise ModelEyeError(
            f"{path}: the samples are {mean_step * 1e12:.6g} ps apart on average, the first line says"
            f" step_ps={header['step_ps']:g}"
        )
    if not (header["bits"] - 1) * bit_s <= time[-1] <= (header["bits"] + 1) * bit_s:
        raise ModelEyeError(
            f"{path}: the samples end at {time[-1] * 1e9:.6g} ns, the first line says bits={header['bits']}"
            f" of {header['bit_ps']:g} ps ({header['bits'] * bit_s * 1e9:.6g} ns)"
        )
    return header, time, noisy, clean


def log_erfc(x):
    """Natural log of erfc(x), elementwise, finite for every finite x: math.erfc below
    SERIES_FROM, above it erfc(x) = exp(-x^2) / (x sqrt(pi)) * sum_n (-1)^n (2n-1)!! / (2x^2)^n
    (Abramowitz and Stegun, Handbook of Mathematical Functions, 7.1.23), whose first omitted
    term at x = 10 is 1e-11 of the sum."""
    x = numpy.asarray(x, dtype=float)
    result = numpy.empty_like(x)
    small = x < SERIES_FROM
    result[small] = numpy.log([math.erfc(value) for value in x[small]])
    large = x[~small]
    term, series = numpy.ones_like(large), numpy.ones_like(large)
    for n in range(1, SERIES_TERMS):
        term = term * -(2 * n - 1) / (2 * large**2)
        series = series + term
    result[~small] = -(large**2) - numpy.log(large * math.sqrt(math.pi)) + numpy.log(series)
    return result


def log10_mean_error(distance, sigma):
    """log10 of the mean of 0.5 erfc(d / (sigma sqrt 2)) over the distances d, summed in logs."""
    logs = math.log(0.5) + log_erfc(numpy.asarray(distance, dtype=float) / (sigma * math.sqrt(2)))
    top = numpy.max(logs)
    return (top + math.log(numpy.sum(numpy.exp(logs - top))) - math.log(len(logs))) / math.log(10)


def bit_error_log10(sample, ones, sigma):
    """log10 of the bit-error estimate of the clean samples (ones: True for a 1 bit) with
    Gaussian noise of rms sigma, the threshold halfway between the lowest 1 and the highest 0."""
    sample, ones = numpy.asarray(sample, dtype=float), numpy.asarray(ones, dtype=bool)
    if ones.all() or not ones.any():
        raise ModelEyeError("the judged bits need both levels")
    threshold = 0.5 * (sample[ones].min() + sample[~ones].max())
    return log10_mean_error(numpy.where(ones, sample - threshold, threshold - sample), sigma)


def window_periods(time, bit_s, skip_s):
    """Whole pattern periods in the window from skip_s, as benches/eye.py counts them."""
    return int(math.floor((time[-1] - skip_s) / (PERIOD * bit_s) + 1e-9))


def judged_samples(time, value, bit_s, skip_s, result):
    """Samples of `value` at the latency and best phase of measure()'s result, one per judged
    bit, and each bit's place in the pattern, as benches/eye.py takes them."""
    step = bit_s / eye.STEPS
    latency = round(result["latency_ps"] * 1e-12 / step) * step
    offset = latency + round(result["phase_ps"] * 1e-12 / step) * step
    periods = window_periods(time, bit_s, skip_s)
    index = math.ceil((skip_s - offset) / bit_s - 1e-9) + numpy.arange(periods * PERIOD)
    return numpy.interp(index * bit_s + offset, time, value), index % PERIOD


def eye_opening(time, value, bit_s, skip_s, result):
    """Opening in V at the best phase of measure()'s result, checked against its opening_pct."""
    sample, position = judged_samples(time, value, bit_s, skip_s, result)
    ones = numpy.array(prbs7_bits())[position] == 1
    opening = sample[ones].min() - sample[~ones].max()
    scale = result["swing_mv"] * 1e-3
    if scale <= 0:
        periods = window_periods(time, bit_s, skip_s)
        start = numpy.searchsorted(time, skip_s, side="left")
        stop = numpy.searchsorted(time, skip_s + periods * PERIOD * bit_s, side="right")
        scale = numpy.ptp(value[start:stop])
    if not math.isclose(100 * opening / scale, result["opening_pct"], rel_tol=1e-9, abs_tol=1e-9):
        raise ModelEyeError(
            f"the samples give {100 * opening / scale:.6g} %, benches/eye.py {result['opening_pct']:.6g} %:"
            " model_eye.py no longer takes its samples as eye.py does"
        )
    return opening


def analyse(time, noisy, clean, bit_s, skip_s):
    """The figures of the module docstring, and the two measure() results."""
    periods = window_periods(time, bit_s, skip_s)
    if periods * PERIOD < MIN_BITS:
        needed = math.ceil(MIN_BITS / PERIOD)
        raise ModelEyeError(
            f"{max(periods, 0) * PERIOD} judged bits, fewer than {MIN_BITS}: the window from {skip_s * 1e9:g} ns"
            f" holds {max(periods, 0)} whole periods of {PERIOD} bits; {needed} periods need the file to hold"
            f" {math.ceil(skip_s / bit_s - 1e-9) + needed * PERIOD} bits"
        )
    try:
        noisy_eye = eye.measure(time, noisy, bit_s, skip_s)
        clean_eye = eye.measure(time, clean, bit_s, skip_s)
    except eye.EyeError as error:
        raise ModelEyeError(str(error))
    noisy_opening = eye_opening(time, noisy, bit_s, skip_s, noisy_eye)
    clean_opening = eye_opening(time, clean, bit_s, skip_s, clean_eye)
    sample, position = judged_samples(time, clean, bit_s, skip_s, clean_eye)
    noise = judged_samples(time, noisy, bit_s, skip_s, clean_eye)[0] - sample
    sigma = math.sqrt(numpy.mean(noise**2))
    if not sigma > 0:
        raise ModelEyeError("no noise: v_noisy equals v_clean at every sampling instant")
    ones = numpy.array(prbs7_bits())[position] == 1
    figures = {
        "opening_pct": noisy_eye["opening_pct"],
        "opening_mv": 1e3 * noisy_opening,
        "clean_opening_pct": clean_eye["opening_pct"],
        "swing_mv": clean_eye["swing_mv"],
        "noise_mv": 1e3 * sigma,
        "q": 0.5 * clean_opening / sigma,
        "ber_log10": bit_error_log10(sample, ones, sigma),
        "bits": len(sample),
    }
    return figures, noisy_eye, clean_eye


def plot(output, time, noisy, bit_s, skip_s, noisy_eye, figures, header):
    """Eye of v_noisy over two bit times from each judged bit's start, as a density of the
    traces: the share of the traces in each cell, a shade darker at each doubling, the darkest
    from 1/16 on, 600 x 400 px."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    latency = noisy_eye["latency_ps"] * 1e-12
    first = math.ceil((skip_s - latency) / bit_s - 1e-9)
    starts = (first + numpy.arange(figures["bits"])) * bit_s + latency
    starts = starts[starts + 2 * bit_s <= time[-1]]
    columns = 200
    span = (numpy.arange(columns) + 0.5) * 2 * bit_s / columns
    traces = numpy.interp(starts[:, None] + span[None, :], time, noisy)
    low, high = traces.min(), traces.max()
    margin = 0.05 * (high - low)
    rows = 120
    edges = numpy.linspace(low - margin, high + margin, rows + 1)
    density = numpy.stack([numpy.histogram(traces[:, column], edges)[0] for column in range(columns)], axis=1)
    share = density / len(starts)
    shade = numpy.full(share.shape, numpy.nan)
    hit = share > 0
    shade[hit] = numpy.clip(numpy.ceil(numpy.log2(share[hit]) + 12), 1, 8)

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    axes.imshow(
        shade, origin="lower", aspect="auto", interpolation="nearest", cmap=pyplot.get_cmap("Blues", 8),
        vmin=0.5, vmax=8.5, extent=(0, 2 * bit_s * 1e12, edges[0], edges[-1]),
    )
    for phase in (noisy_eye["phase_ps"], noisy_eye["phase_ps"] + bit_s * 1e12):
        axes.axvline(phase, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time after bit start (ps)")
    axes.set_ylabel("v(out), model with input noise (V)")
    axes.set_title(title(header, figures), fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    pyplot.close(figure)


def title(header, figures):
    return (
        f"model eye at o, {header['corner']}: {int(figures['bits'])} bits judged of {header['bits']}\n"
        f"{figures['opening_pct']:.1f} % open, noise {figures['noise_mv']:.2f} mV rms,"
        f" Q {figures['q']:.1f}, log10 BER {figures['ber_log10']:.1f}"
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description="long eye of the real-number model at o")
    parser.add_argument("--file", required=True, help="the model eye testbench's text file")
    parser.add_argument("--skip-ns", type=float, default=200, help="start of the judged window (default 200)")
    parser.add_argument("--png", help="eye plot to write, default the input's name with .png")
    arguments = parser.parse_args(argv)
    if not (math.isfinite(arguments.skip_ns) and arguments.skip_ns >= 0):
        print("model_eye.py: --skip-ns must be a time of 0 or more", file=sys.stderr)
        return 2
    path = pathlib.Path(arguments.file)
    output = pathlib.Path(arguments.png) if arguments.png else path.with_suffix(".png")
    if output.resolve() == path.resolve():
        print(f"model_eye.py: the plot would overwrite the input {path}", file=sys.stderr)
        return 2
    try:
        header, time, noisy, clean = read_model_eye(path)
        bit_s, skip_s = header["bit_ps"] * 1e-12, arguments.skip_ns * 1e-9
        figures, noisy_eye, _ = analyse(time, noisy, clean, bit_s, skip_s)
    except ModelEyeError as error:
        print(f"model_eye.py: {error}", file=sys.stderr)
        return 1
    try:
        plot(output, time, noisy, bit_s, skip_s, noisy_eye, figures, header)
    except (ImportError, OSError, ValueError) as error:
        print(f"model_eye.py: cannot write the plot {output}: {error}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        print(f"{name} = {number}" if name == "bits" else f"{name} = {number:.6g}")
    print(f"model_eye.py: wrote {output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
