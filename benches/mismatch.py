# Zero-charge phase under threshold mismatch

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from crissa import mismatch, pump, spice  # noqa: E402
from crissa.measure import MeasurementError  # noqa: E402

# Threshold offset of every device in the reference buffer, the detector and the bias, 30 fixed seeds
SIGMA = 15e-3
SEEDS = range(1, 31)
BLOCKS = ("sspd", "refbuf", "bias")

REF_PERIOD = pump.REF_PERIOD
OSC_HZ = pump.OSC_HZ
AMPLITUDE = pump.RING_AMPLITUDE
VCTRL = 0.375

# Each run measures one reference cycle. The reference rises 1 ns into the run with the buffer's
# latch started low, which at tt gave the same zero as a whole settling cycle within 0.01 ps.
# The charge is taken from 0.25 ns before the sampling edge to 2.2 ns after it, which holds the
# whole pump pulse and leaves out about 0.002 fC of leakage.
REF_START = 1e-9
EDGE_GUESS = REF_START + 40e-12
WINDOW = (-0.25e-9, 2.2e-9)
STOP = EDGE_GUESS + WINDOW[1] + 0.1e-9

# Steps are at most 3 ps, and 1 ps within FINE_SPAN of the sampling edge, where the switch turns off
MAX_STEP = 3e-12
FALLBACK_STEP = 1e-12
FINE_STEP = 1e-12
FINE_SPAN = 50e-12

# The nominal runs start at the detector bench's two crossing offsets, and each seed at the
# nominal zero. Runs are then aimed at the zero until one lands within NEAR of it.
NOMINAL_OFFSETS = (0.0, -16e-12)
NEAR = 1.5e-12
LEAST = 0.5e-12
RUNS = 5

# Beyond a quarter of the ring's period the held voltage falls with a later crossing, so a zero
# there is no lock point
QUARTER = 0.25 / OSC_HZ

PROBES = {"clock": "v(ref_clk)", "vp": "v(vp)", "vn": "v(vn)", "pump": "i(vam)"}


def log(text):
    print(text, file=sys.stderr, flush=True)


def fine_points():
    count = int(round(FINE_SPAN / FINE_STEP))
    moments = EDGE_GUESS + FINE_STEP * np.arange(-count, count + 1)
    return " ".join(f"{moment:.6e} {index % 2}" for index, moment in enumerate(moments))


def deck(netlist, phase, step, name):
    transient = spice.transient(step, STOP, name, list(PROBES.values()))
    return f"""{name} zero-charge phase, one reference cycle
{spice.includes(netlist)}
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
Vref src 0 PULSE(0 {{vdd}} {REF_START:.4e} 60p 60p 1.94n 4n)
Rs src ref_in 50
Xref vdd 0 ref_in ref_clk ref_clk_pfd ref_clk_logic refbuf
Cpfd ref_clk_pfd 0 1f
Clogic ref_clk_logic 0 1f

* ring phase 1 through its source resistance
{pump.sine_inputs(phase, AMPLITUDE)}
Rsp sp vp {pump.SOURCE_OHMS}
Rsn sn vn {pump.SOURCE_OHMS}

* detector into the loop filter
Ven en 0 {{vdd}}
Xd vdds 0 vp vn ref_clk en vx ib_sspd phase_ok sspd
Vam vx vctrl 0
Xlf vdd 0 vctrl preset loopfilter
Vpre preset 0 0
Cok phase_ok 0 1f
.ic v(vctrl)={VCTRL:.4f} v(xlf.zero)={VCTRL:.4f} v(xref.second)=0

* Force the fine steps around the sampling edge
* Each corner of this source is a breakpoint that ngspice must step on. It drives only its own resistor.
Vfine fine 0 PWL({fine_points()})
Rfine fine 0 1k

* A 1 Gohm shunt on every node lets the operating point converge, as in the detector bench
.options method=trap rshunt=1e9
{transient.replace(f".tran {step:.1e}", ".tran 1.0e-12", 1)}.end
"""


def simulate(netlist, edge, offset, name):
    """Sampling edge, crossing offset and charge of one run that aims the ring's crossing at offset from edge."""
    phase = (-360 * OSC_HZ * (edge + offset)) % 360
    decks = [deck(netlist, phase, step, name) for step in (MAX_STEP, FALLBACK_STEP)]
    spice.run_first_passing(decks, name, f"with {FALLBACK_STEP * 1e12:g} ps steps throughout")
    waves = spice.read_wrdata(spice.folder() / f"{name}.txt", STOP)
    vdd = spice.corner()["vdd"]
    return mismatch.cycle_point(waves["time"], waves[PROBES["clock"]], waves[PROBES["vp"]] - waves[PROBES["vn"]],
                                waves[PROBES["pump"]], vdd / 2, REF_START, WINDOW, 0.5 / OSC_HZ)


def zero_charge(netlist, edge, offsets, slope, name, lead=0.0):
    """Zero-charge phase (s), from runs at the given offsets and then runs aimed at the zero, and the runs as (aim, offset, charge).

    The ring's crossing at the detector lags the source's by the 600 ohm source resistance and the
    input load, so each run's aim is corrected by lead, the last run's found offset less its aim.
    """
    planned, runs = list(offsets), []
    for attempt in range(1, RUNS + 1):
        found = [run[1] for run in runs]
        charges = [run[2] for run in runs]
        target = planned.pop(0) if planned else mismatch.next_offset(found, charges, slope, LEAST)

        # Try the last lock point once before giving up on the seed
        if abs(target) > QUARTER:
            edge_run = np.copysign(QUARTER, target)
            if any(abs(offset - edge_run) < NEAR for offset in found):
                raise MeasurementError(f"{name}: the charge does not reach zero within a quarter of the ring's "
                                       f"period, so the loop has no lock point")
            target = edge_run
        _, offset, charge = simulate(netlist, edge, target - lead, f"{name}_{attempt}")
        runs.append((target - lead, offset, charge))
        lead = offset - (target - lead)
        if planned or len(runs) < 2:
            continue
        zero, _ = mismatch.zero_phase([run[1] for run in runs], [run[2] for run in runs])
        if min(abs(run[1] - zero) for run in runs) <= NEAR:
            return zero, runs
    if any(abs(abs(run[1]) - QUARTER) < NEAR for run in runs):
        raise MeasurementError(f"{name}: the charge does not reach zero within a quarter of the ring's period, "
                               f"so the loop has no lock point")
    raise MeasurementError(f"{name}: none of {RUNS} runs came within {NEAR * 1e12:g} ps of the zero-charge phase")


def main():
    corner = spice.corner()
    source = Path(os.environ["SIGNOFF_NETLIST"])
    text = source.read_text()
    log(f"mismatch: {len(SEEDS)} seeds of {SIGMA * 1e3:g} mV sigma on {', '.join(BLOCKS)} at {corner['name']}, "
        f"vctrl {VCTRL} V")

    # Measure the nominal netlist, starting at the detector bench's two offsets
    nominal, runs = zero_charge(source, EDGE_GUESS, NOMINAL_OFFSETS, float("nan"), "nominal")
    (_, first, low), (_, second, high) = runs[:2]
    slope = (high - low) / (second - first)
    lead = runs[-1][1] - runs[-1][0]
    log(f"mismatch: nominal {nominal * 1e12:+.3f} ps from {len(runs)} runs, {slope * 1e3:.4f} fC/ps, "
        f"crossings {lead * 1e12:.2f} ps after their aim")

    # Start each seed at the nominal zero, on its own copy of the netlist
    phases, failed = [], []
    for seed in SEEDS:
        varied, assigned = mismatch.vary(text, BLOCKS, seed, SIGMA)
        path = spice.folder() / f"cells_seed{seed}.spice"
        path.write_text(varied)
        try:
            phase, runs = zero_charge(path, EDGE_GUESS, [nominal], slope, f"seed{seed}", lead)
        except (spice.SimulationError, MeasurementError) as error:
            log(f"mismatch: seed {seed} failed: {error}")
            failed.append(seed)
            phases.append(float("nan"))
            continue
        phases.append(phase)
        log(f"mismatch: seed {seed}, {len(assigned)} devices, {phase * 1e12:+.3f} ps from {len(runs)} runs")

    np.savetxt(spice.folder() / "phases_ps.txt", np.column_stack([list(SEEDS), np.array(phases) * 1e12]),
               fmt=["%d", "%.4f"], header="seed zero_charge_ps (nan where the seed failed)")
    if failed:
        measured = [phase for phase in phases if np.isfinite(phase)]
        if len(measured) >= 2:
            mean, sigma, _ = mismatch.statistic(measured)
            log(f"mismatch: the {len(measured)} measured seeds give a mean of {mean * 1e12:+.2f} ps and a sigma of "
                f"{sigma * 1e12:.2f} ps")
        raise MeasurementError(f"{len(failed)} of {len(SEEDS)} seeds failed: {', '.join(map(str, failed))}")

    mean, sigma, static = mismatch.statistic(phases)
    seed, phase = mismatch.worst(SEEDS, phases)
    figures = {
        "static_error_ps": static * 1e12,
        "mean_ps": mean * 1e12,
        "sigma_ps": sigma * 1e12,
        "nominal_ps": nominal * 1e12,
        "worst_seed_ps": abs(phase) * 1e12,
        "worst_seed": seed,
        "seeds": len(SEEDS),
        "sigma_mv": SIGMA * 1e3,
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    spice.print_minutes()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError) as error:
        log(f"mismatch: {error}")
        log(f"mismatch: {spice.cpu_minutes():.2f} CPU minutes")
        sys.exit(1)
