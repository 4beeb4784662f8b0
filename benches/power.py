# Power by block

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop as loop_bench  # noqa: E402
from crissa import measure, oscillator, spice  # noqa: E402
from model import extract  # noqa: E402
from model.parameters import ParameterError, Parameters  # noqa: E402

TOP = ROOT / "analog" / "crissa.sp"
REF_PERIOD = 4e-9
TARGET_HZ = 4.0e9
FIRST_EDGE = 3e-9

# The first reference edge leaves the buffer early and the loop pulls in from the model's preset,
# so the average starts WARM_CYCLES edges later and spans CYCLES whole reference cycles.
WARM_CYCLES = 5
CYCLES = 10

# Step and tolerances of the loop bench, so the two power figures compare
MAX_STEP = 4e-12
TOLERANCES = "abstol=1e-10 vntol=1e-5"

# ngspice reads .spiceinit from its working folder, so each run folder gets one that loads the kit's OSDI models
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi {osdi}\n"

# Block sums and the supply's own ammeter differ by the shunts on the supply nodes alone
SUM_TOLERANCE = 1e-3

# Pins as the logic holds them in lock (sampling pump on) and with the enable bit clear
STATES = {
    "lock": {"vctrl_preset": 0, "helper_en": 0, "sspd_en": 1, "pd": 0},
    "power-down": {"vctrl_preset": 0, "helper_en": 0, "sspd_en": 0, "pd": 1},
}
TOP_GATES = "top"
GROUND = {"vss": "0"}


def log(text):
    print(text, file=sys.stderr, flush=True)


# Preset and corner from a model bench run

def model_run(folder, corner):
    """Preset band and vctrl of a model bench run, with its header and cells, checked against corner."""
    folder = Path(folder).resolve()
    try:
        params = Parameters.load(folder / "parameters.json")
    except ParameterError as error:
        raise measure.MeasurementError(f"model run {folder}: {error}") from None
    if params.corner != corner:
        raise measure.MeasurementError(f"model run {folder} is at {params.corner}, not at {corner}")
    band = extract.preset_band(params.vctrl_points, params.band_table_hz, TARGET_HZ)
    vctrl = extract.preset_point(params.vctrl_points, params.band_table_hz[band], TARGET_HZ)

    # Take the corner's header and cells that the model run simulated
    header, cells = folder / "header.spice", folder / "cells.spice"
    for path in (header, cells):
        if not path.is_file():
            raise measure.MeasurementError(f"model run {folder}: no {path.name}")
    vdd = header_vdd(header.read_text())
    if abs(vdd - params.vdd) > 1e-9:
        raise measure.MeasurementError(f"model run {folder}: the header sets vdd {vdd} V, the parameters {params.vdd} V")
    return {"corner": corner, "band": band, "vctrl": vctrl, "vdd": vdd, "header": header, "cells": cells}


def header_vdd(text):
    found = re.findall(r"(?mi)^\s*\.param\s+vdd\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", text)
    if len(found) != 1:
        raise measure.MeasurementError(f"the header sets vdd {len(found)} times, not once")
    return float(found[0])


# Top with one supply port a block

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_top(text, name="crissa"):
    """The top subcircuit as NAME_power, with every block's vdd moved onto a port of its own.

    Returns the netlist text, the blocks in order (a block is an instance's subcircuit, and the
    top's own devices on vdd are the block 'top'), the new subcircuit's ports and the top's own ports.
    """
    lines = _logical_lines(text)
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{name}\s", line)]
    if len(starts) != 1:
        raise measure.MeasurementError(f"the top holds {len(starts)} subcircuits named {name}, not one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if re.match(r"(?i)^\.ends\b", lines[index])]
    if not ends:
        raise measure.MeasurementError(f"the subcircuit {name} has no .ends")
    ports = lines[start].split()[2:]
    if "vdd" not in ports:
        raise measure.MeasurementError(f"the subcircuit {name} has no vdd port")

    # Move each element's vdd nodes onto its block's own supply
    body, blocks, subcircuits = [], [], {}
    for line in lines[start + 1:ends[0]]:
        words = line.split()
        if not words or words[0].startswith("*"):
            body.append(line)
            continue
        kind = words[0][0].upper()
        if kind == "X":
            nodes = [index for index, word in enumerate(words[1:], 1) if "=" not in word][:-1]
            block = words[[index for index, word in enumerate(words) if "=" not in word][-1]].lower()
            if block in subcircuits:
                raise measure.MeasurementError(f"{words[0]} and {subcircuits[block]} both instantiate {block}")
            subcircuits[block] = words[0]
        elif kind in "MN":
            nodes, block = range(1, 5), TOP_GATES
        elif kind in "RCLVID":
            nodes, block = range(1, 3), TOP_GATES
        else:
            raise measure.MeasurementError(f"unexpected element in the top: {line.strip()}")
        if len(words) <= max(nodes, default=0):
            raise measure.MeasurementError(f"too few nodes in the top's line: {line.strip()}")
        if any(words[index].lower() == "vdd" for index in nodes):
            if block not in blocks:
                blocks.append(block)
            for index in nodes:
                if words[index].lower() == "vdd":
                    words[index] = f"vdd_{block}"
        body.append(" ".join(words))
    if not blocks:
        raise measure.MeasurementError(f"no element of {name} takes vdd")

    new_ports = [f"vdd_{block}" for block in blocks] + [port for port in ports if port != "vdd"]
    text = "\n".join([f".subckt {name}_power {' '.join(new_ports)}", *body, f".ends {name}_power", ""])
    return text, blocks, new_ports, ports


def defined_subcircuits(text):
    return {match.lower() for match in re.findall(r"(?mi)^\s*\.subckt\s+(\S+)", text)}


# Deck

def deck(run, top_path, blocks, ports, state, stop, name):
    pins = STATES[state]
    bits = oscillator.band_bits(run["band"])
    levels = {f"band{bit}": value for bit, value in zip((4, 3, 2, 1, 0), bits)} | pins
    sources = "\n".join(f"V{pin} {pin} 0 {{{level}*vdd}}" for pin, level in levels.items())
    ammeters = "\n".join(f"Vsup_{block} vdd vdd_{block} 0" for block in blocks)
    connections = [f"vdd_{block}" for block in blocks] + [GROUND.get(port, port) for port in ports if port != "vdd"]
    instance = " ".join(connections)
    probes = ["v(xdut.ref_clk)", "v(out_p)", "v(out_n)", "i(vdd)"] + [f"i(vsup_{block})" for block in blocks]
    return f"""crissa power by block, {state}, at {run['corner']}
.include "{run['header']}"
.include "{run['cells']}"
.include "{top_path}"

* Common supply, and one ammeter a block
Vdd vdd 0 {{vdd}}
{ammeters}

* Reference through 50 ohms, as the loop bench drives it
Vref src 0 PULSE(0 {{vdd}} {FIRST_EDGE:.6e} 60p 60p 1.94n 4n)
Rs src ref_in 50

* Logic pins held
{sources}

Xdut {instance} crissa_power

{loop_bench.TOP_LOADS}
* Preset vctrl, kick the ring and set the reference buffer's latch low, as in the loop bench
.ic v(xdut.vctrl)={run['vctrl']:.6f} v(xdut.xfilter.zero)={run['vctrl']:.6f}
.ic v(xdut.p1)={{vdd-0.1}} v(xdut.n1)={{vdd-0.25}} v(xdut.xrefbuf.second)=0

.options method=trap rshunt=1e9 {TOLERANCES}
{spice.transient(MAX_STEP, stop, name, probes)}.end
"""


# Measurements

def cycle_mean(time, signal, edges, first, cycles):
    """Mean of signal over whole cycles, from edges[first] to edges[first + cycles], by trapezoids."""
    time, signal = measure.series(time, signal)
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasurementError("the cycle edges must be finite and rise")
    if first < 0 or cycles < 1:
        raise measure.MeasurementError(f"need a first edge of 0 or more and at least one cycle, not {first} and {cycles}")
    if edges.size < first + cycles + 1:
        raise measure.MeasurementError(f"{edges.size} edges, {first + cycles + 1} needed for {cycles} cycles "
                                       f"after edge {first}")
    start, stop = edges[first], edges[first + cycles]
    if start < time[0] or stop > time[-1]:
        raise measure.MeasurementError(f"the cycles from {start:.4g} s to {stop:.4g} s lie outside the record")

    # Integrate with the window's ends interpolated
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(points, time, signal), points) / (stop - start))


def block_powers(time, currents, total, vdd, edges, first=WARM_CYCLES, cycles=CYCLES):
    """Average power (W) of each block and of the whole supply, and the blocks' sum against the supply's.

    currents maps a block to the current that it draws through its ammeter; total is the current
    drawn from the common supply.
    """
    if not (np.isfinite(vdd) and vdd > 0):
        raise measure.MeasurementError(f"the supply must be a positive voltage, not {vdd}")
    if not currents:
        raise measure.MeasurementError("no block currents")
    powers = {block: vdd * cycle_mean(time, current, edges, first, cycles) for block, current in currents.items()}
    supply = vdd * cycle_mean(time, total, edges, first, cycles)
    if supply <= 0:
        raise measure.MeasurementError(f"the supply delivers {supply:.4g} W: pass the current drawn, -i(vdd)")
    difference = sum(powers.values()) - supply
    if abs(difference) > SUM_TOLERANCE * supply:
        raise measure.MeasurementError(f"the blocks draw {sum(powers.values()) * 1e3:.5f} mW, the supply gives "
                                       f"{supply * 1e3:.5f} mW")
    return powers, supply


def edge_times(time, signal, low, high, edge):
    """20-to-80% style transition times (s) of every whole edge of signal between the levels low and high."""
    if not low < high:
        raise measure.MeasurementError(f"the low level {low} must lie below the high level {high}")
    if edge not in ("rise", "fall"):
        raise measure.MeasurementError(f"edge must be rise or fall, not {edge!r}")
    start_level, end_level = (low, high) if edge == "rise" else (high, low)
    starts = measure.crossings(time, signal, start_level, edge)
    ends = measure.crossings(time, signal, end_level, edge)
    durations = []
    for index, begin in enumerate(starts[:-1]):
        after = ends[(ends > begin) & (ends < starts[index + 1])]
        if after.size:
            durations.append(after[0] - begin)
    if not durations:
        raise measure.MeasurementError(f"no whole {edge} edge between {low:.4g} and {high:.4g}")
    return np.array(durations)


def output_figures(time, positive, negative, start, stop):
    """Common mode (V), duty cycle (%) and 20-80% rise and fall times (s) of a differential clock."""
    time, positive, negative = measure.series(time, positive, negative)
    if not (np.isfinite(start) and np.isfinite(stop) and time[0] <= start < stop <= time[-1]):
        raise measure.MeasurementError(f"the window {start:.4g} s to {stop:.4g} s lies outside the record")
    span = (time >= start) & (time <= stop)
    time, positive, negative = time[span], positive[span], negative[span]
    difference = positive - negative
    low, high = difference.min(), difference.max()
    if not high - low > 0:
        raise measure.MeasurementError("the output does not toggle")

    # Take the duty cycle from whole periods between differential zero crossings
    rises = measure.crossings(time, difference, 0.0, "rise")
    falls = measure.crossings(time, difference, 0.0, "fall")
    duties = []
    for begin, end in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > begin) & (falls < end)]
        if fall.size != 1:
            raise measure.MeasurementError(f"{fall.size} falling crossings in the period from {begin:.4g} s")
        duties.append((fall[0] - begin) / (end - begin))
    if not duties:
        raise measure.MeasurementError("no whole period of the output")
    common = cycle_mean(time, (positive + negative) / 2, rises, 0, rises.size - 1)

    swing = high - low
    rise = edge_times(time, difference, low + 0.2 * swing, low + 0.8 * swing, "rise")
    fall = edge_times(time, difference, low + 0.2 * swing, low + 0.8 * swing, "fall")
    return {"common_mode_v": common, "duty_pct": 100 * float(np.mean(duties)),
            "rise_s": float(np.median(rise)), "fall_s": float(np.median(fall)),
            "slowest_edge_s": float(max(np.median(rise), np.median(fall)))}


def loop_power(folder):
    """power_mw that a loop bench run printed, from its command log."""
    path = Path(folder) / "command.log"
    if not path.is_file():
        raise measure.MeasurementError(f"loop run {folder}: no command.log")
    found = re.findall(r"(?m)^power_mw = ([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", path.read_text())
    if len(found) != 1:
        raise measure.MeasurementError(f"loop run {folder}: power_mw is printed {len(found)} times, not once")
    return float(found[0]) * 1e-3


# Runs

def simulate(run, top_path, blocks, ports, state, folder):
    stop = FIRST_EDGE + (WARM_CYCLES + CYCLES + 1) * REF_PERIOD + 0.5e-9
    name = state.replace("-", "_")
    text = deck(run, top_path, blocks, ports, state, stop, name)
    spice.run(text, name, folder)
    waves = spice.read_wrdata(folder / f"{name}.txt", stop)
    missing = [probe for probe in ["v(xdut.ref_clk)", "i(vdd)", *(f"i(vsup_{block})" for block in blocks)]
               if probe not in waves]
    if missing:
        raise spice.SimulationError(f"{name}: no column {', '.join(missing)}")
    return waves


def measure_state(run, top_path, blocks, ports, state, folder):
    log(f"power: {state} at {run['corner']}, band {run['band']} at {run['vctrl']:.4f} V, "
        f"{WARM_CYCLES} warm cycles then {CYCLES} averaged")
    waves = simulate(run, top_path, blocks, ports, state, folder)
    time_axis = waves["time"]
    edges = measure.crossings(time_axis, waves["v(xdut.ref_clk)"], run["vdd"] / 2, "rise")
    currents = {block: waves[f"i(vsup_{block})"] for block in blocks}
    powers, supply = block_powers(time_axis, currents, -waves["i(vdd)"], run["vdd"], edges)
    window = (edges[WARM_CYCLES], edges[WARM_CYCLES + CYCLES])
    return powers, supply, waves, window


def main():
    parser = argparse.ArgumentParser(description="Power of each block of the top, in lock and in power-down.")
    parser.add_argument("model_run", type=Path, help="a model bench run folder with parameters.json")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", type=Path, required=True, help="folder for the decks and waveforms")
    parser.add_argument("--loop-run", type=Path, help="a loop bench run at the same corner, to compare power_mw")
    args = parser.parse_args()

    run = model_run(args.model_run, args.corner)
    args.out.mkdir(parents=True, exist_ok=True)
    if not OSDI.is_file():
        raise measure.MeasurementError(f"no BSIM-CMG model at {OSDI}")
    (args.out / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))

    # Give every block of the top its own supply port
    top, blocks, new_ports, ports = split_top(TOP.read_text())
    undefined = [block for block in blocks if block != TOP_GATES and block not in defined_subcircuits(run["cells"].read_text())]
    if undefined:
        raise measure.MeasurementError(f"the model run's cells define no {', '.join(undefined)}")
    top_path = args.out.resolve() / "crissa_power.sp"
    top_path.write_text(f"* Crissa top, one supply port a block\n{top}")
    log(f"power: {len(blocks)} supplies ({', '.join(blocks)}) from {TOP.relative_to(ROOT)}")

    print(f"corner = {run['corner']}")
    print(f"preset_band = {run['band']}")
    print(f"preset_vctrl_v = {run['vctrl']:.4f}")
    totals = {}
    for state in STATES:
        powers, supply, waves, window = measure_state(run, top_path, blocks, ports, state, args.out)
        tag = state.replace("-", "_")
        for block, power in powers.items():
            print(f"{tag}_{block}_uw = {power * 1e6:.3f}")
        print(f"{tag}_total_mw = {supply * 1e3:.5f}")
        totals[state] = supply

        # Read the output in lock, loaded as in the loop bench
        if state == "lock":
            figures = output_figures(waves["time"], waves["v(out_p)"], waves["v(out_n)"], *window)
            print(f"out_common_mode_v = {figures['common_mode_v']:.4f}")
            print(f"out_duty_pct = {figures['duty_pct']:.2f}")
            print(f"out_rise_ps = {figures['rise_s'] * 1e12:.2f}")
            print(f"out_fall_ps = {figures['fall_s'] * 1e12:.2f}")

    # Compare with the loop bench's figure
    if args.loop_run:
        reference = loop_power(args.loop_run)
        print(f"loop_power_mw = {reference * 1e3:.5f}")
        print(f"lock_against_loop_pct = {100 * (totals['lock'] - reference) / reference:.3f}")
    spice.print_minutes()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ParameterError, oscillator.OscillatorError, OSError) as error:
        log(f"power: {error}")
        sys.exit(1)
