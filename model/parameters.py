"""Block figures that the model and its plant are built from"""

import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

BANDS = 32
REF_HZ = 250e6
HARMONIC = 16
RING_PERIOD = 1 / (HARMONIC * REF_HZ)

# The detector's transfer needs this many points over the ring's cycle, with no gap wider than an
# eighth of the cycle, wrap included
TRANSFER_POINTS = 12
TRANSFER_GAP = RING_PERIOD / 8


class ParameterError(ValueError):
    pass


def check_transfer(error_s, held_v):
    """Fail unless the points make one ring cycle of held voltage, rising through zero at zero error.

    A transfer turned over or moved by half a cycle falls through zero there, so it fails.
    """
    error = np.asarray(error_s, float)
    held = np.asarray(held_v, float)
    if error.ndim != 1 or error.shape != held.shape or error.size < TRANSFER_POINTS:
        raise ParameterError(f"the detector's transfer needs {TRANSFER_POINTS} or more pairs of error and held voltage")
    if not (np.all(np.isfinite(error)) and np.all(np.isfinite(held))):
        raise ParameterError("the detector's transfer holds nan or inf")
    if np.any(np.diff(error) <= 0) or error[0] < -RING_PERIOD / 2 or error[-1] >= RING_PERIOD / 2:
        raise ParameterError("the transfer's errors must rise within one ring cycle about zero")

    # Check the spacing, wrap included
    gaps = np.append(np.diff(error), error[0] + RING_PERIOD - error[-1])
    if gaps.max() > TRANSFER_GAP:
        raise ParameterError(f"the transfer leaves a gap of {gaps.max() * 1e12:.1f} ps, more than "
                             f"{TRANSFER_GAP * 1e12:.1f} ps")

    # Check the zero and its direction
    peak = np.max(np.abs(held))
    around = np.interp([-TRANSFER_GAP / 4, 0.0, TRANSFER_GAP / 4], error, held, period=RING_PERIOD)
    if not peak > 0 or abs(around[1]) > 0.02 * peak:
        raise ParameterError(f"the transfer holds {around[1] * 1e3:.1f} mV at zero error, not zero")
    if not around[2] > around[0]:
        raise ParameterError("the transfer falls through zero at zero error, so it is turned over or half a cycle off")
    rising = (held < 0) & (np.roll(held, -1) >= 0)
    if np.count_nonzero(rising) != 1:
        raise ParameterError(f"the transfer rises through zero {np.count_nonzero(rising)} times in a cycle, not once")


def check_reach(held_v, curve_v):
    """Fail when a held voltage of the transfer lies past either end of the pump curve."""
    held, curve = np.asarray(held_v, float), np.asarray(curve_v, float)
    if held.size == 0 or curve.size == 0:
        raise ParameterError("the transfer or the pump curve is empty")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(curve))):
        raise ParameterError("the transfer or the pump curve holds nan or inf")
    if held.min() < curve.min() or held.max() > curve.max():
        raise ParameterError(f"the transfer holds {held.min() * 1e3:.1f} to {held.max() * 1e3:.1f} mV, past the pump "
                             f"curve's {curve.min() * 1e3:.1f} to {curve.max() * 1e3:.1f} mV")


@dataclass
class Parameters:
    """One corner's block figures, each measured in ngspice by the bench that uses them.

    Signs follow the circuit. A positive phase error means ring phase 1's rising differential
    zero crossing comes before the sampling edge. A positive held voltage v(hp)-v(hn) draws
    charge from vctrl, and a higher vctrl raises the frequency.
    """

    corner: str
    vdd: float

    # band table, indexed by the band[4:0] pin value, band 0 the fastest
    vctrl_points: list            # V, the control voltages of the table's columns, rising
    band_table_hz: list           # [band][point] ring frequency in Hz

    # ring, linearised as in Razavi's study
    ring_r_ohm: float             # load resistance of a stage
    ring_c_f: float               # node capacitance of a stage
    ring_gm_s: float              # transconductance of a signal pair at the zero crossing
    ring_k_rad_per_s_per_a: float  # K = d(omega)/d(I_SS) of one stage's tail
    kvco_hz_per_v: float          # at the preset band, at the lock point

    # sampling detector and its pump
    sampler_slope_v_per_s: float  # differential slope at the hold capacitors at the zero crossing
    pump_curve_v: list            # held differential voltage, rising
    pump_curve_c: list            # charge into vctrl per reference cycle at each held voltage
    pulse_delay_s: float          # sampling edge to the middle of the pump pulse
    # phase_ok is high for held voltages inside (low, high), the model's sine at the window's edges in time
    window_low_v: float
    window_high_v: float

    # loop filter: C2 on vctrl, R1 in series with C1 from vctrl to ground
    r1_ohm: float
    c1_f: float
    c2_f: float

    # helper loop
    helper_current_a: float       # pump current while the dead-zone pump passes a pulse
    dead_zone_up_s: float         # reference leading the divided clock
    dead_zone_dn_s: float         # reference lagging
    helper_polarity: int          # +1 when charge flows into vctrl with the reference leading
    divider_limit_hz: float       # highest ring frequency that the divider counts correctly

    # noise, as one-sided spectral densities at the named node, from stage .noise
    noise: dict = field(default_factory=dict)
    sources: dict = field(default_factory=dict)   # figure name -> the ngspice run that gave it

    # ring, the cross-coupled tail's K, which lowers the frequency as it rises
    ring_k_cross_rad_per_s_per_a: float = 0.0

    # sampling loop in the whole transistor deck, from the loop bench
    ring_offset_hz: float = 0.0   # ring at the preset vctrl with the pump off, less 4.0 GHz
    detector_lag_s: float = 0.0   # held voltage lags ring phase 1 by this (switch, buffer, feedthrough)

    # held voltage over one whole ring cycle at 4.0 GHz, the phase error rising from -RING_PERIOD/2
    # and counted from the held voltage's rising zero; empty for the sampled sine (S/omega0)·sin(phi)
    transfer_error_s: list = field(default_factory=list)
    transfer_held_v: list = field(default_factory=list)

    # helper loop, the ring's phase error at the sampler when div_clk's rise meets ref_clk_pfd's at the
    # PFD (the centre offset); files written before the model bench measured it load with 0
    helper_centre_s: float = 0.0

    def __post_init__(self):
        table = self.band_table_hz
        if len(table) != BANDS or any(len(row) != len(self.vctrl_points) for row in table):
            raise ParameterError(f"the band table needs {BANDS} rows of {len(self.vctrl_points)} frequencies")
        if list(self.vctrl_points) != sorted(self.vctrl_points):
            raise ParameterError("the band table's control voltages must rise")
        if len(self.pump_curve_v) != len(self.pump_curve_c) or len(self.pump_curve_v) < 3:
            raise ParameterError("the pump curve needs three or more points of voltage and charge")
        if self.helper_polarity not in (-1, 1):
            raise ParameterError("the helper's polarity must be +1 or -1")
        for name in ("ring_r_ohm", "ring_c_f", "r1_ohm", "c1_f", "c2_f", "sampler_slope_v_per_s",
                     "divider_limit_hz", "helper_current_a"):
            if not getattr(self, name) > 0:
                raise ParameterError(f"{name} must be positive, not {getattr(self, name)!r}")
        for name in ("ring_offset_hz", "detector_lag_s"):
            if not math.isfinite(getattr(self, name)):
                raise ParameterError(f"{name} must be a finite number, not {getattr(self, name)!r}")
        if not (isinstance(self.helper_centre_s, (int, float)) and abs(self.helper_centre_s) <= RING_PERIOD / 2):
            raise ParameterError(f"helper_centre_s must lie within half a ring period, not {self.helper_centre_s!r}")
        if self.transfer_error_s or self.transfer_held_v:
            check_transfer(self.transfer_error_s, self.transfer_held_v)
            check_reach(self.transfer_held_v, self.pump_curve_v)

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ParameterError(f"{path}: {error}") from None
        names = {item.name for item in fields(cls)}
        if not isinstance(data, dict) or set(data) - names:
            raise ParameterError(f"{path}: unknown or missing fields")
        try:
            return cls(**data)
        except TypeError as error:
            raise ParameterError(f"{path}: {error}") from None
