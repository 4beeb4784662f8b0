"""Tests of the pump curve's points"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from crissa import pump  # noqa: E402
from crissa.measure import MeasurementError  # noqa: E402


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
    assert ".ic v(vctrl)=0.3700 v(xlf.zero)=0.3700 v(xref.second)=0" in text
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
