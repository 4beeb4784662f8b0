"""Mismatch netlists and the zero-charge phase"""

import re
from pathlib import Path

import numpy as np
import pytest

from crissa import mismatch, spice
from crissa.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
BLOCKS = ("sspd", "refbuf", "bias")
SIGMA = 15e-3
PS = 1e-12
FC = 1e-15


def offsets_by_device(text):
    found = {}
    for line in text.splitlines():
        if match := re.search(r"delvtrand=(\S+)", line):
            found[line.split()[0]] = float(match[1])
    return found


def joined(text):
    return re.sub(r"\n\+", " ", text)


# Netlist with offsets

def test_every_device_of_the_blocks_and_their_calls_gets_an_offset():
    print("vary: blocks sspd, refbuf and bias with the core that two of them call, one copy of it for each")
    text, assigned = mismatch.vary((CASES / "mismatch_cells.sp").read_text(), BLOCKS, 1, SIGMA)
    varied = offsets_by_device(joined(text))
    assert sorted(varied) == ["Na1", "Na2", "Nb1", "Nc1", "Ni1", "Ni2", "Nt"]
    assert [device for _, device, _ in assigned] == ["Na1", "Na2", "Nt", "sspd.xcore.Nc1", "bias.xload.Nc1", "Ni1",
                                                     "Ni2", "Nb1"]
    assert {block for block, _, _ in assigned} == {"sspd", "core", "refbuf", "bias"}


def test_other_lines_are_left_as_they_were():
    original = (CASES / "mismatch_cells.sp").read_text()
    text, _ = mismatch.vary(original, BLOCKS, 1, SIGMA)
    kept = [line for line in text.splitlines() if "delvtrand" not in line]
    for device in ("Nr1", "Nr2", "Ntop", "Rl", "Cc", "Xs", ".subckt core", ".ends core"):
        line = next(line for line in original.splitlines() if line.startswith(device))
        assert line in kept
    assert len(text.splitlines()) == len(original.splitlines()) + 2 * 4


def test_the_offset_goes_ahead_of_a_comment_and_after_a_continuation():
    text, _ = mismatch.vary((CASES / "mismatch_cells.sp").read_text(), BLOCKS, 1, SIGMA)
    lines = text.splitlines()
    first = next(line for line in lines if line.startswith("Na1"))
    assert re.match(r"Na1 out vp tail vss nmos_lvt nfin=4 delvtrand=\S+\s+\$ pair side$", first)
    tail = next(line for line in lines if line.startswith("Nt "))
    assert re.match(r"Nt tail vss vss vss nmos_lvt nfin=2 delvtrand=\S+ ; tail$", tail)
    second = lines[lines.index(next(line for line in lines if line.startswith("Na2"))) + 1]
    assert re.match(r"\+ nfin=4 delvtrand=\S+$", second)


def test_offsets_are_the_seeds_draws_in_volts():
    _, assigned = mismatch.vary((CASES / "mismatch_cells.sp").read_text(), BLOCKS, 7, SIGMA)
    drawn = [mismatch.offset(7, block, device, SIGMA) for block, device, _ in assigned]
    assert [value for _, _, value in assigned] == pytest.approx(drawn, rel=1e-6)
    again = mismatch.vary((CASES / "mismatch_cells.sp").read_text(), BLOCKS, 7, SIGMA)[1]
    other = mismatch.vary((CASES / "mismatch_cells.sp").read_text(), BLOCKS, 8, SIGMA)[1]
    assert again == assigned
    assert [value for *_, value in other] != [value for *_, value in assigned]


def test_a_device_keeps_its_offset_in_another_netlist():
    print("vary: the same seed on a netlist with other devices ahead gives each device its own offset again")
    original = (CASES / "mismatch_cells.sp").read_text()
    _, alone = mismatch.vary(original, BLOCKS, 20, SIGMA)
    extra = ".subckt spare a b\nNs1 a b 0 0 nmos_lvt nfin=1\n.ends spare\n"
    busier = original.replace("Na1 ", "Nfirst out vp tail vss nmos_lvt nfin=1\nNa1 ", 1)
    _, crowded = mismatch.vary(extra + busier, BLOCKS, 20, SIGMA)
    before = {(block, device): value for block, device, value in alone}
    after = {(block, device): value for block, device, value in crowded}
    assert set(after) - set(before) == {("sspd", "Nfirst")}
    for key, value in before.items():
        assert after[key] == value


def test_the_offset_follows_the_name_not_its_case_or_the_other_blocks():
    assert mismatch.offset(3, "BIAS", "Nn1", SIGMA) == mismatch.offset(3, "bias", "nn1", SIGMA)
    assert mismatch.offset(3, "bias", "Nn1", SIGMA) != mismatch.offset(3, "bias", "Nn2", SIGMA)
    assert mismatch.offset(3, "bias", "Nn1", SIGMA) != mismatch.offset(3, "sspd", "Nn1", SIGMA)
    assert mismatch.offset(3, "bias", "Nn1", SIGMA) != mismatch.offset(4, "bias", "Nn1", SIGMA)
    assert mismatch.offset(3, "bias", "Nn1", 2 * SIGMA) == pytest.approx(2 * mismatch.offset(3, "bias", "Nn1", SIGMA))


@pytest.mark.parametrize("seed, block, device", [(-1, "bias", "Nn1"), (1.5, "bias", "Nn1"), (True, "bias", "Nn1"),
                                                 (1, "", "Nn1"), (1, "bias", "")])
def test_a_garbled_draw_raises(seed, block, device):
    with pytest.raises(MeasurementError):
        mismatch.offset(seed, block, device, SIGMA)


def test_a_device_named_twice_in_a_block_raises():
    text = ".subckt sspd a b\nN1 a b 0 0 nmos_lvt nfin=1\nN1 b a 0 0 nmos_lvt nfin=1\n.ends sspd\n"
    with pytest.raises(MeasurementError, match="twice"):
        mismatch.vary(text, ["sspd"], 1, SIGMA)


def test_offsets_have_the_asked_sigma(tmp_path):
    print("vary: 3000 devices, sigma within 4% of 15 mV")
    devices = "\n".join(f"N{index} d g 0 0 nmos_lvt nfin=1" for index in range(3000))
    _, assigned = mismatch.vary(f".subckt sspd d g\n{devices}\n.ends sspd\n", ["sspd"], 3, SIGMA)
    values = np.array([value for *_, value in assigned])
    assert np.std(values) == pytest.approx(SIGMA, rel=0.04)
    assert abs(np.mean(values)) < 1e-3


def test_a_netlist_without_a_named_block_raises():
    with pytest.raises(MeasurementError, match="no subcircuit sspd"):
        mismatch.vary((CASES / "mismatch_no_sspd.sp").read_text(), BLOCKS, 1, SIGMA)


def test_a_subcircuit_left_open_raises():
    with pytest.raises(MeasurementError, match="opens inside sspd"):
        mismatch.vary((CASES / "mismatch_unclosed.sp").read_text(), BLOCKS, 1, SIGMA)


@pytest.mark.parametrize("text, match", [
    ("", "no subcircuit"),
    (".subckt sspd a\nR1 a 0 1k\n.ends sspd\n", "no device line"),
    (".subckt sspd a\nN1 a a 0 0 nmos_lvt delvtrand=0.01\n.ends sspd\n", "already has a delvtrand"),
    (".ends sspd\n", "no subcircuit open"),
])
def test_a_garbled_netlist_raises(text, match):
    with pytest.raises(MeasurementError, match=match):
        mismatch.vary(text, ["sspd"], 1, SIGMA)


@pytest.mark.parametrize("sigma", [0.0, -SIGMA, float("nan")])
def test_a_sigma_that_is_not_positive_raises(sigma):
    with pytest.raises(MeasurementError, match="sigma"):
        mismatch.vary((CASES / "mismatch_cells.sp").read_text(), BLOCKS, 1, sigma)


def test_no_named_block_raises():
    with pytest.raises(MeasurementError, match="no block"):
        mismatch.vary((CASES / "mismatch_cells.sp").read_text(), [], 1, SIGMA)


# One copy of a repeated subcircuit for each instance

STAGE_DEVICES = ("Nsp", "Nsn", "Nts")
STAGES = ("x1", "x2", "x3")


def ring_text():
    return (CASES / "mismatch_ring.sp").read_text()


def definitions(text):
    """Each subcircuit's lines, from .subckt to .ends, by name."""
    found, inside = {}, None
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            inside = line.split()[1]
            found[inside] = []
        if inside is not None:
            found[inside].append(line)
        if line.lower().startswith(".ends"):
            inside = None
    return found


def stage_offsets(text):
    """Offsets of the stage devices by copy and device name."""
    return {(name, device): value for name, lines in definitions(text).items() if name.startswith("ring_stage_")
            for device, value in offsets_by_device(joined("\n".join(lines))).items()}


def test_each_stage_carries_its_own_offsets():
    print("vary: ring_stage called three times, one copy each, every stage device drawn by its instance path")
    text, assigned = mismatch.vary(ring_text(), ["ring"], 3, SIGMA)
    stage = [(block, device) for block, device, _ in assigned if block == "ring_stage"]
    assert stage == [("ring_stage", f"ring.{instance}.{device}") for instance in STAGES for device in STAGE_DEVICES]
    found = stage_offsets(text)
    for instance in STAGES:
        for device in STAGE_DEVICES:
            expected = mismatch.offset(3, "ring_stage", f"ring.{instance}.{device}", SIGMA)
            assert found[(f"ring_stage_ring_{instance}", device)] == pytest.approx(expected, rel=1e-6)
    for device in STAGE_DEVICES:
        values = [found[(f"ring_stage_ring_{instance}", device)] for instance in STAGES]
        print(f"  {device}: {', '.join(f'{value * 1e3:+.2f}' for value in values)} mV")
        assert len(set(values)) == 3


def test_the_copies_are_well_formed():
    text, _ = mismatch.vary(ring_text(), ["ring"], 3, SIGMA)
    found = definitions(text)
    assert sorted(found) == ["ring", "ring_stage", "ring_stage_ring_x1", "ring_stage_ring_x2", "ring_stage_ring_x3"]
    for name, lines in found.items():
        assert lines[0].split()[:2] == [".subckt", name]
        assert lines[-1].split() == [".ends", name]
    calls = [line.split() for line in found["ring"] if line.startswith("X")]
    assert [(words[0], words[-1]) for words in calls] == [(f"X{number}", f"ring_stage_ring_x{number}")
                                                          for number in (1, 2, 3)]
    called = {name for callers in mismatch.subcircuits(text).values() for name in callers}
    assert "ring_stage" not in called
    assert "delvtrand" not in "\n".join(found["ring_stage"])
    assert found["ring_stage"] == definitions(ring_text())["ring_stage"]


def test_a_call_over_a_continuation_line_is_pointed_at_its_copy():
    split = "X2 vdd vss p1 n1 n2 p2 vbs\n+ ring_stage  $ middle"
    text = ring_text().replace("X2 vdd vss p1 n1 n2 p2 vbs ring_stage", split)
    varied, _ = mismatch.vary(text, ["ring"], 3, SIGMA)
    assert "+ ring_stage_ring_x2  $ middle" in varied.splitlines()


def test_a_subcircuit_inside_a_copied_one_is_copied_for_each_path():
    print("vary: a latch called once in each stage gets three copies, ring.x1.xl to ring.x3.xl")
    latch = ".subckt latch a b\nNl1 a b 0 0 nmos_lvt nfin=1\n.ends latch\n"
    text = latch + ring_text().replace("Nts ts vbs", "Xl op on latch\nNts ts vbs")
    varied, assigned = mismatch.vary(text, ["ring"], 3, SIGMA)
    assert [device for block, device, _ in assigned if block == "latch"] == [f"ring.{instance}.xl.Nl1"
                                                                            for instance in STAGES]
    found = definitions(varied)
    for instance in STAGES:
        assert f"Xl op on latch_ring_{instance}_xl" in found[f"ring_stage_ring_{instance}"]
    assert mismatch.instances(text, ["ring"]) == {"ring": 1, "ring_stage": 3, "latch": 3}


def test_two_callers_each_get_their_own_copy():
    _, assigned = mismatch.vary((CASES / "mismatch_cells.sp").read_text(), BLOCKS, 2, SIGMA)
    core = {device: value for block, device, value in assigned if block == "core"}
    assert sorted(core) == ["bias.xload.Nc1", "sspd.xcore.Nc1"]
    assert core["bias.xload.Nc1"] != core["sspd.xcore.Nc1"]


def test_one_seed_gives_the_same_text_twice():
    first, _ = mismatch.draw(group_text(), 11)
    second, _ = mismatch.draw(group_text(), 11)
    other, _ = mismatch.draw(group_text(), 12)
    assert first.encode() == second.encode()
    assert other != first


# Written by the draw of the ring kept to its own devices, seed 5
KEPT = {"Nib_1": "delvtrand=4.346101e-03", "Np1": "delvtrand=-1.083879e-03", "Nsm1": "delvtrand=9.064066e-03",
        "Nwa1": "delvtrand=1.972997e-02"}


def test_a_device_drawn_before_the_stages_keeps_its_offset():
    print("draw: the ring's references, the bias, the detector and the window keep the values of the earlier draw")
    text, _ = mismatch.draw(group_text(), 5)
    for device, value in KEPT.items():
        line = next(line for line in text.splitlines() if line.startswith(device + " "))
        assert value in line.split()


@pytest.mark.parametrize("case, count", [("mismatch_ring_no_stage.sp", 0), ("mismatch_ring_two_stages.sp", 2)])
def test_a_ring_without_its_three_stages_fails_the_draw(case, count):
    text = (CASES / "mismatch_groups.sp").read_text() + (CASES / case).read_text()
    with pytest.raises(MeasurementError, match=f"the netlist has ring_stage {count} times"):
        mismatch.draw(text, 1)


def test_another_repeated_subcircuit_fails_the_draw():
    text = group_text().replace("Nlat la_x", "Xk1 a b core\nXk2 b a core\nNlat la_x", 1)
    text += ".subckt core a b\nNc1 a b 0 0 nmos_lvt nfin=1\n.ends core\n"
    with pytest.raises(MeasurementError, match="core 2 times, ring_stage 3 times"):
        mismatch.draw(text, 1)


def test_a_named_block_that_is_copied_raises():
    with pytest.raises(MeasurementError, match="ring_stage is instantiated more than once"):
        mismatch.vary(ring_text(), ["ring", "ring_stage"], 3, SIGMA)


def test_a_copy_named_like_a_subcircuit_raises():
    text = ring_text() + ".subckt ring_stage_ring_x2 a\nNq a a 0 0 nmos_lvt nfin=1\n.ends\n"
    with pytest.raises(MeasurementError, match="copy ring_stage_ring_x2"):
        mismatch.vary(text, ["ring"], 3, SIGMA)


def test_a_subcircuit_that_calls_itself_raises():
    text = ring_text().replace("Nts ts vbs", "Xloop a b c d e f g ring_stage\nNts ts vbs")
    with pytest.raises(MeasurementError, match="calls itself"):
        mismatch.vary(text, ["ring"], 3, SIGMA)


@pytest.mark.parametrize("names, match", [(["rng"], "no subcircuit rng"), (["ring", "rng"], "no subcircuit rng")])
def test_a_wrong_block_name_raises(names, match):
    with pytest.raises(MeasurementError, match=match):
        mismatch.vary(ring_text(), names, 1, SIGMA)


# Includes

def test_includes_take_signoffs_netlist_unless_told(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    assert spice.includes() == '.include "/run/header.spice"\n.include "/run/cells.spice"\n'
    assert spice.includes(Path("/run/seed3.spice")) == '.include "/run/header.spice"\n.include "/run/seed3.spice"\n'


def test_includes_outside_signoff_raise(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(KeyError):
        spice.includes("/run/seed3.spice")


# One reference cycle

def cycle(edge=1.04e-9, crossing=3 * PS, pulse=1e-6, falling_clock=False):
    time = np.arange(0, 3.4e-9, 0.1 * PS)
    rising = np.clip((time - (edge - 10 * PS)) / (20 * PS), 0, 1) * 0.7
    clock = 0.7 - rising if falling_clock else rising
    ring = 0.1 * np.sin(2 * np.pi * 4e9 * (time - edge - crossing))
    current = np.where((time > edge + 0.14e-9) & (time < edge + 2.04e-9), pulse, 0.0)
    return time, clock, ring, current


def test_a_cycle_gives_its_edge_offset_and_charge():
    print("cycle_point: edge at 1.04 ns, crossing 3 ps after it, 1 uA for 1.9 ns")
    edge, offset, charge = mismatch.cycle_point(*cycle(), 0.35, 1e-9, (-0.25e-9, 2.2e-9), 125 * PS)
    assert edge == pytest.approx(1.04e-9, abs=0.01 * PS)
    assert offset == pytest.approx(3 * PS, abs=0.01 * PS)
    assert charge == pytest.approx(1.9 * FC, rel=1e-3)


def test_a_crossing_before_the_edge_gives_a_negative_offset():
    _, offset, charge = mismatch.cycle_point(*cycle(crossing=-6 * PS, pulse=-0.5e-6), 0.35, 1e-9,
                                             (-0.25e-9, 2.2e-9), 125 * PS)
    assert offset == pytest.approx(-6 * PS, abs=0.01 * PS)
    assert charge == pytest.approx(-0.95 * FC, rel=1e-3)


def test_a_falling_clock_has_no_sampling_edge():
    with pytest.raises(MeasurementError, match="no sampling edge"):
        mismatch.cycle_point(*cycle(falling_clock=True), 0.35, 1e-9, (-0.25e-9, 2.2e-9), 125 * PS)


def test_a_crossing_beyond_half_a_ring_period_raises():
    with pytest.raises(MeasurementError, match="nearest ring crossing"):
        mismatch.cycle_point(*cycle(crossing=100 * PS), 0.35, 1e-9, (-0.25e-9, 2.2e-9), 50 * PS)


def test_a_window_past_the_record_raises():
    with pytest.raises(MeasurementError, match="outside the record"):
        mismatch.cycle_point(*cycle(), 0.35, 1e-9, (-0.25e-9, 3.5e-9), 125 * PS)


def test_a_cycle_with_nan_raises():
    time, clock, ring, current = cycle()
    current[100] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        mismatch.cycle_point(time, clock, ring, current, 0.35, 1e-9, (-0.25e-9, 2.2e-9), 125 * PS)


# Zero of the charge

def line(offsets, zero=-6 * PS, slope=0.066 * FC / PS):
    return [slope * (offset - zero) for offset in offsets]


@pytest.mark.parametrize("offsets", [[0.0, -16 * PS], [-16 * PS, 0.0], [-16 * PS, 4 * PS, -5 * PS]])
def test_the_zero_between_runs_is_interpolated_in_any_order(offsets):
    zero, bracketed = mismatch.zero_phase(offsets, line(offsets))
    assert zero == pytest.approx(-6 * PS, abs=1e-4 * PS)
    assert bracketed


def test_a_falling_charge_gives_the_same_zero():
    offsets = [0.0, -16 * PS]
    zero, _ = mismatch.zero_phase(offsets, line(offsets, slope=-0.066 * FC / PS))
    assert zero == pytest.approx(-6 * PS, abs=1e-4 * PS)


def test_a_zero_outside_the_runs_is_extrapolated_from_the_two_nearest():
    offsets = [10 * PS, 0.0, -3 * PS]
    charges = line(offsets)
    charges[0] += 0.5 * FC
    zero, bracketed = mismatch.zero_phase(offsets, charges)
    assert zero == pytest.approx(-6 * PS, abs=1e-4 * PS)
    assert not bracketed


def test_the_bracketing_pair_is_taken_before_the_least_charges():
    offsets = [-20 * PS, -5.5 * PS, -6.5 * PS]
    charges = [-0.5 * FC, 0.1 * FC, -0.1 * FC]
    zero, bracketed = mismatch.zero_phase(offsets, charges)
    assert zero == pytest.approx(-6 * PS, abs=1e-4 * PS)
    assert bracketed


@pytest.mark.parametrize("offsets, charges, match", [
    ([0.0], [0.1 * FC], "two or more"),
    ([], [], "two or more"),
    ([0.0, -16 * PS], [0.1 * FC], "two or more"),
    ([0.0, float("nan")], [0.1 * FC, -0.1 * FC], "nan"),
    ([0.0, 0.0], [0.1 * FC, -0.1 * FC], "same offset"),
    ([0.0, -5 * PS, -10 * PS], [0.1 * FC, -0.1 * FC, 0.1 * FC], "more than once"),
    ([0.0, -16 * PS], [0.1 * FC, 0.1 * FC], "level"),
])
def test_garbled_runs_raise(offsets, charges, match):
    with pytest.raises(MeasurementError, match=match):
        mismatch.zero_phase(offsets, charges)


def test_one_run_is_followed_on_the_nominal_slope():
    target = mismatch.next_offset([-6 * PS], [0.33 * FC], 0.066 * FC / PS, 0.5 * PS)
    assert target == pytest.approx(-11 * PS, abs=1e-4 * PS)


def test_more_runs_are_followed_on_their_own_line():
    offsets = [-6 * PS, -11 * PS]
    target = mismatch.next_offset(offsets, line(offsets, zero=-14 * PS, slope=0.05 * FC / PS), float("nan"), 0.5 * PS)
    assert target == pytest.approx(-14 * PS, abs=1e-4 * PS)


def test_a_target_on_a_run_is_moved_past_it():
    target = mismatch.next_offset([-6 * PS, 0.0], [0.0, 0.4 * FC], float("nan"), 0.5 * PS)
    assert target == pytest.approx(-5.5 * PS, abs=1e-4 * PS)


@pytest.mark.parametrize("slope", [0.0, float("nan")])
def test_one_run_without_a_slope_raises(slope):
    with pytest.raises(MeasurementError, match="slope"):
        mismatch.next_offset([-6 * PS], [0.3 * FC], slope, 0.5 * PS)


def test_no_run_raises():
    with pytest.raises(MeasurementError, match="one or more"):
        mismatch.next_offset([], [], 0.066 * FC / PS, 0.5 * PS)


# Statistic over the seeds

@pytest.mark.parametrize("phases", [[-1 * PS, -3 * PS, -5 * PS], [-5 * PS, -1 * PS, -3 * PS]])
def test_the_statistic_is_the_mean_magnitude_plus_three_sample_sigmas(phases):
    print("statistic: -1, -3 and -5 ps give mean -3, sigma 2 and 9 ps")
    mean, sigma, static = mismatch.statistic(phases)
    assert mean == pytest.approx(-3 * PS)
    assert sigma == pytest.approx(2 * PS)
    assert static == pytest.approx(9 * PS)


def test_a_positive_mean_adds_the_same_way():
    assert mismatch.statistic([1 * PS, 3 * PS, 5 * PS])[2] == pytest.approx(9 * PS)


@pytest.mark.parametrize("phases", [[], [1 * PS], [1 * PS, float("nan")], [[1 * PS, 2 * PS]]])
def test_a_garbled_list_of_phases_raises(phases):
    with pytest.raises(MeasurementError):
        mismatch.statistic(phases)


@pytest.mark.parametrize("seeds, phases", [([1, 2, 3], [2 * PS, -7 * PS, 5 * PS]),
                                           ([3, 2, 1], [5 * PS, -7 * PS, 2 * PS])])
def test_the_worst_seed_is_the_largest_magnitude_in_any_order(seeds, phases):
    assert mismatch.worst(seeds, phases) == (2, pytest.approx(-7 * PS))


@pytest.mark.parametrize("seeds, phases", [([4, 9], [6 * PS, -2 * PS]), ([9, 4], [-2 * PS, 6 * PS])])
def test_a_positive_worst_is_found_in_any_order(seeds, phases):
    assert mismatch.worst(seeds, phases) == (4, pytest.approx(6 * PS))


@pytest.mark.parametrize("seeds, phases", [([], []), ([1, 2], [1 * PS]), ([1, 2], [1 * PS, float("nan")])])
def test_a_garbled_worst_raises(seeds, phases):
    with pytest.raises(MeasurementError):
        mismatch.worst(seeds, phases)


# Bias spread and lock point of a seed's ring

def test_the_spread_is_three_sigmas_over_the_mean():
    print("spread: 90, 100 and 110 uA give a sample sigma of 10 uA, so 30%")
    assert mismatch.spread_pct([90e-6, 100e-6, 110e-6]) == pytest.approx(30.0)
    assert mismatch.spread_pct([110e-6, 90e-6, 100e-6]) == pytest.approx(30.0)
    assert mismatch.spread_pct([20e-6, 20e-6]) == pytest.approx(0.0)


def test_the_spread_scales_with_the_sigma_not_the_level():
    assert mismatch.spread_pct([180e-6, 200e-6, 220e-6]) == pytest.approx(30.0)
    assert mismatch.spread_pct([80e-6, 100e-6, 120e-6]) == pytest.approx(60.0)


@pytest.mark.parametrize("values", [[], [1e-6], [1e-6, float("nan")], [1e-6, float("inf")], [-1e-6, -2e-6],
                                    [[1e-6, 2e-6]]])
def test_a_garbled_spread_raises(values):
    with pytest.raises(MeasurementError):
        mismatch.spread_pct(values)


@pytest.mark.parametrize("frequencies, low, high", [([3.6e9, 4.0e9, 4.4e9], 0, 2), ([4.4e9, 4.0e9, 3.6e9], 2, 0)])
def test_the_frequency_spread_is_in_percent_of_the_nominal_ring(frequencies, low, high):
    print("frequency spread: 3.6, 4.0 and 4.4 GHz against 4.0 GHz give 10% sigma, -10% and +10%")
    assert mismatch.frequency_spread(frequencies, 4.0e9) == (pytest.approx(10.0), pytest.approx(-10.0),
                                                             pytest.approx(10.0), low, high)


def test_the_frequency_spread_is_taken_off_nominal_not_the_mean():
    sigma, low, high, _, _ = mismatch.frequency_spread([4.2e9, 4.6e9, 4.4e9], 4.0e9)
    assert (sigma, low, high) == (pytest.approx(5.0), pytest.approx(5.0), pytest.approx(15.0))
    assert mismatch.frequency_spread([3.6e9, 4.0e9, 4.4e9], 2.0e9)[:3] == (pytest.approx(20.0), pytest.approx(80.0),
                                                                           pytest.approx(120.0))


def test_a_ring_that_does_not_oscillate_counts_as_100_percent_slow():
    sigma, low, high, slowest, fastest = mismatch.frequency_spread([4.0e9, 0.0, 4.0e9], 4.0e9)
    assert (low, high, slowest) == (pytest.approx(-100.0), pytest.approx(0.0), 1)
    assert sigma == pytest.approx(100 / np.sqrt(3))


@pytest.mark.parametrize("frequencies, nominal", [([4e9, float("nan")], 4e9), ([4e9, float("inf")], 4e9),
                                                  ([4e9, -1e9], 4e9), ([4e9], 4e9), ([], 4e9), ([[4e9, 4.1e9]], 4e9),
                                                  ([4e9, 4.1e9], 0.0), ([4e9, 4.1e9], float("nan"))])
def test_a_garbled_frequency_spread_raises(frequencies, nominal):
    with pytest.raises(MeasurementError):
        mismatch.frequency_spread(frequencies, nominal)


def test_a_slow_ring_locks_higher_on_a_rising_tuning_line():
    print("lock vctrl: 3.9 GHz at 0.35 V with 2 GHz/V reaches 4.0 GHz at 0.40 V")
    assert mismatch.lock_vctrl(0.35, 3.9e9, 4.0e9, 2e9) == pytest.approx(0.40)
    assert mismatch.lock_vctrl(0.35, 4.1e9, 4.0e9, 2e9) == pytest.approx(0.30)
    assert mismatch.lock_vctrl(0.35, 3.9e9, 4.0e9, -2e9) == pytest.approx(0.30)
    assert mismatch.lock_vctrl(0.35, 4.0e9, 4.0e9, 1e9) == pytest.approx(0.35)


@pytest.mark.parametrize("arguments", [(0.35, float("nan"), 4e9, 2e9), (float("nan"), 4e9, 4e9, 2e9),
                                       (0.35, 4e9, 4e9, 0.0), (0.35, 4e9, float("inf"), 2e9)])
def test_a_garbled_lock_point_raises(arguments):
    with pytest.raises(MeasurementError):
        mismatch.lock_vctrl(*arguments)


def test_seeded_cells_are_the_benchs_draw(tmp_path):
    print("seeded cells: seed 4 written beside the source with the bench's blocks and sigma")
    source = tmp_path / "cells.spice"
    source.write_text(group_text())
    path = mismatch.seeded_cells(source, "4", tmp_path)
    assert path.name == "cells_seed4.spice"
    expected, _ = mismatch.draw(source.read_text(), 4)
    assert path.read_text() == expected


def test_seeded_cells_vary_the_rings_references_and_each_stage(tmp_path):
    print("seeded cells: the ring's references and each of its three stages carry offsets")
    source = tmp_path / "cells.spice"
    source.write_text(group_text())
    text = mismatch.seeded_cells(source, 4, tmp_path).read_text()
    varied = offsets_by_device(joined(text))
    for device in ("Nib_1", "Nib_2", "Nsf_1", "Nds_1"):
        assert varied[device] == pytest.approx(mismatch.offset(4, "ring", device, SIGMA), rel=1e-6)
    assert len(stage_offsets(text)) == 9


@pytest.mark.parametrize("seed", ["", "x", "-3", "2.5"])
def test_a_garbled_seed_for_the_cells_raises(tmp_path, seed):
    source = tmp_path / "cells.spice"
    source.write_text(group_text())
    with pytest.raises(MeasurementError, match="seed"):
        mismatch.seeded_cells(source, seed, tmp_path)


# Device groups of the shares runs

ROOT = Path(__file__).resolve().parents[1]
GROUP_BLOCKS = ("sspd", "refbuf", "bias", "phasewin", "ring")


def group_text():
    return (CASES / "mismatch_groups.sp").read_text() + ring_text()


def group_vary(seed, only=None, text=None):
    return mismatch.vary(group_text() if text is None else text, GROUP_BLOCKS, seed, SIGMA, only)


def test_a_group_keeps_exactly_its_own_draws():
    print("groups: the sink group keeps Nsm1, Nsd1 and Nsk1 at their full-draw values, and the dummy Nsdn none")
    _, full = group_vary(5)
    text, sink = group_vary(5, "sink")
    assert [device for _, device, _ in sink] == ["Nsm1", "Nsd1", "Nsk1"]
    drawn = {(block, device): value for block, device, value in full}
    for block, device, value in sink:
        assert value == drawn[(block, device)] == mismatch.offset(5, block, device, SIGMA)
    assert sorted(offsets_by_device(text)) == ["Nsd1", "Nsk1", "Nsm1"]


@pytest.mark.parametrize("group, devices", [("samplers", ["Nshp", "Nsdn"]), ("window", ["Nwa1", "Nlat"]),
                                            ("clocks", ["Nck1p", "Nsc2n", "Ngd2n", "Nfn1", "Nfip"]), ("bias", ["Np1", "Nn1"]),
                                            ("buffer", ["Nbias1", "Nbin1", "Nbip1", "Nbt1"]),
                                            ("ring", ["Nib_1", "Nib_2", "Nsf_1", "Nds_1"]),
                                            ("stage", [f"ring.{instance}.{device}" for instance in STAGES
                                                       for device in STAGE_DEVICES])])
def test_each_group_takes_its_own_devices(group, devices):
    _, kept = group_vary(2, group)
    assert [device for _, device, _ in kept] == devices


def test_the_groups_split_the_full_draw_exactly():
    print("groups: the union of every group's draws is the full draw, with no device twice")
    _, full = group_vary(9)
    parts = [entry for group in mismatch.GROUPS for entry in group_vary(9, group)[1]]
    assert sorted(parts) == sorted(full)
    assert len(parts) == len(full) == 39


def project_cells():
    names = ("bias", "refbuf", "sspd", "phasewin", "ring")
    return "\n".join((ROOT / "analog" / f"{name}.sp").read_text() for name in names)


def test_every_device_of_the_project_cells_falls_in_one_group():
    text = project_cells()
    _, full = mismatch.draw(text, 1)
    counts = {group: len(mismatch.draw(text, 1, group)[1]) for group in mismatch.GROUPS}
    print(f"groups on the project's cells: {counts}")
    assert sum(counts.values()) == len(full)
    assert sorted({block for block, _, _ in full}) == sorted([*mismatch.BLOCKS, *mismatch.REPEATED])


def test_the_project_ring_varies_its_references_and_each_stage():
    print("draw: the ring's sixteen reference devices, four instances each, and 34 devices in each of three stages")
    _, full = mismatch.draw(project_cells(), 1)
    ring = [device.lower() for block, device, _ in full if block == "ring"]
    assert len(ring) == 64
    assert {device.rsplit("_", 1)[0] for device in ring} == {
        "nib", "npf", "npfd", "ntn", "ncn", "nrn", "npcn", "nprn", "npcn2", "nprn2", "ntp", "ncp", "nrp", "nsf",
        "nds", "ndx"}
    stage = [device.lower().split(".") for block, device, _ in full if block == "ring_stage"]
    assert len(stage) == 3 * 34
    assert sorted({tuple(path[:2]) for path in stage}) == [("ring", instance) for instance in STAGES]


@pytest.mark.parametrize("seed", [1, 17])
def test_adding_the_ring_keeps_every_other_devices_draw(seed):
    text = project_cells()
    _, before = mismatch.vary(text, ("sspd", "phasewin", "refbuf", "bias"), seed, SIGMA)
    _, after = mismatch.draw(text, seed)
    assert [entry for entry in after if entry[0] not in ("ring", "ring_stage")] == before


def test_the_makefile_runs_every_group():
    line = next(line for line in (ROOT / "Makefile").read_text().splitlines() if line.startswith("SHARE_GROUPS"))
    assert line.split(":=")[1].split() == list(mismatch.GROUPS)


@pytest.mark.parametrize("group", ["smplers", "Sink", "", "sink "])
def test_a_garbled_group_name_raises(group):
    with pytest.raises(MeasurementError, match="no device group"):
        group_vary(1, group)


def test_a_device_outside_every_group_raises():
    text = group_text().replace("Rls1 ", "Nspare1 a b vss vss nmos_lvt nfin=1\nRls1 ", 1)
    group_vary(1, text=text)
    with pytest.raises(MeasurementError, match="Nspare1 of sspd falls in no group"):
        group_vary(1, "sink", text)


def test_a_device_in_two_groups_raises(monkeypatch):
    monkeypatch.setitem(mismatch.GROUPS, "source", ("sspd", r"nso\d+|nsk1"))
    with pytest.raises(MeasurementError, match="groups sink, source"):
        group_vary(1, "pair")


# Shares of the groups

def test_a_seed_table_gives_its_phases_and_nominal():
    print("seed table: -5, nan, nan, -9 and -7 ps about a nominal of -6 ps")
    seeds, phases, nominal = mismatch.read_seeds(CASES / "mismatch_seeds.txt")
    assert seeds == [1, 2, 3, 4, 5]
    assert nominal == pytest.approx(-6 * PS)
    assert phases[[0, 3, 4]] == pytest.approx([-5 * PS, -9 * PS, -7 * PS])
    assert np.isnan(phases[1]) and np.isnan(phases[2])


@pytest.mark.parametrize("phases", [[-5 * PS, float("nan"), -9 * PS, -7 * PS, float("nan")],
                                    [float("nan"), -7 * PS, -9 * PS, float("nan"), -5 * PS]])
def test_a_share_counts_the_seeds_that_lock_in_any_order(phases):
    print("share: -5, -9 and -7 ps with two seeds unlocked give mean -7, sigma 2, 13 ps and 2")
    mean, sigma, static, failed = mismatch.share(phases)
    assert (mean, sigma, static, failed) == (pytest.approx(-7 * PS), pytest.approx(2 * PS), pytest.approx(13 * PS), 2)


def test_a_positive_share_adds_the_same_way():
    assert mismatch.share([5 * PS, 9 * PS, 7 * PS])[2] == pytest.approx(13 * PS)


@pytest.mark.parametrize("phases", [[], [1 * PS, float("nan")], [1 * PS, 2 * PS, float("inf")], [[1 * PS, 2 * PS]]])
def test_a_garbled_share_raises(phases):
    with pytest.raises(MeasurementError):
        mismatch.share(phases)


@pytest.mark.parametrize("name, match", [("mismatch_seeds_short_row.txt", "6 columns"),
                                         ("mismatch_seeds_no_nominal.txt", "nominal_ps"),
                                         ("mismatch_absent.txt", "no seed table"),
                                         ("spice_garbled.txt", "nominal_ps")])
def test_a_garbled_seed_table_raises(name, match):
    with pytest.raises(MeasurementError, match=match):
        mismatch.read_seeds(CASES / name)


def test_a_seed_table_with_a_word_for_a_phase_raises(tmp_path):
    path = tmp_path / "seeds.txt"
    path.write_text((CASES / "mismatch_seeds.txt").read_text().replace("-9.0000", "-9.0O00"))
    with pytest.raises(MeasurementError, match="line 6: garbled row"):
        mismatch.read_seeds(path)


def test_the_shares_table_gives_each_group_and_fails_on_a_missing_one(tmp_path):
    print("shares: the bias group from a known seed table, every other group missing")
    import subprocess
    import sys
    run = tmp_path / "tt-bias" / "spec" / "mismatch" / "tt"
    run.mkdir(parents=True)
    (run / "seeds.txt").write_text((CASES / "mismatch_seeds.txt").read_text())
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "mismatch.py"), "--shares", str(tmp_path), "tt"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    table = (tmp_path / "tt.md").read_text().splitlines()
    bias = next(line for line in table if line.startswith("| bias |"))
    assert [cell.strip() for cell in bias.strip("|").split("|")][1:7] == ["?", "2", "-7.00", "-1.00", "2.00", "13.00"]
    assert next(line for line in table if line.startswith("| sink |")).count("no figure") == 1


# The bench's one-cycle run with vctrl held

CORNER_ENV = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25",
              "SIGNOFF_RSCALE": "1", "SIGNOFF_CSCALE": "1", "SIGNOFF_CWIRE": "0.3e-15",
              "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}


def mismatch_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("mismatch_bench", ROOT / "benches" / "mismatch.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cycle_run(monkeypatch, tmp_path, case):
    """The bench's simulate() on a recorded cycle, with the decks it would run kept."""
    for key, value in CORNER_ENV.items():
        monkeypatch.setenv(key, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "seed3_1.txt").write_text((CASES / case).read_text())
    decks = []
    monkeypatch.setattr(spice, "run_first_passing", lambda texts, name, fallback: decks.extend(texts))
    bench = mismatch_bench()
    return bench.simulate("cells.spice", (0.09, 0.3812), bench.EDGE_GUESS, 0.0, "seed3_1"), decks


def test_a_cycle_with_vctrl_held_gives_its_edge_offset_and_charge(monkeypatch, tmp_path):
    print("mismatch run: vctrl held at 0.3812 V, ring 2 ps ahead of the edge")
    (edge, offset, charge), decks = cycle_run(monkeypatch, tmp_path, "mismatch_cycle_held.txt")
    assert edge == pytest.approx(1.04e-9, abs=0.01 * PS)
    assert offset == pytest.approx(-2 * PS, abs=0.05 * PS)
    assert charge == pytest.approx(-0.5e-6 * 1.9e-9, rel=0.01)
    assert all("Vhold vctrl 0 0.381200" in deck and "loopfilter" not in deck for deck in decks)


def test_a_cycle_with_vctrl_off_its_source_fails(monkeypatch, tmp_path):
    print("mismatch run: vctrl at 0.715 V where 0.3812 V was set")
    with pytest.raises(MeasurementError, match=r"vctrl is 0\.7150 V at 1\.040 ns where it is set to 0\.3812 V"):
        cycle_run(monkeypatch, tmp_path, "mismatch_cycle_dropped.txt")


def test_the_bench_counts_a_ring_that_stopped_in_the_frequency_spread(monkeypatch, tmp_path):
    print("mismatch figures: seed 2's ring gave nan, so it is 100% slow and the lowest")
    for key, value in CORNER_ENV.items():
        monkeypatch.setenv(key, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bench = mismatch_bench()
    ring = {"swing": 0.2, "ib_ring": 320e-6, "ib_sspd": 20e-6, "vctrl": 0.35}
    rings = [dict(ring, freq=frequency) for frequency in (4.2e9, float("nan"), 3.8e9)]
    monkeypatch.setattr(bench, "SEEDS", range(1, 4))
    figures = {}
    bench.ring_figures(figures, rings, dict(ring, freq=4.0e9))
    assert figures["ring_freq_low_pct"] == pytest.approx(-100.0)
    assert figures["ring_freq_low_seed"] == 2
    assert (figures["ring_freq_high_pct"], figures["ring_freq_high_seed"]) == (pytest.approx(5.0), 1)
    assert figures["ring_freq_sigma_pct"] == pytest.approx(np.std([5.0, -100.0, -5.0], ddof=1))


# Band of a seed's lock point

def test_next_band_steps_a_fast_ring_to_slower_codes():
    assert mismatch.next_band(11, 4.0e9 * 1.053 ** 3, 4.0e9, 0.053) == 14
    assert mismatch.next_band(11, 4.0e9 / 1.053 ** 2, 4.0e9, 0.053) == 9


def test_next_band_moves_at_least_one_code_and_stays_in_the_table():
    assert mismatch.next_band(11, 4.01e9, 4.0e9, 0.053) == 12
    assert mismatch.next_band(11, 3.99e9, 4.0e9, 0.053) == 10
    assert mismatch.next_band(30, 4.0e9 * 1.053 ** 5, 4.0e9, 0.053) == 31
    assert mismatch.next_band(1, 4.0e9 / 1.053 ** 5, 4.0e9, 0.053) == 0


@pytest.mark.parametrize("band, frequency, step", [(32, 4.1e9, 0.05), (-1, 4.1e9, 0.05), (True, 4.1e9, 0.05),
                                                   (11, float("nan"), 0.05), (11, 4.1e9, 0.0), (11, -4e9, 0.05)])
def test_next_band_rejects_bad_inputs(band, frequency, step):
    with pytest.raises(MeasurementError):
        mismatch.next_band(band, frequency, 4.0e9, step)


# Band that the search keeps

def band_table(fastest_band_hz, step=0.053):
    """A ring whose band k runs at fastest_band_hz / (1 + step)^k, and the codes that were run."""
    runs = []

    def frequency(code):
        runs.append(code)
        return fastest_band_hz / (1 + step) ** code

    return frequency, runs


@pytest.mark.parametrize("first, nearest", [(24, 19), (11, 14), (3, 3)])
def test_the_kept_band_is_the_one_nearest_the_target(first, nearest):
    # Place band nearest 1% above 4.0 GHz, so its slower neighbour lies 4.1% below
    frequency, runs = band_table(4.0e9 * 1.053 ** nearest * 1.01)
    kept, known = mismatch.nearest_band(frequency, first, 4.0e9, 0.053, 0.35, 6)
    assert kept == nearest
    assert runs[0] == first and set(known) == set(runs)
    print(f"nearest band: from {first} kept {kept} after {len(runs)} runs")


def test_a_band_between_two_runs_its_neighbour_and_keeps_the_nearer():
    # 4.0 GHz lies 0.4 of a step above band 14, so band 15 is run and band 14 is kept
    frequency, runs = band_table(4.0e9 * 1.053 ** 14.4)
    kept, known = mismatch.nearest_band(frequency, 14, 4.0e9, 0.053, 0.35, 6)
    assert (kept, runs) == (14, [14, 15])

    # 0.6 of a step above band 14 is nearer band 15
    frequency, runs = band_table(4.0e9 * 1.053 ** 14.6)
    kept, known = mismatch.nearest_band(frequency, 14, 4.0e9, 0.053, 0.35, 6)
    assert kept == 15 and runs[0] == 14 and 15 in runs


def test_a_close_band_is_kept_without_its_neighbour():
    frequency, runs = band_table(4.0e9 * 1.053 ** 14.1)
    assert mismatch.nearest_band(frequency, 14, 4.0e9, 0.053, 0.35, 6)[0] == 14
    assert runs == [14]


def test_no_tries_keeps_the_first_band_and_few_tries_keep_the_nearest_run():
    frequency, runs = band_table(4.0e9 * 1.053 ** 20)
    assert mismatch.nearest_band(frequency, 11, 4.0e9, 0.053, 0.35, 0)[0] == 11
    assert runs == [11]

    # A table whose steps are twice the assumed one needs more jumps than one try allows
    frequency, runs = band_table(4.0e9 * 1.106 ** 20, step=0.106)
    kept, known = mismatch.nearest_band(frequency, 10, 4.0e9, 0.053, 0.35, 1)
    assert len(runs) == 2 and kept == runs[1] and kept != 20


def test_the_search_stops_at_the_table_ends():
    frequency, runs = band_table(4.0e9 * 1.053 ** 40)
    assert mismatch.nearest_band(frequency, 28, 4.0e9, 0.053, 0.35, 6)[0] == 31
    frequency, runs = band_table(4.0e9 / 1.053 ** 3)
    assert mismatch.nearest_band(frequency, 2, 4.0e9, 0.053, 0.35, 6)[0] == 0


@pytest.mark.parametrize("doubt", [float("nan"), -0.1, 1.0])
def test_the_band_search_rejects_a_bad_doubt(doubt):
    frequency, _ = band_table(4.0e9 * 1.053 ** 14)
    with pytest.raises(MeasurementError):
        mismatch.nearest_band(frequency, 14, 4.0e9, 0.053, doubt, 6)


def test_a_band_that_does_not_oscillate_fails_the_search():
    with pytest.raises(MeasurementError):
        mismatch.nearest_band(lambda code: float("nan"), 14, 4.0e9, 0.053, 0.35, 6)


def test_the_bench_takes_a_seeds_lock_point_on_the_nearest_band_at_mid_vctrl(monkeypatch):
    bench = mismatch_bench()

    # Band k runs at 4.0 GHz (1.053)^(16 - k) at vdd/2, and 100 MHz slower at the preset vctrl 0.05 V below
    def run(band, vctrl, netlist, name, guess, settings):
        at_mid = 4.0e9 * 1.053 ** (16.3 - band)
        return at_mid - 2.0e9 * (0.35 - vctrl), 0.2 + 0.001 * band, 320e-6, 20e-6

    monkeypatch.setattr(bench.oscillator, "biased_run", run)
    monkeypatch.setattr(bench.spice, "corner", lambda: {"vdd": 0.7})
    point = bench.ring_point("cells.spice", 11, 0.30, 2.0e9, "ring_seed1")
    assert point["lock_band"] == 16
    assert point["lock_swing"] == pytest.approx(0.216)
    assert point["swing"] == pytest.approx(0.211)
    at_preset = 4.0e9 * 1.053 ** 0.3 - 2.0e9 * 0.05
    assert point["vctrl"] == pytest.approx(0.30 + (4.0e9 - at_preset) / 2.0e9)

    # Without the search the preset band is kept
    point = bench.ring_point("cells.spice", 11, 0.30, 2.0e9, "ring_nominal", search=False)
    assert point["lock_band"] == 11
    print(f"bench lock point: band 16 at {point['vctrl']:.4f} V")
