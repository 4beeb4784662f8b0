"""Tone bench"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from crissa import oscillator as osc  # noqa: E402
from crissa import spectrum, spice  # noqa: E402
from crissa.measure import MeasurementError  # noqa: E402
from model import ring  # noqa: E402

MID = 0.35
PROBES = (0, 15, 31)

# The tone sits 5% of the carrier above it, where the exact linear ring differs from equation (14)
# by only 0.3 dB, and the record holds six periods of the offset so that the carrier's leakage
# stays under the window's sidelobes.
OFFSET_SHARE = 0.05
RECORD_BINS = 6
TONE_AMPLITUDE = 0.5e-6
SETTLE = 2e-9
STEPS_PER_CYCLE = 80


def progress(text):
    print(text, file=sys.stderr, flush=True)


def nearest_band():
    """Band estimated nearest 4 GHz at mid vctrl, from a parabola of 1/f through three probed bands.

    The estimate can pick a neighbour of the nearest band, which serves the shaping check as well.
    """
    periods = []
    guess = 5e9
    for band in PROBES:
        frequency, _ = osc.simulate(band, MID, guess_hz=guess, run=osc.SWEEP)
        periods.append(1 / frequency)
        guess = 0.5 * frequency
    fit = np.polyfit(PROBES, periods, 2)
    estimates = 1 / np.polyval(fit, np.arange(osc.BANDS))
    return osc.nearest_bands(estimates, osc.TARGET_HZ, 1)[0], estimates


def tone_run(band, tone_hz, stop, step):
    """The ring with its loads and a current tone into p1, written as v(p1) and v(n1)."""
    name = f"tone_b{band:02d}"
    source = f"* current tone into phase 1\nItone 0 p1 dc 0 sin(0 {TONE_AMPLITUDE:.6g} {tone_hz:.9g})\n"
    decks = []
    for factor, stepping in ((1, "source"), (0.5, "gmin")):
        deck = osc.ring_deck(band, MID, stop, f"{name}.txt", max_step=step * factor, stepping=stepping)
        cut = deck.index(".control")
        decks.append(deck[:cut] + source + "\n" + deck[cut:])
    spice.run_first_passing(decks, name, "with half the step and gmin stepping")
    return spice.read_wrdata(spice.folder() / f"{name}.txt", stop=stop)


def main():
    corner = spice.corner()
    progress(f"tone at {corner['name']}: {corner['vdd']} V, {corner['temp']:g} C")

    # Pick a band near 4 GHz
    band, estimates = nearest_band()
    progress(f"band {band}, estimated at {estimates[band] / 1e9:.3f} GHz")

    # Measure the carrier, the node capacitance and the stage at its zero crossing
    # The linear ring takes the measured carrier and node capacitance, and R = sqrt(3)/(omega0·C).
    # The stage's small-signal R at the zero crossing is printed beside it for comparison.
    capacitance, carrier = ring.node_capacitance_measured(band, MID, estimates[band])
    resistance = ring.resistance(2 * math.pi * carrier, capacitance)
    stage = ring.stage_parameters(band, MID)
    progress(f"carrier {carrier / 1e9:.4f} GHz, C {capacitance * 1e15:.1f} fF, R {resistance:.1f} ohm; "
             f"at the zero crossing R {stage['r']:.1f} ohm, Gm·R {stage['gm_r']:.3f}")

    # Inject the tone and resolve its sideband
    tone_hz = carrier * (1 + OFFSET_SHARE)
    offset_guess = tone_hz - carrier
    stop = float(f"{SETTLE + (RECORD_BINS + 0.5) / offset_guess:.4e}")
    step = min(1 / (STEPS_PER_CYCLE * carrier), osc.LONGEST_STEP)
    progress(f"tone of {TONE_AMPLITUDE * 1e6:g} uA at {tone_hz / 1e9:.4f} GHz into p1, {stop * 1e9:.1f} ns")
    data = tone_run(band, tone_hz, stop, step)
    time, signal = data["time"], data["v(p1)"] - data["v(n1)"]

    # Take the carrier from the record itself, then the offset from the known tone
    window_stop = stop - 0.5 / offset_guess
    cycles = int((window_stop - SETTLE) * carrier * 0.98)
    measured_carrier, _, _ = osc.cycle_frequency(time, signal, SETTLE, cycles)
    offset = tone_hz - measured_carrier
    start = window_stop - RECORD_BINS / offset
    if start < SETTLE * 0.5:
        raise MeasurementError(f"the carrier moved to {measured_carrier / 1e9:.4f} GHz, too far for the record")
    amplitude, upper, lower = spectrum.sidebands(time, signal, measured_carrier, offset, start, window_stop, step)

    # Compare with the shaping of equation (14)
    omega0 = 2 * math.pi * measured_carrier
    d_omega = 2 * math.pi * offset
    linear_r = ring.resistance(omega0, capacitance)
    predicted = ring.tone_sideband(linear_r, omega0, d_omega, TONE_AMPLITUDE)
    exact = TONE_AMPLITUDE * abs(ring.node_response(omega0 + d_omega, linear_r, omega0))
    small_signal = ring.tone_sideband(stage["r"], omega0, d_omega, TONE_AMPLITUDE)
    figures = {
        "band": band,
        "carrier_ghz": measured_carrier / 1e9,
        "offset_mhz": offset / 1e6,
        "tone_ua": TONE_AMPLITUDE * 1e6,
        "ring_c_ff": capacitance * 1e15,
        "ring_r_ohm": linear_r,
        "zero_crossing_r_ohm": stage["r"],
        "zero_crossing_gm_r": stage["gm_r"],
        "carrier_mv": amplitude * 1e3,
        "sideband_uv": upper * 1e6,
        "mirror_uv": lower * 1e6,
        "sideband_pair_uv": math.hypot(upper, lower) * 1e6,
        "predicted_uv": predicted * 1e6,
        "exact_linear_uv": exact * 1e6,
        "zero_crossing_predicted_uv": small_signal * 1e6,
        "sideband_dbc": spectrum.db(upper / amplitude),
        "mirror_dbc": spectrum.db(lower / amplitude),
        "predicted_dbc": spectrum.db(predicted / amplitude),
        "shaping_error_db": spectrum.level_error_db(upper, predicted),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    spice.print_minutes()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, osc.OscillatorError, MeasurementError, ring.RingModelError) as error:
        print(f"tone: {error}", file=sys.stderr)
        sys.exit(1)
