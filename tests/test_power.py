"""Power bench tests"""

import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from crissa.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
REFERENCE = 4e-9
PS = 1e-12


def power_bench():
    spec = importlib.util.spec_from_file_location("power_bench", ROOT / "benches" / "power.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


power = power_bench()


def record(cycles=12, step=1e-12):
    time = np.arange(int(round(cycles * REFERENCE / step)) + 1) * step
    edges = 0.7e-9 + REFERENCE * np.arange(cycles)
    return time, edges


# Averages over whole cycles

def test_ripple_averages_out_over_whole_cycles():
    time, edges = record()
    current = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * (time - 0.3e-9) / REFERENCE)
    assert power.cycle_mean(time, current, edges, 2, 5) == pytest.approx(1e-3, rel=1e-6)


def test_half_a_cycle_would_read_the_ripple():
    time, edges = record()
    current = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * (time - edges[0]) / REFERENCE)
    halves = np.sort(np.concatenate([edges, edges + REFERENCE / 2]))
    assert power.cycle_mean(time, current, halves, 0, 1) == pytest.approx(1e-3 + 1e-3 / np.pi, rel=1e-4)


def test_window_starts_at_the_first_edge_named():
    time, edges = record()
    current = np.where(time < edges[5], 1e-3, 3e-3)
    assert power.cycle_mean(time, current, edges, 5, 3) == pytest.approx(3e-3, rel=1e-3)
    assert power.cycle_mean(time, current, edges, 3, 2) == pytest.approx(1e-3, rel=1e-3)


def test_blocks_and_supply_in_watts():
    time, edges = record()
    small, large = np.full(time.size, 1e-3), np.full(time.size, 3e-3)
    powers, supply = power.block_powers(time, {"ring": large, "bias": small}, small + large, 0.7, edges, 2, 5)
    assert powers == {"ring": pytest.approx(2.1e-3), "bias": pytest.approx(0.7e-3)}
    assert supply == pytest.approx(2.8e-3)


def test_blocks_that_miss_the_supply_fail():
    time, edges = record()
    current = np.full(time.size, 1e-3)
    with pytest.raises(MeasurementError, match="blocks draw"):
        power.block_powers(time, {"ring": current}, 2 * current, 0.7, edges, 2, 5)


def test_supply_current_of_the_wrong_sign_fails():
    time, edges = record()
    current = np.full(time.size, 1e-3)
    with pytest.raises(MeasurementError, match="-i\\(vdd\\)"):
        power.block_powers(time, {"ring": -current}, -current, 0.7, edges, 2, 5)


@pytest.mark.parametrize("change, match", [
    (lambda t, s, e: (t, np.where(t > 10e-9, np.nan, s), e), "nan"),
    (lambda t, s, e: (t, s, e[:4]), "edges"),
    (lambda t, s, e: (t, s, e[::-1]), "rise"),
    (lambda t, s, e: (t, s, e + 30e-9), "outside"),
    (lambda t, s, e: (t, s[:-1], e), "shape"),
])
def test_garbled_records_fail(change, match):
    time, edges = record()
    time, signal, edges = change(time, np.full(time.size, 1e-3), edges)
    with pytest.raises(MeasurementError, match=match):
        power.cycle_mean(time, signal, edges, 2, 5)


def test_no_supply_voltage_fails():
    time, edges = record()
    current = np.full(time.size, 1e-3)
    with pytest.raises(MeasurementError, match="positive voltage"):
        power.block_powers(time, {"ring": current}, current, 0.0, edges, 2, 5)


# Output clock

def clock(time, rise, fall, duty, swing=0.6, common=0.55, period=250 * PS):
    """A trapezoid whose difference crosses zero rising at 0 and falling at duty of each period."""
    phase = np.mod(time + period / 4, period) - period / 4
    up = np.clip(phase / rise + 0.5, 0, 1)
    down = np.clip((phase - duty * period) / fall + 0.5, 0, 1)
    difference = swing * (up - down - 0.5)
    return common + difference / 2, common - difference / 2


@pytest.mark.parametrize("rise, fall, slowest", [(20 * PS, 30 * PS, 18 * PS), (30 * PS, 20 * PS, 18 * PS)])
def test_output_edges_duty_and_common_mode(rise, fall, slowest):
    time = np.arange(0, 3e-9, 0.25 * PS)
    positive, negative = clock(time, rise, fall, 0.45)
    figures = power.output_figures(time, positive, negative, 0.5e-9, 2.5e-9)
    assert figures["rise_s"] == pytest.approx(0.6 * rise, rel=1e-3)
    assert figures["fall_s"] == pytest.approx(0.6 * fall, rel=1e-3)
    assert figures["slowest_edge_s"] == pytest.approx(slowest, rel=1e-3)
    assert figures["duty_pct"] == pytest.approx(45.0, abs=0.01)
    assert figures["common_mode_v"] == pytest.approx(0.55, abs=1e-6)


def test_swapped_outputs_turn_the_duty_cycle_over():
    time = np.arange(0, 3e-9, 0.25 * PS)
    positive, negative = clock(time, 20 * PS, 20 * PS, 0.45)
    assert power.output_figures(time, negative, positive, 0.5e-9, 2.5e-9)["duty_pct"] == pytest.approx(55.0, abs=0.01)


@pytest.mark.parametrize("window, match", [((0.5e-9, 4e-9), "outside"), ((2.0e-9, 2.1e-9), "whole period")])
def test_output_outside_its_record_or_too_short_fails(window, match):
    time = np.arange(0, 3e-9, 0.25 * PS)
    positive, negative = clock(time, 20 * PS, 20 * PS, 0.5)
    with pytest.raises(MeasurementError, match=match):
        power.output_figures(time, positive, negative, *window)


def test_output_that_never_toggles_fails():
    time = np.arange(0, 3e-9, 0.25 * PS)
    with pytest.raises(MeasurementError, match="toggle"):
        power.output_figures(time, np.full(time.size, 0.6), np.full(time.size, 0.5), 0.5e-9, 2.5e-9)


def test_edge_levels_out_of_order_fail():
    time = np.arange(0, 3e-9, 0.25 * PS)
    positive, negative = clock(time, 20 * PS, 20 * PS, 0.5)
    with pytest.raises(MeasurementError, match="below"):
        power.edge_times(time, positive - negative, 0.2, -0.2, "rise")


# Model run, top and loop run

def test_preset_from_the_model_run():
    run = power.model_run(CASES / "power_model_run", "tt")
    assert (run["band"], round(run["vctrl"], 4), run["vdd"]) == (13, 0.3354, 0.7)


def test_model_run_at_another_corner_fails():
    with pytest.raises(MeasurementError, match="not at ss"):
        power.model_run(CASES / "power_model_run", "ss")


@pytest.mark.parametrize("folder", ["power_model_garbled", "no_such_run"])
def test_garbled_or_missing_parameters_fail(folder):
    with pytest.raises(MeasurementError, match="model run"):
        power.model_run(CASES / folder, "tt")


def test_model_run_without_its_header_fails(tmp_path):
    shutil.copy(CASES / "power_model_run" / "parameters.json", tmp_path)
    shutil.copy(CASES / "power_model_run" / "cells.spice", tmp_path)
    with pytest.raises(MeasurementError, match="header.spice"):
        power.model_run(tmp_path, "tt")


@pytest.mark.parametrize("text", ["* tt\n.temp 25\n", ".param vdd=0.7\n.param vdd=0.735\n"])
def test_header_without_one_supply_fails(text):
    with pytest.raises(MeasurementError, match="vdd"):
        power.header_vdd(text)


def test_every_block_gets_its_own_supply():
    text, blocks, new_ports, ports = power.split_top((CASES / "power_top.sp").read_text())
    assert blocks == ["bias", "amp", "top"]
    assert ports == ["vdd", "vss", "in", "out", "en"]
    assert new_ports == ["vdd_bias", "vdd_amp", "vdd_top", "vss", "in", "out", "en"]
    assert "Xamp vdd_amp vss in out ib amp gain=2" in text
    assert "Nen_p en_b en vdd_top vdd_top pmos_lvt nfin=2" in text
    assert " vdd " not in text


def test_the_real_top_splits_into_every_block():
    text, blocks, _, _ = power.split_top((ROOT / "analog" / "crissa.sp").read_text())
    assert {"bias", "refbuf", "ring", "sspd", "loopfilter", "divider", "pfd", "dzpump", "outbuf"} <= set(blocks)
    assert not any(word == "vdd" for line in text.splitlines()[1:] for word in line.split())


@pytest.mark.parametrize("case, match", [("power_top_unclosed.sp", ".ends"), ("power_top_twice.sp", "both")])
def test_garbled_top_fails(case, match):
    with pytest.raises(MeasurementError, match=match):
        power.split_top((CASES / case).read_text())


def test_top_without_its_subcircuit_fails():
    with pytest.raises(MeasurementError, match="0 subcircuits"):
        power.split_top((CASES / "power_top.sp").read_text(), name="crissa_core")


def test_loop_power_is_read_once(tmp_path):
    shutil.copy(CASES / "power_loop_command.log", tmp_path / "command.log")
    assert power.loop_power(tmp_path) == pytest.approx(2.6851e-3)


def test_loop_power_printed_twice_or_missing_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no command.log"):
        power.loop_power(tmp_path)
    shutil.copy(CASES / "power_loop_twice.log", tmp_path / "command.log")
    with pytest.raises(MeasurementError, match="2 times"):
        power.loop_power(tmp_path)
