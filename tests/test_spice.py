"""Waveform and log reader tests"""

from pathlib import Path

import numpy as np
import pytest

from crissa import spice
from crissa.spice import SimulationError, read_wrdata, values

CASES = Path(__file__).parent / "cases"
STOP = 0.6e-9


# Waveform files

def test_good_waveform_gives_columns_by_name():
    wave = read_wrdata(CASES / "spice_good.txt", stop=STOP)
    assert list(wave) == ["time", "v(ck)", "v(p)", "v(n)"]
    assert wave["time"].size == 330
    assert wave["time"][-1] == pytest.approx(STOP)
    assert wave["v(p)"][3] == pytest.approx(0.500301593)
    assert np.all(wave["v(p)"] + wave["v(n)"] == pytest.approx(1.0))


def test_waveform_ending_before_the_stop_time_raises():
    with pytest.raises(SimulationError, match="before"):
        read_wrdata(CASES / "spice_truncated.txt", stop=STOP)


def test_waveform_with_a_cut_last_row_raises():
    with pytest.raises(SimulationError, match="garbled|do not match"):
        read_wrdata(CASES / "spice_cut_row.txt", stop=STOP)


@pytest.mark.parametrize("name", ["spice_empty.txt", "spice_header_only.txt"])
def test_empty_waveform_raises(name):
    with pytest.raises(SimulationError, match="empty"):
        read_wrdata(CASES / name)


def test_missing_waveform_raises():
    assert not (CASES / "spice_missing.txt").exists()
    with pytest.raises(SimulationError, match="no waveform file"):
        read_wrdata(CASES / "spice_missing.txt")


def test_waveform_with_a_non_number_raises():
    with pytest.raises(SimulationError, match="garbled"):
        read_wrdata(CASES / "spice_garbled.txt")


def test_waveform_with_nan_raises():
    with pytest.raises(SimulationError, match="nan"):
        read_wrdata(CASES / "spice_nan.txt")


def test_waveform_whose_time_goes_back_raises():
    with pytest.raises(SimulationError, match="time does not increase"):
        read_wrdata(CASES / "spice_backwards.txt")


# Log figures

def test_values_reads_printed_and_echoed_figures():
    found = values((CASES / "spice_log.txt").read_text())
    assert found["tcross"] == pytest.approx(2.5e-10)
    assert found["swing"] == pytest.approx(0.1499998)
    assert found["period"] == pytest.approx(2.5e-10)


def test_values_leaves_out_a_failed_measure():
    assert "vbad" not in values((CASES / "spice_log.txt").read_text())


def test_values_reads_measures_that_print_their_points():
    found = values((CASES / "spice_log.txt").read_text())
    assert "vmax" in found and "tdelay" in found, "meas lines that end in at=, targ= or trig= are dropped"
    assert found["vmax"] == pytest.approx(0.6499998)
    assert found["tdelay"] == pytest.approx(4e-11)


def test_values_reads_signs_exponents_and_case():
    found = values("Slope_MV_PS = +8.25\n  offset = -1.5e-03  \ncount = 128\n")
    assert found == {"slope_mv_ps": 8.25, "offset": -1.5e-3, "count": 128.0}


def test_values_skips_lines_that_are_not_figures():
    assert values("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 330\n") == {}
    assert values("") == {}


def test_values_with_a_garbled_number_raises():
    with pytest.raises(ValueError):
        values("freq = 4.0.1e9\n")


# Runs with a fallback

def fake_runs(monkeypatch, failing):
    ran = []

    def run(deck, name):
        ran.append(deck)
        if deck in failing:
            raise SimulationError(f"{name}: {deck} failed")
        return f"log of {deck}"

    monkeypatch.setattr(spice, "run", run)
    return ran


def test_the_first_passing_deck_ends_the_runs(monkeypatch):
    ran = fake_runs(monkeypatch, failing=set())
    assert spice.run_first_passing(["fine", "finer"], "x", "with finer steps") == "log of fine"
    assert ran == ["fine"]


def test_a_failed_deck_is_followed_by_the_next(monkeypatch, capsys):
    ran = fake_runs(monkeypatch, failing={"fine"})
    assert spice.run_first_passing(["fine", "finer"], "x", "with finer steps") == "log of finer"
    assert ran == ["fine", "finer"]
    assert "again with finer steps" in capsys.readouterr().err


def test_a_failed_last_deck_raises(monkeypatch):
    fake_runs(monkeypatch, failing={"fine", "finer"})
    with pytest.raises(SimulationError, match="finer failed"):
        spice.run_first_passing(["fine", "finer"], "x", "with finer steps")


def test_no_deck_raises():
    with pytest.raises(SimulationError, match="no deck"):
        spice.run_first_passing([], "x", "with finer steps")
