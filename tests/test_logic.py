"""Logic bench, reset test and cold start tests"""

import functools
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from crissa import cosim
from model.parameters import Parameters
from model.plant import Options, cold_start, scaled

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "logic"
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import plants  # noqa: E402
import run as logic_run  # noqa: E402


def needs_tool(name):
    """A missing tool fails the test, never skips it."""
    def wrap(test):
        @functools.wraps(test)
        def checked(*args, **kwargs):
            assert shutil.which(name), f"{name} is not installed"
            return test(*args, **kwargs)
        return checked
    return wrap


needs_icarus = needs_tool("iverilog")


# Case results

def test_passed_cases_count_no_failure():
    assert cosim.case_failures(CASES / "cases_passed.json") == []


def test_missed_cases_are_each_counted():
    assert cosim.case_failures(CASES / "cases_missed.json") == ["cycle_slip_after_lock", "band_sweep scale 0.6525"]


@pytest.mark.parametrize("name", ["cases_garbled.json", "cases_cut.json", "cases_empty.json", "cases_twice.json",
                                  "no_such_file.json"])
def test_bad_case_results_fail(name):
    with pytest.raises(cosim.CosimError):
        cosim.case_failures(CASES / name)


def write_rows(folder, rows):
    path = folder / "cases.json"
    path.write_text(json.dumps(rows))
    return path


def test_listed_miss_is_not_counted(tmp_path):
    path = write_rows(tmp_path, [dict(name="a", passed=False, detail="", listed=True),
                                 dict(name="b", passed=False, detail="", listed=False),
                                 dict(name="c", passed=True, detail="", listed=True),
                                 dict(name="d", passed=False, detail="")])
    assert logic_run.misses(path) == (["b", "d"], ["a"])


@pytest.mark.parametrize("listed", ["yes", 1, None])
def test_garbled_listed_mark_fails(tmp_path, listed):
    path = write_rows(tmp_path, [dict(name="a", passed=False, detail="", listed=listed)])
    with pytest.raises(cosim.CosimError):
        logic_run.misses(path)


def test_missing_results_fail(tmp_path):
    with pytest.raises(cosim.CosimError):
        logic_run.misses(tmp_path / "cases.json")


# Band check

def counts_with(values, first=9):
    """32 falling counts holding values from band first on, the rest 3 counts apart."""
    before = [values[0] + 3 * (first - band) for band in range(first)]
    after = [values[-1] - 3 * (index + 1) for index in range(32 - first - len(values))]
    return before + list(values) + after


def garbled(band, value):
    counts = counts_with([140.0, 134.0, 127.0, 120.0])
    counts[band] = value
    return counts


def test_window_count_at_target():
    assert plants.window_counts([4.0e9, 2.0e9]) == pytest.approx([128.0, 64.0])


def test_nearer_neighbour_is_kept():
    counts = counts_with([140.0, 134.0, 127.0, 120.0])
    assert plants.kept_bands(counts) == {11}


def test_nearer_result_is_kept():
    counts = counts_with([140.0, 129.0, 122.0, 118.0])
    assert plants.kept_bands(counts) == {10}


def test_close_distances_allow_either_band():
    counts = counts_with([140.0, 130.5, 127.0, 120.0])
    assert plants.kept_bands(counts) == {10, 11}


def test_no_band_reaching_the_target_compares_band_zero():
    assert plants.kept_bands([120.0 - 3 * band for band in range(32)]) == {0}


def test_every_band_above_the_target_keeps_band_31():
    assert plants.kept_bands([300.0 - band for band in range(32)]) == {31}


@pytest.mark.parametrize("counts", [[130.0] * 31, garbled(5, float("nan")), garbled(5, 300.0), garbled(31, -1.0)])
def test_garbled_counts_fail(counts):
    with pytest.raises(ValueError):
        plants.kept_bands(counts)


# Plants of the special cases

def typical():
    return Parameters.load(CASES / "parameters_tt.json")


def test_preset_time_constant_from_the_notes():
    # 14.1 mV left of 0.332 V after 0.3 us
    assert plants.preset_tau_s("ss") == pytest.approx(94.97e-9, rel=1e-3)
    assert plants.preset_tau_s("ff") < plants.preset_tau_s("tt") < plants.preset_tau_s("ss")


def test_settling_preset_covers_one_time_constant(tmp_path):
    params = typical()
    plant = plants.SettlingPlant(params, Options(), 0, tau_s=100e-9, start_v=0.0)
    plant.edge(dict(band=11, vctrl_preset=1, helper_en=0, sspd_en=0, pd=0))
    plant.advance(100_000)
    assert plant.vctrl == pytest.approx(params.vdd / 2 * (1 - math.exp(-1)), abs=1e-4)


def test_settling_preset_needs_a_time_constant():
    with pytest.raises(ValueError):
        plants.SettlingPlant(typical(), Options(), 0, tau_s=0.0)


def test_phase_window_at_half_slope():
    params = scaled(typical(), sampler_slope_v_per_s=5e9)
    low, high = plants.phase_window_s(params, 4e9)
    assert low == pytest.approx(-40.75e-12, abs=0.1e-12)
    assert high == pytest.approx(50.5e-12, abs=0.1e-12)


def test_phase_window_must_hold_zero():
    params = scaled(typical(), window_low_v=0.01, window_high_v=0.05)
    with pytest.raises(ValueError):
        plants.phase_window_s(params, 4e9)


def drift_errors(drift_s, band=11, cycles=6):
    plant = plants.DriftPlant(typical(), Options(sspd_stuck_off=True), 0, drift_s=drift_s)
    pins = dict(band=band, vctrl_preset=0, helper_en=1, sspd_en=0, pd=0)
    plant.edge(pins)
    plant.advance(4000)
    pins.update(helper_en=0, sspd_en=1)
    for cycle in range(cycles):
        plant.edge(pins)
        plant.advance(4000 * (cycle + 2))
    return plant, [error for _, error in plant.errors[1:]]


@pytest.mark.parametrize("drift_s", [1e-12, -0.4e-12])
def test_drift_moves_the_error_by_its_rate(drift_s):
    plant, errors = drift_errors(drift_s)
    steps = [later - earlier for earlier, later in zip(errors, errors[1:])]
    assert steps == pytest.approx([drift_s] * len(steps), abs=0.01e-12)
    assert plants.drift_per_cycle_s(plant) == pytest.approx(drift_s, abs=0.01e-12)

    # The drift starts outside the window, on the side it moves in from
    low, high = plants.phase_window_s(plant.params, plant.drift_frequency())
    assert errors[0] == pytest.approx(low - 1e-12 if drift_s > 0 else high + 1e-12, abs=0.01e-12)
    assert plant.handoffs == 1


def test_drift_needs_the_pump_off_and_a_rate():
    with pytest.raises(ValueError):
        plants.DriftPlant(typical(), Options(), 0, drift_s=1e-12)
    with pytest.raises(ValueError):
        plants.DriftPlant(typical(), Options(sspd_stuck_off=True), 0, drift_s=0.0)


def test_drift_on_a_band_that_cannot_reach_fails():
    with pytest.raises(ValueError):
        drift_errors(1e-12, band=0)


# Reset log

def test_reset_log_counts():
    assert cosim.unknown_outputs((CASES / "reset_log_clean.txt").read_text()) == 0
    assert cosim.unknown_outputs((CASES / "reset_log_unknown.txt").read_text()) == 3


@pytest.mark.parametrize("name", ["reset_log_no_total.txt", "reset_log_two_totals.txt"])
def test_bad_reset_log_fails(name):
    with pytest.raises(cosim.CosimError):
        cosim.unknown_outputs((CASES / name).read_text())


def planted_copy(folder, patch):
    """The RTL copied to folder with the deliberate bug of patch applied."""
    lines = patch.read_text().splitlines()
    target = next(line[6:] for line in lines if line.startswith("+++ b/"))
    old = "\n".join(line[1:] for line in lines if line.startswith("-") and not line.startswith("---"))
    new = "\n".join(line[1:] for line in lines if line.startswith("+") and not line.startswith("+++"))
    for name in cosim.RTL:
        shutil.copy(ROOT / "rtl" / name, folder / name)
    text = (folder / target).read_text()
    assert text.count(old) >= 1, "the planted patch no longer applies"
    (folder / target).write_text(text.replace(old, new, 1))


def reset_bench(env):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "reset" / "run.py")], capture_output=True,
                          text=True, env={**os.environ, **env})
    return done.returncode, done.stdout + done.stderr


@needs_icarus
def test_reset_bench_passes_the_rtl(tmp_path):
    print("reset test on the RTL")
    code, log = reset_bench({"SIGNOFF_DIR": str(tmp_path)})
    assert code == 0, log
    assert "unknown_outputs = 0" in log


@needs_icarus
def test_reset_bench_catches_an_output_left_unreset(tmp_path):
    print("reset test on a copy with sspd_en left out of the reset")
    planted_copy(tmp_path, CASES / "planted" / "sspd_en_not_reset.patch")
    code, log = reset_bench({"SIGNOFF_DIR": str(tmp_path), "CRISSA_RTL": str(tmp_path)})
    assert code == 0, log
    assert cosim.unknown_outputs(log) > 0


@needs_icarus
def test_reset_bench_catches_the_bypass_flag_left_unreset(tmp_path):
    print("reset test on a copy with the bypass flag left out of the reset")
    planted_copy(tmp_path, CASES / "planted" / "bypass_flag_not_reset.patch")
    code, log = reset_bench({"SIGNOFF_DIR": str(tmp_path), "CRISSA_RTL": str(tmp_path)})
    assert code == 0, log
    assert cosim.unknown_outputs(log) > 0


@needs_icarus
def test_reset_bench_fails_without_rtl(tmp_path):
    code, _ = reset_bench({"SIGNOFF_DIR": str(tmp_path), "CRISSA_RTL": str(tmp_path)})
    assert code != 0


# Synthesis

@needs_tool("yosys")
def test_rtl_synthesises_without_latches(tmp_path):
    print("synthesising crissa_ctrl in Yosys")
    sources = " ".join(str(path) for path in cosim.rtl_sources())
    done = subprocess.run(["yosys", "-p", f"read_slang {sources} --top crissa_ctrl; synth -top crissa_ctrl; "
                           "select -assert-none t:$_DLATCH_* t:$dlatch t:$_SR_*; stat"],
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr
    assert "$_DFF" in done.stdout


# Cold start

@needs_icarus
def test_cold_start_locks_at_typical(tmp_path):
    print("cold start of the RTL against the plant with the typical parameters")
    figures = cold_start(Parameters.load(CASES / "parameters_tt.json"), tmp_path)
    assert 1.0 < figures["lock_us"] < 3.0
    assert figures["flag_us"] <= figures["lock_us"]
    assert abs(figures["frequency_ghz"] - 4.0) < 1e-3
    assert figures["overlap_cycles"] == 0 and figures["false_lock_cycles"] == 0
    assert figures["retries"] == 0


@needs_icarus
def test_cold_start_reports_no_lock(tmp_path):
    params = Parameters.load(CASES / "parameters_tt.json")
    params.band_table_hz = [[2 * value for value in row] for row in params.band_table_hz]
    with pytest.raises(RuntimeError):
        cold_start(params, tmp_path)


@needs_icarus
def test_cocotb_run_without_the_test_fails(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.run_cocotb(tmp_path, "closed_loop", "no_such_test", {})
