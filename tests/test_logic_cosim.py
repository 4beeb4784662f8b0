"""Lock logic inside ngspice through d_cosim"""

import functools
import re
import shutil
import subprocess

import pytest

from crissa import cosim

NODES = dict(ref_clk="ref", div4_clk="div4", phase_ok="ok", sspd_en="sspd", helper_en="helper", locked="lock")


def needs_tools(test):
    """A missing simulator fails the test, never skips it."""
    @functools.wraps(test)
    def checked(*args, **kwargs):
        assert shutil.which("ngspice") and shutil.which("iverilog"), "ngspice or iverilog is not installed"
        cosim.bridge()
        return test(*args, **kwargs)
    return checked


def run_deck(folder, phase_ok_source, div4_period_ns=1.0, edge_ps=20, logic=None):
    lines = cosim.lock_logic(logic or folder, 12, 0.7, NODES, relative_to=folder if logic else None)
    deck = "\n".join(["lock logic in ngspice"] + lines + [
        "vref ref 0 pulse(0 0.7 1n 20p 20p 1.98n 4n)",
        f"vdiv div4 0 pulse(0 0.7 0.3n {edge_ps}p {edge_ps}p {div4_period_ns / 2 - edge_ps / 1000:.3f}n {div4_period_ns}n)",
        f"vok ok 0 {phase_ok_source}",
        "rs sspd 0 1meg", "rh helper 0 1meg", "rl lock 0 1meg",
        # The flag needs 64 good cycles after sspd_en rises, so it rises near 270 ns
        ".tran 10p 400n",
        ".control", "set num_threads=1", "run",
        "meas tran sspd_end find v(sspd) at=390n",
        "meas tran helper_end find v(helper) at=390n",
        "meas tran lock_end find v(lock) at=390n",
        "meas tran sspd_rise when v(sspd)=0.35 rise=1",
        "meas tran lock_rise when v(lock)=0.35 rise=1",
        ".endc", ".end", ""])
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    return {key: float(value) for key, value in re.findall(r"(?m)^(\w+)\s+=\s+([-+\d.e]+)", log)}


@needs_tools
def test_locks_on_good_phase_and_count(tmp_path):
    print("running the lock logic in ngspice with phase_ok high and div4_clk at 1 GHz")
    figures = run_deck(tmp_path, "dc 0.7")
    assert figures["sspd_end"] > 0.6 and figures["helper_end"] < 0.1
    assert figures["lock_end"] > 0.6
    # Sampling pump on from the third reference edge at 9 ns, through the 10 ps delays
    assert 9.0e-9 < figures["sspd_rise"] < 9.2e-9
    # Lock 64 good cycles later, flagged on the next edge
    assert 64 * 4e-9 < figures["lock_rise"] - figures["sspd_rise"] < 66 * 4e-9


@needs_tools
def test_locks_from_a_folder_with_capitals(tmp_path):
    print("running the lock logic from a run folder whose path has capitals, named relative to it")
    # ngspice lowers the case of the model line, so an absolute path with capitals named no file
    folder = tmp_path / "CleanClone" / "Run"
    folder.mkdir(parents=True)
    lines = cosim.lock_logic(folder / "logic", 12, 0.7, NODES, relative_to=folder)
    assert 'sim_args=["logic/crissa_lock"]' in "\n".join(lines)
    figures = run_deck(folder, "dc 0.7", logic=folder / "logic")
    assert figures["lock_end"] > 0.6


@needs_tools
def test_slow_edges_count_once(tmp_path):
    print("running the lock logic in ngspice with div4_clk edges of 400 ps")
    # Two bridge thresholds made each slow edge 0 to x to 1, two rising edges for Icarus, and the count read high
    figures = run_deck(tmp_path, "dc 0.7", edge_ps=400)
    assert figures["lock_end"] > 0.6


@needs_tools
def test_no_lock_on_bad_phase(tmp_path):
    print("running the lock logic in ngspice with phase_ok low")
    figures = run_deck(tmp_path, "dc 0")
    assert figures["lock_end"] < 0.1 and figures["sspd_end"] > 0.6


@needs_tools
def test_no_lock_on_wrong_count(tmp_path):
    print("running the lock logic in ngspice with div4_clk 3% slow")
    figures = run_deck(tmp_path, "dc 0.7", div4_period_ns=1.03)
    assert figures["lock_end"] < 0.1


def test_rejects_wrong_pins(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.lock_logic(tmp_path, 12, 0.7, dict(NODES, extra="x"))
    with pytest.raises(cosim.CosimError):
        cosim.lock_logic(tmp_path, 32, 0.7, NODES)
