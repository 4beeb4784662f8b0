# Whole-loop bench

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from crissa import measure, oscillator, spice  # noqa: E402

REF_PERIOD = 4e-9
CYCLES = 120
TARGET_HZ = 4.0e9
START_ERROR = 40e-12
START_TOLERANCE = 3e-12
FIRST_EDGE = 3e-9
# The ring's own frequency depends on the time step (0.09% lower with 4 ps steps than with 1 ps), so
# the preset search steps the ring as the loop deck does. With the pump off, the phase then drifts
# by under 0.4 ps a cycle, and the pump's first correction at tt was 8.4 to 8.7 ps with steps of 4,
# 2 and 1 ps once that drift is taken out. At ff the deck stalled on a time step too small with
# 4 ps steps and ran with 3.5 ps and 3 ps.
MAX_STEP = 3e-12
PRESET = oscillator.Run(0.5e-9, 12, step=MAX_STEP)
# Fit the slope to the three samples around the crossing. The sampling edge follows the crossing
# by about 5 ps in lock, and a wider fit reaches the kick of the opening switch (at tt, 10.4 mV/ps
# over 4.5 ps either side, 11.9 over 6 ps and 11.4 over 7.5 ps).
SLOPE_WINDOW = 1.5 * MAX_STEP
LOAD = 20e-15

# Waveforms by name: the sampler's switch gate is ref_clk, its input the buffer outputs
PROBES = {"time": "time", "clock": "v(xdut.ref_clk)", "p1": "v(xdut.p1)", "n1": "v(xdut.n1)", "out_p": "v(out_p)",
          "out_n": "v(out_n)", "i_vdd": "i(vdd)", "vctrl": "v(xdut.vctrl)", "sample_p": "v(xdut.xsspd.bufp)",
          "sample_n": "v(xdut.xsspd.bufn)"}


def log(text):
    print(text, file=sys.stderr, flush=True)


def deck(corner, band, vctrl, delay, stop, probes, name):
    """The whole transistor loop from a preset band and vctrl, the reference's first edge at delay."""
    bits = oscillator.band_bits(band)
    pins = "\n".join(f"Vband{bit} band{bit} 0 {{{value}*vdd}}" for bit, value in zip((4, 3, 2, 1, 0), bits))
    start = ".ic v(xdut.p1)={vdd-0.1} v(xdut.n1)={vdd-0.25} v(xdut.xrefbuf.second)=0"
    return f"""crissa loop at {corner['name']}
{spice.includes()}.include "{ROOT}/analog/crissa.sp"

* Supply and reference through 50 ohms
Vdd vdd 0 {{vdd}}
Vref src 0 PULSE(0 {{vdd}} {delay:.6e} 60p 60p 1.94n 4n)
Rs src ref_in 50

* Logic pins held: preset band, sampling pump on, helper off
{pins}
Vpreset vctrl_preset 0 0
Vhelper helper_en 0 0
Vsspd sspd_en 0 {{vdd}}
Vpd pd 0 0

Xdut vdd 0 ref_in out_p out_n band4 band3 band2 band1 band0 vctrl_preset helper_en sspd_en pd
+ ref_clk_logic div4_clk active phase_ok crissa

* Loads: converter input on the outputs, flip-flop clock pins on the logic inputs
Cout_p out_p 0 {LOAD:.3e}
Cout_n out_n 0 {LOAD:.3e}
Clogic_clk ref_clk_logic 0 1f
Cdiv4 div4_clk 0 1f
Cactive active 0 1f
Cphase_ok phase_ok 0 1f

* Preset vctrl on both filter nodes, kick the ring, and set the reference buffer's latch low
* The buffer's hysteresis makes it bistable at the operating point, and a reference that has been
* running and now sits low leaves it low.
.ic v(xdut.vctrl)={vctrl:.6f} v(xdut.xfilter.zero)={vctrl:.6f}
{start}

* Shunt every node by 1 Gohm: the operating point of the whole loop fails without it, and 0.7 nA at most
* is negligible against the pumps and the loop filter (10 ms on C1)
.options method=trap rshunt=1e9
{spice.transient(MAX_STEP, stop, name, probes)}.end
"""


def preset(corner):
    """The band nearest TARGET_HZ at mid vctrl, and the vctrl that puts it there, from the ring with its loads."""
    mid = corner["vdd"] / 2
    frequencies = {}

    def at_mid(band):
        if band not in frequencies:
            frequencies[band] = oscillator.ring_frequency(band, mid, guess_hz=TARGET_HZ, run=PRESET)
        return frequencies[band]

    # Bisect the band code: band 0 is the fastest
    fast, slow = 0, oscillator.BANDS - 1
    if not at_mid(fast) >= TARGET_HZ >= at_mid(slow):
        raise measure.MeasurementError(f"no band reaches {TARGET_HZ / 1e9:g} GHz at mid vctrl "
                                       f"({at_mid(slow) / 1e9:.3f} to {at_mid(fast) / 1e9:.3f} GHz)")
    while slow - fast > 1:
        middle = (fast + slow) // 2
        if at_mid(middle) >= TARGET_HZ:
            fast = middle
        else:
            slow = middle
    band = (fast, slow)[oscillator.nearest_bands([at_mid(fast), at_mid(slow)])[0]]
    vctrl = oscillator.find_vctrl(band, TARGET_HZ, run=PRESET)
    return band, vctrl, oscillator.ring_frequency(band, vctrl, guess_hz=TARGET_HZ, run=PRESET)


def simulate(corner, band, vctrl, delay, stop, name):
    saved = [probe for key, probe in PROBES.items() if key != "time"]
    spice.run(deck(corner, band, vctrl, delay, stop, saved, name), name)
    path = spice.folder() / f"{name}.txt"
    waves = spice.read_wrdata(path, stop)
    path.rename(spice.folder() / f"{name}.waves.txt")
    return {key: waves[probe] for key, probe in PROBES.items()}


def main():
    corner = spice.corner()
    level = corner["vdd"] / 2

    log(f"loop: finding the preset band and vctrl at {corner['name']}")
    band, vctrl, frequency = preset(corner)
    log(f"loop: band {band}, vctrl {vctrl:.4f} V gives {frequency / 1e9:.5f} GHz")

    log("loop: aligning the first sampling edge")
    waves = simulate(corner, band, vctrl, FIRST_EDGE, FIRST_EDGE + 1e-9, "align")
    delay = FIRST_EDGE + measure.first_edge_shift(waves["time"], waves["clock"], waves["p1"], waves["n1"], level,
                                                  START_ERROR)

    stop = delay + CYCLES * REF_PERIOD + 0.5e-9
    log(f"loop: running {CYCLES} reference cycles to {stop * 1e9:.1f} ns")
    waves = simulate(corner, band, vctrl, delay, stop, "loop")
    time_axis = waves["time"]

    errors = measure.phase_errors(time_axis, waves["clock"], waves["p1"], waves["n1"], level, 1 / TARGET_HZ)
    errors = errors[:CYCLES]
    np.savetxt(spice.folder() / "phase_errors_ps.txt", errors * 1e12, fmt="%.4f")
    if abs(errors[0] - START_ERROR) > START_TOLERANCE:
        raise measure.MeasurementError(f"the first phase error is {errors[0] * 1e12:.2f} ps, not {START_ERROR * 1e12:.0f} ps")

    locked = measure.locked(errors)
    print(f"locked = {locked}")
    print(f"start_error_ps = {errors[0] * 1e12:.3f}")
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    try:
        settle, final = measure.settling(errors)
        print(f"settle_cycles = {settle}")
        print(f"static_error_ps = {abs(final) * 1e12:.3f}")
    except measure.MeasurementError as error:
        log(f"loop: not settled: {error}")

    # Take power, swing and slope over the last 10 cycles
    window = (stop - 10 * REF_PERIOD - 0.5e-9, stop - 0.5e-9)
    power = measure.mean_power(time_axis, -waves["i_vdd"], corner["vdd"], *window)
    print(f"power_mw = {power * 1e3:.4f}")
    swing = measure.swing_pp(time_axis, waves["out_p"], waves["out_n"], *window, 1 / TARGET_HZ)
    print(f"out_swing_mv = {swing * 1e3:.2f}")
    clock = measure.crossings(time_axis, waves["clock"], level, "rise")
    recent = clock[(clock >= window[0]) & (clock <= window[1])]
    slope = measure.median_slope(time_axis, waves["sample_p"] - waves["sample_n"], recent, SLOPE_WINDOW)
    print(f"sampler_slope_mv_per_ps = {abs(slope) * 1e-9:.3f}")
    print(f"final_vctrl_v = {waves['vctrl'][-1]:.4f}")
    spice.print_minutes()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        log(f"loop: {error}")
        sys.exit(1)
