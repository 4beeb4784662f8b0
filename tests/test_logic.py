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
from model.plant import Options, Plant, cold_start, scaled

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


def test_drift_frequency_of_one_picosecond():
    # 16 ring cycles in 4 ns less 1 ps
    assert plants.drift_frequency(1e-12) == pytest.approx(16 / (4e-9 - 1e-12), rel=1e-12)
    assert plants.drift_frequency(-2.9e-12) < 4e9 < plants.drift_frequency(2.9e-12)


def edge_pins(**changes):
    pins = dict(band=11, vctrl_preset=0, helper_en=1, sspd_en=0, pd=0)
    pins.update(changes)
    return pins


def sampled(plant, error_s, **changes):
    """The plant's phase_ok at one reference edge with the ring error_s from its stable point."""
    frequency = plant.frequency(plant.vctrl) or 4e9
    plant.ring = math.floor(plant.ring + 0.5) + error_s * frequency
    plant.edge(edge_pins(**changes))
    return plant.ok


def test_window_closed_near_the_falling_crossing():
    params = typical()
    plain = Plant(params, Options(), 0)
    windowed = plants.WindowPlant(params, Options(), 0)
    for plant in (plain, windowed):
        plant.pins.update(edge_pins())
    # The model's sine is inside its window in volts near both crossings
    assert sampled(plain, 0.0) and sampled(plain, 124e-12)
    assert sampled(windowed, 0.0) and sampled(windowed, 5e-12)
    assert not sampled(windowed, 124e-12) and not sampled(windowed, -120e-12)
    assert not sampled(windowed, 40e-12)


def test_tune_runs_the_band_at_the_frequency():
    plant = plants.WindowPlant(typical(), Options(), 0)
    plant.pins.update(edge_pins())
    plant.filter.hold(plant.tune(4.002e9))
    assert plant.frequency(plant.vctrl) == pytest.approx(4.002e9, rel=1e-9)
    with pytest.raises(ValueError):
        plant.tune(9e9)


def run_plant(plant, pin_rows):
    """Step a plant over one reference edge for each row of pins, and return its errors."""
    for cycle, pins in enumerate(pin_rows):
        plant.edge(pins)
        plant.advance(4000 * (cycle + 1))
    return [error for _, error in plant.errors]


@pytest.mark.parametrize("error_s, wrapped_s", [(104e-12, 104e-12), (-166e-12, 84e-12), (136e-12, -114e-12)])
def test_handoff_placed_at_its_error(error_s, wrapped_s):
    plant = plants.HandoffPlant(typical(), Options(), 0, error_s=error_s)
    helper, sampling = edge_pins(), edge_pins(helper_en=0, sspd_en=1)
    errors = run_plant(plant, [helper, helper, sampling])
    assert errors[2] == pytest.approx(wrapped_s, abs=0.01e-12)
    assert plant.handoffs == 1


def test_handoff_sets_its_residual():
    plant = plants.HandoffPlant(typical(), Options(), 0, error_s=-166e-12, residual_hz=3e6)
    run_plant(plant, [edge_pins()] * 2)
    plant.edge(edge_pins(helper_en=0, sspd_en=1))
    assert plant.frequency(plant.vctrl) == pytest.approx(4.003e9, rel=1e-9)
    # The wrap is one ring period at the residual's frequency
    assert plant.errors[-1][1] == pytest.approx(-166e-12 + 1 / 4.003e9, abs=0.01e-12)


def test_handoff_plant_never_shows_the_window_to_the_helper():
    plant = plants.HandoffPlant(typical(), Options(), 0, error_s=0.0)
    plant.pins.update(edge_pins())
    plant.filter.hold(plant.tune(4e9))
    assert not sampled(plant, 0.0)
    assert sampled(plant, 0.0, helper_en=0, sspd_en=1)


def test_handoff_needs_finite_figures():
    with pytest.raises(ValueError):
        plants.HandoffPlant(typical(), Options(), 0, error_s=float("nan"))


@pytest.mark.parametrize("drift_s", [2.9e-12, -2.9e-12])
def test_window_drift_enters_from_outside(drift_s):
    plant = plants.WindowDriftPlant(typical(), Options(), 0, drift_s=drift_s, lead_cycles=3)
    search = edge_pins(helper_en=0)
    errors = run_plant(plant, [search] + [edge_pins()] * 8)
    steps = [later - earlier for earlier, later in zip(errors[1:], errors[2:])]
    assert steps == pytest.approx([drift_s] * len(steps), abs=0.01e-12)
    low, high = plant.window
    assert errors[1] == pytest.approx(low - 3 * drift_s if drift_s > 0 else high - 3 * drift_s, abs=0.01e-12)
    # Three samples outside, then five inside, and no helper charge while it drifts
    assert plant.samples == [False] * 3 + [True] * 5
    assert plant.active == []


def test_window_drift_counts_the_run_before_the_handoff():
    plant = plants.WindowDriftPlant(typical(), Options(), 0, drift_s=2.9e-12, lead_cycles=2)
    run_plant(plant, [edge_pins(helper_en=0)] + [edge_pins()] * 6 + [edge_pins(helper_en=0, sspd_en=1)])
    assert plant.run_at_handoff == 4
    assert not plant.drifting


def test_trailing_run():
    assert plants.trailing_run([True, False, True, True]) == 2
    assert plants.trailing_run([True, True, False]) == 0
    assert plants.trailing_run([]) == 0
    with pytest.raises(ValueError):
        plants.trailing_run([True, 1])


def test_runt_share_counts_cycles_once():
    # Two runts in one cycle, one in another, one after the end and one before the span
    runts = [100, 200, 4100 * 3, 40_000, -8000 - 1]
    assert plants.runt_share(runts, 40_000, 10) == pytest.approx(0.2)
    assert plants.runt_share([], 40_000, 10) == 0.0
    with pytest.raises(ValueError):
        plants.runt_share(runts, 40_000, 0)


def test_settled_after_the_last_error_outside():
    assert plants.settled_after([40e-12, -12e-12, 3e-12, 11e-12, 2e-12], 10e-12) == 4
    assert plants.settled_after([1e-12, -2e-12], 10e-12) == 0
    with pytest.raises(ValueError):
        plants.settled_after([1e-12, float("nan")], 10e-12)
    with pytest.raises(ValueError):
        plants.settled_after([], 10e-12)


def runt_plant(width_ps, up=True):
    """A runt plant with one PFD pulse of width_ps, up (reference first) or down."""
    plant = plants.RuntPlant(typical(), Options(helper_centre_s=0.0), 0)
    plant.pins.update(edge_pins())
    plant.filter.hold(plant.tune(4e9))
    if up:
        plant.up_since = plant.time - width_ps
        plant.dn_since = None
        plant._divided_edge()
    else:
        plant.dn_since = plant.time - width_ps
        plant.edge(edge_pins())
    plant.advance(4000)
    return plant


@pytest.mark.parametrize("up", [True, False])
def test_runt_just_inside_the_dead_zone(up):
    params = typical()
    dead_zone = round(1e12 * (params.dead_zone_up_s if up else params.dead_zone_dn_s))
    plant = runt_plant(dead_zone - 1, up)
    assert len(plant.runts) == 1
    start, end = plant.active[0]
    assert end - start == 10


@pytest.mark.parametrize("up", [True, False])
def test_short_pulse_gives_no_runt(up):
    plant = runt_plant(40, up)
    assert plant.runts == [] and plant.active == []


def test_runt_length_grows_towards_the_edge():
    dead_zone = round(typical().dead_zone_up_s * 1e12)
    lengths = []
    for short in (20, 10, 0):
        start, end = runt_plant(dead_zone - short).active[0]
        lengths.append(end - start)
    assert lengths == [4, 7, 10]


def test_runt_span_must_be_positive():
    with pytest.raises(ValueError):
        plants.RuntPlant(typical(), Options(), 0, runt_span_s=0.0)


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
