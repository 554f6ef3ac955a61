# ----------------------------------------------------------------------------
# test_lock_on_band.py    Lock voltage of a whole-PLL run from the tuning table
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model.gainset import Tuning
from tools import pll_deck, spicerun


def curved_band(band=2):
    # -150 MHz/V at 0.3 V, -250 MHz/V at 0.9 V; 5.12 GHz near 0.73 V
    control = np.array([0.30, 0.45, 0.60, 0.75, 0.90])
    return Tuning(band, control, curve(control))


def curve(v):
    return 5.2e9 - 150e6 * (v - 0.3) - 83.33e6 * (v - 0.3) ** 2


def test_lock_on_the_tabled_curve():
    band = curved_band()
    lock = pll_deck.lock_on_band(band, 0.6, curve(0.6), 1.2)
    assert curve(lock) == pytest.approx(pll_deck.F_TARGET, abs=1e3)


@pytest.mark.parametrize("level", [0.45, 0.85])
def test_lock_from_either_side(level):
    band = curved_band()
    lock = pll_deck.lock_on_band(band, level, curve(level), 1.2)
    assert lock == pytest.approx(band.control_at(pll_deck.F_TARGET), abs=1e-6)


@pytest.mark.parametrize("shift, sign", [(-10e6, -1), (10e6, 1)])
def test_a_shifted_run_moves_the_lock(shift, sign):
    # a run that sees the band 10 MHz low needs a lower vctrl (the band
    # falls), one that sees it 10 MHz high a higher one
    band = curved_band()
    nominal = band.control_at(pll_deck.F_TARGET)
    lock = pll_deck.lock_on_band(band, 0.6, curve(0.6) + shift, 1.2)
    assert np.sign(lock - nominal) == sign
    assert abs(lock - nominal) == pytest.approx(10e6 / 210e6, rel=0.1)


def test_lock_outside_the_table_fails():
    with pytest.raises(spicerun.BenchError):
        pll_deck.lock_on_band(curved_band(), 0.6, curve(0.6) - 200e6, 1.2)


def test_lock_outside_the_control_range_fails():
    # the moved curve reaches the target at 0.87 V, inside the table but
    # within 0.30 V of a 1.14 V rail
    shift = pll_deck.F_TARGET - curve(0.87)
    with pytest.raises(spicerun.BenchError):
        pll_deck.lock_on_band(curved_band(), 0.6, curve(0.6) + shift, 1.14)
    assert pll_deck.lock_on_band(curved_band(), 0.6, curve(0.6) + shift, 1.2) == pytest.approx(0.87, abs=1e-5)


class Setting:
    corner, vdd, band = "tt", 1.2, 2


def table_of(band, vdd=1.2):
    figures = {"control": band.control, "freq": band.freq}
    return {"corner": "tt", "bias": 6, "vdd": vdd, "bands": {band.band: figures}}


def test_band_tuning_takes_the_setting_band(monkeypatch):
    monkeypatch.setattr(pll_deck.tuning, "table", lambda corner: table_of(curved_band(2)))
    found = pll_deck.band_tuning(Setting())
    assert found.band == 2 and found.slope(0.6) == pytest.approx(-200e6, rel=2e-3)


def test_band_tuning_refuses_another_supply(monkeypatch):
    monkeypatch.setattr(pll_deck.tuning, "table", lambda corner: table_of(curved_band(2), 1.26))
    with pytest.raises(spicerun.BenchError):
        pll_deck.band_tuning(Setting())


def test_band_tuning_without_a_table_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(pll_deck.tuning, "FOLDER", tmp_path)
    with pytest.raises(spicerun.BenchError):
        pll_deck.band_tuning(Setting())


def test_garbled_table_fails(monkeypatch, tmp_path):
    (tmp_path / "tuning_tt.toml").write_text("corner = [\n")
    monkeypatch.setattr(pll_deck.tuning, "FOLDER", tmp_path)
    with pytest.raises(spicerun.BenchError):
        pll_deck.band_tuning(Setting())
