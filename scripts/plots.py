"""Datasheet plots from the curves that a sign-off run leaves in its spec folder.

Input, one folder a bench and corner (SPEC/BENCH/CORNER/), as ngspice's wrdata writes them
(pairs of columns: frequency, value):
- tz/CORNER/tz_0, tz_50u, tz_100u: |v(out)| and |v(z)| for 1 A of photocurrent (benches/tz.sp)
- zin/CORNER/zin_0, zin_50u, zin_100u: |Zin| at X (benches/zin.sp)
- noise/CORNER/noise_in: input noise current density, noise1 inoise_spectrum (benches/noise.sp)
- yr/CORNER/zyr_0, zyr_50u, zyr_100u: |Z(YR)|, |v(YR)| for 1 A of test current into YR (benches/yr.sp)
- eye/CORNER/eye.txt: v(out) of the PRBS7 transient (benches/eye.sp), and spec/values.csv

Output, 600 x 400 px PNGs of at most 60 kB each:
- tz_corners.png: |v(out)/i_pd| in dBOhm at 50 uA from the curve's first frequency (1 kHz) to
  4 GHz, one curve a corner, the -3 dB point against the 100 kHz value marked (the lock's
  definition of tz.bw_mhz: the first frequency above 100 kHz where the curve falls to its 100 kHz
  value over sqrt 2; linear interpolation in frequency between the two points around the
  crossing, as ngspice's meas does)
- zin.png: |Zin| at 0, 50 and 100 uA, each corner
- noise_density.png: input noise current density in pA/rtHz, each corner
- yr_impedance.png: |Z(YR)| at 0, 50 and 100 uA, one colour a corner and one line style a
  photocurrent, the limit of the row of yr.zyr_ohm as a horizontal line, and in the legend each
  corner's largest |Z(YR)| over the band (the largest sample, as ngspice's meas max reads it)
- eye_worst.png: scripts/eye_plot.py's eye at the corner with the lowest eye.opening_pct in the
  eye run's values.csv

Corners: those of the configuration (--config) in its order. A bench's curves must be there at
every corner where a row of that bench is judged (every corner for a row without a list); the
other corners of the configuration are drawn where their folders exist. Each plot's caption names
the run: "signoff run CONFIG" where the run folder holds report.json, else the signoff sim command
that makes those folders, and which cells were extracted (from the run folder's cells.spice).
A missing corner, file or vector, a garbled line or an unreadable configuration ends the script
with a message and exit status 1.
"""

import argparse
import contextlib
import io
import math
import pathlib
import sys
import tempfile
import textwrap

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

from signoff_run import RunError, corner_of, load_config, read_values  # noqa: E402

CURRENTS = [("0", "0 uA"), ("50u", "50 uA"), ("100u", "100 uA")]
REFERENCE_HZ = 100e3  # the lock reads the gain, and the bandwidth against it, at 100 kHz
SIZE_INCHES, DPI = (6, 4), 100
LARGEST_PNG = 60 * 1024
COLORS = ["tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange", "tab:brown"]
STYLES = ["-", "--", ":"]


PlotError = RunError


# --- inputs -----------------------------------------------------------------------------------

def required_corners(config, bench):
    """Corners where a row of this bench is judged, in the configuration's order."""
    wanted = set()
    for row in config["rows"]:
        if row["figure"].split(".")[0] == bench:
            wanted.update(row.get("corners", config["corners"]))
    unknown = wanted - set(config["corners"])
    if unknown:
        raise PlotError(f"rows of {bench} name corners that the configuration lacks: {sorted(unknown)}")
    return [corner for corner in config["corners"] if corner in wanted]


def bench_corners(spec, config, bench):
    """The corners to draw: every required one (else PlotError), then any other present."""
    required = required_corners(config, bench)
    if not required:
        raise PlotError(f"no row of the configuration judges bench {bench}")
    missing = [corner for corner in required if not (spec / bench / corner).is_dir()]
    if missing:
        raise PlotError(f"{spec / bench}: no run folder for corner {', '.join(missing)}")
    return [corner for corner in config["corners"] if (spec / bench / corner).is_dir()]


def read_curves(path, count):
    """Frequency and `count` value columns of a wrdata file (pairs of columns, one scale each)."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"cannot read {path}: {error}")
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path}: garbled line {number}: {line.strip()[:60]!r}")
        if len(values) != 2 * count:
            raise PlotError(f"{path}: line {number} has {len(values)} columns, not {2 * count}")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two points")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise PlotError(f"{path}: non-finite values")
    frequency = data[:, 0]
    for column in range(2, 2 * count, 2):
        if not numpy.allclose(data[:, column], frequency, rtol=1e-9, atol=0):
            raise PlotError(f"{path}: the vectors' frequency columns differ")
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise PlotError(f"{path}: frequency is not positive and increasing")
    return frequency, [data[:, column] for column in range(1, 2 * count, 2)]


def row_limit(config, figure, bound):
    """The `bound` ("max" or "min") of the one row that judges `figure`, for a limit line."""
    found = [row for row in config["rows"] if row["figure"] == figure and bound in row]
    if len(found) != 1:
        raise PlotError(f"{len(found)} rows of the configuration give a {bound} for {figure}, not one")
    try:
        limit = float(found[0][bound])
    except (TypeError, ValueError):
        raise PlotError(f"row {found[0]['name']}: {bound} {found[0][bound]!r} is not a number")
    if not math.isfinite(limit):
        raise PlotError(f"row {found[0]['name']}: {bound} {limit} is not finite")
    return limit


def worst_eye(values, config):
    """(corner, opening_pct) of the lowest eye opening among the rows that judge eye.opening_pct."""
    names = {row["name"] for row in config["rows"] if row["figure"] == "eye.opening_pct"}
    found = [(row["value"], corner_of(row["where"], config["corners"]))
             for row in values if row["row"] in names]
    if not found:
        raise PlotError("values.csv holds no eye.opening_pct row")
    value, corner = min(found, key=lambda pair: pair[0])
    return corner, value


def describe_run(spec, config, bench, corners):
    """Caption: the run that made spec/BENCH/CORNER and which cells were extracted."""
    config_name = _relative(config["path"])
    if (spec.parent / "report.json").is_file():
        run = f"signoff run {config_name}"
    else:
        run = f"signoff sim {config_name} {bench} --corner {','.join(corners)}"
    extracted = set()
    for corner in corners:
        cells = spec / bench / corner / "cells.spice"
        if not cells.is_file():
            raise PlotError(f"{cells}: missing")
        with open(cells) as handle:
            for line in handle:
                if line.startswith("* ") and line.rstrip().endswith(", extracted by Magic"):
                    extracted.add(line[2:].split(",")[0].strip())
    cells = ", ".join(sorted(extracted))
    return f"{run}; {cells + ' extracted, the rest schematic' if cells else 'schematic'}"


def _relative(path):
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# --- measures ---------------------------------------------------------------------------------

def at_frequency(frequency, value, at):
    """value at `at`, linear in log frequency between the two points around it."""
    if not frequency[0] <= at <= frequency[-1]:
        raise PlotError(f"the curve from {frequency[0]:g} to {frequency[-1]:g} Hz lacks {at:g} Hz")
    return float(numpy.interp(math.log(at), numpy.log(frequency), value))


def minus_3db(frequency, magnitude, reference_hz=REFERENCE_HZ):
    """First frequency above reference_hz where magnitude falls to its value there / sqrt(2)."""
    edge = at_frequency(frequency, magnitude, reference_hz) / math.sqrt(2)
    for index in range(1, len(frequency)):
        if frequency[index] <= reference_hz:
            continue
        if magnitude[index - 1] >= edge > magnitude[index]:
            share = (magnitude[index - 1] - edge) / (magnitude[index - 1] - magnitude[index])
            return float(frequency[index - 1] + share * (frequency[index] - frequency[index - 1]))
    raise PlotError(f"the curve does not fall 3 dB below its {_hz(reference_hz)} value")


def _hz(frequency):
    """100000.0 -> '100 kHz'."""
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if frequency >= scale:
            return f"{frequency / scale:.3g} {unit}"
    return f"{frequency:g} Hz"


def peak(frequency, value):
    """(largest value, its frequency) over the curve's samples."""
    index = int(numpy.argmax(value))
    return float(value[index]), float(frequency[index])


def density_pa(spectrum):
    """A/rtHz to pA/rtHz."""
    return numpy.asarray(spectrum) * 1e12


def integrated_na(frequency, spectrum):
    """Square root of the integral of spectrum^2 over frequency (trapezoids), in nA."""
    power = numpy.asarray(spectrum) ** 2
    return 1e9 * math.sqrt(float(numpy.sum(0.5 * (power[1:] + power[:-1]) * numpy.diff(frequency))))


# --- plots ------------------------------------------------------------------------------------

def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    return pyplot


def _figure(pyplot):
    return pyplot.subplots(figsize=SIZE_INCHES, dpi=DPI)


def _finish(figure, axes, title, caption, output):
    figure.suptitle(title, fontsize=10)
    axes.set_title(textwrap.fill(caption, 110), fontsize=7)
    axes.grid(which="major", alpha=0.3)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    # 16 levels a colour channel: the antialiased curves then compress to half the size
    figure.canvas.draw()
    pixels = numpy.asarray(figure.canvas.buffer_rgba()) // 16 * 17
    _pyplot().close(figure)
    from matplotlib import image

    image.imsave(output, pixels.astype(numpy.uint8), dpi=DPI, pil_kwargs={"optimize": True})
    size = output.stat().st_size
    if size > LARGEST_PNG:
        raise PlotError(f"{output}: {size} bytes, more than {LARGEST_PNG}")
    return size


def plot_tz(spec, config, output):
    corners = bench_corners(spec, config, "tz")
    pyplot = _pyplot()
    figure, axes = _figure(pyplot)
    found, first = {}, []
    for index, corner in enumerate(corners):
        frequency, (out, _) = read_curves(spec / "tz" / corner / "tz_50u", 2)
        bandwidth = minus_3db(frequency, out)
        at_edge = at_frequency(frequency, out, bandwidth)
        color = COLORS[index % len(COLORS)]
        axes.semilogx(frequency, 20 * numpy.log10(out), color=color,
                      label=f"{corner}: {bandwidth / 1e6:.0f} MHz")
        axes.plot([bandwidth], [20 * math.log10(at_edge)], "o", color=color, markersize=5)
        found[corner] = {"bw_mhz": bandwidth / 1e6,
                         "tz100k_dbohm": 20 * math.log10(at_frequency(frequency, out, REFERENCE_HZ))}
        first.append(frequency[0])
    axes.set_xlim(min(first), 4e9)
    axes.set_ylim(40, 75)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|v(out) / i_pd| (dBOhm)")
    axes.legend(title=f"-3 dB from {_hz(REFERENCE_HZ)} (dot)", fontsize=8, title_fontsize=8,
                loc="lower left")
    _finish(figure, axes, "Transimpedance to O at 50 uA, O loaded with 100 fF",
            describe_run(spec, config, "tz", corners), output)
    return found


def plot_zin(spec, config, output):
    corners = bench_corners(spec, config, "zin")
    pyplot = _pyplot()
    figure, axes = _figure(pyplot)
    found = {}
    for index, corner in enumerate(corners):
        for style, (suffix, label) in zip(STYLES, CURRENTS):
            frequency, (zin,) = read_curves(spec / "zin" / corner / f"zin_{suffix}", 1)
            axes.loglog(frequency, zin, style, color=COLORS[index % len(COLORS)], linewidth=1,
                        label=f"{corner}, {label}")
            found[(corner, label)] = float(numpy.max(zin))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Zin| at X (ohm)")
    axes.legend(fontsize=6.5, ncol=len(corners), loc="upper left")
    _finish(figure, axes, "Input impedance at X, photodiode capacitance and shunt removed",
            describe_run(spec, config, "zin", corners), output)
    return found


def plot_noise(spec, config, output):
    corners = bench_corners(spec, config, "noise")
    pyplot = _pyplot()
    figure, axes = _figure(pyplot)
    found = {}
    for index, corner in enumerate(corners):
        frequency, (spectrum,) = read_curves(spec / "noise" / corner / "noise_in", 1)
        total = integrated_na(frequency, spectrum)
        axes.semilogx(frequency, density_pa(spectrum), color=COLORS[index % len(COLORS)], label=corner)
        found[corner] = {"at_1mhz": float(density_pa(at_frequency(frequency, spectrum, 1e6))),
                         "at_100mhz": float(density_pa(at_frequency(frequency, spectrum, 100e6))),
                         "rms_na": total}
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylim(bottom=0)
    axes.set_ylabel("input noise current (pA/rtHz)")
    axes.legend(fontsize=8)
    _finish(figure, axes, "Input-referred noise current density, bench photodiode, 50 uA",
            describe_run(spec, config, "noise", corners), output)
    return found


def plot_yr(spec, config, output):
    from matplotlib.lines import Line2D
    from matplotlib.ticker import FuncFormatter, NullFormatter

    corners = bench_corners(spec, config, "yr")
    limit = row_limit(config, "yr.zyr_ohm", "max")
    pyplot = _pyplot()
    figure, axes = _figure(pyplot)
    found, peaks, first, last, lowest = {}, [], [], [], []
    for index, corner in enumerate(corners):
        color = COLORS[index % len(COLORS)]
        largest = None
        for style, (suffix, label) in zip(STYLES, CURRENTS):
            frequency, (zyr,) = read_curves(spec / "yr" / corner / f"zyr_{suffix}", 1)
            if numpy.any(zyr <= 0):
                raise PlotError(f"{spec / 'yr' / corner / f'zyr_{suffix}'}: |Z(YR)| not positive")
            axes.loglog(frequency, zyr, style, color=color, linewidth=1)
            value, where = peak(frequency, zyr)
            if largest is None or value > largest[0]:
                largest = (value, where, label)
            first.append(frequency[0])
            last.append(frequency[-1])
            lowest.append(float(numpy.min(zyr)))
        value, where, label = largest
        found[corner] = {"zyr_ohm": value, "at_hz": where, "current": label}
        peaks.append(Line2D([], [], color=color, label=f"{corner}: {value:.1f} ohm ({label}, {_hz(where)})"))
    keys = [Line2D([], [], color="black", linestyle=style, linewidth=1, label=label)
            for style, (_, label) in zip(STYLES, CURRENTS)]
    axes.axhline(limit, color="black", linewidth=1.5, alpha=0.6)
    keys.append(Line2D([], [], color="black", linewidth=1.5, alpha=0.6, label=f"limit {limit:g} ohm"))
    axes.set_xlim(min(first), max(last))
    # the limit line at 65 % of the log height, the legends above it
    bottom = min(min(lowest), limit) / 1.5
    top = max(bottom * (limit / bottom) ** (1 / 0.65), 1.5 * max(entry["zyr_ohm"] for entry in found.values()))
    axes.set_ylim(bottom, top)
    # plain 1-2-5 labels: the curves span less than two decades
    decades = range(math.floor(math.log10(bottom)), math.ceil(math.log10(top)) + 1)
    axes.set_yticks([step * 10.0 ** decade for decade in decades for step in (1, 2, 5)
                     if bottom <= step * 10.0 ** decade <= top])
    axes.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Z(YR)| (ohm)")
    axes.add_artist(axes.legend(handles=peaks, title="largest |Z(YR)| over the band", fontsize=6.5,
                                title_fontsize=7, loc="upper left"))
    axes.legend(handles=keys, fontsize=6.5, loc="upper right", ncol=2)
    _finish(figure, axes, "Impedance of the active return at YR, 0, 50 and 100 uA",
            describe_run(spec, config, "yr", corners), output)
    return found


def plot_eye(spec, config, output):
    import eye_plot

    corner, value = worst_eye(read_values(spec / "values.csv"), config)
    path = spec / "eye" / corner / "eye.txt"
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    pyplot = _pyplot()
    pyplot.close("all")
    with tempfile.TemporaryDirectory() as folder:
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            status = eye_plot.main(["--file", str(path), "--output", str(pathlib.Path(folder) / "eye.png")])
    if status != 0:
        raise PlotError(f"scripts/eye_plot.py failed on {path}")
    figure = pyplot.gcf()
    axes = figure.axes[0]
    title = axes.get_title()  # "eye at o: 92.2 % open, 205 mV swing"
    try:
        drawn = float(title.split(":")[1].split("%")[0])
    except (IndexError, ValueError):
        raise PlotError(f"scripts/eye_plot.py drew an unexpected title {title!r}")
    if abs(drawn - value) > 0.051:
        raise PlotError(f"{path} reads {drawn:.1f} % open, values.csv gives {value:g} % at {corner}")
    _finish(figure, axes, f"Eye at O at {corner}, the corner of the lowest opening; {title.split(': ')[1]}",
            describe_run(spec, config, "eye", [corner]), output)
    return {corner: {"opening_pct": value, "title": title}}


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run's spec folder")
    parser.add_argument("spec", nargs="?", default="build/signoff/lynqor/spec",
                        help="a run's spec folder (default build/signoff/lynqor/spec)")
    parser.add_argument("--eye-spec", help="the spec folder of the eye runs and their values.csv "
                        "(default: the same folder)")
    parser.add_argument("--config", default="signoff/lynqor.toml")
    parser.add_argument("--output", default="doc", help="folder for the PNGs (default doc)")
    parser.add_argument("--only", choices=["tz", "zin", "noise", "yr", "eye"], action="append",
                        help="draw only these plots (repeatable)")
    arguments = parser.parse_args(argv)
    spec = pathlib.Path(arguments.spec)
    eye_spec = pathlib.Path(arguments.eye_spec or arguments.spec)
    output = pathlib.Path(arguments.output)
    plots = [
        ("tz", lambda: plot_tz(spec, config, output / "tz_corners.png")),
        ("zin", lambda: plot_zin(spec, config, output / "zin.png")),
        ("noise", lambda: plot_noise(spec, config, output / "noise_density.png")),
        ("yr", lambda: plot_yr(spec, config, output / "yr_impedance.png")),
        ("eye", lambda: plot_eye(eye_spec, config, output / "eye_worst.png")),
    ]
    try:
        config = load_config(arguments.config)
        for folder in {spec, eye_spec}:
            if not folder.is_dir():
                raise PlotError(f"{folder}: no such folder")
        for name, draw in plots:
            if arguments.only and name not in arguments.only:
                continue
            for key, found in draw().items():
                print(f"plots.py: {name} {key}: {found}")
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
