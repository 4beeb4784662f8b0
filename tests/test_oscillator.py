"""Oscillator measurement tests"""

import math
import struct
from pathlib import Path

import numpy as np
import pytest

from crissa import oscillator as osc
from crissa.oscillator import OscillatorError

CASES = Path(__file__).parent / "cases"
GHZ = 1e9


def sine(freq, stop, step=1e-12, phase=0.0, amplitude=0.1):
    time = np.arange(int(round(stop / step)) + 1) * step
    return time, amplitude * np.sin(2 * math.pi * freq * time + phase)


def linear_ring(band, vctrl):
    """A made-up band table: 4.4 GHz at band 0 falling 100 MHz a band, 45% a volt of tuning."""
    return (4.4 * GHZ - 0.1 * GHZ * band) * (1 + 0.45 * (vctrl - 0.35))


# Band codes

def test_band_bits_put_band4_first():
    print("band code 11 is 01011")
    assert osc.band_bits(11) == [0, 1, 0, 1, 1]
    assert osc.band_bits(0) == [0, 0, 0, 0, 0]
    assert osc.band_bits(31) == [1, 1, 1, 1, 1]
    assert osc.band_bits(16) == [1, 0, 0, 0, 0]


@pytest.mark.parametrize("code", [-1, 32, 2.5, "3", None, True])
def test_band_bits_refuse_bad_codes(code):
    with pytest.raises(OscillatorError, match="band code"):
        osc.band_bits(code)


# Frequency and swing

def test_cycle_frequency_of_a_known_sine():
    print("20 cycles of a 4 GHz sine")
    time, signal = sine(4 * GHZ, 8e-9)
    freq, first, last = osc.cycle_frequency(time, signal, start=1e-9, cycles=20)
    assert freq == pytest.approx(4 * GHZ, rel=1e-5)
    assert first == pytest.approx(1e-9, abs=0.05e-12)
    assert last - first == pytest.approx(20 * 250e-12, abs=0.1e-12)


def test_cycle_frequency_counts_rising_edges_only():
    print("an inverted sine starts half a period later")
    time, signal = sine(4 * GHZ, 8e-9, phase=math.pi)
    freq, first, _ = osc.cycle_frequency(time, signal, start=1e-9, cycles=20)
    assert freq == pytest.approx(4 * GHZ, rel=1e-5)
    assert first == pytest.approx(1.125e-9, abs=0.05e-12)


def test_cycle_frequency_tells_2_from_4_ghz():
    time, signal = sine(2 * GHZ, 14e-9)
    assert osc.cycle_frequency(time, signal, start=1e-9)[0] == pytest.approx(2 * GHZ, rel=1e-5)


def test_cycle_frequency_needs_enough_cycles():
    time, signal = sine(4 * GHZ, 4e-9)
    with pytest.raises(OscillatorError, match="rising crossings"):
        osc.cycle_frequency(time, signal, start=1e-9, cycles=20)


def test_cycle_frequency_fails_on_a_dead_ring():
    time = np.arange(1000) * 1e-12
    with pytest.raises(OscillatorError, match="0 rising crossings"):
        osc.cycle_frequency(time, np.full(time.size, 0.01), start=0.0)


@pytest.mark.parametrize("signal", [[], [0.1, float("nan"), -0.1], "garbage"])
def test_cycle_frequency_refuses_garbled_input(signal):
    with pytest.raises(OscillatorError):
        osc.cycle_frequency(np.arange(3) * 1e-12, signal)


def test_peak_to_peak_of_a_known_sine():
    time, signal = sine(4 * GHZ, 4e-9, amplitude=0.1)
    assert osc.peak_to_peak(time, signal + 0.5, 1e-9, 3e-9) == pytest.approx(0.2, rel=1e-4)


def test_peak_to_peak_needs_samples_in_the_window():
    time, signal = sine(4 * GHZ, 4e-9)
    with pytest.raises(OscillatorError, match="no samples"):
        osc.peak_to_peak(time, signal, 5e-9, 6e-9)


# Overlap, steps and monotonicity

def test_overlap_of_two_known_bands_in_both_orders():
    print("4.0 to 4.6 GHz against 3.8 to 4.3 GHz overlap by 0.3 of a 0.5 GHz band")
    faster, slower = (4.0 * GHZ, 4.6 * GHZ), (3.8 * GHZ, 4.3 * GHZ)
    assert osc.band_overlap_pct(faster, slower) == pytest.approx(60.0)
    assert osc.band_overlap_pct(slower, faster) == pytest.approx(60.0)


def test_a_gap_between_bands_is_negative():
    assert osc.band_overlap_pct((4.5 * GHZ, 5.0 * GHZ), (4.0 * GHZ, 4.3 * GHZ)) == pytest.approx(-200 / 3)


@pytest.mark.parametrize("band", [(4.6 * GHZ, 4.0 * GHZ), (4.0 * GHZ, 4.0 * GHZ), (4.0 * GHZ,), "x"])
def test_overlap_refuses_reversed_or_garbled_ranges(band):
    with pytest.raises(OscillatorError):
        osc.band_overlap_pct(band, (3.8 * GHZ, 4.3 * GHZ))


def test_overlaps_of_a_band_table():
    print("reading", CASES / "oscillator_bands.txt")
    table = osc.read_band_table(CASES / "oscillator_bands.txt")
    overlaps = osc.adjacent_overlaps_pct(table["f_low_hz"], table["f_high_hz"])
    assert overlaps == pytest.approx([50.0, 80.0, 60.0])
    assert osc.worst(overlaps) == pytest.approx(50.0)


def test_overlaps_need_matching_lists():
    with pytest.raises(OscillatorError, match="same length"):
        osc.adjacent_overlaps_pct([5 * GHZ, 4 * GHZ], [6 * GHZ])


def test_worst_picks_the_lowest_in_both_orders():
    assert osc.worst([30.0, 25.0]) == 25.0
    assert osc.worst([25.0, 30.0]) == 25.0


def test_worst_picks_the_highest_in_both_orders():
    assert osc.worst([3.0, 7.0], lowest=False) == 7.0
    assert osc.worst([7.0, 3.0], lowest=False) == 7.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], None, "abc"])
def test_worst_refuses_missing_or_garbled_values(values):
    with pytest.raises(OscillatorError):
        osc.worst(values)


def test_band_steps_of_a_band_table():
    table = osc.read_band_table(CASES / "oscillator_bands.txt")
    steps = osc.band_steps_pct(table["f_mid_hz"])
    assert steps == pytest.approx([100 * (6.4 / 6.0 - 1), 100 * (6.0 / 5.8 - 1), 100 * (5.8 / 5.5 - 1)])
    assert osc.worst(steps, lowest=False) == pytest.approx(100 * (6.4 / 6.0 - 1))


def test_band_steps_refuse_a_single_band():
    with pytest.raises(OscillatorError):
        osc.band_steps_pct([4 * GHZ])


def test_falls_strictly():
    assert osc.falls_strictly([5.0, 4.0, 3.0])
    assert not osc.falls_strictly([5.0, 5.0, 3.0])
    assert not osc.falls_strictly([3.0, 4.0, 5.0])
    with pytest.raises(OscillatorError):
        osc.falls_strictly([4.0])


# Gain and interpolation

def test_kvco_of_two_points_in_both_orders():
    print("200 MHz over 0.1 V is 2 GHz/V")
    assert osc.kvco(0.3, 3.9 * GHZ, 0.4, 4.1 * GHZ) == pytest.approx(2 * GHZ)
    assert osc.kvco(0.4, 4.1 * GHZ, 0.3, 3.9 * GHZ) == pytest.approx(2 * GHZ)
    assert osc.kvco(0.3, 4.1 * GHZ, 0.4, 3.9 * GHZ) == pytest.approx(-2 * GHZ)


def test_kvco_needs_two_voltages():
    with pytest.raises(OscillatorError):
        osc.kvco(0.35, 4 * GHZ, 0.35, 4.1 * GHZ)


def test_interpolate_on_a_line():
    assert osc.interpolate(0.2, 3.8 * GHZ, 0.5, 4.4 * GHZ, 4.0 * GHZ) == pytest.approx(0.3)
    with pytest.raises(OscillatorError, match="no slope"):
        osc.interpolate(0.2, 4 * GHZ, 0.5, 4 * GHZ, 4.1 * GHZ)


def test_estimate_inside_and_beyond_the_points():
    points = [(0.5, 4.3 * GHZ), (0.2, 3.8 * GHZ), (0.35, 4.0 * GHZ)]
    assert osc.estimate_vctrl(points, 4.15 * GHZ) == pytest.approx(0.425)
    assert osc.estimate_vctrl(points, 3.7 * GHZ) == pytest.approx(0.125)
    assert osc.estimate_vctrl(points, 4.45 * GHZ) == pytest.approx(0.575)


def test_nearest_bands_in_order():
    table = [5.0 * GHZ, 4.2 * GHZ, 3.9 * GHZ, 3.5 * GHZ]
    assert osc.nearest_bands(table, 4.0 * GHZ, 2) == [2, 1]
    assert osc.nearest_bands(table[::-1], 4.0 * GHZ, 2) == [1, 2]
    with pytest.raises(OscillatorError):
        osc.nearest_bands(table, 4.0 * GHZ, 5)


def test_window_margin_is_negative_outside():
    assert osc.window_margin(0.3) == pytest.approx(0.1)
    assert osc.window_margin(0.45) == pytest.approx(0.05)
    assert osc.window_margin(0.55) == pytest.approx(-0.05)
    assert osc.window_margin(0.15) == pytest.approx(-0.05)


# Control voltage search

def test_find_vctrl_on_a_made_up_ring():
    print("band 4 of the made-up ring reaches 4 GHz at 0.35 V")
    vctrl = osc.find_vctrl(4, 4 * GHZ, frequency=linear_ring)
    assert vctrl == pytest.approx(0.35, abs=1e-3)


def test_find_vctrl_on_a_curved_tuning_law():
    def curved(band, vctrl):
        return 3.6 * GHZ * math.exp(0.5 * (vctrl - 0.2) ** 1.5)

    exact = 0.2 + (2 * math.log(4 / 3.6)) ** (2 / 3)
    assert osc.find_vctrl(0, 4 * GHZ, frequency=curved) == pytest.approx(exact, abs=1e-3)


def test_find_vctrl_extrapolates_out_of_reach():
    print("band 0 of the made-up ring needs 4 GHz below 0 V")
    vctrl = osc.find_vctrl(0, 4 * GHZ, frequency=linear_ring)
    assert vctrl < 0.2
    assert osc.window_margin(vctrl) < 0


def test_secant_search_stops_after_its_steps():
    def curved(vctrl):
        return 3.6 * GHZ * math.exp(2 * (vctrl - 0.2))

    with pytest.raises(OscillatorError, match="after 1 steps"):
        osc.secant_search(curved, 4 * GHZ, [(0.2, curved(0.2)), (0.25, curved(0.25))], steps=1)


# Band table files

def test_band_table_round_trip(tmp_path):
    path = tmp_path / "bands.txt"
    osc.write_band_table(path, [3e9, 2.8e9], [3.2e9, 3.0e9], [3.4e9, 3.2e9])
    table = osc.read_band_table(path)
    assert list(table["band"]) == [0, 1]
    assert table["f_mid_hz"] == pytest.approx([3.2e9, 3.0e9])


@pytest.mark.parametrize("name, message", [
    ("oscillator_missing.txt", "no band table"),
    ("oscillator_empty.txt", "first line"),
    ("oscillator_no_header.txt", "first line"),
    ("oscillator_garbled.txt", "garbled"),
    ("oscillator_short_row.txt", "garbled|numbers"),
])
def test_band_table_refuses_bad_files(name, message):
    print("reading", name)
    with pytest.raises(OscillatorError, match=message):
        osc.read_band_table(CASES / name)


# Deck text

def test_ring_deck_sets_band_vctrl_and_overrides(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")
    deck = osc.ring_deck(11, 0.3276, 6e-9, "wave.txt", temp=125, vdd=0.735)
    print(deck.splitlines()[0])
    assert deck.index("header.spice") < deck.index("cells.spice") < deck.index(".temp 125")
    assert ".param vdd=0.735" in deck
    for line in ("Vb4 band4 0 {0*vdd}", "Vb3 band3 0 {1*vdd}", "Vb2 band2 0 {0*vdd}",
                 "Vb1 band1 0 {1*vdd}", "Vb0 band0 0 {1*vdd}", "Vc vctrl 0 0.327600"):
        assert line in deck
    assert "wrdata wave.txt v(p1) v(n1)" in deck


def test_ring_deck_keeps_the_corner_without_overrides(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    deck = osc.ring_deck(0, 0.35, 6e-9, "wave.txt")
    assert ".temp" not in deck and ".param vdd" not in deck


def test_ring_deck_takes_the_operating_point_by_source_stepping_unless_told(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    assert ".options rshunt=1e9 gminsteps=0\n" in osc.ring_deck(0, 0.35, 6e-9, "wave.txt")
    fallback = osc.ring_deck(0, 0.35, 6e-9, "wave.txt", stepping="gmin")
    assert ".options rshunt=1e9\n" in fallback and "gminsteps" not in fallback



def test_ring_deck_meters_the_bias_outputs_on_another_netlist(monkeypatch):
    print("ring deck with ammeters in ib_ring and ib_sspd on a seed's netlist")
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    deck = osc.ring_deck(3, 0.35, 6e-9, "wave.txt", netlist="seed7.spice", ammeters=True)
    assert '.include "seed7.spice"' in deck and "n.spice" not in deck
    assert "Xbias vdd 0 pd ib_ring_out ib_sspd_out ib_dzpump ib_outbuf bias" in deck
    assert "Vm_ring ib_ring_out ib_ring 0" in deck and "Vm_sspd ib_sspd_out ib_sspd 0" in deck
    assert "wrdata wave.txt v(p1) v(n1) i(vm_ring) i(vm_sspd)" in deck
    plain = osc.ring_deck(3, 0.35, 6e-9, "wave.txt")
    assert "Xbias vdd 0 pd ib_ring ib_sspd ib_dzpump ib_outbuf bias" in plain and "Vm_ring" not in plain


def test_a_run_steps_by_a_share_of_the_cycle_up_to_the_longest_step():
    run = osc.Run(0.3e-9, 6, 60)
    assert run.max_step(10e9) == pytest.approx(1 / 600e9)
    assert run.max_step(2e9) == osc.LONGEST_STEP


def test_a_run_may_have_its_own_longest_step():
    assert osc.Run(0.0, 3, 50, longest=6e-12).max_step(1.5e9) == 6e-12
    assert osc.Run(0.0, 3, 50, longest=6e-12).max_step(5e9) == pytest.approx(4e-12)


def test_a_run_lasts_its_skipped_and_measured_cycles_and_a_half_more():
    print("2 skipped and 3 measured cycles at 2 GHz after 0.1 ns: 3.35 ns")
    assert osc.Run(0.1e-9, 3, 50, skip=2).stop(2e9) == pytest.approx(3.35e-9)
    assert osc.Run(0.1e-9, 3, 50).stop(2e9) == pytest.approx(2.35e-9)


def test_cycle_frequency_skips_the_first_crossings():
    print("a sine that runs 1% slow for its first two cycles")
    step = 0.5e-12
    time = np.arange(int(4e-9 / step)) * step
    slow, fast = 0.99 * 4 * GHZ, 4 * GHZ
    knee = 2 / slow
    phase = np.where(time < knee, slow * time, 2 + fast * (time - knee))
    signal = np.sin(2 * math.pi * phase - 1e-3)
    settled, first, _ = osc.cycle_frequency(time, signal, 0.0, 8, skip=2)
    assert settled == pytest.approx(fast, rel=1e-5)
    assert first == pytest.approx(knee, abs=0.2e-12)
    assert osc.cycle_frequency(time, signal, 0.0, 8)[0] < 0.998 * fast
    with pytest.raises(OscillatorError, match="17 needed"):
        osc.cycle_frequency(time, signal, 0.0, 14, skip=2)


def test_a_run_with_a_fixed_step_keeps_it():
    assert osc.Run(0.5e-9, 12, step=4e-12).max_step(2e9) == 4e-12


@pytest.mark.parametrize("steps, step", [(None, None), (60, 4e-12)])
def test_a_run_needs_exactly_one_step_rule(steps, step):
    with pytest.raises(OscillatorError, match="either steps a cycle or a fixed step"):
        osc.Run(0.5e-9, 12, steps, step)


# Starts from an earlier run

START_HEADER = """Title: * start of a ring run
Date: none
Plotname: Transient Analysis
Flags: real
No. Variables: 9
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(p1)\tvoltage
\t2\tv(xring.vbs)\tvoltage
\t3\tv(xring.x1.sw0p)\tvoltage
\t4\tv(xring.x1.sw4n)\tvoltage
\t5\tv(xring.x1.nsp#di)\tvoltage
\t6\ti(vdd)\tcurrent
\t7\tv(band0)\tvoltage
\t8\tv(vdd)\tvoltage
"""
START_POINTS = (0.0, 0.6, 0.3417, 0.69, 0.0, 0.12, -0.0011, 0.7, 0.7,
                1e-13, 0.606, 0.345117, 0.6969, 0.0, 0.1212, -0.001111, 0.707, 0.707)


@pytest.fixture
def starts(tmp_path):
    """Small raw files of a ring run, written as ngspice writes them: whole, cut short and in ascii."""
    binary = (START_HEADER + "Binary:\n").encode() + struct.pack(f"<{len(START_POINTS)}d", *START_POINTS)
    (tmp_path / "oscillator_start.raw").write_bytes(binary)
    (tmp_path / "oscillator_start_cut.raw").write_bytes(binary[:len(binary) - 104])
    (tmp_path / "oscillator_start_ascii.raw").write_text(START_HEADER + "Values:\n0\t0.0\n")
    return tmp_path

def test_read_start_takes_the_first_point_of_a_binary_raw_file(starts):
    print("the first of two points, by name")
    state = osc.read_start(starts / "oscillator_start.raw")
    assert state["v(p1)"] == 0.6
    assert state["v(xring.vbs)"] == 0.3417
    assert state["time"] == 0.0


@pytest.mark.parametrize("name", ["oscillator_start_cut.raw", "oscillator_start_ascii.raw", "no_such.raw",
                                  "oscillator_garbled.txt"])
def test_read_start_refuses_cut_ascii_missing_or_garbled_files(name, starts):
    with pytest.raises(OscillatorError):
        osc.read_start((CASES if name.endswith(".txt") else starts) / name)


def test_nodeset_sets_switch_nodes_from_the_band_and_leaves_sources_free(starts):
    print("band 1 closes bit 0 and opens bit 4, whatever the earlier run had")
    state = osc.read_start(starts / "oscillator_start.raw")
    lines = osc.nodeset_lines(state, 1, 0.665).splitlines()
    assert ".nodeset v(xring.x1.sw0p)=0" in lines
    assert ".nodeset v(xring.x1.sw4n)=0.665" in lines
    assert ".nodeset v(xring.vbs)=0.3417" in lines
    assert ".nodeset v(p1)=0.6" in lines
    assert not any(word in line for line in lines for word in ("#", "i(vdd)", "band0", "v(vdd)"))
    flipped = osc.nodeset_lines(state, 16, 0.665).splitlines()
    assert ".nodeset v(xring.x1.sw0p)=0.665" in flipped and ".nodeset v(xring.x1.sw4n)=0" in flipped


# Ring on a seed's bias

SEED_RUN = osc.Run(0.5e-9, 6, step=4e-12)


def seed_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")


def biased(name):
    return osc.biased_run(12, 0.37, "seed.spice", name, 4e9, SEED_RUN)


def biased_waves(monkeypatch, tmp_path, frequency, amplitude, ring_a, sspd_a, stop_after=None):
    """Make biased_run read a sine of the given frequency and amplitude (V, each side) with constant currents."""
    seed_folder(monkeypatch, tmp_path)

    def write(decks, name, fallback):
        assert all("Vm_ring" in deck and "seed.spice" in deck for deck in decks)
        stop = SEED_RUN.stop(4e9)
        time = np.arange(0, stop + 1e-13, 0.5e-12)
        swing = amplitude * np.sin(2 * np.pi * frequency * time)
        if stop_after is not None:
            swing = np.where(time < stop_after, swing, 0.0)
        rows = [f"{t:.6e} {0.5 + s:.6e} {0.5 - s:.6e} {ring_a:.6e} {sspd_a:.6e}" for t, s in zip(time, swing)]
        (tmp_path / f"{name}.txt").write_text("time v(p1) v(n1) i(vm_ring) i(vm_sspd)\n" + "\n".join(rows) + "\n")
    monkeypatch.setattr(osc.spice, "run_first_passing", write)


def test_a_biased_run_gives_frequency_swing_and_currents(monkeypatch, tmp_path):
    print("biased run: a 3.9 GHz sine of 0.1 V a side with 80 and 20 uA")
    biased_waves(monkeypatch, tmp_path, 3.9e9, 0.1, 80e-6, 20e-6)
    freq, swing, ring_a, sspd_a = biased("seed1")
    assert freq == pytest.approx(3.9e9, rel=1e-4)
    assert swing == pytest.approx(0.2, rel=1e-3)
    assert (ring_a, sspd_a) == (pytest.approx(80e-6), pytest.approx(20e-6))


def test_a_slow_ring_is_measured_over_the_cycles_it_has(monkeypatch, tmp_path):
    print("biased run: 3.0 GHz where the run holds too few cycles for 6 at 4.0 GHz")
    biased_waves(monkeypatch, tmp_path, 3.0e9, 0.05, 40e-6, 10e-6)
    freq, swing, _, _ = biased("seed2")
    assert freq == pytest.approx(3.0e9, rel=1e-4)
    assert swing == pytest.approx(0.1, rel=1e-3)


def test_a_ring_that_stops_has_no_frequency(monkeypatch, tmp_path):
    print("biased run: the ring stops after 0.6 ns")
    biased_waves(monkeypatch, tmp_path, 4.0e9, 0.1, 10e-6, 4e-6, stop_after=0.6e-9)
    freq, swing, ring_a, _ = biased("seed3")
    assert math.isnan(freq)
    assert swing == pytest.approx(0.0, abs=1e-9)
    assert ring_a == pytest.approx(10e-6)


def test_a_biased_run_without_its_currents_fails(monkeypatch, tmp_path):
    seed_folder(monkeypatch, tmp_path)

    def write(decks, name, fallback):
        time = np.arange(0, 4e-9, 1e-12)
        rows = [f"{t:.6e} {0.5 + 0.1 * math.sin(2 * math.pi * 4e9 * t):.6e} 0.5" for t in time]
        (tmp_path / f"{name}.txt").write_text("time v(p1) v(n1)\n" + "\n".join(rows) + "\n")
    monkeypatch.setattr(osc.spice, "run_first_passing", write)
    with pytest.raises(OscillatorError, match="i\\(vm_ring\\), i\\(vm_sspd\\)"):
        biased("seed4")
