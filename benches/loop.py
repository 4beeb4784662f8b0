# Whole-loop bench

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from crissa import cosim, measure, mismatch, oscillator, pump, spice  # noqa: E402
from model import extract, sampling  # noqa: E402
from model.parameters import TRANSFER_GAP, ParameterError, check_reach  # noqa: E402

REF_PERIOD = 4e-9
# Run until the logic's flag, which rose 68 to 69 cycles after the closing edge in CI, has been held
# for 16 cycles, one whole span of its bad-phase history. The settling, the two 10-cycle blocks and
# the 40 cycles that locked() holds fit inside that.
CYCLES = 85
LONGEST_CYCLES = 1000
MODEL_CYCLES = 40
TARGET_HZ = 4.0e9
START_ERROR = 40e-12
START_TOLERANCE = 3e-12

# The detector's transfer for the model: a phase walk at the ring's own amplitude, 4 ps a cycle
# through the window and coarser elsewhere
WALK_STEP = 4e-12
FIRST_EDGE = 3e-9

# The logic takes a few reference cycles after its reset to write the band and raise sspd_en. The
# loop closes at the first edge whose pump pulse sspd_en opens, which starts about 100 ps after the
# edge, and the 40 ps error is set at that edge. The logic closed the loop at edge 2 at tt. It counts
# reference cycles from its reset, so the edge does not move with the corner, and 5 cycles hold it
# with room; an edge past the run fails the bench, never passes it.
ALIGN_CYCLES = 5
PUMP_OPENS = 100e-12
LOGIC_NODES = {"ref_clk": "ref_clk_logic", "div4_clk": "div4_clk", "phase_ok": "phase_ok", "sspd_en": "sspd_en",
               "helper_en": "helper_en", "locked": "logic_locked"}

# The ring's own frequency depends on the time step and on the Newton tolerances, so every ring
# run of the preset search steps and converges exactly as the loop deck does. The errors of this
# step and these tolerances against finer runs are in the bench notes.
MAX_STEP = 4e-12
TOLERANCES = "abstol=1e-10 vntol=1e-5"

# Band choice takes short ring runs, the vctrl search long ones
BAND_RUN = oscillator.Run(0.3e-9, 6, step=MAX_STEP, options=TOLERANCES)
PRESET = oscillator.Run(0.5e-9, 12, step=MAX_STEP, options=TOLERANCES)
FIRST_BANDS = (8, 20)
KVCO_GUESS = 1.9e9
KVCO_SPAN = 0.01

# Fit the slope to the three samples around the crossing one ring period before each sampling
# edge, where the sampler tracks with the same load. At the sampling edge itself the opening
# switch kicks the buffer outputs about 5 ps after the crossing, and with 4 ps steps the fit
# reached that kick and read 18% high.
SLOPE_WINDOW = 1.5 * MAX_STEP
LOAD = 20e-15

# Loads: converter input on the outputs, flip-flop clock pins on the logic inputs
TOP_LOADS = f"""* Loads: converter input on the outputs, flip-flop clock pins on the logic inputs
Cout_p out_p 0 {LOAD:.3e}
Cout_n out_n 0 {LOAD:.3e}
Clogic_clk ref_clk_logic 0 1f
Cdiv4 div4_clk 0 1f
Cactive active 0 1f
Cphase_ok phase_ok 0 1f
"""

# Loop filter AC sweep. It starts at 100 kHz because at ss the leakage of the preset switches
# showed at 10 kHz, and the fit missed the sweep there by 9.4%.
FILTER_SWEEP = (1e5, 1e10, 10)

# Waveforms by name. The phase error is counted from ref_clk, the detector's clock input, and the
# sampling switches take sck, ref_clk through two inverters inside the detector and a few ps later.
# The sampler's input is the isolation buffer's output.
PROBES = {"time": "time", "clock": "v(xdut.ref_clk)", "sck": "v(xdut.xsspd.sck)", "p1": "v(xdut.p1)",
          "n1": "v(xdut.n1)", "out_p": "v(out_p)", "out_n": "v(out_n)", "i_vdd": "i(vdd)", "vctrl": "v(xdut.vctrl)",
          "sample_p": "v(xdut.xsspd.bufp)", "sample_n": "v(xdut.xsspd.bufn)", "sspd_en": "v(sspd_en)",
          "helper_en": "v(helper_en)", "locked": "v(logic_locked)", "div4": "v(div4_clk)", "phase_ok": "v(phase_ok)"}

# sck rose 5.2 to 8.6 ps after ref_clk over the corners, so a longer delay means the edges are paired wrongly
SCK_DELAY = 30e-12

# A failure of these while the model's figures are taken fails model_agreement alone
MODEL_ERRORS = (spice.SimulationError, measure.MeasurementError, ParameterError)


def log(text):
    print(text, file=sys.stderr, flush=True)


def deck(corner, band, vctrl, delay, stop, probes, name, logic, step=MAX_STEP):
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

* Preset band and vctrl held, powered up
{pins}
Vpreset vctrl_preset 0 0
Vpd pd 0 0

{chr(10).join(logic)}

Xdut vdd 0 ref_in out_p out_n band4 band3 band2 band1 band0 vctrl_preset helper_en sspd_en pd
+ ref_clk_logic div4_clk active phase_ok crissa

{TOP_LOADS}Clocked logic_locked 0 1f

* Preset vctrl on both filter nodes, kick the ring, and set the reference buffer's latch low
* The buffer's hysteresis makes it bistable at the operating point, and a reference that has been
* running and now sits low leaves it low.
.ic v(xdut.vctrl)={vctrl:.6f} v(xdut.xfilter.zero)={vctrl:.6f}
{start}

* Shunt every node by 1 Gohm: the operating point of the whole loop fails without it, and 0.7 nA at most
* is negligible against the pumps and the loop filter (10 ms on C1)
.options method=trap rshunt=1e9 {TOLERANCES}
{spice.transient(step, stop, name, probes)}.end
"""


def ring(band, vctrl, guess_hz, run):
    """Frequency and single-ended swing of the ring with its loads, stepped as the loop deck."""
    return oscillator.simulate(band, vctrl, guess_hz=guess_hz, run=run)


def choose_band(frequency, target=TARGET_HZ, first=FIRST_BANDS):
    """The band nearest target, and every band's frequency that was run.

    frequency(band, guess_hz) gives a band's frequency at mid vctrl. The period is taken as a line
    in the band code through two bands, which puts the target within a band or two, and the search
    then steps until two adjacent bands straddle the target.
    """
    known = {}

    def at(band, guess):
        if band not in known:
            known[band] = frequency(band, guess)
        return known[band]

    # Place the target on the period's line through two bands
    low, high = first
    f_low = at(low, target)
    f_high = at(high, 0.6 * f_low)
    per_band = (1 / f_high - 1 / f_low) / (high - low)
    if not per_band > 0:
        raise measure.MeasurementError(f"band {high} ({f_high / 1e9:.3f} GHz) is not slower than band {low} "
                                       f"({f_low / 1e9:.3f} GHz)")
    estimate = low + (1 / target - 1 / f_low) / per_band
    fast = int(np.clip(math.floor(estimate), 0, oscillator.BANDS - 2))

    def guess(band):
        return 0.9 / (1 / f_low + per_band * (band - low))

    # Step until the pair straddles the target
    for _ in range(oscillator.BANDS):
        if at(fast, guess(fast)) < target:
            if fast == 0:
                raise measure.MeasurementError(f"band 0 runs at {known[0] / 1e9:.3f} GHz, below {target / 1e9:g} GHz")
            fast -= 1
        elif at(fast + 1, guess(fast + 1)) > target:
            if fast + 1 == oscillator.BANDS - 1:
                raise measure.MeasurementError(f"band {fast + 1} runs at {known[fast + 1] / 1e9:.3f} GHz, "
                                               f"above {target / 1e9:g} GHz")
            fast += 1
        else:
            break
    pair = (fast, fast + 1)
    return pair[oscillator.nearest_bands([known[fast], known[fast + 1]], target)[0]], known


def preset(corner):
    """Preset band, the vctrl that puts it at TARGET_HZ, Kvco there, and the ring's swing."""
    mid = corner["vdd"] / 2
    band, known = choose_band(lambda code, guess: ring(code, mid, guess, BAND_RUN)[0])
    log(f"loop: band {band} is nearest at mid vctrl, after {len(known)} short runs")

    # Search vctrl from two long runs about the short run's estimate
    points = {}

    def frequency(vctrl):
        points[vctrl] = ring(band, vctrl, TARGET_HZ, PRESET)
        return points[vctrl][0]

    first = mid + (TARGET_HZ - known[band]) / KVCO_GUESS
    start = [(v, frequency(v)) for v in (first, first + KVCO_SPAN)]
    vctrl = oscillator.secant_search(frequency, TARGET_HZ, start)

    # Take Kvco and the swing from the two runs nearest the result
    (v_a, (f_a, _)), (v_b, (f_b, swing)) = sorted(points.items(), key=lambda item: abs(item[0] - vctrl))[:2]
    kvco = oscillator.kvco(v_a, f_a, v_b, f_b)
    log(f"loop: band {band}, vctrl {vctrl:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V from {len(points)} long runs")
    return band, vctrl, kvco, swing


def filter_values(name="filter"):
    """R1, C1 and C2 of the loop filter at this corner, fitted to an AC sweep of its vctrl node."""
    start, stop, per_decade = FILTER_SWEEP
    text = f"""loop filter impedance
{spice.includes()}
Vdd vdd 0 {{vdd}}
Vpre preset 0 0
Xlf vdd 0 vctrl preset loopfilter
Iac 0 vctrl DC 0 AC 1
Rbias vctrl 0 1e12
.options rshunt=1e12

.control
set num_threads=1
ac dec {per_decade} {start:.3e} {stop:.3e}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt real(v(vctrl)) imag(v(vctrl))
.endc
.end
"""
    spice.run(text, name)
    waves = spice.read_wrdata(spice.folder() / f"{name}.txt")
    impedance = waves["real(v(vctrl))"] + 1j * waves["imag(v(vctrl))"]
    return extract.fit_filter(waves["frequency"], impedance)


class LoopFigures:
    """The sampling loop's figures that model.sampling reads, measured by this bench at its corner."""

    def __init__(self, curve, kvco, filter_rc, ring_hz, zero_charge_s, transfer):
        for name, value in curve.parameters().items():
            setattr(self, name, value)
        self.kvco_hz_per_v = kvco
        self.r1_ohm, self.c1_f, self.c2_f = filter_rc
        self.ring_offset_hz = ring_hz - TARGET_HZ
        self.transfer_error_s, self.transfer_held_v = (list(values) for values in transfer)
        check_reach(self.transfer_held_v, self.pump_curve_v)
        self.detector_lag_s = sampling.detector_lag(self, zero_charge_s)


def model_parts(vctrl, swing):
    """Pump curve, zero-charge phase, filter values and the detector's transfer that the model takes, or
    None when one of them fails."""
    try:
        curve = pump.charge_curve(vctrl, amplitude=swing / 2, name="pump", window=False, reach=True)
        zero_charge = pump.zero_charge_phase(vctrl, swing / 2, curve.first_edge_s, name="zero")
        errors, held, _, _ = pump.phase_walk(vctrl, curve.first_edge_s, swing / 2, WALK_STEP, "walk")
        transfer_error, transfer_held, _ = extract.detector_transfer(errors, held, 1 / TARGET_HZ, TRANSFER_GAP)
        measured = curve.pump_curve_v[0], curve.pump_curve_v[-1]
        curve = pump.reach_transfer(curve, transfer_held)
        filter_rc = filter_values()
    except MODEL_ERRORS as error:
        log(f"loop: no model, so no model_agreement: {error}")
        return None
    log(f"loop: R1 {filter_rc[0] / 1e3:.2f} kohm, C1 {filter_rc[1] * 1e12:.3f} pF, C2 {filter_rc[2] * 1e12:.4f} pF")
    log(f"loop: held voltage from {transfer_held.min() * 1e3:.1f} to {transfer_held.max() * 1e3:.1f} mV over the "
        f"ring cycle, pump curve measured from {measured[0] * 1e3:.1f} to {measured[1] * 1e3:.1f} mV")
    for point in curve.extrapolated_v:
        log(f"loop: pump curve extended to {point * 1e3:.1f} mV on the line through its two outermost points")
    print(f"pump_curve_low_mv = {measured[0] * 1e3:.2f}")
    print(f"pump_curve_high_mv = {measured[1] * 1e3:.2f}")
    print(f"pump_curve_extrapolated = {len(curve.extrapolated_v)}")
    return curve, zero_charge, filter_rc, (transfer_error, transfer_held)


def model_error(parts, kvco, vctrl, ring_hz, errors, step):
    """model_error_pct of the model's step response from the transistors' first error, as a share of
    step (s), nan when the model fails."""
    if parts is None or ring_hz is None:
        return float("nan")
    curve, zero_charge, filter_rc, transfer = parts
    try:
        figures = LoopFigures(curve, kvco, filter_rc, ring_hz, zero_charge, transfer)
        print(f"zero_charge_ps = {zero_charge * 1e12:.3f}")
        print(f"model_detector_lag_ps = {figures.detector_lag_s * 1e12:.3f}")
        print(f"model_ring_offset_mhz = {figures.ring_offset_hz / 1e6:.4f}")
        print(f"model_transfer_low_mv = {min(figures.transfer_held_v) * 1e3:.2f}")
        print(f"model_transfer_high_mv = {max(figures.transfer_held_v) * 1e3:.2f}")

        # Run the model on the negated error, since it counts the error positive when the ring crosses first
        model = -sampling.step_response(figures, vctrl, -errors[0], MODEL_CYCLES, pulse_s=curve.pulse_width_s)
        np.savetxt(spice.folder() / "model_errors_ps.txt", model * 1e12, fmt="%.4f")
        print(f"first_correction_ps = {first_correction(errors) * 1e12:.3f}")
        print(f"model_first_correction_ps = {first_correction(model) * 1e12:.3f}")
        return measure.model_error_pct(model, errors, step, MODEL_CYCLES)
    except MODEL_ERRORS as error:
        log(f"loop: the model's step response failed, so no model_agreement: {error}")
        return float("nan")


def first_correction(errors):
    """How far (s) the phase error moves toward zero over the first reference cycle, negative when it grows."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors[:2])):
        raise measure.MeasurementError("a first correction needs two finite phase errors")
    if errors[0] == 0:
        raise measure.MeasurementError("a first correction needs a start error that is not zero")
    return float((errors[0] - errors[1]) * np.sign(errors[0]))


def start_error(environ):
    """The phase error (s) set at the closing edge: CRISSA_START_ERROR_PS outside CI, else START_ERROR."""
    text = environ.get("CRISSA_START_ERROR_PS")
    if text is None:
        return START_ERROR
    try:
        value = float(text) * 1e-12
    except ValueError:
        raise measure.MeasurementError(f"CRISSA_START_ERROR_PS is {text!r}, not a number of ps") from None
    if not (math.isfinite(value) and 0 < value < 0.4 / TARGET_HZ):
        raise measure.MeasurementError(f"a start error of {text} ps is not between 0 and 100 ps")
    return value


def loop_cycles(environ):
    """Reference cycles of the loop run after the closing edge: CRISSA_LOOP_CYCLES outside CI, else CYCLES."""
    text = environ.get("CRISSA_LOOP_CYCLES")
    if text is None:
        return CYCLES
    try:
        value = int(text)
    except ValueError:
        raise measure.MeasurementError(f"CRISSA_LOOP_CYCLES is {text!r}, not a whole number of cycles") from None
    if not CYCLES <= value <= LONGEST_CYCLES:
        raise measure.MeasurementError(f"a loop run of {value} cycles is not within {CYCLES} to {LONGEST_CYCLES}")
    return value


def settled(errors, where):
    """settling() of a phase error trajectory (s), or None after logging why it has not settled."""
    try:
        return measure.settling(errors)
    except measure.MeasurementError as error:
        log(f"loop: not settled at {where}: {error}")
        return None


def switch_gate_errors(waves, closing, level, cycles):
    """Phase errors (s) of the measured cycles from sck's rise, and sck's mean delay (s) after ref_clk."""
    time_axis = waves["time"]
    delays = measure.edge_delays(time_axis, waves["clock"], waves["sck"], level, SCK_DELAY)
    errors = measure.phase_errors(time_axis, waves["sck"], waves["p1"], waves["n1"], level, 1 / TARGET_HZ)
    return errors[closing:closing + cycles], float(np.mean(delays[closing:closing + cycles]))


def free_running(waves, closing, level):
    """Ring frequency over the reference cycle before the closing edge, while the pump is still off."""
    if closing < 1:
        raise measure.MeasurementError("the loop closes at the first reference edge, so no open cycle precedes it")
    edges = measure.crossings(waves["time"], waves["clock"], level, "rise")
    span = (waves["time"] >= edges[closing - 1]) & (waves["time"] <= edges[closing])
    return measure.frequency(waves["time"][span], waves["p1"][span] - waves["n1"][span])


def simulate(corner, band, vctrl, delay, stop, name, logic):
    saved = [probe for key, probe in PROBES.items() if key != "time"]

    # Run again with half the step if ngspice stops early
    # The alignment run stopped on a time step too small at ff with the single wire load.
    decks = [deck(corner, band, vctrl, delay, stop, saved, name, logic, step) for step in (MAX_STEP, MAX_STEP / 2)]
    spice.run_first_passing(decks, name, "with half the step")
    path = spice.folder() / f"{name}.txt"
    waves = spice.read_wrdata(path, stop)
    path.rename(spice.folder() / f"{name}.waves.txt")
    return {key: waves[probe] for key, probe in PROBES.items()}


# Comparison of the model with the transistors at other start errors, outside CI
AGREEMENT_FIGURES = ("start_error_ps", "model_error_pct", "first_correction_ps", "model_first_correction_ps")


def agreement_row(folder, run):
    """Corner, set start error (ps) and the figures of one loop run named CORNER-Nps in folder."""
    corner, _, text = run.partition("-")
    if not (corner and text.endswith("ps")):
        raise measure.MeasurementError(f"{run}: a run is named CORNER-Nps, for example tt-20ps")
    try:
        start = float(text[:-2])
    except ValueError:
        raise measure.MeasurementError(f"{run}: {text!r} is not a start error in ps") from None
    path = Path(folder) / run / "spec" / "loop" / corner / "command.log"
    if not path.is_file():
        raise measure.MeasurementError(f"{run}: no loop bench log at {path}")
    found = spice.values(path.read_text())
    missing = [name for name in AGREEMENT_FIGURES if name not in found or not math.isfinite(found[name])]
    if missing:
        raise measure.MeasurementError(f"{run}: the log gives no {', '.join(missing)}")
    if abs(found["start_error_ps"] - start) > START_TOLERANCE * 1e12:
        raise measure.MeasurementError(f"{run}: the loop started from {found['start_error_ps']:.2f} ps, not {start:g} ps")
    return corner, start, {name: found[name] for name in AGREEMENT_FIGURES}


def agreement_table(folder, runs):
    """Markdown table of the runs' comparison of model and transistors; raises when a run cannot be read."""
    lines = ["| Corner | Start error | model_error_pct | First correction, transistors | First correction, model | "
             "Model over transistors |", "|---|---|---|---|---|---|"]
    for run in runs:
        corner, start, figures = agreement_row(folder, run)
        transistors, model = figures["first_correction_ps"], figures["model_first_correction_ps"]
        ratio = f"{model / transistors:.2f}" if transistors != 0 else "no correction"
        lines.append(f"| {corner} | {start:g} ps | {figures['model_error_pct']:.2f}% | {transistors:.2f} ps | "
                     f"{model:.2f} ps | {ratio} |")
    return "\n".join(lines) + "\n"


def agreement(arguments):
    """Write FOLDER/agreement.md from the loop runs named after FOLDER, and print it."""
    if len(arguments) < 2:
        log("usage: loop.py --agreement FOLDER RUN...")
        return 2
    folder, runs = Path(arguments[0]), arguments[1:]
    log(f"agreement: reading {len(runs)} loop runs in {folder}")
    try:
        table = agreement_table(folder, runs)
    except measure.MeasurementError as error:
        log(f"agreement: {error}")
        return 1
    (folder / "agreement.md").write_text(table)
    print(table, end="")
    log(f"agreement: table in {folder / 'agreement.md'}")
    return 0


def main():
    corner = spice.corner()
    level = corner["vdd"] / 2
    step = start_error(os.environ)
    if step != START_ERROR:
        log(f"loop: start error {step * 1e12:g} ps from CRISSA_START_ERROR_PS")
    cycles = loop_cycles(os.environ)
    if cycles != CYCLES:
        log(f"loop: {cycles} cycles from CRISSA_LOOP_CYCLES")

    # Put one mismatch seed's offsets on the cells when asked, for runs outside sign-off
    if seed := os.environ.get("CRISSA_MISMATCH_SEED"):
        os.environ["SIGNOFF_NETLIST"] = str(mismatch.seeded_cells(os.environ["SIGNOFF_NETLIST"], seed, spice.folder()))
        log(f"loop: threshold offsets of mismatch seed {seed} on {', '.join(mismatch.BLOCKS)}")
        print(f"mismatch_seed = {int(seed)}")

    log(f"loop: finding the preset band and vctrl at {corner['name']}")
    band, vctrl, kvco, swing = preset(corner)

    log("loop: measuring the detector, the pump and the loop filter for the model")
    parts = model_parts(vctrl, swing)

    log("loop: compiling the lock logic for d_cosim")
    logic = cosim.lock_logic(spice.folder() / "logic", band, corner["vdd"], LOGIC_NODES, relative_to=spice.folder())

    log("loop: aligning the sampling edge that closes the loop")
    waves = simulate(corner, band, vctrl, FIRST_EDGE, FIRST_EDGE + ALIGN_CYCLES * REF_PERIOD + 1e-9, "align", logic)
    closing = measure.enabled_edge(waves["time"], waves["clock"], waves["sspd_en"], level, PUMP_OPENS)
    edges = measure.crossings(waves["time"], waves["clock"], level, "rise")
    edge = edges[closing]

    # Check the preset at the first edge measured, the one before the closing edge, since a failed
    # operating point can drop the .ic on the filter. The pump is still off there.
    pump.check_vctrl(waves, vctrl, edges[max(closing - 1, 0)])
    after = waves["time"] >= edge - REF_PERIOD / 2
    delay = FIRST_EDGE + measure.first_edge_shift(waves["time"][after], waves["clock"][after], waves["p1"][after],
                                                  waves["n1"][after], level, step)
    log(f"loop: the logic closes the loop at reference edge {closing}")
    try:
        ring_hz = free_running(waves, closing, level)
        log(f"loop: the ring runs at {ring_hz / 1e9:.5f} GHz before the loop closes")
    except measure.MeasurementError as error:
        log(f"loop: no ring frequency for the model, so no model_agreement: {error}")
        ring_hz = None

    stop = delay + (closing + cycles) * REF_PERIOD + 0.5e-9
    log(f"loop: running {closing} + {cycles} reference cycles to {stop * 1e9:.1f} ns")
    waves = simulate(corner, band, vctrl, delay, stop, "loop", logic)
    time_axis = waves["time"]
    again = measure.enabled_edge(time_axis, waves["clock"], waves["sspd_en"], level, PUMP_OPENS)
    if again != closing:
        raise measure.MeasurementError(f"the logic closed the loop at edge {again}, not at edge {closing} as aligned")
    edges = measure.crossings(time_axis, waves["clock"], level, "rise")
    pump.check_vctrl(waves, vctrl, edges[closing])

    errors = measure.phase_errors(time_axis, waves["clock"], waves["p1"], waves["n1"], level, 1 / TARGET_HZ)
    errors = errors[closing:closing + cycles]
    np.savetxt(spice.folder() / "phase_errors_ps.txt", errors * 1e12, fmt="%.4f")
    if abs(errors[0] - step) > START_TOLERANCE:
        raise measure.MeasurementError(f"the first phase error is {errors[0] * 1e12:.2f} ps, not {step * 1e12:g} ps")

    locked = measure.locked(errors)
    print(f"locked = {locked}")

    # Read the logic's own flag and its enables
    flag_from = measure.flag_held_from(time_axis, waves["locked"], level)
    print(f"logic_locked = {int(flag_from is not None)}")
    if flag_from is not None:
        print(f"logic_lock_cycles = {(flag_from - edges[closing]) / REF_PERIOD:.1f}")

    # Judge the flag against the bench's own verdict, one reading a cycle in the middle of the cycle
    flags = measure.flags_per_cycle(time_axis, waves["locked"], edges[closing:closing + cycles], REF_PERIOD / 2, level)
    print(f"logic_flag_agrees = {measure.flag_agrees(errors, flags)}")
    print(f"logic_flag_cycles = {int(flags.sum())}")
    closed = time_axis > edges[closing] + PUMP_OPENS
    helper_on = np.max(waves["helper_en"]) > level
    sspd_off = np.min(waves["sspd_en"][closed]) < level
    print(f"logic_helper_on = {int(helper_on)}")
    print(f"logic_sspd_dropped = {int(sspd_off)}")
    print(f"logic_close_edge = {closing}")
    print(f"loop_cycles = {cycles}")
    print(f"start_error_ps = {errors[0] * 1e12:.3f}")
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    if found := settled(errors, "ref_clk"):
        settle, final = found
        print(f"settle_cycles = {settle}")
        print(f"static_error_ps = {abs(final) * 1e12:.3f}")
        print(f"final_error_ps = {final * 1e12:.3f}")

    # Take the same error at the switch gate, from sck's rise
    # These figures judge no row, so a failure here leaves them nan and keeps the loop's own figures.
    final_sck = float("nan")
    try:
        errors_sck, sck_delay = switch_gate_errors(waves, closing, level, cycles)
        print(f"sck_delay_ps = {sck_delay * 1e12:.3f}")
        if found := settled(errors_sck, "sck"):
            final_sck = found[1]
    except measure.MeasurementError as error:
        log(f"loop: no error at the switch gate: {error}")
    print(f"static_error_sck_ps = {abs(final_sck) * 1e12:.3f}")
    print(f"final_error_sck_ps = {final_sck * 1e12:.3f}")

    # Run the model from the same start
    print(f"model_error_pct = {model_error(parts, kvco, vctrl, ring_hz, errors, step):.2f}")

    # Take power, swing and slope over the last 10 cycles
    window = (stop - 10 * REF_PERIOD - 0.5e-9, stop - 0.5e-9)
    power = measure.mean_power(time_axis, -waves["i_vdd"], corner["vdd"], *window)
    print(f"power_mw = {power * 1e3:.4f}")
    swing = measure.swing_pp(time_axis, waves["out_p"], waves["out_n"], *window, 1 / TARGET_HZ)
    print(f"out_swing_mv = {swing * 1e3:.2f}")
    span = (time_axis >= window[0]) & (time_axis <= window[1])
    output_hz = measure.frequency(time_axis[span], waves["out_p"][span] - waves["out_n"][span])
    print(f"out_frequency_ghz = {output_hz / 1e9:.5f}")
    clock = measure.crossings(time_axis, waves["clock"], level, "rise")
    recent = clock[(clock >= window[0]) & (clock <= window[1])]
    slope = measure.median_slope(time_axis, waves["sample_p"] - waves["sample_n"], recent - 1 / TARGET_HZ, SLOPE_WINDOW)
    print(f"sampler_slope_mv_per_ps = {abs(slope) * 1e-9:.3f}")
    print(f"final_vctrl_v = {waves['vctrl'][-1]:.4f}")
    spice.print_minutes()


if __name__ == "__main__":
    if sys.argv[1:2] == ["--agreement"]:
        sys.exit(agreement(sys.argv[2:]))
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, oscillator.OscillatorError, ParameterError,
            cosim.CosimError) as error:
        log(f"loop: {error}")
        spice.print_minutes()
        sys.exit(1)
