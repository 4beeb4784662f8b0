"""Tests of the loop-gain bench's decisions"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from crissa.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
TARGET = 4.0e9
MID = 0.35


def load_bench():
    spec = importlib.util.spec_from_file_location("loopgain_bench", ROOT / "benches" / "loopgain.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def linear_bands(scale=1.0, first=150e-12, per_band=10e-12):
    """Band frequencies at mid vctrl (Hz) whose period is exactly linear in the code."""
    return {code: scale / (first + per_band * code) for code in range(bench.BANDS)}


def binary_bands(scale=1.0, errors=(0.02, -0.01, 0.02, -0.02, 0.01), curve=0.003):
    """Band frequencies from binary-weighted capacitors whose weights are off by errors, with a bow."""
    table = {}
    for code in range(bench.BANDS):
        load = sum(2 ** bit * (1 + errors[bit]) for bit in range(5) if code >> bit & 1)
        table[code] = scale / ((140e-12 + 9.5e-12 * load) * (1 + curve * load))
    return table


class FakeRing:
    """Ring runs from a table at mid vctrl, with a frequency that rises on a parabola in vctrl."""

    def __init__(self, table, slope=0.475, bow=0.3):
        self.table, self.slope, self.bow = table, slope, bow
        self.runs = []

    def frequency(self, band, vctrl):
        offset = vctrl - MID
        return self.table[band] * (1 + self.slope * offset + self.bow * offset ** 2)

    def kvco(self, band, vctrl):
        return self.table[band] * (self.slope + 2 * self.bow * (vctrl - MID))

    def __call__(self, band, vctrls, guess_hz):
        self.runs.append((band, list(vctrls)))
        return [(self.frequency(band, vctrl), 0.2, 15e9) for vctrl in vctrls]


def loop_bench_band(table):
    """The band that the loop bench's own choice takes from the same frequencies at mid vctrl."""
    return bench.loop_bench.choose_band(lambda code, guess: table[code], TARGET)[0]


# Run counts

def test_budget_allows_four_ring_runs_and_refuses_the_fifth():
    print("taking four ring runs, then a fifth")
    budget = bench.RunBudget(bench.LIMITS)
    for _ in range(4):
        budget.take("ring")
    assert budget.used["ring"] == 4
    with pytest.raises(MeasurementError, match="ring run 5 would pass"):
        budget.take("ring")
    assert budget.used["ring"] == 4


def test_budget_counts_the_two_detector_runs_together():
    print("taking both detector runs at once, then one AC run twice")
    budget = bench.RunBudget(bench.LIMITS)
    budget.take("detector", 2)
    with pytest.raises(MeasurementError, match="detector run 3"):
        budget.take("detector")
    budget.take("ac")
    with pytest.raises(MeasurementError, match="ac run 2"):
        budget.take("ac")


def test_budget_limits_are_those_of_the_plan():
    assert bench.LIMITS == {"ring": 4, "detector": 2, "ac": 1}


@pytest.mark.parametrize("limits", [{"ring": 0}, {"ring": -1}, {"ring": 2.5}, {"ring": "4"}, {"ring": True}])
def test_budget_with_a_garbled_limit_fails(limits):
    with pytest.raises(MeasurementError, match="whole number"):
        bench.RunBudget(limits)


@pytest.mark.parametrize("kind, count", [("noise", 1), ("ring", 0), ("ring", 1.0)])
def test_budget_refuses_an_unknown_kind_or_count(kind, count):
    budget = bench.RunBudget(bench.LIMITS)
    with pytest.raises(MeasurementError):
        budget.take(kind, count)


# Band estimate

def test_estimate_on_a_linear_period_is_exact():
    print("estimating bands 12 and 25 from bands 8 and 20")
    table = linear_bands()
    known = {8: table[8], 20: table[20]}
    for code in (0, 12, 25, 31):
        assert bench.band_estimate(known, code) == pytest.approx(table[code], rel=1e-12)


def test_estimate_takes_the_bracketing_bands():
    print("estimating band 12 between bands 11 and 20 with band 8 known too")
    known = {8: 4.8e9, 11: 4.1e9, 20: 2.9e9}
    period = 1 / 4.1e9 + (1 / 2.9e9 - 1 / 4.1e9) / 9
    assert bench.band_estimate(known, 12) == pytest.approx(1 / period, rel=1e-12)


def test_estimate_extrapolates_from_the_two_nearest_on_its_side():
    known = {8: 4.8e9, 11: 4.1e9, 20: 2.9e9}
    period = 1 / 4.1e9 + 2 * (1 / 4.1e9 - 1 / 4.8e9) / 3
    assert bench.band_estimate(known, 13) != pytest.approx(1 / period)
    assert bench.band_estimate(known, 5) == pytest.approx(1 / (1 / 4.8e9 - (1 / 4.1e9 - 1 / 4.8e9)), rel=1e-12)


@pytest.mark.parametrize("known", [
    {8: 4.8e9},
    {8: 2.9e9, 20: 4.8e9},
    {8: 4.8e9, 20: float("nan")},
    {8: 4.8e9, 20: -2.9e9},
    {8: 4.8e9, 40: 2.9e9},
    {8: 4.8e9, 20: "2.9e9"},
])
def test_estimate_from_garbled_bands_fails(known):
    with pytest.raises(MeasurementError):
        bench.band_estimate(known, 12)


# Band choice

def test_choice_is_settled_when_the_neighbour_is_measured():
    print("bands 11 and 12 straddle 4.0 GHz, 11 nearer")
    known = {8: 4.8e9, 11: 4.05e9, 12: 3.90e9, 20: 2.9e9}
    assert bench.next_band(known) == (11, True)
    known[11], known[12] = 4.10e9, 3.98e9
    assert bench.next_band(known) == (12, True)


def test_choice_is_settled_when_the_estimate_is_clearly_farther():
    print("band 11 at 4.02 GHz with its neighbour about 170 MHz away")
    known = {8: 4.7e9, 11: 4.02e9, 20: 2.9e9}
    assert bench.next_band(known) == (11, True)


def test_choice_runs_the_neighbour_when_it_is_close_on_either_side():
    print("band 11 halfway to each neighbour, from above and from below")
    known = {8: 4.7e9, 11: 4.08e9, 20: 2.9e9}
    assert bench.next_band(known) == (12, False)
    known = {8: 4.7e9, 11: 3.90e9, 20: 2.9e9}
    assert bench.next_band(known) == (10, False)


def test_choice_runs_the_estimated_band_first():
    table = linear_bands(scale=1.0)
    known = {8: table[8], 20: table[20]}
    best = int(np.argmin([abs(table[code] - TARGET) for code in range(32)]))
    assert bench.next_band(known) == (best, False)


def test_choice_fails_when_no_band_reaches_the_target():
    print("every band above 4.0 GHz, then every band below it")
    fast = linear_bands(scale=2.0)
    with pytest.raises(MeasurementError, match="no band lies beyond"):
        bench.next_band({8: fast[8], 20: fast[20], 31: fast[31], 30: fast[30]})
    slow = linear_bands(scale=0.3)
    with pytest.raises(MeasurementError, match="no band lies beyond"):
        bench.next_band({0: slow[0], 1: slow[1], 8: slow[8]})


# Segments and the lock point

def test_segments_lean_toward_the_target():
    print("a band estimated slow, then fast")
    spread = bench.SPREAD
    assert bench.segment_plan(MID, 3.92e9) == pytest.approx([MID - spread, MID + spread, MID + 2 * spread])
    assert bench.segment_plan(MID, 4.08e9) == pytest.approx([MID + spread, MID - spread, MID - 2 * spread])


def test_segments_and_reach_cover_half_a_band_step_at_low_kvco():
    plan = bench.segment_plan(MID, 3.92e9)
    assert max(plan) + bench.SPREAD >= MID + 0.085
    assert min(plan) - bench.SPREAD <= MID - 0.06


@pytest.mark.parametrize("values", [(MID, 0.0), (MID, -3.9e9), (MID, float("nan")), (float("inf"), 3.9e9)])
def test_segments_from_garbled_values_fail(values):
    with pytest.raises(MeasurementError):
        bench.segment_plan(*values)


def test_lock_point_of_a_parabola_is_exact():
    print("lock point and Kvco on f = 3.95 GHz (1 + 0.5 dv + 0.4 dv^2)")
    ring = FakeRing({0: 3.95e9}, slope=0.5, bow=0.4)
    points = [(v, ring.frequency(0, v)) for v in (0.35, 0.315, 0.385, 0.42)]
    vctrl, kvco = bench.lock_point(points)
    assert ring.frequency(0, vctrl) == pytest.approx(TARGET, rel=1e-12)
    assert kvco == pytest.approx(ring.kvco(0, vctrl), rel=1e-9)
    assert 1.9e9 < kvco < 2.1e9


def test_lock_point_ignores_the_order_of_its_points():
    ring = FakeRing({0: 4.03e9})
    points = [(v, ring.frequency(0, v)) for v in (0.35, 0.312, 0.287, 0.337)]
    assert bench.lock_point(points) == pytest.approx(bench.lock_point(points[::-1]))


@pytest.mark.parametrize("points, message", [
    ([(0.30, 4.1e9), (0.35, 4.0e9), (0.40, 3.9e9)], "does not rise"),
    ([(0.30, 3.9e9), (0.35, 4.0e9)], "three"),
    ([(0.30, 3.9e9), (0.30, 3.95e9), (0.40, 4.1e9)], "share a vctrl"),
    ([(0.30, 3.9e9), (0.35, float("nan")), (0.40, 4.1e9)], "nan or inf"),
    ([(0.30, 3.5e9), (0.35, 3.6e9), (0.40, 3.7e9)], "outside"),
])
def test_lock_point_from_garbled_points_fails(points, message):
    with pytest.raises(MeasurementError, match=message):
        bench.lock_point(points)


# The whole choice against the loop bench's

@pytest.mark.parametrize("shape", ["linear", "binary"])
def test_preset_takes_the_loop_bench_band_within_four_runs(shape):
    print(f"sweeping the target over bands 3 to 28 of the {shape} table")
    tried = 0
    for scale in np.linspace(0.6, 1.8, 601):
        table = linear_bands(scale) if shape == "linear" else binary_bands(scale)
        expected = loop_bench_band(table)
        if not 3 <= expected <= 28:
            continue
        tried += 1
        ring = FakeRing(table)
        budget = bench.RunBudget(bench.LIMITS)
        try:
            band, vctrl, kvco, nearest, known = bench.preset(ring, MID, budget)
        except MeasurementError as error:
            pytest.fail(f"scale {scale:.4f}: {error}")
        assert band == expected, f"scale {scale:.4f}"
        assert len(ring.runs) == budget.used["ring"] <= 4
        assert ring.frequency(band, vctrl) == pytest.approx(TARGET, rel=1e-9)
        assert kvco == pytest.approx(ring.kvco(band, vctrl), rel=1e-6)
        assert nearest[1:] == (0.2, 15e9)
    assert tried > 400
    print(f"  {tried} targets, the loop bench's band every time")


def test_preset_measures_the_first_bands_at_mid_only():
    ring = FakeRing(linear_bands())
    bench.preset(ring, MID, bench.RunBudget(bench.LIMITS))
    assert ring.runs[:2] == [(8, [MID]), (20, [MID])]
    for band, vctrls in ring.runs[2:]:
        assert vctrls[0] == MID and 3 <= len(vctrls) <= 4


def test_preset_refuses_a_fifth_ring_run():
    print("slow bands crowded past band 20, so the line through bands 8 and 20 misplaces the target")
    period = {code: (200 + 10 * code if code <= 20 else 400 + 2 * (code - 20)) * 1e-12 for code in range(bench.BANDS)}
    scale = TARGET * (period[24] + period[25]) / 2
    ring = FakeRing({code: scale / value for code, value in period.items()})
    budget = bench.RunBudget(bench.LIMITS)
    with pytest.raises(MeasurementError, match="ring run 5 would pass"):
        bench.preset(ring, MID, budget)
    assert len(ring.runs) == budget.used["ring"] == 4


# Slope at the hold capacitors

def test_held_slope_of_a_sine_is_its_amplitude_times_omega():
    print("slope of a 0.4 V sine at 4 GHz, sampled every 4 ps")
    time = np.arange(0, 3e-9, 4e-12)
    held = 0.4 * np.sin(2 * math.pi * TARGET * time + 0.3)
    slope = bench.held_slope(time, held, 0.5e-9, 2.5e-9)
    assert slope == pytest.approx(0.4 * 2 * math.pi * TARGET, rel=0.01)


def test_held_slope_reads_rising_crossings_only():
    time = np.arange(0, 3e-9, 1e-12)
    held = 0.4 * np.sin(2 * math.pi * TARGET * time) + 0.2 * np.sin(4 * math.pi * TARGET * time)
    slope = bench.held_slope(time, held, 0.5e-9, 2.5e-9)
    assert slope == pytest.approx((0.4 + 0.4) * 2 * math.pi * TARGET, rel=0.01)


def test_held_slope_without_a_crossing_fails():
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(MeasurementError, match="does not rise"):
        bench.held_slope(time, 0.1 + 0.05 * np.sin(2 * math.pi * TARGET * time), 0.5e-9, 2.5e-9)


# Ring deck

def test_ring_deck_steps_vctrl_and_records_the_hold_capacitors(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    case = bench.Segments("ring_b11", 11, 3.8e9, [0.35, 0.325, 0.30, 0.275])
    deck = bench.ring_deck(case, "ring_b11.txt", bench.MAX_STEP, "source")
    source = next(line for line in deck.splitlines() if line.startswith("Vc vctrl"))
    values = [float(word) for word in source[source.index("(") + 1:source.index(")")].split()]
    assert values[1::2][0] == 0.35 and values[1::2][-1] == 0.275
    assert sorted(set(values[1::2]), reverse=True) == [0.35, 0.325, 0.30, 0.275]
    assert "wrdata ring_b11.txt v(p1) v(n1) v(xsspd.hp) v(xsspd.hn)" in deck
    assert bench.TOLERANCES in deck
    assert f"{bench.MAX_STEP:.3e}" in deck
    assert case.settles() == [bench.MID_SETTLE] + [bench.STEP_SETTLE] * 3
