"""Detector transfer over a ring cycle"""

import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from crissa import pump
from crissa.measure import MeasurementError
from model import extract, sampling
from model.parameters import RING_PERIOD, TRANSFER_GAP, ParameterError, Parameters, check_reach, check_transfer

CASE = Path(__file__).parent / "cases" / "model" / "typical_budget.json"
AGREEMENT = Path(__file__).parent / "cases" / "agreement"
OMEGA = 2 * math.pi / RING_PERIOD
LIMIT = 0.4


def loop_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", Path(__file__).parents[1] / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def limited(phase):
    """A sampled sine of 0.6 V limited to 0.4 V, rising through zero at zero phase (model sign)."""
    return LIMIT * np.tanh(0.6 / LIMIT * np.sin(OMEGA * np.asarray(phase, float)))


def walk(zero=3e-12, order=None):
    """Cycles of a 2 ps walk with a limited transfer whose held zero sits zero (s) after the edge."""
    crossings, lead, _ = pump.walk_plan(2e-12)
    errors = crossings[lead:]
    held = limited(-(errors - zero))
    if order is not None:
        errors, held = errors[order], held[order]
    return errors, held


# Walk plan and sources

def test_walk_plan_covers_the_cycle():
    print("walk plan at 2 and 4 ps through the window")
    crossings, lead, fine = pump.walk_plan(2e-12)
    assert (lead, fine, crossings.size) == (3, 39, 56)
    assert crossings[:4] * 1e12 == pytest.approx([40, 38, 36, 34])
    assert crossings[lead + fine - 1] * 1e12 == pytest.approx(-42)
    assert crossings[-1] * 1e12 == pytest.approx(-210)
    measured = np.sort(crossings[lead:])
    gaps = np.append(np.diff(measured), measured[0] + RING_PERIOD - measured[-1])
    assert gaps.max() <= 12e-12 + 1e-18
    crossings, lead, fine = pump.walk_plan(4e-12)
    assert (lead, fine, crossings.size) == (3, 20, 37)


@pytest.mark.parametrize("step", [0.0, -2e-12, 13e-12])
def test_walk_plan_with_a_bad_step_fails(step):
    with pytest.raises(MeasurementError):
        pump.walk_plan(step)


def walk_sources(first_edge, crossings):
    """The walk's sources as a function of time, read back from the deck text."""
    text = pump.walk_inputs(first_edge, crossings, amplitude=0.1)
    values = [float(word) for word in re.search(r"PWL\(([^)]*)\)", text).group(1).split()]
    times, walked = np.array(values[0::2]), np.array(values[1::2]) * 1e-9
    frequency, start = re.search(r"sin\(([\d.e+-]+)\*\(time-([\d.e+-]+)-", text).groups()

    def differential(time):
        return 0.2 * np.sin(float(frequency) * (time - float(start) - np.interp(time, times, walked)))
    return times, differential


def test_walk_sources_cross_where_planned():
    print("ring crossings of the walk's sources after each sampling edge")
    crossings = np.array([30e-12, 10e-12, -20e-12, -60e-12])
    times, differential = walk_sources(5.041e-9, crossings)
    assert times[0] == pytest.approx(1.041e-9)
    assert np.diff(times) == pytest.approx(np.full(4, 4e-9))
    for index, planned in enumerate(crossings, start=1):
        edge = times[index]
        grid = np.arange(edge - 125e-12, edge + 125e-12, 0.01e-12)
        signal = differential(grid)
        rising = grid[1:][(signal[:-1] < 0) & (signal[1:] >= 0)]
        # The crossing moves on between the edge and the ring's crossing, by 0.6 ps after a 40 ps step
        assert rising.size == 1
        assert rising[0] - edge == pytest.approx(planned, abs=0.7e-12)


# Cycles of a walk run

def walk_run(crossings, first_edge=1.05e-9, step=1e-12, drop_first=False):
    """Clock edges every 4 ns, a 4 GHz ring crossing where planned, and the held voltage and phase_ok
    that a detector with the limited transfer gives."""
    stop = first_edge + (crossings.size + 1.5) * 4e-9
    time = np.arange(0.0, stop, step)
    edges = first_edge + 4e-9 * np.arange(crossings.size + 1)
    corners = [(0.0, 0.0)]
    for index, edge in enumerate(edges):
        level = 0.0 if drop_first and index == 0 else 0.7
        corners += [(edge - 30e-12, 0.0), (edge + 30e-12, level), (edge + 2e-9, level), (edge + 2.06e-9, 0.0)]
    clock = np.interp(time, *zip(*corners))
    # Move the crossing in the track half, so that each edge sees its own
    planned = np.concatenate([[crossings[0]], crossings])
    moves = [(edge + 2.5e-9 + delay, planned[min(index + delay_index, planned.size - 1)])
             for index, edge in enumerate(edges) for delay, delay_index in ((0.0, 0), (0.1e-9, 1))]
    crossing = np.interp(time, *zip(*moves))
    ring = 0.1 * np.sin(OMEGA * (time - first_edge - crossing))
    cycle = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, edges.size - 1)
    held = limited(-planned[cycle])
    flag = np.where(np.abs(held) < 0.2, 0.7, 0.0)
    return {"time": time, "clock": clock, "vp": 0.5 + ring / 2, "vn": 0.5 - ring / 2, "hp": held / 2,
            "hn": -held / 2, "phase_ok": flag}, edges


@pytest.mark.parametrize("drop_first", [False, True])
def test_walk_cycles_read_each_planned_cycle(drop_first):
    print(f"cycles of a walk run, the first clock edge {'left out' if drop_first else 'in place'}")
    crossings = np.array([40e-12, 20e-12, -10e-12, -50e-12, -118e-12])
    waves, edges = walk_run(crossings, drop_first=drop_first)
    errors, held, flags = pump.walk_cycles(waves, 0.7, edges[2:])
    assert errors == pytest.approx(crossings[1:], abs=0.2e-12)
    assert held == pytest.approx(limited(-crossings[1:]), abs=1e-6)
    assert held[0] < 0 < held[2]
    assert list(flags) == [0, 1, 0, 1]


def test_walk_cycles_without_a_planned_edge_fail():
    crossings = np.array([40e-12, 20e-12, -10e-12])
    waves, edges = walk_run(crossings)
    with pytest.raises(MeasurementError, match="no sampling edge"):
        pump.walk_cycles(waves, 0.7, np.append(edges[1:], edges[-1] + 4e-9))


def test_walk_cycles_with_nan_fail():
    waves, edges = walk_run(np.array([40e-12, 20e-12, -10e-12]))
    waves["hp"][5000] = float("nan")
    with pytest.raises(MeasurementError):
        pump.walk_cycles(waves, 0.7, edges[1:])


# Transfer from the walk's cycles

@pytest.mark.parametrize("order", [None, "reversed", "shuffled"])
def test_transfer_of_a_limited_sine(order):
    print(f"transfer of a limited sine from its walk, cycles {order or 'in order'}")
    errors, _ = walk()
    index = {None: None, "reversed": np.arange(errors.size)[::-1],
             "shuffled": np.random.default_rng(5).permutation(errors.size)}[order]
    errors, held = walk(order=index)
    phase, transfer, zero = extract.detector_transfer(errors, held, RING_PERIOD, TRANSFER_GAP)
    assert zero == pytest.approx(3e-12, abs=0.02e-12)
    assert np.all(np.diff(phase) > 0) and phase[0] >= -RING_PERIOD / 2 and phase[-1] < RING_PERIOD / 2
    assert sampling.transfer_voltage(phase, transfer, 0.0) == pytest.approx(0.0, abs=1e-12)
    # Model sign: the ring crossing 20 ps early holds a positive voltage
    for at in (20e-12, -20e-12):
        assert sampling.transfer_voltage(phase, transfer, at) == pytest.approx(float(limited(at)), abs=1e-3)
    # Points 12 ps apart outside the window
    for at in (60e-12, 100e-12, -100e-12):
        assert sampling.transfer_voltage(phase, transfer, at) == pytest.approx(float(limited(at)), abs=1e-2)
    assert transfer.max() == pytest.approx(LIMIT * math.tanh(0.6 / LIMIT), abs=3e-3)


def test_transfer_turned_over_finds_its_zero_half_a_cycle_away():
    print("a transfer of the other sign rises through zero half a ring cycle from the first")
    errors, held = walk()
    _, _, zero = extract.detector_transfer(errors, -held, RING_PERIOD, TRANSFER_GAP)
    assert zero == pytest.approx(3e-12 - RING_PERIOD / 2, abs=0.2e-12)


@pytest.mark.parametrize("case", ["nan", "short", "lengths", "repeat", "gap", "two zeros", "period"])
def test_garbled_walk_fails(case):
    errors, held = walk()
    period = RING_PERIOD
    if case == "nan":
        held[5] = float("nan")
    elif case == "short":
        errors, held = errors[:3], held[:3]
    elif case == "lengths":
        held = held[:-1]
    elif case == "repeat":
        errors[7] = errors[8]
    elif case == "gap":
        keep = (errors > -100e-12)
        errors, held = errors[keep], held[keep]
    elif case == "two zeros":
        held = np.where(np.abs(errors + 60e-12) < 7e-12, -0.01, np.abs(held))
        held[np.abs(errors - 3e-12) < 5e-12] *= -1
    elif case == "period":
        period = 0.0
    with pytest.raises(ParameterError):
        extract.detector_transfer(errors, held, period, TRANSFER_GAP)


# Transfer in the parameters

def stored(shift=0.0, sign=1.0):
    phase = (np.arange(50) - 24.5) * 5e-12
    return list(phase), list(sign * limited(phase - shift))


def test_a_good_transfer_passes():
    check_transfer(*stored())


@pytest.mark.parametrize("shift, sign", [(0.0, -1.0), (RING_PERIOD / 2, 1.0), (10e-12, 1.0)])
def test_a_transfer_turned_over_or_moved_fails(shift, sign):
    print(f"transfer moved {shift * 1e12:g} ps with sign {sign:+g}")
    with pytest.raises(ParameterError):
        check_transfer(*stored(shift, sign))


@pytest.mark.parametrize("case", ["gap", "falling errors", "outside", "nan", "few", "lengths"])
def test_a_garbled_transfer_fails(case):
    phase, held = stored()
    if case == "gap":
        phase, held = phase[:40], held[:40]
    elif case == "falling errors":
        phase[10], phase[11] = phase[11], phase[10]
    elif case == "outside":
        phase[-1] = 130e-12
    elif case == "nan":
        held[3] = float("nan")
    elif case == "few":
        phase, held = phase[::8], held[::8]
    elif case == "lengths":
        held = held[:-1]
    with pytest.raises(ParameterError):
        check_transfer(phase, held)


@pytest.mark.parametrize("low, high", [(-0.43, 0.35), (-0.35, 0.43)])
def test_a_transfer_past_either_end_of_the_pump_curve_fails(low, high):
    print(f"pump curve from {low} to {high} V against a transfer of +-0.36 V")
    _, held = stored()
    with pytest.raises(ParameterError, match="past the pump"):
        check_reach(held, [low, 0.0, high])
    check_reach(held, [-0.43, 0.0, 0.43])


def with_transfer(shift=0.0, sign=1.0, **changes):
    params = Parameters.load(CASE)
    values = {item: getattr(params, item) for item in params.__dataclass_fields__}
    values["pump_curve_v"] = [-0.45, -0.2, 0.0, 0.2, 0.45]
    values["pump_curve_c"] = [2e-15, 1e-15, 0.0, -1e-15, -2e-15]
    values["transfer_error_s"], values["transfer_held_v"] = stored(shift, sign)
    values.update(changes)
    return Parameters(**values)


def test_parameters_keep_the_transfer(tmp_path):
    params = with_transfer()
    params.save(tmp_path / "parameters.json")
    again = Parameters.load(tmp_path / "parameters.json")
    assert again.transfer_held_v == pytest.approx(params.transfer_held_v)


def test_parameters_with_a_transfer_turned_over_fail():
    with pytest.raises(ParameterError):
        with_transfer(sign=-1.0)


def test_parameters_with_a_transfer_past_the_pump_curve_fail():
    with pytest.raises(ParameterError, match="past the pump"):
        with_transfer(pump_curve_v=[-0.3, -0.2, 0.0, 0.2, 0.3])


# Held voltage in the model

def test_held_voltage_follows_the_transfer_and_its_limit():
    print("held voltage on the transfer, at 4.0 GHz and with the lag")
    params = with_transfer()
    assert sampling.held_voltage(params, 20e-12, 4e9) == pytest.approx(float(limited(20e-12)), abs=3e-3)
    assert sampling.held_voltage(params, -20e-12, 4e9) == pytest.approx(float(limited(-20e-12)), abs=3e-3)
    # At 40 ps the sampled sine would hold 0.51 V, where the limited transfer holds 0.34 V
    assert sampling.held_voltage(params, 40e-12, 4e9) == pytest.approx(0.341, abs=3e-3)
    assert sampling.held_voltage(params, 40e-12 + RING_PERIOD, 4e9) == pytest.approx(
        sampling.held_voltage(params, 40e-12, 4e9), abs=1e-12)
    params.detector_lag_s = 5e-12
    assert sampling.held_voltage(params, 25e-12, 4e9) == pytest.approx(float(limited(20e-12)), abs=3e-3)


def test_held_voltage_takes_the_phase_in_ring_cycles():
    params = with_transfer()
    # 20 ps at 4.4 GHz is 22 ps of the 4.0 GHz cycle
    assert sampling.held_voltage(params, 20e-12, 4.4e9) == pytest.approx(float(limited(22e-12)), abs=3e-3)


def test_phase_of_a_held_voltage_on_the_rising_stretch():
    phase, held = stored()
    at = sampling.transfer_phase(phase, held, float(limited(12e-12)))
    assert at == pytest.approx(12e-12, abs=0.3e-12)
    assert sampling.transfer_phase(phase, held, float(limited(-12e-12))) == pytest.approx(-12e-12, abs=0.3e-12)
    with pytest.raises(ParameterError):
        sampling.transfer_phase(phase, held, 0.5)


def test_lag_on_the_transfer():
    print("lag of a detector whose pump has its own zero at 40 mV, on the transfer")
    params = with_transfer(pump_curve_c=[2.5e-15, 1.25e-15, 0.25e-15, -1e-15, -2.25e-15])
    zero_v = 0.04
    lag = sampling.detector_lag(params, -7e-12)
    assert lag == pytest.approx(7e-12 - sampling.transfer_phase(params.transfer_error_s, params.transfer_held_v, zero_v))
    params.detector_lag_s = lag
    assert sampling.pump_charge(params, sampling.held_voltage(params, 7e-12, 4e9)) == pytest.approx(0, abs=1e-19)


def test_limiting_slows_the_first_correction_from_a_large_error():
    print("first correction from 80 ps with the sampled sine and with the limited transfer")
    sine = with_transfer()
    sine.transfer_error_s, sine.transfer_held_v = [], []
    sine.sampler_slope_v_per_s = 0.6 * OMEGA
    limiting = with_transfer(sampler_slope_v_per_s=0.6 * OMEGA)
    first = {}
    for name, params in (("sine", sine), ("transfer", limiting)):
        errors = sampling.step_response(params, 0.37, 80e-12, 3)
        first[name] = errors[0] - errors[1]
        assert first[name] > 0
    assert first["transfer"] < 0.95 * first["sine"]


# Start error and the comparison table of the loop bench

def test_start_error_defaults_to_ci():
    bench = loop_bench()
    assert bench.start_error({}) == pytest.approx(40e-12)
    assert bench.start_error({"CRISSA_START_ERROR_PS": "80"}) == pytest.approx(80e-12)
    assert bench.start_error({"CRISSA_START_ERROR_PS": "20"}) == pytest.approx(20e-12)


@pytest.mark.parametrize("text", ["", "eighty", "nan", "0", "-20", "120"])
def test_a_garbled_start_error_fails(text):
    with pytest.raises(MeasurementError):
        loop_bench().start_error({"CRISSA_START_ERROR_PS": text})


@pytest.mark.parametrize("errors, expected", [
    ([40e-12, 38e-12, 35e-12], 2e-12),
    ([-40e-12, -38e-12], 2e-12),
    ([20e-12, 21.5e-12], -1.5e-12),
    ([80e-12, 76e-12], 4e-12),
])
def test_first_correction(errors, expected):
    assert loop_bench().first_correction(errors) == pytest.approx(expected)


@pytest.mark.parametrize("errors", [[40e-12], [40e-12, float("nan")], [0.0, 1e-12], [[40e-12, 38e-12]]])
def test_a_garbled_first_correction_fails(errors):
    with pytest.raises(MeasurementError):
        loop_bench().first_correction(errors)


def test_agreement_table_of_two_runs():
    print("agreement table of a tt run from 20 ps and an ss run from 80 ps")
    table = loop_bench().agreement_table(AGREEMENT, ["tt-20ps", "ss-80ps"]).splitlines()
    assert len(table) == 4
    assert table[2] == "| tt | 20 ps | 12.50% | 1.50 ps | 1.95 ps | 1.30 |"
    assert table[3] == "| ss | 80 ps | 9.75% | 2.00 ps | 1.60 ps | 0.80 |"


@pytest.mark.parametrize("run, words", [
    ("tt-30ps", "no model_error_pct"),
    ("ss-20ps", "no first_correction_ps"),
    ("tt-80ps", "not 80 ps"),
    ("ff-20ps", "no loop bench log"),
    ("tt20", "CORNER-Nps"),
    ("tt-fast", "CORNER-Nps"),
])
def test_agreement_table_with_a_bad_run_fails(run, words):
    with pytest.raises(MeasurementError, match=words):
        loop_bench().agreement_table(AGREEMENT, ["tt-20ps", run])


def test_agreement_writes_its_table(tmp_path, capsys):
    import shutil
    shutil.copytree(AGREEMENT / "tt-20ps", tmp_path / "tt-20ps")
    assert loop_bench().agreement([str(tmp_path), "tt-20ps"]) == 0
    assert "| tt | 20 ps | 12.50% |" in (tmp_path / "agreement.md").read_text()
    assert loop_bench().agreement([str(tmp_path), "tt-20ps", "ss-80ps"]) == 1
    assert loop_bench().agreement([str(tmp_path)]) == 2
