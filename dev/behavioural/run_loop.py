# Behavioural loop run at typical
#
# Development only: the behavioural blocks in this folder replace their transistor versions, because
# ngspice keeps the first definition of a subcircuit. Nothing here is part of the product or of CI.

import importlib.util
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))



def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "/tmp/run_lead/behavioural").resolve()
    run.mkdir(parents=True, exist_ok=True)
    swapped = sys.argv[2].split(",") if len(sys.argv) > 2 else ["ring", "sspd", "refbuf", "bias", "stubs"]

    # Write the typical header and the netlist, behavioural blocks first
    pdk = os.environ["PDK_ROOT"]
    (run / "header.spice").write_text(f".include {pdk}/asap7/models/ngspice/7nm_TT.pm\n.option seed=1\n.temp 25\n"
                                      ".param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n.param cwire=1.5e-16\n")
    blocks = ["bias", "refbuf", "ring", "sspd", "loopfilter", "divider", "pfd", "dzpump", "outbuf"]
    text = [(HERE / f"{name}.sp").read_text() for name in swapped]
    text += [(ROOT / "analog" / f"{name}.sp").read_text() for name in blocks]
    (run / "cells.spice").write_text("\n".join(text))
    (run / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    os.environ.update({"SIGNOFF_HEADER": str(run / "header.spice"), "SIGNOFF_NETLIST": str(run / "cells.spice"),
                       "SIGNOFF_DIR": str(run), "SPICE_USERINIT_DIR": str(run), "SIGNOFF_CORNER": "tt",
                       "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25", "SIGNOFF_RSCALE": "1.0",
                       "SIGNOFF_CSCALE": "1.0", "SIGNOFF_CWIRE": "1.5e-16"})

    # Preset the behavioural ring analytically when it stands in

    spec = importlib.util.spec_from_file_location("loop", ROOT / "benches" / "loop.py")
    loop = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loop)
    if "ring" in swapped:
        loop.preset = lambda corner: (11, 0.35 + (4e9 - 6.8e9 / (1 + 0.071 * 11)) / 1.9e9, 4e9)
    loop.main()


if __name__ == "__main__":
    main()
