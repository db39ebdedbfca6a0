import argparse
import math
import os
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import eye  # noqa: E402
from prbs7 import PERIOD  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="eye diagram at o as a png")
    parser.add_argument("--file", help="wrdata output, default $SIGNOFF_DIR/eye.txt")
    parser.add_argument("--output", help="png to write, default eye.png beside the input")
    parser.add_argument("--bit-ps", type=float, default=2000)
    parser.add_argument("--skip-ns", type=float, default=150)
    arguments = parser.parse_args(argv)
    try:
        import matplotlib

        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        print("eye_plot.py: matplotlib is not installed (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1
    path = arguments.file
    if path is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print("eye_plot.py: give --file or set SIGNOFF_DIR", file=sys.stderr)
            return 2
        path = os.path.join(os.environ["SIGNOFF_DIR"], "eye.txt")
    output = arguments.output or os.path.join(os.path.dirname(os.path.abspath(path)), "eye.png")
    bit_s, skip_s = arguments.bit_ps * 1e-12, arguments.skip_ns * 1e-9
    try:
        time, value = eye.read_wrdata(path)
        result = eye.measure(time, value, bit_s, skip_s)
    except eye.EyeError as error:
        print(f"eye_plot.py: {error}", file=sys.stderr)
        return 1

    latency = result["latency_ps"] * 1e-12
    periods = int(math.floor((time[-1] - skip_s) / (PERIOD * bit_s) + 1e-9))
    first = math.ceil((skip_s - latency) / bit_s - 1e-9)
    starts = (first + numpy.arange(periods * PERIOD)) * bit_s + latency
    starts = starts[starts + 2 * bit_s <= time[-1]]
    span = numpy.linspace(0, 2 * bit_s, 401)
    traces = numpy.interp(starts[:, None] + span[None, :], time, value)

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    axes.plot(span * 1e12, traces.T, color="tab:blue", linewidth=0.6, alpha=0.35)
    for phase in (result["phase_ps"], result["phase_ps"] + arguments.bit_ps):
        axes.axvline(phase, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlim(0, 2 * arguments.bit_ps)
    axes.set_xlabel("time after bit start (ps)")
    axes.set_ylabel("v(out) (V)")
    axes.set_title(f"eye at o: {result['opening_pct']:.1f} % open, {result['swing_mv']:.0f} mV swing")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"eye_plot.py: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
