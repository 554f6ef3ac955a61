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
