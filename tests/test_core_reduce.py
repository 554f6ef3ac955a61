# ----------------------------------------------------------------------------
# test_core_reduce.py    Fingers grouped as the schematic's instances
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from tools import core_reduce
from tools.core_reduce import ReduceError

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = CASES / "core_reduce_schematic.sp"
KIT = CASES / "core_reduce_kit.spice"


def reduced(tmp_path, extracted="core_reduce_extracted.spice"):
    out = tmp_path / "pair.spice"
    core_reduce.write(CASES / extracted, SCHEMATIC, out, KIT, cell="pair")
    return out


def devices(path):
    _, elements = core_reduce.read_cell(path, "pair")
    return {element.name: element for element in elements}


# ----------------------------------------------------------------------------
# Capacitance
# ----------------------------------------------------------------------------

def test_capacitance_node_by_node(tmp_path):
    out = reduced(tmp_path)
    magic = core_reduce.node_capacitance(core_reduce.read_cell(CASES / "core_reduce_extracted.spice", "pair")[1])
    own = core_reduce.node_capacitance(core_reduce.read_cell(out, "pair")[1])
    assert set(own) == set(magic) == {"d", "vss", "g", "s", "en", "enb", "net_1_2"}
    for node, farads in magic.items():
        assert own[node] == pytest.approx(farads, rel=1e-9, abs=0)
    assert own["d"] == pytest.approx(14e-15)
    assert own["g"] == pytest.approx(6.5e-15)


def test_other_elements_kept_under_schematic_names(tmp_path):
    found = devices(reduced(tmp_path))
    assert found["xcg"].model == "cap_cmim" and found["xcg"].nodes == ["d", "g"]
    assert found["xrg"].model == "rppd" and found["xrg"].nodes == ["vss", "g", "vss"]
    assert "Rfloat0" in found
    assert not any(name in found for name in ("X0", "X1", "X2", "X3", "X9", "X10"))


def test_resistor_on_another_net_fails(tmp_path):
    text = (CASES / "core_reduce_extracted.spice").read_text().replace("X10 vss g vss", "X10 vss d vss")
    (tmp_path / "cases").mkdir()
    moved = tmp_path / "cases" / "resistor.spice"
    moved.write_text(text)
    with pytest.raises(ReduceError, match="0 rppd on g vss in the layout against 1"):
        core_reduce.write(moved, SCHEMATIC, tmp_path / "out.spice", KIT, cell="pair")


# ----------------------------------------------------------------------------
# Grouping
# ----------------------------------------------------------------------------

def test_groups_follow_schematic(tmp_path):
    found = devices(reduced(tmp_path))
    transistors = [name for name, element in found.items() if element.model.startswith("sg13_lv")]
    assert sorted(transistors) == ["xinv_XN0", "xinv_XP0", "xma", "xmb", "xsw"]
    for name in ("xma", "xmb"):
        assert found[name].nodes == ["d", "g", "s", "vss"]
        assert found[name].values["m"] == "2"
        assert found[name].values["w"] == "2u"
    assert found["xsw"].nodes == ["d", "en", "s", "vss"]
    assert found["xsw"].values["m"] == "3"
    assert found["xinv_XN0"].nodes == ["enb", "en", "vss", "vss"]
    assert found["xinv_XP0"].nodes == ["enb", "en", "vdd", "vdd"]


def test_mean_diffusion_in_schematic_order(tmp_path):
    found = devices(reduced(tmp_path))
    value = core_reduce.number

    # fingers turned to the schematic's drain, then averaged: a lumped
    # source (6p, 20u) is spread over the four
    pair = found["xma"].values
    assert value(pair["ad"]) == pytest.approx(1e-12)
    assert value(pair["as"]) == pytest.approx(3e-12)
    assert value(pair["pd"]) == pytest.approx(3e-6)
    assert value(pair["ps"]) == pytest.approx(8e-6)
    assert found["xmb"].values == pair

    switch = found["xsw"].values
    assert value(switch["ad"]) == pytest.approx(2e-12)
    assert value(switch["pd"]) == pytest.approx(10e-6 / 3, rel=1e-5)


# ----------------------------------------------------------------------------
# Layouts that are not the schematic, and bad input
# ----------------------------------------------------------------------------

def test_finger_on_another_net_fails(tmp_path):
    with pytest.raises(ReduceError, match="xma .*3 fingers.*4 in the schematic"):
        reduced(tmp_path, "core_reduce_moved.spice")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ReduceError, match="not a number: 3q"):
        reduced(tmp_path, "core_reduce_garbled.spice")


def test_missing_input_fails(tmp_path):
    with pytest.raises(OSError):
        reduced(tmp_path, "no_such_netlist.spice")
    with pytest.raises(ReduceError, match="no .subckt other"):
        core_reduce.write(CASES / "core_reduce_extracted.spice", SCHEMATIC, tmp_path / "x.spice", KIT, cell="other")


def test_script_fails_plainly(tmp_path):
    import subprocess
    import sys
    done = subprocess.run([sys.executable, "tools/core_reduce.py", "--extracted", str(tmp_path / "none.spice"),
                           "--out", str(tmp_path / "out.spice")],
                          cwd=core_reduce.ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "core_reduce:" in done.stderr
    assert not (tmp_path / "out.spice").exists()
