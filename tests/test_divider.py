"""Divider measurement tests"""
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import divider  # noqa: E402
import melbench  # noqa: E402
from divider import (check_drive, duty_cycle, highest_passing, oscillator_drive, oscillator_top,  # noqa: E402
                     period_ratios, recorded_top, settle_period, settled_counts, sweep_figures, sweep_first_cell,
                     sweep_frequencies, target_figures, whole_periods)
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def clock_edges(frequency, count, start=0.0):
    return start + np.arange(count) / frequency


# period_ratios and whole_periods

def test_ratios_of_a_divide_by_25():
    print("an output at fin/25 gives 25 input periods per output period")
    inputs = clock_edges(3.125e9, 120, start=10e-12)
    outputs = inputs[5::25] + 40e-12
    assert whole_periods(period_ratios(inputs, outputs)).tolist() == [25, 25, 25, 25]


def test_ratios_follow_the_divide_ratio_not_its_half():
    print("an output of fin/24 must count 24, not 12 or 48")
    inputs = clock_edges(3e9, 200)
    outputs = inputs[3::24][:6] + 1e-12
    assert np.all(whole_periods(period_ratios(inputs, outputs)) == 24)


def test_ratios_hold_when_output_edges_sit_on_input_edges():
    print("output edges within 1 ps of input edges, jittering 1.3 ps, still count 24 every period")
    inputs = clock_edges(3e9, 300)
    outputs = inputs[10::24][:10] + np.where(np.arange(10) % 2, 0.6e-12, -0.7e-12)
    assert whole_periods(period_ratios(inputs, outputs)).tolist() == [24] * 9


def test_whole_periods_rejects_a_fractional_period():
    print("an output period of 24.5 input periods must fail")
    with pytest.raises(MeasureError):
        whole_periods([24.0, 24.5, 24.0])
    with pytest.raises(MeasureError):
        whole_periods([])


def test_ratios_reject_missing_and_garbled_edges():
    print("one output edge, no inputs, unsorted or uncovered edges must fail")
    inputs = clock_edges(3e9, 100)
    with pytest.raises(MeasureError):
        period_ratios(inputs, inputs[:1])
    with pytest.raises(MeasureError):
        period_ratios([], inputs[::24])
    with pytest.raises(MeasureError):
        period_ratios(inputs[::-1], inputs[::24])
    with pytest.raises(MeasureError):
        period_ratios(inputs[50:], inputs[::24])
    with pytest.raises(MeasureError):
        period_ratios(np.full(10, np.nan), inputs[::24])


# settle_period

def test_settle_period_finds_the_last_wrong_count():
    print("start-up counts 17, 26, 24, then 24 steadily settle from period 2")
    assert settle_period([17, 26, 24, 24, 24, 24], 24) == 2
    assert settle_period([24, 24, 24], 24) == 0


def test_a_start_up_period_that_is_not_whole_counts_as_settling():
    # First fb period of the 3.6 GHz sweep at ss_rc_low, from a random start state
    ratios = [24.73, 25.005, 24.996, 25.004, 24.996, 25.004]
    assert settled_counts(ratios).tolist() == [0, 25, 25, 25, 25, 25]
    assert settle_period(settled_counts(ratios), 25) == 1
    assert whole_periods(ratios[1:]).tolist() == [25] * 5


def test_a_late_period_that_is_not_whole_still_fails():
    with pytest.raises(MeasureError):
        settle_period(settled_counts([25.0, 25.0, 25.0, 25.0, 24.7, 25.0]), 25)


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


# first-cell sweep

GRID = (3.6, 3.8, 4.0, 4.25, 4.5, 4.75, 5.0)


def fake_cell(limits):
    calls = []

    def run_point(ghz, n, p0):
        calls.append((ghz, n))
        return None if ghz <= limits[n] else f"division by {n} not settled"
    return run_point, calls


def test_a_failure_at_the_first_sweep_point_is_a_figure():
    print("divide by 25 failing at 3.6 GHz gives fail_n25_ghz = 3.6, and divide by 24 sweeps on to 4.0 GHz")
    run_point, calls = fake_cell({24: 4.0, 25: 3.5})
    results = sweep_first_cell(run_point, GRID)
    figures = sweep_figures(results)
    assert figures == {"fmax_n24_ghz": 4.0, "fail_n24_ghz": 4.25, "fmax_n25_below_ghz": 3.6, "fail_n25_ghz": 3.6}
    assert (3.6, 25) in calls and (3.8, 25) not in calls
    assert calls[-1] == (4.25, 24)


def test_sweep_figures_in_both_orders_of_the_moduli():
    print("the lower highest pass sets fmax_first_ghz, whichever modulus fails first")
    for limits in ({24: 4.5, 25: 4.25}, {24: 4.25, 25: 4.5}):
        run_point, _ = fake_cell(limits)
        figures = sweep_figures(sweep_first_cell(run_point, GRID))
        assert figures["fmax_first_ghz"] == 4.25
        assert figures["fmax_n24_ghz"] == limits[24] and figures["fmax_n25_ghz"] == limits[25]
        low = min(limits, key=limits.get)
        assert figures[f"fail_n{low}_ghz"] == 4.5


def test_a_cell_that_passes_the_whole_sweep_has_no_failure_figure():
    print("both moduli right up to 5 GHz give fmax 5 GHz and no fail figure")
    run_point, calls = fake_cell({24: 9.0, 25: 9.0})
    figures = sweep_figures(sweep_first_cell(run_point, GRID))
    assert figures == {"fmax_n24_ghz": 5.0, "fmax_n25_ghz": 5.0, "fmax_first_ghz": 5.0}
    assert len(calls) == 2 * 7


def test_sweep_stops_when_both_moduli_fail():
    print("both moduli failing at 3.6 GHz run no further point")
    run_point, calls = fake_cell({24: 3.0, 25: 3.0})
    figures = sweep_figures(sweep_first_cell(run_point, GRID))
    assert figures == {"fail_n24_ghz": 3.6, "fail_n25_ghz": 3.6, "fmax_n24_below_ghz": 3.6,
                       "fmax_n25_below_ghz": 3.6}
    assert len(calls) == 2


def test_sweep_figures_reject_an_empty_sweep():
    print("a sweep with no points, or a modulus with none, must fail")
    with pytest.raises(MeasureError):
        sweep_figures({})
    with pytest.raises(MeasureError):
        sweep_figures({24: [(3.6, True)], 25: []})


def test_a_simulation_error_in_the_sweep_is_not_a_failed_point():
    print("an error raised by a sweep run stops the sweep instead of reading as a wrong division")

    def broken(ghz, n, p0):
        raise RuntimeError("ngspice failed")
    with pytest.raises(RuntimeError):
        sweep_first_cell(broken, GRID)


# sweep grid from the oscillator's top

def test_sweep_grid_of_the_cold_low_supply_top():
    print("a top of 3.362 GHz sweeps from 3.194 GHz in 2% steps through 3.530 GHz, then 5% steps to 5.043 GHz")
    grid = sweep_frequencies(3.362)
    assert grid[0] == pytest.approx(3.1939, abs=1e-4)
    assert grid[-1] == pytest.approx(5.043, abs=1e-4)
    assert pytest.approx(3.5301, abs=1e-4) in grid
    steps = np.diff(grid)
    assert np.all(steps > 0)
    assert steps[:10] == pytest.approx(0.02 * 3.362, abs=2e-4)
    assert steps[10:] == pytest.approx(0.05 * 3.362, abs=2e-4)
    assert len(grid) == 11 + 7


def test_sweep_grid_scales_with_the_top():
    print("twice the top gives twice every sweep frequency")
    assert sweep_frequencies(6.0) == pytest.approx([2 * f for f in sweep_frequencies(3.0)], abs=2e-4)


def test_the_target_is_a_point_of_the_grid():
    print("1.05 of any top from 2.5 to 5.5 GHz is swept exactly, so a pass there meets the rule")
    for top in np.linspace(2.5, 5.5, 3001):
        targets, _ = target_figures({}, top)
        assert targets["target_ghz"] in sweep_frequencies(top)


def test_sweep_grid_rejects_a_top_that_is_not_a_frequency():
    for top in (0.0, -3.3, float("nan"), float("inf")):
        with pytest.raises(MeasureError):
            sweep_frequencies(top)


# 5% rule

def test_target_figures_of_a_cell_with_margin():
    print("fmax 3.7 and 3.6 GHz against a top of 3.362 GHz: target 3.530 GHz, margins 4.81% and 1.98%")
    figures, passed = target_figures({"fmax_n24_ghz": 3.7, "fmax_n25_ghz": 3.6}, 3.362)
    assert figures["top_ghz"] == 3.362
    assert figures["target_ghz"] == pytest.approx(3.5301, abs=1e-4)
    assert figures["margin_n24_pct"] == pytest.approx(4.814, abs=0.01)
    assert figures["margin_n25_pct"] == pytest.approx(1.980, abs=0.01)
    assert passed


def test_target_rule_fails_whichever_modulus_misses():
    print("one modulus below the target fails the rule, in both orders, with a negative margin")
    for low, high in ((24, 25), (25, 24)):
        figures, passed = target_figures({f"fmax_n{low}_ghz": 3.43, f"fmax_n{high}_ghz": 3.8}, 3.362)
        assert not passed
        assert figures[f"margin_n{low}_pct"] == pytest.approx(-2.836, abs=0.01)
        assert figures[f"margin_n{high}_pct"] > 7


def test_target_rule_fails_when_a_modulus_never_passed():
    print("a modulus that failed at the lowest sweep point has no fmax, no margin, and fails the rule")
    figures, passed = target_figures({"fmax_n24_ghz": 4.0, "fail_n25_ghz": 3.19}, 3.362)
    assert not passed
    assert "margin_n25_pct" not in figures


def test_sweep_and_rule_with_both_moduli_failing_in_either_order():
    print("a stand-in cell swept from a top of 3.362 GHz, each modulus failing first in turn")
    grid = sweep_frequencies(3.362)
    for limits in ({24: 3.75, 25: 3.40}, {24: 3.40, 25: 3.75}):
        run_point, _ = fake_cell(limits)
        figures = sweep_figures(sweep_first_cell(run_point, grid))
        targets, passed = target_figures(figures, 3.362)
        low = min(limits, key=limits.get)
        high = max(limits, key=limits.get)
        assert figures[f"fmax_n{low}_ghz"] == pytest.approx(3.3956, abs=1e-4)
        assert figures[f"fail_n{low}_ghz"] == pytest.approx(3.4629, abs=1e-4)
        assert figures[f"fmax_n{high}_ghz"] == pytest.approx(3.7318, abs=1e-4)
        assert not passed
        assert targets[f"margin_n{low}_pct"] < 0 < targets[f"margin_n{high}_pct"]


# oscillator top

OSC_RECORD = """$ signoff sim signoff/melclk.toml osc --corner ss
row range_low, met on the schematic: 2.4634 GHz (at most 3.0) at ss
row range_high, met on the schematic: 3.3188 GHz (at least 3.125) at ss
"""


def test_top_from_the_environment_or_the_command_line():
    assert oscillator_top(None, {"MELCLK_OSC_TOP_GHZ": "3.362"}, "/nonexistent", "ss_cold_lv") == \
        (3.362, "MELCLK_OSC_TOP_GHZ")
    assert oscillator_top("3.38", {}, "/nonexistent", "ss_cold_hv") == (3.38, "--top-ghz")
    assert oscillator_top("3.38", {"MELCLK_OSC_TOP_GHZ": "3.38"}, "/nonexistent", "ss_cold_hv")[0] == 3.38


def test_top_given_twice_must_agree():
    with pytest.raises(MeasureError):
        oscillator_top("3.38", {"MELCLK_OSC_TOP_GHZ": "3.362"}, "/nonexistent", "ss_cold_lv")


def test_top_from_the_recorded_osc_run(tmp_path):
    print("with no top given, runs/osc-ss.txt gives 3.3188 GHz")
    (tmp_path / "osc-ss.txt").write_text(OSC_RECORD)
    assert oscillator_top(None, {}, tmp_path, "ss") == (3.3188, str(tmp_path / "osc-ss.txt"))


def test_a_missing_top_must_fail(tmp_path):
    print("no variable, no argument and no osc record for the crossing must stop the bench")
    with pytest.raises(MeasureError):
        oscillator_top(None, {}, tmp_path, "ss_cold_lv")


def test_a_garbled_top_must_fail(tmp_path):
    for text in ("", "abc", "-3.3", "0", "nan", "3.3 GHz"):
        with pytest.raises(MeasureError):
            oscillator_top(None, {"MELCLK_OSC_TOP_GHZ": text}, tmp_path, "ss")
    with pytest.raises(MeasureError):
        oscillator_top("inf", {}, tmp_path, "ss")


def test_a_record_of_another_corner_or_without_the_row_must_fail(tmp_path):
    path = tmp_path / "osc-ss.txt"
    path.write_text(OSC_RECORD.replace("at ss\n", "at tt\n"))
    with pytest.raises(MeasureError):
        recorded_top(path, "ss")
    path.write_text("\n".join(line for line in OSC_RECORD.splitlines() if "range_high" not in line))
    with pytest.raises(MeasureError):
        recorded_top(path, "ss")
    path.write_text(OSC_RECORD + OSC_RECORD.splitlines()[2] + "\n")
    with pytest.raises(MeasureError):
        recorded_top(path, "ss")


# whole bench on a stand-in cell

def stand_in_bench(monkeypatch, limits, argv):
    """Run the bench's main with a stand-in cell that divides right up to limits[n] GHz; return status and drives."""
    drives = []

    def simulate(name, frequency, p0, seed, periods, drive):
        drives.append(drive)
        return {"ghz": frequency / 1e9, "time": np.zeros(1), "fb_div2": None, "clk": None, "i_div": None,
                "i_buf": None}

    def ratio_check(table, expected, vdd):
        if table["ghz"] > limits[expected]:
            raise MeasureError(f"division by {expected} not settled")
        return np.full(10, expected), 0, np.arange(11) * expected / (table["ghz"] * 1e9)

    monkeypatch.setattr(divider, "simulate", simulate)
    monkeypatch.setattr(divider, "ratio_check", ratio_check)
    monkeypatch.setattr(divider, "duty_cycle", lambda *args, **kwargs: 0.5)
    monkeypatch.setattr(divider, "mean_power", lambda *args, **kwargs: 1.0)
    for key in [key for key in os.environ if key.startswith(("SIGNOFF", "MELCLK"))]:
        monkeypatch.delenv(key)
    monkeypatch.setattr(sys, "argv", ["divider.py"] + argv)
    return divider.main(), drives


def figure_lines(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_a_first_sweep_point_that_fails_is_a_figure_and_a_miss(monkeypatch, capsys):
    print("divide by 25 failing from 3.194 GHz, the sweep start at a top of 3.362 GHz, exits 1 with its figures")
    status, _ = stand_in_bench(monkeypatch, {24: 4.0, 25: 3.15},
                               ["--top-ghz", "3.362", "--swing", "0.586", "--level", "1.067"])
    output = capsys.readouterr().out
    figures = figure_lines(output)
    assert status == 1
    assert figures["fail_n25_ghz"] == figures["fmax_n25_below_ghz"] == pytest.approx(3.1939, abs=1e-4)
    assert "fmax_n25_ghz" not in figures and "margin_n25_pct" not in figures
    assert figures["margin_n25_below_pct"] == pytest.approx(100 * (3.1939 / 3.5301 - 1), abs=1e-3)
    assert figures["fmax_n24_ghz"] == pytest.approx(3.8663, abs=1e-4)
    assert figures["nominal_misses"] == 0
    assert "FAIL: 5% rule at tt" in output
    assert "by 25 none, below the sweep start 3.1939 GHz" in output


def test_a_bench_that_passes_exits_zero_and_one_that_misses_at_the_target_exits_one(monkeypatch, capsys):
    status, _ = stand_in_bench(monkeypatch, {24: 9.0, 25: 9.0}, ["--top-ghz", "3.362", "--swing", "0.5",
                                                                 "--level", "1.1"])
    assert status == 0
    assert "PASS: 5% rule at tt" in capsys.readouterr().out
    print("divide by 24 wrong at 3.0 GHz is a miss of both runs there, not a stopped bench")
    status, _ = stand_in_bench(monkeypatch, {24: 2.9, 25: 9.0}, ["--top-ghz", "3.362", "--swing", "0.5",
                                                                 "--level", "1.1"])
    output = capsys.readouterr().out
    assert status == 1
    assert figure_lines(output)["nominal_misses"] == 2
    assert "2 of 4 runs at the target frequencies divide wrong" in output


def test_every_run_gets_the_drive_of_the_osc_record(monkeypatch, capsys, tmp_path):
    print("the osc record at ss_cold_lv gives 0.586 V of swing at 1.067 V, so every deck gets (0.586, 1.067)")
    (tmp_path / "runs").mkdir()
    (tmp_path / "runs/osc-tt.txt").write_text((CASES / "crossings-osc-ss_cold_lv.txt").read_text())
    monkeypatch.setattr(melbench, "ROOT", tmp_path)
    status, drives = stand_in_bench(monkeypatch, {24: 9.0, 25: 9.0}, ["--top-ghz", "3.3616"])
    output = capsys.readouterr().out
    assert status == 0
    assert drives and set(drives) == {(0.586, 1.067)}
    assert "tank drive: swing 0.586 V (1.172 V peak to peak differential)" in output
    assert figure_lines(output)["drive_swing_v"] == 0.586 and figure_lines(output)["drive_level_v"] == 1.067


def test_a_bench_without_a_drive_stops_before_any_run(monkeypatch, capsys, tmp_path):
    (tmp_path / "runs").mkdir()
    text = (CASES / "crossings-osc-ss_cold_lv.txt").read_text()
    (tmp_path / "runs/osc-tt.txt").write_text(text.replace("top_common_v = 1.067\n", ""))
    monkeypatch.setattr(melbench, "ROOT", tmp_path)
    status, drives = stand_in_bench(monkeypatch, {24: 9.0, 25: 9.0}, ["--top-ghz", "3.3616"])
    assert status == 2 and drives == []
    assert "top_common_v" in capsys.readouterr().out
    print("an explicit --swing and --level run it, and the record says so")
    status, drives = stand_in_bench(monkeypatch, {24: 9.0, 25: 9.0},
                                    ["--top-ghz", "3.3616", "--swing", "0.4", "--level", "1.0"])
    assert status == 0 and set(drives) == {(0.4, 1.0)}
    assert "from --swing, common mode 1 V from --level" in capsys.readouterr().out


def test_deck_drives_the_buffer_at_the_tank_swing_and_common_mode(monkeypatch, tmp_path):
    print("a swing of 0.586 V is 1.172 V peak to peak, 0.293 V a side around 1.067 V")
    monkeypatch.setattr(melbench, "preamble", lambda folder, title: f"* {title}\n")
    for key in [key for key in os.environ if key.startswith(("SIGNOFF", "MELCLK"))]:
        monkeypatch.delenv(key)
    deck = divider.chain_deck(tmp_path, "t", 3e9, 0, 11, 7, (0.586, 1.067))
    assert "vsp sp 0 sin(1.067 0.293 3e+09 0 0 0)" in deck
    assert "vsn sn 0 sin(1.067 0.293 3e+09 0 0 180)" in deck
    assert "1.172 V peak to peak differential at 1.067 V" in deck
    assert "rsp sp gp 50" in deck and "rsn sn gn 50" in deck


# tank drive

def test_drive_from_the_recorded_osc_run(tmp_path):
    print("with no drive given, runs/osc-ss_cold_lv.txt gives 0.586 V and 1.067 V")
    path = tmp_path / "osc-ss_cold_lv.txt"
    path.write_text((CASES / "crossings-osc-ss_cold_lv.txt").read_text())
    assert oscillator_drive(None, None, {}, tmp_path, "ss_cold_lv") == ((0.586, str(path)), (1.067, str(path)))


def test_drive_from_the_environment_or_the_command_line(tmp_path):
    environment = {"MELCLK_TANK_SWING_V": "0.586", "MELCLK_TANK_LEVEL_V": "1.067"}
    assert oscillator_drive(None, None, environment, tmp_path, "ss_cold_lv") == \
        ((0.586, "MELCLK_TANK_SWING_V"), (1.067, "MELCLK_TANK_LEVEL_V"))
    assert oscillator_drive("0.4", "1.0", {}, tmp_path, "ss") == ((0.4, "--swing"), (1.0, "--level"))
    with pytest.raises(MeasureError):
        oscillator_drive("0.4", None, environment | {"MELCLK_TANK_SWING_V": "0.5"}, tmp_path, "ss")


def test_half_a_drive_given_takes_the_rest_from_the_record(tmp_path):
    (tmp_path / "osc-ss.txt").write_text((CASES / "crossings-osc-ss_cold_lv.txt").read_text())
    path = tmp_path / "osc-ss.txt"
    assert oscillator_drive("0.4", None, {}, tmp_path, "ss") == ((0.4, "--swing"), (1.067, str(path)))
    with pytest.raises(MeasureError):
        oscillator_drive("0.4", None, {}, tmp_path, "tt")


GARBLED_DRIVES = [
    ("top_swing_v = 0.586\n", ""),
    ("top_common_v = 1.067\n", ""),
    ("top_swing_v = 0.586\n", "top_swing_v = 0.5x6\n"),
    ("top_common_v = 1.067\n", "top_common_v = \n"),
    ("top_common_v = 1.067\n", "top_common_v = -1.067\n"),
    ("top_swing_v = 0.586\n", "top_swing_v = nan\n"),
    ("top_swing_v = 0.586\n", "top_swing_v = 0.586\ntop_swing_v = 0.586\n"),
]


@pytest.mark.parametrize("old, new", GARBLED_DRIVES)
def test_a_missing_or_garbled_drive_line_must_fail(tmp_path, old, new):
    text = (CASES / "crossings-osc-ss_cold_lv.txt").read_text()
    assert old in text
    (tmp_path / "osc-ss_cold_lv.txt").write_text(text.replace(old, new))
    with pytest.raises(MeasureError):
        oscillator_drive(None, None, {}, tmp_path, "ss_cold_lv")


def test_a_drive_that_no_tank_gives_must_fail():
    check_drive(0.586, 1.067, 1.71)
    check_drive(2.008, 1.324, 1.71)
    for swing, level in ((0.02, 1.0), (3.5, 1.0), (0.5, 1.71), (0.5, 0.0)):
        with pytest.raises(MeasureError):
            check_drive(swing, level, 1.71)
    for text in ("", "abc", "-0.5", "0", "inf"):
        with pytest.raises(MeasureError):
            oscillator_drive(text, "1.0", {}, "/nonexistent", "ss")
