# Sampling detector bench

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from crissa import detector, pump, spice  # noqa: E402
from crissa.measure import MeasurementError  # noqa: E402

REF_PERIOD = pump.REF_PERIOD
OSC_HZ = pump.OSC_HZ
HELD_POINTS = (-0.3, -0.15, 0.0, 0.15, 0.3)

# Sine offsets (s) of ring phase 1's rising zero crossing ahead of the sampling edge
SINE_OFFSETS = (0.0, -16e-12)

# One settling cycle, then one measured cycle, at 1 ps steps
SINE_STOP = REF_PERIOD + 4.1e-9
SEARCH_SPAN = 30e-12


def log(text):
    print(text, file=sys.stderr, flush=True)


def sine_run(index, phase, enable):
    return pump.simulate("sspd_tb sine input", pump.sine_inputs(phase), enable, SINE_STOP, pump.SINE_STEP,
                         f"sspd_sine{index}")


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    enable = "Ven en 0 {vdd}"

    # Pump curve and pulse, with the pump switched off for the last cycles
    # The phase window holds in time and is measured by the model bench, so the DC-stepped window search is left out.
    curve = pump.charge_curve(name="sspd_curve", off_cycles=2, window=False)
    held, charge = np.array(curve.pump_curve_v), np.array(curve.pump_curve_c)
    figures = {}
    for point in HELD_POINTS:
        label = f"q_{'m' if point < 0 else 'p'}{abs(point) * 1000:.0f}_fc".replace("p0_", "0_")
        figures[label] = detector.value_at(held, charge, point) * 1e15
    figures["linearity_error_pct"] = curve.linearity_error_pct
    gain = detector.small_signal_gain(held, charge)
    figures["pump_gm_us"] = -gain / curve.pulse_width_s * 1e6
    figures["pulse_ns"] = curve.pulse_width_s * 1e9
    figures["pulse_delay_ps"] = curve.pulse_delay_s * 1e12
    figures["q_off_fc"] = curve.charge_off_c * 1e15

    # Align the sine to the sampling edge of the measured cycle
    edge = curve.first_edge_s % REF_PERIOD + REF_PERIOD
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = []
        for index, offset in enumerate(SINE_OFFSETS):
            phase = (-360 * OSC_HZ * (edge + offset)) % 360
            log(f"sspd_tb: 4 GHz sine, ring crossing {offset * 1e12:+.0f} ps from the sampling edge")
            jobs.append(pool.submit(sine_run, index, phase, enable))
        runs = [job.result() for job in jobs]

    # Charge and timing at each offset
    offsets, charges = [], []
    for waves in runs:
        clock = pump.sampling_edges(waves["time"], waves["clock"], vdd)[:2]
        if clock.size < 2:
            raise MeasurementError("the sine run has no whole measured cycle")
        ring = waves["vp"] - waves["vn"]
        zeros = detector.crossings(waves["time"], ring, 0.0, "rise")
        offsets.append(zeros[np.argmin(np.abs(zeros - clock[0]))] - clock[0])
        charges.append(detector.charges(waves["time"], waves["pump"], clock - 0.5e-9)[0])

    # Slope and delay while tracking, ahead of the measured edge
    waves = runs[0]
    clock = pump.sampling_edges(waves["time"], waves["clock"], vdd)
    track = clock[0] - REF_PERIOD + 2.3e-9
    sampled = waves["hp"] - waves["hn"]
    buffered = waves["bufp"] - waves["bufn"]
    slope = detector.slope_at_rise(waves["time"], sampled, track)
    figures["slope_mv_per_ps"] = slope * 1e-9
    figures["buffer_delay_ps"] = detector.delay(waves["time"], waves["vp"] - waves["vn"], buffered, track) * 1e12
    figures["zero_charge_ps"] = detector.zero_of_line(offsets, charges) * 1e12

    # Parts of the zero-charge phase: the switch's effective sampling moment, the pump's own zero
    held_value = detector.sample_at(waves["time"], sampled, clock[0] + 1e-9)[0]
    moment = detector.sampling_moment(waves["time"], buffered, held_value, clock[0], SEARCH_SPAN)
    figures["offset_switch_ps"] = (moment - clock[0]) * 1e12
    figures["offset_pump_ps"] = -detector.zero_of_curve(held, charge) / slope * 1e12
    parts = figures["offset_switch_ps"] - figures["buffer_delay_ps"] + figures["offset_pump_ps"]
    figures["offset_other_ps"] = figures["zero_charge_ps"] - parts

    # Loop gain per radian of oscillator phase
    omega = 2 * np.pi * OSC_HZ
    figures["kpd_ua_per_rad"] = figures["pump_gm_us"] * 1e-6 * slope * curve.pulse_width_s / (REF_PERIOD * omega) * 1e6
    per_second = (charges[1] - charges[0]) / (offsets[1] - offsets[0])
    figures["kpd_sine_ua_per_rad"] = abs(per_second) / omega / REF_PERIOD * 1e6

    # Supply current over the measured cycle
    span = (waves["time"] >= clock[0]) & (waves["time"] < clock[1])
    current = -np.trapezoid(waves["supply"][span], waves["time"][span])
    figures["supply_ma"] = current / (waves["time"][span][-1] - waves["time"][span][0]) * 1000

    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    spice.print_minutes()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError) as error:
        log(f"sspd_tb: {error}")
        sys.exit(1)
