"""Logic bench: the RTL's loops closed around the plant, in Icarus under cocotb"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from crissa import cosim, spice  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work" / "logic" / "bench")).resolve()
    result = folder / "cases.json"
    result.unlink(missing_ok=True)

    # Run every case in one simulation
    print("running the logic cases against the plant", flush=True)
    try:
        cosim.run_cocotb(folder / "cocotb", "cases", "logic_cases", {"CRISSA_RESULT": str(result)})
        missed = cosim.case_failures(result)
    except cosim.CosimError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name in missed:
        print(f"missed: {name}")
    print(f"failures = {len(missed)}")
    spice.print_minutes()
    return 0


if __name__ == "__main__":
    sys.exit(main())
