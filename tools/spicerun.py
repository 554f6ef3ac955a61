# ----------------------------------------------------------------------------
# spicerun.py    Deck pieces and ngspice runs for command benches
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from tools import measure

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

FAILED = re.compile(r"^\s*error|simulation interrupted|aborted|timestep too small",
                    re.M | re.I)


class BenchError(Exception):
    pass


# CPU seconds of every run of this process, by run name
CPU = {}


@dataclass
class Result:
    waves: dict
    steps: int
    seconds: float


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

# Newton and gmin stepping fail on the clockgen netlist, and source stepping
# alone finds the same point in a fifth of the time.
SOURCE_STEPPING = ".option noopiter gminsteps=0"


def defines(text, cell):
    return re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.M | re.I) is not None


def wiring(text, cell):
    """Count of the wiring capacitors in a cell's .subckt, None where the text has no such .subckt."""
    body = re.search(rf"^\s*\.subckt\s+{cell}\s.*?^\s*\.ends\b", text, re.M | re.I | re.S)
    if not body:
        return None
    return len(re.findall(r"^\s*c\w*\s", body.group(0), re.M | re.I))


# The core's schematic has no wire loads, so a bench that fell back on it
# would run its bands several percent high and still pass.
EXTRACTED = ["qvco_core"]


def head(title, blocks):
    """Title, corner, the signed-off cells, then the project's other blocks."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    cells = Path(netlist).read_text()
    for cell in EXTRACTED:
        if cell not in blocks:
            continue
        if not defines(cells, cell):
            raise BenchError(f"{netlist} lacks {cell}: give the bench cell = \"{cell}\"")
        if not wiring(cells, cell):
            raise BenchError(f"{cell} in {netlist} has no wiring capacitors, so it is not the extracted view")
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'spice' / (name + '.sp')}" for name in blocks
              if not defines(cells, name)]

    # ngspice keeps the first definition, so the signed-off cells win
    lines.append(f".include {KIT_CELLS}")

    # The TSPC stages leave nodes without a DC path, and at ff the operating
    # point fails without a shunt on every node.
    lines.append(".option rshunt=1e12")
    return lines


def code_sources(name, code, width):
    if not 0 <= code < 2 ** width:
        raise BenchError(f"{name} code {code} does not fit {width} bits")
    return [f"v{name}{k} {name}{k} 0 {'{vdd}' if (code >> k) & 1 else '0'}"
            for k in range(width)]


def transient(max_step, t_stop, waves, klu=False):
    """Control block of a transient run. KLU is the faster solver for
    transients, but it breaks .noise, so a deck asks for it here alone."""
    options = [".options klu"] if klu else []
    return options + [".control",
                      "set num_threads=1",
                      "save " + " ".join(waves),
                      f"tran {max_step:.4e} {t_stop:.4e} 0 {max_step:.4e}",
                      "wrdata waves.txt " + " ".join(waves),
                      "rusage all",
                      ".endc",
                      ".end"]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(name, lines):
    """Run a deck in its own folder; returns the folder, CPU seconds and log."""
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")

    # wait4 gives this child's own CPU time, which stays right while other
    # runs of the bench go on beside it
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    CPU[name] = seconds

    log = (folder / "run.log").read_text()
    if process.returncode != 0 or FAILED.search(log):
        raise BenchError(f"ngspice failed in {folder}")
    return folder, seconds, log


def run(name, lines, names):
    folder, seconds, log = simulate(name, lines)
    steps = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    if not steps:
        raise BenchError(f"no transient step count in {folder / 'run.log'}")

    waves = measure.read_wrdata(folder / "waves.txt", names)
    return Result(waves, int(steps.group(1)), seconds)


# ngspice falls back on a transient operating point when its DC steps fail,
# and by default ramps the supplies over 1 us, which ran for an hour on the
# QVCO decks. Each attempt bounds it to 1 ns, and a run that still needs it
# has no DC point: source stepping first, then Newton and gmin stepping.
FIRST_OP = "optran 1 0 1 10p 1n 0"
SECOND_OP = "optran 0 1 1 10p 1n 0"
OP_FAILED = ("Transient op started", "operating point could not be simulated")


def with_optran(lines, command):
    if ".control" not in lines:
        raise BenchError("the deck has no .control block for optran")
    at = lines.index(".control") + 1
    return lines[:at] + [command] + lines[at:]


def _needed_transient_op(name):
    log = Path(os.environ["SIGNOFF_DIR"]) / name / "run.log"
    text = log.read_text() if log.exists() else ""
    return any(marker in text for marker in OP_FAILED)


def run_stepped(name, lines, names):
    """run() with the transient operating point bounded, repeated once with
    ngspice's Newton and gmin steps where source stepping alone fails
    (clockgen at some corners and crossings).

    The CPU time counts both attempts.
    """
    try:
        result = run(name, with_optran(lines, FIRST_OP), names)
    except BenchError:
        if not _needed_transient_op(name):
            raise
    else:
        if not _needed_transient_op(name):
            return result

    print(f"{name}: source stepping failed, rerun with Newton and gmin stepping")
    retry = f"{name}_op"
    stepped = [line for line in lines if line != SOURCE_STEPPING]
    try:
        result = run(retry, with_optran(stepped, SECOND_OP), names)
    except BenchError:
        if _needed_transient_op(retry):
            raise BenchError(f"no DC operating point in {name} or {retry}") from None
        raise
    if _needed_transient_op(retry):
        raise BenchError(f"no DC operating point in {name} or {retry}")
    result.seconds += CPU[name]
    return result


# Independent runs of one bench go two at a time. signoff starts the benches
# in the order of the locked rows, so the last to start finds most cores idle.
RUNS_AT_ONCE = 2


def together(calls, at_once=None):
    """Call each function of no arguments, RUNS_AT_ONCE (or at_once) at a time.

    Returns their results in the order of calls. Every call ends before the
    first failure in that order is raised.
    """
    with ThreadPoolExecutor(max_workers=at_once or RUNS_AT_ONCE) as pool:
        futures = [pool.submit(call) for call in calls]
        wait(futures)
    return [future.result() for future in futures]


# ----------------------------------------------------------------------------
# Runs stopped and resumed in pipe mode
# ----------------------------------------------------------------------------

# Every stop prints "simulation interrupted", so that line is no failure here.
PIPE_FAILED = re.compile(r"^\s*error|aborted|timestep too small|could not be simulated",
                         re.M | re.I)


class PipeRun:
    """One ngspice run in pipe mode, stopped to be looked at and resumed.

    Every command is kept in commands.txt, so that
    `ngspice -p run.sp < commands.txt` repeats the run.
    """

    def __init__(self, name, lines):
        self.folder = Path(os.environ["SIGNOFF_DIR"]) / name
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "run.sp").write_text("\n".join(lines) + "\n")
        self.log = open(self.folder / "run.log", "w")
        self.transcript = open(self.folder / "commands.txt", "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", "run.sp"], cwd=self.folder, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.marks = 0
        self.seconds = None

    def send(self, commands):
        """Send commands and wait until ngspice has done them all."""
        self.marks += 1
        mark = f"@@done{self.marks}"
        for command in commands + [f"echo {mark}"]:
            self.transcript.write(command + "\n")
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        self.transcript.flush()

        answer = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            answer.append(line)
        else:
            raise BenchError(f"ngspice ended early in {self.folder}")
        self.log.flush()
        text = "".join(answer)
        if PIPE_FAILED.search(text):
            raise BenchError(f"ngspice failed in {self.folder}")
        return text

    def close(self):
        """Quit ngspice and keep its own CPU time."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, ValueError):
            pass
        self.log.write(self.process.stdout.read())
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.seconds = usage.ru_utime + usage.ru_stime
        CPU[self.folder.name] = self.seconds
        self.log.close()
        self.transcript.close()


def main(function):
    try:
        function()
    except (BenchError, measure.MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
