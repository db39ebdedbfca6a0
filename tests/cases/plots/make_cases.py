"""Types out the synthetic inputs of tests/test_plots.py (run from the project root).

Known answers:
- tz_50u (the only tz file that scripts/plots.py reads), 20 points a decade from 1 kHz to 10 GHz,
  |v(z)| 1.25 times |v(out)|:
  tt: a single pole at 400 MHz, |v(out)| 2000 ohm at DC; the -3 dB point against the 100 kHz
  value is f_p * sqrt(1 + 2 (100 kHz / f_p)^2) = 400.00 MHz, the gain there 66.021 dBOhm.
  ss_hot: a pole at 250 MHz and a droop of 0.26 dB near 1 MHz (a pole at 1 MHz, a zero at
  1.03 MHz), 2000 ohm at DC; against the 100 kHz value (66.018 dBOhm) the -3 dB point is
  235.3 MHz (against the 10 MHz value it would be 250.2 MHz).
- zin at tt: 20 + 80 f / 100 MHz ohm (largest 100 ohm at 0 uA, half that at 50 and 100 uA);
  at ss_hot: 30 ohm flat at every current.
- noise_in at tt: 10 pA/rtHz flat from 1 to 300 MHz (sqrt(299 MHz) * 10 pA = 172.9 nA rms).
- values_*.csv: eye opening 93.0 % and 91.0 % at tt and ss_hot, and the other way round.
- values_garbled.csv: a value that is not a number; values_no_eye.csv: no eye row.
- no_eye: values.csv names ss_hot as the worst eye, and there is no eye waveform.
- yr: zyr_* at tt and ss_hot, 20 points a decade from 1 kHz to 282 MHz: 0.5 ohm in series with a
  parallel resonance R || L || C of Q 2 whose f0 is a sample, so the largest sample is 0.5 ohm + R,
  at f0 (10, 19.95 and 39.81 MHz at 0, 50 and 100 uA):
    tt:     20.0, 12.0 and 8.0 ohm at 0, 50 and 100 uA
    ss_hot: 8.0, 12.0 and 22.0 ohm at 0, 50 and 100 uA
  (the largest at 0 uA at tt and at 100 uA at ss_hot: both orders).
- missing_corner: tz and yr at tt only. garbled: tz at ss_hot has a line that is not numbers,
  and so has zyr_100u at ss_hot. missing_file: yr at ss_hot lacks zyr_50u.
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


def garble(path, index):
    lines = path.read_text().splitlines()
    lines[index] = lines[index][:20] + " 1.2e+03x 4.5e+08 7"
    path.write_text("\n".join(lines) + "\n")


def tz(spec, corner, pole, droop=None, garbled=False):
    frequency = 10 ** numpy.linspace(3, 10, 141)
    shape = 1 / numpy.sqrt(1 + (frequency / pole) ** 2)
    if droop:
        low, high = droop
        shape *= numpy.sqrt((1 + (frequency / high) ** 2) / (1 + (frequency / low) ** 2))
    folder = spec / "tz" / corner
    cells(folder, "tz")
    write(folder / "tz_50u", [frequency, 2000 * shape, frequency, 2500 * shape])
    if garbled:
        garble(folder / "tz_50u", 40)


YR_FREQUENCY = 10 ** (3 + numpy.arange(110) / 20)
YR_PEAKS = {"tt": [(20.0, 80), (12.0, 86), (8.0, 92)], "ss_hot": [(8.0, 80), (12.0, 86), (22.0, 92)]}


def yr(spec, corner, skip=None, garbled=None):
    folder = spec / "yr" / corner
    cells(folder, "yr")
    for current, (height, sample) in zip(("0", "50u", "100u"), YR_PEAKS[corner]):
        if current == skip:
            continue
        f0 = YR_FREQUENCY[sample]
        detune = YR_FREQUENCY / f0 - f0 / YR_FREQUENCY
        impedance = 0.5 + (height - 0.5) / (1 + 2j * detune)
        write(folder / f"zyr_{current}", [YR_FREQUENCY, numpy.abs(impedance)])
        if current == garbled:
            garble(folder / f"zyr_{current}", 60)


def main():
    frequency = 10 ** numpy.linspace(3, 8, 51)
    spec = HERE / "run" / "spec"
    tz(spec, "tt", 400e6)
    tz(spec, "ss_hot", 250e6, droop=(1e6, 1.03e6))
    yr(spec, "tt")
    yr(spec, "ss_hot")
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
    yr(HERE / "missing_corner" / "spec", "tt")
    tz(HERE / "garbled" / "spec", "tt", 400e6)
    tz(HERE / "garbled" / "spec", "ss_hot", 250e6, garbled=True)
    yr(HERE / "garbled" / "spec", "tt")
    yr(HERE / "garbled" / "spec", "ss_hot", garbled="100u")
    yr(HERE / "missing_file" / "spec", "tt")
    yr(HERE / "missing_file" / "spec", "ss_hot", skip="50u")


if __name__ == "__main__":
    main()
