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


def single_pole(pole, points_a_decade=20):
    frequency = 10 ** numpy.linspace(6, 10, 4 * points_a_decade + 1)
    return frequency, 1e3 / numpy.sqrt(1 + (frequency / pole) ** 2)


@pytest.mark.parametrize("pole", [150e6, 400e6, 1.3e9])
def test_minus_3db_of_a_single_pole_within_1_percent(pole):
    frequency, magnitude = single_pole(pole)
    expected = pole * math.sqrt(1 + 2 * (10e6 / pole) ** 2)
    assert plots.minus_3db(frequency, magnitude) == pytest.approx(expected, rel=0.01)


def test_minus_3db_is_the_falling_edge_after_a_peak():
    # second order, 500 MHz, damping 0.3: peaks near 450 MHz; the crossing is on the fall above it
    def response(frequency):
        s = 1j * frequency / 500e6
        return numpy.abs(1 / (s * s + 0.6 * s + 1))

    fine = 10 ** numpy.linspace(7, 10, 300001)
    edge = response(10e6) / math.sqrt(2)
    expected = fine[numpy.argmax((fine > 500e6) & (response(fine) < edge))]
    frequency = 10 ** numpy.linspace(6, 10, 161)
    assert plots.minus_3db(frequency, response(frequency)) == pytest.approx(expected, rel=0.01)


def test_minus_3db_fails_on_a_flat_curve():
    frequency = 10 ** numpy.linspace(6, 10, 81)
    with pytest.raises(plots.PlotError):
        plots.minus_3db(frequency, numpy.ones_like(frequency))


def test_tz_corners_from_the_synthetic_run(tmp_path):
    config = plots.load_config(CONFIG)
    found = plots.plot_tz(CASES / "run" / "spec", config, tmp_path / "tz.png")
    assert found["tt"]["bw_mhz"] == pytest.approx(400.25, rel=0.01)
    assert found["ss_hot"]["bw_mhz"] == pytest.approx(250.40, rel=0.01)
    assert found["tt"]["tz10_dbohm"] == pytest.approx(20 * math.log10(2000 / math.sqrt(1 + (1 / 40) ** 2)), abs=0.01)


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
                         "--only", "tz", "--only", "zin", "--only", "noise")
    assert code == 0, error
    from matplotlib import image

    for name in ("tz_corners.png", "zin.png", "noise_density.png"):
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
