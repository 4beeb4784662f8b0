"""Helper PFD and dead-zone pump testbench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from crissa import helper, spice  # noqa: E402
from crissa.measure import MeasurementError  # noqa: E402

OFFSETS_PS = [-1000, -500, -200, -150, -125, -100, -50, 0, 50, 100, 125, 150, 200, 500, 1000]
FIRST_EDGE = 3e-9
PERIOD = 4e-9
SETTLE_CYCLES = 1
CYCLES = 2
# At tt with ref 500 ps ahead, steps of 2 ps gave the charge of 1 ps within 0.01%, and 3 ps
# stalled on the supply node. A run that ngspice fails is repeated once with 1 ps.
STEPS = (2e-12, 1e-12)
FLOOR_FC = 0.1
QUIET_FC = 0.05
PUMPING_FC = 1.0

DECK = """\
* helper charge at {offset} ps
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
Ven en_src 0 PWL(0 0 1.5n 0 1.52n {enable})
Ren en_src en 50

* Reference and divider clocks with real edges
Vref ref_src 0 PULSE(0 {{vdd}} {ref_delay} 60p 60p 1.94n 4n)
Vdiv div_src 0 PULSE(0 {{vdd}} {div_delay} 60p 60p 1.94n 4n)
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
tran 1p {stop} 0 {step} uic
linearize v(ref) v(active) i(Vam)
set wr_singlescale
set wr_vecnames
wrdata {data} v(ref) v(active) i(Vam)
.endc
.end
"""


def simulate(offset_ps, enable=True):
    offset = offset_ps * 1e-12
    stop = FIRST_EDGE + (SETTLE_CYCLES + CYCLES) * PERIOD + 0.3e-9
    name = f"helper_{'p' if offset_ps > 0 else 'm' if offset_ps < 0 else ''}{abs(offset_ps)}ps" + (
        "" if enable else "_off")
    data = spice.folder() / f"{name}.txt"
    decks = [DECK.format(offset=offset_ps, includes=spice.includes(), ref_delay=f"{FIRST_EDGE:.4g}",
                         div_delay=f"{FIRST_EDGE + offset:.4g}", stop=f"{stop:.4g}", data=data,
                         enable="{vdd}" if enable else "0", step=f"{step * 1e12:g}p") for step in STEPS]
    spice.run_first_passing(decks, name, f"with {STEPS[-1] * 1e12:g} ps steps")
    return spice.read_wrdata(data, stop)


def cycles(offset_ps, vdd):
    wave = simulate(offset_ps)
    time = wave["time"]
    edges = helper.rising_edges(time, wave["v(ref)"], vdd / 2)
    edges = edges[edges > FIRST_EDGE - 0.1e-9][SETTLE_CYCLES:SETTLE_CYCLES + CYCLES + 1]
    if edges.size < CYCLES + 1:
        raise MeasurementError(f"{offset_ps} ps: only {edges.size} reference edges after settling")
    charges = helper.charge_per_cycle(time, wave["i(Vam)"], edges) * 1e15
    raised = helper.raised_per_cycle(time, wave["v(active)"], edges, vdd / 2)
    print(f"{offset_ps:6d} ps: {', '.join(f'{q:.3f}' for q in charges)} fC, active "
          f"{''.join('1' if r else '0' for r in raised)}", file=sys.stderr, flush=True)
    return charges, raised


def leakage():
    wave = simulate(1000, enable=False)
    return helper.mean_current(wave["time"], wave["i(Vam)"], FIRST_EDGE)


def main():
    vdd = spice.corner()["vdd"]
    print(f"sweeping {len(OFFSETS_PS)} offsets of div against ref", file=sys.stderr, flush=True)
    # Sweep the phase error, then measure leakage with en low, one run at a time
    results = [cycles(offset, vdd) for offset in OFFSETS_PS]
    leak = leakage()

    offsets = np.array(OFFSETS_PS, float)
    charges = np.array([np.mean(q) for q, _ in results])
    for offset, charge in zip(OFFSETS_PS, charges):
        label = f"p{offset}" if offset > 0 else f"m{-offset}" if offset < 0 else "0"
        print(f"q_{label}_fc = {charge:.4f}")

    # Find the dead zone on each side
    lead, lag = offsets > 0, offsets < 0
    zero = offsets == 0
    up = helper.dead_zone(offsets[lead | zero], charges[lead | zero], FLOOR_FC)
    down = helper.dead_zone(-offsets[lag | zero], -charges[lag | zero], FLOOR_FC)
    print(f"dead_zone_up_ps = {up:.1f}")
    print(f"dead_zone_dn_ps = {down:.1f}")
    print(f"polarity = {helper.polarity(offsets, charges, FLOOR_FC)}")

    # Compare active with the charge of every cycle
    every_charge = np.concatenate([q for q, _ in results])
    every_raised = np.concatenate([r for _, r in results])
    print(f"active_ok = {int(helper.active_matches(every_charge, every_raised, QUIET_FC, PUMPING_FC))}")
    print(f"leak_off_na = {leak * 1e9:.4f}")
    spice.print_minutes()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError) as error:
        print(f"helper_tb: {error}", file=sys.stderr)
        sys.exit(1)
