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
