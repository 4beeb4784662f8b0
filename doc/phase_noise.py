"""Phase noise plot by source

This script generated doc/phase_noise.png from the parameters.json that the model bench wrote,
for example `.venv/bin/python doc/phase_noise.py build/signoff/crissa/.../parameters.json --run "..."`.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import noise  # noqa: E402
from model.parameters import Parameters  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parameters", help="parameters.json from a model bench run")
    parser.add_argument("--run", required=True, help="the run that made the file, printed on the plot")
    parser.add_argument("--out", default=str(Path(__file__).with_name("phase_noise.png")))
    arguments = parser.parse_args()

    # Shape every source through the closed loop, to 100 MHz and carried on to 2 GHz
    params = Parameters.load(arguments.parameters)
    offsets = np.asarray(params.noise["offset_hz"], float)
    sides = params.noise["sides"]
    sources = {name: (side, np.asarray(params.noise[name], float)) for name, side in sides.items()}
    budget, _ = noise.jitter_budget(params, offsets, sources)
    wide, shaped, grid = noise.wide_jitter_budget(params, offsets, sources)
    snr = noise.jitter_snr_db(wide["total"], noise.WIDE_BAND_HZ[1])
    print(f"plotting {len(shaped)} sources at {params.corner}, {budget['total'] * 1e12:.2f} ps rms to 100 MHz, "
          f"{wide['total'] * 1e12:.2f} ps to 2 GHz", flush=True)

    # Draw each source and the sum
    figure, axes = plt.subplots(figsize=(8.6, 4.4), dpi=80)
    top = noise.BAND_HZ[1]
    axes.axvspan(top, grid[-1], color="0.92", zorder=0, label="carried past the measured 100 MHz")
    for name, density in shaped.items():
        axes.semilogx(grid, noise.dbc_per_hz(density), label=f"{name} ({budget[name] * 1e12:.2f} ps)")
    total = sum(shaped.values())
    axes.semilogx(grid, noise.dbc_per_hz(total), "k", linewidth=2,
                  label=f"total ({budget['total'] * 1e12:.2f} ps; {wide['total'] * 1e12:.2f} ps to 2 GHz)")
    axes.set_xlabel("offset from 4.0 GHz (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_ylim(max(noise.dbc_per_hz(total).min() - 40, -180), noise.dbc_per_hz(total).max() + 10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0), title="rms jitter, 10 kHz to 100 MHz",
                title_fontsize=7)
    axes.set_title(f"Phase noise by source at {params.corner}, an estimate from simulated sensitivities\n"
                   f"and device noise, flicker from BSIM-CMG defaults. SNR at a 2 GHz input {snr:.1f} dB", fontsize=9)
    figure.text(0.99, 0.01, f"doc/phase_noise.py, {arguments.run}", ha="right", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"wrote {arguments.out}", flush=True)


if __name__ == "__main__":
    main()
