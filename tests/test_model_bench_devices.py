"""The model bench's noise probes name the ring stage's own tail devices"""

import importlib.util
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def model_bench():
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def stage_tails():
    """Devices of ring_stage by name (lower case), each with its gate net."""
    text = (ROOT / "analog" / "ring.sp").read_text()
    body = re.search(r"(?ms)^\.subckt ring_stage\b.*?^\.ends", text).group(0)
    return {words[0].lower(): words[2].lower() for words in (line.split() for line in body.splitlines())
            if words and words[0][0] in "Nn"}


def test_every_tail_device_of_the_stage_is_probed_once():
    bench = model_bench()
    gates = stage_tails()
    for group, net in (("ts", "vbs"), ("tx", "vbx")):
        probed = bench.TAIL_DEVICES[group]
        tails = sorted(name for name, gate in gates.items() if gate == net)
        print(f"model bench: {group} probes {len(probed)} devices, the stage has {len(tails)} gated by {net}")
        assert sorted(probed) == tails

