# Detector, pump and filter bench: the reference spur in lock

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from crissa import measure, oscillator, pump, spice, spur  # noqa: E402

REF_PERIOD = 4e-9
REF_HZ = 1 / REF_PERIOD
TARGET_HZ = 4.0e9
FIRST_EDGE = 3e-9
MAX_STEP = 3e-12
PRESET = oscillator.Run(0.5e-9, 12, step=MAX_STEP)
# The band is chosen from short runs, as in the loop bench; only the chosen band's vctrl search
# takes the long ones
BAND_RUN = oscillator.Run(0.3e-9, 6, step=MAX_STEP)
KVCO_SPAN = 20e-3

# The loop starts near its static error, so that a few cycles bring it to steady ripple. Ring
# phase 1 crosses ahead of the sampling edge in lock, a negative error in crissa.measure. At tt the
# loop went from -9 ps to a steady -1.9 ps in five cycles.
START_ERROR = -3e-12
CYCLES = 8
RIPPLE_PERIODS = 3
HARMONICS = 6

# The ripple must repeat from one cycle to the next within this share
REPEAT_PCT = 20.0

PROBES = {"time": "time", "clock": "v(ref_clk)", "p1": "v(p1)", "n1": "v(n1)", "vctrl": "v(vctrl)"}


def log(text):
    print(text, file=sys.stderr, flush=True)


def deck(band, vctrl, delay, stop, name):
    """Ring with its loads, reference buffer, detector and loop filter, from a preset band and vctrl."""
    bits = oscillator.band_bits(band)
    pins = "\n".join(f"Vband{bit} band{bit} 0 {{{value}*vdd}}" for bit, value in zip((4, 3, 2, 1, 0), bits))
    probes = [probe for key, probe in PROBES.items() if key != "time"]
    return f"""pdcp lock from band {band}, vctrl {vctrl:.4f} V
{spice.includes()}
* supply and bias, the helper pump's branch on a diode
Vdd vdd 0 {{vdd}}
Vpd pd 0 0
Xbias vdd 0 pd ib_ring ib_sspd ib_dzpump ib_outbuf bias
Ndz ib_dzpump ib_dzpump 0 0 nmos_lvt nfin=4

* reference through 50 ohms, with the PFD and logic inputs as loads
Vref src 0 PULSE(0 {{vdd}} {delay:.6e} 60p 60p 1.94n 4n)
Rs src ref_in 50
Xref vdd 0 ref_in ref_clk ref_clk_pfd ref_clk_logic refbuf
Cpfd ref_clk_pfd 0 1f
Clogic ref_clk_logic 0 1f

* ring at the preset band
{pins}
Xring vdd 0 vctrl band4 band3 band2 band1 band0 ib_ring p1 n1 p2 n2 p3 n3 ring

* detector into the loop filter, preset released
Ven en 0 {{vdd}}
Xsspd vdd 0 p1 n1 ref_clk en vctrl ib_sspd phase_ok sspd
Xlf vdd 0 vctrl preset loopfilter
Vpre preset 0 0
Cok phase_ok 0 1f

* the ring's other loads: output buffer into its pads, divider
Xout vdd 0 p1 n1 out_p out_n ib_outbuf outbuf
Cop out_p 0 20f
Con out_n 0 20f
Xdiv vdd 0 p2 n2 vdd div_clk div4_clk divider
Cdc div_clk 0 2f
Cd4 div4_clk 0 2f

* wire load of the top-level nets
Cw_vctrl vctrl 0 {{cwire}}
Cw_p1 p1 0 {{cwire}}
Cw_n1 n1 0 {{cwire}}
Cw_p2 p2 0 {{cwire}}
Cw_n2 n2 0 {{cwire}}
Cw_p3 p3 0 {{cwire}}
Cw_n3 n3 0 {{cwire}}
Cw_ref_clk ref_clk 0 {{cwire}}

* Preset vctrl on both filter nodes, kick the ring, and start the reference buffer's latch low
.ic v(vctrl)={vctrl:.6f} v(xlf.zero)={vctrl:.6f} v(p1)={{vdd-0.1}} v(n1)={{vdd-0.25}} v(xref.second)=0

* A 1 Gohm shunt on every node lets the operating point converge, as in the loop deck
.options method=trap rshunt=1e9
{spice.transient(MAX_STEP, stop, name, probes)}.end
"""


def simulate(band, vctrl, delay, stop, name):
    spice.run(deck(band, vctrl, delay, stop, name), name)
    waves = spice.read_wrdata(spice.folder() / f"{name}.txt", stop)
    waves = {key: waves[probe] for key, probe in PROBES.items()}

    # Check the preset vctrl at the first edge measured, since a failed operating point can drop the .ic
    # The ripple needs the loop filter, so no source can hold vctrl here, and the loop moves it after that edge.
    first = measure.crossings(waves["time"], waves["clock"], spice.corner()["vdd"] / 2, "rise")
    if first.size == 0:
        raise measure.MeasurementError(f"{name}: the reference clock never rises")
    pump.check_vctrl(waves, vctrl, first[0])
    return waves


class Ring:
    """Ring frequencies at the preset search's step, each simulated once with run."""

    def __init__(self, run=PRESET):
        self.known = {}
        self.run = run

    def __call__(self, band, vctrl):
        key = (band, round(vctrl, 6))
        if key not in self.known:
            self.known[key] = oscillator.ring_frequency(band, vctrl, guess_hz=TARGET_HZ, run=self.run)
        return self.known[key]

    def points(self, band):
        return sorted((vctrl, frequency) for (code, vctrl), frequency in self.known.items() if code == band)


def preset(ring, vdd):
    """The band nearest TARGET_HZ at mid vctrl, from short runs, and the vctrl that puts it there, from ring's long ones."""
    short = Ring(BAND_RUN)
    mid = vdd / 2
    fast, slow = 0, oscillator.BANDS - 1
    if not short(fast, mid) >= TARGET_HZ >= short(slow, mid):
        raise measure.MeasurementError(f"no band reaches {TARGET_HZ / 1e9:g} GHz at mid vctrl")

    # Bisect the band code: band 0 is the fastest
    while slow - fast > 1:
        middle = (fast + slow) // 2
        if short(middle, mid) >= TARGET_HZ:
            fast = middle
        else:
            slow = middle
    band = (fast, slow)[oscillator.nearest_bands([short(fast, mid), short(slow, mid)])[0]]

    # Start the secant from mid vctrl and a step toward the target
    toward = KVCO_SPAN if ring(band, mid) < TARGET_HZ else -KVCO_SPAN
    start = [(mid, ring(band, mid)), (mid + toward, ring(band, mid + toward))]
    vctrl = oscillator.find_vctrl(band, TARGET_HZ, start=start, frequency=ring)
    return band, vctrl, ring(band, vctrl)


def local_kvco(ring, band, vctrl):
    """Kvco (Hz/V) at vctrl, against the simulated point nearest KVCO_SPAN away."""
    others = [(v, f) for v, f in ring.points(band) if abs(v - vctrl) >= KVCO_SPAN / 2]
    if not others:
        others = [(vctrl + KVCO_SPAN, ring(band, vctrl + KVCO_SPAN))]
    v_other, f_other = min(others, key=lambda point: abs(abs(point[0] - vctrl) - KVCO_SPAN))
    return oscillator.kvco(vctrl, ring(band, vctrl), v_other, f_other), v_other


def main():
    corner = spice.corner()
    level = corner["vdd"] / 2

    # Pump curve at the corner, without the window search
    curve = pump.charge_curve(name="pdcp_curve", window=False)

    # Preset band and vctrl, and Kvco there
    log(f"pdcp: finding the preset band and vctrl at {corner['name']}")
    ring = Ring()
    band, vctrl, frequency = preset(ring, corner["vdd"])
    kvco, v_other = local_kvco(ring, band, vctrl)
    log(f"pdcp: band {band}, vctrl {vctrl:.4f} V at {frequency / 1e9:.5f} GHz, Kvco {kvco / 1e9:.3f} GHz/V "
        f"against {v_other:.4f} V")

    # Align the first sampling edge at the expected static error
    waves = simulate(band, vctrl, FIRST_EDGE, FIRST_EDGE + 1e-9, "pdcp_align")
    delay = FIRST_EDGE + measure.first_edge_shift(waves["time"], waves["clock"], waves["p1"], waves["n1"], level,
                                                  START_ERROR)

    # Run the loop into steady ripple
    stop = delay + CYCLES * REF_PERIOD + 0.5e-9
    log(f"pdcp: {CYCLES} reference cycles in lock to {stop * 1e9:.1f} ns")
    waves = simulate(band, vctrl, delay, stop, "pdcp_lock")
    time = waves["time"]
    errors = measure.phase_errors(time, waves["clock"], waves["p1"], waves["n1"], level, 1 / TARGET_HZ)[:CYCLES]
    log("pdcp: phase errors " + " ".join(f"{error * 1e12:.2f}" for error in errors) + " ps")

    # Ripple over the last whole periods, from half a period before a sampling edge
    edges = measure.crossings(time, waves["clock"], level, "rise")
    start = edges[edges < stop - RIPPLE_PERIODS * REF_PERIOD][-1] - REF_PERIOD / 2
    tones = spur.ripple_tones(time, waves["vctrl"], REF_HZ, start, RIPPLE_PERIODS, HARMONICS)
    last = spur.ripple_tones(time, waves["vctrl"], REF_HZ, start + (RIPPLE_PERIODS - 1) * REF_PERIOD, 1, HARMONICS)
    before = spur.ripple_tones(time, waves["vctrl"], REF_HZ, start + (RIPPLE_PERIODS - 2) * REF_PERIOD, 1,
                               HARMONICS)
    repeat = spur.repeat_error_pct(last[0], before[0])
    if repeat > REPEAT_PCT:
        raise measure.MeasurementError(f"the ripple at 250 MHz changed by {repeat:.1f}% between the last two "
                                       f"cycles, so it has not settled")

    figures = {
        "spur_dbc": spur.sideband_dbc(kvco, tones[0], REF_HZ),
        "ripple_mv": tones[0] * 1e3,
        "harmonic_share_pct": spur.harmonic_share_pct(tones),
        "ripple_repeat_pct": repeat,
        "kvco_ghz_per_v": kvco / 1e9,
        "preset_band": band,
        "preset_vctrl_v": vctrl,
        "final_error_ps": errors[-1] * 1e12,
        "linearity_error_pct": curve.linearity_error_pct,
        "slope_mv_per_ps": curve.sampler_slope_v_per_s * 1e-9,
    }
    for order, amplitude in enumerate(tones[1:], start=2):
        figures[f"spur_h{order}_dbc"] = spur.sideband_dbc(kvco, amplitude, order * REF_HZ)
    held = np.array(curve.pump_curve_v)
    for point in (-0.3, -0.15, 0.0, 0.15, 0.3):
        label = f"q_{'m' if point < 0 else 'p'}{abs(point) * 1000:.0f}_fc".replace("p0_", "0_")
        figures[label] = float(np.interp(point, held, curve.pump_curve_c)) * 1e15
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    spice.print_minutes()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, oscillator.OscillatorError) as error:
        log(f"pdcp: {error}")
        sys.exit(1)
