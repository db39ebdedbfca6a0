"""Vertical eye opening at O from the waveform that ngspice's wrdata writes.

The measurement is defined in doc/datasheet.md, Measurement definitions, Eye. In short:
- pattern: PRBS7 of benches/prbs7.py, bit time --bit-ps (2000 ps);
- window: whole pattern periods from --skip-ns on;
- latency: the best correlation with the ideal pattern, in steps of T / 100;
- phase: the first of the 101 phases with the largest opening;
- opening: lowest 1 less highest 0; swing: last of the seven ones less last of the six zeros;
- opening_pct = 100 opening / swing (over the peak-to-peak swing when the eye is inverted).
Printed: opening_pct, swing_mv (S), phase_ps (best p), latency_ps (d).
"""

import argparse
import math
import os
import sys

import numpy

from prbs7 import PERIOD, prbs7_bits

STEPS = 100


class EyeError(Exception):
    pass


def read_wrdata(path, name="v(out)"):
    """Time and value columns of a wrdata file: pairs of columns (time, vector),
    an optional first line of vector names; the vector named `name` if the
    names are given, else the first."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise EyeError(f"cannot read {path}: {error}")
    body = [line for line in lines if line.strip()]
    if not body:
        raise EyeError(f"{path}: no data")
    names = None
    if body[0].split()[0].lower() == "time":
        names = body.pop(0).lower().split()
        if not body:
            raise EyeError(f"{path}: no data after the names")
    try:
        data = numpy.loadtxt(body, comments=None, ndmin=2)
    except ValueError:
        raise EyeError(f"{path}: {_first_garbled(lines)}")
    width = data.shape[1]
    if width < 2 or width % 2:
        raise EyeError(f"{path}: {width} columns, not pairs of time and value")
    column = 1
    if names is not None:
        if len(names) != width:
            raise EyeError(f"{path}: {len(names)} names in the first line for {width} columns")
        if name in names[1::2]:
            column = names.index(name)
    time, value = data[:, column - 1], data[:, column]
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise EyeError(f"{path}: non-finite values")
    if len(time) < 2 or numpy.any(numpy.diff(time) < 0):
        raise EyeError(f"{path}: time does not increase")
    return time, value


def _first_garbled(lines):
    width = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or (width is None and fields[0].lower() == "time"):
            continue
        try:
            [float(field) for field in fields]
        except ValueError:
            return f"garbled line {number}: {line.strip()[:60]!r}"
        if width is None:
            width = len(fields)
        elif len(fields) != width:
            return f"garbled line {number}: {len(fields)} columns, not {width}"
    return "garbled data"


def _longest_run_end(bits, level):
    best_length, best_end, length = 0, 0, 0
    for index, bit in enumerate(bits + bits):
        length = length + 1 if bit == level else 0
        if length > best_length and length <= len(bits):
            best_length, best_end = length, index % len(bits)
    return best_end


def _integral(time, value, at):
    """Integral from time[0] to each of `at` of the linear interpolation of value."""
    lengths = numpy.diff(time)
    slopes = numpy.divide(numpy.diff(value), lengths, out=numpy.zeros_like(lengths), where=lengths > 0)
    nodes = numpy.concatenate([[0.0], numpy.cumsum(0.5 * (value[:-1] + value[1:]) * lengths)])
    segment = numpy.clip(numpy.searchsorted(time, at, side="right") - 1, 0, len(lengths) - 1)
    elapsed = at - time[segment]
    return nodes[segment] + value[segment] * elapsed + 0.5 * slopes[segment] * elapsed**2


def measure(time, value, bit_s=2e-9, skip_s=150e-9):
    bits = numpy.array(prbs7_bits())
    step = bit_s / STEPS
    pattern_s = PERIOD * bit_s
    if time[0] > skip_s + 1e-6 * step:
        raise EyeError(f"the waveform starts at {time[0] * 1e9:g} ns, after the window start")
    periods = int(math.floor((time[-1] - skip_s) / pattern_s + 1e-9))
    if periods < 1:
        raise EyeError(
            f"the window from {skip_s * 1e9:g} ns to {time[-1] * 1e9:g} ns is shorter than one pattern period"
            f" ({pattern_s * 1e9:g} ns)"
        )
    window_end = skip_s + periods * pattern_s
    start = numpy.searchsorted(time, skip_s, side="left")
    stop = numpy.searchsorted(time, window_end, side="right")
    if stop - start < PERIOD:
        raise EyeError(f"only {stop - start} time points in the window")
    span = numpy.ptp(value[start:stop])
    if not span > 1e-6 * numpy.max(numpy.abs(value[start:stop])):
        raise EyeError("no usable swing: the waveform is flat in the window")
    longest_step = numpy.max(numpy.diff(time[max(start - 1, 0):stop + 1]))
    if longest_step > bit_s / 10:
        print(f"eye.py: warning: time steps up to {longest_step * 1e12:g} ps, coarse for {bit_s * 1e12:g} ps bits",
              file=sys.stderr)

    cells = PERIOD * STEPS
    integral = _integral(time, value - value[start], skip_s + step * numpy.arange(periods * cells + 1))
    folded = numpy.diff(integral).reshape(periods, cells).sum(axis=0)
    middles = skip_s + step * (numpy.arange(cells) + 0.5)
    bit_index = numpy.floor(middles / bit_s).astype(int) % PERIOD
    ideal = bits[bit_index].astype(float)
    folded -= folded.mean()
    ideal -= ideal.mean()
    correlation = numpy.fft.irfft(numpy.fft.rfft(folded) * numpy.conj(numpy.fft.rfft(ideal)), n=cells)
    delay_steps = int(numpy.argmax(correlation))
    latency = delay_steps * step
    coefficient = correlation[delay_steps] / math.sqrt(numpy.sum(folded**2) * numpy.sum(ideal**2))
    if coefficient < 0.2:
        print(f"eye.py: warning: the waveform hardly follows the pattern (correlation {coefficient:.3f})",
              file=sys.stderr)

    def bit_samples(phase_index):
        offset = latency + phase_index * step
        index = math.ceil((skip_s - offset) / bit_s - 1e-9) + numpy.arange(periods * PERIOD)
        return numpy.interp(index * bit_s + offset, time, value), index % PERIOD

    openings = numpy.empty(STEPS + 1)
    for phase_index in range(STEPS + 1):
        sample, position = bit_samples(phase_index)
        openings[phase_index] = sample[bits[position] == 1].min() - sample[bits[position] == 0].max()
    best = int(numpy.argmax(openings))
    sample, position = bit_samples(best)
    ones_end = _longest_run_end(list(bits), 1)
    zeros_end = _longest_run_end(list(bits), 0)
    swing = sample[position == ones_end].mean() - sample[position == zeros_end].mean()
    opening = openings[best]
    scale = swing if swing > 0 else span
    return {
        "opening_pct": 100 * opening / scale,
        "swing_mv": 1e3 * swing,
        "phase_ps": 1e12 * best * step,
        "latency_ps": 1e12 * latency,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="vertical eye opening at o")
    parser.add_argument("--file", help="wrdata output, default $SIGNOFF_DIR/eye.txt")
    parser.add_argument("--bit-ps", type=float, default=2000)
    parser.add_argument("--skip-ns", type=float, default=150)
    arguments = parser.parse_args(argv)
    path = arguments.file
    if path is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print("eye.py: give --file or set SIGNOFF_DIR", file=sys.stderr)
            return 2
        path = os.path.join(os.environ["SIGNOFF_DIR"], "eye.txt")
    if not arguments.bit_ps > 0 or not arguments.skip_ns >= 0:
        print("eye.py: the bit time must be positive and the skip not negative", file=sys.stderr)
        return 2
    try:
        time, value = read_wrdata(path)
        result = measure(time, value, arguments.bit_ps * 1e-12, arguments.skip_ns * 1e-9)
    except EyeError as error:
        print(f"eye.py: {error}", file=sys.stderr)
        return 1
    for name, number in result.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
