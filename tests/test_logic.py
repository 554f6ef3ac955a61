# ----------------------------------------------------------------------------
# test_logic.py    Pump table, fit measurements and logic bench figures
# ----------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from tools import calibration, gain_table, gain_table_svh, measure, qvco_search, spicerun

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


fit = load("fit")
logic = load("logic")


# ----------------------------------------------------------------------------
# Pump table in the RTL
# ----------------------------------------------------------------------------

def test_gain_table_committed_equals_generated():
    assert (ROOT / "rtl" / "gain_table.svh").read_text() == gain_table_svh.text()


def svh_code(text, difference):
    for bound, code in re.findall(r"difference >= 13'd(\d+)\)\s+pump_code = 4'd(\d+);", text):
        if difference >= int(bound):
            return int(code)
    return int(re.search(r"else\s+pump_code = 4'd(\d+);", text).group(1))


def test_gain_table_matches_python_table():
    text = gain_table_svh.text()
    for difference in range(0, 400):
        assert svh_code(text, difference) == gain_table.pump_code(difference)


def test_gain_table_known_codes():
    # a difference of SCALE / (8 + code) sits in the middle of that code's range
    text = gain_table_svh.text()
    for code in (0, 8, 14):
        assert svh_code(text, round(gain_table.SCALE / (8 + code))) == code
    assert svh_code(text, 4000) == 0
    assert svh_code(text, 0) == 15


# ----------------------------------------------------------------------------
# Fit measurements
# ----------------------------------------------------------------------------

def result(t, ip, inn):
    return spicerun.Result({"ip": (t, ip), "in": (t, inn)}, t.size, 0.0)


def test_swing_is_half_the_differential_peak_to_peak():
    t = np.arange(0, 4e-9, 1e-12)
    wave = 0.3 * np.sin(2 * np.pi * 5e9 * t)
    assert qvco_search.swing(result(t, 0.6 + wave / 2, 0.6 - wave / 2), (1e-9, 4e-9)) == \
        pytest.approx(0.3, rel=1e-3)


def test_swing_empty_window_fails():
    t = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        qvco_search.swing(result(t, t * 0, t * 0), (5e-9, 6e-9))


def square(frequency, vdd, stop=16e-9, step=2e-12):
    t = np.arange(0, stop, step)
    return t, np.where(np.sin(2 * np.pi * frequency * t) > 0, vdd, 0.0)


def test_search_count_reads_the_half_rate_clock():
    # the /2 output of a 5.12 GHz core counts the target
    t, clock = square(2.56e9, 1.2, stop=12e-9, step=1e-12)
    assert qvco_search.count(t, clock, 1.2, (6e-9, 12e-9)) == pytest.approx(1024, rel=2e-3)


def test_search_count_zero_when_standing():
    t = np.arange(0, 12e-9, 2e-12)
    assert qvco_search.count(t, t * 0 + 1.2, 1.2, (6e-9, 12e-9)) == 0.0


def test_divided_frequency_counts_32_input_cycles():
    t, div = square(320e6, 1.2)
    assert fit.divided_frequency(t, div, 1.2) == pytest.approx(10.24e9, rel=2e-3)


def test_divided_frequency_zero_when_standing():
    t = np.arange(0, 16e-9, 2e-12)
    assert fit.divided_frequency(t, t * 0 + 1.2, 1.2) == 0.0


def test_divided_frequency_garbled_fails():
    t, div = square(320e6, 1.2)
    div[5000] = np.nan
    with pytest.raises(measure.MeasureError):
        fit.divided_frequency(t, div, 1.2)


TAPS = (0.33, 0.60, 0.87)


def tuning(v):
    return 5.15e9 - 280e6 * (v - 0.60) - 150e6 * (v - 0.60) ** 2


def test_taps_carry_each_point_along_its_parabola():
    levels = (0.345, 0.612, 0.880)
    found = fit.at_taps(levels, [tuning(v) for v in levels], TAPS)
    assert found == pytest.approx([tuning(v) for v in TAPS], abs=1.0)


def test_taps_keep_points_that_sit_on_them():
    freqs = [5.23e9, 5.15e9, 5.08e9]
    assert fit.at_taps(TAPS, freqs, TAPS) == pytest.approx(freqs, abs=1.0)


def test_taps_move_against_a_negative_slope():
    # 10 mV above every tap reads low, so the taps lie higher
    levels = [tap + 0.01 for tap in TAPS]
    found = fit.at_taps(levels, [tuning(v) for v in levels], TAPS)
    assert np.all(found > np.array([tuning(v) for v in levels]))


@pytest.mark.parametrize("levels, freqs", [
    ((0.87, 0.60, 0.33), (5.08e9, 5.15e9, 5.23e9)),      # levels fall
    ((0.40, 0.60, 0.87), (5.20e9, 5.15e9, 5.08e9)),      # 70 mV off the low tap
    ((0.33, np.nan, 0.87), (5.23e9, 5.15e9, 5.08e9)),
    ((0.33, 0.60), (5.23e9, 5.15e9)),
])
def test_taps_refuse_bad_points(levels, freqs):
    with pytest.raises(measure.MeasureError):
        fit.at_taps(levels, freqs, TAPS)


def test_write_fit_slots_and_header(tmp_path):
    table = np.arange(24, dtype=float).reshape(8, 3) + 5000.125
    fit.write_fit(tmp_path / "f.svh", "ss", 2, 10173.4, table)
    lines = (tmp_path / "f.svh").read_text().splitlines()
    assert lines[1] == "// qvco_fit_ss.svh    Generated by make fit (bench/fit.py), do not edit"
    assert "fit_start_code[1]  = 2;" in lines
    assert "fit_free_mhz[1]    = 10173.40;" in lines
    assert "fit_band_mhz[1][7][2] = 5023.12;" in lines
    assert "fit_band_mhz[1][0][0] = 5000.12;" in lines


def test_committed_fits_fill_every_slot():
    for index, corner in enumerate(fit.CORNERS):
        text = (ROOT / "tb" / "fit" / f"qvco_fit_{corner}.svh").read_text()
        assert "Generated by make fit" in text.splitlines()[1]
        assert len(re.findall(rf"fit_band_mhz\[{index}\]\[\d\]\[\d\] = \d+\.\d\d;", text)) == 24
        assert re.search(rf"fit_start_code\[{index}\]\s+= \d;", text)


# ----------------------------------------------------------------------------
# Logic bench figures
# ----------------------------------------------------------------------------

GOOD = "case reset                      tt  pass\nunknown_outputs = 0\nfailures = 3\n"


def test_figures_read():
    assert logic.figures(GOOD) == {"failures": 3, "unknown_outputs": 0}


@pytest.mark.parametrize("log", [
    GOOD.replace("failures = 3\n", ""),
    GOOD + "failures = 0\n",
    GOOD.replace("failures = 3", "failures = x"),
    GOOD.replace("case reset                      tt  pass\n", ""),
    "",
])
def test_figures_missing_or_garbled_fail(log):
    with pytest.raises(SystemExit):
        logic.figures(log)


def test_compile_failure_exits_non_zero(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin $display(\"x\") end\nendmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    monkeypatch.setattr(logic, "SOURCES", [str(broken)])
    with pytest.raises(SystemExit) as stop:
        logic.main()
    assert stop.value.code != 0


# ----------------------------------------------------------------------------
# Codes for the bench to compare
# ----------------------------------------------------------------------------

def codes_file(folder, corner, band=2):
    codes = calibration.Codes(corner, 1, 4, band, 9)
    (folder / f"codes_{corner}.toml").write_text(calibration.text(codes))


def test_codes_include_holds_every_corner(tmp_path, monkeypatch):
    for corner in logic.CORNERS:
        codes_file(tmp_path, corner, band=logic.CORNERS.index(corner) + 2)
    monkeypatch.setattr(calibration, "FOLDER", tmp_path)
    logic.codes_include(tmp_path)
    lines = (tmp_path / "codes.svh").read_text().splitlines()
    assert "file_band[0] = 2;" in lines and "file_band[2] = 4;" in lines
    assert "file_start[1] = 1;" in lines and "file_bias[1] = 4;" in lines
    assert "file_pump[2] = 9;" in lines


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_codes_include_fails_without_good_files(tmp_path, monkeypatch, damage):
    for corner in logic.CORNERS:
        codes_file(tmp_path, corner)
    if damage == "missing":
        (tmp_path / "codes_ss.toml").unlink()
    else:
        path = tmp_path / "codes_ff.toml"
        path.write_text(path.read_text().replace("pump   = 9", "pump   = nine"))
    monkeypatch.setattr(calibration, "FOLDER", tmp_path)
    with pytest.raises(SystemExit):
        logic.codes_include(tmp_path)
