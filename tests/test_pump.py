"""Tests of the pump curve's points"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from crissa import pump  # noqa: E402
from crissa.measure import MeasurementError  # noqa: E402
from crissa.spice import read_wrdata  # noqa: E402
from model.parameters import ParameterError, check_reach  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_points_come_back_in_rising_order():
    print("sorting a shuffled curve")
    held = np.array([0.35, -0.35, 0.0, -0.1, 0.1])
    charge = -5e-15 * held
    points_v, points_c = pump.curve_points(held, charge)
    assert list(points_v) == [-0.35, -0.1, 0.0, 0.1, 0.35]
    assert points_c == pytest.approx(-5e-15 * points_v)
    assert points_c[0] > 0 > points_c[-1]


def test_points_short_of_the_span_fail_on_either_side():
    print("checking the span on both sides")
    with pytest.raises(MeasurementError, match="do not cover"):
        pump.curve_points([-0.35, 0.0, 0.25], [1.0, 0.0, -1.0])
    with pytest.raises(MeasurementError, match="do not cover"):
        pump.curve_points([-0.25, 0.0, 0.35], [1.0, 0.0, -1.0])


def test_repeated_held_voltage_fails():
    with pytest.raises(MeasurementError, match="same held voltage"):
        pump.curve_points([-0.35, 0.0, 0.0, 0.35], [1.0, 0.1, 0.0, -1.0])


def test_garbled_points_fail():
    with pytest.raises(MeasurementError, match="nan"):
        pump.curve_points([-0.35, np.nan, 0.35], [1.0, 0.0, -1.0])
    with pytest.raises(MeasurementError, match="three or more"):
        pump.curve_points([-0.35, 0.35], [1.0, -1.0])


def test_levels_hold_for_a_cycle_each():
    print("reading the stepped sources back")
    text = pump.step_inputs([0.0, 0.1, -0.2])
    positive = text.splitlines()[0]
    values = [float(word) for word in positive[positive.index("(") + 1:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == pytest.approx(pump.COMMON_MODE)
    assert levels[-1] == pytest.approx(pump.COMMON_MODE - 0.1)
    assert times[2] == pytest.approx(pump.LEVEL_CHANGE + 100e-12)
    assert times[3] == pytest.approx(pump.REF_PERIOD + pump.LEVEL_CHANGE)


def test_schedule_has_distinct_levels_across_the_window():
    assert np.all(np.diff(pump.INPUTS) > 0)
    assert pump.INPUTS[0] < 0 < pump.INPUTS[-1]


def test_parameters_carry_the_model_fields():
    curve = pump.Curve([-0.3, 0.0, 0.3], [1e-15, 0.0, -1e-15], 1e10, 1.1e-9, -0.1, 0.12)
    assert set(curve.parameters()) == {"pump_curve_v", "pump_curve_c", "sampler_slope_v_per_s", "pulse_delay_s",
                                       "window_low_v", "window_high_v"}


def test_the_fixture_takes_a_netlist_a_delayed_reference_and_a_low_latch(monkeypatch):
    print("fixture on a seed's netlist with the reference 1 ns late and the latch low")
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    text = pump.fixture("* inputs", "Ven en 0 {vdd}", 0.37, "seed3.spice", 1e-9, latch_low=True)
    assert '.include "seed3.spice"' in text and "n.spice" not in text
    assert "PULSE(0 {vdd} 1.0000e-09 60p 60p 1.94n 4n)" in text
    assert ".ic v(xref.second)=0" in text.splitlines()
    plain = pump.fixture("* inputs", "Ven en 0 {vdd}")
    assert '.include "n.spice"' in plain and "PULSE(0 {vdd} 0.0000e+00 60p" in plain
    assert "xref.second" not in plain


def test_the_fixture_can_start_from_a_guess_of_the_bias(monkeypatch):
    print("fixture with the bias core's first guess for a failed operating point")
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    guessed = pump.fixture("* inputs", "Ven en 0 {vdd}", bias_guess=True)
    assert ".nodeset v(xbias.na)=0.27 v(xbias.pg)=0.36" in guessed
    assert ".nodeset" not in pump.fixture("* inputs", "Ven en 0 {vdd}")


def test_the_ring_source_spreads_with_the_passives(monkeypatch):
    print("fixture: both 600 ohm ring sources carry rscale")
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    text = pump.fixture("* inputs", "Ven en 0 {vdd}")
    assert "Rsp sp vp {600*rscale}" in text.splitlines()
    assert "Rsn sn vn {600*rscale}" in text.splitlines()


def test_the_fixture_holds_vctrl_with_a_source_through_the_ammeter(monkeypatch):
    print("fixture: vctrl on a source at the lock point, no loop filter and no .ic on vctrl")
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    lines = pump.fixture("* inputs", "Ven en 0 {vdd}", 0.3737).splitlines()
    assert "Vam vx vctrl 0" in lines
    assert "Vhold vctrl 0 0.373700" in lines
    assert not [line for line in lines if "loopfilter" in line or line.startswith(".ic")]


# vctrl checked in a recorded run

CORNER_ENV = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25",
              "SIGNOFF_RSCALE": "1", "SIGNOFF_CSCALE": "1", "SIGNOFF_CWIRE": "0.3e-15"}


def recorded(monkeypatch, case):
    """pump.simulate() on a recorded run of ref_clk and vctrl in place of ngspice."""
    for key, value in CORNER_ENV.items():
        monkeypatch.setenv(key, value)
    waves = read_wrdata(CASES / case, stop=10e-9)
    found = {"time": waves["time"], "clock": waves["v(ref_clk)"], "vctrl": waves["v(vctrl)"]}
    monkeypatch.setattr(pump, "run", lambda *args: found)
    return pump.simulate("recorded", "* inputs", "Ven en 0 {vdd}", 10e-9, 5e-12, "recorded", 0.3737)


def test_a_run_with_vctrl_held_passes(monkeypatch):
    print("recorded run: vctrl within 0.2 mV of 0.3737 V at the edges after the first cycle")
    waves = recorded(monkeypatch, "pump_vctrl_held.txt")
    assert pump.check_vctrl(waves, 0.3737, [4.06e-9, 8.06e-9]) == pytest.approx([0.3737] * 2, abs=0.2e-3)


def test_a_run_with_vctrl_at_the_rail_fails_at_the_first_measured_edge(monkeypatch):
    print("recorded run: vctrl at 0.715 V, the first edge after the settling cycle at 4.06 ns")
    with pytest.raises(MeasurementError, match=r"vctrl is 0\.7150 V at 4\.060 ns where it is set to 0\.3737 V"):
        recorded(monkeypatch, "pump_vctrl_dropped.txt")


def test_vctrl_is_checked_against_the_value_asked_for():
    print("recorded run held at 0.3737 V, checked against 0.35 V")
    waves = read_wrdata(CASES / "pump_vctrl_held.txt")
    with pytest.raises(MeasurementError, match="set to 0.3500 V"):
        pump.check_vctrl({"time": waves["time"], "vctrl": waves["v(vctrl)"]}, 0.35, 4.06e-9)


# The loop bench without its model

def loop_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_a_failed_pump_curve_run_leaves_the_loop_without_a_model(monkeypatch):
    print("loop bench: the pump curve's run fails, so the model has no parts")
    bench = loop_bench()

    def fails(*args, **kwargs):
        raise MeasurementError("vctrl is 0.7150 V at 6.031 ns where it is set to 0.3928 V")
    monkeypatch.setattr(bench.pump, "charge_curve", fails)
    assert bench.model_parts(0.3928, 0.2) is None


def test_a_pump_curve_that_never_crosses_zero_gives_no_model_agreement(capsys):
    print("loop bench: a curve of -0.93 to -2.02 fC at every held level, as with vctrl at the rail")
    bench = loop_bench()
    held = [-0.3, -0.15, 0.0, 0.15, 0.3]
    curve = pump.Curve(held, [-0.93e-15, -1.2e-15, -1.5e-15, -1.8e-15, -2.02e-15], 1.4e10, 1.09e-9, np.nan, np.nan,
                       pulse_width_s=1.9e-9)
    errors = np.full(120, -1e-12)
    errors[0] = 40e-12
    phase = np.arange(-125e-12, 125e-12, 5e-12)
    transfer = (phase, 0.25 * np.sin(2 * np.pi * 4e9 * phase))
    parts = (curve, -1e-12, (10e3, 10e-12, 0.25e-12), transfer)
    assert np.isnan(bench.model_error(parts, 1.4e9, 0.39, 4e9, errors, 40e-12))
    assert "cross zero charge exactly once" in capsys.readouterr().err
    assert np.isnan(bench.model_error(None, 1.4e9, 0.39, 4e9, errors, 40e-12))
    assert np.isnan(bench.model_error(parts, 1.4e9, 0.39, None, errors, 40e-12))


# Pump curve's ends against the detector's transfer

def reach_case():
    """Inputs (V), held voltages (V) and charges (C) of the stepped levels recorded at ff."""
    return np.loadtxt(CASES / "pump_curve_reach_ff.txt", unpack=True)


def measured_curve(largest_input=0.56):
    inputs, held, charge = reach_case()
    kept = np.abs(inputs) <= largest_input + 1e-9
    return pump.Curve(list(held[kept]), list(charge[kept]), 1.4e10, 1.09e-9, np.nan, np.nan, pulse_width_s=1.9e-9)


def test_larger_inputs_hold_little_more_and_the_charge_stays_on_its_line():
    print("reach: ff levels from 0.56 to 0.96 V of input")
    inputs, held, charge = reach_case()
    assert held[-1] - held[inputs == 0.56][0] < 2e-3
    assert held[inputs == -0.56][0] - held[0] < 2e-3
    assert np.all(np.diff(held) > 0) and np.all(np.diff(charge[inputs >= 0.24]) < 0)


def test_a_transfer_past_the_curve_gets_extrapolated_ends():
    print("reach: a transfer from -380.0 to 375.4 mV against a curve measured from -379.4 to 379.3 mV")
    curve = measured_curve()
    transfer = np.array([-0.3800, -0.2, 0.0, 0.2, 0.3754])
    with pytest.raises(ParameterError, match="past the pump"):
        check_reach(transfer, curve.pump_curve_v)
    extended = pump.reach_transfer(curve, transfer)
    check_reach(transfer, extended.pump_curve_v)
    assert extended.extrapolated_v == pytest.approx([-0.3850, 0.3804], abs=1e-9)
    assert extended.pump_curve_v[0] == pytest.approx(-0.3850, abs=1e-9)
    assert extended.pump_curve_v[-1] == pytest.approx(0.3804, abs=1e-9)
    assert len(extended.pump_curve_v) == len(curve.pump_curve_v) + 2
    assert curve.extrapolated_v == []

    # The levels past 0.56 V that the curve left out must lie on the extension
    inputs, held, charge = reach_case()
    beyond = (np.abs(inputs) > 0.57) & (held > extended.pump_curve_v[0]) & (held < extended.pump_curve_v[-1])
    assert np.count_nonzero(beyond) == 6
    found = np.interp(held[beyond], extended.pump_curve_v, extended.pump_curve_c)
    assert found == pytest.approx(charge[beyond], abs=0.2e-18)
    held_flat = np.interp(held[beyond], curve.pump_curve_v, curve.pump_curve_c)
    assert np.max(np.abs(held_flat - charge[beyond])) > 2e-18


def test_review_case_of_seed_47_at_ff():
    print("reach: the transfer held -332.9 to 326.6 mV against a curve of -328.9 to 328.4 mV")
    curve = pump.Curve([-0.3289, -0.3200, 0.0, 0.3200, 0.3284], [1.60e-15, 1.55e-15, 0.0, -1.45e-15, -1.50e-15],
                       1.4e10, 1.09e-9, np.nan, np.nan)
    extended = pump.reach_transfer(curve, [-0.3329, 0.0, 0.3266])
    assert extended.pump_curve_v[0] == pytest.approx(-0.3379, abs=1e-9)
    assert extended.pump_curve_v[-1] == pytest.approx(0.3316, abs=1e-9)
    assert extended.pump_curve_c[0] == pytest.approx(1.60e-15 + 0.05e-15 / 0.0089 * 0.009, abs=1e-21)
    assert extended.pump_curve_c[-1] == pytest.approx(-1.50e-15 - 0.05e-15 / 0.0084 * 0.0032, abs=1e-21)


@pytest.mark.parametrize("transfer, expected", [([-0.3830, 0.0, 0.3700], [-0.3880]),
                                                ([-0.3700, 0.0, 0.3830], [0.3880])])
def test_only_the_end_that_falls_short_is_extended(transfer, expected):
    print(f"reach: transfer from {transfer[0] * 1e3:.1f} to {transfer[-1] * 1e3:.1f} mV")
    curve = measured_curve()
    extended = pump.reach_transfer(curve, transfer)
    assert extended.extrapolated_v == pytest.approx(expected, abs=1e-9)
    kept = extended.pump_curve_v[1:] if expected[0] < 0 else extended.pump_curve_v[:-1]
    assert kept == pytest.approx(curve.pump_curve_v)


def test_a_transfer_inside_the_curve_by_the_margin_leaves_it_alone():
    curve = measured_curve()
    extended = pump.reach_transfer(curve, [-0.3740, 0.0, 0.3740])
    assert extended.pump_curve_v == curve.pump_curve_v and extended.pump_curve_c == curve.pump_curve_c
    assert extended.extrapolated_v == []


@pytest.mark.parametrize("transfer", [[-0.3960, 0.0, 0.3700], [-0.3700, 0.0, 0.3950]])
def test_a_transfer_too_far_past_either_end_fails(transfer):
    print("reach: 16 mV past an end, more than the extension allows")
    with pytest.raises(MeasurementError, match="too far past"):
        pump.reach_transfer(measured_curve(), transfer)


@pytest.mark.parametrize("transfer, points_v, points_c, margin", [
    ([], [-0.3, 0.0, 0.3], [1e-15, 0.0, -1e-15], 5e-3),
    ([-0.31, np.nan, 0.31], [-0.3, 0.0, 0.3], [1e-15, 0.0, -1e-15], 5e-3),
    ([-0.31, 0.31], [0.3, 0.0, -0.3], [-1e-15, 0.0, 1e-15], 5e-3),
    ([-0.31, 0.31], [-0.3, 0.3], [1e-15, -1e-15], 5e-3),
    ([-0.31, 0.31], [-0.3, 0.0, 0.3], [1e-15, np.nan, -1e-15], 5e-3),
    ([-0.31, 0.31], [-0.3, 0.0, 0.3], [1e-15, 0.0], 5e-3),
    ([-0.31, 0.31], [-0.3, 0.0, 0.3], [1e-15, 0.0, -1e-15], -1e-3),
    ([-0.31, 0.31], [-0.3, 0.0, 0.3], [1e-15, 0.0, -1e-15], 0.02),
])
def test_garbled_inputs_of_the_extension_fail(transfer, points_v, points_c, margin):
    curve = pump.Curve(points_v, points_c, 1.4e10, 1.09e-9, np.nan, np.nan)
    with pytest.raises(MeasurementError):
        pump.reach_transfer(curve, transfer, margin=margin)


def walk_past(low, high):
    phase = np.arange(-125e-12, 125e-12, 4e-12)
    return -phase, np.clip(0.5 * np.sin(2 * np.pi * 4e9 * phase), low, high)


def stub_model_runs(monkeypatch, bench, curve, walk):
    monkeypatch.setattr(bench.pump, "charge_curve", lambda *args, **kwargs: curve)
    monkeypatch.setattr(bench.pump, "zero_charge_phase", lambda *args, **kwargs: -2e-12)
    monkeypatch.setattr(bench.pump, "phase_walk", lambda *args, **kwargs: (*walk, None, None))
    monkeypatch.setattr(bench, "filter_values", lambda: (10e3, 10e-12, 0.25e-12))


def test_the_loop_bench_extends_the_curve_to_its_own_transfer(monkeypatch, capsys, tmp_path):
    print("loop bench: a walk that holds 0.6 mV past the measured curve's low end")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bench = loop_bench()
    curve = measured_curve()
    stub_model_runs(monkeypatch, bench, curve, walk_past(-0.3800, 0.3740))
    parts = bench.model_parts(0.39, 0.2)
    assert parts is not None
    assert parts[0].extrapolated_v == pytest.approx([-0.3850], abs=1e-9)
    assert "pump_curve_extrapolated = 1" in capsys.readouterr().out
    errors = 40e-12 * 0.7 ** np.arange(85)
    assert np.isfinite(bench.model_error(parts, 1.4e9, 0.39, 4e9, errors, 40e-12))
    assert (tmp_path / "model_errors_ps.txt").is_file()


def test_the_loop_bench_has_no_model_for_a_transfer_far_past_the_curve(monkeypatch, capsys):
    print("loop bench: a walk that holds 20 mV past the measured curve's high end")
    bench = loop_bench()
    stub_model_runs(monkeypatch, bench, measured_curve(), walk_past(-0.3700, 0.3993))
    assert bench.model_parts(0.39, 0.2) is None
    assert "too far past" in capsys.readouterr().err
