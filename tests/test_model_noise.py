"""Noise model tests"""

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from model import loop, noise
from model.parameters import ParameterError, Parameters

CASE = Path(__file__).parent / "cases" / "model" / "typical_budget.json"
KT = noise.BOLTZMANN * 300.0


@pytest.fixture
def typical():
    return Parameters.load(CASE)


# Integration and jitter

def test_flat_density_integrates_to_its_width():
    offset = noise.offset_grid()
    assert noise.integrate(offset, np.full(offset.size, 2e-12)) == pytest.approx(2e-12 * (100e6 - 10e3), rel=1e-3)


def test_inverse_square_density_integrates_exactly():
    offset = noise.offset_grid(10)
    expected = 1e3 * (1 / 10e3 - 1 / 100e6)
    assert noise.integrate(offset, 1e3 / offset ** 2) == pytest.approx(expected, rel=1e-9)


def test_band_ends_between_grid_points():
    offset = np.logspace(3, 9, 61)
    assert noise.integrate(offset, 1e3 / offset ** 2, band=(2e4, 3e7)) == pytest.approx(1e3 * (1 / 2e4 - 1 / 3e7), rel=1e-9)


def test_jitter_of_a_flat_density():
    offset = noise.offset_grid()
    density = np.full(offset.size, 1e-13)
    expected = math.sqrt(1e-13 * (100e6 - 10e3)) / (2 * math.pi * 4e9)
    assert noise.jitter_s(offset, density) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("offset, density", [
    ([1e4, 1e6, 1e8], [1.0, float("nan"), 1.0]),
    ([1e4, 1e6, 1e8], [1.0, -1.0, 1.0]),
    ([1e8, 1e6, 1e4], [1.0, 1.0, 1.0]),
    ([2e4, 1e6, 1e8], [1.0, 1.0, 1.0]),
    ([1e4, 1e6, 5e7], [1.0, 1.0, 1.0]),
    ([1e4], [1.0]),
])
def test_integral_rejects_a_bad_spectrum(offset, density):
    with pytest.raises(ParameterError):
        noise.integrate(offset, density)


# Oscillator sources

def test_node_shaping_of_the_linearised_ring():
    # R = 1 kohm, 1 MHz from a 1 GHz carrier: 1e6/27 * 1e6 ohm^2
    assert noise.node_shaping(1e6, 2 * math.pi * 1e9, 1e3) == pytest.approx(1e12 / 27, rel=1e-12)


def test_ring_nodes_with_three_stages_and_folding():
    offset = np.array([1e6, 1e7])
    current = 8 * KT / 1e3
    density = noise.ring_node_phase_noise(offset, 2 * math.pi * 1e9, 1e3, current, 0.353)
    # Razavi's (16), doubled for folding, over the carrier power, then twice for S_phi
    sideband = 8 * KT * 1e3 / 9 * (1e9 / offset) ** 2
    assert density == pytest.approx(2 * 2 * sideband / 0.353 ** 2, rel=1e-12)
    assert density[0] / density[1] == pytest.approx(100, rel=1e-12)


def test_fm_of_a_tone_sideband():
    # Razavi's (20): sidebands of Im K/(2 w_m); S_phi of a density that holds the same power is K^2 S/w^2
    offset = np.array([1e6, 2e6])
    gain, psd = 2 * math.pi * 4.3e11, 1e-22
    density = noise.fm_phase_noise(offset, gain, psd)
    amplitude = math.sqrt(2 * psd)
    sideband = (amplitude * gain / (2 * 2 * math.pi * offset)) ** 2
    assert density == pytest.approx(2 * sideband, rel=1e-12)


def test_filter_resistor_at_low_and_high_offsets(typical):
    low = noise.filter_resistor_vctrl_psd(typical, [1e3, 2e3], 300.0)
    high = noise.filter_resistor_vctrl_psd(typical, [1e10, 2e10], 300.0)
    divider = typical.c1_f / (typical.c1_f + typical.c2_f)
    assert low[0] == pytest.approx(4 * KT * 1e4 * divider ** 2, rel=1e-6)
    assert high[1] < 1e-3 * low[0]


# Reference-side sources

def test_reference_jitter_is_multiplied_by_the_harmonic():
    offset = np.array([1e5, 1e6])
    ref_phase = (2 * math.pi * 250e6) ** 2 * 1e-30
    assert noise.reference_phase_noise(offset, 1e-30) == pytest.approx(16 ** 2 * ref_phase, rel=1e-12)


def test_sampler_kt_over_c():
    density = noise.sampler_phase_noise([1e5, 1e6], 300.0, 2e-15, 1e10)
    volts_per_rad = 1e10 / (2 * math.pi * 4e9)
    assert density[0] == pytest.approx(2 * (2 * KT / 2e-15) / 250e6 / volts_per_rad ** 2, rel=1e-12)


def test_pump_noise_through_kpd():
    density = noise.pump_phase_noise([1e5, 1e6], 1e-24, 0.5, 0.7e-6)
    assert density == pytest.approx(1e-24 * 0.5 / 0.49e-12, rel=1e-12)
    with pytest.raises(ParameterError):
        noise.pump_phase_noise([1e5, 1e6], 1e-24, 1.5, 0.7e-6)


def test_edge_jitter_folds_the_wide_band():
    offset = np.array([1e4, 1e8])
    wide = np.array([1e4, 1e8, 125e6, 10e9])
    quiet = noise.edge_jitter_psd(offset, [1e-16, 1e-16], 2e10)
    folded = noise.edge_jitter_psd(offset, [1e-16, 1e-16], 2e10, wide_hz=wide, wide_psd=np.full(4, 1e-16))
    assert quiet == pytest.approx(1e-16 / 4e20)
    assert folded[0] - quiet[0] == pytest.approx(1e-16 * (10e9 - 125e6) * 2 / 250e6 / 4e20, rel=1e-9)


# Closed loop

def test_shaping_splits_at_the_bandwidth(typical):
    bandwidth, _ = loop.margins(typical)
    offset = np.array([1e4, bandwidth, 1e9])
    reference = noise.shaping(typical, offset, noise.REFERENCE_SIDE)
    oscillator = noise.shaping(typical, offset, noise.OSCILLATOR_SIDE)
    assert reference[0] == pytest.approx(1, abs=1e-3) and oscillator[0] < 1e-4
    assert reference[2] < 1e-2 and oscillator[2] == pytest.approx(1, abs=2e-2)
    # At unity gain |L| = 1, so both shapes share the same denominator
    assert reference[1] == pytest.approx(oscillator[1], rel=1e-3)
    with pytest.raises(ParameterError):
        noise.shaping(typical, offset, "divider")


def test_budget_sums_in_power_whichever_order(typical):
    offset = noise.offset_grid()
    small = (noise.OSCILLATOR_SIDE, 1e-2 / offset ** 2)
    large = (noise.REFERENCE_SIDE, np.full(offset.size, 1e-14))
    one, _ = noise.jitter_budget(typical, offset, {"small": small, "large": large})
    other, _ = noise.jitter_budget(typical, offset, {"large": large, "small": small})
    assert one["total"] == pytest.approx(math.hypot(one["small"], one["large"]), rel=1e-12)
    assert one["total"] == pytest.approx(other["total"], rel=1e-12)
    assert one["large"] > one["small"]


def test_wider_loop_suppresses_ring_noise(typical):
    offset = noise.offset_grid()
    ring = {"ring": (noise.OSCILLATOR_SIDE, 1e-2 / offset ** 2)}
    narrow, _ = noise.jitter_budget(typical, offset, ring)
    wide, _ = noise.jitter_budget(dataclasses.replace(typical, kvco_hz_per_v=3.8e9), offset, ring)
    assert wide["ring"] < narrow["ring"]


# Jitter to 2 GHz

def test_inverse_square_source_carries_to_2ghz_exactly():
    offset = noise.offset_grid()
    grid = noise.carried_grid(offset, 2e9)
    carried = noise.carry_above(offset, 1e3 / offset ** 2, noise.OSCILLATOR_SIDE, grid)
    assert grid[-1] == pytest.approx(2e9, rel=1e-12)
    assert noise.integrate(grid, carried, band=noise.WIDE_BAND_HZ) == pytest.approx(1e3 * (1 / 10e3 - 1 / 2e9), rel=1e-9)


def test_flat_reference_source_carries_flat():
    offset = noise.offset_grid()
    grid = noise.carried_grid(offset, 2e9)
    carried = noise.carry_above(offset, np.full(offset.size, 3e-15), noise.REFERENCE_SIDE, grid)
    assert noise.integrate(grid, carried, band=noise.WIDE_BAND_HZ) == pytest.approx(3e-15 * (2e9 - 10e3), rel=1e-9)


def test_steeper_source_keeps_its_own_slope():
    offset = noise.offset_grid()
    grid = noise.carried_grid(offset, 2e9)
    carried = noise.carry_above(offset, 1e19 / offset ** 4, noise.OSCILLATOR_SIDE, grid)
    assert noise.integrate(grid, carried, band=(100e6, 2e9)) == pytest.approx(1e19 / 3 * (1 / 1e8 ** 3 - 1 / 2e9 ** 3),
                                                                              rel=1e-9)


@pytest.mark.parametrize("side, exponent", [(noise.OSCILLATOR_SIDE, -2), (noise.REFERENCE_SIDE, 0)])
def test_rising_last_segment_is_carried_no_slower_than_white(side, exponent):
    offset = noise.offset_grid()
    density = np.where(offset < 50e6, 1e-12, 1e-12 * (offset / 50e6))
    grid = noise.carried_grid(offset, 2e9)
    carried = noise.carry_above(offset, density, side, grid)
    assert carried[-1] == pytest.approx(density[-1] * 20.0 ** exponent, rel=1e-9)


def test_wide_budget_adds_the_ring_above_100mhz(typical):
    # The loop gain is under 0.1 above 100 MHz, so the added part is the open-loop integral within a few percent
    offset = noise.offset_grid()
    ring = {"ring": (noise.OSCILLATOR_SIDE, 1e-2 / offset ** 2)}
    narrow, _ = noise.jitter_budget(typical, offset, ring)
    wide, _, grid = noise.wide_jitter_budget(typical, offset, ring)
    added = (wide["ring"] ** 2 - narrow["ring"] ** 2) * (2 * math.pi * 4e9) ** 2
    assert added == pytest.approx(1e-2 * (1 / 100e6 - 1 / 2e9), rel=0.05)
    assert grid[-1] == pytest.approx(2e9)


def test_carried_grid_must_start_inside_the_source():
    offset = noise.offset_grid()
    with pytest.raises(ParameterError):
        noise.carry_above(offset, 1 / offset ** 2, noise.OSCILLATOR_SIDE, np.logspace(3, 9, 61))
    with pytest.raises(ParameterError):
        noise.carry_above(offset, 1 / offset ** 2, "divider", noise.carried_grid(offset, 2e9))


@pytest.mark.parametrize("jitter, expected", [(1e-12, 38.02), (2e-12, 32.00), (5.93e-12, 22.55)])
def test_snr_of_a_2ghz_input(jitter, expected):
    assert noise.jitter_snr_db(jitter, 2e9) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("jitter, input_hz", [(0.0, 2e9), (-1e-12, 2e9), (float("nan"), 2e9), (1e-12, 0.0)])
def test_snr_rejects_a_bad_jitter_or_input(jitter, input_hz):
    with pytest.raises(ParameterError):
        noise.jitter_snr_db(jitter, input_hz)
