"""Oscillator bench arithmetic"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import osc  # noqa: E402

# three bands, 100 MHz apart at mid-rail, each 500 MHz wide
LOW = [2.8e9, 2.9e9, 3.0e9]
MIDDLE = [3.0e9, 3.1e9, 3.2e9]
HIGH = [3.3e9, 3.4e9, 3.5e9]


def test_band_overlap_known_answer():
    # adjacent ranges overlap by 400 MHz of 500 MHz
    assert osc.band_overlap(LOW, MIDDLE, HIGH) == pytest.approx(0.8)


def test_band_overlap_picks_worst_pair_in_both_orders():
    low = [2.80e9, 3.00e9, 3.10e9]
    middle = [2.90e9, 3.05e9, 3.15e9]
    high = [3.02e9, 3.12e9, 3.30e9]
    # pair 0-1 overlaps 20 MHz of 220, pair 1-2 overlaps 20 MHz of 200
    assert osc.band_overlap(low, middle, high) == pytest.approx(20 / 220)
    low2 = [2.80e9, 2.90e9, 3.10e9]
    middle2 = [2.85e9, 3.00e9, 3.20e9]
    high2 = [3.00e9, 3.12e9, 3.30e9]
    # pair 0-1 overlaps 100 MHz of 220, pair 1-2 overlaps 20 MHz of 220
    assert osc.band_overlap(low2, middle2, high2) == pytest.approx(20 / 220)


def test_band_overlap_negative_for_a_gap():
    assert osc.band_overlap([1.0, 3.0], [1.5, 3.5], [2.0, 4.0]) == pytest.approx(-1.0)


def test_reach_steps_known_answer():
    up, down = osc.reach_steps(LOW, MIDDLE, HIGH)
    assert up == pytest.approx(3.0)
    assert down == pytest.approx(2.0)


def test_reach_steps_picks_least_band_in_both_orders():
    middle = [3.0e9, 3.1e9, 3.2e9]
    # least reach up in the last band, least reach down in the middle band
    up, down = osc.reach_steps([2.8e9, 2.95e9, 3.0e9], middle, [3.3e9, 3.4e9, 3.25e9])
    assert up == pytest.approx(0.5)
    assert down == pytest.approx(1.5)
    # least reach up in the first band, least reach down in the last band
    up, down = osc.reach_steps([2.8e9, 2.9e9, 3.15e9], middle, [3.05e9, 3.4e9, 3.5e9])
    assert up == pytest.approx(0.5)
    assert down == pytest.approx(0.5)


def test_band_steps_uses_neighbours():
    assert np.allclose(osc.band_steps([1.0, 2.0, 4.0, 5.0]), [1.0, 1.5, 1.5, 1.0])


def test_kvco_curve_known_answer_and_sign():
    centres, slopes = osc.kvco_curve([0.3, 0.9, 1.5], [3.00e9, 3.066e9, 3.12e9])
    assert np.allclose(centres, [0.6, 1.2])
    assert np.allclose(slopes, [110e6, 90e6])


@pytest.mark.parametrize("low, middle, high", [
    ([2.8e9], [3.0e9], [3.2e9]),
    ([2.8e9, np.nan], [3.0e9, 3.1e9], [3.2e9, 3.3e9]),
    ([2.8e9, 2.9e9], [3.0e9, 3.1e9], [3.2e9]),
    ([3.1e9, 2.9e9], [3.0e9, 3.1e9], [3.2e9, 3.3e9]),
    ([2.8e9, 2.9e9], [3.1e9, 3.0e9], [3.2e9, 3.3e9]),
])
def test_band_map_rejects_garbled_input(low, middle, high):
    with pytest.raises(measure.MeasureError):
        osc.band_overlap(low, middle, high)
    with pytest.raises(measure.MeasureError):
        osc.reach_steps(low, middle, high)


def test_kvco_curve_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        osc.kvco_curve([0.3], [3.0e9])
    with pytest.raises(measure.MeasureError):
        osc.kvco_curve([0.9, 0.3], [3.0e9, 3.1e9])
    with pytest.raises(measure.MeasureError):
        osc.kvco_curve([0.3, 0.9], [3.0e9, float("nan")])


def test_startup_time_known_answer():
    time = np.linspace(0, 200e-9, 20001)
    envelope = np.minimum(1.0, time / 100e-9)
    wave = envelope * np.sin(2 * np.pi * 1e9 * time)
    # 90% of the settled peak is reached at 90 ns, enable at 5 ns
    assert osc.startup_time(time, wave, (150e-9, 200e-9), 5e-9) == pytest.approx(85e-9, abs=1e-9)


def test_startup_time_fails_without_oscillation():
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(measure.MeasureError):
        osc.startup_time(time, 1e-3 * np.sin(2 * np.pi * 1e9 * time), (150e-9, 200e-9), 5e-9)


def test_band_bits_and_levels():
    assert osc.band_bits(5) == [1, 0, 1, 0]
    with pytest.raises(ValueError):
        osc.band_bits(16)
    levels = osc.window_levels(1.8)
    assert levels[0] == pytest.approx(0.3) and levels[-1] == pytest.approx(1.5)
    assert levels[3] == pytest.approx(0.9)
    assert levels[1] == pytest.approx(0.45) and levels[-2] == pytest.approx(1.35)
