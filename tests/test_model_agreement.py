"""Terms of the sampling loop that the loop bench measures for the model"""

import importlib.util
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from crissa import pump
from crissa.measure import MeasurementError
from model import sampling
from model.parameters import ParameterError, Parameters

CASE = Path(__file__).parent / "cases" / "model" / "typical_budget.json"
RING_HZ = 4e9
STEP = 1e-12


def loop_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", Path(__file__).parents[1] / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def figures(lag=0.0, offset=0.0, zero_v=0.0):
    """A detector with a straight pump curve through zero_v, 10 mV/ps at the hold capacitors."""
    held = np.linspace(-0.3, 0.3, 13)
    return SimpleNamespace(sampler_slope_v_per_s=1e10, pump_curve_v=list(held),
                           pump_curve_c=list(-5e-15 * (held - zero_v)), detector_lag_s=lag, ring_offset_hz=offset,
                           kvco_hz_per_v=1.9e9, r1_ohm=10e3, c1_f=10e-12, c2_f=0.25e-12, pulse_delay_s=1.09e-9)


# Held voltage with the detector's lag

def test_held_voltage_is_zero_at_the_lag():
    print("held voltage at and around a 6 ps lag")
    params = figures(lag=6e-12)
    assert sampling.held_voltage(params, 6e-12, RING_HZ) == pytest.approx(0.0, abs=1e-12)
    assert sampling.held_voltage(params, 7e-12, RING_HZ) == pytest.approx(0.01, rel=1e-3)
    assert sampling.held_voltage(params, 5e-12, RING_HZ) == pytest.approx(-0.01, rel=1e-3)


def test_held_voltage_without_lag_is_the_sampled_sine():
    params = figures()
    omega = 2 * math.pi * RING_HZ
    assert sampling.held_voltage(params, 40e-12, RING_HZ) == pytest.approx(1e10 / omega * math.sin(omega * 40e-12))


# Lag from the zero-charge phase

def test_lag_from_the_zero_charge_phase():
    print("lag of a detector whose pump has its own zero at 10 mV")
    params = figures(zero_v=0.01)
    # 7 ps early at no charge, of which 1 ps is the pump's own zero
    lag = sampling.detector_lag(params, -7e-12)
    assert lag == pytest.approx(6e-12, rel=1e-6)
    params.detector_lag_s = lag
    assert sampling.pump_charge(params, sampling.held_voltage(params, 7e-12, RING_HZ)) == pytest.approx(0, abs=1e-19)


def test_lag_follows_the_sign_of_the_zero_charge_phase():
    assert sampling.detector_lag(figures(), -5e-12) == pytest.approx(5e-12)
    assert sampling.detector_lag(figures(), 3e-12) == pytest.approx(-3e-12)


@pytest.mark.parametrize("zero_charge, curve", [
    (float("nan"), None),
    (130e-12, None),
    (-6e-12, ([-0.3, 0.0, 0.3], [1e-15, 2e-15, 3e-15])),
    (-6e-12, ([-0.3, 0.0, 0.3], [1e-15, float("nan"), -1e-15])),
    (-6e-12, ([-0.3, 0.0, 0.3], [1e-15, -1e-15])),
    (-6e-12, ([0.3, 0.0, -0.3], [-1e-15, 0.5e-15, 1e-15])),
    (-6e-12, ([-0.3, -0.1, 0.1, 0.3], [1e-15, -1e-15, 1e-15, -1e-15])),
])
def test_lag_from_a_garbled_input_fails(zero_charge, curve):
    params = figures()
    if curve:
        params.pump_curve_v, params.pump_curve_c = curve
    with pytest.raises(ParameterError):
        sampling.detector_lag(params, zero_charge)


# Ring offset at the preset vctrl

@pytest.mark.parametrize("offset", [-2.5e6, 2.5e6])
def test_ring_offset_drifts_the_open_loop(offset):
    print(f"open loop with the ring {offset / 1e6:+.1f} MHz from 4 GHz")
    loop = sampling.SamplingLoop(figures(offset=offset), 0.35, 10e-12)
    first = loop.cycle(pump_on=False)
    second = loop.cycle(pump_on=False)
    # A slow ring falls behind the reference by offset / f0 of a reference period each cycle
    drift = 4e-9 - 16 / (RING_HZ + offset)
    assert first == pytest.approx(10e-12 + drift, rel=1e-6)
    assert second - first == pytest.approx(drift, rel=1e-6)
    assert math.copysign(1, drift) == math.copysign(1, offset)


def test_parameters_default_to_no_lag_and_no_offset():
    params = Parameters.load(CASE)
    assert params.detector_lag_s == 0.0
    assert params.ring_offset_hz == 0.0


@pytest.mark.parametrize("name", ["detector_lag_s", "ring_offset_hz"])
def test_parameters_with_a_nan_term_fail(name):
    params = Parameters.load(CASE)
    values = {item: getattr(params, item) for item in params.__dataclass_fields__}
    values[name] = float("nan")
    with pytest.raises(ParameterError):
        Parameters(**values)


# Crossing and charge of a zero-charge sine run

def sine_run(crossing, charge=1e-15, stop=8.1e-9, edges=(0.05e-9, 4.05e-9, 8.05e-9)):
    """Clock edges every 4 ns, a 4 GHz ring rising through zero crossing (s) after the second edge,
    and one pump pulse of the given charge after that edge."""
    time = np.arange(0.0, stop, STEP)
    corners = [(0.0, 0.0)]
    for edge in edges:
        corners += [(edge - 30e-12, 0.0), (edge + 30e-12, 0.7), (edge + 2e-9, 0.7), (edge + 2.06e-9, 0.0)]
    clock = np.interp(time, *zip(*corners))
    ring = 0.1 * np.sin(2 * math.pi * RING_HZ * (time - edges[1] - crossing))
    current = np.where((time >= 5.1e-9) & (time < 7.0e-9), charge / 1.9e-9, 0.0)
    return {"time": time, "clock": clock, "vp": 0.5 + ring / 2, "vn": 0.5 - ring / 2, "pump": current}


@pytest.mark.parametrize("crossing", [-6e-12, 9e-12])
def test_crossing_and_charge_of_a_sine_run(crossing):
    print(f"sine crossing {crossing * 1e12:+.0f} ps from the measured edge")
    offset, charge = pump.offset_and_charge(sine_run(crossing, charge=-0.8e-15), 0.7)
    assert offset == pytest.approx(crossing, abs=0.05e-12)
    assert charge == pytest.approx(-0.8e-15, rel=2e-3)


def test_sine_run_without_a_measured_cycle_fails():
    with pytest.raises(MeasurementError):
        pump.offset_and_charge(sine_run(-6e-12, stop=7.5e-9, edges=(0.05e-9, 4.05e-9)), 0.7)


def test_sine_run_with_nan_fails():
    waves = sine_run(-6e-12)
    waves["vp"][3000] = float("nan")
    with pytest.raises(MeasurementError):
        pump.offset_and_charge(waves, 0.7)


# Ring frequency before the loop closes

def loop_waves(ring_hz, stop=12e-9):
    time = np.arange(0.0, stop, 4e-12)
    clock = np.where((time % 4e-9) >= 3e-9, 0.7, 0.0)
    ring = 0.1 * np.sin(2 * math.pi * ring_hz * time + 0.3)
    return {"time": time, "clock": clock, "p1": 0.5 + ring / 2, "n1": 0.5 - ring / 2}


@pytest.mark.parametrize("ring_hz", [3.9976e9, 4.003e9])
def test_free_running_frequency(ring_hz):
    print(f"ring at {ring_hz / 1e9:.4f} GHz before the loop closes")
    assert loop_bench().free_running(loop_waves(ring_hz), 2, 0.35) == pytest.approx(ring_hz, rel=2e-5)


def test_free_running_needs_an_open_cycle():
    with pytest.raises(MeasurementError):
        loop_bench().free_running(loop_waves(4e9), 0, 0.35)


def test_free_running_with_nan_fails():
    waves = loop_waves(4e9)
    waves["p1"][2250] = float("nan")
    with pytest.raises(MeasurementError):
        loop_bench().free_running(waves, 2, 0.35)
