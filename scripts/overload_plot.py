import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import burst  # noqa: E402
import overload  # noqa: E402
from eye import EyeError  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="o through the overload bursts as a png")
    parser.add_argument("--dir", help="folder of overload_UA.txt, default $SIGNOFF_DIR")
    parser.add_argument("--output", required=True, help="png to write")
    parser.add_argument("--title", default="")
    parser.add_argument("--amplitudes-ua", type=float, nargs="+", default=[300, 1000])
    arguments = parser.parse_args(argv)
    try:
        import matplotlib

        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        print("overload_plot.py: matplotlib is not installed (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("overload_plot.py: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        waves = overload.read_waves(folder, arguments.amplitudes_ua)
    except EyeError as error:
        print(f"overload_plot.py: {error}", file=sys.stderr)
        return 1
    bit_ns = burst.BIT_PS * 1e-3
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    axes.axvspan(burst.BURST_START * bit_ns, burst.BURST_END * bit_ns, color="tab:orange", alpha=0.12, label="burst")
    for amplitude in sorted(waves, reverse=True):
        time, value = waves[amplitude]
        axes.plot(time * 1e9, value, linewidth=0.6, label=f"{amplitude:g} uA")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("v(out) (V)")
    axes.set_title(arguments.title or "o through a 50-bit burst in the 0 to 100 uA stream")
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output, pil_kwargs={"optimize": True})
    print(f"overload_plot.py: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
