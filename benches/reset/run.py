"""Reset test of crissa_ctrl in Icarus"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from crissa import cosim, spice  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work" / "reset")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    testbench = Path(os.environ.get("CRISSA_RESET_TB", ROOT / "benches" / "reset" / "reset_tb.sv"))
    sources = os.environ.get("CRISSA_RTL")
    sources = [Path(sources) / name for name in cosim.RTL] if sources else cosim.rtl_sources()

    # Compile and run the testbench
    print("compiling crissa_ctrl with the reset testbench", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "reset.vvp")]
                              + [str(path) for path in sources + [testbench]],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr, file=sys.stderr)
        return 1
    done = subprocess.run(["vvp", "-n", str(folder / "reset.vvp")], capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    (folder / "reset.log").write_text(log)
    for line in log.splitlines():
        if "unknown output bits" in line:
            print(line, flush=True)
    if done.returncode != 0:
        print(log, file=sys.stderr)
        return 1
    print(f"unknown_outputs = {cosim.unknown_outputs(log)}")
    spice.print_minutes()
    return 0


if __name__ == "__main__":
    sys.exit(main())
