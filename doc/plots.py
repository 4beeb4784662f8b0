"""Datasheet plots from a sign-off run"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from crissa import oscillator, spice  # noqa: E402

CORNERS = ("tt", "ss", "ff")
STAMP = "Schematic, from {run}. Made by doc/plots.py."
LOCK_STAMP = "Schematic, from {run}. Dashed: the phase-domain model from the same start. Made by doc/plots.py."


def tuning(spec, run, out):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(9, 3.5), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        table = oscillator.read_band_table(spec / "osc" / corner / "osc_bands.txt")
        for column, label in (("f_low_hz", "vctrl 0.20 V"), ("f_mid_hz", "0.35 V"), ("f_high_hz", "0.50 V")):
            axis.plot(table["band"], table[column] / 1e9, marker=".", label=label)

        # Mark the output range
        axis.axhspan(3.5, 4.5, color="0.9", zorder=0, label="output range 3.5 to 4.5 GHz")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("band code")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    axes[0].legend(fontsize=7)
    figure.suptitle("Ring frequency of every band at three values of vctrl, with its real loads", fontsize=10)
    figure.text(0.01, 0.01, STAMP.format(run=run), fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out / "tuning.png", dpi=90)
    print(f"wrote {out / 'tuning.png'}", file=sys.stderr)


def lock(spec, run, out):
    figure, (errors, control) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in CORNERS:
        folder = spec / "loop" / corner
        phase = np.loadtxt(folder / "phase_errors_ps.txt")
        line, = errors.plot(np.arange(phase.size), phase, label=corner)
        model = np.loadtxt(folder / "model_errors_ps.txt")
        errors.plot(np.arange(model.size), model, linestyle="--", color=line.get_color(), linewidth=0.8,
                    label=f"{corner} model")
        waves = spice.read_wrdata(folder / "loop.waves.txt")
        control.plot(waves["time"] * 1e9, waves["v(xdut.vctrl)"], linewidth=0.6, label=corner)

    # Label both panels
    errors.axhspan(-15, 15, color="0.9", zorder=0, label="±15 ps, the static error limit")
    errors.set_title("Phase error, ref_clk rise to phase 1 crossing", fontsize=9)
    control.set_title("Control voltage", fontsize=9)
    errors.set_xlabel("reference cycle")
    errors.set_ylabel("phase error at phase 1 (ps)")
    control.set_xlabel("time (ns)")
    control.set_ylabel("vctrl (V)")
    for axis in (errors, control):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="upper right")
    figure.suptitle("Whole transistor loop from a 40 ps phase error, helper off, at tt, ss and ff", fontsize=10)
    figure.text(0.01, 0.01, LOCK_STAMP.format(run=run), fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out / "lock.png", dpi=90)
    print(f"wrote {out / 'lock.png'}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description="Draw the tuning curves and the lock transient of a sign-off run.")
    parser.add_argument("build", type=Path, help="the run's folder, for example build/signoff/crissa")
    parser.add_argument("--run", required=True, help="the run's name, printed on each plot")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--only", choices=("tuning", "lock"), help="draw one plot only")
    args = parser.parse_args()
    if not args.run.strip():
        parser.error("name the run that made the figures with --run")
    spec = args.build / "spec"
    try:
        if args.only != "lock":
            tuning(spec, args.run, args.out)
        if args.only != "tuning":
            lock(spec, args.run, args.out)
    except (OSError, ValueError, spice.SimulationError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
