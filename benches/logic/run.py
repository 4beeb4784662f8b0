"""Logic bench: the RTL's loops closed around the plant, in Icarus under cocotb"""

import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from crissa import cosim, spice  # noqa: E402


def misses(path):
    """Missed cases in the result file, as those counted and those listed as known misses."""
    missed = cosim.case_failures(path)
    rows = {row["name"]: row for row in json.loads(Path(path).read_text())}
    if any(not isinstance(row.get("listed", False), bool) for row in rows.values()):
        raise cosim.CosimError(f"{path}: a case's listed mark is not true or false")
    listed = [name for name in missed if rows[name].get("listed", False)]
    return [name for name in missed if name not in listed], listed


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work" / "logic" / "bench")).resolve()
    result = folder / "cases.json"
    result.unlink(missing_ok=True)

    # Run every case in one simulation
    print("running the logic cases against the plant", flush=True)
    try:
        cosim.run_cocotb(folder / "cocotb", "cases", "logic_cases", {"CRISSA_RESULT": str(result)})
        missed, listed = misses(result)
    except cosim.CosimError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name in missed:
        print(f"missed: {name}")
    for name in listed:
        print(f"listed miss, not counted: {name}")
    print(f"failures = {len(missed)}")
    spice.print_minutes()
    return 0


if __name__ == "__main__":
    sys.exit(main())
