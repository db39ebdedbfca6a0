"""Overload figures at O from the waveforms that benches/overload.sp writes, one a burst amplitude.

The stimulus is benches/burst.py: the 0 to 100 uA PRBS7 stream, 2000 ps a bit, with bits 32 to 81
at 0 to I. Bit k starts at k T; a bit sampled at phase p is the waveform at k T + p.
- stream: bits 8 to 29, before the burst. Its phase p0 is the first of the phases 0 to 2 T in
  steps of T / 100 with the largest opening (lowest one less highest zero); its settled levels
  are the mean of its ones and of its zeros at p0, and its swing their difference. A stream
  whose eye is shut, or whose ones lie below its zeros, gives no figure.
- burst eye, for each I: the bits of the burst but its first two, at the phases p0 - T / 2 to
  p0 + T / 2 in steps of T / 100; open when the best opening is above zero.
- burst_open_ua: the largest I of the list, the stream's own 100 uA first, such that the eye
  stays open at it and at every smaller I of the list.
- recovery, after the burst at --recovery-ua: each bit from the burst's end on, sampled at p0,
  against the settled level of its value; recovery_bits counts the bits from the burst's end to
  the last that lies more than 10 % of the swing away, and needs at least --confirm bits within
  10 % after it, else it is undecided and gives no figure.
Printed: burst_eye_mv_UA for each I, burst_open_ua, stream_swing_mv, stream_phase_ps,
recovery_bits, recovery_ns.
"""

import argparse
import os
import sys

import numpy

import burst
from eye import EyeError, read_wrdata

STEPS = 100
AMPLITUDES_UA = (200, 300, 500, 1000)
TOLERANCE = 0.1


class OverloadError(Exception):
    pass


def _samples(time, value, indices, phase_s, bit_s):
    at = numpy.asarray(indices) * bit_s + phase_s
    if at.min() < time[0] or at.max() > time[-1]:
        raise OverloadError(
            f"a sample at {at.max() * 1e9:g} ns lies outside the waveform ({time[0] * 1e9:g} to {time[-1] * 1e9:g} ns)"
        )
    return numpy.interp(at, time, value)


def _openings(time, value, indices, phases_s, bit_s):
    labels = numpy.array([burst.bit(k) for k in indices])
    if labels.all() or not labels.any():
        raise OverloadError("the judged bits hold only one level")
    result = numpy.empty(len(phases_s))
    for number, phase in enumerate(phases_s):
        sample = _samples(time, value, indices, phase, bit_s)
        result[number] = sample[labels == 1].min() - sample[labels == 0].max()
    return result


def stream(time, value, bit_s):
    """Phase, one-level and zero-level of the undisturbed stream before the burst."""
    indices = numpy.arange(burst.STREAM_FIRST, burst.STREAM_LAST + 1)
    phases = bit_s / STEPS * numpy.arange(2 * STEPS + 1)
    openings = _openings(time, value, indices, phases, bit_s)
    best = int(numpy.argmax(openings))
    if not openings[best] > 0:
        raise OverloadError(f"the stream before the burst has no open eye (best {openings[best] * 1e3:.3g} mV)")
    labels = numpy.array([burst.bit(k) for k in indices])
    sample = _samples(time, value, indices, phases[best], bit_s)
    one, zero = sample[labels == 1].mean(), sample[labels == 0].mean()
    return phases[best], one, zero


def burst_eye(time, value, phase_s, bit_s):
    """Best opening inside the burst, its first two bits skipped, within half a bit of phase_s."""
    indices = numpy.arange(burst.BURST_START + 2, burst.BURST_END)
    phases = phase_s + bit_s / STEPS * (numpy.arange(STEPS + 1) - STEPS // 2)
    return float(numpy.max(_openings(time, value, indices, phases, bit_s)))


def recovery(time, value, phase_s, one, zero, bit_s, confirm):
    """Bits from the burst's end to the last bit more than TOLERANCE of the swing off its level."""
    swing = one - zero
    last = int(numpy.floor((time[-1] - phase_s) / bit_s + 1e-9))
    indices = numpy.arange(burst.BURST_END, min(last, burst.TOTAL_BITS - 1) + 1)
    if len(indices) == 0:
        raise OverloadError("the waveform ends before the first bit after the burst")
    labels = numpy.array([burst.bit(k) for k in indices])
    sample = _samples(time, value, indices, phase_s, bit_s)
    error = numpy.abs(sample - numpy.where(labels == 1, one, zero)) / swing
    outside = numpy.flatnonzero(error > TOLERANCE)
    count = int(outside[-1]) + 1 if len(outside) else 0
    if len(indices) - count < confirm:
        raise OverloadError(
            f"undecided: bit {count} after the burst is still outside {100 * TOLERANCE:g} % and only"
            f" {len(indices) - count} bits follow (at least {confirm} needed)"
        )
    return count


def read_waves(folder, amplitudes_ua):
    """{amplitude: (time, v(out))} from the overload_UA.txt files that benches/overload.sp writes."""
    return {a: read_wrdata(os.path.join(folder, f"overload_{a:g}.txt")) for a in amplitudes_ua}


def measure(waves, recovery_ua=1000, confirm=20, bit_s=burst.BIT_PS * 1e-12):
    """waves: {amplitude in uA: (time, value)}. Figures as a dict, in print order."""
    if recovery_ua not in waves:
        raise OverloadError(f"no waveform for the recovery amplitude {recovery_ua:g} uA")
    base = stream(*waves[recovery_ua], bit_s)
    figures = {}
    open_ua = burst.STREAM_UA
    still_open = True
    for amplitude in sorted(waves):
        time, value = waves[amplitude]
        phase, one, zero = stream(time, value, bit_s)
        opening = burst_eye(time, value, phase, bit_s)
        figures[f"burst_eye_mv_{amplitude:g}ua"] = 1e3 * opening
        still_open = still_open and opening > 0
        if still_open:
            open_ua = amplitude
    phase, one, zero = base
    figures["burst_open_ua"] = open_ua
    figures["stream_swing_mv"] = 1e3 * (one - zero)
    figures["stream_phase_ps"] = 1e12 * phase
    count = recovery(*waves[recovery_ua], phase, one, zero, bit_s, confirm)
    figures["recovery_bits"] = count
    figures["recovery_ns"] = count * bit_s * 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="overload figures at o")
    parser.add_argument("--dir", help="folder of overload_UA.txt, default $SIGNOFF_DIR")
    parser.add_argument("--amplitudes-ua", type=float, nargs="+", default=list(AMPLITUDES_UA))
    parser.add_argument("--recovery-ua", type=float, default=1000)
    parser.add_argument("--confirm", type=int, default=20, help="bits within tolerance after the recovery")
    arguments = parser.parse_args(argv)
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("overload.py: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    amplitudes = arguments.amplitudes_ua
    if (
        len(set(amplitudes)) != len(amplitudes)
        or min(amplitudes) <= burst.STREAM_UA
        or arguments.recovery_ua not in amplitudes
        or arguments.confirm < 1
    ):
        print("overload.py: amplitudes must be distinct, above the stream's 100 uA, and hold the recovery"
              " amplitude; --confirm at least 1", file=sys.stderr)
        return 2
    try:
        figures = measure(read_waves(folder, amplitudes), arguments.recovery_ua, arguments.confirm)
    except (EyeError, OverloadError) as error:
        print(f"overload.py: {error}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
