"""Loop bench run length"""

import importlib.util
import subprocess
from pathlib import Path

import numpy as np
import pytest

from crissa.measure import MeasurementError, flag_agrees, locked, settling

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PS = 1e-12


def loop_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


BENCH = loop_bench()
CYCLES = BENCH.CYCLES


def settling_from(cycle, start=60 * PS, final=-7 * PS, cycles=CYCLES):
    """A phase error that falls linearly from start and stays within 1 ps of final from cycle on."""
    index = np.arange(cycles)
    falling = start + (final + 12 * PS - start) * index / cycle
    return np.where(index < cycle, falling, final + 0.5 * PS * (-1.0) ** index)


def flag_from(cycle, cycles=CYCLES):
    return (np.arange(cycles) >= cycle).astype(int)


# Run length from the environment

def test_ci_runs_the_bench_count():
    print(f"cycles: {CYCLES} without CRISSA_LOOP_CYCLES")
    assert BENCH.loop_cycles({}) == CYCLES
    assert 80 <= CYCLES < 120


def test_longer_runs_take_their_own_count():
    assert BENCH.loop_cycles({"CRISSA_LOOP_CYCLES": "120"}) == 120
    assert BENCH.loop_cycles({"CRISSA_LOOP_CYCLES": str(CYCLES)}) == CYCLES


@pytest.mark.parametrize("text", ["", "eighty", "120.5", "nan", "-120", str(CYCLES - 1), "40", "1001"])
def test_a_count_that_is_not_a_number_or_too_short_fails(text):
    print(f"cycles: CRISSA_LOOP_CYCLES={text!r}")
    with pytest.raises(MeasurementError):
        BENCH.loop_cycles({"CRISSA_LOOP_CYCLES": text})


@pytest.mark.parametrize("target, arguments", [("mismatch-loop", ["SEEDS=47", "CORNER=ff"]),
                                               ("agreement-tt-80ps", [])])
def test_runs_outside_ci_keep_120_cycles(target, arguments):
    print(f"cycles: make -n {target}")
    done = subprocess.run(["make", "-n", target, *arguments], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    line = next(line for line in done.stdout.splitlines() if "signoff sim" in line or "CRISSA_" in line)
    assert "CRISSA_LOOP_CYCLES=120" in line


# What the bench's count must show

def test_a_slow_settling_and_a_flag_at_cycle_69_fit_the_count():
    print(f"cycles: settled from cycle 21 and the flag raised at cycle 69, over {CYCLES} cycles")
    errors = settling_from(21)
    assert settling(errors) == (21, pytest.approx(-7 * PS, abs=0.1 * PS))
    assert locked(errors) == 1
    assert flag_agrees(errors, flag_from(69)) == 1
    assert CYCLES - 69 >= 16


def test_a_flag_that_rises_after_the_run_disagrees():
    print("cycles: the flag rises one cycle after the run's end")
    errors = settling_from(5)
    assert locked(errors) == 1
    assert flag_agrees(errors, flag_from(CYCLES)) == 0
    assert flag_agrees(errors, flag_from(CYCLES - 1)) == 1


def test_the_slow_loop_fails_in_the_bench_count_and_locks_in_120_cycles():
    print(f"cycles: the slow loop that settles at cycle 47 of 120, cut to {CYCLES} cycles")
    errors = np.loadtxt(CASES / "measure_trajectory_120.txt") * PS
    with pytest.raises(MeasurementError, match="not settled"):
        settling(errors[:CYCLES])
    assert locked(errors[:CYCLES]) == 0
    assert flag_agrees(errors[:CYCLES], flag_from(69)) == 0
    assert settling(errors)[0] == 47
    assert locked(errors) == 1


def test_a_drifting_loop_is_not_settled_and_not_locked(capsys):
    print("cycles: a drift of 0.3 ps a cycle over the whole run")
    errors = np.linspace(-12, 13, CYCLES) * PS
    assert BENCH.settled(errors, "ref_clk") is None
    assert "not settled" in capsys.readouterr().err
    assert locked(errors) == 0
    assert flag_agrees(errors, flag_from(69)) == 0
