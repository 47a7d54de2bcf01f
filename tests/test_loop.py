"""Tests of the loop bench's own helpers."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402


# Reference buffer

def test_buffer_delay_pairs_each_edge_with_the_next_crossing():
    assert loop.buffer_delay([10e-9, 18e-9], np.array([10.07e-9, 18.09e-9, 30e-9])) == pytest.approx(80e-12)
    with pytest.raises(loop.measure.MeasureError):
        loop.buffer_delay([10e-9], np.array([12e-9]))


def test_trap_factor_slows_the_tank_by_the_known_amounts():
    print("16 points", 1 - loop.trap_factor(1 / (16 * 3.125e9)))
    assert 1 - loop.trap_factor(1 / (16 * 3.125e9)) == pytest.approx(0.0125, abs=0.001)
    assert 1 - loop.trap_factor(1 / (50 * 3.125e9)) == pytest.approx(0.0013, abs=0.0002)


# Figures under their run

def test_report_names_the_run_and_fails_a_failed_check(capsys):
    assert loop.report("settling", "test", dict(residual_error_ps=3.25, count_errors=0),
                       dict(settled_at_end=True))
    assert not loop.report("settling", "test", dict(residual_error_ps=3.25), dict(settled_before_step=False))
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines[0].startswith("loop: figures of the settling run")
    assert "residual_error_ps = 3.2500" in lines
    assert "count_errors = 0" in lines
    assert lines[-1] == "loop: the settling run fails settled before step"


# Pump steps on vcp

@pytest.mark.parametrize("sign", [1, -1])
def test_pump_kicks_add_the_steps_and_ignore_a_slow_drift(sign):
    time = np.linspace(0, 100e-9, 100001)
    edges = 5e-9 + 8e-9 * np.arange(10)
    vcp = 0.9 - 2e5 * time
    for edge in edges:
        vcp += sign * 10e-3 * np.clip((time - edge) / 0.3e-9, 0, 1)
    kicks = loop.pump_kicks(time, vcp, edges)
    print(f"kicks {kicks * 1e3:.2f} mV")
    assert kicks == pytest.approx(sign * 0.1 - 10 * 2e5 * 1.1e-9, abs=1e-6)


# Held frequency at the fine step

def test_window_frequencies_read_two_spans_and_show_a_drift():
    clock = np.cumsum(np.full(1000, 1 / 3.121e9))
    clock[clock > 200e-9] += np.cumsum(np.full(np.sum(clock > 200e-9), 1 / 3.125e9 - 1 / 3.121e9))
    earlier, later = loop.window_frequencies(clock, 300e-9, span=20e-9)
    print(f"earlier {earlier / 1e9:.5f} GHz, later {later / 1e9:.5f} GHz")
    assert later == pytest.approx(3.125e9, rel=1e-7)
    assert earlier == pytest.approx(3.125e9, rel=1e-7)
    earlier, later = loop.window_frequencies(clock, 215e-9, span=20e-9)
    assert earlier == pytest.approx(3.121e9, rel=1e-7)
    assert later < 3.125e9


def test_window_frequencies_refuse_an_empty_span():
    with pytest.raises(loop.measure.MeasureError):
        loop.window_frequencies(np.arange(10) * 1e-9, 100e-9, span=20e-9)


# Divider edges after the hold

def test_predicted_edges_follow_the_held_period():
    fb = 261.3e-9 + 8.002e-9 * np.arange(5)
    predicted = loop.predict_edges(fb, 300e-9 + 1e-9)
    print("predicted (ns)", predicted * 1e9)
    assert predicted[0] == pytest.approx(261.3e-9 + 5 * 8.002e-9, abs=1e-15)
    assert predicted[1] - predicted[0] == pytest.approx(8.002e-9, abs=1e-15)
    assert predicted[0] > 301e-9


def test_predicted_edges_skip_an_edge_before_the_limit():
    fb = 292.5e-9 - 8e-9 * np.arange(5)[::-1]
    assert loop.predict_edges(fb, 301e-9)[0] == pytest.approx(308.5e-9, abs=1e-15)
    assert loop.predict_edges(fb, 300e-9)[0] == pytest.approx(300.5e-9, abs=1e-15)


def test_predicted_edges_need_enough_divider_edges():
    with pytest.raises(loop.measure.MeasureError):
        loop.predict_edges(8e-9 * np.arange(3), 300e-9)


def test_pulse_centres_its_rising_edge_and_keeps_half_a_period_high():
    words = loop.pulse(1.8, 10e-9, 4e-9, 8e-9).strip("[] ").split()
    low, high, delay, rise, fall, width, period = (float(word) for word in words)
    assert (low, high) == (0.0, 1.8)
    assert delay + rise / 2 == pytest.approx(10e-9)
    assert delay + rise + width + fall / 2 == pytest.approx(14e-9)
    assert period == pytest.approx(8e-9)


# Band search and presets

class MapOscillator:
    """Stand-in for loop.Oscillator that reads a monotonic band map and records the bands read."""

    def __init__(self, middle):
        self.middle = middle
        self.read_bands = []

    def read(self, band, level, settle=0.0):
        self.read_bands.append(band)
        return self.middle[band]


@pytest.mark.parametrize("target", [2.70e9, 2.9e9, 3.125e9, 3.2e9, 3.31e9, 3.5e9])
def test_band_search_picks_the_nearest_band_in_five_readings(target, monkeypatch):
    middle = 2.7e9 + 40e6 * np.arange(16) + 0.3e6 * np.arange(16) ** 2
    monkeypatch.setattr(loop, "TARGET", target)
    oscillator = MapOscillator(middle)
    band = loop.band_search(oscillator, 0.9)
    print(f"target {target / 1e9:.3f} GHz: band {band}, read {oscillator.read_bands}")
    assert band == int(np.argmin(np.abs(middle - target)))
    assert len(oscillator.read_bands) == 5
    assert oscillator.read_bands[0] == 8


def test_stepped_preset_moves_up_for_a_coarser_step():
    levels = np.array([0.3, 0.6, 0.9, 1.2, 1.5])
    curve = np.array([2.96e9, 3.04e9, 3.12e9, 3.19e9, 3.24e9])
    fine = loop.stepped_preset(levels, curve, loop.MAP_STEP)
    assert fine == pytest.approx(np.interp(loop.TARGET, curve, levels))
    assert loop.stepped_preset(levels, curve, loop.FINE_STEP) > fine
    assert loop.stepped_preset(levels, curve, loop.COARSE_STEP) > loop.stepped_preset(levels, curve, loop.FINE_STEP)
    with pytest.raises(loop.melbench.BenchError):
        loop.stepped_preset(levels, curve * 0.95, loop.COARSE_STEP)


def test_filter_capacitance_adds_the_control_input_and_wires():
    elements = dict(r1=6e3, c1=75e-12, c2=0.25e-12, r3=1e3, c3=0.25e-12)
    assert loop.filter_capacitance(elements, dict(c=1.2e-12, tau=8e-9, leak=0.0)) == pytest.approx(76.73e-12)


# Model against the ten-cycle run

def offset_response(offset=0.3e-9, cycles=10):
    return offset * np.exp(-np.arange(cycles) / 8.0)


def test_offset_error_is_the_worst_cycle_in_percent_of_the_offset():
    transistor = offset_response()
    model = transistor.copy()
    model[3] += 15e-12
    print("transistor (ps)", np.round(transistor * 1e12, 1), "model (ps)", np.round(model * 1e12, 1))
    assert loop.offset_error_pct(transistor, model, 0.3e-9) == pytest.approx(5.0, abs=1e-9)


def test_offset_error_picks_the_worst_cycle_in_both_orders():
    transistor = offset_response()
    model = transistor.copy()
    model[1] += 9e-12
    model[6] -= 12e-12
    assert loop.offset_error_pct(transistor, model, 0.3e-9) == pytest.approx(4.0, abs=1e-9)
    assert loop.offset_error_pct(model, transistor, 0.3e-9) == pytest.approx(4.0, abs=1e-9)


def test_offset_error_of_a_swapped_sign_is_twice_the_response():
    transistor = offset_response()
    figure = loop.offset_error_pct(transistor, -transistor, 0.3e-9)
    print(f"swapped sign {figure:.1f}%")
    assert figure == pytest.approx(200.0, abs=1e-9)
    assert figure > 20


def test_offset_error_uses_only_the_ten_cycles():
    transistor = offset_response(cycles=12)
    model = transistor.copy()
    model[10:] += 100e-12
    assert loop.offset_error_pct(transistor, model, 0.3e-9) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("model", [offset_response(cycles=9), np.append(offset_response(cycles=9), np.nan), None,
                                   "garbled"])
def test_offset_error_refuses_a_missing_or_garbled_cycle(model):
    with pytest.raises(loop.measure.MeasureError):
        loop.offset_error_pct(offset_response(), model, 0.3e-9)
    with pytest.raises(loop.measure.MeasureError):
        loop.offset_error_pct(model, offset_response(), 0.3e-9)


def test_offset_error_refuses_a_zero_offset():
    with pytest.raises(loop.measure.MeasureError):
        loop.offset_error_pct(offset_response(), offset_response(), 0.0)


# Held vctrl

def test_held_level_averages_the_divider_kicks_over_a_period():
    time = np.linspace(0, 300e-9, 30001)
    vctrl = 0.89 + 0.3e-3 * np.sin(2 * np.pi * 125e6 * time)
    table = dict(time=time, vctrl=vctrl)
    assert loop.held_level(table, 300e-9) == pytest.approx(0.89, abs=5e-6)
    table["vctrl"] = np.where(time > 250e-9, 0.891, 0.889)
    assert loop.held_level(table, 300e-9) == pytest.approx(0.891, abs=1e-9)
    with pytest.raises(loop.measure.MeasureError):
        loop.held_level(table, 320e-9)
