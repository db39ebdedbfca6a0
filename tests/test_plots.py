import importlib.util
import math
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"
CONFIG = CASES / "config.toml"
SCRIPT = ROOT / "scripts" / "plots.py"

spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def run(*arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout, done.stderr


def single_pole(pole, points_a_decade=40, start=1e3):
    frequency = 10 ** numpy.arange(math.log10(start), 10 + 1e-9, 1 / points_a_decade)
    return frequency, 1e3 / numpy.sqrt(1 + (frequency / pole) ** 2)


def test_the_reference_is_100_khz_as_the_lock_reads_it():
    assert plots.REFERENCE_HZ == 100e3


@pytest.mark.parametrize("pole", [150e6, 400e6, 1.3e9])
def test_minus_3db_of_a_single_pole_within_1_percent(pole):
    frequency, magnitude = single_pole(pole)
    expected = pole * math.sqrt(1 + 2 * (100e3 / pole) ** 2)
    assert plots.minus_3db(frequency, magnitude) == pytest.approx(expected, rel=0.01)


def test_minus_3db_is_read_against_the_100_khz_value_below_a_droop():
    # 0.26 dB lower above 1 MHz (a pole at 1 MHz, a zero at 1.03 MHz), a pole at 250 MHz: the edge is
    # the 100 kHz value over sqrt 2, met at 235.35 MHz (the 10 MHz value would give 250.25 MHz)
    frequency, magnitude = single_pole(250e6)
    magnitude = magnitude * numpy.sqrt((1 + (frequency / 1.03e6) ** 2) / (1 + (frequency / 1e6) ** 2))
    assert plots.minus_3db(frequency, magnitude) == pytest.approx(235.35e6, rel=0.005)


def test_minus_3db_fails_on_a_curve_that_lacks_100_khz():
    frequency, magnitude = single_pole(400e6, start=1e6)
    with pytest.raises(plots.PlotError, match="lacks 100000 Hz"):
        plots.minus_3db(frequency, magnitude)


def test_minus_3db_is_the_falling_edge_after_a_peak():
    # second order, 500 MHz, damping 0.3: peaks near 450 MHz; the crossing is on the fall above it
    def response(frequency):
        s = 1j * frequency / 500e6
        return numpy.abs(1 / (s * s + 0.6 * s + 1))

    fine = 10 ** numpy.linspace(7, 10, 300001)
    edge = response(100e3) / math.sqrt(2)
    expected = fine[numpy.argmax((fine > 500e6) & (response(fine) < edge))]
    frequency = 10 ** numpy.linspace(3, 10, 281)
    assert plots.minus_3db(frequency, response(frequency)) == pytest.approx(expected, rel=0.01)


def test_minus_3db_fails_on_a_flat_curve():
    frequency = 10 ** numpy.linspace(3, 10, 141)
    with pytest.raises(plots.PlotError, match="100 kHz value"):
        plots.minus_3db(frequency, numpy.ones_like(frequency))


def test_tz_corners_from_the_synthetic_run(tmp_path):
    config = plots.load_config(CONFIG)
    found = plots.plot_tz(CASES / "run" / "spec", config, tmp_path / "tz.png")
    assert found["tt"]["bw_mhz"] == pytest.approx(400.00, rel=0.01)
    assert found["ss_hot"]["bw_mhz"] == pytest.approx(235.35, rel=0.01)  # 250.25 against 10 MHz
    assert found["tt"]["tz100k_dbohm"] == pytest.approx(20 * math.log10(2000 / math.sqrt(1 + (1 / 4000) ** 2)), abs=0.01)
    assert found["ss_hot"]["tz100k_dbohm"] == pytest.approx(66.018, abs=0.01)  # 65.760 at 10 MHz


def test_tz_draws_from_the_curves_first_frequency(tmp_path, monkeypatch):
    limits = []
    monkeypatch.setattr(plots, "_finish", lambda figure, axes, *rest: limits.append(axes.get_xlim()))
    plots.plot_tz(CASES / "run" / "spec", plots.load_config(CONFIG), tmp_path / "tz.png")
    assert limits[0] == pytest.approx((1e3, 4e9))


def test_zin_largest_per_corner_and_current(tmp_path):
    config = plots.load_config(CONFIG)
    found = plots.plot_zin(CASES / "run" / "spec", config, tmp_path / "zin.png")
    assert found[("tt", "0 uA")] == pytest.approx(100.0)
    assert found[("tt", "50 uA")] == pytest.approx(50.0)
    assert found[("tt", "100 uA")] == pytest.approx(50.0)
    assert found[("ss_hot", "0 uA")] == pytest.approx(30.0)


def test_noise_density_in_pa_and_its_integral(tmp_path):
    config = plots.load_config(CONFIG)
    found = plots.plot_noise(CASES / "run" / "spec", config, tmp_path / "noise.png")
    assert list(found) == ["tt"]  # the row is judged at tt alone, and ss_hot has no folder
    assert found["tt"]["at_1mhz"] == pytest.approx(10.0)
    assert found["tt"]["rms_na"] == pytest.approx(10e-12 * math.sqrt(299e6) * 1e9, rel=1e-6)


def test_yr_largest_impedance_per_corner_in_both_orders(tmp_path):
    # tt peaks highest at 0 uA, ss_hot at 100 uA; each peak a resonance of known height on a sample
    found = plots.plot_yr(CASES / "run" / "spec", plots.load_config(CONFIG), tmp_path / "yr.png")
    assert list(found) == ["tt", "ss_hot"]
    assert found["tt"]["zyr_ohm"] == pytest.approx(20.0, rel=0.01)
    assert found["tt"]["current"] == "0 uA"
    assert found["tt"]["at_hz"] == pytest.approx(10e6, rel=0.01)
    assert found["ss_hot"]["zyr_ohm"] == pytest.approx(22.0, rel=0.01)
    assert found["ss_hot"]["current"] == "100 uA"
    assert found["ss_hot"]["at_hz"] == pytest.approx(39.81e6, rel=0.01)


def test_yr_draws_the_limit_of_its_row_and_the_peaks_in_the_legend(tmp_path, monkeypatch):
    drawn = []
    monkeypatch.setattr(plots, "_finish", lambda figure, axes, *rest: drawn.append((axes, rest)))
    plots.plot_yr(CASES / "run" / "spec", plots.load_config(CONFIG), tmp_path / "yr.png")
    axes, (title, caption, _) = drawn[0]
    horizontal = [line for line in axes.get_lines() if len(set(line.get_ydata())) == 1]
    assert [line.get_ydata()[0] for line in horizontal] == [25.0]
    from matplotlib.legend import Legend

    legends = [child for child in axes.get_children() if isinstance(child, Legend)]
    labels = [text.get_text() for legend in legends for text in legend.get_texts()]
    assert labels[:2] == ["tt: 20.0 ohm (0 uA, 10 MHz)", "ss_hot: 22.0 ohm (100 uA, 39.8 MHz)"]
    assert labels[2:] == ["0 uA", "50 uA", "100 uA", "limit 25 ohm"]
    assert caption.startswith("signoff sim tests/cases/plots/config.toml yr --corner tt,ss_hot")
    assert axes.get_xscale() == "log" and axes.get_yscale() == "log"
    assert [axes.yaxis.get_major_formatter()(tick, 0) for tick in axes.get_yticks()] == \
        ["0.5", "1", "2", "5", "10", "20", "50", "100", "200"]


def test_yr_fails_without_a_limit_row(tmp_path):
    config = plots.load_config(CONFIG)
    # the row stays (so the corners are required) but gives no max
    config["rows"] = [{key: value for key, value in row.items() if row["figure"] != "yr.zyr_ohm" or key != "max"}
                      for row in config["rows"]]
    with pytest.raises(plots.PlotError, match="max for yr.zyr_ohm"):
        plots.plot_yr(CASES / "run" / "spec", config, tmp_path / "yr.png")
    assert not (tmp_path / "yr.png").exists()


@pytest.mark.parametrize("name, corner, value", [
    ("values_tt_better.csv", "ss_hot", 91.0),
    ("values_ss_hot_better.csv", "tt", 91.0),
])
def test_worst_eye_corner_in_both_orders(name, corner, value):
    config = plots.load_config(CONFIG)
    assert plots.worst_eye(plots.read_values(CASES / name), config) == (corner, value)


def test_worst_eye_fails_without_eye_rows():
    with pytest.raises(plots.PlotError):
        plots.worst_eye(plots.read_values(CASES / "values_no_eye.csv"), plots.load_config(CONFIG))


def test_values_with_a_garbled_value_fail():
    with pytest.raises(plots.PlotError):
        plots.read_values(CASES / "values_garbled.csv")


def test_the_pngs_are_small_and_600_by_400(tmp_path):
    code, _, error = run(CASES / "run" / "spec", "--config", CONFIG, "--output", tmp_path,
                         "--only", "tz", "--only", "zin", "--only", "noise", "--only", "yr")
    assert code == 0, error
    from matplotlib import image

    for name in ("tz_corners.png", "zin.png", "noise_density.png", "yr_impedance.png"):
        path = tmp_path / name
        assert path.stat().st_size < 60 * 1024
        assert image.imread(path).shape[:2] == (400, 600)


def test_the_caption_names_the_run():
    config = plots.load_config(CONFIG)
    text = plots.describe_run(CASES / "run" / "spec", config, "tz", ["tt", "ss_hot"])
    assert text.startswith("signoff sim tests/cases/plots/config.toml tz --corner tt,ss_hot")
    assert "lynqor_core extracted" in text


def test_a_missing_corner_fails(tmp_path):
    code, _, error = run(CASES / "missing_corner" / "spec", "--config", CONFIG, "--output", tmp_path, "--only", "tz")
    assert code == 1
    assert "ss_hot" in error
    assert not (tmp_path / "tz_corners.png").exists()


def test_a_garbled_line_fails(tmp_path):
    code, _, error = run(CASES / "garbled" / "spec", "--config", CONFIG, "--output", tmp_path, "--only", "tz")
    assert code == 1
    assert "garbled line 41" in error


def test_a_missing_eye_waveform_fails(tmp_path):
    # values.csv names ss_hot as the worst corner, and the case has no eye folder at all
    code, _, error = run(CASES / "no_eye" / "spec", "--config", CONFIG, "--output", tmp_path, "--only", "eye")
    assert code == 1
    assert "eye/ss_hot/eye.txt" in error


def test_a_missing_bench_folder_fails(tmp_path):
    code, _, error = run(CASES / "missing_corner" / "spec", "--config", CONFIG, "--output", tmp_path, "--only", "zin")
    assert code == 1


def test_yr_with_a_missing_corner_fails(tmp_path):
    code, _, error = run(CASES / "missing_corner" / "spec", "--config", CONFIG, "--output", tmp_path, "--only", "yr")
    assert code == 1
    assert "yr: no run folder for corner ss_hot" in error
    assert not (tmp_path / "yr_impedance.png").exists()


def test_yr_with_a_garbled_line_fails(tmp_path):
    code, _, error = run(CASES / "garbled" / "spec", "--config", CONFIG, "--output", tmp_path, "--only", "yr")
    assert code == 1
    assert "yr/ss_hot/zyr_100u: garbled line 61" in error
    assert not (tmp_path / "yr_impedance.png").exists()


def test_yr_with_a_missing_file_fails(tmp_path):
    code, _, error = run(CASES / "missing_file" / "spec", "--config", CONFIG, "--output", tmp_path, "--only", "yr")
    assert code == 1
    assert "yr/ss_hot/zyr_50u" in error
    assert not (tmp_path / "yr_impedance.png").exists()
