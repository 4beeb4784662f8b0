"""Acquisition runs of the whole transistor top with the control logic"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from crissa import acquire, cosim, measure, spice  # noqa: E402
from power import OSDI, SPICEINIT, header_vdd  # noqa: E402

REF_PERIOD = 4e-9
RING_PERIOD = 250e-12
FIRST_EDGE = 3e-9
MAX_STEP = 4e-12
TOLERANCES = "abstol=1e-10 vntol=1e-5"
CELLS = ("bias", "refbuf", "ring", "phasewin", "sspd", "loopfilter", "divider", "pfd", "dzpump", "outbuf")

# The sampling pump's pulse starts about 100 ps after the edge that raises sspd_en
PUMP_OPENS = 100e-12

NODES = {"ref_clk": "ref_clk_logic", "div4_clk": "div4_clk", "active": "active", "phase_ok": "phase_ok",
         "band4": "band4", "band3": "band3", "band2": "band2", "band1": "band1", "band0": "band0",
         "vctrl_preset": "vctrl_preset", "helper_en": "helper_en", "sspd_en": "sspd_en", "pd": "pd",
         "locked": "locked"}

PROBES = {"clock": "v(xdut.ref_clk)", "sck": "v(xdut.xsspd.sck)", "p1": "v(xdut.p1)", "n1": "v(xdut.n1)",
          "vctrl": "v(xdut.vctrl)", "helper_en": "v(helper_en)", "sspd_en": "v(sspd_en)", "locked": "v(locked)",
          "active": "v(active)", "phase_ok": "v(phase_ok)", "preset": "v(vctrl_preset)",
          "up_pass_b": "v(xdut.xdzpump.up_pass_b)", "dn_pass": "v(xdut.xdzpump.dn_pass)",
          "band4": "v(band4)", "band3": "v(band3)", "band2": "v(band2)", "band1": "v(band1)", "band0": "v(band0)"}

DECK = """crissa acquisition at {corner}, {what}
.include "{header}"
{cells}.include "{root}/analog/crissa.sp"

* Supply ramp and reference through 50 ohms
Vdd vdd 0 PWL(0 0 1n {{vdd}})
Vref src 0 PULSE(0 {{vdd}} {first:.4e} 60p 60p 1.94n 4n)
Rs src ref_in 50

{logic}

Xdut vdd 0 ref_in out_p out_n band4 band3 band2 band1 band0 vctrl_preset helper_en sspd_en pd
+ ref_clk_logic div4_clk active phase_ok crissa

* Loads: converter input on the outputs, flip-flop pins on the logic's nets
Cout_p out_p 0 20f
Cout_n out_n 0 20f
Clogic_clk ref_clk_logic 0 1f
Cdiv4 div4_clk 0 1f
Cactive active 0 1f
Cphase_ok phase_ok 0 1f
Clocked locked 0 1f

* Start vctrl at vdd/2 on both filter nodes, kick the ring, and set the reference buffer's latch low
* The run starts from these values and every other node at 0 V, with no operating point, because the
* operating point of the whole top needed gmin stepping with singular matrices in the dead-zone pump,
* the PFD and the detector. The supply ramp then powers the top up as on a die, under the logic's reset.
.ic v(xdut.vctrl)={mid:.4f} v(xdut.xfilter.zero)={mid:.4f}
.ic v(xdut.p1)={{vdd-0.1}} v(xdut.n1)={{vdd-0.25}} v(xdut.xrefbuf.second)=0

.options method=trap rshunt=1e9 {tolerances}
{transient}.end
"""


def log(text):
    print(text, file=sys.stderr, flush=True)


def band_codes(time, bits, level):
    """The band code that the five band pins (band4 first) give at every time point."""
    code = np.zeros(len(time), dtype=int)
    for bit in bits:
        code = 2 * code + (np.asarray(bit) > level)
    return code


def figures(waves, vdd, cycles):
    """The acquisition figures of one run's waveforms."""
    time = waves["time"]
    level = vdd / 2
    found = {}

    # Handoff and phase at the switch gate
    handoffs = measure.crossings(time, waves["sspd_en"], level, "rise")
    found["handoffs"] = int(handoffs.size)
    flag = measure.flag_held_from(time, waves["locked"], level)
    found["flag_ns"] = flag * 1e9 if flag is not None else None
    found["locked_at_end"] = int(waves["locked"][-1] > level)
    found["final_vctrl_v"] = float(waves["vctrl"][-1])
    found["cycles"] = cycles
    search_end = measure.crossings(time, waves["preset"], level, "fall")
    found["search_done_ns"] = float(search_end[-1]) * 1e9 if search_end.size else None
    pumping = np.maximum(vdd - waves["up_pass_b"], waves["dn_pass"])
    found["enables_overlap_ps"] = acquire.both_high(time, waves["helper_en"], waves["sspd_en"], level) * 1e12
    found["pumps_overlap_ps"] = acquire.both_high(time, pumping, waves["sspd_en"], level) * 1e12
    if handoffs.size == 0:
        log("acquire: sspd_en never rises, so there is no handoff")
        found["pull_in_cycles"] = None
        return found
    edges = measure.crossings(time, waves["clock"], level, "rise")
    closing = measure.enabled_edge(time, waves["clock"], waves["sspd_en"], level, PUMP_OPENS)
    errors = measure.phase_errors(time, waves["sck"], waves["p1"], waves["n1"], level, RING_PERIOD)
    if errors.size < closing + 1:
        raise measure.MeasurementError("fewer sampling edges than reference edges up to the handoff")
    found["handoff_ns"] = edges[closing] * 1e9
    found["handoff_phase_ps"] = errors[closing] * 1e12
    found["band_at_handoff"] = int(band_codes([edges[closing]], [np.interp(edges[closing], time, waves[f"band{bit}"])
                                                                 for bit in (4, 3, 2, 1, 0)], level)[0])
    before = errors[max(closing - 8, 0):closing]
    found["phase_before_handoff_ps"] = [round(float(error) * 1e12, 1) for error in before]

    # Count the cycles before the handoff in which a helper switch gate crossed vdd/2
    found["gate_pulses_before_handoff"] = int(sum(
        bool(np.any(pumping[(time >= start) & (time < stop)] > level))
        for start, stop in zip(edges[max(closing - 64, 0):closing], edges[max(closing - 63, 1):closing + 1])))

    # Pull-in, true lock and slips after the handoff
    after = errors[closing:]
    found["slips"] = acquire.slips(after, RING_PERIOD)
    try:
        pull_in, final = acquire.pull_in_cycles(after)
        found["pull_in_cycles"] = pull_in
        found["final_phase_ps"] = final * 1e12
        found["true_lock_ns"] = (edges[closing] + pull_in * REF_PERIOD) * 1e9
    except measure.MeasurementError as error:
        log(f"acquire: no true lock: {error}")
        found["pull_in_cycles"] = None

    return found


def model_run(folder):
    """Corner, header and the band that the model's cold start chose, from a finished model bench run."""
    folder = Path(folder)
    header, result = folder / "header.spice", folder / "cold_start" / "cold_start.json"
    for path in (header, result):
        if not path.is_file():
            raise measure.MeasurementError(f"model run {folder}: no {path.name}")
    try:
        cold = json.loads(result.read_text())
        corner, band = str(cold["corner"]), int(cold["band"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise measure.MeasurementError(f"model run {folder}: garbled cold start ({error})") from None
    if not 0 <= band < 32:
        raise measure.MeasurementError(f"model run {folder}: band {band} is not a band code")
    return corner, header, band


STARTS = ("chosen", "faster", "search")


def start_band(chosen, start):
    """The band that a run writes: the chosen one, its faster neighbour (one code lower), or None for the search."""
    if start not in STARTS:
        raise measure.MeasurementError(f"start {start!r} is none of {', '.join(STARTS)}")
    if start == "search":
        return None
    if start == "faster":
        if chosen == 0:
            raise measure.MeasurementError("band 0 is the fastest, so it has no faster neighbour")
        return chosen - 1
    return chosen


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model-run", required=True, type=Path,
                        help="a finished model bench run at the corner: its header and its cold start's band")
    parser.add_argument("--start", required=True, choices=STARTS)
    parser.add_argument("--cycles", type=int, required=True, help="reference cycles to run")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args()
    corner, header, chosen = model_run(args.model_run)
    band = start_band(chosen, args.start)

    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = header_vdd(header.read_text())
    if not OSDI.is_file():
        raise measure.MeasurementError(f"no BSIM-CMG model at {OSDI}")
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))
    what = f"band {band} written" if band is not None else "band search from reset"
    log(f"acquire at {corner}, {vdd} V: {what}, {args.cycles} reference cycles (the model's search chose band {chosen})")

    # Compile the control logic and write the deck
    logic = cosim.control_logic(folder / "logic", vdd, NODES, band=band, relative_to=folder)
    stop = FIRST_EDGE + args.cycles * REF_PERIOD
    cells = "".join(f'.include "{ROOT}/analog/{cell}.sp"\n' for cell in CELLS)
    probes = list(PROBES.values())
    deck = DECK.format(corner=corner, what=what, header=header.resolve(), cells=cells, root=ROOT,
                       first=FIRST_EDGE, logic="\n".join(logic), mid=vdd / 2, tolerances=TOLERANCES,
                       transient=spice.transient(MAX_STEP, stop, "acquire", probes))
    # Keep only the probes: with every node kept, a run held 3.7 GB after an hour, and a run of
    # 500 cycles was killed by the machine's memory limit at 6.3 GB with other runs beside it
    deck = deck.replace(f".tran {MAX_STEP:.1e} {stop:.6e} 0 {MAX_STEP:.1e}\n",
                        f".save {' '.join(probes)}\n.tran {MAX_STEP:.1e} {stop:.6e} 0 {MAX_STEP:.1e} uic\n")
    if " uic\n" not in deck:
        raise measure.MeasurementError("the transient line has no uic, so the run would start from an operating point")

    # Run once, one thread
    log(f"acquire: running to {stop * 1e9:.0f} ns in {folder}")
    run_log = spice.run(deck, "acquire", folder)
    found = {"gmin_stepping": int("gmin stepping" in run_log.lower())}
    raw = spice.read_wrdata(folder / "acquire.txt", stop)
    waves = {"time": raw["time"], **{key: raw[probe] for key, probe in PROBES.items()}}

    found.update(figures(waves, vdd, args.cycles))
    found.update(corner=corner, start=args.start, band_written=band, model_band=chosen, processor_minutes=round(spice.cpu_minutes(), 2))
    (folder / "acquire.json").write_text(json.dumps(found, indent=1) + "\n")
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0 if found["locked_at_end"] and found["pull_in_cycles"] is not None else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, cosim.CosimError) as error:
        log(f"acquire: {error}")
        sys.exit(1)
