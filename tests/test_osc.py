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


def test_fine_steps_known_answer_and_worst_band():
    # every band spans 500 MHz against 100 MHz steps
    assert osc.fine_steps(LOW, MIDDLE, HIGH) == pytest.approx(5.0)
    # a narrow first band sets the figure, then a narrow last band
    assert osc.fine_steps([2.95e9, 2.9e9, 3.0e9], MIDDLE, HIGH) == pytest.approx(3.5)
    assert osc.fine_steps(LOW, MIDDLE, [3.3e9, 3.4e9, 3.25e9]) == pytest.approx(2.5)


def test_central_band_picks_nearest_to_the_targets():
    assert osc.central_band([2.9e9, 3.05e9, 3.2e9]) == 1
    assert osc.central_band([3.08e9, 3.3e9]) == 0


def test_sweep_order_walks_back_and_forth():
    points = osc.sweep_order([0, 1, 2], [0.9, 1.5, 0.3])
    assert points == [(0, 0.9), (1, 0.9), (2, 0.9), (2, 1.5), (1, 1.5), (0, 1.5), (0, 0.3), (1, 0.3), (2, 0.3)]


def test_segments_wait_longer_after_a_level_change():
    plan = osc.segments((0, 0.9), [(0, 0.9), (1, 0.9), (1, 1.05), (1, 1.5)], 100e-9)
    starts = [segment[2] for segment in plan]
    stops = [segment[3] for segment in plan]
    assert stops[0] == pytest.approx(osc.EN_TIME + 100e-9)
    assert stops[2] - starts[2] == pytest.approx(osc.BAND_SETTLE + osc.MEASURE)
    assert stops[3] - starts[3] == pytest.approx(osc.LEVEL_SETTLE + osc.MEASURE)
    assert stops[4] - starts[4] == pytest.approx(osc.LARGE_SETTLE + osc.MEASURE)
    assert all(later == pytest.approx(earlier) for earlier, later in zip(stops[:-1], starts[1:]))


def test_segments_wait_longer_for_many_bank_bits():
    plan = osc.segments((15, 0.9), [(8, 0.9), (7, 0.9), (6, 0.9)], 100e-9)
    spans = [stop - start for _, _, start, stop in plan[1:]]
    assert spans[0] == pytest.approx(osc.LARGE_SETTLE + osc.MEASURE)
    assert spans[1] == pytest.approx(osc.MANY_BITS_SETTLE + osc.MEASURE)
    assert spans[2] == pytest.approx(osc.BAND_SETTLE + osc.MEASURE)


def test_settled_sees_a_growing_swing():
    time = np.linspace(0, 100e-9, 100001)
    steady = np.sin(2 * np.pi * 3e9 * time)
    growing = np.minimum(1.0, time / 95e-9) * steady
    assert osc.settled(time, steady, 100e-9)
    assert not osc.settled(time, growing, 100e-9)
    assert not osc.settled(time, 1e-3 * steady, 100e-9)


def test_check_log_refuses_a_shorted_resistor(tmp_path):
    (tmp_path / "run.log").write_text("Warning: resistance too low or not given, set to 1 mOhm\n")
    with pytest.raises(osc.melbench.BenchError):
        osc.check_log(tmp_path, "run")
    with pytest.raises(osc.melbench.BenchError):
        osc.check_log(tmp_path, "missing")
    (tmp_path / "good.log").write_text("Note: transient done\n")
    osc.check_log(tmp_path, "good")


def test_stepped_holds_each_value():
    points = osc.stepped([0.0, 0.0, 1.8, 0.0], [0.0, 10e-9, 20e-9, 30e-9])
    assert points == [(0.0, 0.0), (20e-9, 0.0), (20e-9 + 100e-12, 1.8), (30e-9, 1.8), (30e-9 + 100e-12, 0.0)]


def test_tuning_map_rejects_bad_requests(tmp_path):
    with pytest.raises(ValueError):
        osc.tuning_map(tmp_path, 1.8, [], [0.9])
    with pytest.raises(ValueError):
        osc.tuning_map(tmp_path, 1.8, [16], [0.9])


def test_delayed_pwl_holds_each_value_from_the_origin():
    text = osc.delayed_pwl([0.0, 0.0, 1.8, 0.0], [0.0, 10e-9, 20e-9, 30e-9], 10e-9, 40e-9)
    values = [float(item) for item in text.split(",")]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([-10e-9, 10e-9, 10.1e-9, 20e-9, 20.1e-9, 31e-9])
    assert levels == [0.0, 0.0, 1.8, 1.8, 0.0, 0.0]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_start_failure_tells_a_dead_start_from_a_moving_swing():
    time = np.linspace(0, 400e-9, 400001)
    carrier = np.sin(2 * np.pi * 3e9 * time)
    dead = osc.start_failure("map", 0, 0.9, time, 1e-3 * carrier)
    assert "does not start" in str(dead) and "395 ns" in str(dead)
    # a swing that grows 10% over the last 10 ns has started but not settled
    moving = osc.start_failure("map", 0, 0.9, time, np.exp((time - 400e-9) / 100e-9) * carrier)
    assert "still moving" in str(moving)
    assert "0.904 then 0.999" in str(moving)


def test_peaks_reads_both_spans_and_refuses_a_short_record():
    time = np.linspace(0, 40e-9, 40001)
    wave = np.where(time > 30e-9, 0.8, 0.5) * np.sin(2 * np.pi * 3e9 * time)
    last, before = osc.peaks(time, wave, 40e-9)
    assert last == pytest.approx(0.8, rel=1e-3) and before == pytest.approx(0.5, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        osc.peaks(time, wave, 8e-9)


def test_tuning_map_refuses_a_first_check_inside_the_settling_spans(tmp_path):
    with pytest.raises(ValueError):
        osc.tuning_map(tmp_path, 1.8, [0], [0.9], window=10e-9)


def test_least_points_reads_the_fastest_point_in_any_order():
    results = [dict(freq=3.0e9), dict(freq=3.9e9), dict(freq=2.5e9)]
    assert osc.least_points(results, 5e-12) == pytest.approx(1 / (5e-12 * 3.9e9))
    assert osc.least_points(results[::-1], 5e-12) == pytest.approx(1 / (5e-12 * 3.9e9))
    with pytest.raises(measure.MeasureError):
        osc.least_points(results, 5.2e-12)



def test_least_points_fails_on_a_reading_with_no_frequency():
    for bad in (float("nan"), float("inf"), 0.0):
        with pytest.raises(measure.MeasureError):
            osc.least_points([dict(freq=3.0e9), dict(freq=bad)], 5e-12)
    with pytest.raises(measure.MeasureError):
        osc.least_points([], 5e-12)

def test_fine_pwl_holds_the_fine_step_through_the_start_and_each_reading():
    plan = osc.segments((0, 0.9), [(0, 0.9), (1, 0.9)], 100e-9)
    values = [float(item) for item in osc.fine_pwl(plan).split(",")]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)

    # fine before the schedule starts, coarse while a band settles, fine for the lead and the reading
    def gate(offset):
        return np.interp(offset, times, levels)
    origin = plan[0][3]
    assert gate(-50e-9) == 1.0
    for _, _, start, stop in plan[1:]:
        assert gate(start - origin + 1e-9) == 0.0
        assert gate(stop - origin - osc.MEASURE - osc.FINE_LEAD - 0.2e-9) == 0.0
        assert gate(stop - origin - osc.MEASURE - osc.FINE_LEAD + 0.2e-9) == 1.0
        assert gate(stop - origin - 1e-12) == 1.0


def test_start_control_runs_the_start_as_its_steps_ask():
    plan = osc.segments((0, 0.9), [(0, 0.9), (1, 0.9)], 320e-9)
    check = plan[0][3]
    for steps in ("fine", "coarse"):
        text = osc.start_control(plan, steps)
        assert text.splitlines() == [f"stop when time > {check:.9g}", "run"]

    # Resolved: coarse until v(gp) passes START_BIAS, fine until START_RESOLVE after the swing passes START_LEVEL,
    # coarse until START_FINE before the check
    lines = osc.start_control(plan, "resolved").splitlines()
    coarse_until = f"stop when time > {check - osc.START_FINE:.9g}"
    assert lines[:5] == [f"stop when v(gp) > {osc.START_BIAS:g}", coarse_until, "run", "alter vstart dc = 1", "delete all"]
    assert lines[5:8] == [f"stop when v(absdiff) > {osc.START_LEVEL:g}", coarse_until, "resume"]
    assert [line.strip() for line in lines].index("alter vstart dc = 0") > 8
    assert lines[-2:] == [f"stop when time > {check:.9g}", "resume"]


def test_start_fine_covers_both_settling_spans_and_the_lead():
    assert osc.START_FINE >= 2 * osc.SETTLE_SPAN + osc.FINE_LEAD
    assert osc.EDGE_FLOOR < osc.MIN_SWING


def deck_lines(tmp_path, monkeypatch, *args):
    monkeypatch.setattr(osc.melbench, "preamble", lambda folder, title: f"* {title}\n")
    monkeypatch.setattr(osc.melbench, "compile_va", lambda folder, source: tmp_path / "step.osdi")
    plan = osc.segments((0, 0.9), [(0, 0.9)], 320e-9)
    return osc.deck_text(tmp_path, 1.8, plan, *args).splitlines()


def test_deck_starts_fine_unless_its_start_is_coarse(tmp_path, monkeypatch):
    levels = {}
    for steps in osc.START_STEPS:
        lines = deck_lines(tmp_path, monkeypatch, steps, "map")
        levels[steps] = [line for line in lines if line.startswith("Vstart")][0].split()[-1]
        assert any(line.startswith("wrdata map-wave.txt ") for line in lines)
    assert levels == {"fine": "1", "resolved": "0", "coarse": "0"}


def growing_start(step_before, step_after, switch):
    """Return a start whose swing grows 1e-7 to 1 V from 80 ns, sampled at step_before up to switch."""
    coarse = np.arange(0.0, switch, step_before)
    fine = np.arange(switch, 150e-9, step_after)
    time = np.concatenate([coarse, fine])
    envelope = np.minimum(1.0, 1e-7 * np.exp(np.maximum(time - 80e-9, 0.0) / 1e-9))
    return time, envelope * np.sin(2 * np.pi * 3e9 * time)


def test_edge_step_reads_the_steps_from_the_small_swing_to_the_edge():
    # fine from 85 ns, where the swing is about 1.5e-5 V: the edge near 96 ns is all at 5 ps
    time, wave = growing_start(20e-12, 5e-12, 85e-9)
    assert osc.edge_step(time, wave, 96e-9) == pytest.approx(5e-12, rel=1e-3)

    # fine only from 93 ns, where the swing is about 0.04 V: a coarse step lies on the edge
    time, wave = growing_start(20e-12, 5e-12, 93e-9)
    assert osc.edge_step(time, wave, 96e-9) == pytest.approx(20e-12, rel=1e-3)


def test_edge_step_refuses_a_swing_that_was_never_small():
    time = np.arange(0.0, 50e-9, 5e-12)
    with pytest.raises(measure.MeasureError):
        osc.edge_step(time, 0.5 * np.sin(2 * np.pi * 3e9 * time), 40e-9)


def test_wave_name_keeps_each_run_apart():
    assert osc.wave_name("map") != osc.wave_name("curve")
    assert osc.wave_name("curve").startswith("curve")


def test_smallest_swing_names_band_level_and_run_in_any_order():
    results = [dict(run="map", band=0, level=0.3, swing=0.53), dict(run="curve", band=9, level=1.35, swing=0.61),
               dict(run="map", band=15, level=1.5, swing=1.03)]
    for order in (results, results[::-1]):
        smallest = osc.smallest_swing(order)
        assert (smallest["run"], smallest["band"], smallest["level"]) == ("map", 0, 0.3)
    with pytest.raises(measure.MeasureError):
        osc.smallest_swing([])


def test_deck_refuses_unknown_start_steps(tmp_path):
    plan = osc.segments((0, 0.9), [(0, 0.9)], 320e-9)
    with pytest.raises(ValueError):
        osc.deck_text(tmp_path, 1.8, plan, "medium")


def test_time_points_split_the_record_by_step_and_schedule(tmp_path):
    # 5 ps steps to 10 ns, 20 ps steps to 20 ns, schedule from just after 15 ns
    time = np.concatenate([np.arange(2000) * 5e-12, 10e-9 + np.arange(501) * 20e-12])
    data = np.zeros((time.size, 6))
    data[:, 0] = time
    data[:, 5] = 15.01e-9
    np.savetxt(tmp_path / "map-wave.txt", data)
    counts = osc.time_points(tmp_path / "map-wave.txt")
    assert counts == {"start fine": 2000, "start coarse": 250, "schedule fine": 0, "schedule coarse": 250}
    np.savetxt(tmp_path / "short-wave.txt", data[:, :5])
    with pytest.raises(osc.melbench.BenchError):
        osc.time_points(tmp_path / "short-wave.txt")
