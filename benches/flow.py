"""Flow bench: the logic through the kit's OpenROAD flow, judged at the slow and fast corners"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from crissa import flowreport, spice  # noqa: E402

BUILD = ROOT / "build" / "flow"
REPORTS = BUILD / "reports" / "asap7" / "crissa_ctrl" / "base"
LOGS = BUILD / "logs" / "asap7" / "crissa_ctrl" / "base"


def main():
    # Run the flow and its timing
    print("running the logic's flow", flush=True)
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")])
    if done.returncode != 0:
        print("flow bench: the flow failed", file=sys.stderr)
        return 1

    # Keep the reports beside the bench's log
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        for report in (BUILD / "timing").glob("timing_*.rpt"):
            shutil.copy(report, folder)

    # Read the figures
    try:
        found = flowreport.figures(BUILD / "timing", LOGS / "5_2_route.log", REPORTS / "5_route_drc.rpt")
    except flowreport.ReportError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    print(f"violations = {found['violations']}")
    for corner in flowreport.CORNERS:
        print(f"setup_slack_{corner}_ns = {found[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {found[f'hold_slack_{corner}_ns']:.4f}")
    spice.print_minutes()
    return 0


if __name__ == "__main__":
    sys.exit(main())
