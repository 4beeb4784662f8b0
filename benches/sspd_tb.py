# Sampling detector bench

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from crissa import detector, spice  # noqa: E402
from crissa.measure import MeasurementError  # noqa: E402

REF_PERIOD = 4e-9
OSC_HZ = 4e9
MAX_STEP = 1e-12
SETTLE_CYCLES = 2
COMMON_MODE = 0.5
RING_AMPLITUDE = 0.0875
SOURCE_OHMS = 600
HELD_POINTS = (-0.3, -0.15, 0.0, 0.15, 0.3)

# Differential input levels (V) of the transfer sweep and of the window search
SWEEP_LEVELS = np.array([-0.22, -0.18, -0.14, -0.1, -0.06, -0.03, -0.01, 0.01, 0.03, 0.06, 0.1, 0.14, 0.18, 0.22])
WINDOW_STEPS = np.arange(0.012, 0.085, 0.006)
WINDOW_LEVELS = np.concatenate([-WINDOW_STEPS[::-1], WINDOW_STEPS])

# Sine offsets (s) of ring phase 1's rising zero crossing ahead of the sampling edge
SINE_OFFSETS = (0.0, -16e-12)


def log(text):
    print(text, file=sys.stderr, flush=True)


def fixture(inputs, enable):
    """Bias, reference buffer, detector with its own supply, and the loop filter through an ammeter."""
    return f"""{spice.includes()}
* supplies, the detector on its own source
Vdd vdd 0 {{vdd}}
Vdds vdds 0 {{vdd}}
Vpd pd 0 0

* bias with the other branches loaded by their diodes
Xbias vdd 0 pd ib_ring ib_sspd ib_dzpump ib_outbuf bias
Nload_ring ib_ring ib_ring 0 0 nmos_lvt nfin=2
Nload_dz ib_dzpump ib_dzpump 0 0 nmos_lvt nfin=2
Nload_out ib_outbuf ib_outbuf 0 0 nmos_lvt nfin=2

* reference through 50 ohms
Vref src 0 PULSE(0 {{vdd}} 0 60p 60p 1.94n 4n)
Rs src ref_in 50
Xref vdd 0 ref_in ref_clk ref_clk_pfd ref_clk_logic refbuf
Cpfd ref_clk_pfd 0 1f
Clogic ref_clk_logic 0 1f

* ring phase 1 through its source resistance
{inputs}
Rsp sp vp {SOURCE_OHMS}
Rsn sn vn {SOURCE_OHMS}

* detector into the loop filter
{enable}
Xd vdds 0 vp vn ref_clk en vx ib_sspd phase_ok sspd
Vam vx vctrl 0
Xlf vdd 0 vctrl preset loopfilter
Vpre preset 0 0
Cok phase_ok 0 1f
.ic v(vctrl)=0.35 v(xlf.zero)=0.35
"""


def deck(title, inputs, enable, stop, probes, name):
    return f"""{title}
{fixture(inputs, enable)}
.options method=trap rshunt=1e12
{spice.transient(MAX_STEP, stop, name, probes)}.end
"""


def step_inputs(levels, start):
    """PWL sources that hold one differential level for each reference cycle, changed in the track half."""
    points_p, points_n = [(0.0, COMMON_MODE + levels[0] / 2)], [(0.0, COMMON_MODE - levels[0] / 2)]
    for cycle, level in enumerate(levels[1:], start=1):
        moment = start + (cycle - 1) * REF_PERIOD + 2.5e-9
        points_p += [(moment, points_p[-1][1]), (moment + 100e-12, COMMON_MODE + level / 2)]
        points_n += [(moment, points_n[-1][1]), (moment + 100e-12, COMMON_MODE - level / 2)]
    text = lambda points: " ".join(f"{t:.5e} {v:.5f}" for t, v in points)
    return f"Vsp sp 0 PWL({text(points_p)})\nVsn sn 0 PWL({text(points_n)})"


def simulate(title, inputs, enable, stop, name):
    probes = ["v(ref_clk)", "v(vp)", "v(vn)", "v(xd.hp)", "v(xd.hn)", "v(xd.fire)", "v(phase_ok)", "i(vam)",
              "i(vdds)"]
    spice.run(deck(title, inputs, enable, stop, probes, name), name)
    waves = spice.read_wrdata(spice.folder() / f"{name}.txt", stop)
    keys = ["time", "clock", "vp", "vn", "hp", "hn", "fire", "phase_ok", "pump", "supply"]
    return dict(zip(keys, waves.values()))


def edges(waves, vdd):
    """Sampling edges from the first measured cycle on."""
    found = detector.crossings(waves["time"], waves["clock"], vdd / 2, "rise")
    found = found[found > (SETTLE_CYCLES - 0.5) * REF_PERIOD]
    if found.size < 2:
        raise MeasurementError(f"only {found.size} sampling edges after the settling cycles")
    return found


def stepped(waves, vdd, count):
    """Held voltage, charge and phase_ok of each stepped cycle after the settling cycles."""
    clock = edges(waves, vdd)[:count + 1]
    if clock.size < count + 1:
        raise MeasurementError(f"{clock.size - 1} stepped cycles recorded, {count} expected")
    held = detector.sample_at(waves["time"], waves["hp"] - waves["hn"], clock[:-1] + 1e-9)
    charge = detector.charges(waves["time"], waves["pump"], clock - 0.5e-9)
    flag = detector.sample_at(waves["time"], waves["phase_ok"], clock[:-1] + 1.5e-9) > vdd / 2
    return held, charge, flag.astype(float)


def sine_inputs(phase):
    return (f"Vsp sp 0 SIN({COMMON_MODE} {RING_AMPLITUDE} {OSC_HZ:.4g} 0 0 {phase:.4f})\n"
            f"Vsn sn 0 SIN({COMMON_MODE} {-RING_AMPLITUDE} {OSC_HZ:.4g} 0 0 {phase:.4f})")


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    enable = f"Ven en 0 {{vdd}}"
    levels = np.concatenate([np.full(SETTLE_CYCLES, SWEEP_LEVELS[0]), SWEEP_LEVELS, [SWEEP_LEVELS[-1]] * 2])
    window = np.concatenate([np.full(SETTLE_CYCLES, WINDOW_LEVELS[0]), WINDOW_LEVELS])
    sweep_stop = (levels.size + 0.8) * REF_PERIOD
    window_stop = (window.size + 0.8) * REF_PERIOD

    # Switch the pump off for the last two sweep cycles
    off_at = (SETTLE_CYCLES + SWEEP_LEVELS.size) * REF_PERIOD - 1e-9
    disable = f"Ven en 0 PWL(0 {{vdd}} {off_at:.5e} {{vdd}} {off_at + 50e-12:.5e} 0)"

    # Run the transfer sweep and the window search
    log(f"sspd_tb: transfer sweep and window search at {corner['name']}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        sweep_job = pool.submit(simulate, "sspd_tb transfer sweep", step_inputs(levels, 0.0), disable,
                                sweep_stop, "sspd_sweep")
        window_job = pool.submit(simulate, "sspd_tb window search", step_inputs(window, 0.0), enable,
                                 window_stop, "sspd_window")
        sweep, search = sweep_job.result(), window_job.result()

    # Transfer: charge per pulse against held voltage
    held, charge, _ = stepped(sweep, vdd, SWEEP_LEVELS.size + 2)
    on_held, on_charge = held[:SWEEP_LEVELS.size], charge[:SWEEP_LEVELS.size]
    off_charge = charge[-1]
    log(f"sspd_tb: held voltage from {on_held.min():.3f} V to {on_held.max():.3f} V")
    figures = {}
    for point in HELD_POINTS:
        label = f"q_{'m' if point < 0 else 'p'}{abs(point) * 1000:.0f}_fc".replace("p0_", "0_")
        figures[label] = detector.value_at(on_held, on_charge, point) * 1e15
    figures["linearity_error_pct"] = detector.linearity_error_pct(on_held, on_charge, 0.3)
    pulse = float(np.mean(detector.pulse_widths(sweep["time"], sweep["fire"], vdd / 2)))
    gain = detector.small_signal_gain(on_held, on_charge)
    figures["pump_gm_us"] = -gain / pulse * 1e6
    figures["pulse_ns"] = pulse * 1e9
    figures["q_off_fc"] = off_charge * 1e15

    # Window: the held voltages that phase_ok calls inside
    held_window, _, inside = stepped(search, vdd, WINDOW_LEVELS.size)
    low, high = detector.window_edges(held_window, inside)
    log(f"sspd_tb: phase_ok inside from {low * 1000:.1f} mV to {high * 1000:.1f} mV")

    # Align the sine to the sampling edge of the first measured cycle
    edge = edges(sweep, vdd)[0]
    runs = []
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = []
        for index, offset in enumerate(SINE_OFFSETS):
            phase = (-360 * OSC_HZ * (edge + offset)) % 360
            log(f"sspd_tb: 4 GHz sine, ring crossing {offset * 1e12:+.0f} ps from the sampling edge")
            jobs.append(pool.submit(simulate, "sspd_tb sine input", sine_inputs(phase), enable,
                                    (SETTLE_CYCLES + 2.8) * REF_PERIOD, f"sspd_sine{index}"))
        runs = [job.result() for job in jobs]

    # Slope and delay while tracking, charge and timing at each offset
    offsets, charges = [], []
    for waves in runs:
        clock = edges(waves, vdd)[:3]
        ring = waves["vp"] - waves["vn"]
        zeros = detector.crossings(waves["time"], ring, 0.0, "rise")
        offsets.append(zeros[np.argmin(np.abs(zeros - clock[0]))] - clock[0])
        charges.append(np.mean(detector.charges(waves["time"], waves["pump"], clock - 0.5e-9)))
    waves = runs[0]
    clock = edges(waves, vdd)
    track = clock[0] + 2.3e-9
    sampled = waves["hp"] - waves["hn"]
    slope = detector.slope_at_rise(waves["time"], sampled, track)
    figures["slope_mv_per_ps"] = slope * 1e-9
    figures["buffer_delay_ps"] = detector.delay(waves["time"], waves["vp"] - waves["vn"], sampled, track) * 1e12
    figures["zero_charge_ps"] = detector.zero_of_line(offsets, charges) * 1e12

    # Loop gain per radian of oscillator phase
    omega = 2 * np.pi * OSC_HZ
    figures["kpd_ua_per_rad"] = figures["pump_gm_us"] * 1e-6 * slope * pulse / (REF_PERIOD * omega) * 1e6
    per_second = (charges[1] - charges[0]) / (offsets[1] - offsets[0])
    figures["kpd_sine_ua_per_rad"] = abs(per_second) / omega / REF_PERIOD * 1e6
    figures["window_low_mv"] = low * 1000
    figures["window_high_mv"] = high * 1000
    figures["window_ps"] = (high - low) / 2 / slope * 1e12

    # Supply current over whole cycles of the sine runs
    span = (waves["time"] >= clock[0]) & (waves["time"] < clock[-1])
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
