# ----------------------------------------------------------------------------
# test_noise_plan.py    Kick plan, node names and noise categories
# ----------------------------------------------------------------------------

from collections import Counter

import numpy as np
import pytest

from model import noise


def test_kick_plan_covers_every_tank_node_alike():
    plan = noise.kick_plan(200e-12)
    assert len(plan) == noise.KICKS
    assert Counter(family for _, family, _ in plan) == {"drain": 8, "source": 8, "gate": 8}
    assert set(Counter(node for _, _, node in plan).values()) == {2}
    times = np.array([time for time, _, _ in plan])
    spacing = np.diff(times) / 200e-12
    assert np.all(spacing > noise.KICK_CYCLES - 1) and np.all(spacing < noise.KICK_CYCLES + 1)


@pytest.mark.parametrize("period", [190e-12, 200e-12])
def test_kick_plan_folds_each_family_onto_equal_phases(period):
    lags = {"ip": 0.0, "in": 0.5, "qp": 0.25, "qn": 0.75}
    lags.update({node: lags[drain] for family in ("source", "gate")
                 for node, drain in zip(noise.FAMILIES[family], noise.FAMILIES["drain"])})
    plan = noise.kick_plan(period)
    for family in noise.FAMILIES:
        shares = sorted(((time - noise.KICK_START) / period - lags[node]) % 1.0
                        for time, name, node in plan if name == family)
        assert np.diff(shares) == pytest.approx(np.full(7, 1 / 8), abs=1e-9)


def test_node_paths():
    assert noise.node_path("ip") == "xclock.ip"
    assert noise.node_path("sqn") == "xclock.xvco.sqn"
    assert noise.node_path("gin", "") == "xvco.xcore.gin"
    assert noise.node_path("tip", "") == "xvco.xcore.tip"


@pytest.mark.parametrize("device, expected", [
    ("n.xvco.xcore.xmip.nsg13_lv_nmos", "core_thermal"),
    ("n.xvco.xcore.xmqn.nsg13_lv_nmos", "core_thermal"),
    ("n.xvco.xcore.xswi0.nsg13_lv_nmos", "tank_loss"),
    ("n.xvco.xcore.xrgip.nr1", "tank_loss"),
    ("r.xvco.xlsip.rser", "coil_loss"),
    ("n.xbias.xm_rep.nsg13_lv_nmos", "bias"),
    ("n.xlpf.xr3.nr1", "filter"),
    ("rnin", "other")])
def test_categories(device, expected):
    assert noise.category(device) == expected


def test_weights_follow_node_lags():
    isf = {family: np.array([0.1, 1.0, -0.5, 0.3, 0.2]) for family in noise.FAMILIES}
    # Q trails I by a quarter period, and each negative node its positive one by half
    quarter = {"ip": 0, "qp": 1, "in": 2, "qn": 3}
    lags = {}
    for members in noise.FAMILIES.values():
        for node, drain in zip(members, noise.FAMILIES["drain"]):
            lags[node] = np.pi / 2 * quarter[drain]
    lags.update({node: lags[source] for node, source in noise.BYPASS.items()})
    at_zero = noise.node_weights(isf, lags, 0.0)
    at_half = noise.node_weights(isf, lags, np.pi)
    assert at_zero["ip"] == pytest.approx(at_half["in"])
    assert at_zero["tip"] == at_zero["sip"]
    assert at_zero["ip"] != pytest.approx(at_zero["in"])
