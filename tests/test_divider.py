"""Divider and buffer measurement tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from buffer import edge_delay, slope, worst_duty  # noqa: E402
from divider import duty_cycle, edges_per_period, highest_passing, settle_period  # noqa: E402
from measure import MeasureError  # noqa: E402


def clock_edges(frequency, count, start=0.0):
    return start + np.arange(count) / frequency


# edges_per_period

def test_counts_input_edges_per_output_period():
    print("counting 25 input edges in each of four output periods")
    inputs = clock_edges(3.125e9, 120, start=10e-12)
    outputs = inputs[5::25] + 40e-12
    assert edges_per_period(inputs, outputs).tolist() == [25, 25, 25, 25]


def test_counts_follow_the_divide_ratio_not_its_half():
    print("an output of fin/24 must count 24, not 12 or 48")
    inputs = clock_edges(3e9, 200)
    outputs = inputs[3::24][:6] + 1e-12
    counts = edges_per_period(inputs, outputs)
    assert np.all(counts == 24)


def test_counts_an_edge_on_the_period_end_once():
    print("an input edge exactly at an output edge belongs to the period that it ends")
    inputs = np.arange(10) * 1.0
    assert edges_per_period(inputs, np.array([0.0, 4.0, 9.0])).tolist() == [4, 5]


def test_counts_reject_missing_and_garbled_edges():
    print("one output edge, no inputs, unsorted or uncovered edges must fail")
    inputs = clock_edges(3e9, 100)
    with pytest.raises(MeasureError):
        edges_per_period(inputs, inputs[:1])
    with pytest.raises(MeasureError):
        edges_per_period([], inputs[::24])
    with pytest.raises(MeasureError):
        edges_per_period(inputs[::-1], inputs[::24])
    with pytest.raises(MeasureError):
        edges_per_period(inputs[50:], inputs[::24])
    with pytest.raises(MeasureError):
        edges_per_period(np.full(10, np.nan), inputs[::24])


# settle_period

def test_settle_period_finds_the_last_wrong_count():
    print("start-up counts 17, 26, 24, then 24 steadily settle from period 2")
    assert settle_period([17, 26, 24, 24, 24, 24], 24) == 2
    assert settle_period([24, 24, 24], 24) == 0


def test_settle_period_fails_on_a_late_slip_or_a_wrong_ratio():
    print("a slip near the end or a ratio of 25 for 24 must fail")
    with pytest.raises(MeasureError):
        settle_period([24, 24, 24, 24, 25, 24], 24)
    with pytest.raises(MeasureError):
        settle_period([25, 25, 25, 25], 24)
    with pytest.raises(MeasureError):
        settle_period([], 24)


# duty_cycle

def square(high_fraction, period=1e-9, cycles=8, points=400):
    time = np.linspace(0, cycles * period, cycles * points + 1)
    value = np.where((time / period) % 1.0 < high_fraction, 1.8, 0.0)
    return time, value


def test_duty_cycle_of_known_square_waves():
    print("square waves of 30% and 70% high")
    for fraction in (0.3, 0.7):
        time, value = square(fraction)
        assert duty_cycle(time, value, 0.9, settle=0.1e-9) == pytest.approx(fraction, abs=0.01)


def test_duty_cycle_rejects_a_flat_or_short_wave():
    print("a flat line and a wave of two periods must fail")
    time = np.linspace(0, 1e-8, 1000)
    with pytest.raises(MeasureError):
        duty_cycle(time, np.zeros_like(time), 0.9)
    time, value = square(0.5, cycles=2)
    with pytest.raises(MeasureError):
        duty_cycle(time, value, 0.9)


# highest_passing

def test_highest_passing_stops_at_the_first_failure():
    print("a sweep passing to 4.75 GHz, failing at 5.0 GHz and passing again at 5.25 GHz")
    results = [(4.0, True), (4.5, True), (4.75, True), (5.0, False), (5.25, True)]
    assert highest_passing(results) == 4.75
    assert highest_passing(results[::-1]) == 4.75


def test_highest_passing_fails_when_the_lowest_point_fails():
    print("a sweep that fails at its first point, or is empty, must fail")
    with pytest.raises(MeasureError):
        highest_passing([(3.5, False), (4.0, True)])
    with pytest.raises(MeasureError):
        highest_passing([])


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
