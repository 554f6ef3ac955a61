# ----------------------------------------------------------------------------
# test_presets.py    Preset taps agree across the netlist and the models
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from tools import gain_table

ROOT = Path(__file__).resolve().parent.parent
SHEET = 256.7           # rppd, ohm per um of length at w = 1 um
CONTACTS = 73.0         # rppd, both heads


def ladder():
    text = (ROOT / "spice" / "lpf.sp").read_text()
    lengths = {name: float(value) for name, value in
               re.findall(r"^(xrl_\w+)\s.*\sl=([\d.]+)u", text, re.M)}
    return {name: SHEET * length + CONTACTS for name, length in lengths.items()}


def test_ladder_taps_match_the_table():
    r = ladder()
    total = sum(r.values())
    low = r["xrl_bot"] / total
    mid = (r["xrl_bot"] + r["xrl_ml"]) / total
    high = (r["xrl_bot"] + r["xrl_ml"] + r["xrl_hm"]) / total
    assert (low, mid, high) == pytest.approx(gain_table.TAPS, abs=0.002)


@pytest.mark.parametrize("model", ["tb/pump_model.sv", "tb/qvco_model.sv"])
def test_bench_models_use_the_taps(model):
    text = (ROOT / model).read_text()
    shares = sorted({float(v) for v in re.findall(r"([01]\.\d+)\s*\*\s*vdd", text)})
    assert shares == sorted(gain_table.TAPS)


def pump_model_value(name):
    text = (ROOT / "tb" / "pump_model.sv").read_text()
    return float(re.search(rf"localparam real {name}\s*=\s*([\d.e+-]+);", text).group(1))


def test_pump_model_unit_is_the_tables():
    assert pump_model_value("UNIT") == pytest.approx(gain_table.UNIT)


def test_pump_model_filter_is_the_netlists():
    text = (ROOT / "spice" / "lpf.sp").read_text()
    length = float(re.search(r"^xr1\s.*\sl=([\d.]+)u", text, re.M).group(1))
    plates = re.findall(r"^xc1\w*\s.*cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", text, re.M)
    assert pump_model_value("R1") == pytest.approx(SHEET * length + CONTACTS, rel=0.01)
    assert pump_model_value("C1") == pytest.approx(sum(1.5e-15 * float(w) * float(l) for w, l in plates),
                                                   rel=0.01)


def test_preset_source_is_below_r1():
    # the ladder's tap and two switches must settle C1 mostly through R1
    assert pump_model_value("R_PRESET") < 0.5 * pump_model_value("R1")
