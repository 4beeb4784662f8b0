"""Ring oscillator decks and band measurements"""

import math
import sys
from pathlib import Path

import numpy as np

from crissa import spice
from crissa.measure import crossings

TARGET_HZ = 4.0e9
WINDOW = (0.2, 0.5)
BANDS = 32
TOLERANCE = 1e-3

# Longer steps stall ngspice on a time step too small: at tt band 20 at 0.2 V failed with 6.2 ps
# (node xbias.na), and at ff band 31 at 0.2 V failed with 4 ps (node n1) and ran with 3 ps.
LONGEST_STEP = 3e-12


class Run:
    """How long one ring run lasts and how finely it steps.

    The ring is noiseless in a transient, so a few settled cycles give its frequency. The first
    cycle after the kick reads 1 to 2% slow and the second within 0.07%, so a run skips the first
    skip rising crossings after settle and measures the next cycles. The error against a run of
    20 cycles at 125 steps a cycle is recorded in the ring's design notes.
    """

    def __init__(self, settle, cycles, steps_per_cycle=None, step=None, skip=0, longest=LONGEST_STEP,
                 options=""):
        if (steps_per_cycle is None) == (step is None):
            raise OscillatorError("a run needs either steps a cycle or a fixed step")
        self.settle, self.cycles, self.steps_per_cycle, self.step = settle, cycles, steps_per_cycle, step
        self.skip, self.longest, self.options = skip, longest, options

    def max_step(self, frequency):
        """The longest time step at the expected frequency: the fixed step, or a share of a cycle."""
        if self.step is not None:
            return self.step
        return min(1.0 / (self.steps_per_cycle * frequency), self.longest)

    def stop(self, frequency):
        """End of a run at the expected frequency, with about a cycle to spare."""
        return float(f"{self.settle + (self.skip + self.cycles + 1.5) / frequency:.4e}")


# Searches for a vctrl: 8 settled cycles at 80 steps. The band sweep: 2 cycles at 50 steps after the
# first, with steps up to 6 ps at the slow bands, where a cycle still holds 80 steps or more, and
# with looser absolute tolerances, which save 14% of the Newton iterations and move the frequency
# by under 1e-5.
SEARCH = Run(0.0, 8, 80, skip=2)
LOOSE = "abstol=1e-10 vntol=1e-5"
SWEEP = Run(0.0, 2, 50, skip=1, longest=6e-12, options=LOOSE)
CYCLES = SEARCH.cycles


class OscillatorError(ValueError):
    pass


# Pure computations

def band_bits(band):
    """Levels of band4..band0 for a band code, 1 where the bit is set."""
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < BANDS:
        raise OscillatorError(f"band code {band!r} is not an integer from 0 to {BANDS - 1}")
    return [(int(band) >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def _finite(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise OscillatorError(f"{what}: not a list of numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise OscillatorError(f"{what}: needs a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise OscillatorError(f"{what}: holds nan or inf")
    return array


def cycle_frequency(time, signal, start=0.0, cycles=CYCLES, skip=0):
    """Frequency over the given number of whole cycles from rising zero crossings after start.

    The first skip crossings after start are passed over.
    """
    time = _finite(time, "time")
    signal = _finite(signal, "signal")
    if time.shape != signal.shape:
        raise OscillatorError("time and signal differ in length")
    edges = crossings(time, signal, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < skip + cycles + 1:
        raise OscillatorError(f"only {edges.size} rising crossings after {start:g} s, {skip + cycles + 1} needed")
    edges = edges[skip:]
    return cycles / (edges[cycles] - edges[0]), edges[0], edges[cycles]


def peak_to_peak(time, signal, start, stop):
    """Peak-to-peak value of signal between start and stop."""
    time = _finite(time, "time")
    signal = _finite(signal, "signal")
    chosen = signal[(time >= start) & (time <= stop)]
    if chosen.size < 2:
        raise OscillatorError(f"no samples between {start:g} s and {stop:g} s")
    return float(chosen.max() - chosen.min())


def band_overlap_pct(faster, slower):
    """Overlap of two bands' ranges (low, high) as a percentage of the narrower width.

    A gap between the ranges gives a negative figure.
    """
    for name, pair in (("faster", faster), ("slower", slower)):
        pair = _finite(pair, f"{name} band range")
        if pair.size != 2 or pair[1] <= pair[0]:
            raise OscillatorError(f"{name} band range {tuple(pair)} is not (low, high) with high above low")
    (low_a, high_a), (low_b, high_b) = faster, slower
    overlap = min(high_a, high_b) - max(low_a, low_b)
    narrower = min(high_a - low_a, high_b - low_b)
    return 100.0 * overlap / narrower


def adjacent_overlaps_pct(f_low, f_high):
    """Overlap of every adjacent band pair, from each band's frequency at the low and high window ends."""
    f_low = _finite(f_low, "f_low")
    f_high = _finite(f_high, "f_high")
    if f_low.size != f_high.size or f_low.size < 2:
        raise OscillatorError("f_low and f_high need the same length, two bands or more")
    return [band_overlap_pct((f_low[band], f_high[band]), (f_low[band + 1], f_high[band + 1]))
            for band in range(f_low.size - 1)]


def worst(values, lowest=True):
    """The worst of several figures: the lowest, or the highest when lowest is False."""
    array = _finite(values, "worst")
    return float(array.min() if lowest else array.max())


def band_steps_pct(frequencies):
    """Relative step from each band to the next slower one, f(b)/f(b+1) - 1, in percent."""
    array = _finite(frequencies, "band frequencies")
    if array.size < 2:
        raise OscillatorError("band steps need two bands or more")
    if np.any(array <= 0):
        raise OscillatorError("band frequencies must be positive")
    return list(100.0 * (array[:-1] / array[1:] - 1.0))


def falls_strictly(frequencies):
    """True when the frequency falls strictly with the band code."""
    array = _finite(frequencies, "band frequencies")
    if array.size < 2:
        raise OscillatorError("monotonicity needs two bands or more")
    return bool(np.all(np.diff(array) < 0))


def kvco(v_a, f_a, v_b, f_b):
    """Oscillator gain in Hz/V between two control voltages."""
    if not all(math.isfinite(x) for x in (v_a, f_a, v_b, f_b)):
        raise OscillatorError("kvco needs finite voltages and frequencies")
    if v_a == v_b:
        raise OscillatorError("kvco needs two different control voltages")
    return (f_b - f_a) / (v_b - v_a)


def interpolate(v_a, f_a, v_b, f_b, target):
    """Control voltage at which the line through (v_a, f_a) and (v_b, f_b) reaches target."""
    if not all(math.isfinite(x) for x in (v_a, f_a, v_b, f_b, target)):
        raise OscillatorError("interpolation needs finite values")
    if f_a == f_b:
        raise OscillatorError(f"equal frequencies at {v_a:g} V and {v_b:g} V, no slope to interpolate on")
    return v_a + (target - f_a) * (v_b - v_a) / (f_b - f_a)


def estimate_vctrl(points, target):
    """Control voltage for target by piecewise-linear interpolation over (vctrl, frequency) points.

    Outside the points' range the nearest segment is extended.
    """
    points = sorted(points)
    if len(points) < 2:
        raise OscillatorError("an estimate needs two (vctrl, frequency) points or more")
    for (v_a, f_a), (v_b, f_b) in zip(points, points[1:]):
        if min(f_a, f_b) <= target <= max(f_a, f_b):
            return interpolate(v_a, f_a, v_b, f_b, target)
    falling_short = target < min(f for _, f in points)
    rising = points[-1][1] > points[0][1]
    (v_a, f_a), (v_b, f_b) = points[:2] if falling_short == rising else points[-2:]
    return interpolate(v_a, f_a, v_b, f_b, target)


def nearest_bands(frequencies, target=TARGET_HZ, count=2):
    """Band codes whose frequencies are nearest target, nearest first."""
    array = _finite(frequencies, "band frequencies")
    if not 1 <= count <= array.size:
        raise OscillatorError(f"cannot pick {count} bands out of {array.size}")
    order = np.argsort(np.abs(array - target), kind="stable")
    return [int(band) for band in order[:count]]


def window_margin(vctrl, window=WINDOW):
    """Distance of vctrl from the nearer edge of the window, negative outside it."""
    if not math.isfinite(vctrl):
        raise OscillatorError("window margin needs a finite control voltage")
    low, high = window
    return min(vctrl - low, high - vctrl)


def secant_search(frequency, target, start, tolerance=TOLERANCE, steps=8, bounds=(0.0, 0.7)):
    """Control voltage at which frequency(v) reaches target, by the secant method.

    start holds two (vctrl, frequency) points. The search stops when a step moves vctrl by less
    than tolerance and raises when it has not converged within the given number of steps. A step
    that leaves bounds is returned unsimulated, as an extrapolation, because the ring is not
    characterised there.
    """
    (v_a, f_a), (v_b, f_b) = start
    for _ in range(steps):
        v_next = interpolate(v_a, f_a, v_b, f_b, target)
        if abs(v_next - v_b) < tolerance or not bounds[0] <= v_next <= bounds[1]:
            return v_next
        v_a, f_a = v_b, f_b
        v_b, f_b = v_next, frequency(v_next)
    raise OscillatorError(f"no control voltage within {tolerance * 1e3:g} mV of {target / 1e9:g} GHz "
                          f"after {steps} steps (last {v_b:.4f} V at {f_b / 1e9:.4f} GHz)")


def sweep_bands(points, run=SWEEP):
    """Frequency and swing of every band at each control voltage in points, by (band, vctrl).

    One short ring run a band and vctrl, at the signoff corner. Each band's run is guessed from
    the step between the two bands before it, a little low so that the run holds its cycles.
    """
    table = {}
    for vctrl in points:
        found = []
        for band in range(BANDS):
            if len(found) >= 2:
                guess = 0.97 * found[-1] ** 2 / found[-2]
            else:
                guess = 0.92 * found[-1] if found else 5e9
            freq, swing = simulate(band, vctrl, guess_hz=guess, run=run)
            table[band, vctrl] = (freq, swing)
            found.append(freq)
    return table


def write_band_table(path, f_low, f_mid, f_high):
    """Write each band's frequency at the window's low end, middle and high end, in Hz."""
    rows = ["band f_low_hz f_mid_hz f_high_hz"]
    for band, values in enumerate(zip(f_low, f_mid, f_high)):
        rows.append(f"{band} " + " ".join(f"{value:.6e}" for value in values))
    Path(path).write_text("\n".join(rows) + "\n")


def read_band_table(path):
    """Columns of a band table written by write_band_table, by name, in band order."""
    path = Path(path)
    if not path.is_file():
        raise OscillatorError(f"{path}: no band table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    names = ["band", "f_low_hz", "f_mid_hz", "f_high_hz"]
    if not lines or lines[0] != names:
        raise OscillatorError(f"{path}: the first line must name the columns {' '.join(names)}")
    if len(lines) < 3:
        raise OscillatorError(f"{path}: a band table needs two bands or more")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise OscillatorError(f"{path}: garbled row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise OscillatorError(f"{path}: every row needs {len(names)} numbers")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1:] <= 0):
        raise OscillatorError(f"{path}: frequencies must be positive numbers")
    if not np.array_equal(data[:, 0], np.arange(len(data))):
        raise OscillatorError(f"{path}: bands must run 0, 1, 2 and so on")
    return {name: data[:, index] for index, name in enumerate(names)}


# Decks and simulation

def ring_deck(band, vctrl, stop, waveforms, temp=None, vdd=None, max_step=2e-12, stepping="source", options="",
              start="", snapshot=None, netlist=None, ammeters=False):
    """Deck of the ring with its real loads at one band and control voltage.

    stepping "source" takes the operating point by source stepping straight after direct Newton
    (193 iterations at tt, against 495 through gmin stepping, with the same node voltages to
    35 uV); "gmin" leaves ngspice's default order. options are added to the deck's .options,
    for runs that must converge as another deck does. start holds .nodeset lines from an earlier
    run, and snapshot names a raw file that the run writes its node voltages to. netlist names
    the cells' netlist in place of signoff's. ammeters puts a 0 V source in ib_ring and in
    ib_sspd and records their currents as i(vm_ring) and i(vm_sspd).
    """
    bits = band_bits(band)
    override = ""
    if temp is not None:
        override += f".temp {temp:g}\n"
    if vdd is not None:
        override += f".param vdd={vdd:g}\n"
    levels = "\n".join(f"Vb{4 - index} band{4 - index} 0 {{{bit}*vdd}}" for index, bit in enumerate(bits))
    keep = f"set filetype=binary\nwrite {snapshot}\n" if snapshot else ""
    outputs, meters, probes = "ib_ring ib_sspd", "", "v(p1) v(n1)"
    if ammeters:
        outputs = "ib_ring_out ib_sspd_out"
        meters = "Vm_ring ib_ring_out ib_ring 0\nVm_sspd ib_sspd_out ib_sspd 0\n"
        probes += " i(vm_ring) i(vm_sspd)"
    return f"""* Ring with its loads, band {band}, vctrl {vctrl:.4f} V
{spice.includes(netlist)}{override}.options method=trap
* A 1 Gohm shunt on every node lets the operating point converge with the sampler and the
* divider in place. Without it the operating point fails and ngspice blames the bias core.
.options rshunt=1e9{" gminsteps=0" if stepping == "source" else ""}{" " + options if options else ""}

* supply and bias
Vdd vdd 0 {{vdd}}
Vpd pd 0 0
Xbias vdd 0 pd {outputs} ib_dzpump ib_outbuf bias
{meters}Ndz ib_dzpump ib_dzpump 0 0 nmos_lvt nfin=4

* control and band
Vc vctrl 0 {vctrl:.6f}
{levels}

Xring vdd 0 vctrl band4 band3 band2 band1 band0 ib_ring p1 n1 p2 n2 p3 n3 ring

* sampler tracking with its pump off, output held by a divider
Rref ref_clk 0 50
Ren en_sspd 0 50
Rh1 vdd vhold 100k
Rh2 vhold 0 100k
Ch vhold 0 10p
Xsspd vdd 0 p1 n1 ref_clk en_sspd vhold ib_sspd phase_ok sspd
Cok phase_ok 0 1f

* output buffer into its pads
Xout vdd 0 p1 n1 out_p out_n ib_outbuf outbuf
Cop out_p 0 20f
Con out_n 0 20f

* divider, enabled
Xdiv vdd 0 p2 n2 vdd div_clk div4_clk divider
Cdc div_clk 0 2f
Cd4 div4_clk 0 2f

* DC paths of 1 Mohm on nets that only the loads' own devices tie down, so the deck
* also solves with empty stand-ins for the load blocks
Rk1 ib_sspd 0 1meg
Rk2 ib_outbuf 0 1meg
Rk3 phase_ok 0 1meg
Rk4 out_p 0 1meg
Rk5 out_n 0 1meg
Rk6 div_clk 0 1meg
Rk7 div4_clk 0 1meg

* wire load of the top-level phase nets, as in the top netlist
* A ring node carries only tens of fF, so these 0.15 fF each move the frequency by about 0.3%.
Cw_p1 p1 0 {{cwire}}
Cw_n1 n1 0 {{cwire}}
Cw_p2 p2 0 {{cwire}}
Cw_n2 n2 0 {{cwire}}
Cw_p3 p3 0 {{cwire}}
Cw_n3 n3 0 {{cwire}}

* start the symmetric ring with a small imbalance
.ic v(p1)={{vdd-0.1}} v(n1)={{vdd-0.25}}
{start}
.control
set num_threads=1
{spice.SOLVER}
tran 0.5p {stop:.4e} 0 {max_step:.3e}
set wr_singlescale
set wr_vecnames
wrdata {waveforms} {probes}
{keep}.endc
.end
"""


def read_start(path):
    """Node voltages at the first point of a binary raw file, by name, as v(name)."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError:
        raise OscillatorError(f"{path}: no raw file") from None
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise OscillatorError(f"{path}: not a binary raw file")
    header = blob[:marker].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        first = header.index("Variables:") + 1
        names = [header[first + index].split()[1] for index in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise OscillatorError(f"{path}: garbled raw header") from None
    data = blob[marker + len(b"Binary:\n"):]
    if len(data) < 8 * count:
        raise OscillatorError(f"{path}: the first point is cut short")
    values = np.frombuffer(data, dtype="<f8", count=count)
    if not np.all(np.isfinite(values)):
        raise OscillatorError(f"{path}: the first point is not finite")
    return dict(zip(names, values.tolist()))


# Nodes that a start from another run leaves free: the sources' own nets and the models' internal nodes
FREE_NODES = ("vdd", "vctrl", "0")


def nodeset_lines(state, band, supply):
    """.nodeset lines from an earlier run's start, which ngspice takes as its first guess.

    A band switch node is set from the band: 0 V under a closed switch, the supply under an open
    one. Without the switch nodes, direct Newton fails and ngspice falls back to source stepping.
    """
    bits = dict(zip((4, 3, 2, 1, 0), band_bits(band)))
    lines = []
    for name, value in state.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if "#" in node or node in FREE_NODES or node.startswith("band"):
            continue
        switch = node.rsplit(".", 1)[-1]
        if switch.startswith("sw") and switch[2:-1].isdigit():
            value = 0.0 if bits[int(switch[2:-1])] else supply
        lines.append(f".nodeset v({node})={value:.9g}")
    return "\n".join(lines) + "\n" if lines else ""


# Starts by temperature and supply, each a list of (vctrl, .nodeset lines), kept for this process
STARTS = {}

# A start from a vctrl further away than this fails direct Newton and costs more than it saves
START_REACH = 0.05


def _start_for(band, vctrl, temp, vdd):
    known = STARTS.get((temp, vdd), [])
    near = [(abs(held - vctrl), state) for held, state in known if abs(held - vctrl) <= START_REACH]
    if not near:
        return ""
    supply = vdd if vdd is not None else spice.corner()["vdd"]
    return nodeset_lines(min(near, key=lambda item: item[0])[1], band, supply)


def _keep_start(vctrl, temp, vdd, path):
    state = read_start(path)
    known = [item for item in STARTS.get((temp, vdd), []) if item[0] != vctrl]
    STARTS[(temp, vdd)] = known + [(vctrl, state)]
    Path(path).unlink()


def _condition_name(band, vctrl, temp, vdd):
    name = f"osc_b{band:02d}_v{round(vctrl * 1e4):04d}"
    if temp is not None:
        name += f"_t{temp:+g}".replace("+", "p").replace("-", "m")
    if vdd is not None:
        name += f"_s{round(vdd * 1e3)}"
    return name


def simulate(band, vctrl, temp=None, vdd=None, guess_hz=3e9, run=SEARCH, log=sys.stderr):
    """Frequency and single-ended swing of phase 1 over run.cycles at one band and vctrl.

    guess_hz sets the run length and the time step. A run that ends with too few cycles is
    repeated once with the length taken from its own measurement. A run that ngspice fails is
    repeated once with half the step and ngspice's default order for the operating point.
    The operating point starts from the node voltages of the last run at the same temperature and
    supply and a nearby vctrl, which cuts its Newton iterations from about 200 to about 10.
    """
    name = _condition_name(band, vctrl, temp, vdd)
    folder = spice.folder()
    guess = guess_hz
    for attempt in range(2):
        stop = run.stop(guess)
        step = run.max_step(guess)
        waveforms = folder / f"{name}.txt"
        snapshot = f"{name}.raw"
        decks = [ring_deck(band, vctrl, stop, waveforms.name, temp, vdd, step, options=run.options,
                           start=_start_for(band, vctrl, temp, vdd), snapshot=snapshot),
                 ring_deck(band, vctrl, stop, waveforms.name, temp, vdd, step / 2, "gmin", run.options,
                           snapshot=snapshot)]
        spice.run_first_passing(decks, name, "with half the step and gmin stepping")
        _keep_start(vctrl, temp, vdd, folder / snapshot)
        data = spice.read_wrdata(waveforms, stop=stop)
        time, signal = data["time"], data["v(p1)"] - data["v(n1)"]
        try:
            freq, first, last = cycle_frequency(time, signal, run.settle, run.cycles, run.skip)
        except OscillatorError:
            edges = crossings(time, signal, 0.0, "rise")
            edges = edges[edges >= run.settle]
            if attempt or edges.size < 3:
                raise OscillatorError(f"{name}: the ring does not oscillate or runs far slower than "
                                      f"{guess / 1e9:.2f} GHz") from None
            guess = 0.9 * (edges.size - 1) / (edges[-1] - edges[0])
            print(f"  {name}: too few cycles, again at {guess / 1e9:.3f} GHz", file=log, flush=True)
            continue
        swing = peak_to_peak(time, data["v(p1)"], first, last)
        print(f"  {name}: {freq / 1e9:.4f} GHz, swing {swing * 1e3:.0f} mV", file=log, flush=True)
        return freq, swing
    raise OscillatorError(f"{name}: no frequency")


def biased_run(band, vctrl, netlist, name, guess_hz=TARGET_HZ, run=SEARCH, log=sys.stderr):
    """Frequency, single-ended swing of phase 1, and the bias currents into the ring and the sampler.

    The ring runs with its loads on the given cells' netlist, for example one with threshold
    offsets. A ring that does not oscillate gives a frequency of nan and the swing over the last
    quarter of the run. The currents (A) are means over the measured cycles, or over that quarter.
    """
    stop = run.stop(guess_hz)
    step = run.max_step(guess_hz)
    waveforms = spice.folder() / f"{name}.txt"
    decks = [ring_deck(band, vctrl, stop, waveforms.name, max_step=step, options=run.options, netlist=netlist,
                       ammeters=True),
             ring_deck(band, vctrl, stop, waveforms.name, max_step=step / 2, stepping="gmin", options=run.options,
                       netlist=netlist, ammeters=True)]
    spice.run_first_passing(decks, name, "with half the step and gmin stepping")
    data = spice.read_wrdata(waveforms, stop=stop)
    missing = [probe for probe in ("v(p1)", "v(n1)", "i(vm_ring)", "i(vm_sspd)") if probe not in data]
    if missing:
        raise OscillatorError(f"{name}: the run recorded no {', '.join(missing)}")
    time = data["time"]

    # Measure the settled cycles, fewer of them for a slow ring, or the last quarter of one that stopped
    signal = data["v(p1)"] - data["v(n1)"]
    edges = crossings(time, signal, 0.0, "rise")
    edges = edges[edges >= run.settle][run.skip:]
    if edges.size >= 3:
        cycles = min(run.cycles, edges.size - 1)
        freq, first, last = cycle_frequency(time, signal, run.settle, cycles, run.skip)
    else:
        freq, first, last = float("nan"), 0.75 * stop, stop
    swing = peak_to_peak(time, data["v(p1)"], first, last)
    chosen = (time >= first) & (time <= last)
    ring_a = float(np.mean(data["i(vm_ring)"][chosen]))
    sspd_a = float(np.mean(data["i(vm_sspd)"][chosen]))
    print(f"  {name}: {freq / 1e9:.4f} GHz, swing {swing * 1e3:.0f} mV, ib_ring {ring_a * 1e6:.2f} uA, "
          f"ib_sspd {sspd_a * 1e6:.2f} uA", file=log, flush=True)
    return freq, swing, ring_a, sspd_a


def ring_frequency(band, vctrl, temp=None, vdd=None, guess_hz=3e9, run=SEARCH):
    """Frequency of the ring with its real loads at one band and control voltage."""
    return simulate(band, vctrl, temp, vdd, guess_hz, run)[0]


def find_vctrl(band, target_hz, temp=None, vdd=None, start=None, frequency=None, run=SEARCH):
    """Control voltage that puts band at target_hz, to within 1 mV.

    start gives two (vctrl, frequency) points to begin from, by default the window's ends.
    frequency(band, vctrl) replaces the simulation, for tests.
    """
    if frequency is None:
        def frequency(code, vctrl):
            return ring_frequency(code, vctrl, temp, vdd, guess_hz=target_hz, run=run)
    if start is None:
        start = [(v, frequency(band, v)) for v in WINDOW]
    return secant_search(lambda v: frequency(band, v), target_hz, start)
