"""Types out the synthetic inputs of tests/test_plots.py (run from the project root).

Known answers:
- tz_50u (the only tz file that scripts/plots.py reads) at tt and ss_hot: single poles at 400 and 250 MHz, |v(out)| 2000 ohm and |v(z)| 2500 ohm
  at DC, 20 points a decade from 1 MHz to 10 GHz; the -3 dB point against the 10 MHz value is
  f_p * sqrt(1 + 2 (10 MHz / f_p)^2): 400.25 and 250.40 MHz.
- zin at tt: 20 + 80 f / 100 MHz ohm (largest 100 ohm at 0 uA, half that at 50 and 100 uA);
  at ss_hot: 30 ohm flat at every current.
- noise_in at tt: 10 pA/rtHz flat from 1 to 300 MHz (sqrt(299 MHz) * 10 pA = 172.9 nA rms).
- values_*.csv: eye opening 93.0 % and 91.0 % at tt and ss_hot, and the other way round.
- values_garbled.csv: a value that is not a number; values_no_eye.csv: no eye row.
- no_eye: values.csv names ss_hot as the worst eye, and there is no eye waveform.
- missing_corner: tz at tt only. garbled: tz at ss_hot has a line that is not numbers.
"""

import pathlib

import numpy

HERE = pathlib.Path(__file__).resolve().parent
CELLS = "* The cells of bench {bench}\n* lynqor_core, extracted by Magic\n.subckt lynqor_core a b\n.ends\n"


def write(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        for row in numpy.column_stack(columns):
            handle.write("".join(f" {value:.10e} " for value in row) + "\n")


def cells(folder, bench):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(CELLS.format(bench=bench))


def tz(spec, corner, pole, garbled=False):
    frequency = 10 ** numpy.linspace(6, 10, 81)
    shape = 1 / numpy.sqrt(1 + (frequency / pole) ** 2)
    folder = spec / "tz" / corner
    cells(folder, "tz")
    write(folder / "tz_50u", [frequency, 2000 * shape, frequency, 2500 * shape])
    if garbled:
        path = folder / "tz_50u"
        lines = path.read_text().splitlines()
        lines[40] = lines[40][:20] + " 1.2e+03x 4.5e+08 7"
        path.write_text("\n".join(lines) + "\n")


def main():
    frequency = 10 ** numpy.linspace(3, 8, 51)
    spec = HERE / "run" / "spec"
    tz(spec, "tt", 400e6)
    tz(spec, "ss_hot", 250e6)
    for corner, curves in (("tt", [20 + 80 * frequency / 1e8, 10 + 40 * frequency / 1e8, 10 + 40 * frequency / 1e8]),
                           ("ss_hot", [30 + 0 * frequency] * 3)):
        cells(spec / "zin" / corner, "zin")
        for current, curve in zip(("0", "50u", "100u"), curves):
            write(spec / "zin" / corner / f"zin_{current}", [frequency, curve])
    noise_frequency = numpy.linspace(1e6, 3e8, 60)
    cells(spec / "noise" / "tt", "noise")
    write(spec / "noise" / "tt" / "noise_in", [noise_frequency, 10e-12 + 0 * noise_frequency])
    for name, tt, ss_hot in (("values_tt_better.csv", 93.0, 91.0), ("values_ss_hot_better.csv", 91.0, 93.0)):
        (HERE / name).write_text("row,where,value,unit,netlist\n"
                                 f"eye_opening,tt,{tt},%,schematic\neye_opening,ss_hot,{ss_hot},%,schematic\n")
    (HERE / "values_garbled.csv").write_text("row,where,value,unit,netlist\neye_opening,tt,9x3.0,%,schematic\n")
    (HERE / "values_no_eye.csv").write_text("row,where,value,unit,netlist\nbandwidth,tt,400,MHz,schematic\n")
    (HERE / "no_eye" / "spec").mkdir(parents=True, exist_ok=True)
    (HERE / "no_eye" / "spec" / "values.csv").write_text((HERE / "values_tt_better.csv").read_text())
    tz(HERE / "missing_corner" / "spec", "tt", 400e6)
    tz(HERE / "garbled" / "spec", "tt", 400e6)
    tz(HERE / "garbled" / "spec", "ss_hot", 250e6, garbled=True)


if __name__ == "__main__":
    main()
