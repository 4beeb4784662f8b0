"""Routed logic plot

This script generated doc/logic_layout.png from the GDS of the logic's flow, for example
`.venv/bin/python doc/logic_layout.py build/flow/results/asap7/crissa_ctrl/base/6_final.gds --run "..."`.
The layout is drawn by the klayout module in $PYTHON_EXE, and the title, legend and axes by Matplotlib.
"""

import argparse
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "flow" / "results" / "asap7" / "crissa_ctrl" / "base" / "6_final.gds"
WIDTH = 640

# Metal layers of the kit's GDS, with their colours in the plot
METALS = [("M1", 19, 0x1f77b4), ("M2", 20, 0xd62728), ("M3", 30, 0x2ca02c), ("M4", 40, 0x9467bd),
          ("M5", 50, 0xff7f0e), ("M6", 60, 0x17becf), ("M7", 70, 0x8c564b)]


def render(gds, out):
    """Draw the metals of the GDS's top cell into out, and print its bounding box in µm as JSON."""
    import klayout.db as db
    import klayout.lay as lay

    technology = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "KLayout" / "asap7.lyt"

    # Load the layout and show its metals only
    view = lay.LayoutView()
    view.load_layout(gds, str(technology), True)
    view.clear_layers()
    for name, layer, colour in METALS:
        properties = lay.LayerPropertiesNode()
        properties.name = name
        properties.source = f"{layer}/0@1"
        properties.fill_color = properties.frame_color = 0xff000000 | colour
        properties.dither_pattern = 2
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()

    # Draw exactly the top cell's box, so the axes can carry µm
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image_with_options(out, WIDTH, height, 1, 1, 0, box, False)
    print(json.dumps({"left": box.left, "right": box.right, "bottom": box.bottom, "top": box.top}))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="?", default=str(GDS))
    parser.add_argument("--out", default=str(ROOT / "doc" / "logic_layout.png"))
    parser.add_argument("--run", help="the run that made the GDS, printed on the plot")
    parser.add_argument("--render", metavar="PNG", help="only draw the bare layout into PNG (run by $PYTHON_EXE)")
    arguments = parser.parse_args()

    if not Path(arguments.gds).is_file():
        print(f"logic_layout: no GDS at {arguments.gds}; run flow/run.py first", file=sys.stderr)
        return 1
    if arguments.render:
        render(arguments.gds, arguments.render)
        return 0
    if not (arguments.run or "").strip():
        parser.error("name the run that made the GDS with --run")

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.image as image
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch

    # Draw the bare layout with klayout's own Python
    print(f"logic_layout: drawing {arguments.gds} from {arguments.run}", flush=True)
    klayout_python = os.environ.get("PYTHON_EXE")
    if not klayout_python:
        print("logic_layout: PYTHON_EXE is not set, so no Python has the klayout module", file=sys.stderr)
        return 1
    with tempfile.TemporaryDirectory() as folder:
        bare = Path(folder) / "bare.png"
        done = subprocess.run([klayout_python, __file__, arguments.gds, "--render", str(bare)],
                              capture_output=True, text=True)
        if done.returncode != 0 or not bare.is_file():
            print(f"logic_layout: klayout failed: {done.stderr.strip()}", file=sys.stderr)
            return 1
        box = json.loads(done.stdout.strip().splitlines()[-1])
        picture = image.imread(bare)

    # Frame it with a title, the metals' legend, µm axes and the run
    figure, axes = plt.subplots(figsize=(7.2, 6.3), dpi=90)
    axes.imshow(picture, extent=(box["left"], box["right"], box["bottom"], box["top"]), interpolation="nearest")
    axes.set_xlabel("x (µm)")
    axes.set_ylabel("y (µm)")
    axes.set_title("Control logic crissa_ctrl after routing, ASAP7 stock OpenROAD flow, metals M1 to M7", fontsize=9)
    handles = [Patch(color=f"#{colour:06x}", label=name) for name, _, colour in METALS]
    axes.legend(handles=handles, fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0), title="layer")
    figure.text(0.01, 0.01, f"Routed logic from {arguments.run}. Made by doc/logic_layout.py.", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(arguments.out)
    print(f"logic_layout: wrote {arguments.out} ({Path(arguments.out).stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
