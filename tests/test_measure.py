"""Tests of the waveform measurements."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
import melbench  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 8e-9
STEP = 0.5e-9


def reference(count=100):
    return 2e-9 + PERIOD * np.arange(count)


# Edges and frequency

def test_crossings_find_rising_and_falling_edges():
    time = np.linspace(0, 1e-6, 20001)
    value = np.sin(2 * np.pi * 10e6 * time)
    rising = measure.crossings(time, value, 0.0)
    falling = measure.crossings(time, value, 0.0, rising=False)
    assert np.allclose(rising[:3], [100e-9, 200e-9, 300e-9], atol=1e-12)
    assert np.allclose(falling[:3], [50e-9, 150e-9, 250e-9], atol=1e-12)


def test_frequency_of_a_known_sine():
    time = np.linspace(0, 2e-6, 40001)
    value = np.sin(2 * np.pi * 25e6 * time + 0.3)
    print("frequency", measure.frequency(time, value, 0.0))
    assert measure.frequency(time, value, 0.0) == pytest.approx(25e6, rel=1e-5)


def test_frequency_refuses_too_few_cycles():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        measure.frequency(time, np.sin(2 * np.pi * 25e6 * time), 0.0)


@pytest.mark.parametrize("time, value", [
    (None, [0.0, 1.0]),
    ([0.0, 1.0], None),
    ([0.0, 1.0], ["low", "high"]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0], [0.0, np.nan]),
    ([1.0, 0.0], [0.0, 1.0]),
])
def test_crossings_refuse_bad_waveforms(time, value):
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.5)


# Phase errors

def test_phase_errors_give_lag_positive():
    ref = reference(6)
    offsets = np.array([10e-12, -20e-12, 0.0, 35e-12, -400e-12, 3e-9])
    errors = measure.phase_errors(ref, ref + offsets)
    assert np.allclose(errors, offsets, atol=1e-18)


def test_phase_errors_flip_sign_when_swapped():
    ref = reference(5)
    fb = ref + 30e-12
    assert np.all(measure.phase_errors(ref, fb) > 0)
    assert np.all(measure.phase_errors(fb, ref) < 0)


def test_phase_errors_take_the_nearest_feedback_edge():
    ref = reference(4)
    fb = np.sort(np.concatenate((ref + 50e-12, ref + PERIOD / 2 + 1e-9)))
    assert np.allclose(measure.phase_errors(ref, fb), 50e-12, atol=1e-18)
    early = np.sort(np.concatenate((ref - 70e-12, ref - PERIOD / 2 - 1e-9)))
    assert np.allclose(measure.phase_errors(ref, early), -70e-12, atol=1e-18)


@pytest.mark.parametrize("ref, fb", [
    (None, [1e-9]),
    ([1e-9, 9e-9], None),
    ([], [1e-9]),
    ([1e-9, 9e-9], []),
    (["edge", "edge"], [1e-9]),
    ([1e-9, np.nan], [1e-9]),
    ([9e-9, 1e-9], [1e-9]),
    ([[1e-9, 2e-9]], [1e-9]),
])
def test_phase_errors_refuse_bad_edges(ref, fb):
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, fb)


# Residual

@pytest.mark.parametrize("last", [(3e-12, -5e-12), (-5e-12, 3e-12), (5e-12, -3e-12), (-3e-12, 5e-12)])
def test_residual_picks_the_largest_magnitude(last):
    errors = np.concatenate(([80e-12] * 30, [1e-12] * 18, last))
    assert measure.residual(errors) == pytest.approx(5e-12)


def test_residual_ignores_cycles_before_the_window():
    errors = np.concatenate(([-90e-12], [2e-12] * 20))
    assert measure.residual(errors) == pytest.approx(2e-12)
    assert measure.residual(errors, window=21) == pytest.approx(90e-12)


@pytest.mark.parametrize("errors", [None, [1e-12] * 19, ["x"] * 30, [np.inf] + [0.0] * 30])
def test_residual_refuses_bad_input(errors):
    with pytest.raises(MeasureError):
        measure.residual(errors)


# Settled check

def test_settled_passes_a_flat_error():
    errors = 12e-12 + 1e-12 * np.sin(np.arange(60))
    assert measure.settled(errors)


def test_settled_fails_a_decaying_error():
    cycles = np.arange(120)
    errors = 300e-12 * np.exp(-cycles / 40)
    shift = np.mean(errors[-40:-20]) - np.mean(errors[-20:])
    print(f"window shift {shift * 1e12:.2f} ps")
    assert shift > 5e-12
    assert not measure.settled(errors)


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_holds_the_tolerance(sign):
    before = np.zeros(20)
    assert measure.settled(np.concatenate((before, np.full(20, sign * 4e-12))))
    assert not measure.settled(np.concatenate((before, np.full(20, sign * 6e-12))))
    assert not measure.settled(np.concatenate((before, np.full(20, sign * 6e-12))), tolerance=5e-12)
    assert measure.settled(np.concatenate((before, np.full(20, sign * 6e-12))), tolerance=10e-12)


@pytest.mark.parametrize("errors", [None, [0.0] * 39, "garbled", [0.0] * 39 + [np.nan]])
def test_settled_refuses_bad_input(errors):
    with pytest.raises(MeasureError):
        measure.settled(errors)


# Step comparison

def step_record(offset, index, count=120, shift=None):
    cycles = np.arange(count) - index
    response = np.where(cycles >= 0, -STEP * np.exp(-np.clip(cycles, 0, None) / 15.0), 0.0)
    record = offset + response
    if shift is not None:
        record[index + shift[0]] += shift[1]
    return record


def test_step_error_removes_each_offset():
    a = step_record(10e-12, 40)
    b = step_record(-25e-12, 40)
    assert measure.step_error_pct(a, b, STEP, 40) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_step_error_picks_the_worst_difference(order):
    a = step_record(10e-12, 40)
    b = step_record(-5e-12, 40, shift=(3, 25e-12))
    b[40 + 30] -= 10e-12
    first, second = (a, b) if order == 0 else (b, a)
    assert measure.step_error_pct(first, second, STEP, 40) == pytest.approx(5.0, rel=1e-9)


def test_step_error_aligns_each_record_at_its_own_step():
    a = step_record(0.0, 40)
    b = step_record(3e-12, 47, shift=(5, -50e-12))
    assert measure.step_error_pct(a, b, STEP, 40, 47) == pytest.approx(10.0, rel=1e-9)
    assert measure.step_error_pct(b, a, STEP, 47, 40) == pytest.approx(10.0, rel=1e-9)
    assert measure.step_error_pct(a, b, -STEP, 40, 47) == pytest.approx(10.0, rel=1e-9)


@pytest.mark.parametrize("a, b, step, index", [
    (None, np.zeros(100), STEP, 40),
    (np.zeros(100), "garbled", STEP, 40),
    (np.zeros(100), np.zeros(100), 0.0, 40),
    (np.zeros(100), np.zeros(100), np.nan, 40),
    (np.zeros(100), np.zeros(100), "half", 40),
    (np.zeros(100), np.zeros(100), STEP, 10),
    (np.zeros(30), np.zeros(100), STEP, 40),
    (np.r_[np.zeros(99), np.nan], np.zeros(100), STEP, 40),
])
def test_step_error_refuses_bad_input(a, b, step, index):
    with pytest.raises(MeasureError):
        measure.step_error_pct(a, b, step, index)


# Supply power

def test_mean_power_of_a_constant_current():
    time = np.linspace(0, 1e-6, 11)
    assert measure.mean_power(time, np.full(11, 5e-3), 1.8, 0.0, 1e-6) == pytest.approx(9.0)
    assert measure.mean_power(time, np.full(11, -5e-3), 1.8, 0.0, 1e-6) == pytest.approx(9.0)


def test_mean_power_integrates_a_ramp_over_a_window():
    time = np.array([0.0, 0.1e-6, 0.7e-6, 1e-6])
    current = 10e-3 * time / 1e-6
    # Mean of the ramp from 0.25 us to 0.85 us is 5.5 mA
    assert measure.mean_power(time, current, 2.0, 0.25e-6, 0.85e-6) == pytest.approx(11.0)


def test_mean_power_weights_unequal_steps():
    time = np.array([0.0, 0.9e-6, 1e-6])
    current = np.array([1e-3, 1e-3, 11e-3])
    assert measure.mean_power(time, current, 1.0, 0.0, 1e-6) == pytest.approx(1.5)


@pytest.mark.parametrize("time, current, vdd, start, stop", [
    (None, [1e-3, 1e-3], 1.8, 0.0, 1e-6),
    ([0.0, 1e-6], None, 1.8, 0.0, 1e-6),
    ([0.0, 1e-6], [1e-3], 1.8, 0.0, 1e-6),
    ([0.0, 1e-6], ["a", "b"], 1.8, 0.0, 1e-6),
    ([0.0, 1e-6], [1e-3, np.nan], 1.8, 0.0, 1e-6),
    ([1e-6, 0.0], [1e-3, 1e-3], 1.8, 0.0, 1e-6),
    ([0.0, 1e-6], [1e-3, 1e-3], 1.8, 0.0, 2e-6),
    ([0.0, 1e-6], [1e-3, 1e-3], 1.8, 0.5e-6, 0.5e-6),
    ([0.0, 1e-6], [1e-3, 1e-3], 0.0, 0.0, 1e-6),
    ([0.0, 1e-6], [1e-3, 1e-3], None, 0.0, 1e-6),
    ([0.0, 1e-6], [1e-3, 1e-3], 1.8, "start", 1e-6),
])
def test_mean_power_refuses_bad_input(time, current, vdd, start, stop):
    with pytest.raises(MeasureError):
        measure.mean_power(time, current, vdd, start, stop)


# Filter fit

FILTER = dict(r1=12.5e3, c1=38e-12, c2=0.9e-12, r3=4.2e3, c3=0.75e-12)


def test_filter_transimpedance_limits():
    low, high = 1e3, 50e9
    z = measure.filter_transimpedance([low, high], **FILTER)
    total = FILTER["c1"] + FILTER["c2"] + FILTER["c3"]
    assert abs(z[0]) == pytest.approx(1 / (2 * np.pi * low * total), rel=1e-3)
    assert np.angle(z[0], deg=True) == pytest.approx(-90, abs=1)
    assert np.angle(z[1], deg=True) == pytest.approx(-180, abs=3)


def test_fit_filter_recovers_the_elements_from_both_nodes():
    freq = np.logspace(4, 8.7, 95)
    fitted = measure.fit_filter(freq, measure.filter_transimpedance(freq, **FILTER),
                                vcp_impedance=measure.filter_transimpedance(freq, **FILTER, node="vcp"))
    for name, value in FILTER.items():
        print(f"{name} {value:.4g} fitted {fitted[name]:.4g}")
        assert fitted[name] == pytest.approx(value, rel=1e-3)


def test_fit_filter_reproduces_the_transimpedance_from_vctrl_alone():
    freq = np.logspace(4, 8.7, 95)
    z = measure.filter_transimpedance(freq, **FILTER)
    fitted = measure.fit_filter(freq, z)
    print("fitted", fitted)
    assert np.max(np.abs(measure.filter_transimpedance(freq, **fitted) / z - 1)) < 1e-3
    assert fitted["r1"] * fitted["c1"] == pytest.approx(FILTER["r1"] * FILTER["c1"], rel=1e-3)
    total = sum(fitted[name] for name in ("c1", "c2", "c3"))
    assert total == pytest.approx(FILTER["c1"] + FILTER["c2"] + FILTER["c3"], rel=1e-3)


def test_fit_filter_tolerates_small_noise():
    freq = np.logspace(4, 8.7, 95)
    generator = np.random.default_rng(7)
    z = measure.filter_transimpedance(freq, **FILTER)
    vcp = measure.filter_transimpedance(freq, **FILTER, node="vcp")
    z *= 1 + 0.002 * generator.standard_normal(freq.size)
    fitted = measure.fit_filter(freq, z, vcp_impedance=vcp)
    assert fitted["r1"] == pytest.approx(FILTER["r1"], rel=0.02)
    assert fitted["c1"] == pytest.approx(FILTER["c1"], rel=0.02)


@pytest.mark.parametrize("freq, impedance, vcp", [
    (None, np.ones(10), None),
    (np.logspace(4, 8, 10), None, None),
    (np.logspace(4, 8, 5), np.ones(5), None),
    (np.logspace(4, 8, 10), np.ones(9), None),
    (np.logspace(4, 8, 10), ["z"] * 10, None),
    (-np.logspace(4, 8, 10), np.ones(10), None),
    (np.logspace(4, 8, 10), np.r_[np.ones(9), np.nan], None),
    (np.logspace(4, 8, 10), 1e3 * np.ones(10), None),
    (np.logspace(4, 8, 10), np.ones(10), np.ones(9)),
])
def test_fit_filter_refuses_bad_input(freq, impedance, vcp):
    with pytest.raises(MeasureError):
        measure.fit_filter(freq, impedance, vcp_impedance=vcp)


# Record digits

def write_record(path, time, value, digits):
    with open(path, "w") as record:
        for moment, level in zip(time, value):
            record.write(f" {moment:.{digits - 1}e}  {level:.{digits - 1}e} \n")


def femtosecond_record():
    time = 1.2345678e-6 + np.array([0.0, 20e-12, 40e-12, 40e-12 + 1e-15, 60e-12, 80e-12])
    value = np.array([0.0, 0.2, 0.8, 1.0, 1.6, 1.8])
    return time, value


def test_record_at_16_digits_keeps_a_femtosecond_step(tmp_path):
    time, value = femtosecond_record()
    write_record(tmp_path / "wave.txt", time, value, 16)
    table = melbench.read_table(tmp_path / "wave.txt", ["v"])
    print("steps (fs)", np.diff(table["time"]) * 1e15)
    assert np.all(np.diff(table["time"]) > 0)
    assert np.diff(table["time"])[2] == pytest.approx(1e-15, rel=1e-3)
    edges = measure.crossings(table["time"], table["v"], 0.9)
    assert edges == pytest.approx([time[3] - 0.5e-15], abs=1e-18)


def test_record_at_9_digits_loses_the_step(tmp_path):
    time, value = femtosecond_record()
    write_record(tmp_path / "wave.txt", time, value, 9)
    table = melbench.read_table(tmp_path / "wave.txt", ["v"])
    with pytest.raises(MeasureError):
        measure.crossings(table["time"], table["v"], 0.9)


def test_every_run_writes_16_digits(tmp_path):
    deck = ("* digits\nv1 a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n.tran 10p 1n\n"
            ".control\nrun\nwrdata wave.txt v(a)\n.endc\n.end\n")
    melbench.run(deck, tmp_path, "digits")
    first = (tmp_path / "wave.txt").read_text().split()[2]
    mantissa = first.split("e")[0].replace("-", "").replace(".", "")
    print("second time point", first)
    assert len(mantissa) == 16


# Settled check before the step

def step_run(before, after, index=50, count=130):
    cycles = np.arange(count)
    return np.where(cycles < index, before(cycles), after(cycles - index))


def decaying(cycles):
    return 300e-12 * np.exp(-cycles / 25)


def flat(cycles):
    return 8e-12 + 1e-12 * np.cos(cycles)


def test_step_on_a_settled_loop_passes():
    errors = step_run(flat, flat)
    assert measure.settled_before(errors, 50)
    assert measure.settled(errors)


def test_step_on_a_loop_still_settling_fails():
    errors = step_run(decaying, flat)
    print(f"before the step {np.mean(errors[10:30]) * 1e12:.1f} then {np.mean(errors[30:50]) * 1e12:.1f} ps")
    assert not measure.settled_before(errors, 50)
    assert measure.settled(errors)


def test_settled_before_the_step_but_not_at_the_end_fails_at_the_end():
    errors = step_run(flat, decaying, count=110)
    assert measure.settled_before(errors, 50)
    assert not measure.settled(errors)


@pytest.mark.parametrize("errors, index", [
    (None, 50),
    ("garbled", 50),
    (np.zeros(100), 39),
    (np.zeros(100), 101),
    (np.r_[np.zeros(60), np.nan, np.zeros(39)], 50),
])
def test_settled_before_refuses_bad_input(errors, index):
    with pytest.raises(MeasureError):
        measure.settled_before(errors, index)


# Divider count

def clock_and_feedback(counts, period=320e-12, delay=45e-12):
    clock = 1e-9 + period * np.arange(sum(counts) + 3)
    fb = clock[np.cumsum(np.r_[0, counts])] + delay
    return clock, fb


def test_cycle_counts_of_a_steady_divider():
    clock, fb = clock_and_feedback([25] * 10)
    counts = measure.cycle_counts(clock, fb)
    assert counts.tolist() == [25] * 10


@pytest.mark.parametrize("counts", [[25, 25, 24, 25, 26, 25], [25, 26, 25, 24, 25, 25]])
def test_cycle_counts_find_a_swallowed_and_an_extra_cycle(counts):
    clock, fb = clock_and_feedback(counts)
    found = measure.cycle_counts(clock, fb)
    assert found.tolist() == counts
    assert int(np.sum(found != 25)) == 2


@pytest.mark.parametrize("clock, fb", [
    (None, [1e-9, 9e-9]),
    (np.linspace(0, 10e-9, 50), None),
    (np.linspace(0, 10e-9, 50), [2e-9]),
    (np.linspace(0, 10e-9, 50), [9e-9, 2e-9]),
    (np.linspace(2e-9, 10e-9, 50), [1e-9, 9e-9]),
    (np.linspace(0, 8e-9, 50), [1e-9, 9e-9]),
    (["edge"] * 50, [1e-9, 9e-9]),
])
def test_cycle_counts_refuse_bad_input(clock, fb):
    with pytest.raises(MeasureError):
        measure.cycle_counts(clock, fb)


# Correction sign

@pytest.mark.parametrize("sign", [1, -1])
def test_correction_of_either_offset_passes(sign):
    errors = sign * 250e-12 * 0.9 ** np.arange(10)
    assert measure.correction_sign_ok(errors, sign * 4e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_correction_the_wrong_way_fails(sign):
    growing = sign * 250e-12 * 1.1 ** np.arange(10)
    assert not measure.correction_sign_ok(growing, -sign * 4e-3)
    assert not measure.correction_sign_ok(growing, sign * 4e-3)
    shrinking = sign * 250e-12 * 0.9 ** np.arange(10)
    assert not measure.correction_sign_ok(shrinking, -sign * 4e-3)
    assert not measure.correction_sign_ok(shrinking, 0.0)


@pytest.mark.parametrize("errors, change", [
    (None, 1e-3),
    ("garbled", 1e-3),
    ([250e-12, 200e-12], 1e-3),
    ([5e-12, 4e-12, 3e-12], 1e-3),
    ([250e-12, np.nan, 200e-12], 1e-3),
    ([250e-12, 220e-12, 200e-12], None),
    ([250e-12, 220e-12, 200e-12], np.inf),
])
def test_correction_sign_refuses_bad_input(errors, change):
    with pytest.raises(MeasureError):
        measure.correction_sign_ok(errors, change)


def test_every_run_refuses_a_resistor_of_negative_length(tmp_path):
    deck = ("* negative length\nv1 a 0 1\nr1 a 0 rbody l=-0.5u w=1u\n.model rbody r rsh=300\n"
            ".op\n.control\nrun\nprint v(a)\n.endc\n.end\n")
    with pytest.raises(melbench.BenchError, match="resistance too low"):
        melbench.run(deck, tmp_path, "short")
    melbench.run(deck.replace("l=-0.5u", "l=5u"), tmp_path, "long")


# Interactive runs

SESSION_DECK = ("* session\nvp a 0 pulse(0 1 1 100p 100p 1n 4n)\nr1 a b 1k\nc1 b 0 10f\nr2 a c 1k\nc2 c 0 10f\n"
                ".tran 10p 40n 0 20p uic\n.end\n")


def test_session_moves_a_pulse_at_a_stop_and_keeps_only_saved_vectors(tmp_path):
    session = melbench.Session(SESSION_DECK, tmp_path, "session")
    session.save(["v(b)"])
    session.run_until(10e-9, first=True)
    early = session.table("early.txt", ["v(b)"], ["b"])
    session.send("alter @vp[pulse] = [ 0 1 12.3n 100p 100p 1n 4n ]")
    session.run_until(30e-9)
    session.send("display")
    table = session.table("late.txt", ["v(b)"], ["b"])
    session.close()
    edges = measure.crossings(table["time"], table["b"], 0.5)
    print("stops at", early["time"][-1], table["time"][-1], "edges (ns)", edges * 1e9)
    assert 10e-9 < early["time"][-1] < 10.1e-9
    assert 30e-9 < table["time"][-1] < 30.1e-9
    assert edges[0] == pytest.approx(12.36e-9, abs=30e-12)
    assert np.diff(edges) == pytest.approx([4e-9] * (edges.size - 1), abs=30e-12)
    listed = (tmp_path / "session.log").read_text().split("Here are the vectors currently active")[-1]
    assert " b " in listed and " c " not in listed


def test_session_fails_a_bad_command(tmp_path):
    session = melbench.Session(SESSION_DECK, tmp_path, "session")
    with pytest.raises(melbench.BenchError):
        session.table("none.txt", ["v(nothere)"], ["x"])


def test_session_ends_ngspice_when_the_log_shows_the_give_up_text(tmp_path):
    session = melbench.Session(SESSION_DECK.replace(".tran 10p 40n 0 20p", ".tran 10p 20u 0 20p"), tmp_path, "session")
    session.save(["v(b)"])
    assert session.send("shell echo the operating point gives up", "run", give_up="gives up") is False
    assert session.process.poll() is not None
    session.close()


def test_session_runs_on_when_the_give_up_text_never_comes(tmp_path):
    session = melbench.Session(SESSION_DECK, tmp_path, "session")
    session.save(["v(b)"])
    assert session.run_until(10e-9, first=True, give_up="source stepping failed") is True
    table = session.table("early.txt", ["v(b)"], ["b"])
    session.close()
    assert 10e-9 < table["time"][-1] < 10.1e-9


def test_session_gives_up_when_the_text_comes_with_the_end_of_a_batch(tmp_path):
    session = melbench.Session(SESSION_DECK, tmp_path, "session")
    assert session.send("shell echo the operating point gives up", give_up="gives up") is False
    assert session.process.poll() is not None
