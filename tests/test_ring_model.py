"""Linearised ring tests"""

import math

import pytest

from model import ring
from model.ring import RingModelError

OMEGA0 = 2 * math.pi * 4e9


def test_natural_frequency_and_node_capacitance_invert_each_other():
    print("1 kohm and 100 fF give sqrt(3)/100 ps")
    assert ring.natural_frequency(1e3, 100e-15) == pytest.approx(math.sqrt(3) / 1e-10)
    assert ring.node_capacitance(math.sqrt(3) / 1e-10, 1e3) == pytest.approx(100e-15)
    assert ring.resistance(math.sqrt(3) / 1e-10, 100e-15) == pytest.approx(1e3)


def test_three_stages_at_gain_two_close_the_loop_at_omega0():
    print("A^3 is 1 at omega0, and 8 in magnitude at DC")
    assert ring.open_loop(OMEGA0, OMEGA0) == pytest.approx(1.0)
    assert ring.open_loop(0.0, OMEGA0) == pytest.approx(-8.0)
    r = 1e3
    c = ring.node_capacitance(OMEGA0, r)
    assert ring.stage_gain(OMEGA0, r, c, 2 / r) ** 3 == pytest.approx(1.0)


def test_node_shaping_is_r_squared_over_27():
    print("1 kohm at a 5% offset: 1e6/27 times 400")
    assert ring.node_shaping(1e3, OMEGA0, OMEGA0 / 20) == pytest.approx(1e6 / 27 * 400)
    assert ring.node_shaping(1e3, OMEGA0, -OMEGA0 / 20) == pytest.approx(1e6 / 27 * 400)


def test_the_exact_linear_response_meets_the_shaping_near_the_carrier():
    near = abs(ring.node_response(OMEGA0 * 1.001, 1e3, OMEGA0)) ** 2
    assert near / ring.node_shaping(1e3, OMEGA0, OMEGA0 * 0.001) == pytest.approx(1.0, rel=2e-3)
    print("at 5% above the carrier the linear ring is 0.32 dB above equation (14)")
    wide = abs(ring.node_response(OMEGA0 * 1.05, 1e3, OMEGA0)) ** 2
    assert 10 * math.log10(wide / ring.node_shaping(1e3, OMEGA0, OMEGA0 * 0.05)) == pytest.approx(0.319, abs=0.01)


def test_tone_sideband_of_a_microampere():
    print("1 uA into 1 kohm at omega0/d_omega = 20 gives 3.849 mV")
    assert ring.tone_sideband(1e3, OMEGA0, OMEGA0 / 20, 1e-6) == pytest.approx(20e-3 / math.sqrt(27))


def test_node_noise_adds_three_nodes_and_doubles_for_folding():
    shaping = ring.node_shaping(1e3, OMEGA0, OMEGA0 / 100)
    assert ring.node_noise(1e3, OMEGA0, OMEGA0 / 100, 1e-24) == pytest.approx(6 * shaping * 1e-24)
    assert ring.node_noise(1e3, OMEGA0, OMEGA0 / 100, 1e-24, nodes=1) == pytest.approx(2 * shaping * 1e-24)


def test_tail_fm_sideband_of_the_published_ring():
    print("0.43 MHz/uA, 1 uA at 1 MHz: each sideband 0.215 of the carrier")
    k = 2 * math.pi * 0.43e6 / 1e-6
    assert ring.fm_sideband(k, 1e-6, 2 * math.pi * 1e6) == pytest.approx(0.215)
    assert ring.fm_noise(k, 1e-12, 2 * math.pi * 1e6) == pytest.approx(0.215 ** 2)
    assert ring.fm_sideband(-k, 1e-6, 2 * math.pi * 1e6) == pytest.approx(0.215)


def test_stage_figures_from_the_ac_responses():
    print("2 kohm across the pair of nodes is 1 kohm a node; a gain of 3 over it is 3 mS")
    figures = ring.stage_figures(2e3, 3.0)
    assert figures["r"] == pytest.approx(1e3)
    assert figures["gm"] == pytest.approx(3e-3)
    assert figures["gm_r"] == pytest.approx(3.0)


def test_tail_sensitivity_keeps_its_sign():
    rising = ring.sensitivity(3.99e9, 4.01e9, 10e-6)
    assert rising == pytest.approx(2 * math.pi * 1e12)
    assert ring.sensitivity(4.01e9, 3.99e9, 10e-6) == pytest.approx(-rising)


@pytest.mark.parametrize("call", [
    lambda: ring.natural_frequency(-1e3, 1e-13),
    lambda: ring.natural_frequency(1e3, float("nan")),
    lambda: ring.node_shaping(1e3, OMEGA0, 0.0),
    lambda: ring.node_shaping(1e3, OMEGA0, "1e8"),
    lambda: ring.tone_sideband(1e3, OMEGA0, 1e8, -1e-6),
    lambda: ring.node_noise(1e3, OMEGA0, 1e8, -1.0),
    lambda: ring.node_noise(1e3, OMEGA0, 1e8, 1e-24, nodes=4),
    lambda: ring.fm_sideband(float("inf"), 1e-6, 1e6),
    lambda: ring.stage_figures(0.0, 3.0),
    lambda: ring.stage_figures(2e3, float("nan")),
    lambda: ring.sensitivity(4e9, 4e9, 0.0),
    lambda: ring.node_response(OMEGA0, 1e3, OMEGA0),
])
def test_bad_inputs_fail(call):
    with pytest.raises(RingModelError):
        call()


def test_capacitance_from_an_added_load():
    print("80 fF slowed by 2 fF more: 4 GHz to 3.9024 GHz")
    assert ring.capacitance_from_load(4e9, 4e9 * 80 / 82, 2e-15) == pytest.approx(80e-15)
    assert ring.capacitance_from_load(4e9, 4e9 * 40 / 42, 2e-15) == pytest.approx(40e-15)


@pytest.mark.parametrize("loaded", [4e9, 4.1e9, float("nan"), -1.0])
def test_capacitance_needs_a_slower_loaded_ring(loaded):
    with pytest.raises(RingModelError):
        ring.capacitance_from_load(4e9, loaded, 2e-15)
