"""Routed logic plot

This script generated doc/logic_layout.png from the GDS of the logic's flow, for example
`$PYTHON_EXE doc/logic_layout.py --run "flow/run.py on the work tree of 2026-12-22"`.
It needs the klayout Python module, which $PYTHON_EXE has.
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "flow" / "results" / "asap7" / "crissa_ctrl" / "base" / "6_final.gds"
SIZE = 640

# Metal layers of the kit's GDS, with their colours in the plot
METALS = [("M1", 19, 0x1f77b4), ("M2", 20, 0xd62728), ("M3", 30, 0x2ca02c), ("M4", 40, 0x9467bd),
          ("M5", 50, 0xff7f0e), ("M6", 60, 0x17becf), ("M7", 70, 0x8c564b)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default=str(GDS))
    parser.add_argument("--out", default=str(ROOT / "doc" / "logic_layout.png"))
    parser.add_argument("--run", required=True, help="the run that made the GDS, printed in the log")
    arguments = parser.parse_args()

    if not Path(arguments.gds).is_file():
        print(f"logic_layout: no GDS at {arguments.gds}; run flow/run.py first", file=sys.stderr)
        return 1
    technology = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "KLayout" / "asap7.lyt"

    # Load the layout and show its metals only
    view = lay.LayoutView()
    view.load_layout(arguments.gds, str(technology), True)
    view.clear_layers()
    for name, layer, colour in METALS:
        properties = lay.LayerPropertiesNode()
        properties.name = name
        properties.source = f"{layer}/0@1"
        properties.fill_color = properties.frame_color = 0xff000000 | colour
        properties.dither_pattern = 2
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()

    # Draw the whole block
    print(f"logic_layout: drawing {arguments.gds} from {arguments.run}", flush=True)
    view.save_image_with_options(arguments.out, SIZE, SIZE, 1, 1, 0, db.DBox(), False)
    print(f"logic_layout: wrote {arguments.out} ({Path(arguments.out).stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
