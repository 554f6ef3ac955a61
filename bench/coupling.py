#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# coupling.py    QVCO start and noise against the coupling ratio
# ----------------------------------------------------------------------------

import contextlib
import io
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from tools import calibration, coupling, spicerun  # noqa: E402

import noise as noise_bench  # noqa: E402
import qvco_start  # noqa: E402

# Each point runs one ngspice at a time, so that the -j of signoff sim bounds
# the ngspice runs of the whole sweep.
spicerun.RUNS_AT_ONCE = 1

NETLIST = "cells_coupling.spice"


class Tee(io.TextIOBase):
    def __init__(self, *streams):
        self.streams = streams

    def write(self, text):
        for stream in self.streams:
            stream.write(text)
        return len(text)

    def flush(self):
        for stream in self.streams:
            stream.flush()


# ----------------------------------------------------------------------------
# One point
# ----------------------------------------------------------------------------

def coupling_ratio():
    text = os.environ.get("SIGNOFF_COUPLING_M")
    if text is None:
        raise coupling.CouplingError("SIGNOFF_COUPLING_M is not set: run with --at coupling_m=M")
    try:
        return float(text)
    except ValueError:
        raise coupling.CouplingError(f"coupling_m={text!r} is not a number") from None


def coil_factor():
    """Scale of the Q core's load coils, 1.02 unless --at q_coils=F sets it."""
    text = os.environ.get("SIGNOFF_Q_COILS", "")
    if not text:
        return coupling.COIL_FACTOR
    try:
        factor = float(text)
    except ValueError:
        raise coupling.CouplingError(f"q_coils={text!r} is not a number") from None
    if not 0.5 < factor < 2:
        raise coupling.CouplingError(f"q_coils={factor} lies outside 0.5 to 2")
    return factor


def prepare(m):
    """Write the point's own cells and point the benches at them."""
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    qvco = (ROOT / "spice" / "qvco.sp").read_text()
    text, sizing = coupling.point_netlist(cells, qvco, m, coil_factor())
    path = Path(os.environ["SIGNOFF_DIR"]) / NETLIST
    path.write_text(text)
    os.environ["SIGNOFF_NETLIST"] = str(path)
    print(f"coupling ratio {m:.3f}: Cq {sizing['cq_ff']:.1f} fF ({sizing['side_um']:.3f} um square) "
          f"beside Cc {sizing['cc_ff']:.1f} fF, drawn m {sizing['m_drawn']:.4f}, Q load coils "
          f"x{sizing['coil_factor']:.3f}")
    return sizing


def point(bench):
    started = time.monotonic()
    m = coupling_ratio()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    record = {"bench": bench, "m": m, "corner": corner, "failure": None, "sizing": None}
    output = io.StringIO()

    # Any failure is kept in the point's record, since the sweep prints every point.
    try:
        with contextlib.redirect_stdout(Tee(sys.stdout, output)):
            record["sizing"] = prepare(m)
            if bench == "start":
                codes = calibration.codes(corner)
                calibration.announce("coupling_start", start=codes.start, bias=codes.bias,
                                     band=codes.band)
                qvco_start.start_up(vdd, corner)
            else:
                noise_bench.main()
    except Exception as error:  # noqa: BLE001
        record["failure"] = " ".join(str(error).split()) or type(error).__name__
    record["figures"] = coupling.figures(output.getvalue())
    record["cpu_s"] = sum(spicerun.CPU.values())
    record["wall_s"] = time.monotonic() - started
    coupling.write_record(os.environ["SIGNOFF_DIR"], record)

    print(f"coupling_{bench}_cpu_s = {record['cpu_s']:.0f}")
    if record["failure"]:
        print(f"bench failed: {record['failure']}", file=sys.stderr)
        sys.exit(1)


# ----------------------------------------------------------------------------
# Table of the sweep
# ----------------------------------------------------------------------------

def summary(folder, points):
    records = coupling.read_records(folder)
    lines = coupling.table(records, points)
    (Path(folder) / "coupling_table.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"written to {Path(folder) / 'coupling_table.md'}")
    missing = [m for m in points for bench in coupling.BENCHES
               if (bench, round(m, 6)) not in records]
    if missing:
        print(f"no record for m = {', '.join(f'{m:.2f}' for m in sorted(set(missing)))}",
              file=sys.stderr)
        sys.exit(1)


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode in coupling.BENCHES:
        point(mode)
    elif mode == "table" and len(sys.argv) == 4:
        try:
            points = [float(text) for text in sys.argv[3].split(",")]
        except ValueError:
            raise coupling.CouplingError(f"points {sys.argv[3]!r} are not numbers") from None
        summary(sys.argv[2], points)
    else:
        raise coupling.CouplingError("usage: coupling.py start | noise | table FOLDER M,M,...")


if __name__ == "__main__":
    try:
        main()
    except coupling.CouplingError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
