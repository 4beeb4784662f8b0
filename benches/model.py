"""Model testbench"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from crissa import oscillator as osc  # noqa: E402
from crissa import detector, helper, measure, pump, spice  # noqa: E402
from crissa.measure import MeasurementError, crossings  # noqa: E402
from model import extract, loop, noise, plant, sampling  # noqa: E402
from model import ring as linear_ring  # noqa: E402
from model.parameters import (BANDS, HARMONIC, REF_HZ, RING_PERIOD, TRANSFER_GAP, ParameterError,  # noqa: E402
                              Parameters)

TARGET_HZ = HARMONIC * REF_HZ
REF_PERIOD = 1 / REF_HZ
TABLE_POINTS = (0.2, 0.35, 0.5)

# The band table takes the oscillator bench's sweep runs (crissa.oscillator.sweep_bands), whose errors
# are in doc/notes/ring.md. The lock point's run: crossings passed over after the start, measured
# cycles and steps a cycle; its errors against long fine runs are in doc/notes/model.md.
LOCK_RUN = (2, 6, 80)
LONGEST_STEP = 3e-12
SLOW_STEP = 6e-12
SLOW_STEPS_PER_CYCLE = 80
RAMP = 20e-12
# The frequency settles to 0.1% within about 0.5 ns of a 0.15 V step of vctrl (band 0 at tt)
STEP_SETTLE = 0.6e-9
KVCO_STEP = 0.025
TAIL_STEP = 10e-6

# The run behind each parameter, for the record in parameters.json
SOURCES = {
    "band_table_hz": "osc_bBB_vVVVV: every band with its real loads at each vctrl point, the oscillator bench's sweep runs",
    "kvco_hz_per_v, ring_k_rad_per_s_per_a, ring_k_cross_rad_per_s_per_a": "ring_lock: vctrl steps and tail draws",
    "ring_r_ohm, ring_gm_s": "ring_stage_resistance, ring_stage_gain: one stage held at the ring's zero crossing",
    "ring_c_f": "from the ring's frequency in ring_lock and R, C = sqrt(3)/(omega0 R)",
    "pump_curve_v, pump_curve_c, pulse_delay_s": "pump_levels, out to the buffer's limit",
    "window_low_v, window_high_v": "window: a sine walking 2 ps a cycle through the window, its edges in time put on "
                                   "the transfer",
    "transfer_error_s, transfer_held_v": "window: the held voltage of each cycle of a walk over the whole ring cycle, "
                                         "2 ps apart through the window and 12 ps apart elsewhere",
    "sampler_slope_v_per_s": "pump_sine",
    "r1_ohm, c1_f, c2_f": "filter: AC impedance at vctrl",
    "helper_current_a, dead_zone_up_s, dead_zone_dn_s, helper_polarity": "helper: the PFD and dead-zone pump, "
                                                                           "HELPER_OFFSETS_PS, one a reference cycle",
    "divider_limit_hz": "divider: the plant's fastest ring frequency at two input levels (divider_lower below it "
                        "if the divider miscounts there)",
    "helper_centre_s": "handoff: the whole loop with the ring free at the preset band and vctrl, the PFD's offset "
                       f"against the ring's phase error at the sampler in each of {helper.HANDOFF_CYCLES} reference "
                       "cycles, the error counted from the held sample's zero in window",
    "noise": "ring_bias_noise, stage, refbuf_noise, refbuf_edges, pump_noise; flicker from the BSIM-CMG defaults",
}


def progress(text):
    print(text, file=sys.stderr, flush=True)


# Ring batches

DRAWS = {
    "ts": [f"xring.x{stage}.ts" for stage in (1, 2, 3)],
    "tx": [f"xring.x{stage}.tx" for stage in (1, 2, 3)],
}


class RingCase:
    """One transient of the ring with its loads at one band, in segments of vctrl and current draws.

    The first segment passes over the run's first cycles after the kick, which read slow, and
    each later one waits STEP_SETTLE after its step, while the tail references follow vctrl. The frequency is then measured over the run's
    cycles. The draws pull DC current out of internal nodes (a stage's signal or cross-coupled tail,
    or the ring's bias input).
    """

    def __init__(self, name, band, guess_hz, run, segments):
        self.name, self.band, self.guess, self.run = name, band, guess_hz, run
        self.segments = [(vctrl, dict(draws)) for vctrl, draws in segments]
        self.step_divisor = 1

    def skips(self):
        """Crossings passed over at the start of each segment's measurement."""
        return [self.run[0]] + [0] * (len(self.segments) - 1)

    def settles(self):
        """Time from each segment's start to its measurement."""
        return [0.0] + [STEP_SETTLE] * (len(self.segments) - 1)

    def _length(self, index):
        return self.settles()[index] + (self.skips()[index] + self.run[1] + 1.2) / self.guess

    def starts(self):
        """Start of each segment."""
        starts = [0.0]
        for index in range(len(self.segments) - 1):
            starts.append(starts[-1] + self._length(index))
        return starts

    @property
    def stop(self):
        return float(f"{self.starts()[-1] + self._length(len(self.segments) - 1):.4e}")

    @property
    def step(self):
        """Steps of a share of a cycle up to LONGEST_STEP, and up to SLOW_STEP where a cycle still holds SLOW_STEPS_PER_CYCLE."""
        return max(min(1 / (self.run[2] * self.guess), LONGEST_STEP),
                   min(1 / (SLOW_STEPS_PER_CYCLE * self.guess), SLOW_STEP)) / self.step_divisor

    def pwl(self, values):
        points = [(0.0, values[0])]
        for start, value in zip(self.starts()[1:], values[1:]):
            points += [(start - RAMP, points[-1][1]), (start, value)]
        return "[ " + " ".join(f"{time:.5e} {value:.6g}" for time, value in points) + " ]"


def ring_batch(cases, vdd, name):
    """Run every case in one ngspice process; return each segment's frequency and differential rms.

    The deck is the oscillator bench's ring with its loads. Its control section is replaced by one
    that alters the band sources and the PWL vctrl and draws between transients, which saves the
    model loading of each run.
    """
    deck = osc.ring_deck(0, TABLE_POINTS[1], 1e-9, "unused.txt")
    circuit = deck[:deck.index(".control")].replace(f"Vc vctrl 0 {TABLE_POINTS[1]:.6f}",
                                                    f"Vc vctrl 0 PWL(0 {TABLE_POINTS[1]:.6f} 1 {TABLE_POINTS[1]:.6f})")
    if "PWL(0" not in circuit:
        raise spice.SimulationError("the ring deck's vctrl source is not where the model bench expects it")
    sources = [f"Idraw_{group}{index} {node} 0 PWL(0 0 1 0)"
               for group, nodes in DRAWS.items() for index, node in enumerate(nodes)]

    def deck_of(indices):
        lines = ["* current draws for the sensitivities", *sources, "", ".control", "set num_threads=1",
                 spice.SOLVER, "set wr_singlescale", "set wr_vecnames"]
        for index in indices:
            case = cases[index]
            for position, bit in enumerate(osc.band_bits(case.band)):
                lines.append(f"alter vb{4 - position} = {bit * vdd:.6g}")
            lines.append(f"alter @vc[pwl] = {case.pwl([vctrl for vctrl, _ in case.segments])}")
            for group, nodes in DRAWS.items():
                values = [draws.get(group, 0.0) for _, draws in case.segments]
                for number in range(len(nodes)):
                    lines.append(f"alter @idraw_{group}{number}[pwl] = {case.pwl(values)}")
            lines.append(f"tran 0.5p {case.stop:.4e} 0 {case.step:.3e}")
            lines.append(f"wrdata {name}_{index:03d}.txt v(p1) v(n1)")
            lines.append("destroy all")
        lines += [".endc", ".end", ""]
        return circuit + "\n".join(lines)

    # Rerun a stalled batch one case a process, at half the step
    # A ring transient can stop on a time step too small at one band and corner (band 29 at ff with
    # the passives at 1.2), and the shorter step carries it through.
    try:
        spice.run(deck_of(range(len(cases))), name)
    except spice.SimulationError:
        progress(f"  {name}: the batch stopped early (see {name}.log); each case again alone at half the step")
        for index, case in enumerate(cases):
            case.step_divisor = 2
            spice.run(deck_of([index]), f"{name}_retry_{index:03d}")

    results = []
    for index, case in enumerate(cases):
        data = spice.read_wrdata(spice.folder() / f"{name}_{index:03d}.txt", stop=case.stop)
        time, signal = data["time"], data["v(p1)"] - data["v(n1)"]
        found = []
        for index, (start, skip, settle) in enumerate(zip(case.starts(), case.skips(), case.settles())):
            try:
                frequency, first, last = osc.cycle_frequency(time, signal, start + settle, case.run[1], skip)
            except osc.OscillatorError as error:
                raise MeasurementError(f"{case.name}: {error}") from None
            if last > start + case._length(index):
                raise MeasurementError(f"{case.name}: the ring runs slower than {case.guess / 1e9:.3f} GHz")
            edges = crossings(time, signal, 0.0, "rise")
            edges = edges[(edges >= first - 1e-15) & (edges <= last + 1e-15)]
            found.append((frequency, extract.rms_over_cycles(time, signal, edges)))
        results.append(found)
    return results


def band_table():
    """Every band at the table's three control voltages, in the oscillator bench's short sweep runs."""
    found = osc.sweep_bands(TABLE_POINTS)
    return np.array([[found[band, vctrl][0] for vctrl in TABLE_POINTS] for band in range(BANDS)])


def lock_point(vdd, table):
    """Preset band and vctrl, Kvco there, and the frequency's sensitivity to each stage's tail currents."""
    band = extract.preset_band(TABLE_POINTS, table, TARGET_HZ)
    vctrl = extract.preset_point(TABLE_POINTS, table[band], TARGET_HZ)
    segments = [
        (vctrl, {}),
        (vctrl - KVCO_STEP, {}),
        (vctrl + KVCO_STEP, {}),
        (vctrl, {"ts": TAIL_STEP}),
        (vctrl, {"tx": TAIL_STEP}),
    ]
    case = RingCase("lock point", band, 0.95 * TARGET_HZ, LOCK_RUN, segments)
    (lock, swing), (below, _), (above, _), (signal, _), (cross, _) = ring_batch([case], vdd, "ring_lock")[0]
    two_pi = 2 * math.pi
    return {
        "band": band,
        "vctrl": vctrl,
        "frequency": lock,
        "swing_rms": swing,
        "kvco": extract.sensitivity(below, above, 2 * KVCO_STEP),
        # Each draw adds its step to every stage's tail at once, so one stage's K is a third
        "k_signal": two_pi * extract.sensitivity(lock, signal, 3 * TAIL_STEP),
        "k_cross": two_pi * extract.sensitivity(lock, cross, 3 * TAIL_STEP),
    }


# Noise decks

NOISE_SWEEP = "dec 10 1k 100meg"
WIDE_SWEEP = "dec 10 1k 200g"
CARRIER_SWEEP = "lin 21 3.5g 4.5g"
# Each tail group of a stage is four instances, whose noise adds in power
TAIL_DEVICES = {"ts": tuple(f"{name}_{index}" for name in ("nts", "nts2") for index in range(1, 5)),
                "tx": tuple(f"{name}_{index}" for name in ("ntx", "ntx2") for index in range(1, 5))}


def noise_control(runs):
    """Control lines for a list of (output, source, sweep, file, vectors): one noise run each,
    written from its density plot, which is the one before the integrated plot that a run leaves current."""
    lines = []
    for index, (output, source, sweep, data, vectors) in enumerate(runs):
        lines += [f"noise {output} {source} {sweep} 1", "setplot previous",
                  f"wrdata {data} {' '.join(vectors)}"]
    return lines


def read_columns(path, names):
    """Columns of a wrdata file by name, failing when one is missing."""
    data = spice.read_wrdata(spice.folder() / path)
    missing = [name for name in names if name not in data]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    return data


def node_voltages(log, nodes, name):
    """Node voltages that a deck printed as v(node) = value, failing when one is missing."""
    found = {}
    for node in nodes:
        match = re.search(rf"(?mi)^v\({re.escape(node)}\)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", log)
        if not match:
            raise MeasurementError(f"{name}: the operating point has no v({node})")
        found[f"v({node})"] = float(match.group(1))
    return found


def ring_bias_noise(vdd, ring):
    """Operating point of the ring at the lock point, and the noise on its tail references.

    The ring's DC point is its balanced one, where every stage sits at its zero crossing.
    """
    deck = osc.ring_deck(ring["band"], ring["vctrl"], 1e-9, "unused.txt")
    circuit = deck[:deck.index(".control")]
    outputs = [("v(xring.vbs)", "vbs"), ("v(xring.vbx)", "vbx"), ("v(xring.vbs,xring.vbx)", "both")]
    runs = [(output, "vc", NOISE_SWEEP, f"bias_{name}.txt", ["onoise_spectrum"]) for output, name in outputs]
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
             "print v(p1) v(n1) v(xring.vbs) v(xring.vbx)", "alter @vc[acmag] = 1", *noise_control(runs), ".endc", ".end", ""]
    log = spice.run(circuit + "\n".join(lines), "ring_bias_noise")
    point = node_voltages(log, ("p1", "n1", "xring.vbs", "xring.vbx"), "ring_bias_noise")
    spectra = {}
    for _, name in outputs:
        data = read_columns(f"bias_{name}.txt", ["frequency", "onoise_spectrum"])
        spectra[name] = (data["frequency"], data["onoise_spectrum"] ** 2)
    return point, spectra


STAGE_DECK = """\
* one ring stage at the balanced point of the ring
{includes}
.options rshunt=1e12
Vdd vdd 0 {{vdd}}
Vip ip 0 dc {vcm:.6f} ac 0
Vin in 0 dc {vcm:.6f} ac 0
Vbs vbs 0 dc {vbs:.6f} ac 0
Vbx vbx 0 dc {vbx:.6f} ac 0
{bands}
Xs vdd 0 ip in op on vbs vbx band4 band3 band2 band1 band0 ring_stage
Idiff on op dc 0 ac 0
Icp 0 op dc 0 ac 0
Icn 0 on dc 0 ac 0
Bcm cm 0 V = (v(op) + v(on)) / 2
Bdf df 0 V = v(op) - v(on)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
alter @idiff[acmag] = 1
ac {carrier}
wrdata stage_zd.txt vr(df) vi(df)
alter @idiff[acmag] = 0
alter @icp[acmag] = 0.5
alter @icn[acmag] = 0.5
ac {low}
wrdata stage_zcm.txt vr(cm) vi(cm)
alter @icp[acmag] = 0
alter @icn[acmag] = 0
alter @vip[acmag] = 0.5
alter @vin[acmag] = -0.5
ac {low}
wrdata stage_gain.txt vr(df) vi(df)
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vbs[acmag] = 1
ac {low}
wrdata stage_vbs.txt vr(cm) vi(cm)
alter @vbs[acmag] = 0
alter @vbx[acmag] = 1
ac {low}
wrdata stage_vbx.txt vr(cm) vi(cm)
alter @vbx[acmag] = 0
{noise}
.endc
.end
"""


def stage_noise(vdd, ring, point):
    """Node noise near the carrier and tail current noise of one stage, with its small-signal figures."""
    bits = osc.band_bits(ring["band"])
    bands = "\n".join(f"Vb{4 - index} band{4 - index} 0 {bit * vdd:.6g}" for index, bit in enumerate(bits))
    vcm = (point["v(p1)"] + point["v(n1)"]) / 2
    devices = [f"onoise_n.xs.{name}" for names in TAIL_DEVICES.values() for name in names]
    runs = [("v(op,on)", "vip", CARRIER_SWEEP, "stage_node.txt", ["onoise_spectrum"]),
            ("v(cm)", "vip", NOISE_SWEEP, "stage_tail.txt", ["onoise_spectrum", *devices])]
    deck = STAGE_DECK.format(includes=spice.includes(), vcm=vcm, vbs=point["v(xring.vbs)"],
                             vbx=point["v(xring.vbx)"], bands=bands, carrier=CARRIER_SWEEP, low=NOISE_SWEEP,
                             noise="\n".join(noise_control(runs)))
    spice.run(deck, "stage")

    def complex_column(path, name):
        data = read_columns(path, ["frequency", f"vr({name})", f"vi({name})"])
        return data["frequency"], data[f"vr({name})"] + 1j * data[f"vi({name})"]

    carrier, z_diff = complex_column("stage_zd.txt", "df")
    low, z_cm = complex_column("stage_zcm.txt", "cm")
    _, gain = complex_column("stage_gain.txt", "df")
    _, from_vbs = complex_column("stage_vbs.txt", "cm")
    _, from_vbx = complex_column("stage_vbx.txt", "cm")
    node = read_columns("stage_node.txt", ["frequency", "onoise_spectrum"])
    tail = read_columns("stage_tail.txt", ["frequency", *devices])

    return {
        "carrier_hz": carrier, "z_diff": z_diff, "low_hz": low, "z_cm": z_cm, "gain": gain,
        "from_vbs": from_vbs, "from_vbx": from_vbx, "node_hz": node["frequency"],
        "node_psd": node["onoise_spectrum"] ** 2, "tail_hz": tail["frequency"],
        "tail_psd": {group: sum(tail[f"onoise_n.xs.{name}"] ** 2 for name in names)
                     for group, names in TAIL_DEVICES.items()},
    }


REFBUF_FIXTURE = """\
{includes}
Vdd vdd 0 {{vdd}}
Xref vdd 0 ref_in ref_clk ref_clk_pfd ref_clk_logic refbuf
* The sampler's clock input stands here as its gate load; the node measured is two stages earlier.
Cclk ref_clk 0 10f
Cpfd ref_clk_pfd 0 1f
Clogic ref_clk_logic 0 1f
"""


def reference_buffer(vdd):
    """Voltage noise of the input inverter held at its trip point, and its slope at the sampling edge.

    The trip point is found with the inverter's input forced by a swept source. The noise is that of
    the inverter and its feedback resistor with the input held there, and the slope comes from a
    transient with the reference through 50 ohms.
    """
    fixture = REFBUF_FIXTURE.format(includes=spice.includes())
    sweep = f"""* reference buffer trip point
{fixture}Vtrip xref.in 0 dc 0.35
Rin ref_in 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vtrip 0 {vdd:.4f} 0.5m
wrdata refbuf_trip.txt v(xref.first)
.endc
.end
"""
    spice.run(sweep, "refbuf_trip")
    data = read_columns("refbuf_trip.txt", ["v(xref.first)"])
    names = list(data)
    forced, first = data[names[0]], data["v(xref.first)"]
    found = crossings(forced, first - forced, 0.0, "fall")
    if found.size != 1:
        raise MeasurementError(f"refbuf: the input inverter crosses its input {found.size} times")
    trip = float(found[0])

    noise = f"""* reference buffer noise at its trip point
{fixture}Vtrip xref.in 0 dc {trip:.6f} ac 1
Rin ref_in 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(noise_control([("v(xref.first)", "vtrip", WIDE_SWEEP, "refbuf_noise.txt", ["onoise_spectrum"])]))}
.endc
.end
"""
    spice.run(noise, "refbuf_noise")
    spectrum = read_columns("refbuf_noise.txt", ["frequency", "onoise_spectrum"])

    stop = 2 * REF_PERIOD + 1e-9
    transient = f"""* reference buffer edges
{fixture}Vref src 0 PULSE(0 {{vdd}} 1n 60p 60p 1.94n 4n)
Rs src ref_in 50
.options method=trap
.control
set num_threads=1
{spice.SOLVER}
set wr_singlescale
set wr_vecnames
tran 1p {stop:.4e} 0 1p
wrdata refbuf_edges.txt v(xref.first) v(ref_clk)
.endc
.end
"""
    spice.run(transient, "refbuf_edges")
    wave = spice.read_wrdata(spice.folder() / "refbuf_edges.txt", stop)
    slope = extract.edge_slope(wave["time"], wave["v(xref.first)"], trip, "fall", after=REF_PERIOD + 0.5e-9)
    return {"trip_v": trip, "slope_v_per_s": slope, "hz": spectrum["frequency"],
            "psd": spectrum["onoise_spectrum"] ** 2}


PUMP_NOISE_DECK = """\
* sampling pump noise while it fires, held input at the buffer's own level
{includes}
Vdd vdd 0 {{vdd}}
Vpd pd 0 0
Xbias vdd 0 pd ib_ring ib_sspd ib_dzpump ib_outbuf bias
Nload_ring ib_ring ib_ring 0 0 nmos_lvt nfin=2
Nload_dz ib_dzpump ib_dzpump 0 0 nmos_lvt nfin=2
Nload_out ib_outbuf ib_outbuf 0 0 nmos_lvt nfin=2

* reference held high, so the pulse is on
Vck ref_clk 0 {{vdd}}
Ven en 0 {{vdd}}
Vp vp 0 dc 0.5 ac 1
Vn vn 0 dc 0.5
Xd vdd 0 vp vn ref_clk en vctrl ib_sspd phase_ok sspd
Cok phase_ok 0 1f

* The switches are open while the pulse is on, so noiseless followers hold each capacitor at its
* buffer output, as the last sample left it.
Ehp xd.hp 0 xd.bufp 0 1
Ehn xd.hn 0 xd.bufn 0 1
Vvc vctrl 0 {vctrl:.6f}
Bio io 0 V = i(Vvc)
.options rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print i(vvc)
{noise}
.endc
.end
"""


def pump_noise(vctrl):
    """Output current noise density of the sampling pump while it fires."""
    deck = PUMP_NOISE_DECK.format(includes=spice.includes(), vctrl=vctrl,
                                  noise="\n".join(noise_control([("v(io)", "vp", NOISE_SWEEP, "pump_noise.txt",
                                                                  ["onoise_spectrum"])])))
    spice.run(deck, "pump_noise")
    data = read_columns("pump_noise.txt", ["frequency", "onoise_spectrum"])
    return data["frequency"], data["onoise_spectrum"] ** 2


# Loop filter

FILTER_DECK = """\
* loop filter impedance at vctrl
{includes}
Vdd vdd 0 {{vdd}}
Vpre preset 0 0
Xlf vdd 0 vctrl preset loopfilter
* A 1 Gohm feed holds vctrl at mid-window for the operating point; above 100 kHz it is 0.02% of C1's admittance.
Vset set 0 {vctrl}
Rset set vctrl 1g
Iac 0 vctrl dc 0 ac 1
.options rshunt=1e12
.control
set num_threads=1
ac dec 10 100k 10g
set wr_singlescale
set wr_vecnames
wrdata {data} vr(vctrl) vi(vctrl)
.endc
.end
"""


def loop_filter():
    """R1, C1 and C2 fitted to the impedance at vctrl, preset off."""
    data = spice.folder() / "filter.txt"
    spice.run(FILTER_DECK.format(includes=spice.includes(), vctrl=TABLE_POINTS[1], data=data.name), "filter")
    columns = spice.read_wrdata(data)
    names = list(columns)
    impedance = columns[names[1]] + 1j * columns[names[2]]
    return extract.fit_filter(columns["frequency"] if "frequency" in columns else columns[names[0]], impedance)


# Phase window and the detector's transfer
# One walk of ring phase 1's crossing over the whole ring cycle (crissa.pump.phase_walk) gives both.
# It steps 2 ps a reference cycle through the window, which holds in time, so the model takes the
# window's edges in time and puts them on the transfer. The rest of the cycle is walked in coarser
# steps for the transfer alone.
WINDOW_RATE = 2e-12


def phase_window(vctrl, first_edge_s):
    """Edges (s) of the phase window from the held sample's zero, as (early, late), that zero (s), and
    the detector's transfer over one ring cycle (errors in s, held voltages in V).

    The edges and the zero are phase errors in the sign of crissa.measure, positive when ring phase 1
    crosses after the sampling edge. The transfer is in the model's sign, from the same zero.
    """
    errors, held, flags, fine = pump.phase_walk(vctrl, first_edge_s, pump.RING_AMPLITUDE, WINDOW_RATE, "window")
    transfer_error, transfer_held, zero = extract.detector_transfer(errors, held, 1 / TARGET_HZ, TRANSFER_GAP)

    # Take the edges from the fine cycles alone, since phase_ok rises again half a cycle away
    early, late = measure.window_edges(errors[:fine], flags[:fine])
    return (early - zero, late - zero), zero, (transfer_error, transfer_held)


# Helper and divider for the cold start
# The helper run keeps the offsets that the parameters need: the dead zone's 20 ps steps from 70 to
# 200 ps on each side, and 1000 ps, which with 200 ps gives the pump current. The helper bench runs
# the whole sweep.
HELPER_OFFSETS_PS = (-1000, -200, -170, -150, -130, -110, -90, -70, 0,
                     70, 90, 110, 130, 150, 170, 200, 1000)


def helper_parameters(vdd):
    """Pump current, dead zones and polarity from one short helper run."""
    found = helper.pump_sweep(vdd, HELPER_OFFSETS_PS, "helper")
    return {
        "helper_current_a": found["current_a"],
        "dead_zone_up_s": found["dead_zone_up_ps"] * 1e-12,
        "dead_zone_dn_s": found["dead_zone_dn_ps"] * 1e-12,
        "helper_polarity": 1 if found["polarity"] else -1,
    }


def divider_limit(vdd, table):
    """The divider's limit for the cold start: the plant's fastest ring frequency when the divider counts
    there, else the highest of the helper bench's frequencies below it that counts."""
    fastest = math.ceil(extract.fastest_frequency(TABLE_POINTS, table) / 1e7) / 100
    top = helper.divider_counts(vdd, [fastest], "divider")
    if top["f_max_ghz"] > 0:
        return fastest * 1e9
    lower = [ghz for ghz in helper.DIVIDER_GHZ if ghz < fastest]
    progress(f"  the divider miscounts at {fastest:g} GHz; again at {', '.join(f'{ghz:g}' for ghz in lower)} GHz")
    if not lower:
        raise MeasurementError(f"the divider miscounts at {fastest:g} GHz and no lower frequency is listed")
    return helper.divider_counts(vdd, lower, "divider_lower")["f_max_ghz"] * 1e9



def hold_capacitance():
    """The sampler's hold capacitor as the netlist writes it, before cscale."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    found = re.findall(r"(?mi)^chp\s+hp\s+\S+\s+\{\s*([\d.]+)f\s*\*\s*cscale\s*\}", netlist)
    if len(found) != 1:
        raise MeasurementError(f"the netlist holds {len(found)} hold capacitors Chp written as {{Cf*cscale}}, not one")
    return float(found[0]) * 1e-15


def noise_sources(params, corner, ring, stage, bias, refbuf, pump_spectrum, pulse_width, offsets):
    """Open-loop phase density of each source, with the side of the loop where it enters.

    The node noise is the held stage's differential output noise at the ring's frequency over its
    differential impedance there, shaped with the linearised ring's R taken differentially (2R).
    """
    temp_k = corner["temp"] + 273.15
    omega = 2 * math.pi * ring["frequency"]
    r_diff = 2 * params.ring_r_ohm
    node_psd = (extract.at_frequency(stage["node_hz"], stage["node_psd"], ring["frequency"])
                / abs(extract.at_frequency(stage["carrier_hz"], stage["z_diff"], ring["frequency"])) ** 2)

    def on_grid(frequency, density):
        return np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(density, 1e-300))))

    if not (stage["low_hz"][0] <= offsets[0] and stage["low_hz"][-1] >= offsets[-1]):
        raise MeasurementError("the stage's noise sweep does not cover the integration band")

    # Tail currents of one stage, and their transconductance from the reference gates
    z_cm = stage["z_cm"]
    tail = {group: extract.current_psd(stage["tail_psd"][group], z_cm) for group in TAIL_DEVICES}
    g_signal = extract.transconductance(stage["from_vbs"], z_cm, 1e6, stage["low_hz"])
    g_cross = extract.transconductance(stage["from_vbx"], z_cm, 1e6, stage["low_hz"])
    k_signal, k_cross = ring["k_signal"], ring["k_cross"]
    tail_frequency = 3 * (k_signal ** 2 * tail["ts"] + k_cross ** 2 * tail["tx"])

    # Both references move every stage's tail at once
    bias_hz = bias["vbs"][0]
    bias_frequency = extract.combined_psd(3 * k_signal * g_signal, 3 * k_cross * g_cross, bias["vbs"][1],
                                          bias["vbx"][1], bias["both"][1])

    # Edge noise of the reference buffer's input inverter
    low = refbuf["hz"] <= REF_HZ / 2
    jitter = noise.edge_jitter_psd(refbuf["hz"][low], refbuf["psd"][low], refbuf["slope_v_per_s"],
                                   wide_hz=refbuf["hz"], wide_psd=refbuf["psd"])

    hold_c = hold_capacitance() * corner["cscale"] + corner["cwire"]
    sources = {
        "ring nodes": (noise.OSCILLATOR_SIDE, noise.ring_node_phase_noise(offsets, omega, r_diff, node_psd,
                                                                          ring["swing_rms"])),
        "ring tail": (noise.OSCILLATOR_SIDE, noise.fm_phase_noise(offsets, 1.0, on_grid(stage["low_hz"], tail_frequency))),
        "bias": (noise.OSCILLATOR_SIDE, noise.fm_phase_noise(offsets, 1.0, on_grid(bias_hz, bias_frequency))),
        "filter R1": (noise.OSCILLATOR_SIDE, noise.fm_phase_noise(
            offsets, 2 * math.pi * params.kvco_hz_per_v, noise.filter_resistor_vctrl_psd(params, offsets, temp_k))),
        "reference buffer": (noise.REFERENCE_SIDE, noise.reference_phase_noise(
            offsets, on_grid(refbuf["hz"][low], jitter))),
        "sampler kT/C": (noise.REFERENCE_SIDE, noise.sampler_phase_noise(
            offsets, temp_k, hold_c, params.sampler_slope_v_per_s)),
        "pump": (noise.REFERENCE_SIDE, noise.pump_phase_noise(
            offsets, on_grid(*pump_spectrum), pulse_width * REF_HZ, loop.detector_gain(params))),
    }
    return sources, {"node_current_a2_per_hz": node_psd, "tail_gm_signal_s": g_signal,
                     "tail_gm_cross_s": g_cross, "hold_c_f": hold_c}


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    progress(f"model at {corner['name']}: {vdd} V, {corner['temp']:g} C")

    # Measure the ring
    progress(f"band table: {BANDS} bands at {', '.join(f'{v:g}' for v in TABLE_POINTS)} V")
    table = band_table()
    progress("lock point: Kvco and the tail sensitivities")
    ring = lock_point(vdd, table)
    progress(f"  band {ring['band']} at {ring['vctrl']:.4f} V: {ring['frequency'] / 1e9:.4f} GHz, "
             f"Kvco {ring['kvco'] / 1e9:.3f} GHz/V")

    # Measure the detector, the filter and the helper
    progress("detector: pump curve to the buffer's limit, slope and pulse")
    curve = pump.charge_curve(vctrl=ring["vctrl"], name="pump", window=False, reach=True)
    progress("detector: phase window in time and the transfer over a ring cycle")
    (early, late), held_zero, (transfer_error, transfer_held) = phase_window(ring["vctrl"], curve.first_edge_s)
    progress(f"  held voltage from {transfer_held.min() * 1e3:.1f} to {transfer_held.max() * 1e3:.1f} mV over the "
             f"cycle, pump curve from {curve.pump_curve_v[0] * 1e3:.1f} to {curve.pump_curve_v[-1] * 1e3:.1f} mV")
    progress(f"  phase_ok from {early * 1e12:+.1f} to {late * 1e12:+.1f} ps about the held sample's zero, "
             f"which sits at {held_zero * 1e12:+.1f} ps")
    progress("loop filter")
    r1, c1, c2 = loop_filter()
    progress(f"helper: PFD and dead-zone pump, {len(HELPER_OFFSETS_PS)} offsets for the cold start")
    helper_figures = helper_parameters(vdd)
    progress("divider: count at the plant's fastest ring frequency")
    divider_hz = divider_limit(vdd, table)
    progress("handoff: the PFD's offset against the ring's phase at the sampler, the whole loop with the ring free")
    handoff = helper.handoff_phase(vdd, ring["band"], ring["vctrl"], held_zero, "handoff")
    centre = handoff["centre_s"]
    progress(f"  centre offset {centre * 1e12:+.2f} ps, every cycle within {handoff['spread_s'] * 1e12:.2f} ps of it, "
             f"the ring at {handoff['ring_hz'] / 1e9:.4f} GHz")

    # Put the centre offset in the model's sign, positive when the ring is early
    helper_figures["helper_centre_s"] = -float(helper.wrap(centre, RING_PERIOD))

    # Measure the noise at the lock point
    progress("noise: ring references, one stage, reference buffer and pump")
    point, bias_spectra = ring_bias_noise(vdd, ring)
    stage = stage_noise(vdd, ring, point)
    progress("linearised ring: R and Gm of a stage held at the zero crossing")
    held = linear_ring.stage_parameters(ring["band"], ring["vctrl"])
    refbuf = reference_buffer(vdd)
    pump_spectrum = pump_noise(ring["vctrl"])

    # Collect the corner's parameters
    # The held voltage is positive when the ring crosses early, so the early edge is the upper one.
    detector_figures = curve.parameters()
    detector_figures["window_low_v"], detector_figures["window_high_v"] = (
        sampling.transfer_voltage(transfer_error, transfer_held, -edge) for edge in (late, early))
    detector_figures["transfer_error_s"] = transfer_error.tolist()
    detector_figures["transfer_held_v"] = transfer_held.tolist()
    params = Parameters(
        corner=corner["name"], vdd=vdd, vctrl_points=list(TABLE_POINTS), band_table_hz=table.tolist(),
        ring_r_ohm=held["r"], ring_c_f=linear_ring.node_capacitance(2 * math.pi * ring["frequency"], held["r"]),
        ring_gm_s=held["gm"], ring_k_rad_per_s_per_a=ring["k_signal"],
        kvco_hz_per_v=ring["kvco"], **detector_figures, r1_ohm=r1, c1_f=c1, c2_f=c2,
        **helper_figures, divider_limit_hz=divider_hz)
    offsets = noise.offset_grid()
    params.ring_k_cross_rad_per_s_per_a = ring["k_cross"]
    sources, linear = noise_sources(params, corner, ring, stage, bias_spectra, refbuf, pump_spectrum,
                                    curve.pulse_width_s, offsets)
    params.sources = SOURCES
    params.noise = {"offset_hz": offsets.tolist(),
                    **{name: density.tolist() for name, (_, density) in sources.items()},
                    "sides": {name: side for name, (side, _) in sources.items()}}
    params.save(spice.folder() / "parameters.json")

    # Judge the loop
    bandwidth, margin = loop.margins(params)
    budget, _ = noise.jitter_budget(params, offsets, sources)
    wide, _, _ = noise.wide_jitter_budget(params, offsets, sources)
    progress("cold start: the logic against the plant")
    cold = plant.cold_start(params, spice.folder() / "cold_start")

    figures = {
        "bw_mhz": bandwidth / 1e6,
        "pm_deg": margin,
        "lock_us": cold["lock_us"],
        "rj_ps": budget["total"] * 1e12,
        "rj_2ghz_ps": wide["total"] * 1e12,
        "snr_2ghz_db": noise.jitter_snr_db(wide["total"], noise.WIDE_BAND_HZ[1]),
        **{f"rj_{name.replace(' ', '_').replace('/', '')}_ps".lower(): value * 1e12
           for name, value in budget.items() if name != "total"},
        "kpd_ua_per_rad": loop.detector_gain(params) * 1e6,
        "kvco_ghz_per_v": ring["kvco"] / 1e9,
        "preset_band": ring["band"],
        "preset_vctrl_v": ring["vctrl"],
        "sampler_slope_mv_per_ps": curve.sampler_slope_v_per_s * 1e-9,
        "pulse_delay_ps": curve.pulse_delay_s * 1e12,
        "window_early_ps": early * 1e12,
        "window_late_ps": late * 1e12,
        "window_zero_ps": held_zero * 1e12,
        "window_low_mv": params.window_low_v * 1e3,
        "window_high_mv": params.window_high_v * 1e3,
        "transfer_low_mv": transfer_held.min() * 1e3,
        "transfer_high_mv": transfer_held.max() * 1e3,
        "transfer_slope_mv_per_ps": detector.small_signal_gain(transfer_error, transfer_held) * 1e-9,
        "pump_curve_low_mv": params.pump_curve_v[0] * 1e3,
        "pump_curve_high_mv": params.pump_curve_v[-1] * 1e3,
        "r1_kohm": r1 / 1e3,
        "c1_pf": c1 * 1e12,
        "c2_pf": c2 * 1e12,
        "ring_r_ohm": params.ring_r_ohm,
        "ring_c_ff": params.ring_c_f * 1e15,
        "ring_gm_ms": params.ring_gm_s * 1e3,
        "ring_gm_r": held["gm_r"],
        "ring_node_noise_pa_per_rthz": math.sqrt(linear["node_current_a2_per_hz"]) * 1e12,
        "ring_f_ghz": ring["frequency"] / 1e9,
        "ring_k_signal_mhz_per_ua": ring["k_signal"] / (2 * math.pi) / 1e12,
        "ring_k_cross_mhz_per_ua": ring["k_cross"] / (2 * math.pi) / 1e12,
        "f_band0_ghz": table[0, 1] / 1e9,
        "f_band31_ghz": table[-1, 1] / 1e9,
        "helper_current_ua": params.helper_current_a * 1e6,
        "helper_dead_zone_up_ps": params.dead_zone_up_s * 1e12,
        "helper_dead_zone_dn_ps": params.dead_zone_dn_s * 1e12,
        "divider_limit_ghz": params.divider_limit_hz / 1e9,
        "helper_centre_ps": centre * 1e12,
        "helper_centre_spread_ps": handoff["spread_s"] * 1e12,
        "handoff_up_ps": float(helper.wrap(centre + params.dead_zone_up_s, RING_PERIOD)) * 1e12,
        "handoff_dn_ps": float(helper.wrap(centre - params.dead_zone_dn_s, RING_PERIOD)) * 1e12,
    }
    progress("rj_2ghz_ps (10 kHz to 2 GHz) and snr_2ghz_db (a 2 GHz input) are estimates from the same sources, "
             "each carried past 100 MHz on its last segment's power law")
    progress("jitter is an estimate from simulated sensitivities and device noise; flicker noise uses "
             "the BSIM-CMG defaults, because the ASAP7 cards set no noise parameters")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    spice.print_minutes()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, ParameterError, osc.OscillatorError,
            linear_ring.RingModelError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
