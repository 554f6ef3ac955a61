# ----------------------------------------------------------------------------
# test_coupling.py    Coupling ratio sizing, netlist copies and sweep table
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from tools import coupling
from tools.coupling import CouplingError

ROOT = Path(__file__).resolve().parent.parent
CASE = (Path(__file__).resolve().parent / "cases" / "coupling_core.spice").read_text()
SCHEMATIC = (ROOT / "spice" / "qvco_core.sp").read_text()
QVCO = (ROOT / "spice" / "qvco.sp").read_text()

CC = coupling.cmim(12.9, 12.9)


def changed(before, after):
    old, new = before.splitlines(), after.splitlines()
    assert len(old) == len(new)
    return {a.split()[0]: (a, b) for a, b in zip(old, new) if a != b}


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def test_cmim_known_answer():
    # 1.5 fF/um^2 over 10.5 x 10.5 um and 0.04 fF/um over its 42 um edge
    assert coupling.cmim(10.5, 10.5) == pytest.approx(167.055e-15, rel=1e-6)
    assert coupling.cmim(12.9, 12.9) == pytest.approx(251.679e-15, rel=1e-6)
    assert coupling.cmim(2.0, 8.0) == pytest.approx(coupling.cmim(8.0, 2.0))


def test_today_is_m_of_0_4():
    side = coupling.square_side(coupling.coupling_capacitance(0.4, CC))
    assert side == pytest.approx(10.5, rel=0.02)
    assert coupling.cmim(side, side) == pytest.approx(coupling.cmim(10.5, 10.5), rel=0.03)
    assert coupling.ratio(coupling.cmim(10.5, 10.5), CC) == pytest.approx(0.4, abs=0.005)


@pytest.mark.parametrize("m, cq_over_cc", [(0.1, 1 / 9), (0.5, 1.0), (0.6, 1.5)])
def test_ratio_of_the_ends(m, cq_over_cc):
    side = coupling.square_side(coupling.coupling_capacitance(m, CC))
    cq = coupling.cmim(side, side)
    assert cq / CC == pytest.approx(cq_over_cc, rel=0.01)
    assert coupling.ratio(cq, CC) == pytest.approx(m, abs=0.001)


def test_sides_rise_with_m_on_the_grid():
    sides = [coupling.square_side(coupling.coupling_capacitance(m, CC))
             for m in (0.1, 0.2, 0.3, 0.4, 0.5, 0.6)]
    assert all(b > a for a, b in zip(sides, sides[1:]))
    assert sides[0] == pytest.approx(4.265, abs=0.01)
    assert sides[-1] == pytest.approx(15.81, abs=0.01)
    for side in sides:
        assert side / coupling.GRID == pytest.approx(round(side / coupling.GRID), abs=1e-9)


@pytest.mark.parametrize("m", [0.0, 1.0, -0.2, 1.5, float("nan"), "0.4", None])
def test_ratio_outside_zero_to_one_fails(m):
    with pytest.raises(CouplingError):
        coupling.coupling_capacitance(m, CC)


@pytest.mark.parametrize("capacitance", [0.0, -1e-15, float("inf"), None])
def test_side_of_no_capacitance_fails(capacitance):
    with pytest.raises(CouplingError):
        coupling.square_side(capacitance)


# ----------------------------------------------------------------------------
# Netlist rewrite
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", [CASE, SCHEMATIC], ids=["reduced", "schematic"])
def test_rewrite_changes_exactly_the_four_lines(text):
    after = coupling.resize_coupling(text, 8.425)
    lines = changed(text, after)
    assert set(lines) == set(coupling.COUPLING)
    for old, new in lines.values():
        assert old.split()[:4] == new.split()[:4]
        card = new.split("$")[0].split()
        assert "w=8.425u" in card and "l=8.425u" in card
        assert old.partition("$")[2] == new.partition("$")[2]


def test_enhancement_capacitance_read_from_the_netlist():
    assert coupling.enhancement_capacitance(CASE) == pytest.approx(CC)
    assert coupling.enhancement_capacitance(SCHEMATIC) == pytest.approx(CC)


@pytest.mark.parametrize("name", coupling.COUPLING)
def test_missing_coupling_capacitor_fails(name):
    text = "\n".join(line for line in CASE.splitlines() if not line.startswith(name + " "))
    with pytest.raises(CouplingError, match=name):
        coupling.resize_coupling(text, 8.0)


@pytest.mark.parametrize("old, new", [
    ("xcqin sqp gin cap_cmim l=10.5u w=10.5u", "xcqin sqp gin cap_cmim l=10.5u"),
    ("xcqin sqp gin cap_cmim l=10.5u w=10.5u", "xcqin sqp gin cap_cmim l=10.5u w=wide"),
    ("xcqin sqp gin cap_cmim l=10.5u w=10.5u", "xcqin sqp gin rppd l=10.5u w=10.5u"),
    ("xcqin sqp gin cap_cmim l=10.5u w=10.5u", "xcqin sqp cap_cmim l=10.5u w=10.5u"),
    ("xcqin sqp gin cap_cmim l=10.5u w=10.5u", "xcqin sqp gin cap_cmim l=10.5u w=10.5u w=2u"),
    ("xcqin sqp gin cap_cmim l=10.5u w=10.5u", "xcqin sqp gin cap_cmim l=10.5u\n+ w=10.5u"),
    ("xcqin sqp gin cap_cmim l=10.5u w=10.5u",
     "xcqin sqp gin cap_cmim l=10.5u w=10.5u\nxcqin sqp gin cap_cmim l=10.5u w=10.5u"),
    (".subckt qvco_core", ".subckt core"),
    (".ends qvco_core", "* no end"),
])
def test_garbled_netlist_fails(old, new):
    assert old in CASE
    with pytest.raises(CouplingError):
        coupling.resize_coupling(CASE.replace(old, new), 8.0)


def test_capacitors_outside_the_core_are_not_read():
    text = CASE.replace(".ends qvco_core", ".ends qvco_core\n.subckt other a b\n"
                        "xcqip a b cap_cmim l=3u w=3u\n.ends other")
    lines = changed(text, coupling.resize_coupling(text, 8.0))
    assert set(lines) == set(coupling.COUPLING)
    assert "xcqip a b cap_cmim l=3u w=3u" in coupling.resize_coupling(text, 8.0)


def test_unequal_enhancement_capacitors_fail():
    text = CASE.replace("xccqn sqp gqn cap_cmim l=12.9u w=12.9u", "xccqn sqp gqn cap_cmim l=12.9u w=6u")
    with pytest.raises(CouplingError, match="differ"):
        coupling.enhancement_capacitance(text)


def test_q_load_coils_two_percent_larger():
    text = coupling.enlarge_coils(QVCO)
    assert text.splitlines()[0].startswith(".subckt qvco ")
    assert text.splitlines()[-1].startswith(".ends qvco")
    before = QVCO.splitlines()
    body = before[[k for k, line in enumerate(before) if line.startswith(".subckt")][0]:]
    body = body[:[k for k, line in enumerate(body) if line.startswith(".ends")][0] + 1]
    lines = changed("\n".join(body), text)
    assert set(lines) == set(coupling.Q_LOAD_COILS)
    for old, new in lines.values():
        assert "l=1.81n" in old and "l=1.8462n" in new


def test_missing_q_coil_fails():
    text = "\n".join(line for line in QVCO.splitlines() if not line.startswith("xlqn"))
    with pytest.raises(CouplingError, match="xlqn"):
        coupling.enlarge_coils(text)
    with pytest.raises(CouplingError, match="inductance"):
        coupling.enlarge_coils(QVCO.replace("xlqp  qp  vdd coil l=1.81n", "xlqp  qp  vdd coil l=big"))


def test_point_netlist_holds_core_and_scaled_qvco():
    text, sizing = coupling.point_netlist(CASE, QVCO, 0.6)
    assert sizing["side_um"] == pytest.approx(15.81, abs=0.01)
    assert sizing["m_drawn"] == pytest.approx(0.6, abs=0.001)
    assert text.count(".subckt qvco_core") == 1 and text.count(".subckt qvco ") == 1
    assert "xcqqp sip gqp cap_cmim l=15.810u w=15.810u" in text
    assert "Cw0 gip sqn 2.1e-15" in text


# ----------------------------------------------------------------------------
# Figures, records and table
# ----------------------------------------------------------------------------

def test_figures_of_bench_output():
    text = "start 3, trim 6\nquad_error_deg = 0.412\nwrong_sense = 0\npn_1mhz_dbc = -116.1\n" \
           "iq_spacing_deg = 90.4 deg\nnoise x = 3\nstart_freq_ghz = 5.1e0\n"
    assert coupling.figures(text) == {"quad_error_deg": 0.412, "wrong_sense": 0.0,
                                      "pn_1mhz_dbc": -116.1, "start_freq_ghz": 5.1}


def record(bench, m, failure=None, **figures):
    return {"bench": bench, "m": m, "failure": failure, "figures": figures, "cpu_s": 100.0,
            "sizing": {"side_um": 10.525, "cq_ff": 167.8}}


def write(folder, *records):
    for number, item in enumerate(records):
        path = folder / f"run{number}"
        path.mkdir()
        coupling.write_record(path, item)


def test_table_keeps_failed_and_missing_points(tmp_path):
    write(tmp_path,
          record("start", 0.4, quad_error_deg=0.41, wrong_sense=0, iq_spacing_deg=90.41,
                 qib_spacing_deg=89.8, ibqb_spacing_deg=90.0, qbi_spacing_deg=89.79),
          record("noise", 0.4, pn_1mhz_dbc=-116.2, jitter_ps=0.17),
          record("start", 0.1, "the run did not settle by 120.0 ns", quad_error_deg=7.5),
          record("start", 0.6, quad_error_deg=0.2, wrong_sense=1),
          record("noise", 0.6, "ngspice failed in build/x"))
    records = coupling.read_records(tmp_path)
    lines = coupling.table(records, [0.6, 0.1, 0.4, 0.2])
    rows = lines[2:]
    assert [row.split("|")[1].strip() for row in rows] == ["0.10", "0.20", "0.40", "0.60"]
    assert "did not settle" in rows[0] and "7.500" in rows[0]
    assert "start: no record" in rows[1] and "noise: no record" in rows[1]
    assert rows[2].endswith("| ok |") and "-116.2" in rows[2] and "| 200 |" in rows[2]
    assert "90.41 / 89.80 / 90.00 / 89.79" in rows[2]
    assert "wrong sense" in rows[3] and "ngspice failed" in rows[3]
    assert all(len(row.split("|")) == len(lines[0].split("|")) for row in rows)


def test_duplicate_or_garbled_record_fails(tmp_path):
    write(tmp_path, record("start", 0.3), record("start", 0.3))
    with pytest.raises(CouplingError, match="two records"):
        coupling.read_records(tmp_path)
    other = tmp_path / "other"
    other.mkdir()
    (other / coupling.RECORD).write_text("{not json")
    with pytest.raises(CouplingError):
        coupling.read_records(other)


def test_incomplete_record_is_not_written(tmp_path):
    with pytest.raises(CouplingError):
        coupling.write_record(tmp_path, {"bench": "start", "m": 0.3})
    with pytest.raises(CouplingError):
        coupling.write_record(tmp_path, dict(record("start", 0.3), bench="tune"))
