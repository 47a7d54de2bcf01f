"""Tests of the jitter estimate."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
import melbench  # noqa: E402
from model import jitter, linear, loop  # noqa: E402

FILTER = dict(r1=11e3, c1=45e-12, c2=1.1e-12, r3=5e3, c3=1e-12)
KELVIN = 300.15


def second_order():
    """Return loop values with C2, C3 and R3 negligible, and the constant K = Icp Kvco / N."""
    values = loop.settings(dict(r1=10e3, c1=50e-12, c2=1e-18, r3=1e-3, c3=1e-18, tuning=(110e6,)))
    return values, 200e-6 * 110e6 / 25


# Loop transfer functions

def test_closed_loop_limits_match_the_second_order_loop():
    values, constant = second_order()
    low, high = 1e3, 200e6
    error_low = abs(jitter.error_transfer(values, [low])[0])
    expected_low = (2 * np.pi * low) ** 2 * values["c1"] / constant
    pass_high = abs(jitter.closed_loop(values, [high])[0])
    expected_high = constant * values["r1"] / (2 * np.pi * high)
    print(f"1/(1+G) at 1 kHz {error_low:.4e} (hand {expected_low:.4e}), "
          f"G/(1+G) at 200 MHz {pass_high:.4e} (hand {expected_high:.4e})")
    assert error_low == pytest.approx(expected_low, rel=0.01)
    assert pass_high == pytest.approx(expected_high, rel=0.01)
    assert abs(jitter.closed_loop(values, [low])[0]) == pytest.approx(1, abs=1e-3)
    assert abs(jitter.error_transfer(values, [high])[0]) == pytest.approx(1, abs=0.05)


def test_transfers_at_the_crossover():
    values = loop.settings(FILTER)
    response = linear.linear_response(FILTER)
    gain = jitter.loop_gain(values, [response.bandwidth])[0]
    error = abs(jitter.error_transfer(values, [response.bandwidth])[0])
    expected = 1 / (2 * np.sin(np.radians(response.phase_margin) / 2))
    print(f"|G| {abs(gain):.6f} at {response.bandwidth / 1e6:.3f} MHz, |1/(1+G)| {error:.4f}, hand {expected:.4f}")
    assert abs(gain) == pytest.approx(1, rel=1e-6)
    assert error == pytest.approx(expected, rel=1e-6)
    total = jitter.closed_loop(values, [response.bandwidth]) + jitter.error_transfer(values, [response.bandwidth])
    assert total[0] == pytest.approx(1)


def test_transfer_needs_frequencies():
    values = loop.settings(FILTER)
    with pytest.raises(measure.MeasureError):
        jitter.closed_loop(values, [])
    with pytest.raises(measure.MeasureError):
        jitter.error_transfer(values, ["x"])


# Filter noise

def test_filter_noise_low_frequency_is_4ktr_through_the_capacitor_divider():
    noise = jitter.filter_noise([10.0], temperature=27, **FILTER)
    total = FILTER["c1"] + FILTER["c2"] + FILTER["c3"]
    four_kt = 4 * 1.380649e-23 * KELVIN
    r1 = four_kt * FILTER["r1"] * (FILTER["c1"] / total) ** 2
    r3 = four_kt * FILTER["r3"] * ((FILTER["c1"] + FILTER["c2"]) / total) ** 2
    print(f"R1 {np.sqrt(noise['r1'][0]) * 1e9:.3f} nV/rtHz (hand {np.sqrt(r1) * 1e9:.3f}), "
          f"R3 {np.sqrt(noise['r3'][0]) * 1e9:.3f} nV/rtHz (hand {np.sqrt(r3) * 1e9:.3f})")
    assert noise["r1"][0] == pytest.approx(r1, rel=1e-4)
    assert noise["r3"][0] == pytest.approx(r3, rel=1e-4)


def test_filter_noise_falls_above_the_third_pole():
    noise = jitter.filter_noise([1e9], temperature=27, **FILTER)
    four_kt = 4 * 1.380649e-23 * KELVIN
    pole = 2 * np.pi * 1e9 * FILTER["r3"] * FILTER["c3"]
    print(f"R3 at 1 GHz {noise['r3'][0]:.3e} V^2/Hz, below {four_kt * FILTER['r3'] / pole ** 2 * 1.2:.3e}")
    assert noise["r3"][0] < four_kt * FILTER["r3"] / pole ** 2 * 1.2
    assert noise["r1"][0] < noise["r3"][0]


def test_filter_noise_scales_with_temperature_and_refuses_bad_values():
    cold = jitter.filter_noise([1e4], temperature=-40, **FILTER)["r1"][0]
    hot = jitter.filter_noise([1e4], temperature=125, **FILTER)["r1"][0]
    assert hot / cold == pytest.approx((125 + 273.15) / (-40 + 273.15), rel=1e-9)
    with pytest.raises(jitter.JitterError):
        jitter.filter_noise([1e4], temperature=27, **dict(FILTER, r1=-1.0))
    with pytest.raises(measure.MeasureError):
        jitter.filter_noise([1e4], temperature=None, **FILTER)


# Phase noise and integration

def test_integrated_jitter_of_a_flat_and_a_falling_spectrum():
    freq = np.geomspace(1e3, 1e8, 200)
    flat = jitter.integrated_jitter(freq, np.full(freq.size, 1e-12), 3e9)
    expected_flat = np.sqrt(1e-12 * (40e6 - 10e3)) / (2 * np.pi * 3e9)
    falling = jitter.integrated_jitter(freq, 1e2 / freq ** 2, 3e9)
    expected_falling = np.sqrt(1e2 * (1 / 10e3 - 1 / 40e6)) / (2 * np.pi * 3e9)
    print(f"flat {flat * 1e15:.3f} fs (hand {expected_flat * 1e15:.3f}), "
          f"falling {falling * 1e15:.3f} fs (hand {expected_falling * 1e15:.3f})")
    assert flat == pytest.approx(expected_flat, rel=1e-4)
    assert falling == pytest.approx(expected_falling, rel=1e-3)


def test_integrated_jitter_refuses_short_or_garbled_spectra():
    freq = np.geomspace(1e5, 1e8, 50)
    with pytest.raises(jitter.JitterError):
        jitter.integrated_jitter(freq, np.ones(freq.size), 3e9)
    full = np.geomspace(1e3, 1e8, 50)
    with pytest.raises(jitter.JitterError):
        jitter.integrated_jitter(full, -np.ones(full.size), 3e9)
    with pytest.raises(jitter.JitterError):
        jitter.integrated_jitter(full[::-1], np.ones(full.size), 3e9)
    with pytest.raises(measure.MeasureError):
        jitter.integrated_jitter(full, np.full(full.size, np.nan), 3e9)


def test_sampled_edge_noise():
    value = jitter.sampled_edge_noise(1e-12, 125e6, 125e6)
    expected = 2 * (2 * np.pi * 125e6 * 1e-12) ** 2 / 125e6
    assert value == pytest.approx(expected)
    with pytest.raises(jitter.JitterError):
        jitter.sampled_edge_noise(-1e-12, 125e6, 125e6)


def test_budget_shapes_each_kind():
    values = loop.settings(FILTER)
    freq = np.array([1e3, 1e9])
    terms = jitter.budget(values, freq, {"reference": ("reference", 1e-15), "oscillator": ("oscillator", 1e-9),
                                         "output": ("output", 1e-16)})
    print(f"reference at 1 kHz {terms['reference'][0]:.4e}, oscillator at 1 GHz {terms['oscillator'][1]:.4e}")
    assert terms["reference"][0] == pytest.approx(25 ** 2 * 1e-15, rel=1e-3)
    assert terms["reference"][1] < 1e-3 * 25 ** 2 * 1e-15
    assert terms["oscillator"][0] < 1e-6 * 1e-9
    assert terms["oscillator"][1] == pytest.approx(1e-9, rel=0.01)
    assert np.all(terms["output"] == 1e-16)
    with pytest.raises(jitter.JitterError):
        jitter.budget(values, freq, {"pump": ("pump", 1e-15)})
    with pytest.raises(jitter.JitterError):
        jitter.budget(values, freq, {"pump": ("reference", -1e-15)})


def test_oscillator_phase_noise_from_bias_points():
    freq = np.array([1e4, 1e6, 4e7])
    weights = np.array([1e12, 2e12])
    thermal = np.array([1e-22, 3e-22])
    low = np.array([[2e-21, 1.5e-21, 1e-21], [4e-21, 3e-21, 3e-21]])
    white, flicker = jitter.oscillator_phase_noise(freq, weights, thermal, low)
    expected_white = (1e24 * 1e-22 + 4e24 * 3e-22) / 2 / (2 * np.pi * freq) ** 2
    expected_flicker = (1e24 * np.array([1e-21, 0.5e-21, 0]) + 4e24 * np.array([1e-21, 0, 0])) / 2
    assert np.allclose(white, expected_white, rtol=1e-12)
    assert np.allclose(flicker * (2 * np.pi * freq) ** 2, expected_flicker, rtol=1e-12)
    with pytest.raises(jitter.JitterError):
        jitter.oscillator_phase_noise(freq, weights, thermal, low[:1])


# Impulse sensitivity

def synthetic_kicks(sensitivity, frequency=3e9, charge=1e-14, count=12):
    """Return a sine whose phase jumps by sensitivity(phase) * charge at each kick."""
    times = jitter.kick_times(20e-9, count=count, frequency=frequency)
    charges = charge * np.where(np.arange(times.size) % 2 == 0, 1.0, -1.0)
    time = np.arange(0, times[-1] + 6e-9, 1 / (200 * frequency))
    phase = 2 * np.pi * frequency * time
    offset = 0.0
    for moment, q in zip(times, charges):
        cycle = (moment * frequency + offset / (2 * np.pi)) % 1.0
        jump = sensitivity(cycle) * q
        phase = phase + np.where(time > moment, jump, 0.0)
        offset += jump
    return time, np.sin(phase), times, charges


def test_isf_samples_recover_a_known_sensitivity():
    def sensitivity(cycle):
        return 1e12 * np.cos(2 * np.pi * cycle) + 2e11

    time, wave, times, charges = synthetic_kicks(sensitivity)
    phases, measured = jitter.isf_samples(time, wave, times, charges)
    expected = sensitivity(phases)
    worst = np.max(np.abs(measured - expected)) / 1e12
    print(f"{phases.size} kicks, worst error {worst * 100:.3f}% of the peak")
    assert worst < 0.002
    coefficients = jitter.fourier_fit(phases, measured)
    assert coefficients[0] == pytest.approx(2e11, rel=0.02)
    assert coefficients[1] == pytest.approx(1e12, rel=0.01)


def test_fewer_kicks_give_the_same_sensitivity_estimate():
    # Three fitted harmonics and a small fifth that the fit cannot follow, as a real tank's edges give
    def sensitivity(cycle):
        angle = 2 * np.pi * cycle
        return (2e11 + 1.5e12 * np.cos(angle) - 4e11 * np.sin(angle) + 2e11 * np.cos(2 * angle)
                + 8e10 * np.sin(3 * angle) + 3e10 * np.cos(5 * angle))

    estimates = {}
    for count in (20, jitter.KICKS):
        time, wave, times, charges = synthetic_kicks(sensitivity, frequency=3.125e9, count=count)
        phases, measured = jitter.isf_samples(time, wave, times, charges)
        coefficients = jitter.fourier_fit(phases, measured)
        weights = jitter.fourier_value(coefficients, np.arange(jitter.BIAS_POINTS) / jitter.BIAS_POINTS)
        estimates[count] = coefficients, weights
    (full, full_weights), (short, short_weights) = estimates[20], estimates[jitter.KICKS]
    truth = np.array([2e11, 1.5e12, -4e11, 2e11, 0.0, 0.0, 8e10])
    rms = lambda c: np.sqrt(c[0] ** 2 + 0.5 * np.sum(c[1:] ** 2))  # noqa: E731
    white = lambda w: np.mean(w ** 2)  # noqa: E731
    print(f"{jitter.KICKS} kicks against 20: rms {rms(short):.4e} against {rms(full):.4e} rad/C, "
          f"white weight ratio {white(short_weights) / white(full_weights):.4f}, "
          f"worst coefficient difference {np.max(np.abs(short - full)) / 1e12 * 100:.2f}% of 1e12")
    assert jitter.KICKS < 20
    assert rms(short) == pytest.approx(rms(full), rel=0.01)
    assert white(short_weights) == pytest.approx(white(full_weights), rel=0.02)
    assert np.max(np.abs(short - full)) < 0.03e12
    assert np.max(np.abs(short - truth)) < 0.05e12

    # Doubling the sensitivity or swapping its sign shows in the estimate
    time, wave, times, charges = synthetic_kicks(lambda cycle: -2 * sensitivity(cycle), frequency=3.125e9,
                                                 count=jitter.KICKS)
    phases, measured = jitter.isf_samples(time, wave, times, charges)
    assert jitter.fourier_fit(phases, measured)[1] == pytest.approx(-2 * short[1], rel=0.02)


def test_kick_step_holds_the_points_a_cycle():
    assert 1 / (jitter.kick_step(3.125e9) * 3.125e9 * jitter.CARRIER_MARGIN) == pytest.approx(200)
    assert jitter.kick_step() == pytest.approx(1 / (200 * 3.06e9 * 1.15))
    with pytest.raises(jitter.JitterError):
        jitter.kick_step(0.0)


def test_analyse_isf_refuses_kicks_at_too_few_points(tmp_path):
    times = jitter.kick_times(300e-9, count=jitter.KICKS)
    time = np.arange(0, times[-1] + 400e-9, 2e-12)
    wave = 0.4 * np.sin(2 * np.pi * 3.125e9 * time)
    table = np.column_stack([time, wave / 2 + 0.9, -wave / 2 + 0.9, np.full(time.size, 0.9), np.zeros(time.size)])
    np.savetxt(tmp_path / "isf.txt", table)
    with pytest.raises(jitter.JitterError, match="points a cycle"):
        jitter.analyse_isf(tmp_path / "isf.txt", times, jitter.control_steps(times, 0.9))


def test_isf_deck_starts_the_tank_from_its_operating_point(tmp_path, monkeypatch):
    monkeypatch.setattr(melbench, "preamble", lambda folder, title: f"* {title}\n")
    times = jitter.kick_times(jitter.KICK_START)
    deck, stop = jitter.isf_deck(tmp_path, 1.8, 10, 0.9, times, 0.4, 3.1e9)

    # en is high from the operating point on, and one pulse of about 0.1 pC starts the tank
    assert "ven en_src vss 1.8\n" in deck
    assert "pwl(0 0 5n" not in deck and " uic" not in deck
    assert deck.count("istart gn gp ") == 1
    _, _, delay, rise, fall, width, _ = jitter.START_PULSE[len("pulse("):-1].split()
    charge = 1e-3 * (float(width[:-1]) + 0.5 * (float(rise[:-1]) + float(fall[:-1]))) * 1e-12
    assert 0.05e-12 < charge < 0.2e-12 and delay == "0"

    # the fine steps open 4 ns before the first kick and the run ends after the second control span
    assert f"fine_from={times[0] - 4e-9:.6e}" in deck
    assert stop == pytest.approx(jitter.control_steps(times, 0.9, 0.4)[-1][1] + jitter.CONTROL_SPAN)


def test_analyse_isf_refuses_a_swing_still_growing_at_the_kicks(tmp_path):
    times = jitter.kick_times(jitter.KICK_START, count=jitter.KICKS)
    time = np.arange(0, times[-1] + 400e-9, 1.5e-12)
    growth = np.minimum(1.0, time / times[0])
    wave = 0.4 * growth * np.sin(2 * np.pi * 3.125e9 * time)
    table = np.column_stack([time, wave / 2 + 0.9, -wave / 2 + 0.9, np.full(time.size, 0.9), np.zeros(time.size)])
    np.savetxt(tmp_path / "isf.txt", table)
    with pytest.raises(jitter.JitterError, match="still settling"):
        jitter.analyse_isf(tmp_path / "isf.txt", times, jitter.control_steps(times, 0.9))


def test_isf_samples_refuse_missing_kicks():
    time, wave, times, charges = synthetic_kicks(lambda cycle: 1e12 + 0 * cycle)
    with pytest.raises(measure.MeasureError):
        jitter.isf_samples(time, wave, times, charges[:3])
    with pytest.raises(jitter.JitterError):
        jitter.isf_samples(time, wave, times, np.zeros(times.size))
    with pytest.raises(jitter.JitterError):
        jitter.isf_samples(time[time < 25e-9], wave[time < 25e-9], times, charges)


def test_fourier_fit_is_exact_on_its_own_series():
    phases = np.linspace(0, 1, 17, endpoint=False)
    coefficients = np.array([0.1, 1.0, -0.5, 0.2, 0.05, 0.0, -0.02])
    values = jitter.fourier_value(coefficients, phases)
    assert np.allclose(jitter.fourier_fit(phases, values), coefficients, atol=1e-12)
    with pytest.raises(measure.MeasureError):
        jitter.fourier_fit(phases[:4], values[:4])


def test_read_columns_refuses_a_garbled_table(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1e4 2e-9 5\n1e5 2e-9 5\n")
    with pytest.raises(melbench.BenchError):
        jitter.read_spectrum(path)
    with pytest.raises(melbench.BenchError):
        jitter.read_spectrum(tmp_path / "missing.txt")
    path.write_text("1e4 -2e-9\n1e5 2e-9\n")
    with pytest.raises(melbench.BenchError):
        jitter.read_spectrum(path)


# Control input of the oscillator

def control_record(cap, tau, leak, edge=2e-9, step_at=250e-9):
    """Return time, vctrl and the current of an R-C input driven by a vctrl step with a finite edge."""
    time = np.arange(0, 400e-9, 20e-12)
    vctrl = 0.9 + 0.05 * np.clip((time - step_at) / edge, 0, 1)
    node = np.full(time.size, 0.9)
    for index in range(1, time.size):
        node[index] = vctrl[index] + (node[index - 1] - vctrl[index]) * np.exp(-(time[index] - time[index - 1]) / tau)
    return time, vctrl, cap * np.gradient(node, time) + leak, step_at


def test_control_input_recovers_a_known_network():
    for cap, tau, leak in ((1.1e-12, 7e-9, 0.6e-6), (2.2e-12, 3.5e-9, -0.2e-6)):
        time, vctrl, current, step_at = control_record(cap, tau, leak)
        found = jitter.control_input(time, vctrl, current, step_at)
        print(f"c {found[0] * 1e12:.4f} pF, tau {found[1] * 1e9:.3f} ns, leak {found[2] * 1e6:.3f} uA")
        assert found[0] == pytest.approx(cap, rel=0.01)
        assert found[1] == pytest.approx(tau, rel=0.02)
        assert found[2] == pytest.approx(leak, rel=1e-3)


def test_control_input_refuses_short_or_flat_records():
    time, vctrl, current, step_at = control_record(1.1e-12, 7e-9, 0.0)
    with pytest.raises(jitter.JitterError):
        jitter.control_input(time, vctrl, current, 350e-9)
    with pytest.raises(jitter.JitterError):
        jitter.control_input(time, np.full(time.size, 0.9), current, step_at)
    with pytest.raises(jitter.JitterError):
        jitter.control_input(time, vctrl, -current, step_at)
    with pytest.raises(measure.MeasureError):
        jitter.control_input(time, vctrl, current[:-5], step_at)
