"""Ripple jitter measurement tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import MeasureError  # noqa: E402
import ripple  # noqa: E402
from ripple import (dj_pp, expected_band, settled_swing, straddles, tie, tone_fit, tone_pp,  # noqa: E402
                    window_edges)

PERIOD = 320e-12


def modulated_edges(amplitude, count=2000, ripple=10e6, phase=0.3, period=PERIOD):
    index = np.arange(count)
    ideal = 1e-9 + index * period
    return ideal + amplitude * np.sin(2 * np.pi * ripple * ideal + phase)


# tie and dj_pp

def test_sine_phase_modulation_gives_twice_its_amplitude():
    print("2 ps of sine phase modulation over whole ripple periods reads 4 ps peak to peak")
    edges = modulated_edges(2e-12, count=625 * 2 + 1)
    assert dj_pp(edges) == pytest.approx(4e-12, rel=0.02)


def test_unequal_amplitudes_keep_their_order():
    print("3 ps of modulation must read larger than 1 ps, in both orders")
    small = dj_pp(modulated_edges(1e-12))
    large = dj_pp(modulated_edges(3e-12))
    assert large == pytest.approx(3 * small, rel=0.05)
    assert dj_pp(modulated_edges(3e-12, phase=2.0)) > dj_pp(modulated_edges(1e-12, phase=2.0))


def test_a_clean_clock_of_any_frequency_reads_zero():
    print("an ideal clock 1% off the nominal period has no error against its own mean")
    edges = 2e-9 + np.arange(1000) * PERIOD * 1.01
    assert dj_pp(edges) < 1e-16


def test_tie_removes_only_the_mean_frequency():
    print("a step of 5 ps in the middle of the record stays in the error")
    edges = 1e-9 + np.arange(400) * PERIOD
    edges[200:] += 5e-12
    errors = tie(edges)
    assert np.ptp(errors) == pytest.approx(5e-12, rel=0.05)


def test_missing_edge_fails():
    print("a record with one edge dropped must fail")
    edges = modulated_edges(1e-12)
    with pytest.raises(MeasureError):
        dj_pp(np.delete(edges, 500))


def test_garbled_records_fail():
    print("short, unsorted, non-finite or missing records must fail")
    edges = modulated_edges(1e-12)
    with pytest.raises(MeasureError):
        dj_pp(edges[:50])
    with pytest.raises(MeasureError):
        dj_pp(edges[::-1])
    garbled = edges.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        dj_pp(garbled)
    with pytest.raises(MeasureError):
        dj_pp(None)
    with pytest.raises(MeasureError):
        tie([1e-9, 2e-9])


# window_edges

def test_window_keeps_edges_inside_the_span():
    print("a 200 ns window out of a longer record keeps 625 edges of 320 ps")
    edges = 1e-9 + np.arange(2000) * PERIOD
    inside = window_edges(edges, 100e-9, 200e-9)
    assert inside.size == 625
    assert inside[0] >= 100e-9 and inside[-1] <= 300e-9


def test_window_fails_when_the_record_stops_early():
    print("a record that ends before the window does must fail")
    edges = 1e-9 + np.arange(600) * PERIOD
    with pytest.raises(MeasureError):
        window_edges(edges, 100e-9, 200e-9)


# settled_swing

def test_settled_swing_reads_the_peak_and_rejects_growth():
    print("a steady 0.5 V sine passes, one growing by 10% fails")
    time = np.linspace(0, 200e-9, 200001)
    steady = 0.5 * np.sin(2 * np.pi * 3.1e9 * time)
    early, late = settled_swing(time, steady, 0, 200e-9)
    assert early == pytest.approx(0.5, rel=0.01) and late == pytest.approx(0.5, rel=0.01)
    growing = steady * (1 + 0.5 * time / 200e-9 * 0.2)
    with pytest.raises(MeasureError):
        settled_swing(time, growing, 0, 200e-9)


# tone_pp

def test_tone_reads_20_mv_under_switching_noise():
    print("10 mV amplitude of 10 MHz under a 3 GHz tone reads 20 mV peak to peak")
    time = np.linspace(0, 300e-9, 60001)
    value = 1.8 + 0.01 * np.sin(2 * np.pi * 10e6 * time + 0.4) + 0.005 * np.sin(2 * np.pi * 3.1e9 * time)
    assert tone_pp(time, value, 10e6, 50e-9, 250e-9) == pytest.approx(20e-3, rel=0.02)


def test_tone_fails_on_a_garbled_waveform():
    print("a waveform with too few points or a NaN must fail")
    time = np.linspace(0, 300e-9, 601)
    value = np.sin(2 * np.pi * 10e6 * time)
    with pytest.raises(MeasureError):
        tone_pp(time[:5], value[:5], 10e6, 0, 300e-9)
    value[300] = np.nan
    with pytest.raises(MeasureError):
        tone_pp(time, value, 10e6, 0, 300e-9)


# tone_fit

def test_tone_fit_reads_a_drift_and_its_sign():
    print("a 1 mV fall across the window under 2 mV of tone reads -1 mV of drift and 2 mV of tone")
    time = np.linspace(0, 300e-9, 30001)
    value = 0.9 + 1e-3 * np.sin(2 * np.pi * 10e6 * time) - 1e-3 * (time - 100e-9) / 100e-9
    amplitude, drift = tone_fit(time, value, 10e6, 100e-9, 200e-9)
    assert amplitude == pytest.approx(2e-3, rel=0.02)
    assert drift == pytest.approx(-1e-3, rel=0.02)
    _, rising = tone_fit(time, 1.8 - value, 10e6, 100e-9, 200e-9)
    assert rising == pytest.approx(1e-3, rel=0.02)


def test_tone_fit_of_a_settled_level_has_no_drift():
    print("a pure tone on a flat level reads no drift")
    time = np.linspace(0, 300e-9, 30001)
    value = 0.9 + 2e-3 * np.cos(2 * np.pi * 10e6 * time)
    assert abs(tone_fit(time, value, 10e6, 100e-9, 200e-9)[1]) < 1e-6


# band candidates

def bank_map(low, high):
    return lambda band: (low ** -2 + (high ** -2 - low ** -2) * band / 15) ** -0.5


def test_expected_band_from_two_checks():
    print("a 1/f^2 line through bands 8 and 15 of the tt map puts 3.125 GHz nearest band 10")
    frequency = bank_map(2.7385e9, 3.3769e9)
    assert expected_band((8, frequency(8)), (15, frequency(15))) == 10
    assert expected_band((15, frequency(15)), (8, frequency(8))) == 10
    assert expected_band((8, frequency(8)), (15, frequency(15)), target=4e9) == 15


def test_expected_band_rejects_a_map_that_does_not_rise():
    print("two checks on one band, or a higher band at a lower frequency, must fail")
    with pytest.raises(MeasureError):
        expected_band((8, 3.1e9), (15, 3.0e9))
    with pytest.raises(MeasureError):
        expected_band((8, 3.1e9), (8, 3.2e9))


def test_straddle_needs_bands_on_both_sides_of_the_target():
    print("candidates all below the target do not straddle it, unless the top band is among them")
    assert straddles([9, 10, 11], [3.05e9, 3.10e9, 3.15e9])
    assert straddles([11, 10, 9], [3.15e9, 3.10e9, 3.05e9])
    assert not straddles([9, 10, 11], [3.00e9, 3.05e9, 3.10e9])
    assert not straddles([9, 10, 11], [3.13e9, 3.15e9, 3.20e9])
    assert straddles([13, 14, 15], [3.00e9, 3.05e9, 3.10e9])
    assert straddles([0, 1, 2], [3.13e9, 3.15e9, 3.20e9])


def test_straddle_rejects_a_garbled_map():
    print("a map with a NaN or a missing band must fail")
    with pytest.raises(MeasureError):
        straddles([9, 10, 11], [3.05e9, np.nan, 3.15e9])
    with pytest.raises(MeasureError):
        straddles([9, 10, 11], [3.05e9, 3.15e9])


# band choice

def checks(frequency, calls=None):
    """Return a stand-in for check_band that reads a band map and lists the bands it was asked for."""
    def check(folder, vdd, band, library):
        if calls is not None:
            calls.append(band)
        return frequency(band), {"gp": 1.0 + band, "gn": 0.9}
    return check


def linear_map(low, step):
    return checks(lambda band: low + step * band)


def test_choose_band_walks_to_the_nearest_band(monkeypatch):
    print("a 40 MHz-a-band map from 2.7 GHz puts 3.125 GHz nearest band 11, from either side")
    monkeypatch.setattr(ripple, "check_band", linear_map(2.7e9, 40e6))
    assert ripple.choose_band(".", 1.8) == (11, pytest.approx(3.14e9), {"gp": 12.0, "gn": 0.9})
    monkeypatch.setattr(ripple, "check_band", linear_map(2.7e9 - 30e6, 40e6))
    assert ripple.choose_band(".", 1.8)[0] == 11
    monkeypatch.setattr(ripple, "check_band", linear_map(2.9e9, 40e6))
    assert ripple.choose_band(".", 1.8)[0] == 6


def test_choose_band_walks_past_a_wrong_first_guess(monkeypatch):
    print("maps whose steps are half or twice the first guess still end at the nearest band, checked on both sides")
    for step, expected in [(20e6, 15), (80e6, 8), (60e6, 10)]:
        calls = []
        monkeypatch.setattr(ripple, "check_band", checks(lambda band: 2.5e9 + step * band, calls))
        band = ripple.choose_band(".", 1.8)[0]
        nearest = min(range(16), key=lambda code: abs(2.5e9 + step * code - 3.125e9))
        assert band == nearest == expected
        assert len(calls) == len(set(calls))


def test_choose_band_checks_two_bands_on_the_corner_maps(monkeypatch):
    print("the oscillator bench's maps put 3.125 GHz nearest band 10 at tt, 14 at ss and 5 at ff, in two checks")
    for (low, high), expected in [((2.7385e9, 3.3769e9), 10), ((2.5535e9, 3.1775e9), 14), ((2.9530e9, 3.5959e9), 5)]:
        calls = []
        monkeypatch.setattr(ripple, "check_band", checks(bank_map(low, high), calls))
        assert ripple.choose_band(".", 1.8)[0] == expected
        assert calls == [8, expected]


def test_band_step_from_two_checks():
    print("the line through bands 8 and 15 of the tt map gives a step of about 46 MHz at 3.125 GHz")
    frequency = bank_map(2.7385e9, 3.3769e9)
    step = ripple.band_step((8, frequency(8)), (15, frequency(15)))
    assert step == pytest.approx(frequency(10.5) - frequency(9.5), rel=0.02)


def test_choose_band_stops_at_an_end_band(monkeypatch):
    print("a map entirely below the target ends at band 15, one entirely above at band 0")
    monkeypatch.setattr(ripple, "check_band", linear_map(2.0e9, 40e6))
    assert ripple.choose_band(".", 1.8)[0] == 15
    monkeypatch.setattr(ripple, "check_band", linear_map(3.5e9, 40e6))
    assert ripple.choose_band(".", 1.8)[0] == 0


def test_choose_band_fails_on_a_garbled_check(monkeypatch):
    print("a band check that returns no number must fail")
    monkeypatch.setattr(ripple, "check_band", checks(lambda band: float("nan")))
    with pytest.raises(MeasureError):
        ripple.choose_band(".", 1.8)


def test_second_band_from_the_middle_band():
    print("the first guess sends the second check to band 10 at tt, 14 at ss and 5 at ff, and never to band 8")
    for (low, high), expected in [((2.7385e9, 3.3769e9), 10), ((2.5535e9, 3.1775e9), 14), ((2.9530e9, 3.5959e9), 5)]:
        assert ripple.second_band(8, bank_map(low, high)(8)) == expected
    assert ripple.second_band(8, 3.12e9) == 9
    assert ripple.second_band(8, 3.13e9) == 7
    assert ripple.second_band(8, 1.0e9) == 15 and ripple.second_band(8, 9.0e9) == 0
    for garbled in (float("nan"), 0.0, -3e9):
        with pytest.raises(MeasureError):
            ripple.second_band(8, garbled)


def test_near_band_taken_without_its_neighbour():
    print("a band within a third of a step is taken before the target is straddled, a farther one is not")
    assert ripple.nearest_band({8: 3.0337e9, 10: 3.1219e9}, 45e6) == 10
    assert ripple.nearest_band({8: 3.0337e9, 10: 3.1000e9}, 45e6) is None
    assert ripple.nearest_band({6: 3.2600e9, 5: 3.1281e9}, 45e6) == 5


def test_next_band_goes_beyond_the_checked_bands():
    print("with both checks below the target the next check lies above both, with both above it lies below")
    assert ripple.next_band({8: 2.90e9, 10: 3.00e9}) == 12
    assert ripple.next_band({8: 2.90e9, 9: 2.91e9}) == 15
    assert ripple.next_band({8: 3.50e9, 6: 3.40e9}) == 0
    assert ripple.next_band({8: 3.30e9, 7: 3.29e9}) == 0
    assert ripple.next_band({8: 3.00e9, 15: 3.40e9}) == 10


# record checks

def synthetic_record(amplitude=2e-12, step=1.6e-12, drift=0.0, coarse_until=None, delay=None):
    stop = ripple.record_stop()
    if coarse_until is None:
        time = np.arange(0, stop, step)
    else:
        time = np.concatenate((np.arange(0, coarse_until, 20e-12), np.arange(coarse_until, stop, step)))
    late = 0.0 if delay is None else delay(time)
    phase = 2 * np.pi * 3.12e9 * (time + amplitude * np.cos(2 * np.pi * 10e6 * time) + late)
    return dict(
        time=time,
        clk=0.9 + 0.9 * np.sin(phase),
        differential=0.8 * np.sin(phase),
        vdd=1.8 + 0.01 * np.sin(2 * np.pi * 10e6 * time),
        vctrl=0.9 + 1e-3 * np.sin(2 * np.pi * 10e6 * time) + drift * (time - ripple.START) * 10e6,
    )


def test_record_of_known_phase_modulation():
    print("2 ps of 10 MHz phase modulation on a record coarse until the lead reads 4 ps at clk and tank")
    step = 1 / (200 * 3.12e9)
    table = synthetic_record(step=step, coarse_until=ripple.START - ripple.FINE_LEAD)
    figures = ripple.measure_record(table, 1.8, step)
    assert figures["dj_pp_ps"] == pytest.approx(4.0, rel=0.03)
    assert figures["tank_dj_pp_ps"] == pytest.approx(4.0, rel=0.03)
    assert figures["ripple_pp_mv"] == pytest.approx(20.0, rel=0.02)
    assert figures["vctrl_ripple_uv"] == pytest.approx(2000, rel=0.02)
    assert figures["f_run_ghz"] == pytest.approx(3.12, rel=1e-3)
    assert figures["tie_tone_pp_ps"] == pytest.approx(4.0, rel=0.03) and abs(figures["tie_bend_ps"]) < 0.05
    larger = ripple.measure_record(synthetic_record(amplitude=3e-12, step=step), 1.8, step)
    assert larger["dj_pp_ps"] > figures["dj_pp_ps"]


def test_record_coarse_inside_the_window_fails():
    print("a record still at the coarse step after the window opens must fail")
    step = 1 / (200 * 3.12e9)
    table = synthetic_record(step=step, coarse_until=ripple.START + 5e-9)
    with pytest.raises(MeasureError):
        ripple.measure_record(table, 1.8, step)


def test_record_with_a_settling_filter_fails():
    print("vctrl moving 1 mV across the window must fail, in either direction")
    step = 1 / (200 * 3.12e9)
    for drift in (1e-3, -1e-3):
        with pytest.raises(MeasureError):
            ripple.measure_record(synthetic_record(step=step, drift=drift), 1.8, step)


def test_record_that_ends_early_fails():
    print("a record that stops before the end of the window must fail")
    step = 1 / (200 * 3.12e9)
    table = synthetic_record(step=step)
    short = {key: values[table["time"] < ripple.START + 50e-9] for key, values in table.items()}
    with pytest.raises(MeasureError):
        ripple.measure_record(short, 1.8, step)


# ripple deck

def test_deck_settles_coarse_and_records_fine(monkeypatch, tmp_path):
    print("the ripple run holds the coarse step until the lead and 200 points a cycle after it")
    monkeypatch.setattr(ripple.melbench, "preamble", lambda folder, title: f"* {title}\n")
    fine_from = ripple.START - ripple.FINE_LEAD
    deck = ripple.ripple_deck(tmp_path, 1.8, 10, {"gp": 1.2, "gn": 1.1}, step=1 / (200 * 3.125e9),
                              fine_from=fine_from, stop=ripple.record_stop(), library=tmp_path / "step_window.osdi")
    assert f"pwl(0 0 {fine_from:.9g} 0" in deck
    assert "fine=1.6e-12" in deck and f"coarse={ripple.osc.COARSE_STEP:g}" in deck
    assert f".tran 1.6e-12 {ripple.record_stop():.6g} 0 {ripple.osc.COARSE_STEP:.4g}" in deck
    assert deck.index("pre_osdi") < deck.index("\nrun\n")
    assert ripple.record_stop() - ripple.START >= ripple.PERIODS / ripple.RIPPLE_FREQUENCY


def test_session_deck_leaves_the_run_to_the_session(monkeypatch, tmp_path):
    print("the session deck loads the step limit but neither runs nor writes, and reaches the last window")
    monkeypatch.setattr(ripple.melbench, "preamble", lambda folder, title: f"* {title}\n")
    deck = ripple.ripple_deck(tmp_path, 1.8, 10, {"gp": 1.2, "gn": 1.1}, step=1 / (200 * 3.125e9),
                              fine_from=ripple.START - ripple.FINE_LEAD, stop=ripple.record_stop(),
                              analysis="session", library=tmp_path / "step_window.osdi")
    assert "pre_osdi" in deck and "\nrun\n" not in deck and "wrdata" not in deck
    assert f".tran 1.6e-12 {ripple.record_stop():.6g} 0 {ripple.osc.COARSE_STEP:.4g}" in deck
    last = ripple.window_start(ripple.WINDOWS - 1)
    assert last == pytest.approx(ripple.START + (ripple.WINDOWS - 1) / ripple.RIPPLE_FREQUENCY)
    assert ripple.record_stop() >= last + ripple.PERIODS / ripple.RIPPLE_FREQUENCY
    assert ripple.START * ripple.RIPPLE_FREQUENCY == pytest.approx(round(ripple.START * ripple.RIPPLE_FREQUENCY))


def test_band_check_deck_reads_at_the_oscillator_step(monkeypatch, tmp_path):
    print("a band check runs coarse until 1 ns before its reading, then at the oscillator bench's step")
    monkeypatch.setattr(ripple.melbench, "preamble", lambda folder, title: f"* {title}\n")
    deck = ripple.ripple_deck(tmp_path, 1.8, 8, {"gp": 1.2, "gn": 1.1}, ripple=0.0, step=ripple.osc.STEP,
                              fine_from=ripple.CHECK_FINE_FROM, stop=ripple.CHECK_STOP, library=tmp_path / "s.osdi")
    assert "pwl(0 0 5e-09 0 5.1e-09 1)" in deck and "fine=5e-12" in deck
    assert f".tran 5e-12 {ripple.CHECK_STOP:.6g} 0 2e-11" in deck
    assert "sin(1.8 0 1e+07" in deck
    assert ripple.CHECK_FINE_FROM + 100e-12 < ripple.CHECK_SETTLE


def test_ripple_deck_refuses_a_run_without_its_step():
    print("a transient deck without a step, a switch time, a stop or the step limit must fail")
    with pytest.raises(ripple.melbench.BenchError):
        ripple.ripple_deck(".", 1.8, 8, None, step=5e-12, stop=11e-9)


def band_record(frequency, step, coarse_until=ripple.CHECK_FINE_FROM, stop=ripple.CHECK_STOP):
    coarse = np.arange(0, coarse_until, 20e-12)
    time = np.concatenate((coarse[coarse < coarse_until - step / 2], np.arange(coarse_until, stop + step / 2, step)))
    return dict(time=time, differential=0.8 * np.sin(2 * np.pi * frequency * time))


def test_band_reading_needs_50_points_a_cycle():
    print("3.9 GHz at a 5 ps step reads back with 51 points a cycle, 4.1 GHz fails with 49")
    assert ripple.band_reading(band_record(3.9e9, 5e-12)) == pytest.approx(3.9e9, rel=1e-4)
    assert ripple.band_reading(band_record(3.1e9, 5e-12)) == pytest.approx(3.1e9, rel=1e-4)
    with pytest.raises(MeasureError):
        ripple.band_reading(band_record(4.1e9, 5e-12))


def test_band_reading_fails_on_a_coarse_or_short_record():
    print("a reading still at the coarse step, a record that stops early or a flat record must fail")
    with pytest.raises(MeasureError):
        ripple.band_reading(band_record(3.1e9, 5e-12, coarse_until=ripple.CHECK_SETTLE + 1e-9))
    with pytest.raises(MeasureError):
        ripple.band_reading(band_record(3.1e9, 5e-12, stop=ripple.CHECK_STOP - 1e-9))
    flat = band_record(3.1e9, 5e-12)
    flat["differential"] = np.zeros_like(flat["time"])
    with pytest.raises(MeasureError):
        ripple.band_reading(flat)


# tie_parts

def test_tie_parts_split_a_tone_from_a_bend():
    print("3 ps of tone and a bend of +1 ps or -1 ps read back apart, over one ripple period")
    index = np.arange(313)
    ideal = 100e-9 + index * PERIOD
    x = (ideal - 100e-9) / 100e-9
    for sign in (1, -1):
        edges = ideal + 1.5e-12 * np.cos(2 * np.pi * 10e6 * ideal + 0.7) + sign * 4e-12 * x * x
        tone, bend = ripple.tie_parts(edges, 10e6, 100e-9, 100e-9)
        assert tone == pytest.approx(3e-12, rel=0.02)
        assert bend == pytest.approx(sign * 1e-12, rel=0.02)


def test_tie_parts_of_a_pure_tone_has_no_bend():
    print("a pure 10 MHz tone leaves no bend")
    ideal = 100e-9 + np.arange(313) * PERIOD
    tone, bend = ripple.tie_parts(ideal + 2e-12 * np.sin(2 * np.pi * 10e6 * ideal), 10e6, 100e-9, 100e-9)
    assert tone == pytest.approx(4e-12, rel=0.02) and abs(bend) < 0.01e-12


def test_tie_parts_keep_the_second_harmonic_out_of_the_bend():
    print("0.4 ps of second harmonic in cosine phase reads no bend, where a fit of the tone alone reads one")
    ideal = 100e-9 + np.arange(313) * PERIOD
    harmonic = 0.2e-12 * np.cos(2 * np.pi * 20e6 * (ideal - 100e-9))
    edges = ideal + 1.5e-12 * np.cos(2 * np.pi * 10e6 * ideal + 0.7) + harmonic
    tone, bend = ripple.tie_parts(edges, 10e6, 100e-9, 100e-9)
    assert tone == pytest.approx(3e-12, rel=0.02) and abs(bend) < 0.005e-12
    _, alone = ripple.fit_tone(edges, ripple.tie(edges), 10e6, 100e-9, 100e-9, degree=2)
    assert abs(alone[2] / 4) > 0.05e-12


def test_tie_parts_fail_on_a_garbled_record():
    print("unsorted edges or a missing edge must fail")
    ideal = 100e-9 + np.arange(313) * PERIOD
    with pytest.raises(MeasureError):
        ripple.tie_parts(ideal[::-1], 10e6, 100e-9, 100e-9)
    with pytest.raises(MeasureError):
        ripple.tie_parts(np.delete(ideal, 100), 10e6, 100e-9, 100e-9)


# settled_figures

SPAN = 1 / ripple.RIPPLE_FREQUENCY


def bent_delay(size, settles):
    """Return a delay that bends the TIE by -size / 4 in the first window, and after it if not settles."""
    def delay(time):
        x = np.clip((time - ripple.START) / SPAN, 0, None)
        if settles:
            return size * np.where(x < 1, x * x, 2 * x - 1)
        return size * x * x
    return delay


def recorder(table):
    stops = []

    def record(stop):
        stops.append(stop)
        return {key: values[table["time"] <= stop] for key, values in table.items()}
    return record, stops


def test_known_bend_reads_back_with_its_sign():
    print("a delay bending as q x^2 over the window reads a bend of -q/4, for either sign of q")
    step = 1 / (200 * 3.12e9)
    for size in (0.4e-12, -0.4e-12):
        table = synthetic_record(step=step, delay=bent_delay(size, settles=False))
        figures = ripple.measure_record(table, 1.8, step)
        assert figures["tie_bend_ps"] == pytest.approx(-size / 4 * 1e12, rel=0.05)
        assert figures["tie_tone_pp_ps"] == pytest.approx(4.0, rel=0.03)


def test_a_bend_that_settles_moves_the_window_one_period_on():
    print("0.2 ps of bend in the first window and none after it: the second window is taken")
    step = 1 / (200 * 3.12e9)
    record, stops = recorder(synthetic_record(step=step, delay=bent_delay(0.8e-12, settles=True)))
    figures = ripple.settled_figures(record, 1.8, step)
    assert figures["window_ns"] == pytest.approx((ripple.START + SPAN) * 1e9)
    assert abs(figures["tie_bend_ps"]) < 0.01
    assert figures["dj_pp_ps"] == pytest.approx(4.0, rel=0.03)
    assert len(stops) == 2 and stops[1] - stops[0] == pytest.approx(SPAN)


def test_a_settled_run_is_judged_on_its_first_window():
    print("a bend of half the limit is taken at once, and one of twice the limit is not, in either sign")
    step = 1 / (200 * 3.12e9)
    half = 4 * 0.5 * ripple.BEND_LIMIT
    record, stops = recorder(synthetic_record(step=step, delay=bent_delay(half, settles=False)))
    figures = ripple.settled_figures(record, 1.8, step)
    assert figures["window_ns"] == pytest.approx(ripple.START * 1e9) and len(stops) == 1
    for size in (4 * half, -4 * half):
        record, stops = recorder(synthetic_record(step=step, delay=bent_delay(size, settles=False)))
        with pytest.raises(MeasureError, match="still bends"):
            ripple.settled_figures(record, 1.8, step)
        assert len(stops) == ripple.WINDOWS


def test_settled_figures_fail_on_a_short_or_garbled_record():
    print("a record that stops before the window ends, or one with a NaN in it, must fail")
    step = 1 / (200 * 3.12e9)
    table = synthetic_record(step=step)
    record, _ = recorder({key: values[table["time"] < ripple.START + 50e-9] for key, values in table.items()})
    with pytest.raises(MeasureError):
        ripple.settled_figures(record, 1.8, step)
    garbled = dict(table)
    garbled["clk"] = table["clk"].copy()
    garbled["clk"][np.searchsorted(table["time"], ripple.START + 40e-9)] = np.nan
    record, _ = recorder(garbled)
    with pytest.raises(MeasureError):
        ripple.settled_figures(record, 1.8, step)
