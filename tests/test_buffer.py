"""Buffer measurement tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from buffer import edge_delay, slope, worst_duty, worst_magnitude  # noqa: E402
from measure import MeasureError  # noqa: E402


def clock_edges(frequency, count, start=0.0):
    return start + np.arange(count) / frequency


# edge_delay

def test_edge_delay_of_a_known_offset():
    print("output edges 180 ps after reference edges of a 333 ps period")
    reference = clock_edges(3e9, 20)
    assert edge_delay(reference, reference[2:] + 180e-12) == pytest.approx(180e-12, abs=1e-15)


def test_edge_delay_rejects_an_output_before_every_reference():
    print("an output edge ahead of all reference edges must fail")
    reference = clock_edges(3e9, 20, start=1e-9)
    with pytest.raises(MeasureError):
        edge_delay(reference, np.array([0.5e-9, 1.2e-9]))
    with pytest.raises(MeasureError):
        edge_delay([], np.array([1e-9]))


# slope

def test_slope_keeps_its_sign():
    print("a delay falling 150 ps per volt must give -150 ps/V")
    supplies = np.array([1.75, 1.8, 1.85])
    delays = 190e-12 - 150e-12 * (supplies - 1.8)
    assert slope(supplies, delays) == pytest.approx(-150e-12, rel=1e-6)
    assert slope(supplies[::-1], delays[::-1]) == pytest.approx(-150e-12, rel=1e-6)


def test_slope_rejects_missing_points():
    print("one point, equal supplies or a NaN must fail")
    with pytest.raises(MeasureError):
        slope([1.8], [1e-10])
    with pytest.raises(MeasureError):
        slope([1.8, 1.8], [1e-10, 2e-10])
    with pytest.raises(MeasureError):
        slope([1.75, 1.85], [1e-10, np.nan])


# worst_duty

def test_worst_duty_picks_the_farthest_from_half_in_both_orders():
    print("duties 0.47 and 0.54: the worst is 0.54 whichever comes first")
    assert worst_duty([0.47, 0.54]) == 0.54
    assert worst_duty([0.54, 0.47]) == 0.54
    assert worst_duty([0.56, 0.48]) == 0.56
    assert worst_duty([0.48, 0.44]) == 0.44


def test_worst_duty_rejects_empty_or_impossible_values():
    print("no duties or a duty of 1.2 must fail")
    with pytest.raises(MeasureError):
        worst_duty([])
    with pytest.raises(MeasureError):
        worst_duty([0.5, 1.2])


# worst_magnitude

def test_worst_magnitude_keeps_the_sign_in_both_orders():
    print("sensitivities -60 and +25 ps/V: the worst is -60 whichever comes first")
    assert worst_magnitude([-60.0, 25.0]) == -60.0
    assert worst_magnitude([25.0, -60.0]) == -60.0
    assert worst_magnitude([-20.0, 45.0]) == 45.0


def test_worst_magnitude_rejects_empty_or_missing_values():
    print("no values or a NaN must fail")
    with pytest.raises(MeasureError):
        worst_magnitude([])
    with pytest.raises(MeasureError):
        worst_magnitude([10.0, np.nan])
