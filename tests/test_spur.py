"""Tests of the ripple and spur measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from crissa import spur  # noqa: E402
from crissa.measure import MeasurementError  # noqa: E402

CASES = ROOT / "tests" / "cases"
REF = 250e6


def ripple(first=1e-3, second=0.0, drift=0.0, offset=0.35):
    time = np.arange(0, 6 / REF, 5e-12)
    phase = 2 * np.pi * REF * time
    return time, offset + drift * time + first * np.sin(phase + 0.4) + second * np.cos(2 * phase)


def read_case(name):
    print(f"reading {name}")
    rows = []
    for line in (CASES / name).read_text().splitlines()[1:]:
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError as error:
            raise MeasurementError(f"{name}: garbled row ({error})") from None
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def test_fundamental_of_a_known_ripple():
    print("fitting a 1 mV ripple at 250 MHz")
    time, signal = ripple(1e-3)
    tones = spur.ripple_tones(time, signal, REF, 1 / REF, 4)
    assert tones[0] == pytest.approx(1e-3, rel=1e-3)
    assert np.all(tones[1:] < 1e-6)


def test_drift_does_not_leak_into_the_tone():
    print("fitting a ripple on a 1 mV/ns drift")
    time, signal = ripple(0.5e-3, drift=1e6)
    tones = spur.ripple_tones(time, signal, REF, 1 / REF, 4)
    assert tones[0] == pytest.approx(0.5e-3, rel=2e-3)


def test_harmonic_is_kept_apart():
    time, signal = ripple(1e-3, 2e-3)
    tones = spur.ripple_tones(time, signal, REF, 1 / REF, 4)
    assert tones[0] == pytest.approx(1e-3, rel=1e-3)
    assert tones[1] == pytest.approx(2e-3, rel=1e-3)
    assert spur.harmonic_share_pct(tones) == pytest.approx(80.0, rel=1e-3)
    assert spur.harmonic_share_pct([2e-3, 1e-3]) == pytest.approx(20.0)


def test_stored_ripple():
    time, signal = read_case("spur_ripple.txt")
    tones = spur.ripple_tones(time, signal, REF, 0.0, 2, harmonics=3)
    assert tones[0] == pytest.approx(2e-3, rel=1e-3)
    assert tones[2] == pytest.approx(0.5e-3, rel=1e-3)


def test_garbled_ripple_fails():
    with pytest.raises(MeasurementError, match="garbled"):
        read_case("spur_ripple_garbled.txt")


def test_periods_outside_the_record_fail():
    time, signal = ripple()
    with pytest.raises(MeasurementError, match="outside"):
        spur.ripple_tones(time, signal, REF, 3 / REF, 4)


def test_broken_ripple_fails():
    time, signal = ripple()
    signal[10] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        spur.ripple_tones(time, signal, REF, 1 / REF, 2)
    signal[10] = 0.35
    with pytest.raises(MeasurementError, match="whole number"):
        spur.ripple_tones(time, signal, REF, 1 / REF, 1.5)


def test_sideband_of_a_known_ripple():
    # 2 GHz/V and 1 mV at 250 MHz: 4 mrad of peak phase, -47.96 dBc
    assert spur.sideband_dbc(2e9, 1e-3, REF) == pytest.approx(20 * math.log10(4e-3))
    assert spur.sideband_dbc(2e9, 2e-3, REF) - spur.sideband_dbc(2e9, 1e-3, REF) == pytest.approx(6.0206, abs=1e-3)
    assert spur.sideband_dbc(2e9, 1e-3, 2 * REF) < spur.sideband_dbc(2e9, 1e-3, REF)


def test_sideband_without_a_ripple_fails():
    with pytest.raises(MeasurementError, match="positive amplitude"):
        spur.sideband_dbc(2e9, 0.0, REF)
    with pytest.raises(MeasurementError, match="positive Kvco"):
        spur.sideband_dbc(-2e9, 1e-3, REF)


def test_repeat_error_in_both_orders():
    assert spur.repeat_error_pct(1.0, 0.8) == pytest.approx(20.0)
    assert spur.repeat_error_pct(0.8, 1.0) == pytest.approx(20.0)
    with pytest.raises(MeasurementError, match="both"):
        spur.repeat_error_pct(0.0, 0.0)
