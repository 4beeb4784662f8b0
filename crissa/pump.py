"""Charge per pump pulse against the held voltage"""

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace

import numpy as np

from crissa import detector, measure, spice
from crissa.measure import MeasurementError, held_at

REF_PERIOD = 4e-9
OSC_HZ = 4e9
COMMON_MODE = 0.5
RING_AMPLITUDE = 0.0875

# Source resistance of a ring node at typical, spread with rscale as the ring's own load resistors are
SOURCE_OHMS = 600
SPAN = 0.3

# Held levels change in the track half, this long after the previous sampling edge
LEVEL_CHANGE = 2.5e-9

# vctrl may differ from its source's value by this much at the edges that a run measures
HOLD_TOLERANCE = 1e-3

# Longest time steps. With DC inputs, 5 ps steps read the held voltage 1.2% low and the charge
# 0.3% low against 1 ps steps (tt). Steps of 10 ps and more stall the bias core on a time step too
# small at the first reference edges. The sine needs 1 ps for the slope fit at the crossing.
LEVEL_STEP = 5e-12
SINE_STEP = 1e-12
FALLBACK_STEP = 2e-12
SETTLE_CYCLES = 1

# Sine runs of the zero-charge phase: ring crossings from the sampling edge, and one settling cycle
# before the measured one, at the sine's 1 ps steps
ZERO_OFFSETS = (0.0, -16e-12)
ZERO_STOP = REF_PERIOD + 4.1e-9

# Differential input levels (V): coarse over the whole curve, fine where phase_ok changes
CURVE_INPUTS = (-0.24, -0.18, -0.13, -0.09, -0.01, 0.0, 0.01, 0.09, 0.13, 0.18, 0.24)
WINDOW_STEPS = np.round(np.arange(0.020, 0.1245, 0.008), 4)
INPUTS = np.sort(np.concatenate([CURVE_INPUTS, -WINDOW_STEPS, WINDOW_STEPS]))

# Levels past the ring's differential peak, so that the curve reaches every voltage the limiting
# buffer can hold from the ring's sine. The outer pair leaves room for a buffer offset: under seed
# 16 at ff the transfer held 2 mV more than the 0.40 V level.
REACH_INPUTS = (-0.56, -0.40, -0.32, 0.32, 0.40, 0.56)

# The isolation buffer holds little more past these levels (at ff, inputs of 0.56 to 0.96 V moved the
# held voltage by 1.6 mV), but a ring's sine held 4 mV past the curve's end under seed 47 at ff. The
# ends are therefore extrapolated to REACH_MARGIN past the transfer's extremes, on the line through
# the two outermost points of each end, where the charge still rose by about 5.4 fC/V. An extension of
# more than REACH_LIMIT fails.
REACH_MARGIN = 5e-3
REACH_LIMIT = 20e-3

# Phase walk: ring phase 1's crossing after the sampling edge, one position a reference cycle. It
# walks in fine steps from WALK_FIRST to WALK_LAST through the phase window, then in WALK_COARSE
# steps through the rest of the ring cycle. WALK_WARM cycles lead in and are passed over: at ss,
# 125 C and 0.665 V phase_ok was high in the first cycle after the operating point with the
# crossing 37 ps late, where a later cycle at the same phase error holds it low.
WALK_FIRST = 34e-12
WALK_LAST = -42e-12
WALK_COARSE = 12e-12
WALK_WARM = 3
WALK_STEP = 4e-12
HELD_READ = 1e-9
FLAG_READ = 1.5e-9


@dataclass
class Curve:
    """The detector's figures that the model takes, with the runs that gave them."""

    pump_curve_v: list
    pump_curve_c: list
    sampler_slope_v_per_s: float
    pulse_delay_s: float
    window_low_v: float
    window_high_v: float
    pulse_width_s: float = 0.0
    linearity_error_pct: float = 0.0
    first_edge_s: float = 0.0
    charge_off_c: float = 0.0
    runs: list = field(default_factory=list)
    extrapolated_v: list = field(default_factory=list)

    def parameters(self):
        """The fields of the model's Parameters, by name."""
        return {name: getattr(self, name) for name in ("pump_curve_v", "pump_curve_c", "sampler_slope_v_per_s",
                                                        "pulse_delay_s", "window_low_v", "window_high_v")}


def log(text):
    print(text, file=sys.stderr, flush=True)


# Decks

# First guess of the bias core's gate nodes, near their values at every corner (0.26 to 0.28 V
# and 0.31 to 0.39 V). At ff the operating point of a sine run failed on xbias.na without it.
BIAS_NODESET = ".nodeset v(xbias.na)=0.27 v(xbias.pg)=0.36\n"


def fixture(inputs, enable, vctrl=0.35, netlist=None, reference_delay=0.0, latch_low=False, bias_guess=False):
    """Bias, reference buffer, detector with its own supply, and vctrl held (V) by a source through an ammeter.

    netlist names the cells' netlist in place of signoff's. The reference's first edge comes
    reference_delay (s) into the run, and latch_low starts the reference buffer's latch low.
    bias_guess starts the operating point from BIAS_NODESET.
    """
    latch = ".ic v(xref.second)=0" if latch_low else ""
    return f"""{spice.includes(netlist)}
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
Vref src 0 PULSE(0 {{vdd}} {reference_delay:.4e} 60p 60p 1.94n 4n)
Rs src ref_in 50
Xref vdd 0 ref_in ref_clk ref_clk_pfd ref_clk_logic refbuf
Cpfd ref_clk_pfd 0 1f
Clogic ref_clk_logic 0 1f

* ring phase 1 through its source resistance
{inputs}
Rsp sp vp {{{SOURCE_OHMS}*rscale}}
Rsn sn vn {{{SOURCE_OHMS}*rscale}}

* detector into vctrl, held at the lock point
* A source holds vctrl, not the loop filter from an .ic: when gmin and source stepping failed, ngspice's
* transient operating point dropped the .ic, and vctrl sat near the rail for a whole run.
{enable}
Xd vdds 0 vp vn ref_clk en vx ib_sspd phase_ok sspd
Vam vx vctrl 0
Vhold vctrl 0 {vctrl:.6f}
Cok phase_ok 0 1f
{latch}
{BIAS_NODESET if bias_guess else ""}"""


def deck(title, inputs, enable, stop, step, probes, name, vctrl=0.35, bias_guess=False):
    # The first step stays at 1 ps: a longer one stalls the bias core at the first reference edge.
    # The operating point at ss and -40 C fails with a 1 Tohm shunt on every node and converges with
    # 1 Gohm. Its 1 nA at most adds 4 aC a cycle, under 0.01% of the pump's charge at 0.3 V held.
    return f"""{title}
{fixture(inputs, enable, vctrl, bias_guess=bias_guess)}
.options method=trap rshunt=1e9
{spice.transient(step, stop, name, probes).replace(f".tran {step:.1e}", ".tran 1.0e-12", 1)}.end
"""


def step_inputs(levels, start=0.0):
    """PWL sources that hold one differential level for each reference cycle, changed in the track half."""
    points_p, points_n = [(0.0, COMMON_MODE + levels[0] / 2)], [(0.0, COMMON_MODE - levels[0] / 2)]
    for cycle, level in enumerate(levels[1:], start=1):
        moment = start + (cycle - 1) * REF_PERIOD + LEVEL_CHANGE
        points_p += [(moment, points_p[-1][1]), (moment + 100e-12, COMMON_MODE + level / 2)]
        points_n += [(moment, points_n[-1][1]), (moment + 100e-12, COMMON_MODE - level / 2)]

    def text(points):
        return " ".join(f"{t:.5e} {v:.5f}" for t, v in points)
    return f"Vsp sp 0 PWL({text(points_p)})\nVsn sn 0 PWL({text(points_n)})"


def sine_inputs(phase, amplitude=RING_AMPLITUDE):
    return (f"Vsp sp 0 SIN({COMMON_MODE} {amplitude} {OSC_HZ:.4g} 0 0 {phase:.4f})\n"
            f"Vsn sn 0 SIN({COMMON_MODE} {-amplitude} {OSC_HZ:.4g} 0 0 {phase:.4f})")


PROBES = {"clock": "v(ref_clk)", "vp": "v(vp)", "vn": "v(vn)", "hp": "v(xd.hp)", "hn": "v(xd.hn)",
          "bufp": "v(xd.bufp)", "bufn": "v(xd.bufn)", "fire": "v(xd.fire)", "phase_ok": "v(phase_ok)",
          "pump": "i(vam)", "supply": "i(vdds)", "vctrl": "v(vctrl)"}


def simulate(title, inputs, enable, stop, step, name, vctrl=0.35):
    """Waveforms by PROBES' names of a run of the fixture, with vctrl checked at every sampling edge after the settling cycles."""
    waves = run(title, inputs, enable, stop, step, name, vctrl)
    vdd = spice.corner()["vdd"]
    check_vctrl(waves, vctrl, sampling_edges(waves["time"], waves["clock"], vdd))
    return waves


def run(title, inputs, enable, stop, step, name, vctrl):
    # Retry with a finer step: at ff with -40 C and the passives at 1.2 the bias core stalled at 42 ns with 5 ps
    # Then retry from a first guess of the bias core, for an operating point that fails
    steps = [step] + ([FALLBACK_STEP] if step > FALLBACK_STEP else [])
    decks = [deck(title, inputs, enable, stop, each, list(PROBES.values()), name, vctrl) for each in steps]
    decks.append(deck(title, inputs, enable, stop, steps[-1], list(PROBES.values()), name, vctrl, bias_guess=True))
    spice.run_first_passing(decks, name, f"with {FALLBACK_STEP * 1e12:g} ps steps or a first guess of the bias")
    waves = spice.read_wrdata(spice.folder() / f"{name}.txt", stop)
    return {"time": waves["time"], **{key: waves[probe] for key, probe in PROBES.items()}}


def check_vctrl(waves, vctrl, moments):
    """vctrl (V) of a run at moments (s), each within HOLD_TOLERANCE of the value that the fixture set."""
    return held_at(waves["time"], waves["vctrl"], moments, vctrl, HOLD_TOLERANCE, "vctrl")


# Measurements

def sampling_edges(time, clock, vdd, settle=SETTLE_CYCLES):
    """Rising edges of ref_clk from the first measured cycle on."""
    found = detector.crossings(time, clock, vdd / 2, "rise")
    found = found[found > (settle - 0.5) * REF_PERIOD]
    if found.size < 2:
        raise MeasurementError(f"only {found.size} sampling edges after the settling cycles")
    return found


def stepped(waves, vdd, count, settle=SETTLE_CYCLES):
    """Held voltage, charge into vctrl and phase_ok of each stepped cycle after the settling cycles."""
    clock = sampling_edges(waves["time"], waves["clock"], vdd, settle)[:count + 1]
    if clock.size < count + 1:
        raise MeasurementError(f"{clock.size - 1} stepped cycles recorded, {count} expected")
    held = detector.sample_at(waves["time"], waves["hp"] - waves["hn"], clock[:-1] + 1e-9)
    charge = detector.charges(waves["time"], waves["pump"], clock - 0.5e-9)
    flag = detector.sample_at(waves["time"], waves["phase_ok"], clock[:-1] + 1.5e-9) > vdd / 2
    return held, charge, flag.astype(float)


def curve_points(held, charge, span=SPAN):
    """Held voltages and charges in rising order. They must cover +-span, so that the model never extrapolates."""
    held, charge = np.asarray(held, float), np.asarray(charge, float)
    if held.ndim != 1 or held.shape != charge.shape or held.size < 3:
        raise MeasurementError("a pump curve needs three or more pairs of held voltage and charge")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(charge))):
        raise MeasurementError("the pump curve holds nan or inf")
    order = np.argsort(held)
    held, charge = held[order], charge[order]
    if np.any(np.diff(held) <= 0):
        raise MeasurementError("the pump curve has two cycles at the same held voltage")
    if held[0] > -span or held[-1] < span:
        raise MeasurementError(f"the held voltages from {held[0]:.3f} V to {held[-1]:.3f} V do not cover "
                               f"+-{span:.2f} V")
    return held, charge


def charge_curve(vctrl=0.35, amplitude=RING_AMPLITUDE, name="pump", off_cycles=0, window=True, reach=False):
    """Pump curve, sampler slope, pulse delay and phase_ok window of the detector at the signoff corner.

    The stepped run holds one input level for each reference cycle. The sine run gives the slope at
    the hold capacitors for a ring phase of the given amplitude (V, each side) through SOURCE_OHMS.
    vctrl is held by a source. off_cycles adds cycles at the last level with en low, whose
    last charge is charge_off_c. Without window, only the coarse levels are run and the window's
    edges are nan. With reach, REACH_INPUTS are run as well. The runs go to NAME_levels and NAME_sine.
    """
    corner = spice.corner()
    vdd = corner["vdd"]
    enable = "Ven en 0 {vdd}"
    inputs = INPUTS if window else np.array(CURVE_INPUTS)
    if reach:
        inputs = np.sort(np.concatenate([inputs, REACH_INPUTS]))
    levels = np.concatenate([np.full(SETTLE_CYCLES, inputs[0]), inputs, np.full(off_cycles, inputs[-1])])
    stepped_enable = enable
    if off_cycles:
        off_at = (SETTLE_CYCLES + inputs.size) * REF_PERIOD - 1e-9
        stepped_enable = f"Ven en 0 PWL(0 {{vdd}} {off_at:.5e} {{vdd}} {off_at + 50e-12:.5e} 0)"
    level_stop = (levels.size + 0.8) * REF_PERIOD
    sine_stop = 3e-9

    # Run the stepped levels and the sine together
    log(f"pump: {inputs.size} held levels and a sine at {corner['name']}, vctrl {vctrl:.3f} V")
    with ThreadPoolExecutor(max_workers=2) as pool:
        level_job = pool.submit(simulate, f"{name} stepped levels", step_inputs(levels), stepped_enable, level_stop,
                                LEVEL_STEP, f"{name}_levels", vctrl)
        sine_job = pool.submit(run, f"{name} sine", sine_inputs(0.0, amplitude), enable, sine_stop,
                               SINE_STEP, f"{name}_sine", vctrl)
        waves, sine = level_job.result(), sine_job.result()

    # Curve and window from the stepped cycles
    held, charge, flag = stepped(waves, vdd, inputs.size + off_cycles)
    charge_off = charge[-1] if off_cycles else 0.0
    held, charge, flag = held[:inputs.size], charge[:inputs.size], flag[:inputs.size]
    points_v, points_c = curve_points(held, charge)
    low, high = detector.window_edges(held, flag) if window else (float("nan"), float("nan"))
    log(f"pump: held {points_v[0]:.3f} to {points_v[-1]:.3f} V, phase_ok from {low * 1e3:.1f} to "
        f"{high * 1e3:.1f} mV")

    # Pulse timing from the sampling edges
    edges = sampling_edges(waves["time"], waves["clock"], vdd)
    delays, widths = detector.pulse_timing(waves["time"], edges, waves["fire"], vdd / 2)

    # Slope while tracking in the first cycle, which at tt read the same as the second to 0.001%.
    # Take it from the clock's fall: at ss the reference buffer may start high with no first rise.
    falls = detector.crossings(sine["time"], sine["clock"], vdd / 2, "fall")
    if falls.size == 0:
        raise MeasurementError("the sine run has no falling reference edge")
    track = falls[0] + 0.3e-9

    # Check vctrl where the slope is read, since the short sine run has no sampling edge after its first cycle
    check_vctrl(sine, vctrl, track)
    slope = detector.slope_at_rise(sine["time"], sine["hp"] - sine["hn"], track)
    log(f"pump: slope {slope * 1e-9:.2f} mV/ps, pulse {np.mean(delays) * 1e12:.0f} ps to its middle")

    return Curve(pump_curve_v=[float(v) for v in points_v], pump_curve_c=[float(c) for c in points_c],
                 sampler_slope_v_per_s=float(slope), pulse_delay_s=float(np.mean(delays)),
                 window_low_v=low, window_high_v=high, pulse_width_s=float(np.mean(widths)),
                 linearity_error_pct=detector.linearity_error_pct(points_v, points_c, SPAN),
                 first_edge_s=float(edges[0]), charge_off_c=float(charge_off),
                 runs=[f"{name}_levels", f"{name}_sine"])


def reach_transfer(curve, held_v, margin=REACH_MARGIN, limit=REACH_LIMIT):
    """A copy of curve whose ends lie margin (V) or more past the lowest and highest of held_v.

    An end that falls short gets one extrapolated point on the line through its two outermost
    points, at most limit (V) past the measured end. The added voltages go to extrapolated_v.
    """
    held = np.asarray(held_v, float)
    if held.ndim != 1 or held.size == 0 or not np.all(np.isfinite(held)):
        raise MeasurementError("extending the pump curve needs one or more finite held voltages")
    if not (np.isfinite(margin) and np.isfinite(limit) and 0 <= margin < limit):
        raise MeasurementError(f"a reach margin of {margin!r} V and limit of {limit!r} V are not 0 <= margin < limit")
    points_v, points_c = np.asarray(curve.pump_curve_v, float), np.asarray(curve.pump_curve_c, float)
    if points_v.ndim != 1 or points_v.shape != points_c.shape or points_v.size < 3:
        raise MeasurementError("the pump curve needs three or more pairs of held voltage and charge")
    if not (np.all(np.isfinite(points_v)) and np.all(np.isfinite(points_c))):
        raise MeasurementError("the pump curve holds nan or inf")
    if np.any(np.diff(points_v) <= 0):
        raise MeasurementError("the pump curve's held voltages must rise")

    # Extend each end that falls short, on the line through its two outermost points
    ends = []
    if held.min() - margin < points_v[0]:
        ends.append((held.min(), held.min() - margin, 0, 1))
    if held.max() + margin > points_v[-1]:
        ends.append((held.max(), held.max() + margin, -1, -2))
    added_v, added_c = [], []
    for extreme, target, outer, inner in ends:
        if abs(target - points_v[outer]) > limit:
            raise MeasurementError(f"the transfer holds {extreme * 1e3:.1f} mV, too far past the pump curve's end at "
                                   f"{points_v[outer] * 1e3:.1f} mV for an extension of at most {limit * 1e3:g} mV")
        slope = (points_c[outer] - points_c[inner]) / (points_v[outer] - points_v[inner])
        added_v.append(target)
        added_c.append(points_c[outer] + slope * (target - points_v[outer]))
    points_v, points_c = np.append(points_v, added_v), np.append(points_c, added_c)
    order = np.argsort(points_v)
    return replace(curve, pump_curve_v=[float(v) for v in points_v[order]],
                   pump_curve_c=[float(c) for c in points_c[order]], extrapolated_v=sorted(float(v) for v in added_v))


def offset_and_charge(waves, vdd):
    """Ring phase 1's rising zero crossing from the measured sampling edge (s), and that cycle's charge into vctrl (C)."""
    clock = sampling_edges(waves["time"], waves["clock"], vdd)[:2]
    if clock.size < 2:
        raise MeasurementError("the sine run has no whole measured cycle")
    zeros = detector.crossings(waves["time"], waves["vp"] - waves["vn"], 0.0, "rise")
    if zeros.size == 0:
        raise MeasurementError("the ring's sine never rises through zero")
    offset = zeros[np.argmin(np.abs(zeros - clock[0]))] - clock[0]
    if abs(offset) > 0.5 / OSC_HZ:
        raise MeasurementError(f"the nearest ring crossing is {offset * 1e12:.1f} ps from the sampling edge")
    charge = detector.charges(waves["time"], waves["pump"], clock - 0.5e-9)[0]
    return float(offset), float(charge)


def zero_charge_phase(vctrl, amplitude, first_edge_s, name="zero"):
    """Position (s) of ring phase 1's rising zero crossing after the sampling edge at which the pump delivers no charge.

    Two sine runs put the crossing at each of ZERO_OFFSETS from the second sampling edge, taken from
    first_edge_s of the stepped run, and the zero lies on the line through their charges. amplitude
    is each side's (V), and vctrl is held by a source. The runs go to NAME_sine0 and NAME_sine1.
    """
    vdd = spice.corner()["vdd"]
    edge = first_edge_s % REF_PERIOD + REF_PERIOD

    # Run both crossings together
    log(f"pump: zero-charge phase from crossings {', '.join(f'{o * 1e12:+.0f}' for o in ZERO_OFFSETS)} ps")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(simulate, f"{name} sine crossing {offset * 1e12:+.0f} ps",
                            sine_inputs((-360 * OSC_HZ * (edge + offset)) % 360, amplitude), "Ven en 0 {vdd}",
                            ZERO_STOP, SINE_STEP, f"{name}_sine{index}", vctrl)
                for index, offset in enumerate(ZERO_OFFSETS)]
        runs = [job.result() for job in jobs]

    # Take the zero of the line through both cycles
    offsets, charges = zip(*(offset_and_charge(waves, vdd) for waves in runs))
    zero = detector.zero_of_line(offsets, charges)
    log(f"pump: {' and '.join(f'{q * 1e15:.3f} fC at {o * 1e12:+.2f} ps' for o, q in zip(offsets, charges))}, "
        f"no charge at {zero * 1e12:+.2f} ps")
    return zero


def walk_plan(fine_step):
    """Crossings (s after each sampling edge) of a phase walk over one ring cycle, with its lead-in and fine cycles.

    Returns the crossing of every cycle from the first lead-in one, the number of lead-in cycles and
    the number of fine cycles that follow them.
    """
    if not 0 < fine_step <= WALK_COARSE:
        raise MeasurementError(f"a fine step of {fine_step * 1e12:g} ps is not within 0 to {WALK_COARSE * 1e12:g} ps")
    fine = np.arange(WALK_FIRST, WALK_LAST - fine_step / 2, -fine_step)
    lead = WALK_FIRST + fine_step * np.arange(WALK_WARM, 0, -1)
    rest = 1 / OSC_HZ - (WALK_FIRST - fine[-1])
    coarse = fine[-1] - WALK_COARSE * np.arange(1, int(np.ceil(rest / WALK_COARSE - 1e-9)))
    return np.round(np.concatenate([lead, fine, coarse]), 15), lead.size, fine.size


def walk_inputs(first_edge_s, crossings, amplitude=RING_AMPLITUDE):
    """Sources of a ring-like sine whose crossing after each sampling edge follows crossings (s).

    The crossing moves linearly between sampling edges, so each cycle runs at a steady frequency
    within 0.3% of 4.0 GHz. The walk is a PWL node in ns, since a node of 1e-11 V would sit inside
    the voltage tolerance.
    """
    start = first_edge_s % REF_PERIOD
    crossings = np.concatenate([[crossings[0]], crossings])
    points = " ".join(f"{start + index * REF_PERIOD:.6e} {crossing * 1e9:.6f}"
                      for index, crossing in enumerate(crossings))
    ring = f"sin({2 * np.pi * OSC_HZ:.9e}*(time-{start:.6e}-v(walk)*1e-9))"
    return (f"Vwalk walk 0 PWL({points})\n"
            f"Bsp sp 0 V = {COMMON_MODE} + {amplitude}*{ring}\n"
            f"Bsn sn 0 V = {COMMON_MODE} - {amplitude}*{ring}")


def walk_cycles(waves, vdd, planned):
    """Phase error (s, crossing after the edge positive), held voltage (V) and phase_ok (0 or 1) of the
    cycles whose sampling edges the walk planned at the moments planned (s).

    Each planned edge takes the clock's rising edge within a quarter period of it, so a first edge
    that the reference buffer leaves out shifts no cycle.
    """
    time = waves["time"]
    planned = np.asarray(planned, float)
    edges = measure.crossings(time, waves["clock"], vdd / 2, "rise")
    errors = measure.phase_errors(time, waves["clock"], waves["vp"], waves["vn"], vdd / 2, 1 / OSC_HZ)
    if planned.size == 0 or edges.size == 0:
        raise MeasurementError("the walk has no planned or no recorded sampling edge")
    nearest = np.argmin(np.abs(edges[None, :] - planned[:, None]), axis=1)
    missing = np.abs(edges[nearest] - planned) > REF_PERIOD / 4
    if np.any(missing):
        raise MeasurementError(f"the walk has no sampling edge near {planned[missing][0] * 1e9:.3f} ns")
    edges, errors = edges[nearest], errors[nearest]
    held = detector.sample_at(time, waves["hp"] - waves["hn"], edges + HELD_READ)
    flags = measure.flags_per_cycle(time, waves["phase_ok"], edges, FLAG_READ, vdd / 2)
    return errors, held, flags


def phase_walk(vctrl, first_edge_s, amplitude=RING_AMPLITUDE, fine_step=2e-12, name="walk"):
    """Phase error, held voltage and phase_ok of each cycle of a walk over one ring cycle, and the number
    of fine cycles, which come first.

    first_edge_s is a sampling edge of a run of the same fixture, amplitude each side's (V), and
    vctrl is held by a source. The run goes to NAME.
    """
    vdd = spice.corner()["vdd"]
    crossings, lead, fine = walk_plan(fine_step)
    count = crossings.size - lead
    stop = first_edge_s % REF_PERIOD + (crossings.size + 1.5) * REF_PERIOD
    log(f"pump: phase walk over a ring cycle, {fine} cycles {fine_step * 1e12:g} ps apart and "
        f"{count - fine} cycles {WALK_COARSE * 1e12:g} ps apart")
    waves = simulate("phase walk over a ring cycle", walk_inputs(first_edge_s, crossings, amplitude),
                     "Ven en 0 {vdd}", stop, WALK_STEP, name, vctrl)
    planned = first_edge_s % REF_PERIOD + REF_PERIOD * np.arange(1 + lead, 1 + crossings.size)
    errors, held, flags = walk_cycles(waves, vdd, planned)
    return errors, held, flags, fine
