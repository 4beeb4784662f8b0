"""Handoff phase tests: the centre offset from a run of the whole loop, and the plant's divided edge"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from crissa import helper
from crissa.measure import MeasurementError
from crissa.spice import read_wrdata
from model.parameters import HARMONIC, REF_HZ, ParameterError, Parameters
from model.plant import REF_PERIOD_PS, Options, Plant, scaled
from model.sampling import wrap_error

CASES = Path(__file__).parent / "cases"
TT = Parameters.load(CASES / "logic" / "parameters_tt.json")
RING = 250e-12
F0 = HARMONIC * REF_HZ

# The case runs hold a ring at 249.75 ps, div_clk 300 ps after every 16th ring crossing and ref_clk
# 4 ps after ref_clk_pfd, so with the held sample's zero at +0.5 ps the centre offset is
# -4 - 0.5 - 300 ps wrapped into 249.75 ps, which is -54.75 ps.
ZERO = 0.5e-12
KNOWN_CENTRE = -54.75e-12


def case_run(name, cycles=4):
    wave = read_wrdata(CASES / name)
    return wave, *helper.handoff_edges(wave, 0.7, cycles=cycles)


def cycles_of(edges, period, zero=ZERO):
    return helper.handoff_cycles(edges["sampling"], edges["reference"], edges["divided"], edges["ring"], zero, period)


# Centre offset of a run

def test_known_run_gives_the_known_centre_offset():
    print("case run: div_clk 300 ps after a ring crossing, ref_clk 4 ps after ref_clk_pfd, ring at 249.75 ps")
    _, edges, period = case_run("handoff_run.txt")
    assert period == pytest.approx(249.75e-12, abs=0.01e-12)
    offsets, errors, centres = cycles_of(edges, period)
    assert offsets * 1e12 == pytest.approx([245.25, 241.25, 237.25, 233.25], abs=0.01)
    assert errors * 1e12 == pytest.approx([-59.25, -63.25, -67.25, -71.25], abs=0.01)
    centre, spread = helper.centre_offset(centres, period)
    assert centre == pytest.approx(KNOWN_CENTRE, abs=0.01e-12)
    assert spread < 0.01e-12


def test_held_zero_moves_the_centre_by_its_own_amount():
    _, edges, period = case_run("handoff_run.txt")
    centre, _ = helper.centre_offset(cycles_of(edges, period, zero=-3e-12)[2], period)
    assert centre == pytest.approx(KNOWN_CENTRE + 3.5e-12, abs=0.01e-12)


def test_known_edges_wrap_into_the_ring_period():
    print("div_clk 150 ps after ref_clk_pfd, the ring 20 ps after ref_clk: -132 ps wraps to +118 ps")
    reference = 4e-9 * np.arange(1, 7)
    sampling = reference + 6e-12
    divided = reference + 150e-12
    ring = 0.5e-9 + RING * np.arange(120)
    ring = ring + (sampling[0] + 20e-12 - ring[np.argmin(np.abs(ring - sampling[0]))])
    offsets, errors, centres = helper.handoff_cycles(sampling, reference, divided, ring, 2e-12, RING)
    assert offsets == pytest.approx([150e-12] * 6, abs=1e-16)
    assert errors == pytest.approx([18e-12] * 6, abs=1e-16)
    assert centres == pytest.approx([118e-12] * 6, abs=1e-16)


def test_pfd_offset_passing_half_a_reference_period_keeps_the_centre():
    print("ring at 249 ps, so div_clk drifts 16 ps a cycle past 2 ns before ref_clk_pfd")
    period = 249e-12
    ring = 0.1e-9 + period * np.arange(400)
    divided = ring[16 * np.arange(1, 24) + 2] + 300e-12
    reference = divided[1] + 1.95e-9 + 4e-9 * np.arange(7)
    offsets, _, centres = helper.handoff_cycles(reference + 4e-12, reference, divided, ring, 0.5e-12, period)
    assert offsets.min() < -1.9e-9 and offsets.max() > 1.9e-9
    assert centres == pytest.approx([helper.wrap(-304.5e-12, period)] * 7, abs=1e-16)


def test_centre_near_half_a_period_reads_as_one_value():
    centres = np.array([124.0, -124.5, 124.5, -125.0]) * 1e-12
    centre, spread = helper.centre_offset(centres, RING)
    assert centre == pytest.approx(124.75e-12, abs=1e-16)
    assert spread == pytest.approx(0.75e-12, abs=1e-16)


@pytest.mark.parametrize("order", [1, -1])
def test_farthest_cycle_in_either_order(order):
    centres = np.array([10.0, 11.0, 10.0, 11.5])[::order] * 1e-12
    centre, spread = helper.centre_offset(centres, RING)
    assert centre == pytest.approx(10.625e-12, abs=1e-16)
    assert spread == pytest.approx(0.875e-12, abs=1e-16)
    with pytest.raises(MeasurementError, match="moves"):
        helper.centre_offset(np.array([10.0, 10.5, 13.0, 10.0])[::order] * 1e-12, RING)


def test_moving_centre_fails():
    print("case run: div_clk's delay grows by 5 ps from its fourth edge")
    _, edges, period = case_run("handoff_run_moving.txt")
    with pytest.raises(MeasurementError, match="moves"):
        helper.centre_offset(cycles_of(edges, period)[2], period)


def test_dead_divider_fails():
    with pytest.raises(MeasurementError, match="div_clk"):
        case_run("handoff_run_no_divider.txt")


def test_missing_probe_fails():
    wave = read_wrdata(CASES / "handoff_run.txt")
    del wave["v(xdut.ref_clk)"]
    with pytest.raises(MeasurementError, match="recorded no"):
        helper.handoff_edges(wave, 0.7, cycles=4)


def test_run_too_short_fails():
    with pytest.raises(MeasurementError, match="measured reference edges"):
        case_run("handoff_run.txt", cycles=6)


def test_ring_far_from_the_target_fails():
    wave = read_wrdata(CASES / "handoff_run.txt")
    for probe in ("v(xdut.p1)", "v(xdut.n1)"):
        wave[probe] = np.interp(wave["time"] * 1.05, wave["time"], wave[probe])
    with pytest.raises(MeasurementError, match="GHz"):
        helper.handoff_edges(wave, 0.7, cycles=4)


def test_divider_at_the_wrong_rate_fails():
    reference = 4e-9 * np.arange(1, 7)
    ring = 0.5e-9 + RING * np.arange(120)
    with pytest.raises(MeasurementError, match="div_clk"):
        helper.handoff_cycles(reference, reference, 8e-9 * np.arange(1, 4) + 150e-12, ring, 0.0, RING)
    with pytest.raises(MeasurementError, match="not every 16"):
        helper.handoff_cycles(reference, reference, 2e-9 * np.arange(1, 13) + 150e-12, ring, 0.0, RING)


def test_garbled_edges_fail():
    reference = 4e-9 * np.arange(1, 7)
    ring = 0.5e-9 + RING * np.arange(120)
    divided = reference + 150e-12
    with pytest.raises(MeasurementError, match="do not increase"):
        helper.handoff_cycles(reference, reference[::-1], divided, ring, 0.0, RING)
    with pytest.raises(MeasurementError, match="finite"):
        helper.handoff_cycles(reference, reference, divided, np.append(ring, np.nan), 0.0, RING)
    with pytest.raises(MeasurementError, match="no finite"):
        helper.handoff_cycles([], reference, divided, ring, 0.0, RING)
    with pytest.raises(MeasurementError, match="ref_clk"):
        helper.handoff_cycles(reference + 1.5e-9, reference, divided, ring, 0.0, RING)
    with pytest.raises(MeasurementError, match="half a ring period"):
        helper.handoff_cycles(reference, reference, divided, ring, 130e-12, RING)
    with pytest.raises(MeasurementError, match="period"):
        helper.handoff_cycles(reference, reference, divided, ring, 0.0, -RING)
    with pytest.raises(MeasurementError, match="4 or more"):
        helper.centre_offset([1e-12, 1e-12, 1e-12], RING)
    with pytest.raises(MeasurementError, match="4 or more"):
        helper.centre_offset([1e-12, float("nan"), 1e-12, 1e-12], RING)


# Centre offset in the parameters

def test_old_parameter_file_loads_with_no_centre_offset(tmp_path):
    data = json.loads((CASES / "logic" / "parameters_tt.json").read_text())
    data.pop("helper_centre_s", None)
    (tmp_path / "old.json").write_text(json.dumps(data))
    assert Parameters.load(tmp_path / "old.json").helper_centre_s == 0.0


@pytest.mark.parametrize("value", [130e-12, -126e-12, float("nan"), float("inf"), "30p", None])
def test_garbled_centre_offset_fails(value):
    with pytest.raises(ParameterError, match="helper_centre_s"):
        scaled(TT, helper_centre_s=value)


# Divided edge of the plant

class Watched(Plant):
    """The plant with the time and ring phase of every divided edge kept."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.divided = []

    def _divided_edge(self):
        self.divided.append((self.time, self.ring))
        super()._divided_edge()


def at_target(plant, band=11):
    a, b, c = plant.coefficients[band]
    return (-b + math.sqrt(b * b - 4 * a * (c - F0))) / (2 * a)


def run(plant, count, **pins):
    for _ in range(count):
        plant.edge(dict(dict(band=11, vctrl_preset=0, helper_en=1, sspd_en=0, pd=0), **pins))
        plant.advance(plant.time + REF_PERIOD_PS)


@pytest.mark.parametrize("centre, phase", [(30e-12, 0.12), (-40e-12, 0.84)])
@pytest.mark.parametrize("start", [0.0, 0.37, 0.9])
def test_divided_edge_falls_at_the_centre_offset(centre, phase, start):
    print(f"centre offset {centre * 1e12:+.0f} ps: the ring {phase} cycles past its crossing at every divided edge")
    probe = Plant(TT)
    plant = Watched(scaled(TT, helper_centre_s=centre), Options(ring_phase=start, vctrl_pinned_v=at_target(probe)))
    run(plant, 8)
    phases = [ring % 1.0 for _, ring in plant.divided]
    assert len(phases) >= 7
    # The edge is rounded up to the next picosecond, 0.004 of a ring cycle
    assert phases == pytest.approx([phase] * len(phases), abs=0.005)


def test_option_replaces_the_parameters_centre_offset():
    probe = Plant(TT)
    plant = Watched(scaled(TT, helper_centre_s=-40e-12), Options(helper_centre_s=0.0, ring_phase=0.37,
                                                                   vctrl_pinned_v=at_target(probe)))
    run(plant, 6)
    distances = [min(ring % 1.0, 1 - ring % 1.0) for _, ring in plant.divided]
    assert len(distances) >= 5
    assert distances == pytest.approx([0.0] * len(distances), abs=0.005)


@pytest.mark.parametrize("centre", [30e-12, -40e-12])
def test_helper_settles_at_the_centre_less_the_pfd_offset(centre):
    print(f"helper from band 12 at mid vctrl, centre offset {centre * 1e12:+.0f} ps")
    plant = Watched(scaled(TT, helper_centre_s=centre), Options(ring_phase=0.37))
    run(plant, 2, band=12, helper_en=0, vctrl_preset=1)
    run(plant, 400, band=12)
    assert abs(plant.frequency(plant.vctrl) / F0 - 1) < 1e-3

    # Pair each of the last reference edges with its divided edge
    edges = [(time, error) for time, error in plant.errors[-40:]]
    divided = np.array([time for time, _ in plant.divided])
    for time, error in edges:
        offset = (divided[np.argmin(np.abs(divided - time))] - time) * 1e-12
        assert -TT.dead_zone_dn_s - 2e-12 <= offset <= TT.dead_zone_up_s + 2e-12
        expected = wrap_error((centre - offset) * F0, F0)
        assert error == pytest.approx(expected, abs=1.5e-12)
