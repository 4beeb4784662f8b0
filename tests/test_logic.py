"""Logic bench, reset test and cold start tests"""

import functools
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from crissa import cosim
from model.parameters import Parameters
from model.plant import cold_start

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "logic"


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
