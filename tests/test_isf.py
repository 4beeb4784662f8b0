"""Impulse sensitivity function tests"""

import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import isf

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FREQUENCY = 4e9
PERIOD = 1 / FREQUENCY


def bench():
    spec = importlib.util.spec_from_file_location("isf_bench", ROOT / "benches" / "isf.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def kicked_sine(kicks, steps, drift=0.0, wiggle=0.0, step=1e-12, width=0.0):
    """A sine at FREQUENCY whose phase jumps by steps at kicks, its frequency drifting by drift·t.

    wiggle adds a phase disturbance that dies within one cycle after each kick, as the ring's
    amplitude recovers. width spreads each jump over a pulse of that length centred on its kick.
    """
    time = np.arange(0, kicks[-1] + 8 * PERIOD, step)
    phase = 2 * math.pi * FREQUENCY * (time + drift * time ** 2 / 2)
    for kick, jump in zip(kicks, steps):
        phase += jump * np.clip((time - kick + width / 2) / max(width, step), 0, 1)
        after = time > kick
        age = time[after] - kick
        phase[after] += wiggle * np.exp(-age / (0.25 * PERIOD)) * np.sin(2 * math.pi * age / PERIOD)
    return time, np.sin(phase)


def schedule(count=16, spacing=7, lead=12):
    return (lead + np.arange(count) * spacing + np.arange(count) / count + 0.013) * PERIOD


# Phase shift of each kick

def test_known_steps_come_back_with_their_sign_and_phase():
    kicks = schedule()
    expected_phase = 2 * math.pi * ((np.arange(16) / 16 + 0.013) % 1)
    steps = 0.01 * np.cos(expected_phase) + 0.002
    print("fitting 16 known steps of a sine")
    found = isf.kick_shifts(*kicked_sine(kicks, steps), kicks, PERIOD, 4 * PERIOD)
    assert found["shift"] == pytest.approx(steps, abs=2e-5)
    # Each kick lands later in the cycle by the shifts of the kicks before it
    landed = (expected_phase + np.concatenate([[0], np.cumsum(steps)[:-1]])) % (2 * math.pi)
    assert found["phase"] == pytest.approx(landed, abs=1e-3)
    assert found["period"] == pytest.approx(PERIOD, rel=1e-6)


def test_steps_survive_drift_and_recovery():
    kicks = schedule()
    steps = 0.01 * np.sin(2 * math.pi * np.arange(16) / 16)
    time, signal = kicked_sine(kicks, steps, drift=2e-6 * FREQUENCY, wiggle=0.004)
    found = isf.kick_shifts(time, signal, kicks, PERIOD, 4 * PERIOD, skip=2.0)
    assert found["shift"] == pytest.approx(steps, abs=5e-5)


def test_a_kick_on_a_crossing():
    # The third kick's pulse is centred on a falling crossing, which it moves by half its shift
    kicks = np.array([12.3, 19.6, 27.5]) * PERIOD
    steps = [0.01, -0.01, 0.02]
    found = isf.kick_shifts(*kicked_sine(kicks, steps, width=4e-12), kicks, PERIOD, 4 * PERIOD)
    assert found["shift"] == pytest.approx(steps, abs=2e-5)
    assert found["phase"][2] == pytest.approx(math.pi, abs=2e-3)


def test_an_advanced_kick_reads_positive():
    kicks = schedule(count=3)
    found = isf.kick_shifts(*kicked_sine(kicks, [0.02, 0.02, 0.04]), kicks, PERIOD, 4 * PERIOD)
    assert np.all(found["shift"] > 0)
    assert found["shift"][2] / found["shift"][0] == pytest.approx(2.0, rel=2e-3)


def test_garbled_waveforms_fail():
    kicks = schedule(count=3)
    time, signal = kicked_sine(kicks, [0.01, 0.01, 0.01])
    broken = signal.copy()
    broken[100] = np.nan
    with pytest.raises(isf.IsfError):
        isf.kick_shifts(time, broken, kicks, PERIOD, 4 * PERIOD)
    with pytest.raises(isf.IsfError):
        isf.kick_shifts(time, signal[:-1], kicks, PERIOD, 4 * PERIOD)
    with pytest.raises(isf.IsfError):
        isf.kick_shifts(time, np.full(time.size, 0.3), kicks, PERIOD, 4 * PERIOD)
    with pytest.raises(isf.IsfError):
        isf.kick_shifts(time, signal, kicks[::-1], PERIOD, 4 * PERIOD)
    with pytest.raises(isf.IsfError):
        isf.kick_shifts(time, signal, kicks + 1.0, PERIOD, 4 * PERIOD)


def test_kicks_without_settled_crossings_fail():
    kicks = np.array([12.0, 14.5, 21.0]) * PERIOD
    time, signal = kicked_sine(kicks, [0.01, 0.01, 0.01])
    with pytest.raises(isf.IsfError, match="settled crossings"):
        isf.kick_shifts(time, signal, kicks, PERIOD, 4 * PERIOD, skip=2.0)


# Functions over the cycle

def test_rms_and_mean_of_a_sampled_cosine():
    phases = 2 * math.pi * np.arange(32) / 32
    assert isf.cycle_rms(phases, 3 + 0 * phases) == pytest.approx(3.0)
    assert isf.cycle_rms(phases, 2 * np.cos(phases)) == pytest.approx(2 / math.sqrt(2), rel=3e-3)
    assert isf.cycle_mean(phases, 0.5 + np.cos(phases)) == pytest.approx(0.5, abs=1e-9)


def test_sample_order_does_not_matter():
    phases = 2 * math.pi * np.arange(12) / 12
    values = np.sin(phases) + 0.3
    order = np.random.default_rng(5).permutation(12)
    assert isf.cycle_rms(phases[order] + 4 * math.pi, values[order]) == pytest.approx(isf.cycle_rms(phases, values))


def test_shared_phases_fail():
    with pytest.raises(isf.IsfError):
        isf.on_cycle([0.0, 1.0, 1.0 + 2 * math.pi], [1, 2, 3])
    with pytest.raises(isf.IsfError):
        isf.on_cycle([0.0, 1.0], [1, 2])
    with pytest.raises(isf.IsfError):
        isf.on_cycle([0.0, 1.0, 2.0], [1, np.nan, 3])


# Phase noise from a known ISF

def test_known_isf_gives_known_phase_noise():
    # Gamma/q_max = G·cos(x) on white noise S: L = (G²/2)·S/(2·(2π·1 MHz)²) = -91.98 dBc/Hz
    phases = 2 * math.pi * np.arange(64) / 64
    rate = isf.node_rate(phases, 1e14 * np.cos(phases), phases[::4], np.full(16, 1e-23))
    assert rate == pytest.approx(0.5e28 * 1e-23, rel=1e-3)
    assert isf.ssb_dbc(isf.phase_density([1e6], rate))[0] == pytest.approx(-91.985, abs=0.01)
    assert isf.ssb_dbc(isf.phase_density([10e6], rate))[0] == pytest.approx(-111.985, abs=0.01)


def test_noise_modulation_lines_up_with_the_isf():
    # cos² x against 1 + cos 2x averages to 3/4; a quarter cycle out of line it would give 1/4
    phases = 2 * math.pi * np.arange(64) / 64
    held = 2 * math.pi * np.arange(16) / 16
    rate = isf.node_rate(phases, np.cos(phases), held, 1 + np.cos(2 * held))
    assert rate == pytest.approx(0.75, rel=5e-3)
    late = isf.node_rate(isf.shifted(phases, math.pi / 2), np.cos(phases), held, 1 + np.cos(2 * held))
    assert late == pytest.approx(0.25, rel=2e-2)


def test_correlated_outputs():
    phases = 2 * math.pi * np.arange(32) / 32
    gamma = np.cos(phases)
    held = phases[::2]
    flat = np.ones(held.size)
    both = ((phases, gamma), (isf.shifted(phases, math.pi), gamma))
    alone = isf.node_rate(phases, gamma, held, flat) + isf.node_rate(*both[1], held, flat)
    assert isf.pair_rate(*both, held, flat, flat, 2 * flat) == pytest.approx(alone)
    assert isf.pair_rate(*both, held, flat, flat, 0 * flat) == pytest.approx(0.0, abs=1e-12)
    assert isf.pair_rate(*both, held, flat, flat, 4 * flat) == pytest.approx(2 * alone)


def test_bad_noise_inputs_fail():
    phases = 2 * math.pi * np.arange(8) / 8
    with pytest.raises(isf.IsfError):
        isf.node_rate(phases, np.ones(8), phases, -np.ones(8))
    with pytest.raises(isf.IsfError):
        isf.phase_density([0.0, 1e6], 1.0)
    with pytest.raises(isf.IsfError):
        isf.phase_density([1e6], float("nan"))


# The bench's readers

def test_stage_that_drives_the_kicked_node():
    stage = bench().kicked_stage(CASES / "isf_ring.sp")
    assert stage["nets"]["ip"] == "p3" and stage["nets"]["in"] == "n3"
    assert (stage["kicked"], stage["partner"], stage["stages"]) == ("on", "op", 3)
    assert bench().top_net("vbs", stage["ring_ports"]) == "xring.vbs"
    assert bench().top_net("p3", stage["ring_ports"]) == "p3"


def test_two_drivers_fail():
    module = bench()
    with pytest.raises(module.IsfBenchError, match="2 stages"):
        module.kicked_stage(CASES / "isf_ring_two_drivers.sp")


def test_header_corner():
    module = bench()
    assert module.header_corner(CASES / "isf_header.spice") == {"name": "ss", "vdd": 0.665, "temp": 125.0}
    with pytest.raises(module.IsfBenchError):
        module.header_corner(CASES / "isf_header_no_vdd.spice")


def run_bench(run, corner="tt"):
    print(f"running benches/isf.py on {run}")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "isf.py"), "--corner", corner,
                           "--model-run", str(run), "--out", str(run / "out")], capture_output=True, text=True)


def test_missing_model_run_fails(tmp_path):
    done = run_bench(tmp_path)
    assert done.returncode == 1
    assert "parameters.json is missing" in done.stderr


def test_garbled_parameters_fail(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "isf_parameters_garbled.json", folder / "parameters.json")
    shutil.copy(CASES / "isf_header.spice", folder / "header.spice")
    shutil.copy(CASES / "isf_ring.sp", folder / "cells.spice")
    (folder / "ring_lock_000.txt").write_text("time v(p1) v(n1)\n")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    done = run_bench(tmp_path)
    assert done.returncode == 1
    assert "parameters.json" in done.stderr and "isf:" in done.stderr
