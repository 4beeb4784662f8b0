"""Linearised three-stage ring"""

import math

from crissa import oscillator as osc
from crissa import spice

STAGES = 3
OSCILLATION_GAIN = 2.0
FOLDING = 2.0


class RingModelError(ValueError):
    pass


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise RingModelError(f"{name} must be a positive number, not {value!r}")


def _offset(offset):
    if not (isinstance(offset, (int, float)) and math.isfinite(offset) and offset != 0):
        raise RingModelError(f"an offset from the carrier must be a number other than 0, not {offset!r}")
    return abs(offset)


# Linear model of Razavi's study, section V

def natural_frequency(r, c):
    """omega0 = sqrt(3)/(R·C), where every stage turns the phase by 120 degrees."""
    _positive(r=r, c=c)
    return math.sqrt(3) / (r * c)


def node_capacitance(omega0, r):
    """C = sqrt(3)/(omega0·R), the capacitance that puts the linear ring at omega0."""
    _positive(omega0=omega0, r=r)
    return math.sqrt(3) / (omega0 * r)


def resistance(omega0, c):
    """R = sqrt(3)/(omega0·C), the resistance that puts the linear ring at omega0."""
    _positive(omega0=omega0, c=c)
    return math.sqrt(3) / (omega0 * c)


def stage_gain(omega, r, c, gm):
    """-Gm·R/(1 + j·omega·R·C), one inverting stage."""
    _positive(r=r, c=c, gm=gm)
    return -gm * r / (1 + 1j * omega * r * c)


def open_loop(omega, omega0):
    """H(j·omega) = -8/(1 + j·sqrt(3)·omega/omega0)^3, three stages at Gm·R = 2 (equation 13).

    This is the product of the three inverting stages' gains, so it is exactly 1 at omega0.
    """
    _positive(omega0=omega0)
    return -OSCILLATION_GAIN ** STAGES / (1 + 1j * math.sqrt(3) * omega / omega0) ** STAGES


def node_response(omega, r, omega0):
    """V1/In1 of the linear ring at omega, for a current into node 1.

    Node 1 sees its own load Z and the loop gain A^3 of the three stages, so V1 = Z·In1/(1 - A^3).
    """
    c = node_capacitance(omega0, r)
    load = r / (1 + 1j * omega * r * c)
    loop = stage_gain(omega, r, c, OSCILLATION_GAIN / r) ** STAGES
    if abs(1 - loop) < 1e-9:
        raise RingModelError("the linear ring has no finite response at omega0 itself")
    return load / (1 - loop)


def node_shaping(r, omega0, offset):
    """|V1/In1|^2 = R^2/27·(omega0/d_omega)^2 at omega0 + d_omega (equation 14)."""
    _positive(r=r, omega0=omega0)
    return r ** 2 / 27 * (omega0 / _offset(offset)) ** 2


def tone_sideband(r, omega0, offset, current):
    """Amplitude of node 1's sideband at omega0 + d_omega for a current tone of that amplitude there."""
    _positive(current=current)
    return current * math.sqrt(node_shaping(r, omega0, offset))


def node_noise(r, omega0, offset, current_psd, nodes=STAGES):
    """One-sided voltage density near the carrier from equal noise currents on the ring's nodes.

    Each node's density is shaped by equation (14). The three nodes add (equation 15), and the
    folding of the components below and above the carrier doubles the total (section VI-B).
    """
    if not (math.isfinite(current_psd) and current_psd >= 0):
        raise RingModelError(f"current density {current_psd!r} must be a number, not negative")
    if nodes not in (1, 2, 3):
        raise RingModelError(f"a three-stage ring has 1 to 3 noisy nodes, not {nodes!r}")
    return FOLDING * nodes * node_shaping(r, omega0, offset) * current_psd


def fm_sideband(k, current, offset):
    """Sideband of a tail-current tone against the carrier, K·I_m/(2·omega_m) (equation 19)."""
    if not (isinstance(k, (int, float)) and math.isfinite(k)):
        raise RingModelError(f"K must be a number, not {k!r}")
    _positive(current=current)
    return abs(k) * current / (2 * _offset(offset))


def fm_noise(k, current_psd, offset):
    """Each sideband's density against the carrier for a tail-current density, (K/omega_m)^2/4·S_I (equation 20)."""
    if not (math.isfinite(current_psd) and current_psd >= 0):
        raise RingModelError(f"current density {current_psd!r} must be a number, not negative")
    return fm_sideband(k, 1.0, offset) ** 2 * current_psd


# Parameters from ngspice at the signoff corner

def _control_free(deck):
    return deck[:deck.index(".control")]


def zero_crossing(band, vctrl):
    """DC point of the ring with its loads, balanced, which is every stage's zero crossing."""
    deck = _control_free(osc.ring_deck(band, vctrl, 1e-9, "unused.txt"))
    deck += """.control
set num_threads=1
op
let common_mode = v(p1)
let imbalance = v(p1) - v(n1)
let bias_signal = v(xring.vbs)
let bias_cross = v(xring.vbx)
print common_mode imbalance bias_signal bias_cross
.endc
.end
"""
    name = f"ring_point_b{band:02d}"
    values = spice.values(spice.run(deck, name))
    missing = {"common_mode", "imbalance", "bias_signal", "bias_cross"} - set(values)
    if missing:
        raise RingModelError(f"{name}: the operating point did not print {', '.join(sorted(missing))}")
    if abs(values["imbalance"]) > 1e-3:
        raise RingModelError(f"{name}: phase 1 is {values['imbalance'] * 1e3:.2f} mV off balance")
    return values


def _stage_deck(band, point, excitation):
    levels = "\n".join(f"Vb{4 - index} band{4 - index} 0 {{{bit}*vdd}}"
                       for index, bit in enumerate(osc.band_bits(band)))
    return f"""* One ring stage at the ring's zero crossing
{spice.includes()}.options method=trap

Vdd vdd 0 {{vdd}}
Vbs vbs 0 {point['bias_signal']:.9g}
Vbx vbx 0 {point['bias_cross']:.9g}
{levels}
{excitation}
Xstage vdd 0 ip in op on vbs vbx band4 band3 band2 band1 band0 ring_stage
* next stage's gates, as in the ring
Xnext vdd 0 op on nop non vbs vbx band4 band3 band2 band1 band0 ring_stage
Cw_op op 0 {{cwire}}
Cw_on on 0 {{cwire}}

.control
set num_threads=1
ac lin 1 1meg 1meg
let response = mag(v(op) - v(on))
print response
op
let output_level = v(op) - {point['common_mode']:.9g}
print output_level
.endc
.end
"""


def stage_parameters(band, vctrl):
    """R, Gm and Gm·R of a stage at the zero crossing, from AC runs of one stage held there.

    R is the resistance of one node with the inputs held, which includes the cross-coupled pair's
    negative conductance and the pairs' output conductance. Gm is the small-signal gain over R.
    """
    point = zero_crossing(band, vctrl)
    cm = point["common_mode"]
    held = f"Vip ip 0 dc {cm:.9g}\nVin in 0 dc {cm:.9g}"
    driven = f"Vip ip 0 dc {cm:.9g} ac 0.5\nVin in 0 dc {cm:.9g} ac 0.5 180"
    injected = "Iop 0 op dc 0 ac 1\nIon 0 on dc 0 ac 1 180"
    figures = {}
    for name, excitation in (("resistance", f"{held}\n{injected}"), ("gain", driven)):
        run = f"ring_stage_{name}_b{band:02d}"
        values = spice.values(spice.run(_stage_deck(band, point, excitation), run))
        if "response" not in values or "output_level" not in values:
            raise RingModelError(f"{run}: the AC run did not print its response")
        if abs(values["output_level"]) > 5e-3:
            raise RingModelError(f"{run}: the held stage sits {values['output_level'] * 1e3:.1f} mV "
                                 "away from the ring's zero crossing")
        figures[name] = values["response"]
    return {**stage_figures(figures["resistance"], figures["gain"]), "common_mode": cm}


def stage_figures(resistance_response, gain_response):
    """R, Gm and Gm·R from the held stage's AC responses.

    resistance_response is |v(op) - v(on)| for 1 A into op and out of on, which is 2·R.
    gain_response is |v(op) - v(on)| for 1 V between the inputs, which is Gm·R.
    """
    _positive(resistance_response=resistance_response, gain_response=gain_response)
    r = resistance_response / 2
    return {"r": r, "gm": gain_response / r, "gm_r": gain_response}


def sensitivity(frequency_low, frequency_high, step):
    """K in rad/s per A from the frequencies with the current step below and above its value."""
    _positive(frequency_low=frequency_low, frequency_high=frequency_high, step=step)
    return 2 * math.pi * (frequency_high - frequency_low) / (2 * step)


def capacitance_from_load(frequency, loaded_frequency, added):
    """Node capacitance from the ring's frequency before and after adding a known capacitance on every node.

    The ring's frequency goes as 1/C near its operating point, so C = added·f1/(f0 - f1).
    """
    _positive(frequency=frequency, loaded_frequency=loaded_frequency, added=added)
    if not loaded_frequency < frequency:
        raise RingModelError(f"{added * 1e15:g} fF more on every node did not slow the ring "
                             f"({frequency / 1e9:.4f} to {loaded_frequency / 1e9:.4f} GHz)")
    return added * loaded_frequency / (frequency - loaded_frequency)


def node_capacitance_measured(band, vctrl, guess_hz, added=2e-15, run=osc.SEARCH):
    """C of the linear ring from two runs of the ring with its loads, the second with added on all six nodes.

    The capacitance is the ring's large-signal one, and it sets the shaping near the carrier,
    because equation (14) with omega0 = sqrt(3)/(R·C) is 1/(3·C·d_omega)^2 whatever R is.
    """
    _positive(added=added)
    deck = osc.ring_deck(band, vctrl, 1e-9, "unused.txt")
    frequencies = []
    for value in (0.0, added):
        extra = "".join(f"Cadd_{node} {node} 0 {value:.6g}\n" for node in ("p1", "n1", "p2", "n2", "p3", "n3"))
        name = f"ring_load_b{band:02d}_{round(value * 1e18):d}a"
        frequencies.append(_ring_run(deck, f"* known load on every phase\n{extra}", name, run, 0.97 * guess_hz))
    return capacitance_from_load(frequencies[0], frequencies[1], added), frequencies[0]


def tail_gain(band, vctrl, guess_hz, step=10e-6, stage=1, run=osc.SEARCH):
    """K = d(omega)/d(I_SS) of one stage's signal tail, from runs with the tail current moved by ±step.

    The current is drawn from the stage's tail node, so it passes through the signal pair.
    """
    _positive(step=step)
    frequencies = []
    for sign in (-1, 1):
        deck = osc.ring_deck(band, vctrl, 1e-9, "unused.txt")
        draw = f"Idraw xring.x{stage}.ts 0 dc {sign * step:.6g}\n"
        name = f"ring_tail_b{band:02d}_{'up' if sign > 0 else 'down'}"
        frequencies.append(_ring_run(deck, draw, name, run, 0.97 * guess_hz))
    return sensitivity(frequencies[0], frequencies[1], step)


def _ring_run(deck, extra, name, run, guess):
    stop = run.stop(guess)
    deck = _control_free(deck) + extra + f""".control
set num_threads=1
{spice.SOLVER}
tran 0.5p {stop:.4e} 0 {run.max_step(guess):.3e}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(p1) v(n1)
.endc
.end
"""
    spice.run(deck, name)
    data = spice.read_wrdata(spice.folder() / f"{name}.txt", stop=stop)
    frequency, _, _ = osc.cycle_frequency(data["time"], data["v(p1)"] - data["v(n1)"], run.settle,
                                          run.cycles, run.skip)
    return frequency

