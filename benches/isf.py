"""Ring phase noise by its impulse sensitivity function"""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from crissa import oscillator as osc  # noqa: E402
from crissa import spice  # noqa: E402
from crissa.measure import MeasurementError, crossings  # noqa: E402
from model import extract, isf, noise  # noqa: E402
from model.parameters import HARMONIC, REF_HZ, ParameterError, Parameters  # noqa: E402

TARGET_HZ = HARMONIC * REF_HZ
STAGE_CELL = "ring_stage"
RING_CELL = "ring"
KICKED = "p1"

# Kicks: SPACING cycles apart after LEAD cycles of free running. The first two land at PEAK, the
# second with twice the charge, and the rest at one nominal phase each. The first 16 lead cycles
# settle the amplitude and the last ones give the held points. PEAK lies near the top of the kicked
# node's ISF (about 30 degrees before the rising crossing of p1 - n1 on the ring measured so far),
# where the few tenths of a degree between the two kicks move the shift least.
KICKS = 32
PEAK = 330.0
DOUBLE = 1
SPACING = 7
LEAD = 24
SKIP = 2.0
CHARGE_SHARE = 0.01
RISE = 1e-12
FLAT = 2e-12
LONGEST_STEP = 1.25e-12
STEPS_PER_CYCLE = 200
HELD_POINTS = 12
REPORT_HZ = (1e6, 10e6, 100e6)


class IsfBenchError(RuntimeError):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


# Model run and its netlist

def model_folder(run, corner):
    """The folder of a finished model run that holds its parameters, header and cells, and its ngspice start-up folder.

    run is the run's --out folder or its spec/model/CORNER folder.
    """
    run = Path(run)
    folder = run if (run / "parameters.json").is_file() else run / "spec" / "model" / corner
    for name in ("parameters.json", "header.spice", "cells.spice", "ring_lock_000.txt"):
        if not (folder / name).is_file():
            raise IsfBenchError(f"{folder / name} is missing; MODEL_RUN must be the --out folder of a finished "
                                f"model run at {corner}")
    startup = folder.parents[2] / "spice" if folder == run else run / "spice"
    if not (startup / ".spiceinit").is_file():
        raise IsfBenchError(f"{startup / '.spiceinit'} is missing, so ngspice would load no device models")
    return folder, startup


def header_corner(path):
    """Corner name, supply and temperature written in a model run's header."""
    text = Path(path).read_text()
    name = re.match(r"\*\s*(\w+)", text)
    vdd = re.search(r"(?mi)^\.param\s+vdd\s*=\s*([-+\d.e]+)\s*$", text)
    temp = re.search(r"(?mi)^\.temp\s+([-+\d.e]+)\s*$", text)
    if not (name and vdd and temp):
        raise IsfBenchError(f"{path}: no corner name, .param vdd or .temp")
    return {"name": name.group(1), "vdd": float(vdd.group(1)), "temp": float(temp.group(1))}


def subcircuits(text):
    """Each subcircuit's ports and instance lines, by name, in lower case."""
    found, current = {}, None
    for raw in text.lower().splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and current and found[current]["lines"]:
            found[current]["lines"][-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            found[current] = {"ports": words[2:], "lines": []}
        elif words[0] == ".ends":
            current = None
        elif current:
            found[current]["lines"].append(line)
    return found


def kicked_stage(netlist, node=KICKED):
    """The stage that drives node: its ports, the ring nets on them, and the kicked and partner ports."""
    cells = subcircuits(Path(netlist).read_text())
    if STAGE_CELL not in cells or RING_CELL not in cells:
        raise IsfBenchError(f"{netlist}: no subcircuit {STAGE_CELL} or {RING_CELL}")
    ports = cells[STAGE_CELL]["ports"]
    needed = {"ip", "in", "op", "on", "vbs", "vbx", "vdd", "vss"}
    if needed - set(ports):
        raise IsfBenchError(f"{netlist}: {STAGE_CELL} has no port {', '.join(sorted(needed - set(ports)))}")
    drivers, stages = [], 0
    for line in cells[RING_CELL]["lines"]:
        words = line.split()
        if words[0].startswith("x") and words[-1] == STAGE_CELL and len(words) == len(ports) + 2:
            stages += 1
            nets = dict(zip(ports, words[1:-1]))
            if node in (nets["op"], nets["on"]):
                drivers.append(nets)
    if len(drivers) != 1:
        raise IsfBenchError(f"{netlist}: {len(drivers)} stages of {RING_CELL} drive {node}, one expected")
    nets = drivers[0]
    kicked = "op" if nets["op"] == node else "on"
    partner = "on" if kicked == "op" else "op"
    ring_ports = cells[RING_CELL]["ports"]
    return {"ports": ports, "nets": nets, "kicked": kicked, "partner": partner, "ring_ports": ring_ports,
            "stages": stages}


def top_net(net, ring_ports):
    """The name of a ring net in the ring deck: its own name on a port, xring.NET inside."""
    if net in ring_ports:
        if net in ("vdd", "vss", "ib"):
            raise IsfBenchError(f"the stage's signal net {net} is a supply or bias port of the ring")
        return net
    return f"xring.{net}"


# Free-running ring and kicks

def lock_reference(folder):
    """Period, single-ended swing of the kicked node and a settled rising crossing, from the model run's lock run."""
    data = spice.read_wrdata(folder / "ring_lock_000.txt")
    for name in (f"v({KICKED})", "v(n1)"):
        if name not in data:
            raise IsfBenchError(f"{folder / 'ring_lock_000.txt'}: no column {name}")
    frequency, first, last = osc.cycle_frequency(data["time"], data["v(p1)"] - data["v(n1)"], 0.0, 6, 2)
    swing = osc.peak_to_peak(data["time"], data[f"v({KICKED})"], first, last)
    return 1 / frequency, swing, first


def schedule(period, anchor):
    """Kick times (pulse centres): two at PEAK, then one at each nominal phase."""
    phases = np.concatenate([[PEAK / 360, PEAK / 360], np.arange(KICKS) / KICKS])
    cycles = LEAD + np.arange(phases.size) * SPACING
    return anchor + (cycles + phases) * period


def pulse_source(times, current, double_index):
    """PWL current into the kicked node, one trapezoid a kick, the one at double_index at twice the current."""
    points = [(0.0, 0.0)]
    for index, centre in enumerate(times):
        level = 2 * current if index == double_index else current
        start = centre - FLAT / 2 - RISE
        points += [(start, 0.0), (start + RISE, level), (start + RISE + FLAT, level), (start + 2 * RISE + FLAT, 0.0)]
    rows = [" ".join(f"{time:.6e} {value:.6e}" for time, value in points[index:index + 4])
            for index in range(0, len(points), 4)]
    return f"Ikick 0 {KICKED} PWL(\n+ " + "\n+ ".join(rows) + ")\n"


def kick_run(band, vctrl, period, anchor, charge, stage):
    """The ring with its loads, free running, with every kick in one transient."""
    times = schedule(period, anchor)
    stop = float(f"{times[-1] + SPACING * period:.4e}")
    step = min(LONGEST_STEP, period / STEPS_PER_CYCLE)
    deck = osc.ring_deck(band, vctrl, stop, "unused.txt")
    circuit = deck[:deck.index(".control")]
    current = charge / (FLAT + RISE)
    probes = [f"v({top_net(stage['nets'][port], stage['ring_ports'])})"
              for port in ("ip", "in", "op", "on", "vbs", "vbx")]
    probes = list(dict.fromkeys([f"v({KICKED})", "v(n1)", *probes]))
    control = f"""* charge kicks
{pulse_source(times, current, DOUBLE)}
.control
set num_threads=1
{spice.SOLVER}
tran 0.5p {stop:.4e} 0 {step:.3e}
set wr_singlescale
set wr_vecnames
wrdata isf_kicks.txt {' '.join(probes)}
.endc
.end
"""
    spice.run(circuit + control, "isf_kicks")
    return spice.read_wrdata(spice.folder() / "isf_kicks.txt", stop=stop), times, step


# Held stage noise

def held_points(data, before, stage):
    """Node voltages of the kicked stage at even phases of the last free-running cycle that ends before `before`."""
    rising = crossings(data["time"], data[f"v({KICKED})"] - data["v(n1)"], 0.0, "rise")
    rising = rising[rising < before]
    if rising.size < 2:
        raise IsfBenchError("no whole free-running cycle before the first kick")
    start, period = rising[-2], rising[-1] - rising[-2]
    moments = start + np.arange(HELD_POINTS) / HELD_POINTS * period
    held = {}
    for port in ("ip", "in", "op", "on", "vbs", "vbx"):
        name = f"v({top_net(stage['nets'][port], stage['ring_ports'])})"
        held[port] = np.interp(moments, data["time"], data[name])
    return 2 * math.pi * np.arange(HELD_POINTS) / HELD_POINTS, held


def noise_run(band, vdd, frequency, held, stage):
    """Density of the noise current into each output of the stage held at each point, and of their difference.

    Every terminal of the stage is held by a source at its voltage in the free-running ring, the
    outputs too, so each device sits at its bias of that moment. The noise current into an output
    is then the current in its holding source, which a 1 ohm transresistance turns into a voltage.
    """
    bits = osc.band_bits(band)
    lines = ["* ring stage held at points of the free-running cycle", spice.includes(), ".options rshunt=1e12",
             "Vdd vdd 0 {vdd}", "Vref ref 0 dc 0 ac 1", "Rref ref 0 1k"]
    lines += [f"Vb{4 - index} band{4 - index} 0 {bit * vdd:.6g}" for index, bit in enumerate(bits)]
    signals = ("ip", "in", "op", "on", "vbs", "vbx")
    for point in range(HELD_POINTS):
        nets = {"vdd": "vdd", "vss": "0", **{port: f"{port}_{point}" for port in signals}}
        for port in stage["ports"]:
            if port not in nets and not re.fullmatch(r"band\d", port):
                raise IsfBenchError(f"{STAGE_CELL} port {port} has no held source in the noise deck")
        lines.append(f"Xheld_{point} " + " ".join(nets.get(port, port) for port in stage["ports"]) + f" {STAGE_CELL}")
        lines += [f"V{port}_{point} {port}_{point} 0 dc {held[port][point]:.9g}" for port in signals]
        lines += [f"H{port}_{point} s{port}_{point} 0 V{port}_{point} 1" for port in ("op", "on")]
    sweep = f"lin 3 {0.98 * frequency:.6e} {1.02 * frequency:.6e}"
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for point in range(HELD_POINTS):
        outputs = {"a": f"v(s{stage['kicked']}_{point})", "b": f"v(s{stage['partner']}_{point})",
                   "d": f"v(s{stage['kicked']}_{point},s{stage['partner']}_{point})"}
        for key, output in outputs.items():
            control += [f"noise {output} vref {sweep} 1", "setplot previous",
                        f"wrdata isf_noise_{point:02d}_{key}.txt onoise_spectrum"]
    deck = "\n".join(lines + control + [".endc", ".end", ""])
    spice.run(deck, "isf_noise")

    densities = {key: [] for key in "abd"}
    for point in range(HELD_POINTS):
        for key in "abd":
            data = spice.read_wrdata(spice.folder() / f"isf_noise_{point:02d}_{key}.txt")
            if "onoise_spectrum" not in data or data["onoise_spectrum"].size != 3:
                raise IsfBenchError(f"isf_noise_{point:02d}_{key}.txt: no three-point onoise_spectrum")
            densities[key].append(data["onoise_spectrum"][1] ** 2)
    return {key: np.array(values) for key, values in densities.items()}


# Results

def main():
    parser = argparse.ArgumentParser(description="ring phase noise by its impulse sensitivity function")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--model-run", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    # Read the model run
    folder, startup = model_folder(args.model_run, args.corner)
    params = Parameters.load(folder / "parameters.json")
    corner = header_corner(folder / "header.spice")
    if not params.corner == corner["name"] == args.corner:
        raise IsfBenchError(f"the model run is at {params.corner} (header {corner['name']}), not at {args.corner}")
    if "ring nodes" not in params.noise or "offset_hz" not in params.noise:
        raise IsfBenchError(f"{folder / 'parameters.json'}: no ring-node density in its noise")
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    os.environ.update({"SIGNOFF_HEADER": str((folder / "header.spice").resolve()),
                       "SIGNOFF_NETLIST": str((folder / "cells.spice").resolve()),
                       "SIGNOFF_DIR": str(out),
                       "SPICE_USERINIT_DIR": str(startup.resolve())})
    stage = kicked_stage(folder / "cells.spice")
    band = extract.preset_band(params.vctrl_points, params.band_table_hz, TARGET_HZ)
    vctrl = extract.preset_point(params.vctrl_points, params.band_table_hz[band], TARGET_HZ)
    period, swing, anchor = lock_reference(folder)
    charge = CHARGE_SHARE * params.ring_c_f * swing
    progress(f"isf at {args.corner}: band {band}, vctrl {vctrl:.4f} V, {1e-9 / period:.4f} GHz in the lock run, "
             f"{KICKED} swings {swing * 1e3:.0f} mV, kicks of {charge * 1e15:.4f} fC "
             f"(1% of {params.ring_c_f * 1e15:.1f} fF times the swing)")
    nets = stage["nets"]
    progress(f"  {KICKED} is port {stage['kicked']} of the stage driven from {nets['ip']} and {nets['in']}, "
             f"in {folder / 'cells.spice'}")

    # Kick the ring
    progress(f"transient: {KICKS + 1} kicks {SPACING} cycles apart and one at twice the charge")
    data, kicks, step = kick_run(band, vctrl, period, anchor, charge, stage)
    found = isf.kick_shifts(data["time"], data[f"v({KICKED})"] - data["v(n1)"], kicks, period,
                            kicks[0] - LEAD / 2 * period, SKIP)
    single = np.arange(kicks.size) != DOUBLE
    single_phase, single_shift = found["phase"][single], found["shift"][single]
    gamma = single_shift / charge
    linearity = found["shift"][DOUBLE] / (2 * found["shift"][0])
    progress(f"  period {found['period'] * 1e12:.4f} ps, crossings fit within {found['residual_rms'] * 1e15:.2f} fs rms, "
             f"double kick at {math.degrees(found['phase'][DOUBLE]):.1f} deg against "
             f"{math.degrees(found['phase'][0]):.1f} deg")

    # Hold one stage at points of the cycle
    progress(f"noise: the stage held at {HELD_POINTS} points of the cycle")
    phases, held = held_points(data, kicks[0] - period, stage)
    densities = noise_run(band, corner["vdd"], 1 / found["period"], held, stage)

    # Combine over the 2N nodes
    partner_phase = isf.shifted(single_phase, math.pi)
    rate_kicked = isf.node_rate(single_phase, gamma, phases, densities["a"])
    rate_partner = isf.node_rate(partner_phase, gamma, phases, densities["b"])
    stages = stage["stages"]
    rate = stages * (rate_kicked + rate_partner)
    rate_correlated = stages * isf.pair_rate((single_phase, gamma), (partner_phase, gamma), phases,
                                             densities["a"], densities["b"], densities["d"])
    offsets = np.asarray(params.noise["offset_hz"], float)
    model_ring = np.asarray(params.noise["ring nodes"], float)
    ours = isf.phase_density(offsets, rate)
    shaping = noise.shaping(params, offsets, noise.OSCILLATOR_SIDE)
    jitter_isf = noise.jitter_s(offsets, ours * shaping)
    jitter_model = noise.jitter_s(offsets, model_ring * shaping)
    report = np.array(REPORT_HZ)
    at_report = np.exp(np.interp(np.log(report), np.log(offsets), np.log(model_ring)))

    figures = {
        "isf_rms_per_charge_rad_per_c": isf.cycle_rms(single_phase, gamma),
        "isf_mean_per_charge_rad_per_c": isf.cycle_mean(single_phase, gamma),
        "isf_peak_per_charge_rad_per_c": float(np.max(np.abs(gamma))),
        "isf_linearity_ratio": linearity,
        "isf_linearity_phase_gap_deg": math.degrees((found["phase"][DOUBLE] - found["phase"][0] + math.pi)
                                                    % (2 * math.pi) - math.pi),
        "isf_kick_fc": charge * 1e15,
        "isf_period_ps": found["period"] * 1e12,
        "isf_fit_residual_fs": found["residual_rms"] * 1e15,
        "isf_node_noise_mean_pa_per_rthz": math.sqrt(np.mean(densities["a"])) * 1e12,
        "isf_node_noise_min_pa_per_rthz": math.sqrt(np.min(densities["a"])) * 1e12,
        "isf_node_noise_max_pa_per_rthz": math.sqrt(np.max(densities["a"])) * 1e12,
        "isf_l_1mhz_dbc": float(isf.ssb_dbc(isf.phase_density([1e6], rate))[0]),
        "isf_l_10mhz_dbc": float(isf.ssb_dbc(isf.phase_density([10e6], rate))[0]),
        "isf_l_1mhz_correlated_dbc": float(isf.ssb_dbc(isf.phase_density([1e6], rate_correlated))[0]),
        "model_l_1mhz_dbc": float(isf.ssb_dbc(at_report[:1])[0]),
        "model_l_10mhz_dbc": float(isf.ssb_dbc(at_report[1:2])[0]),
        **{f"model_over_isf_{int(hz / 1e6)}mhz_db": float(10 * np.log10(model / isf.phase_density([hz], rate)[0]))
           for hz, model in zip(REPORT_HZ, at_report)},
        "isf_ring_jitter_estimate_ps": jitter_isf * 1e12,
        "model_ring_jitter_ps": jitter_model * 1e12,
        "model_over_isf_jitter_db": 20 * math.log10(jitter_model / jitter_isf),
        "isf_cpu_minutes": spice.cpu_minutes(),
    }
    record = {"corner": args.corner, "model_run": str(Path(args.model_run).resolve()), "band": band, "vctrl": vctrl,
              "kick_c": charge, "max_step_s": step, "kick_times_s": kicks.tolist(),
              "kick_phase_rad": found["phase"].tolist(), "kick_shift_rad": found["shift"].tolist(),
              "held_phase_rad": phases.tolist(), "held_v": {port: values.tolist() for port, values in held.items()},
              "noise_a2_per_hz": {key: values.tolist() for key, values in densities.items()}, "figures": figures}
    (out / "isf.json").write_text(json.dumps(record, indent=1) + "\n")
    progress("every phase-noise and jitter figure here is an estimate: white noise near the carrier only, "
             f"the {2 * stages} nodes taken as uncorrelated, the partner node's ISF by symmetry")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (IsfBenchError, isf.IsfError, spice.SimulationError, MeasurementError, ParameterError,
            osc.OscillatorError, OSError) as error:
        print(f"isf: {error}", file=sys.stderr)
        sys.exit(1)
