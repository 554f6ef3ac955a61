#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py    Runs the logic's OpenROAD flow and reads its reports
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import flow_report  # noqa: E402
from tools.flow_report import FlowReportError  # noqa: E402

DESIGN = Path("ihp-sg13g2") / "quadra_logic" / "base"


def fail(message):
    print(f"bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve() / "flow"
    run = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)])
    if run.returncode != 0:
        fail("the flow did not finish")

    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    try:
        slacks = flow_report.corner_slacks(reports / "6_corners.rpt")
        violations = flow_report.route_violations(logs / "5_2_route.log",
                                                  reports / "5_route_drc.rpt")
    except FlowReportError as error:
        fail(str(error))

    for corner in flow_report.CORNERS:
        print(f"corner {corner:<5} setup {slacks[(corner, 'setup')]:8.4f} ns"
              f"  hold {slacks[(corner, 'hold')]:8.4f} ns")
    final_log = logs / "6_report.log"
    area = re.search(r"^Design area .*$", final_log.read_text() if final_log.exists() else "", re.M)
    if area:
        print(area.group(0))

    print(f"setup_slack_ns = {flow_report.worst_slack(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {flow_report.worst_slack(slacks, 'hold'):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
