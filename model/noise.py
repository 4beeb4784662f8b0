"""Phase noise by source, shaped by the closed loop, and its jitter"""

import math

import numpy as np

from model import loop, ring
from model.parameters import HARMONIC, REF_HZ, ParameterError

BOLTZMANN = 1.380649e-23
BAND_HZ = (10e3, 100e6)

# Half the sampling rate of a 4 GS/s converter
WIDE_BAND_HZ = (10e3, 2e9)

# Slowest fall allowed when a source is carried past its grid: white frequency noise on the
# oscillator side, white phase noise on the reference side
CARRY_EXPONENT = {"oscillator": -2.0, "reference": 0.0}
OUTPUT_HZ = HARMONIC * REF_HZ
STAGES = 3

# Where each source enters the loop
REFERENCE_SIDE = "reference"
OSCILLATOR_SIDE = "oscillator"


def _spectrum(offset_hz, density, what):
    offset = np.asarray(offset_hz, float)
    density = np.broadcast_to(np.asarray(density, float), offset.shape)
    if offset.ndim != 1 or offset.size < 2:
        raise ParameterError(f"{what}: need a list of two or more offset frequencies")
    if not (np.all(np.isfinite(offset)) and np.all(np.isfinite(density))):
        raise ParameterError(f"{what}: nan or inf in the spectrum")
    if np.any(offset <= 0) or np.any(np.diff(offset) <= 0):
        raise ParameterError(f"{what}: offset frequencies must be positive and rise")
    if np.any(density < 0):
        raise ParameterError(f"{what}: a noise density is negative")
    return offset, np.array(density)


def offset_grid(points_per_decade=40, band=BAND_HZ):
    """Log-spaced offsets that cover the band exactly."""
    low, high = band
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(round(decades * points_per_decade)) + 1)


# Oscillator sources, open loop, as one-sided phase densities S_phi (rad^2/Hz)

def node_shaping(offset_hz, omega0, resistance):
    """|V/I_n|^2 of one node of the linearised three-stage ring: R^2/27·(omega0/d_omega)^2."""
    offset = np.atleast_1d(np.asarray(offset_hz, float))
    shaped = np.array([ring.node_shaping(resistance, omega0, 2 * math.pi * each) for each in offset])
    return shaped if np.ndim(offset_hz) else float(shaped[0])


def ring_node_phase_noise(offset_hz, omega0, resistance, node_current_psd, v_rms, stages=STAGES):
    """S_phi of the ring's additive node noise.

    Every stage injects node_current_psd (A^2/Hz, white near omega0) at its own node. The linear
    ring's node noise, doubled for the folding of high-frequency multiplicative noise, is taken over
    the carrier power, and S_phi is twice that single-sideband ratio. resistance, node_current_psd
    and v_rms must all be taken the same way, here differentially.
    """
    offset, _ = _spectrum(offset_hz, 0.0, "ring nodes")
    if not (omega0 > 0 and resistance > 0 and v_rms > 0 and node_current_psd >= 0):
        raise ParameterError("ring nodes: omega0, R and the swing must be positive, the current density not negative")
    sideband = np.array([ring.node_noise(resistance, omega0, 2 * math.pi * each, node_current_psd, stages)
                         for each in offset]) / v_rms ** 2
    return 2 * sideband


def fm_phase_noise(offset_hz, gain, psd):
    """S_phi of a low-frequency source that moves the frequency: gain (rad/s per unit) squared, over omega^2."""
    offset, psd = _spectrum(offset_hz, psd, "frequency modulation")
    if not math.isfinite(gain):
        raise ParameterError("frequency modulation: the gain must be finite")
    return gain ** 2 * psd / (2 * math.pi * offset) ** 2


def filter_resistor_vctrl_psd(params, offset_hz, temp_k):
    """Open-loop vctrl noise (V^2/Hz) of R1's thermal noise, divided by C1 and C2."""
    offset, _ = _spectrum(offset_hz, 0.0, "loop filter")
    r1, c1, c2 = params.r1_ohm, params.c1_f, params.c2_f
    s = 2j * math.pi * offset
    transfer = c1 / (c1 + c2 + s * r1 * c1 * c2)
    return 4 * BOLTZMANN * temp_k * r1 * np.abs(transfer) ** 2


# Reference-side sources, referred to the ring's phase at the detector

def reference_phase_noise(offset_hz, jitter_psd):
    """S_phi at the output carrier from the sampling edge's timing noise (s^2/Hz).

    Timing noise t becomes omega_out·t of ring phase, which is the reference's own phase noise
    multiplied by the harmonic squared.
    """
    offset, jitter_psd = _spectrum(offset_hz, jitter_psd, "reference")
    return (2 * math.pi * OUTPUT_HZ) ** 2 * jitter_psd


def edge_jitter_psd(offset_hz, voltage_psd, slope, ref_hz=REF_HZ, wide_hz=None, wide_psd=None):
    """Timing-noise density (s^2/Hz) of an edge, from a node's voltage noise over its slope.

    Noise below ref_hz/2 passes as it is. The noise from ref_hz/2 up to the end of the wide
    spectrum is sampled once a period by the edge and folds into a white floor.
    """
    offset, voltage_psd = _spectrum(offset_hz, voltage_psd, "edge")
    if not slope > 0:
        raise ParameterError("edge: the slope must be positive")
    floor = 0.0
    if wide_hz is not None:
        wide_hz, wide_psd = _spectrum(wide_hz, wide_psd, "edge, wide band")
        above = wide_hz >= ref_hz / 2
        if np.count_nonzero(above) >= 2:
            floor = np.trapezoid(wide_psd[above], wide_hz[above]) * 2 / ref_hz
    return (voltage_psd + floor) / slope ** 2


def sampler_phase_noise(offset_hz, temp_k, hold_c, slope):
    """S_phi of kT/C on both hold capacitors, sampled once a reference period, through the sine's slope."""
    offset, _ = _spectrum(offset_hz, 0.0, "sampler")
    if not (hold_c > 0 and slope > 0 and temp_k > 0):
        raise ParameterError("sampler: capacitance, slope and temperature must be positive")
    variance = 2 * BOLTZMANN * temp_k / hold_c
    voltage_psd = 2 * variance / REF_HZ
    volts_per_rad = slope / (2 * math.pi * OUTPUT_HZ)
    return np.full(offset.shape, voltage_psd / volts_per_rad ** 2)


def pump_phase_noise(offset_hz, current_psd, duty, detector_gain):
    """S_phi of the pump's output current noise, on for duty of each period, referred to phase by Kpd."""
    offset, current_psd = _spectrum(offset_hz, current_psd, "pump")
    if not (0 < duty <= 1 and detector_gain > 0):
        raise ParameterError("pump: duty must be in (0, 1] and Kpd positive")
    return current_psd * duty / detector_gain ** 2


# Closed loop and jitter

def shaping(params, offset_hz, side):
    """|L/(1+L)|^2 for reference-side sources, |1/(1+L)|^2 for oscillator-side ones."""
    offset, _ = _spectrum(offset_hz, 0.0, "shaping")
    gain = loop.loop_gain_at(params, offset)
    if side == REFERENCE_SIDE:
        return np.abs(gain / (1 + gain)) ** 2
    if side == OSCILLATOR_SIDE:
        return np.abs(1 / (1 + gain)) ** 2
    raise ParameterError(f"unknown side {side!r}")


def integrate(offset_hz, density, band=BAND_HZ):
    """Integral of a density over band, as a power law between neighbouring points.

    A power law is exact for the flat, 1/f and 1/f^2 parts of a phase-noise curve. Points of zero
    density are integrated as straight lines.
    """
    offset, density = _spectrum(offset_hz, density, "integral")
    low, high = band
    if not (offset[0] <= low * (1 + 1e-9) and offset[-1] >= high * (1 - 1e-9)):
        raise ParameterError(f"the spectrum covers {offset[0]:g} to {offset[-1]:g} Hz, not {low:g} to {high:g} Hz")

    # Cut the band out, with its ends on the log-log line
    inside = (offset > low) & (offset < high)
    grid = np.concatenate([[low], offset[inside], [high]])
    positive = density > 0
    logs = np.interp(np.log(grid), np.log(offset), np.log(np.where(positive, density, 1.0)))
    values = np.where(np.interp(grid, offset, positive.astype(float)) == 1.0, np.exp(logs),
                      np.interp(grid, offset, density))

    # Sum each segment's power law
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if s1 <= 0 or s2 <= 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


def jitter_s(offset_hz, phase_psd, carrier_hz=OUTPUT_HZ, band=BAND_HZ):
    """rms jitter (s) from a one-sided phase density integrated over band."""
    return math.sqrt(integrate(offset_hz, phase_psd, band)) / (2 * math.pi * carrier_hz)


def output_noise(params, offset_hz, sources):
    """Each source's S_phi at the output. sources maps a name to (side, open-loop S_phi)."""
    shaped = {}
    for name, (side, density) in sources.items():
        offset, density = _spectrum(offset_hz, density, name)
        shaped[name] = density * shaping(params, offset, side)
    return shaped


def jitter_budget(params, offset_hz, sources, band=BAND_HZ):
    """Jitter of each source and of their sum (key 'total'), in seconds, uncorrelated sources."""
    shaped = output_noise(params, offset_hz, sources)
    budget = {name: jitter_s(offset_hz, density, band=band) for name, density in shaped.items()}
    budget["total"] = math.sqrt(sum(value ** 2 for value in budget.values()))
    return budget, shaped


def carried_grid(offset_hz, top_hz, points_per_decade=40):
    """The offsets with log-spaced points added from the last one up to top_hz."""
    offset, _ = _spectrum(offset_hz, 0.0, "carried grid")
    if top_hz <= offset[-1] * (1 + 1e-9):
        return offset
    decades = math.log10(top_hz / offset[-1])
    above = np.logspace(math.log10(offset[-1]), math.log10(top_hz), max(2, int(math.ceil(decades * points_per_decade)) + 1))
    return np.concatenate([offset, above[1:]])


def carry_above(offset_hz, density, side, grid_hz):
    """A source's open-loop S_phi on grid_hz, carried past the top of its own offsets.

    Past the top the source follows the power law of its last segment, but falls at least as
    fast as white frequency noise (oscillator side) or white phase noise (reference side). The
    ring's node noise falls exactly as 1/f^2, which is the node-noise formula R^2/27·(omega0/d_omega)^2.
    """
    offset, density = _spectrum(offset_hz, density, "carried source")
    grid, _ = _spectrum(grid_hz, 0.0, "carried grid")
    if side not in CARRY_EXPONENT:
        raise ParameterError(f"unknown side {side!r}")
    if grid[0] < offset[0] * (1 - 1e-9):
        raise ParameterError(f"the grid starts at {grid[0]:g} Hz, below the source's first offset {offset[0]:g} Hz")
    carried = np.interp(grid, offset, density)

    # Follow the last segment's power law, no slower than the side allows
    above = grid > offset[-1]
    if np.any(above):
        if density[-1] <= 0:
            carried[above] = 0.0
        else:
            exponent = CARRY_EXPONENT[side]
            if density[-2] > 0:
                exponent = min(exponent, math.log(density[-1] / density[-2]) / math.log(offset[-1] / offset[-2]))
            carried[above] = density[-1] * (grid[above] / offset[-1]) ** exponent
    return carried


def wide_jitter_budget(params, offset_hz, sources, band=WIDE_BAND_HZ):
    """jitter_budget() over a band whose top may lie past the sources' offsets, each source carried by carry_above()."""
    grid = carried_grid(offset_hz, band[1])
    carried = {name: (side, carry_above(offset_hz, density, side, grid)) for name, (side, density) in sources.items()}
    budget, shaped = jitter_budget(params, grid, carried, band)
    return budget, shaped, grid


def jitter_snr_db(jitter, input_hz):
    """SNR (dB) that a sampling clock's rms jitter (s) allows for a full-scale sine at input_hz."""
    if not (math.isfinite(jitter) and jitter > 0 and math.isfinite(input_hz) and input_hz > 0):
        raise ParameterError(f"the jitter ({jitter!r} s) and the input ({input_hz!r} Hz) must be positive")
    return -20 * math.log10(2 * math.pi * input_hz * jitter)


def dbc_per_hz(phase_psd):
    """Single-sideband phase noise L = S_phi/2 in dBc/Hz."""
    return 10 * np.log10(np.maximum(np.asarray(phase_psd, float) / 2, 1e-30))
