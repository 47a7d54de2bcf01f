"""Measurement functions of the detector and pump benches."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pfdcp  # noqa: E402
from measure import MeasureError  # noqa: E402


# window_mean

def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10e-9, 101)
    assert pfdcp.window_mean(time, 2 * time / 1e-9, 2e-9, 4e-9) == pytest.approx(6.0)


def test_window_mean_keeps_the_sign_of_a_pulse():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where((time > 2e-9) & (time < 5e-9), -200e-6, 0.0)
    assert pfdcp.window_mean(time, current, 3e-9, 4e-9) == pytest.approx(-200e-6)


def test_window_mean_rejects_a_window_outside_the_data():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        pfdcp.window_mean(time, time, 5e-9, 12e-9)


def test_window_mean_rejects_nan():
    time = np.linspace(0, 10e-9, 11)
    value = np.ones(11)
    value[4] = math.nan
    with pytest.raises(MeasureError):
        pfdcp.window_mean(time, value, 1e-9, 8e-9)


# mismatch and worst case

def test_mismatch_known_answer_and_sign():
    assert pfdcp.mismatch_pct(202e-6, 198e-6) == pytest.approx(2.0)
    assert pfdcp.mismatch_pct(198e-6, 202e-6) == pytest.approx(-2.0)


def test_mismatch_uses_magnitudes():
    assert pfdcp.mismatch_pct(-202e-6, 198e-6) == pytest.approx(2.0)


def test_mismatch_rejects_garbage():
    with pytest.raises(MeasureError):
        pfdcp.mismatch_pct(0.0, 0.0)
    with pytest.raises(MeasureError):
        pfdcp.mismatch_pct(math.nan, 1e-6)


def test_worst_picks_largest_magnitude_in_both_orders():
    assert pfdcp.worst([0.5, -1.5]) == -1.5
    assert pfdcp.worst([-1.5, 0.5]) == -1.5
    assert pfdcp.worst([1.2, -0.3]) == 1.2
    assert pfdcp.worst([-0.3, 1.2]) == 1.2


def test_worst_rejects_empty_and_nan():
    with pytest.raises(MeasureError):
        pfdcp.worst([])
    with pytest.raises(MeasureError):
        pfdcp.worst([1.0, math.nan])


# pulse width and edges

def pulse(time, start, width):
    return np.where((time >= start) & (time < start + width), 1.8, 0.0)


def test_pulse_width_known_answer():
    time = np.linspace(0, 10e-9, 10001)
    value = pulse(time, 2e-9, 150e-12)
    assert pfdcp.pulse_width(time, value, 0.9) == pytest.approx(150e-12, abs=2e-12)


def test_pulse_width_takes_the_pulse_after_the_time():
    time = np.linspace(0, 10e-9, 10001)
    value = pulse(time, 1e-9, 100e-12) + pulse(time, 5e-9, 300e-12)
    assert pfdcp.pulse_width(time, value, 0.9, after=3e-9) == pytest.approx(300e-12, abs=2e-12)


def test_pulse_width_fails_without_an_end():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        pfdcp.pulse_width(time, np.where(time > 5e-9, 1.8, 0.0), 0.9)


def test_edge_after_direction():
    time = np.linspace(0, 10e-9, 10001)
    value = pulse(time, 2e-9, 3e-9)
    assert pfdcp.edge_after(time, value, 0.9, 0.0) == pytest.approx(2e-9, abs=2e-12)
    assert pfdcp.edge_after(time, value, 0.9, 0.0, rising=False) == pytest.approx(5e-9, abs=2e-12)
    with pytest.raises(MeasureError):
        pfdcp.edge_after(time, value, 0.9, 6e-9)


# settling

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 1e-6, 100001)
    value = 0.9 * (1 - np.exp(-time / 50e-9))
    expected = 50e-9 * math.log(0.9 / 5e-3)
    assert pfdcp.settle_time(time, value, 0.9, 5e-3) == pytest.approx(expected, rel=1e-3)


def test_settle_time_from_above_and_with_start():
    time = np.linspace(0, 1e-6, 100001)
    value = 0.9 + 0.9 * np.exp(-time / 50e-9)
    expected = 50e-9 * math.log(0.9 / 5e-3)
    assert pfdcp.settle_time(time, value, 0.9, 5e-3, start=10e-9) == pytest.approx(expected - 10e-9, rel=1e-3)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        pfdcp.settle_time(time, 0.5 * time / 1e-6, 0.9, 5e-3)


# dead zone

def test_linear_transfer_has_no_dead_zone():
    offsets = np.array([-200, -20, -5, 0, 5, 20, 200]) * 1e-12
    assert pfdcp.deadzone_free(offsets, 200e-6 * offsets, 200e-6)


def test_dead_zone_is_found_in_either_order():
    offsets = np.array([-200, -20, -5, 0, 5, 20, 200]) * 1e-12
    charges = 200e-6 * np.sign(offsets) * np.maximum(np.abs(offsets) - 30e-12, 0)
    assert not pfdcp.deadzone_free(offsets, charges, 200e-6)
    assert not pfdcp.deadzone_free(offsets[::-1], charges[::-1], 200e-6)


def test_swapped_sign_transfer_fails():
    offsets = np.array([-200, -20, 0, 20, 200]) * 1e-12
    assert not pfdcp.deadzone_free(offsets, -200e-6 * offsets, 200e-6)


def test_half_gain_transfer_fails_at_a_tighter_fraction():
    offsets = np.array([-200, -20, 0, 20, 200]) * 1e-12
    assert not pfdcp.deadzone_free(offsets, 100e-6 * offsets, 200e-6, fraction=0.75)


def test_dead_zone_rejects_garbled_input():
    with pytest.raises(MeasureError):
        pfdcp.deadzone_free([0, 1e-12], [0, 1e-16], 200e-6)
    with pytest.raises(MeasureError):
        pfdcp.deadzone_free([0, 1e-12, 1e-12], [0, 1e-16, 2e-16], 200e-6)
    with pytest.raises(MeasureError):
        pfdcp.deadzone_free([0, 1e-12, 2e-12], [0, math.nan, 2e-16], 200e-6)


# filter hand values

def test_filter_impedance_limits():
    values = dict(r1=7.5e3, c1=55e-12, c2=1.375e-12, r3=3.75e3, c3=1e-12)
    z_vcp, z_vctrl = pfdcp.filter_impedance([1.0, 1e9], **values)
    total = values["c1"] + values["c2"] + values["c3"]
    assert abs(z_vcp[0]) == pytest.approx(1 / (2 * math.pi * total), rel=1e-3)
    assert abs(z_vctrl[0]) == pytest.approx(abs(z_vcp[0]), rel=1e-3)
    assert abs(z_vcp[1]) == pytest.approx(1 / (2 * math.pi * 1e9 * values["c2"]), rel=0.05)


def test_filter_impedance_plateau_is_r1():
    # between the zero and the C2 pole the impedance is close to R1
    values = dict(r1=11e3, c1=45e-12, c2=1e-15, r3=1.0, c3=1e-15)
    z_vcp, _ = pfdcp.filter_impedance([3e6], **values)
    assert abs(z_vcp[0]) == pytest.approx(11e3, rel=0.02)


# reference tone, spur and static error

def test_tone_amplitude_of_a_sine_on_a_ramp():
    time = np.linspace(0, 40e-9, 4001)
    value = 0.9 + 1e6 * time + 50e-6 * np.sin(2 * math.pi * 125e6 * time + 0.7)
    assert pfdcp.tone_amplitude(time, value, 125e6, 0, 40e-9) == pytest.approx(50e-6, rel=0.02)


def test_tone_amplitude_ignores_the_second_harmonic():
    time = np.linspace(0, 40e-9, 4001)
    value = 20e-6 * np.cos(2 * math.pi * 125e6 * time) + 80e-6 * np.cos(2 * math.pi * 250e6 * time)
    assert pfdcp.tone_amplitude(time, value, 125e6, 0, 40e-9) == pytest.approx(20e-6, rel=0.02)


def test_tone_amplitude_needs_whole_periods():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(MeasureError):
        pfdcp.tone_amplitude(time, np.sin(time), 125e6, 0, 36e-9)


def test_tone_amplitude_rejects_garbage():
    time = np.linspace(0, 40e-9, 401)
    value = np.zeros(401)
    value[7] = math.nan
    with pytest.raises(MeasureError):
        pfdcp.tone_amplitude(time, value, 125e6, 0, 40e-9)
    with pytest.raises(MeasureError):
        pfdcp.tone_amplitude(time[::-1], np.zeros(401), 125e6, 0, 40e-9)


def test_spur_known_answer():
    # 1 mV at 125 MHz on 250 MHz/V gives a modulation index of 2e-3, so sidebands of 1e-3
    assert pfdcp.spur_dbc(250e6, 1e-3, 125e6) == pytest.approx(-60.0)
    assert pfdcp.spur_dbc(500e6, 1e-3, 125e6) == pytest.approx(-60.0 + 20 * math.log10(2))


def test_spur_rejects_zero_and_nan():
    with pytest.raises(MeasureError):
        pfdcp.spur_dbc(0.0, 1e-3, 125e6)
    with pytest.raises(MeasureError):
        pfdcp.spur_dbc(110e6, math.nan, 125e6)


def test_static_error_sign_follows_the_feedback():
    ref = np.arange(10) * 8e-9
    assert pfdcp.static_error(ref, ref + 12e-12) == pytest.approx(12e-12)
    assert pfdcp.static_error(ref, ref - 12e-12) == pytest.approx(-12e-12)


def test_static_error_refuses_an_unlocked_record():
    ref = np.arange(10) * 8e-9
    with pytest.raises(MeasureError):
        pfdcp.static_error(ref, ref + 3e-9)


def test_vcp_steps_span_the_pump_window():
    levels = pfdcp.vcp_steps(1.71)
    assert levels[0] == pytest.approx(0.3)
    assert levels[-1] == pytest.approx(1.41)
    assert len(levels) == 7


# servo case

def servo_table(shift):
    time = np.linspace(0, 3.2e-6, 32001)
    source = np.where(time < 0.2e-6, 0.0, 200e-6)
    source = np.where(time > 1.2e-6, 200e-6 * (1 + shift), source)
    return dict(time=time, source_a=-source, source_b=np.zeros_like(time),
                sink_a=np.full_like(time, 199e-6), sink_b=np.zeros_like(time))


def test_servo_shift_known_answer_and_sign():
    assert pfdcp.servo_figures(servo_table(0.004))["shift"] == pytest.approx(0.4, rel=1e-3)
    assert pfdcp.servo_figures(servo_table(-0.004))["shift"] == pytest.approx(-0.4, rel=1e-3)


def test_servo_start_and_idle_mismatch():
    figures = pfdcp.servo_figures(servo_table(0.0))
    assert figures["startup"] == pytest.approx(0.2e-6 - pfdcp.EN_TIME, abs=1e-9)
    assert figures["idle"] == pytest.approx(100 * 1e-6 / 199.5e-6, rel=1e-3)


def test_row_window_holds_the_last_edges_between_idle_times():
    for edges in pfdcp.ROW_EDGES:
        (start, end), stop = pfdcp.row_window(edges)
        reference = pfdcp.ROW_FIRST_EDGE + np.arange(edges) / pfdcp.FREF
        inside = reference[(reference > start) & (reference < end)]
        assert inside.size == pfdcp.ROW_CYCLES
        assert inside[-1] == pytest.approx(reference[-1])
        assert (end - start) * pfdcp.FREF == pytest.approx(pfdcp.ROW_CYCLES)
        assert np.min(np.abs(np.concatenate((reference - start, reference - end)))) >= 1.5e-9
        assert end < stop < reference[-1] + 1 / pfdcp.FREF
        middle = 0.5 * (start + end)
        assert np.count_nonzero(inside < middle) == np.count_nonzero(inside > middle)


LAST_CELL = """.subckt div23 clk p modin out modout vdd vss
XM1 q clk x vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5
XM16 qb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1
+ m=1
XM17 qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1
XM18 out qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.8 nf=1
XM19 out qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.6 nf=1
XM20 su qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1
CW2 qb vss 1f m=1
CW4 out vss 2f m=1
.ends
"""


def test_detector_inputs_copy_the_top_level_and_the_last_cell_output_stage():
    text = pfdcp.melbench.detector_inputs(LAST_CELL, "div")
    lines = text.splitlines()
    top = pfdcp.melbench.elements(pfdcp.melbench.TOP_LEVEL.read_text(), "melclk_analog")
    reference = [line for line in top if "refb" in line.split()[1:] and not line.lower().startswith("xpfd")]
    assert reference and all(line in lines for line in reference)
    assert not any(line.lower().startswith(("xpfd", "xdiv ", "xbias", "xvco")) for line in lines)
    assert "xdiv_x5 fb fb_div2 vdd vss div2_tspc" in lines
    stage = [line.split()[:5] for line in lines if line.startswith("XM")]
    assert stage == [["XM16_fb", "fb_qb", "fb_q", "vss", "vss"], ["XM17_fb", "fb_qb", "fb_q", "vdd", "vdd"],
                     ["XM18_fb", "fb", "fb_qb", "vss", "vss"], ["XM19_fb", "fb", "fb_qb", "vdd", "vdd"]]
    assert "XM16_fb fb_qb fb_q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 m=1" in lines
    assert "CW4_fb fb vss 2f m=1" in lines and "CW2_fb fb_qb vss 1f m=1" in lines
    loads = {line.split()[1] for line in lines if line.lower().startswith("cw_")}
    assert {"refb", "fb", "up", "dn", "vcp", "vctrl"} <= loads


def test_detector_inputs_refuse_a_divider_without_one_driver_of_fb():
    divider = ".subckt divider clk fb vdd vss\nx5 fb fb_div2 vdd vss div2_tspc\n.ends\n"
    with pytest.raises(pfdcp.melbench.BenchError):
        pfdcp.melbench.detector_inputs(LAST_CELL, "div", divider=divider)


def test_detector_inputs_find_the_driver_of_fb_by_the_cell_port_out():
    cell = LAST_CELL.replace(".subckt div23 clk p modin out modout vdd vss", ".subckt div23 out clk p modin modout vdd vss")
    divider = (".subckt divider clk fb fb_div2 vdd vss\nx4 fb out3 p3 vdd mod4 vdd vss div23\n"
               "x5 fb fb_div2 vdd vss div2_tspc\n.ends\n")
    lines = pfdcp.melbench.detector_inputs(cell, "div", divider=divider).splitlines()
    assert lines[0] == "Vq div fb_q 0"
    assert "xdiv_x5 fb fb_div2 vdd vss div2_tspc" in lines and not any("x4" in line for line in lines)
    with pytest.raises(pfdcp.melbench.BenchError):
        pfdcp.melbench.detector_inputs(LAST_CELL, "div", divider=divider)


def test_detector_inputs_refuse_a_last_cell_without_its_output_stage():
    cell = "\n".join(line for line in LAST_CELL.splitlines() if not line.startswith("XM18"))
    with pytest.raises(pfdcp.melbench.BenchError):
        pfdcp.melbench.detector_inputs(cell, "div")
    with pytest.raises(pfdcp.melbench.BenchError):
        pfdcp.melbench.detector_inputs(LAST_CELL.replace("div23", "div2"), "div")


def test_row_loop_deck_pumps_from_the_first_edge_and_keeps_the_probes(monkeypatch, tmp_path):
    monkeypatch.setattr(pfdcp, "deck_head", lambda folder, title: "")
    (tmp_path / "cells.spice").write_text(LAST_CELL)
    monkeypatch.setattr(pfdcp.melbench, "netlist", lambda folder: tmp_path / "cells.spice")
    _, stop = pfdcp.row_window(pfdcp.ROW_EDGES[0])
    text = pfdcp.row_loop_deck(Path("."), 1.8, 240e6, (1.1e-12, 8e-9, 0.0), "vco.osdi", stop, "klu")
    hold = [line for line in text.splitlines() if line.startswith("Vhold")][0]
    assert float(hold.split()[-2]) < pfdcp.ROW_FIRST_EDGE
    grid = [float(value) for value in
            [line for line in text.splitlines() if line.startswith("Vgrid")][0].split("pwl(")[1].rstrip(")").split()[::2]]
    last_edge = pfdcp.ROW_FIRST_EDGE + (pfdcp.ROW_EDGES[0] - 1) / pfdcp.FREF
    assert max(grid) == pytest.approx(last_edge + max(pfdcp.ROW_GRID))
    assert ".control\npre_osdi vco.osdi\n.endc\n" in text and "\nrun\n" not in text
    assert f".tran 10p {stop:g} " in text and "klu" in text
    assert "Xpfd refb fb " in text and "Vq div fb_q 0\n" in text and "XM19_fb fb fb_qb" in text


def locked_table(errors, vdd=1.8, step=2e-12):
    """Return a loop record whose feedback edges follow the reference edges by the given errors."""
    time = np.arange(0, pfdcp.ROW_FIRST_EDGE + len(errors) / pfdcp.FREF, step)
    phase = (time - pfdcp.ROW_FIRST_EDGE) * pfdcp.FREF
    cycle = np.floor(phase + 0.5).astype(int)
    delay = np.asarray(errors)[np.clip(cycle, 0, len(errors) - 1)] * pfdcp.FREF
    ref = 0.5 * vdd * (1 + np.tanh(8 * np.sin(2 * math.pi * phase)))
    fb = 0.5 * vdd * (1 + np.tanh(8 * np.sin(2 * math.pi * (phase - delay))))
    tone = 0.9 + 1e-3 * np.sin(2 * math.pi * pfdcp.FREF * time)
    return dict(time=time, ref=ref, fb=fb, vctrl=tone, tune=tone)


def test_row_loop_figures_known_error_and_drift_sign():
    (start, end), _ = pfdcp.row_window(20)
    for sign in (1, -1):
        errors = sign * np.linspace(10e-12, 29e-12, 20)
        figures = pfdcp.row_loop_figures(locked_table(errors), 1.8, 250e6, (start, end))
        assert figures["cycles"] == pfdcp.ROW_CYCLES
        assert figures["error"] == pytest.approx(sign * 25.5e-12, abs=0.2e-12)
        assert figures["drift"] == pytest.approx(sign * 4e-12, abs=0.2e-12)
        assert figures["tune"] == pytest.approx(1e-3, rel=0.01)


def ramps(rise, vdd=1.8, step=1e-12):
    """Return a record of 125 MHz pulses with linear edges of a given 0 to 100% rise time."""
    time = np.arange(0, 40e-9, step)
    phase = (time * pfdcp.FREF) % 1
    value = np.clip(phase / pfdcp.FREF / rise, 0, 1) * vdd
    value[phase > 0.5] = 0.0
    return time, value


def test_rise_time_of_linear_edges():
    time, value = ramps(100e-12)
    assert pfdcp.rise_time(time, value, 1.8, 5e-9, 35e-9) == pytest.approx(80e-12, abs=1e-12)
    time, value = ramps(200e-12)
    assert pfdcp.rise_time(time, value, 1.8, 5e-9, 35e-9) == pytest.approx(160e-12, abs=1e-12)


def test_rise_time_needs_an_edge_in_the_window_that_completes():
    time, value = ramps(100e-12)
    with pytest.raises(MeasureError):
        pfdcp.rise_time(time, value, 1.8, 8.5e-9, 15.5e-9)
    with pytest.raises(MeasureError):
        pfdcp.rise_time(time, np.minimum(value, 1.5), 1.8, 5e-9, 35e-9)


def test_row_loop_figures_refuse_a_record_that_ends_early():
    (start, end), _ = pfdcp.row_window(20)
    with pytest.raises(MeasureError):
        pfdcp.row_loop_figures(locked_table(np.full(15, 10e-12)), 1.8, 250e6, (start, end))


class FakeLoopSession:
    """Stand-in for the loop's ngspice session: a log per solver and a record per stop."""

    runs = []

    def __init__(self, deck, folder, name):
        self.options = deck.split(".option method=trap ")[1].split(" reltol")[0]
        (Path(folder) / "deck.sp").write_text(deck)
        self.failed = self.options in self.failing
        self.stops = []
        self.closed = False
        FakeLoopSession.runs.append(self)

    def save(self, vectors):
        self.vectors = vectors

    def run_until(self, at, first=False, give_up=None):
        assert first == (not self.stops) and give_up == (pfdcp.ROW_OP_FAILED if first else None)
        self.stops.append(at)
        if self.failed:
            self.closed = True
        return not self.failed

    def table(self, name, vectors, columns):
        edges = int(round((self.stops[-1] - pfdcp.ROW_FIRST_EDGE) * pfdcp.FREF + 0.5))
        return locked_table(self.errors(edges))

    def close(self):
        self.closed = True


def run_fake_loop(monkeypatch, tmp_path, errors, failing=()):
    monkeypatch.setattr(pfdcp, "deck_head", lambda folder, title: "")
    FakeLoopSession.runs = []
    FakeLoopSession.errors = staticmethod(errors)
    FakeLoopSession.failing = failing
    monkeypatch.setattr(pfdcp.melbench, "Session", FakeLoopSession)
    return pfdcp.row_loop(tmp_path, 1.8, 250e6, (1.1e-12, 8e-9, 0.0), "vco.osdi")


def settled(edges):
    return np.full(edges, 10e-12)


def drifting_until_20(edges):
    return np.concatenate((np.linspace(10e-12, 29e-12, 20), np.full(edges - 20, 30e-12)))


def test_row_loop_reads_a_settled_run_at_20_edges(monkeypatch, tmp_path):
    figures = run_fake_loop(monkeypatch, tmp_path, settled)
    session, = FakeLoopSession.runs
    assert session.options.startswith("klu")
    assert session.stops == [pfdcp.row_window(20)[1]]
    assert figures["error"] == pytest.approx(10e-12, abs=0.2e-12) and session.closed


def test_row_loop_resumes_a_drifting_run_to_40_edges(monkeypatch, tmp_path):
    figures = run_fake_loop(monkeypatch, tmp_path, drifting_until_20)
    session, = FakeLoopSession.runs
    assert session.stops == [pfdcp.row_window(20)[1], pfdcp.row_window(40)[1]]
    assert figures["error"] == pytest.approx(30e-12, abs=0.2e-12)
    assert abs(figures["drift"]) < 0.2e-12 and session.closed


def test_row_loop_keeps_the_drift_that_never_settles(monkeypatch, tmp_path):
    figures = run_fake_loop(monkeypatch, tmp_path, lambda edges: np.linspace(10e-12, 10e-12 + edges * 1e-12, edges))
    assert len(FakeLoopSession.runs[0].stops) == len(pfdcp.ROW_EDGES)
    assert figures["drift"] == pytest.approx(4e-12, abs=0.2e-12)


def test_row_loop_steps_klu_sources_when_klu_fails_the_operating_point(monkeypatch, tmp_path):
    figures = run_fake_loop(monkeypatch, tmp_path, settled, failing=(pfdcp.ROW_SOLVERS[0][1],))
    klu, stepped = FakeLoopSession.runs
    assert klu.closed and klu.stops == [pfdcp.row_window(20)[1]]
    assert "srcsteps=100" in stepped.options and stepped.stops == klu.stops
    assert figures["error"] == pytest.approx(10e-12, abs=0.2e-12)


def test_row_loop_falls_back_to_sparse_when_both_klu_runs_fail(monkeypatch, tmp_path):
    run_fake_loop(monkeypatch, tmp_path, settled, failing=tuple(options for _, options in pfdcp.ROW_SOLVERS[:2]))
    assert [session.options for session in FakeLoopSession.runs] == [options for _, options in pfdcp.ROW_SOLVERS]
    assert "klu" not in FakeLoopSession.runs[-1].options and len(FakeLoopSession.runs[-1].stops) == 1


def test_row_loop_fails_when_every_solver_fails(monkeypatch, tmp_path):
    with pytest.raises(MeasureError):
        run_fake_loop(monkeypatch, tmp_path, settled, failing=tuple(options for _, options in pfdcp.ROW_SOLVERS))
    assert all(session.closed for session in FakeLoopSession.runs)


def test_row_solvers_try_plain_klu_first_and_plain_sparse_last():
    assert [options for _, options in pfdcp.ROW_SOLVERS] == ["klu", "klu srcsteps=100", ""]


def test_row_loop_deck_runs_to_the_longest_window(monkeypatch, tmp_path):
    run_fake_loop(monkeypatch, tmp_path, settled)
    deck = (tmp_path / "deck.sp").read_text()
    assert f".tran 10p {pfdcp.row_window(pfdcp.ROW_EDGES[-1])[1]:g} " in deck


def oscillator_table(early, late, switch=180e-9):
    """Return a sine record at early Hz up to switch - 10 ns, then at late Hz."""
    time = np.arange(0, switch + 20e-9, 2e-12)
    rate = np.where(time < switch - 10e-9, early, late)
    phase = np.cumsum(rate) * 2e-12
    return dict(time=time, vd=np.sin(2 * math.pi * phase))


def test_row_osc_creep_known_answer_and_sign():
    windows = [(170e-9, 180e-9), (190e-9, 200e-9)]
    creep = pfdcp.row_osc_creep(oscillator_table(3.000e9, 2.998e9), windows)
    assert creep == pytest.approx(-2e6, abs=0.2e6)
    creep = pfdcp.row_osc_creep(oscillator_table(2.998e9, 3.000e9), windows)
    assert creep == pytest.approx(2e6, abs=0.2e6)


def test_row_osc_creep_needs_a_record_before_the_window():
    table = oscillator_table(3e9, 3e9)
    with pytest.raises(MeasureError):
        pfdcp.row_osc_creep(table, [(0.0, 10e-9), (190e-9, 200e-9)])


def test_row_osc_deck_reads_both_levels_at_the_fine_step(monkeypatch):
    monkeypatch.setattr(pfdcp.melbench, "preamble", lambda folder, title: "")
    for start in (pfdcp.OSC_START, 1.5 * pfdcp.OSC_START):
        text, levels, windows = pfdcp.row_osc_deck(Path("."), 1.8, "step_limit.osdi", start)
        low, high = ({key: float(value) for key, value in
                      (item.split("=") for item in text.split(f".model {name} step_limit")[1].splitlines()[0].split())}
                     for name in ("step_low", "step_high"))
        creep_start = 2 * windows[0][0] - windows[0][1]
        assert low["fine_from"] < creep_start < windows[0][1] <= low["fine_to"]
        assert low["fine_to"] < high["fine_from"] < windows[1][0]
        assert windows[1][1] <= high["fine_to"]
        assert windows[1][0] - windows[0][1] >= 59e-9
        assert 1 / (low["fine"] * 3.3e9) >= 50 and 1 / (high["fine"] * 3.3e9) >= 50
        assert "Nstep_low vss step_low" in text and "Nstep_high vss step_high" in text
        assert levels[1] - levels[0] == pytest.approx(2 * pfdcp.ROW_SWING)
        assert windows[0][0] - pfdcp.OSC_QUIET > 3 * pfdcp.OSC_MEASURE
        assert "Ven en_src 0 1.8\n" in text and "Ikick vss gp pulse(0 " in text


def control_record(capacitance, tau, step, leak=0.0):
    """Return time, pin voltage and pin current of an R-C input driven by a 1 ns ramp at 180 ns."""
    time = np.arange(0, 260e-9, 10e-12)
    voltage = 0.75 + step * np.clip((time - 180e-9) / 1e-9, 0, 1)
    node = np.empty_like(voltage)
    node[0] = voltage[0]
    for index in range(1, time.size):
        node[index] = voltage[index] + (node[index - 1] - voltage[index]) * math.exp(-10e-12 / tau)
    current = (voltage - node) * capacitance / tau + leak
    return time, voltage, current


def test_control_input_fit_known_answer():
    time, voltage, current = control_record(1.1e-12, 7e-9, 0.3, leak=0.2e-6)
    capacitance, tau, leak = pfdcp.control_input_fit(time, voltage, current, 180e-9, 69e-9, 30e-9)
    assert capacitance == pytest.approx(1.1e-12, rel=0.02)
    assert tau == pytest.approx(7e-9, rel=0.03)
    assert leak == pytest.approx(0.2e-6, rel=0.01)


def test_control_input_fit_either_step_and_size():
    for step in (0.3, -0.3):
        capacitance, tau, _ = pfdcp.control_input_fit(*control_record(2.2e-12, 3e-9, step), 180e-9, 69e-9, 30e-9)
        assert capacitance == pytest.approx(2.2e-12, rel=0.02)
        assert tau == pytest.approx(3e-9, rel=0.03)


def test_control_input_fit_refuses_garbage():
    time, voltage, current = control_record(1e-12, 5e-9, 0.3)
    with pytest.raises(MeasureError):
        pfdcp.control_input_fit(time, voltage, -current, 180e-9, 69e-9, 30e-9)
    with pytest.raises(MeasureError):
        pfdcp.control_input_fit(time, voltage, current, 180e-9, 90e-9, 30e-9)
    current[5000] = math.nan
    with pytest.raises(MeasureError):
        pfdcp.control_input_fit(time, voltage, current, 180e-9, 69e-9, 30e-9)
