"""Impulse sensitivity function of the ring"""

import math

import numpy as np
from scipy.interpolate import CubicSpline

from crissa.measure import MeasurementError, crossings

# Fine grid for the averages over one cycle
CYCLE_POINTS = 3600


class IsfError(ValueError):
    pass


def _flat(values, what, size=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise IsfError(f"{what}: not a list of numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise IsfError(f"{what}: needs a flat, non-empty list of numbers")
    if size is not None and array.size != size:
        raise IsfError(f"{what}: {array.size} values where {size} are needed")
    if not np.all(np.isfinite(array)):
        raise IsfError(f"{what}: holds nan or inf")
    return array


# Phase shift of each kick

def kick_shifts(time, signal, kicks, period_guess, start, skip=2.0, window=5.0, guard=0.05):
    """Phase (rad) at which each kick lands and the phase shift (rad) that it leaves.

    The zero crossings of signal are counted in half cycles m. Around each kick, the settled
    rising crossings within window cycles before it get one line t(m) and those after it another,
    and so do the falling crossings. The crossings within skip cycles after a kick are left out
    while the ring's amplitude recovers, and so are those within guard cycles before it, which the
    pulse may already have moved. Both lines are read at the first crossing after the kick,
    and their difference D is the kick's lasting shift, the mean over both edges. A kick that
    advances the ring moves its crossings earlier, so its phase shift is -2π·D/T, with T the local
    free-running period of the line before it. A kick's phase is counted from the last rising
    crossing before it.

    Local lines follow the slow settling of the period over a long run, which a single line
    through every crossing misses by tens of fs.
    """
    time = _flat(time, "time")
    signal = _flat(signal, "signal", time.size)
    kicks = _flat(kicks, "kick times")
    if not (period_guess > 0 and math.isfinite(period_guess)):
        raise IsfError(f"the period guess must be positive, not {period_guess!r}")
    if np.any(np.diff(kicks) <= skip * period_guess):
        raise IsfError(f"kicks must rise and lie more than {skip:g} cycles apart")
    if kicks[0] <= start or kicks[-1] >= time[-1]:
        raise IsfError("every kick must lie between the start and the end of the record")
    try:
        rising = crossings(time, signal, 0.0, "rise")
        falling = crossings(time, signal, 0.0, "fall")
    except MeasurementError as error:
        raise IsfError(str(error)) from None

    # Count every crossing after start in half cycles and check that the edges alternate
    edges = np.concatenate([rising, falling])
    falls = np.concatenate([np.zeros(rising.size, bool), np.ones(falling.size, bool)])
    order = np.argsort(edges)
    edges, falls = edges[order], falls[order]
    keep = edges > start
    edges, falls = edges[keep], falls[keep]
    if edges.size < 8 or np.any(np.diff(falls.astype(int)) == 0):
        raise IsfError("the signal's zero crossings after the start do not alternate between rising and falling")
    half = np.arange(edges.size, dtype=float)
    bounds = np.concatenate([[start], kicks, [np.inf]])

    phases, shifts, periods, residuals = [], [], [], []
    for number, kick in enumerate(kicks):
        steps, slopes = [], {}
        for edge in (False, True):
            chosen = falls == edge
            before = chosen & (edges > max(bounds[number] + skip * period_guess * (number > 0),
                                           kick - window * period_guess)) & (edges < kick - guard * period_guess)
            after = chosen & (edges > kick + skip * period_guess) & (edges < min(
                bounds[number + 2], kick + (skip + window) * period_guess))
            if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
                raise IsfError(f"kick {number} at {kick:.4g} s has {np.count_nonzero(before)} settled crossings of "
                               f"one edge before it and {np.count_nonzero(after)} after it, two of each needed")
            first = half[chosen & (edges > kick)][0]
            lines = [np.polyfit(half[group], edges[group], 1) for group in (before, after)]
            for line, group in zip(lines, (before, after)):
                residuals.extend(edges[group] - np.polyval(line, half[group]))
            steps.append(np.polyval(lines[1], first) - np.polyval(lines[0], first))
            slopes[edge] = lines[0][0]

        # Local period and phase of each kick
        period = 2 * slopes[False]
        previous = rising[rising < kick]
        if previous.size == 0:
            raise IsfError(f"no rising crossing before the kick at {kick:.4g} s")
        phases.append((2 * math.pi * (kick - previous[-1]) / period) % (2 * math.pi))
        shifts.append(-2 * math.pi * np.mean(steps) / period)
        periods.append(period)
    return {
        "phase": np.array(phases),
        "shift": np.array(shifts),
        "period": float(np.mean(periods)),
        "period_spread": float(np.ptp(periods)),
        "residual_rms": float(np.sqrt(np.mean(np.square(residuals)))),
    }


# Functions of the phase over one cycle

def on_cycle(phases, values, points=CYCLE_POINTS):
    """A function sampled at phases (rad), taken onto an even grid over one cycle by a periodic cubic
    spline through the samples."""
    phases = _flat(phases, "phases") % (2 * math.pi)
    values = _flat(values, "values", phases.size)
    if phases.size < 3:
        raise IsfError("a function over the cycle needs three samples or more")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise IsfError("two samples share one phase")
    grid = np.arange(points) * 2 * math.pi / points
    spline = CubicSpline(np.append(phases, phases[0] + 2 * math.pi), np.append(values, values[0]),
                         bc_type="periodic")
    return grid, spline(np.where(grid < phases[0], grid + 2 * math.pi, grid))


def cycle_rms(phases, values):
    """rms over one cycle of a sampled function."""
    _, taken = on_cycle(phases, values)
    return float(np.sqrt(np.mean(taken ** 2)))


def cycle_mean(phases, values):
    """Mean over one cycle of a sampled function (the ISF's c0/2)."""
    _, taken = on_cycle(phases, values)
    return float(np.mean(taken))


def shifted(phases, by):
    """Phases of the same samples on a node whose waveform lags by `by` radians."""
    return (_flat(phases, "phases") + by) % (2 * math.pi)


# Phase noise, Hajimiri and Lee, section IV

def node_rate(isf_phases, isf_per_charge, noise_phases, noise_psd):
    """(1/2π)·∫ (Γ(x)/q_max)²·S_i(x) dx in rad²/s for one node.

    isf_per_charge is Γ/q_max (rad/C) and noise_psd the one-sided density of the noise current
    into the node (A²/Hz), white near the carrier, at its own phases. The product is the
    effective ISF of a cyclostationary source, Γ·α, squared and scaled by the peak density.
    """
    _, gamma = on_cycle(isf_phases, isf_per_charge)
    _, density = on_cycle(noise_phases, noise_psd)
    if np.any(density < 0):
        raise IsfError("a noise density is negative")
    return float(np.mean(gamma ** 2 * density))


def pair_rate(isf_a, isf_b, noise_phases, psd_a, psd_b, psd_difference):
    """As node_rate for a stage's two outputs together, with the correlation of their noise currents.

    isf_a and isf_b are (phases, Γ/q_max) of each output. psd_difference is the density of i_a - i_b,
    which gives the cross term Re S_ab = (S_aa + S_bb - S_(a-b))/2.
    """
    _, gamma_a = on_cycle(*isf_a)
    _, gamma_b = on_cycle(*isf_b)
    _, s_a = on_cycle(noise_phases, psd_a)
    _, s_b = on_cycle(noise_phases, psd_b)
    _, s_d = on_cycle(noise_phases, psd_difference)
    cross = (s_a + s_b - s_d) / 2
    return float(np.mean(gamma_a ** 2 * s_a + gamma_b ** 2 * s_b + 2 * gamma_a * gamma_b * cross))


def phase_density(offset_hz, rate):
    """One-sided S_φ = rate/(2πf)² (rad²/Hz) of the phase's random walk.

    The excess phase is φ(t) = (1/q_max)·∫ Γ(ω0τ)·i(τ) dτ, so white current noise of one-sided
    density S_i makes φ walk with variance (Γ_rms/q_max)²·(S_i/2)·t. The single-sideband noise is
    then L = S_φ/2 = (Γ_rms/q_max)²·S_i/(2·Δω²), which is the paper's equation in Γ_rms.
    """
    offset = _flat(offset_hz, "offsets")
    if np.any(offset <= 0):
        raise IsfError("offsets must be positive")
    if not (rate >= 0 and math.isfinite(rate)):
        raise IsfError(f"the phase's diffusion rate must be a number, not negative, not {rate!r}")
    return rate / (2 * math.pi * offset) ** 2


def ssb_dbc(phase_psd):
    """L = S_φ/2 in dBc/Hz."""
    return 10 * np.log10(np.asarray(phase_psd, float) / 2)
