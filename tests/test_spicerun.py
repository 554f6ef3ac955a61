# ----------------------------------------------------------------------------
# test_spicerun.py    Side-by-side runs and their CPU time
# ----------------------------------------------------------------------------

import stat
import threading
from pathlib import Path

import pytest

from tools import spicerun
from tools.spicerun import BenchError

CASES = Path(__file__).resolve().parent / "cases"

# A stand-in for ngspice that burns a fixed count of loop turns, then writes
# the log line that the deck asks for in its first line.
FAKE = """#!/usr/bin/env python3
import sys
import time
deck = open(sys.argv[-1]).read().splitlines()
turns = int(deck[0].split()[1])
total = 0
for k in range(turns):
    total += k * k
print(deck[1])
print("own cpu", time.process_time())
sys.exit(int(deck[2].split()[1]))
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text(FAKE)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}:{spicerun.os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))
    spicerun.CPU.clear()
    return tmp_path


def deck(turns, line="done", code=0):
    return [f"* {turns}", line, f"* {code}"]


# ----------------------------------------------------------------------------
# together
# ----------------------------------------------------------------------------

def test_together_keeps_the_order_of_calls():
    gate = threading.Event()

    def late():
        gate.wait(10)
        return "first"

    def early():
        gate.set()
        return "second"

    assert spicerun.together([late, early]) == ["first", "second"]


def test_together_runs_two_at_once_and_no_more():
    lock = threading.Lock()
    active, peak = [0], [0]
    pair = threading.Barrier(spicerun.RUNS_AT_ONCE)

    def call(k):
        with lock:
            active[0] += 1
            peak[0] = max(peak[0], active[0])
        pair.wait(10)
        with lock:
            active[0] -= 1
        return k

    calls = [lambda k=k: call(k) for k in range(3 * spicerun.RUNS_AT_ONCE)]
    assert spicerun.together(calls) == list(range(3 * spicerun.RUNS_AT_ONCE))
    assert peak[0] == spicerun.RUNS_AT_ONCE == 2


def test_together_raises_the_first_failure_after_every_call():
    ran = []

    def fails(text):
        ran.append(text)
        raise BenchError(text)

    def passes():
        ran.append("passes")
        return 1

    with pytest.raises(BenchError, match="early"):
        spicerun.together([passes, lambda: fails("early"), passes, lambda: fails("late")])
    assert sorted(ran) == ["early", "late", "passes", "passes"]


# ----------------------------------------------------------------------------
# simulate
# ----------------------------------------------------------------------------

def own_cpu(name):
    """CPU seconds that the stand-in counted for itself, interpreter start aside."""
    log = (spicerun.Path(spicerun.os.environ["SIGNOFF_DIR"]) / name / "run.log").read_text()
    return float(log.split("own cpu")[1].split()[0])


def test_cpu_of_runs_side_by_side_is_each_run_own(fake_ngspice):
    # Each run's figure must be its own CPU time, whatever ran beside it:
    # a count of all children would give the shorter run the longer one's
    # time too, or the longer one the shorter one's. The stand-in's own count
    # is compared, because the seconds that a loop takes move with the load.
    turns = 4_000_000
    spicerun.together([lambda: spicerun.simulate("left", deck(turns)),
                       lambda: spicerun.simulate("right", deck(3 * turns))])
    for name in ("left", "right"):
        assert own_cpu(name) < spicerun.CPU[name] < own_cpu(name) + 0.25


def test_simulate_fails_on_exit_code(fake_ngspice):
    with pytest.raises(BenchError, match="ngspice failed"):
        spicerun.simulate("exit", deck(10, code=1))


def test_simulate_fails_on_error_in_log(fake_ngspice):
    with pytest.raises(BenchError, match="ngspice failed"):
        spicerun.simulate("garbled", deck(10, line="Error: no such vector"))


def test_run_fails_without_step_count(fake_ngspice):
    with pytest.raises(BenchError, match="no transient step count"):
        spicerun.run("steps", deck(10), ["v"])


# ----------------------------------------------------------------------------
# The extracted core in every deck that holds it
# ----------------------------------------------------------------------------

CORE_PORTS = "vdd vss dip din dqp dqn sip sin sqp sqn vctrl vb b0 b1 b2"


def cells_file(tmp_path, monkeypatch, text):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return netlist


def test_head_takes_the_extracted_core(tmp_path, monkeypatch):
    netlist = cells_file(tmp_path, monkeypatch,
                         f"* cells\n.subckt qvco_core {CORE_PORTS}\nCw0 dip vss 10f\n.ends qvco_core\n")
    lines = spicerun.head("title", ["qvco_core", "coil"])
    assert lines[:3] == ["title", f".include {tmp_path / 'header.spice'}", f".include {netlist}"]
    assert not any("qvco_core.sp" in line for line in lines)
    assert any(line.endswith("spice/coil.sp") for line in lines)


def test_head_refuses_a_netlist_without_the_core(tmp_path, monkeypatch):
    cells_file(tmp_path, monkeypatch, "* cells\n.subckt cp a b\nr1 a b 1k\n.ends cp\n")
    with pytest.raises(BenchError, match="lacks qvco_core"):
        spicerun.head("title", ["cp", "qvco_core"])


def test_head_refuses_the_core_schematic(tmp_path, monkeypatch):
    schematic = (spicerun.ROOT / "spice" / "qvco_core.sp").read_text()
    cells_file(tmp_path, monkeypatch, schematic)
    with pytest.raises(BenchError, match="not the extracted view"):
        spicerun.head("title", ["qvco_core"])


def test_head_leaves_benches_without_the_core_alone(tmp_path, monkeypatch):
    cells_file(tmp_path, monkeypatch, "* cells\n.subckt cp a b\nr1 a b 1k\n.ends cp\n")
    lines = spicerun.head("title", ["cp", "lpf"])
    assert any(line.endswith("spice/lpf.sp") for line in lines)


def test_wiring_counts_only_the_cell_itself():
    text = (f".subckt lpf a b\nc1 a b 1p\n.ends lpf\n"
            f".subckt qvco_core {CORE_PORTS}\nxm dip g t vss sg13_lv_nmos w=2u l=0.13u\n.ends qvco_core\n")
    assert spicerun.wiring(text, "qvco_core") == 0
    assert spicerun.wiring(text, "lpf") == 1
    assert spicerun.wiring(text, "cp") is None

# run_stepped
# ----------------------------------------------------------------------------

# A stand-in for ngspice that prints the deck's "* first" lines when the deck
# holds the first attempt's optran and its "* second" lines for the second,
# then writes a valid waveform file. A printed failure of the operating point
# ends it with exit code 1, as ngspice does.
FAKE_OP = f"""#!/usr/bin/env python3
import shutil
import sys
deck = open(sys.argv[-1]).read()
attempt = "first" if "{spicerun.FIRST_OP}" in deck else "second"
text = [line.split(" ", 2)[2] for line in deck.splitlines()
        if line.startswith("* " + attempt + " ")]
print("\\n".join(text))
print("Transient timepoints = 10")
shutil.copy("{CASES / 'wrdata_valid.txt'}", "waves.txt")
sys.exit(1 if any("could not be simulated" in line for line in text) else 0)
"""

WAVES = ["v1", "v2"]
DC_FAILED = "Error: The operating point could not be simulated successfully."
TRAN_OP = "Transient op started"


@pytest.fixture
def fake_op(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text(FAKE_OP)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}:{spicerun.os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))
    spicerun.CPU.clear()
    return tmp_path / "runs"


def op_deck(first=(), second=()):
    return (["op test"] + [f"* first {line}" for line in first]
            + [f"* second {line}" for line in second]
            + [spicerun.SOURCE_STEPPING]
            + spicerun.transient(1e-12, 1e-9, WAVES))


def deck_of(runs, name):
    return (runs / name / "run.sp").read_text().splitlines()


def test_first_attempt_bounds_the_transient_op_and_keeps_source_stepping(fake_op):
    result = spicerun.run_stepped("clean", op_deck(), WAVES)
    lines = deck_of(fake_op, "clean")
    assert lines[lines.index(".control") + 1] == spicerun.FIRST_OP
    assert spicerun.SOURCE_STEPPING in lines
    assert not (fake_op / "clean_op").exists()
    assert result.steps == 10


def test_transient_op_on_the_first_attempt_reruns_with_gmin_stepping(fake_op):
    result = spicerun.run_stepped("tran_op", op_deck(first=[TRAN_OP]), WAVES)
    lines = deck_of(fake_op, "tran_op_op")
    assert lines[lines.index(".control") + 1] == spicerun.SECOND_OP
    assert spicerun.FIRST_OP not in lines
    assert spicerun.SOURCE_STEPPING not in lines
    assert result.seconds == pytest.approx(spicerun.CPU["tran_op"] + spicerun.CPU["tran_op_op"])


def test_failed_operating_point_on_the_first_attempt_reruns(fake_op):
    spicerun.run_stepped("no_dc", op_deck(first=[TRAN_OP, DC_FAILED]), WAVES)
    assert (fake_op / "no_dc_op" / "run.sp").exists()


@pytest.mark.parametrize("second", [[TRAN_OP], [TRAN_OP, DC_FAILED]])
def test_transient_op_on_both_attempts_fails(fake_op, second):
    with pytest.raises(BenchError, match="no DC operating point"):
        spicerun.run_stepped("stuck", op_deck(first=[TRAN_OP], second=second), WAVES)


def test_other_failures_are_not_rerun(fake_op):
    with pytest.raises(BenchError, match="ngspice failed"):
        spicerun.run_stepped("broken", op_deck(first=["Error: unknown subckt"]), WAVES)
    assert not (fake_op / "broken_op").exists()


def test_deck_without_control_block_fails(fake_op):
    with pytest.raises(BenchError, match="no .control block"):
        spicerun.run_stepped("bare", ["bare test", ".end"], WAVES)
