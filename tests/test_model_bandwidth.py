"""Bandwidth sweep tests"""

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from model import bandwidth, loop, noise
from model.parameters import ParameterError, Parameters

CASE = Path(__file__).parent / "cases" / "model" / "typical_budget.json"
TEMP_K = 298.15


def with_noise(params, ring_level=1e-9, reference_level=0.0):
    offsets = noise.offset_grid()
    ring = ring_level * (1e6 / offsets) ** 2
    flat = np.full(offsets.shape, reference_level)
    zero = np.zeros(offsets.shape)
    spectra = {"offset_hz": offsets.tolist(), "ring nodes": ring.tolist(), "reference buffer": flat.tolist(),
               "filter R1": zero.tolist(),
               "sides": {"ring nodes": noise.OSCILLATOR_SIDE, "reference buffer": noise.REFERENCE_SIDE,
                         "filter R1": noise.OSCILLATOR_SIDE}}
    return dataclasses.replace(params, noise=spectra)


@pytest.fixture
def typical():
    return Parameters.load(CASE)


def test_factor_one_is_the_measured_loop(typical):
    params = with_noise(typical)
    row = bandwidth.sweep(params, [1.0], TEMP_K)[0]
    expected = loop.margins(params)
    assert row["bandwidth_hz"] == pytest.approx(expected[0], rel=1e-9)
    assert row["margin_deg"] == pytest.approx(expected[1], rel=1e-9)


def test_bandwidth_follows_the_factor_without_delay(typical):
    params = with_noise(dataclasses.replace(typical, pulse_delay_s=0.0))
    one, two = bandwidth.sweep(params, [1.0, 2.0], TEMP_K)
    assert two["bandwidth_hz"] / one["bandwidth_hz"] == pytest.approx(2.0, rel=1e-3)
    assert two["margin_deg"] == pytest.approx(one["margin_deg"], abs=0.01)
    assert two["r1_ohm"] == pytest.approx(2 * typical.r1_ohm)
    assert two["c1_f"] == pytest.approx(typical.c1_f / 4)
    assert two["c2_f"] == pytest.approx(typical.c2_f / 4)


def test_delay_costs_margin_as_the_loop_widens(typical):
    params = with_noise(typical)
    narrow, wide = bandwidth.sweep(params, [1.0, 1.5], TEMP_K)
    assert wide["margin_deg"] < narrow["margin_deg"]


def test_ring_noise_falls_and_reference_noise_rises_with_bandwidth(typical):
    ring_only = with_noise(typical, ring_level=1e-9)
    narrow, wide = bandwidth.sweep(ring_only, [1.0, 1.5], TEMP_K)
    assert wide["jitter_s"] < narrow["jitter_s"]
    reference_only = with_noise(typical, ring_level=0.0, reference_level=1e-14)
    narrow, wide = bandwidth.sweep(reference_only, [1.0, 1.5], TEMP_K)
    assert wide["jitter_s"] > narrow["jitter_s"]


def test_filter_source_is_taken_again_from_the_scaled_filter(typical):
    params = bandwidth.scaled(with_noise(typical), 2.0)
    offsets, sources = bandwidth.sources_of(params, TEMP_K)
    side, density = sources["filter R1"]
    assert side == noise.OSCILLATOR_SIDE

    # Far above the zero the resistor's noise reaches vctrl almost whole, 4kT·R1 times (C1/(C1 + C2))^2
    far = offsets[-1]
    expected = (4 * noise.BOLTZMANN * TEMP_K * params.r1_ohm * (2 * math.pi * params.kvco_hz_per_v) ** 2
                / (2 * math.pi * far) ** 2)
    ratio = density[-1] / expected
    pole = (params.c1_f + params.c2_f) / (2 * math.pi * params.r1_ohm * params.c1_f * params.c2_f)
    c_share = params.c1_f / (params.c1_f + params.c2_f)
    assert ratio == pytest.approx(c_share ** 2 / (1 + (far / pole) ** 2), rel=1e-6)


@pytest.mark.parametrize("factor", [0.0, -1.0, float("nan")])
def test_bad_factor_fails(typical, factor):
    with pytest.raises(ParameterError):
        bandwidth.scaled(typical, factor)


def test_missing_spectra_fail(typical):
    with pytest.raises(ParameterError):
        bandwidth.sweep(dataclasses.replace(typical, noise={}), [1.0], TEMP_K)
    params = with_noise(typical)
    broken = dict(params.noise)
    del broken["ring nodes"]
    with pytest.raises(ParameterError):
        bandwidth.sweep(dataclasses.replace(params, noise=broken), [1.0], TEMP_K)
    no_filter = dict(params.noise)
    no_filter["sides"] = {"ring nodes": noise.OSCILLATOR_SIDE}
    with pytest.raises(ParameterError):
        bandwidth.sweep(dataclasses.replace(params, noise=no_filter), [1.0], TEMP_K)
