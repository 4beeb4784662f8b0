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


def _fake_ngspice(monkeypatch, failing):
    """Replace one ngspice run: a deck holding any of the failing texts fails, others pass."""
    decks = []

    def run_once(deck, name, where=None):
        decks.append(deck)
        (Path(where) / f"{name}.log").write_text(f"run {len(decks)}\n")
        if any(text in deck for text in failing):
            raise SimulationError(f"{name}: failed")
        return f"run {len(decks)}\n"

    monkeypatch.setattr(spice, "_run_once", run_once)
    return decks


def test_a_failed_klu_run_runs_again_without_klu(tmp_path, monkeypatch):
    decks = _fake_ngspice(monkeypatch, [spice.SOLVER])
    deck = f"title\n.control\nset num_threads=1\n{spice.SOLVER}\nrun\n.endc\n.end\n"
    assert spice.run(deck, "ring", tmp_path) == "run 2\n"
    assert spice.SOLVER in decks[0] and spice.SOLVER not in decks[1]
    assert decks[1] == deck.replace(f"\n{spice.SOLVER}\n", "\n")
    assert (tmp_path / "ring.klu.log").read_text() == "run 1\n"


def test_a_failed_run_without_klu_is_not_repeated(tmp_path, monkeypatch):
    decks = _fake_ngspice(monkeypatch, ["run"])
    with pytest.raises(SimulationError):
        spice.run("title\n.control\nrun\n.endc\n.end\n", "plain", tmp_path)
    assert len(decks) == 1


def test_a_run_that_fails_with_both_solvers_raises(tmp_path, monkeypatch):
    decks = _fake_ngspice(monkeypatch, ["run"])
    with pytest.raises(SimulationError):
        spice.run(f"title\n.control\n{spice.SOLVER}\nrun\n.endc\n.end\n", "both", tmp_path)
    assert len(decks) == 2


def test_a_passing_klu_run_runs_once(tmp_path, monkeypatch):
    decks = _fake_ngspice(monkeypatch, ["never"])
    spice.run(f"title\n.control\n{spice.SOLVER}\nrun\n.endc\n.end\n", "once", tmp_path)
    assert len(decks) == 1
