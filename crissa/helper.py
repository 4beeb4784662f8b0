"""Helper loop runs and measurements"""

import re
import sys
from pathlib import Path

import numpy as np

from crissa import spice
from crissa.measure import MeasurementError, crossings
from crissa.oscillator import band_bits

REF_PERIOD = 4e-9


def _series(time, signal, what):
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasurementError(f"{what}: need a time and a signal of equal length, two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError(f"{what}: the waveform holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{what}: time does not increase")
    return time, signal


def _edges(edges, what):
    edges = np.asarray(edges, float)
    if edges.ndim != 1:
        raise MeasurementError(f"{what}: edges must be a flat list of times")
    if edges.size and np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{what}: edge times do not increase")
    return edges


def input_cycles_per_output(input_edges, output_edges):
    """Input rising edges counted in each period of the output, from one output rising edge to the next."""
    input_edges = _edges(input_edges, "input")
    output_edges = _edges(output_edges, "output")
    if output_edges.size < 2:
        raise MeasurementError(f"only {output_edges.size} output edges, so no output period to count in")
    if input_edges.size == 0 or input_edges[0] > output_edges[0] or input_edges[-1] < output_edges[-1]:
        raise MeasurementError("the input edges do not cover every output period")
    return np.diff(np.searchsorted(input_edges, output_edges))


def counts_exactly(input_edges, output_edges, ratio, periods):
    """True when each of the first periods output periods holds exactly ratio input edges.

    Too few output periods is a failure to count, not a measurement error, because a dead or
    slow divider gives exactly that.
    """
    if ratio < 1 or periods < 1:
        raise MeasurementError("ratio and periods must be 1 or more")
    if _edges(input_edges, "input").size == 0:
        raise MeasurementError("no input edges to count")
    output_edges = _edges(output_edges, "output")
    if output_edges.size < periods + 1:
        return False
    counts = input_cycles_per_output(input_edges, output_edges[:periods + 1])
    return bool(np.all(counts == ratio))


def highest_passing(frequencies, passed):
    """Highest frequency below which every tested frequency passed, or 0.0 when the lowest fails."""
    frequencies = np.asarray(frequencies, float)
    passed = np.asarray(passed, bool)
    if frequencies.ndim != 1 or frequencies.size == 0 or frequencies.shape != passed.shape:
        raise MeasurementError("need one pass flag for each tested frequency")
    order = np.argsort(frequencies)
    frequencies, passed = frequencies[order], passed[order]
    if np.any(np.diff(frequencies) == 0):
        raise MeasurementError("a frequency is listed twice")
    failing = np.nonzero(~passed)[0]
    if failing.size == 0:
        return float(frequencies[-1])
    if failing[0] == 0:
        return 0.0
    return float(frequencies[failing[0] - 1])


def _cycles(time, signal, edges, what):
    """A waveform and at least one whole reference cycle of edges inside it."""
    time, signal = _series(time, signal, what)
    edges = _edges(edges, "reference")
    if edges.size < 2:
        raise MeasurementError(f"only {edges.size} reference edges, so no whole cycle")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasurementError("the reference edges run past the waveform")
    return time, signal, edges


def charge_per_cycle(time, current, edges):
    """Charge of current between consecutive edges, by the trapezoid rule with interpolated ends."""
    time, current, edges = _cycles(time, current, edges, "current")
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    return np.diff(np.interp(edges, time, cumulative))


def raised_per_cycle(time, signal, edges, level):
    """Whether signal goes above level anywhere between consecutive edges."""
    time, signal, edges = _cycles(time, signal, edges, "signal")
    raised = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time < stop)
        raised.append(bool(np.any(signal[inside] > level)))
    return np.array(raised)


def dead_zone(offsets, charges, floor):
    """Smallest offset that gives charge, on one side of zero.

    offsets are magnitudes and charges are signed so that pumping in the expected direction is
    positive. The line through the first two offsets whose charge exceeds floor is followed back to
    zero charge, and the result is kept between the last quiet offset and the first pumping one.
    """
    offsets = np.asarray(offsets, float)
    charges = np.asarray(charges, float)
    if offsets.ndim != 1 or offsets.size < 3 or offsets.shape != charges.shape:
        raise MeasurementError("need three or more offsets with one charge each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasurementError("offsets or charges hold nan or inf")
    if np.any(offsets < 0) or floor <= 0:
        raise MeasurementError("offsets must be magnitudes and floor must be positive")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    pumping = np.nonzero(charges > floor)[0]
    if pumping.size == 0:
        raise MeasurementError(f"no offset up to {offsets[-1]:g} gives more than {floor:g} of charge")
    first = pumping[0]
    if first == 0:
        raise MeasurementError(f"the smallest offset ({offsets[0]:g}) already pumps, so the dead zone is below the sweep")
    if first + 1 >= offsets.size:
        raise MeasurementError("only the largest offset pumps, so no slope to follow back")
    (x0, x1), (q0, q1) = offsets[first:first + 2], charges[first:first + 2]
    if q1 <= q0:
        raise MeasurementError(f"charge does not grow from {x0:g} to {x1:g}")
    crossing = x0 - q0 * (x1 - x0) / (q1 - q0)
    return float(np.clip(crossing, offsets[first - 1], x0))


def polarity(offsets, charges, floor):
    """1 when every pumping offset moves charge with its own sign and both signs pump, else 0."""
    offsets = np.asarray(offsets, float)
    charges = np.asarray(charges, float)
    if offsets.ndim != 1 or offsets.size == 0 or offsets.shape != charges.shape:
        raise MeasurementError("need one charge for each offset")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasurementError("offsets or charges hold nan or inf")
    pumping = np.abs(charges) > floor
    right = np.sign(charges[pumping]) == np.sign(offsets[pumping])
    both = np.any(pumping & (offsets > 0)) and np.any(pumping & (offsets < 0))
    return int(both and bool(np.all(right)))


def active_matches(charges, raised, quiet, pumping):
    """True when active was raised in every cycle that pumped and in no quiet cycle.

    A cycle that pumped less than pumping but more than quiet holds a runt pulse of a few
    picoseconds and is not judged.
    """
    charges = np.abs(np.asarray(charges, float))
    raised = np.asarray(raised, bool)
    if charges.ndim != 1 or charges.size == 0 or charges.shape != raised.shape:
        raise MeasurementError("need one active flag for each cycle's charge")
    if not 0 < quiet < pumping:
        raise MeasurementError("need 0 < quiet < pumping")
    return bool(np.all(raised[charges >= pumping]) and not np.any(raised[charges <= quiet]))


def mean_current(time, current, start):
    """Time average of current from start to the end of the waveform."""
    time, current = _series(time, current, "current")
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two points after {start:g} s")
    time, current = time[inside], current[inside]
    return float(np.trapezoid(current, time) / (time[-1] - time[0]))


def rising_edges(time, signal, level):
    """Rising crossings of level, failing when there are none."""
    time, signal = _series(time, signal, "signal")
    edges = crossings(time, signal, level, "rise")
    if edges.size == 0:
        raise MeasurementError(f"the signal never rises through {level:g}")
    return edges


def log(text):
    print(text, file=sys.stderr, flush=True)


# Helper PFD and dead-zone pump
# One transient holds every offset, one a reference cycle after two quiet ones. Each cycle's charge
# is taken over a window centred on its reference edge, so that a lagging offset's pulse, which
# comes before the edge, counts in its own cycle.

# Offsets 20 ps apart across the dead zone's window of 70 to 150 ps, so that its figure is bracketed
# within 20 ps and a limit is never met only by a figure clipped to a quiet offset
OFFSETS_PS = (-1000, -500, -200, -170, -150, -130, -110, -90, -70, -50, 0,
              50, 70, 90, 110, 130, 150, 170, 200, 500, 1000)
WARM_CYCLES = 2
FIRST_EDGE = 3e-9
PUMP_STEP = 2e-12
FALLBACK_STEP = 1e-12
FLOOR_FC = 0.1
QUIET_FC = 0.05
PUMPING_FC = 1.0

PUMP_DECK = """\
* helper charge against the divided clock's offset, one offset a cycle
{includes}
.subckt drive_inv a y vdd vss
Nn y a vss vss nmos_lvt nfin=4
Np y a vdd vdd pmos_lvt nfin=4
.ends drive_inv

.subckt load_mirror ib vss
Nd ib ib vss vss nmos_lvt nfin=4 l=42n
.ends load_mirror

* Give every source a resistance, because a bare source branch on gate-leakage currents stalls the
* time step at the clock breakpoints
Vdd vdd_src 0 PWL(0 0 200p {{vdd}})
Rdd vdd_src vdd 0.5
Vdrive vdrive_src 0 PWL(0 0 200p {{vdd}})
Rdrive vdrive_src vdrive 0.5
Vpd pd_src 0 0
Rpd pd_src pd 1k
Ven en_src 0 PWL(0 0 1.5n 0 1.52n {{vdd}})
Ren en_src en 50

* reference and divided clocks with real edges through 50 ohms and two inverters
Vref ref_src 0 PULSE(0 {{vdd}} {first} 60p 60p 1.94n 4n)
Vdiv div_src 0 PWL({div})
Rref ref_src ref_in 50
Rdiv div_src div_in 50
Xr1 ref_in ref_b vdrive 0 drive_inv
Xr2 ref_b ref vdrive 0 drive_inv
Xd1 div_in div_b vdrive 0 drive_inv
Xd2 div_b div vdrive 0 drive_inv

Xbias vdd 0 pd ib_ring ib_sspd ib_dzpump ib_outbuf bias
Xl1 ib_ring 0 load_mirror
Xl2 ib_sspd 0 load_mirror
Xl3 ib_outbuf 0 load_mirror

Xpfd vdd 0 ref div en up dn pfd
Xpump vdd 0 up dn en vctrl ib_dzpump active dzpump
Xla active active_b vdrive 0 drive_inv
Vam vctrl vfilter 0
Vfilter vfilter 0 0.35

.options method=trap rshunt=1e12
.control
set num_threads=1
{solver}
tran 1p {stop} 0 {step} uic
linearize v(ref) v(active) i(Vam)
set wr_singlescale
set wr_vecnames
wrdata {data} v(ref) v(active) i(Vam)
.endc
.end
"""


def divided_clock(offsets, vdd):
    """PWL points of the divided clock: one rising edge a period, each offset (s) from its reference edge."""
    points = [(0.0, 0.0)]
    for cycle, offset in enumerate(offsets):
        rise = FIRST_EDGE + cycle * REF_PERIOD + offset
        points += [(rise, 0.0), (rise + 60e-12, vdd), (rise + 2.0e-9, vdd), (rise + 2.06e-9, 0.0)]
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


def _offset_list(offsets_ps):
    offsets = np.asarray(offsets_ps, float)
    if offsets.ndim != 1 or not np.all(np.isfinite(offsets)) or np.any(np.diff(offsets) <= 0):
        raise MeasurementError("helper offsets must be a rising list of finite numbers")
    if 0 not in offsets or np.count_nonzero(offsets > 0) < 3 or np.count_nonzero(offsets < 0) < 3:
        raise MeasurementError("helper offsets need zero and three or more on each side")
    return offsets


def pump_current(offsets, charges):
    """Pump current (A) from the slope of charge (fC) against offset (ps) over the two longest offsets
    on each side, the mean of both sides."""
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or not np.all(np.isfinite(charges)):
        raise MeasurementError("need one finite charge for each offset")
    lead, lag = np.sort(offsets[offsets > 0]), np.sort(offsets[offsets < 0])
    if lead.size < 2 or lag.size < 2:
        raise MeasurementError("the pump current needs two offsets on each side")

    def slope(first, second):
        q_first, q_second = charges[offsets == first][0], charges[offsets == second][0]
        return (q_second - q_first) / (second - first) * 1e-3

    return float((slope(lead[-2], lead[-1]) + slope(lag[0], lag[1])) / 2)


def pump_sweep(vdd, offsets_ps=OFFSETS_PS, name="helper"):
    """Charge and active of each offset in one transient, and the figures the helper rows and the model take."""
    offsets = _offset_list(offsets_ps)
    clock_offsets = [0.0] * WARM_CYCLES + list(offsets * 1e-12)
    stop = FIRST_EDGE + len(clock_offsets) * REF_PERIOD - 0.5e-9
    data = spice.folder() / f"{name}.txt"

    # Repeat a failed run once with 1 ps steps
    # At ff the 2 ps run stalled on a time step too small on the supply node at 27 ns.
    decks = [PUMP_DECK.format(includes=spice.includes(), solver=spice.SOLVER, first=f"{FIRST_EDGE:.4g}",
                              div=divided_clock(clock_offsets, vdd), stop=f"{stop:.5g}",
                              step=f"{step * 1e12:g}p", data=data.name) for step in (PUMP_STEP, FALLBACK_STEP)]
    spice.run_first_passing(decks, name, f"with {FALLBACK_STEP * 1e12:g} ps steps")
    wave = spice.read_wrdata(data, stop)

    # Take each cycle's charge and active about its reference edge
    time = wave["time"]
    edges = rising_edges(time, wave["v(ref)"], vdd / 2)
    edges = edges[edges > FIRST_EDGE - 0.2e-9]
    if edges.size < len(clock_offsets):
        raise MeasurementError(f"{name}: {edges.size} reference edges, {len(clock_offsets)} expected")
    edges = edges[:len(clock_offsets)]
    windows = np.append(edges - REF_PERIOD / 2, edges[-1] + REF_PERIOD / 2)
    charges = charge_per_cycle(time, wave["i(Vam)"], windows)[WARM_CYCLES:] * 1e15
    raised = raised_per_cycle(time, wave["v(active)"], windows, vdd / 2)[WARM_CYCLES:]
    for offset, charge, flag in zip(offsets, charges, raised):
        log(f"  {name} {offset:+5.0f} ps: {charge:8.3f} fC, active {int(flag)}")

    # Judge each side from zero outwards
    lead, lag, zero = offsets > 0, offsets < 0, offsets == 0
    return {
        "offsets_ps": offsets,
        "charges_fc": charges,
        "raised": raised,
        "dead_zone_up_ps": dead_zone(offsets[lead | zero], charges[lead | zero], FLOOR_FC),
        "dead_zone_dn_ps": dead_zone(-offsets[lag | zero], -charges[lag | zero], FLOOR_FC),
        "polarity": polarity(offsets, charges, FLOOR_FC),
        "active_ok": int(active_matches(charges, raised, QUIET_FC, PUMPING_FC)),
        "current_a": pump_current(offsets, charges),
    }


# Divider

# The lowest band runs near 1.5 GHz at ss, the search tries up to 7 GHz at ff, and the count is
# digital, so 40 steps an input cycle serve (at tt every frequency counted alike with 100).
DIVIDER_GHZ = (2.0, 4.5, 7.0, 10.0)
DIVIDER_LEVELS = ((0.45, 0.15), (0.60, 0.15))
DIVIDER_PERIODS = 2
DIVIDER_STEPS_PER_CYCLE = 40
DIVIDER_STEP_RANGE = (1e-12, 5e-12)

DIVIDER_DECK = """\
* divider count over frequency and input level
{includes}
.subckt load_pfd_clock a vdd vss
Nn y a vss vss nmos_lvt nfin=3
Np y a vdd vdd pmos_lvt nfin=2
Cw_y y vss {{cwire}}
.ends load_pfd_clock

.subckt load_logic a vdd vss
Nn y a vss vss nmos_lvt nfin=2
Np y a vdd vdd pmos_lvt nfin=2
Cw_y y vss {{cwire}}
.ends load_logic

Vdd vdd_src 0 PWL(0 0 200p {{vdd}})
Rdd vdd_src vdd 0.5
Vload vload_src 0 PWL(0 0 200p {{vdd}})
Rload vload_src vload 0.5
Ven en_src 0 PWL(0 0 200p {{vdd}})
Ren en_src en 50
Vp sp 0 SIN(0.5 0.1 1g 0 0 0)
Vn sn 0 SIN(0.5 -0.1 1g 0 0 0)
Rp sp vp 600
Rn sn vn 600

Xdut vdd 0 vp vn en div_clk div4_clk divider
Xl1 div_clk vload 0 load_pfd_clock
Xl2 div4_clk vload 0 load_logic
Cw_div div_clk 0 {{cwire}}
Cw_div4 div4_clk 0 {{cwire}}

.options method=trap rshunt=1e12
.control
set num_threads=1
{solver}
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""


def divider_counts(vdd, frequencies_ghz=DIVIDER_GHZ, name="divider"):
    """Whether the divider counts exactly by 16 and 4 at each frequency (GHz) and input level, and the
    highest frequency below which every tested one counts."""
    frequencies = [float(ghz) for ghz in frequencies_ghz]
    if not frequencies or any(not ghz > 0 for ghz in frequencies) or len(set(frequencies)) != len(frequencies):
        raise MeasurementError("the divider needs one or more positive frequencies, each listed once")
    cases = [(ghz, cm, amp) for ghz in frequencies for cm, amp in DIVIDER_LEVELS]
    runs, stops = [], []
    for index, (ghz, cm, amp) in enumerate(cases):
        cycle = 1e-9 / ghz
        stop = round(1e-9 + 16 * cycle + (DIVIDER_PERIODS + 1.5) * 16 * cycle, 12)
        step = min(max(cycle / DIVIDER_STEPS_PER_CYCLE, DIVIDER_STEP_RANGE[0]), DIVIDER_STEP_RANGE[1])
        runs += [f"alter @vp[sin] = [ {cm} {amp / 2} {ghz:.6g}g 0 0 0 ]",
                 f"alter @vn[sin] = [ {cm} {-amp / 2} {ghz:.6g}g 0 0 0 ]",
                 f"tran 1p {stop * 1e12:.0f}p 0 {step * 1e12:.3g}p uic",
                 f"wrdata {name}_{index:02d}.txt v(vp) v(vn) v(div_clk) v(div4_clk)",
                 "destroy all"]
        stops.append((stop, 1e-9 + 16 * cycle))

    # Repeat a failed run once with every step halved
    decks = [DIVIDER_DECK.format(includes=spice.includes(), solver=spice.SOLVER, runs="\n".join(runs))]
    decks.append(re.sub(r"0 ([\d.]+)p uic", lambda match: f"0 {float(match.group(1)) / 2:.3g}p uic", decks[0]))
    spice.run_first_passing(decks, name, "with half the steps")

    # Count from one div_clk period after 1 ns
    passed = {}
    for index, ((ghz, cm, amp), (stop, start)) in enumerate(zip(cases, stops)):
        wave = spice.read_wrdata(spice.folder() / f"{name}_{index:02d}.txt", stop)
        time = wave["time"]
        inputs = rising_edges(time, wave["v(vp)"] - wave["v(vn)"], 0.0)
        div16 = crossings(time, wave["v(div_clk)"], vdd / 2, "rise")
        div4 = crossings(time, wave["v(div4_clk)"], vdd / 2, "rise")
        ok = (counts_exactly(inputs, div16[div16 >= start], 16, DIVIDER_PERIODS)
              and counts_exactly(inputs, div4[div4 >= start], 4, 4 * DIVIDER_PERIODS))
        log(f"  {name} {ghz:5.2f} GHz at {cm:.3f} V, {amp:.2f} Vpp: {'ok' if ok else 'WRONG'}")
        passed[ghz] = passed.get(ghz, True) and ok
    limit = highest_passing(list(passed), list(passed.values()))
    return {"passed": passed, "f_max_ghz": limit}


# Handoff phase
# The helper settles with the PFD's offset on an edge of its dead zone, so the ring's phase at the
# sampler at the handoff is the centre offset plus or minus a dead zone. The whole loop runs with
# the ring free at the preset band and vctrl, and each reference cycle gives the PFD's offset and
# the ring's phase error at the sampler.

HANDOFF_FIRST = 1e-9
HANDOFF_WARM = 1
HANDOFF_CYCLES = 7
HANDOFF_STEP = 4e-12
HANDOFF_SPREAD = 2e-12
HANDOFF_LEAST = 4
DIVIDE = 16
TARGET_HZ = 4e9
RING_REACH = 0.02
TOP = Path(__file__).resolve().parents[1] / "analog" / "crissa.sp"

HANDOFF_DECK = """\
* helper and sampler phases of the whole loop, ring free-running at the preset
{includes}.include "{top}"

* supply and reference through 50 ohms
Vdd vdd 0 {{vdd}}
Vref src 0 PULSE(0 {{vdd}} {first} 60p 60p 1.94n 4n)
Rs src ref_in 50

* preset band, helper on, sampling pump off
{bands}
Vpreset vctrl_preset 0 0
Vhelper helper_en 0 {{vdd}}
Vsspd sspd_en 0 0
Vpd pd 0 0
Xdut vdd 0 ref_in out_p out_n band4 band3 band2 band1 band0 vctrl_preset helper_en sspd_en pd
+ ref_clk_logic div4_clk active phase_ok crissa

* Hold vctrl with a source, so that the dead-zone pump's pulses leave the ring's frequency alone
Vhold xdut.vctrl 0 {vctrl:.6f}

* loads of the pins, as in the loop bench
Cout_p out_p 0 20f
Cout_n out_n 0 20f
Clogic_clk ref_clk_logic 0 1f
Cdiv4 div4_clk 0 1f
Cactive active 0 1f
Cphase_ok phase_ok 0 1f

* kick the ring and start the reference buffer's latch low
.ic v(xdut.p1)={{vdd-0.1}} v(xdut.n1)={{vdd-0.25}} v(xdut.xrefbuf.second)=0

.options method=trap rshunt=1e9 abstol=1e-10 vntol=1e-5
{transient}.end
"""

HANDOFF_PROBES = {"sampling": "v(xdut.ref_clk)", "reference": "v(xdut.ref_clk_pfd)", "divided": "v(xdut.div_clk)",
                  "p1": "v(xdut.p1)", "n1": "v(xdut.n1)"}


def wrap(values, period):
    """Times (s) wrapped into [-period/2, period/2)."""
    values = np.asarray(values, float)
    return values - period * np.floor(values / period + 0.5)


def _pair(edges, targets, reach, what):
    """The edge nearest each target, each within reach (s) and none taken twice."""
    index = np.searchsorted(edges, targets)
    before = np.clip(index - 1, 0, edges.size - 1)
    after = np.clip(index, 0, edges.size - 1)
    chosen = np.where(np.abs(edges[after] - targets) < np.abs(edges[before] - targets), after, before)
    far = np.abs(edges[chosen] - targets) > reach
    if np.any(far):
        raise MeasurementError(f"no {what} edge within {reach * 1e12:.0f} ps of the reference edge at "
                               f"{targets[far][0] * 1e9:.3f} ns")
    if np.unique(chosen).size != chosen.size:
        raise MeasurementError(f"two reference edges take the same {what} edge")
    return edges[chosen]


def handoff_cycles(sampling, reference, divided, ring, zero_s, period_s):
    """PFD offset, ring phase error at the sampler and centre offset (s) at each reference edge.

    reference holds ref_clk_pfd's rising edges and divided div_clk's, both at the PFD, sampling
    ref_clk's at the sampler and ring the rising zero crossings of ring phase 1. The PFD offset is
    div_clk's rise less ref_clk_pfd's, positive when the divided clock lags. The ring's error runs
    from ref_clk's rise to the nearest crossing, less zero_s (the crossing at which the held sample
    is zero), positive when the ring is late. The error and the centre offset, the error less the
    PFD offset, are wrapped into the ring's period period_s.
    """
    sampling, reference, divided, ring = (_edges(edges, what) for edges, what in
                                          ((sampling, "ref_clk"), (reference, "ref_clk_pfd"),
                                           (divided, "div_clk"), (ring, "ring")))
    for edges, what in ((sampling, "ref_clk"), (reference, "ref_clk_pfd"), (divided, "div_clk"), (ring, "ring")):
        if edges.size == 0 or not np.all(np.isfinite(edges)):
            raise MeasurementError(f"no finite {what} edges")
    if not (np.isfinite(period_s) and period_s > 0):
        raise MeasurementError(f"the ring's period must be a positive time, not {period_s!r}")
    if not (np.isfinite(zero_s) and abs(zero_s) < period_s / 2):
        raise MeasurementError(f"a held sample's zero of {zero_s!r} s is not within half a ring period")

    # Pair every reference edge with its own edge of each signal
    paired = _pair(divided, reference, REF_PERIOD / 2, "div_clk")
    inside = divided[(divided >= paired[0]) & (divided <= paired[-1])]
    ratios = np.diff(inside) / period_s
    if ratios.size == 0 or np.any(np.abs(ratios / DIVIDE - 1) > 0.1):
        low, high = np.min(ratios, initial=0), np.max(ratios, initial=0)
        raise MeasurementError(f"div_clk rises every {low:.2f} to {high:.2f} ring periods, not every {DIVIDE}")
    offsets = paired - reference
    sampled = _pair(sampling, reference, REF_PERIOD / 4, "ref_clk")
    errors = wrap(_pair(ring, sampled, period_s, "ring") - sampled - zero_s, period_s)
    return offsets, errors, wrap(errors - offsets, period_s)


def centre_offset(centres, period_s, spread_s=HANDOFF_SPREAD, least=HANDOFF_LEAST):
    """Mean of the cycles' centre offsets (s), wrapped into period_s, and the farthest cycle's distance from it.

    The cycles are unwrapped about the first, so that an offset near half a period reads as one
    value. A cycle farther than spread_s from the mean fails.
    """
    centres = np.asarray(centres, float)
    if centres.ndim != 1 or centres.size < least or not np.all(np.isfinite(centres)):
        raise MeasurementError(f"the centre offset needs {least} or more finite cycles, not {centres.size}")
    if not (np.isfinite(period_s) and period_s > 0 and np.isfinite(spread_s) and spread_s > 0):
        raise MeasurementError("the ring's period and the spread allowed must be positive times")
    unwrapped = centres[0] + wrap(centres - centres[0], period_s)
    mean = float(np.mean(unwrapped))
    farthest = float(np.max(np.abs(unwrapped - mean)))
    if farthest > spread_s:
        worst = int(np.argmax(np.abs(unwrapped - mean)))
        raise MeasurementError(f"the centre offset moves: cycle {worst} lies {farthest * 1e12:.2f} ps from the mean of "
                               f"{mean * 1e12:.2f} ps, more than {spread_s * 1e12:g} ps")
    return float(wrap(mean, period_s)), farthest


def ring_period(ring, start, stop):
    """Mean period (s) of the ring's crossings from start to stop."""
    ring = _edges(ring, "ring")
    inside = ring[(ring >= start) & (ring <= stop)]
    if inside.size < 3:
        raise MeasurementError(f"only {inside.size} ring crossings from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return float((inside[-1] - inside[0]) / (inside.size - 1))


def _rises(wave, key, level):
    probe = HANDOFF_PROBES[key]
    edges = crossings(wave["time"], wave[probe], level, "rise")
    if edges.size == 0:
        raise MeasurementError(f"{probe} never rises through {level:g} V")
    return edges


def handoff_edges(wave, vdd, first=HANDOFF_FIRST, warm=HANDOFF_WARM, cycles=HANDOFF_CYCLES):
    """Edges of a handoff run by HANDOFF_PROBES' names, with the reference cut to the measured cycles,
    and the ring's mean period over them.

    Reference edges from first (s) on count, the first warm of them are passed over, and the next
    cycles are measured. A ring more than RING_REACH from 4.0 GHz fails, because the preset is then wrong.
    """
    missing = [probe for probe in ["time", *HANDOFF_PROBES.values()] if probe not in wave]
    if missing:
        raise MeasurementError(f"the handoff run recorded no {', '.join(missing)}")
    edges = {key: _rises(wave, key, vdd / 2) for key in ("sampling", "reference", "divided")}
    reference = edges["reference"]
    reference = reference[reference > first - 0.2e-9][warm:warm + cycles]
    if reference.size < cycles:
        raise MeasurementError(f"{reference.size} measured reference edges, {cycles} expected")
    edges["reference"] = reference
    edges["ring"] = crossings(wave["time"], wave[HANDOFF_PROBES["p1"]] - wave[HANDOFF_PROBES["n1"]], 0.0, "rise")
    period = ring_period(edges["ring"], reference[0] - REF_PERIOD / 2, reference[-1])
    if abs(period * TARGET_HZ - 1) > RING_REACH:
        raise MeasurementError(f"the ring runs at {1 / period / 1e9:.4f} GHz, more than {RING_REACH:.0%} from "
                               f"{TARGET_HZ / 1e9:g} GHz")
    return edges, period


def handoff_phase(vdd, band, vctrl, zero_s, name="handoff"):
    """Centre offset of the helper (s) from one run of the whole loop at the preset band and vctrl.

    zero_s is the crossing of ring phase 1 after ref_clk's rise at which the held sample is zero,
    from the detector's phase walk. The run goes to NAME.
    """
    bits = band_bits(band)
    bands = "\n".join(f"Vband{bit} band{bit} 0 {{{value}*vdd}}" for bit, value in zip((4, 3, 2, 1, 0), bits))
    stop = round(HANDOFF_FIRST + (HANDOFF_WARM + HANDOFF_CYCLES - 1) * REF_PERIOD + 0.55 * REF_PERIOD, 12)
    probes = list(HANDOFF_PROBES.values())

    # Run again with half the step if ngspice stops early
    decks = [HANDOFF_DECK.format(includes=spice.includes(), top=TOP, first=f"{HANDOFF_FIRST:.4g}", bands=bands,
                                 vctrl=vctrl, transient=spice.transient(step, stop, name, probes))
             for step in (HANDOFF_STEP, HANDOFF_STEP / 2)]
    spice.run_first_passing(decks, name, "with half the step")
    wave = spice.read_wrdata(spice.folder() / f"{name}.txt", stop)

    # Take the centre offset from every measured cycle
    edges, period = handoff_edges(wave, vdd)
    offsets, errors, centres = handoff_cycles(edges["sampling"], edges["reference"], edges["divided"], edges["ring"],
                                              zero_s, period)
    for cycle, (offset, error, centre) in enumerate(zip(offsets, errors, centres)):
        log(f"  {name} cycle {cycle}: PFD offset {offset * 1e12:+8.2f} ps, ring error {error * 1e12:+7.2f} ps, "
            f"centre {centre * 1e12:+7.2f} ps")
    centre, spread = centre_offset(centres, period)
    return {"centre_s": centre, "spread_s": spread, "ring_hz": 1 / period, "offsets_s": offsets,
            "errors_s": errors, "centres_s": centres}
