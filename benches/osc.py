"""Oscillator bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from crissa import oscillator as osc
from crissa import spice
from crissa.measure import MeasurementError

LOW, HIGH = osc.WINDOW
MID = round((LOW + HIGH) / 2, 3)
DRIFT_TEMPS = (-40.0, 125.0)
DRIFT_SUPPLIES = (0.665, 0.735)
DRIFT = osc.Run(0.0, 4, 80, skip=2, options=osc.LOOSE)


def progress(text):
    print(text, file=sys.stderr, flush=True)


def main():
    corner = spice.corner()
    progress(f"osc at {corner['name']}: {corner['vdd']} V, {corner['temp']} C")

    # Sweep every band at three control voltages
    progress(f"sweeping {osc.BANDS} bands at {LOW}, {MID} and {HIGH} V")
    table = osc.sweep_bands((LOW, MID, HIGH))
    f_at = {v: [table[band, v][0] for band in range(osc.BANDS)] for v in (LOW, MID, HIGH)}
    osc.write_band_table(spice.folder() / "osc_bands.txt", f_at[LOW], f_at[MID], f_at[HIGH])

    # Judge range, overlap, steps and monotonicity
    f_low = f_at[LOW][-1]
    f_high = f_at[HIGH][0]
    overlaps = osc.adjacent_overlaps_pct(f_at[LOW], f_at[HIGH])
    overlap = osc.worst(overlaps)
    step = osc.worst(osc.band_steps_pct(f_at[MID]), lowest=False)
    monotonic = all(osc.falls_strictly(f_at[v]) for v in (LOW, MID, HIGH))

    # Measure the gain at the band nearest 4 GHz
    band = osc.nearest_bands(f_at[MID], osc.TARGET_HZ, 1)[0]
    progress(f"band {band} is nearest {osc.TARGET_HZ / 1e9:g} GHz; gain at {MID} V")
    f_below = osc.ring_frequency(band, MID - 0.05, guess_hz=0.97 * f_at[LOW][band], run=DRIFT)
    f_above = osc.ring_frequency(band, MID + 0.05, guess_hz=0.97 * f_at[MID][band], run=DRIFT)
    gain = osc.kvco(MID - 0.05, f_below, MID + 0.05, f_above)

    # Hold the two nearest bands over temperature and supply
    margins = []
    for code in osc.nearest_bands(f_at[MID], osc.TARGET_HZ, 2):
        nominal = [(v, f_at[v][code]) for v in (LOW, MID, HIGH)]
        first = min(max(osc.estimate_vctrl(nominal, osc.TARGET_HZ), LOW), HIGH)
        slope = osc.kvco(LOW, f_at[LOW][code], HIGH, f_at[HIGH][code])
        for temp in DRIFT_TEMPS:
            for vdd in DRIFT_SUPPLIES:
                progress(f"band {code} at {temp:g} C, {vdd} V: searching vctrl for 4 GHz")
                # Pair the first run with a point on the nominal slope, so the first step is a Newton step
                f_first = osc.ring_frequency(code, first, temp, vdd, guess_hz=0.95 * osc.TARGET_HZ, run=DRIFT)
                start = [(first - 0.05, f_first - 0.05 * slope), (first, f_first)]
                vctrl = osc.find_vctrl(code, osc.TARGET_HZ, temp, vdd, start=start, run=DRIFT)
                note = "" if LOW <= vctrl <= HIGH else " (out of the window)"
                progress(f"  band {code} at {temp:g} C, {vdd} V needs {vctrl:.4f} V{note}")
                margins.append(osc.window_margin(vctrl))
                # Start the next case from this one, which lies nearer than the nominal estimate
                first = min(max(vctrl, LOW), HIGH)

    # Print the figures
    figures = {
        "f_low_ghz": f_low / 1e9,
        "f_high_ghz": f_high / 1e9,
        "overlap_pct": overlap,
        "kvco_ghz_per_v": gain / 1e9,
        "band_step_pct": step,
        "band_monotonic": int(monotonic),
        "band_4ghz": band,
        "f_vlow_ghz": f_at[LOW][band] / 1e9,
        "f_vmid_ghz": f_at[MID][band] / 1e9,
        "f_vhigh_ghz": f_at[HIGH][band] / 1e9,
        "swing_vlow_mv": table[band, LOW][1] * 1e3,
        "swing_vhigh_mv": table[band, HIGH][1] * 1e3,
        "drift_margin_mv": osc.worst(margins) * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    spice.print_minutes()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, osc.OscillatorError, MeasurementError) as error:
        print(f"osc: {error}", file=sys.stderr)
        sys.exit(1)
