#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py    Compiles and runs the logic bench in Icarus
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SOURCES = ["tb/qvco_model.sv", "tb/pump_model.sv", "tb/quadra_tb.sv",
           "rtl/quadra_sync.sv", "rtl/quadra_reset_sync.sv", "rtl/quadra_counter.sv",
           "rtl/quadra_watchdog.sv", "rtl/quadra_sequencer.sv", "rtl/quadra_registers.sv",
           "rtl/quadra_logic.sv"]
FIGURES = ("failures", "unknown_outputs")
CASE = re.compile(r"^case\s+(\S+)\s+(tt|ss|ff)\s+(pass|fail)\s*$", re.M)
LIMIT_S = 1500


def fail(message):
    print(f"bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def figures(log):
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\d+)\s*$", log, re.M)
        if len(values) != 1:
            fail(f"{len(values)} lines of {name} in the simulation log")
        found[name] = int(values[0])
    if not CASE.search(log):
        fail("no case result in the simulation log")
    return found


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    image = work / "quadra_tb.vvp"

    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-I", str(ROOT / "tb"),
         "-o", str(image)] + [str(ROOT / name) for name in SOURCES],
        capture_output=True, text=True)
    (work / "compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        print(compile_run.stderr, file=sys.stderr)
        fail("iverilog did not compile the bench")

    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             timeout=LIMIT_S, cwd=work)
    except subprocess.TimeoutExpired:
        fail(f"the simulation ran past {LIMIT_S} s")
    log = run.stdout + run.stderr
    (work / "sim.log").write_text(log)
    if run.returncode != 0:
        fail(f"vvp exited with {run.returncode}")

    for line in log.splitlines():
        if line.startswith(("case ", "codes ", "    ", "worst_")):
            print(line)
    for name, value in figures(log).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
