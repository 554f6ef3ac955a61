# ----------------------------------------------------------------------------
# test_noise_plan.py    Kick plan, node names and noise categories
# ----------------------------------------------------------------------------

from collections import Counter

import numpy as np
import pytest

from model import noise
from tools.measure import MeasureError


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
    ("n.xvco.xcore.xmipa.nsg13_lv_nmos", "core_thermal"),
    ("n.xvco.xcore.xmqnh.nsg13_lv_nmos", "core_thermal"),
    ("n.xvco.xcore.xvsipa.nsg13_lv_pmos", "tank_loss"),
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


# ----------------------------------------------------------------------------
# ISF from a kicked run of an ideal quadrature LC
# ----------------------------------------------------------------------------

F0 = 5e9
Q_MAX = 1e-12 * 0.5
SCALES = {"drain": 1.0, "source": 0.5, "gate": 0.25}
BASES = {"drain": 0.0, "source": 0.3, "gate": 1.1}
LAGS = (0.0, np.pi, np.pi / 2, 3 * np.pi / 2)


def quadrature_runs():
    """Node voltages A cos(w t + theta - base - lag), theta moved by each kick.

    A kick of charge q on a node of a family turns theta by
    scale q / q_max times -sin of that node's phase, so each family's ISF,
    from the rising edge of ip - in, is scale cos(x - base) / q_max.
    """
    period = 1 / F0
    omega = 2 * np.pi * F0
    plan = noise.kick_plan(period)
    stop = noise.KICK_START + (noise.KICK_CYCLES * (noise.KICKS - 1) + 1 + noise.KICK_TAIL) * period
    t = np.arange(0, stop, period / 200)
    theta = np.zeros(t.size)
    for time, family, node in plan:
        lag = LAGS[noise.FAMILIES[family].index(node)]
        phase = omega * time + theta[np.searchsorted(t, time)] - BASES[family] - lag
        theta[t >= time] -= SCALES[family] * noise.KICK_CHARGE / Q_MAX * np.sin(phase)

    def waves(turn):
        found = {}
        for family, members in noise.FAMILIES.items():
            for node, lag in zip(members, LAGS):
                found[node] = (t, 0.5 * np.cos(omega * t + turn - BASES[family] - lag))
        return found

    return waves(0.0), waves(theta), period


def test_impulse_sensitivity_recovers_each_family():
    reference, kicked, period = quadrature_runs()
    kicked = {node: kicked[node] for node in ("ip", "in")}
    isf, lags, _, fit = noise.impulse_sensitivity(reference, kicked, period, 8e-9)
    assert lags["in"] == pytest.approx(np.pi, abs=0.01)
    assert lags["gqp"] == pytest.approx(np.pi / 2, abs=0.01)
    assert fit["f0_hz"] == pytest.approx(F0, rel=1e-6)
    for family, scale in SCALES.items():
        expected = scale / Q_MAX * np.array([0, np.cos(BASES[family]), np.sin(BASES[family]), 0, 0])
        assert isf["fast"][family] == pytest.approx(expected, abs=0.03 / Q_MAX)
        assert isf["settled"][family] == pytest.approx(expected, abs=0.03 / Q_MAX)


def test_impulse_sensitivity_refuses_runs_on_other_time_points():
    reference, kicked, period = quadrature_runs()
    t, v = kicked["ip"]
    moved = {"ip": (t + 1e-15, v), "in": (t + 1e-15, kicked["in"][1])}
    with pytest.raises(MeasureError):
        noise.impulse_sensitivity(reference, moved, period, 8e-9)


def test_positive_device_flicker_sums_its_instances():
    parts = {"n.xvco.xcore.xmipa.nsg13_lv_nmos": np.array([1.0, 3.0]),
             "n.xvco.xcore.xmipb.nsg13_lv_nmos": np.array([2.0, 5.0]),
             "n.xvco.xcore.xmqpa.nsg13_lv_nmos": np.array([100.0, 100.0]),
             "n.xvco.xcore.xmina.nsg13_lv_nmos": np.array([100.0, 100.0])}
    assert noise.positive_device_flicker(parts, 0) == pytest.approx([3.0, 8.0])


def test_positive_device_flicker_needs_the_device():
    parts = {"n.xvco.xcore.xmqpa.nsg13_lv_nmos": np.array([1.0])}
    with pytest.raises(noise.MeasureError):
        noise.positive_device_flicker(parts, 3)
