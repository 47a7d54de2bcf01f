"""Detector, pump, window and filter benches."""
import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import melbench  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError, crossings, frequency, phase_errors, waveform  # noqa: E402

PARALLEL = 1
FREF = 125e6
OFFSETS_PS = (-200, -100, -50, -20, -10, -5, -2, 0, 2, 5, 10, 20, 50, 100, 200)
FILTER = dict(r1=6.26e3, c1=74.3e-12, c2=0.25e-12, r3=1.03e3, c3=0.25e-12)
SETTLE_TOLERANCE = 5e-3
PUMP_UNITS = (7.72, 8.22, 8.72, 9.22)
EN_TIME = 5e-9

# pump bench schedule, after the replica servo has started, then within each vcp step
CP_START = 0.4e-6
CP_STEP = 0.55e-6
CP_UP = 0.20e-6
CP_DOWN = 0.26e-6
CP_BOTH = 0.32e-6
CP_HOLD = 0.38e-6

# servo case: one dn pulse at the lock voltage, then the up current over the next 2 us
SERVO_PULSE = 1.0e-6
SERVO_WIDTH = 0.5e-9
SERVO_AFTER = 0.1e-6
SERVO_SPAN = 2.0e-6
SERVO_SLICE = 50e-9
SOURCE_SWITCHES = ("@m.xcp.xm48.msky130_fd_pr__pfet_01v8[id]", "@m.xcp.xm49.msky130_fd_pr__pfet_01v8[id]")
SINK_SWITCHES = ("@m.xcp.xm50.msky130_fd_pr__nfet_01v8[id]", "@m.xcp.xm51.msky130_fd_pr__nfet_01v8[id]")


def vcp_steps(vdd):
    """Return seven vcp levels across the pump window, 0.3 V to vdd - 0.3 V."""
    return tuple(float(level) for level in np.round(np.linspace(0.3, vdd - 0.3, 7), 4))


# measurement functions

def window_mean(time, value, start, stop):
    """Return the time average of value between start and stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a non-finite sample")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the waveform")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return float(area / (stop - start))


def mismatch_pct(up, down):
    """Return the up/down current mismatch in percent of their mean magnitude."""
    up, down = abs(float(up)), abs(float(down))
    if not (math.isfinite(up) and math.isfinite(down)) or up + down == 0:
        raise MeasureError("pump currents must be finite and not both zero")
    return 100.0 * (up - down) / (0.5 * (up + down))


def worst(values):
    """Return the entry of largest magnitude, keeping its sign."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("no finite values to pick the worst from")
    return max(values, key=abs)


def pulse_width(time, value, level, after=0.0):
    """Return the width of the first high pulse that starts after a time."""
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    rises = rises[rises >= after]
    if rises.size == 0:
        raise MeasureError(f"no rising crossing after {after:g} s")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise MeasureError("pulse does not end")
    return float(falls[0] - rises[0])


def edge_after(time, value, level, after, rising=True):
    """Return the first crossing in one direction after a time."""
    edges = crossings(time, value, level, rising=rising)
    edges = edges[edges >= after]
    if edges.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing after {after:g} s")
    return float(edges[0])


def settle_time(time, value, target, tolerance, start=0.0):
    """Return the time after start from which value stays within tolerance of target."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds a non-finite sample")
    outside = np.abs(value - target) > tolerance
    if outside[-1]:
        raise MeasureError("waveform never settles inside the tolerance")
    late = np.nonzero(outside)[0]
    if late.size == 0:
        return 0.0
    last = late[-1]
    v0, v1 = value[last], value[last + 1]
    edge = target + math.copysign(tolerance, v0 - target)
    crossing = time[last] + (edge - v0) * (time[last + 1] - time[last]) / (v1 - v0)
    return float(max(crossing - start, 0.0))


def deadzone_free(offsets, charges, current, fraction=0.5):
    """Return True when every step of the transfer has at least fraction of the ideal slope."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 3:
        raise MeasureError("transfer needs three or more matching points")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))) or current <= 0:
        raise MeasureError("transfer holds a non-finite point or no pump current")
    order = np.argsort(offsets)
    if np.any(np.diff(offsets[order]) <= 0):
        raise MeasureError("phase offsets repeat")
    slopes = np.diff(charges[order]) / np.diff(offsets[order])
    return bool(np.all(slopes >= fraction * current))


def filter_impedance(frequency, r1, c1, c2, r3, c3):
    """Return the hand transimpedances from pump current to vcp and to vctrl."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    branch_c3 = r3 + 1 / (s * c3)
    z_vcp = 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / branch_c3)
    return z_vcp, z_vcp / (s * c3 * branch_c3)


def tone_amplitude(time, value, frequency, start, stop):
    """Return the peak amplitude of one tone over a window of whole periods, after removing a line."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise MeasureError("time and value must be equal 1-D arrays of three or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or frequency <= 0:
        raise MeasureError("waveform holds a non-finite sample or the frequency is not positive")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the waveform")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasureError(f"window holds {periods:.4f} periods, not a whole number")

    # Resample finely enough for the sharp steps of a pump waveform
    inside = time[(time > start) & (time < stop)]
    grid = np.union1d(np.linspace(start, stop, 64 * int(round(periods)) + 1), inside)
    samples = np.interp(grid, time, value)

    # Remove the settling drift, then correlate with the tone
    slope, offset = np.polyfit(grid - start, samples, 1)
    samples = samples - (offset + slope * (grid - start))
    phase = 2 * math.pi * frequency * (grid - start)
    span = stop - start
    real = np.trapezoid(samples * np.cos(phase), grid) * 2 / span
    imaginary = np.trapezoid(samples * np.sin(phase), grid) * 2 / span
    return float(math.hypot(real, imaginary))


def spur_dbc(gain, amplitude, reference):
    """Return the narrowband FM sideband of a tone of amplitude on the tuning input, in dBc."""
    gain, amplitude, reference = (float(value) for value in (gain, amplitude, reference))
    if not all(math.isfinite(value) for value in (gain, amplitude, reference)):
        raise MeasureError("spur inputs must be finite")
    if gain <= 0 or amplitude <= 0 or reference <= 0:
        raise MeasureError("gain, amplitude and reference must be positive")
    return 20 * math.log10(gain * amplitude / (2 * reference))


def static_error(ref_edges, fb_edges):
    """Return the mean feedback-minus-reference edge time, positive when feedback lags."""
    errors = phase_errors(ref_edges, fb_edges)
    if np.max(np.abs(errors)) > 0.25 / FREF:
        raise MeasureError("an edge pair is more than a quarter period apart, so the loop is not locked")
    return float(np.mean(errors))


def rise_time(time, value, vdd, start, stop, low=0.1, high=0.9):
    """Return the mean 10 to 90% rise time of the rising edges that start inside a window."""
    lows = crossings(time, value, low * vdd, rising=True)
    highs = crossings(time, value, high * vdd, rising=True)
    lows = lows[(lows >= start) & (lows <= stop)]
    if lows.size == 0:
        raise MeasureError(f"no rising edge between {start:g} and {stop:g} s")
    rises = []
    for edge in lows:
        later = highs[highs > edge]
        if later.size == 0:
            raise MeasureError(f"the edge at {edge:g} s never reaches {high:.0%} of vdd")
        rises.append(later[0] - edge)
    return float(np.mean(rises))


def control_input_fit(time, voltage, current, step_at, span, quiet, taus=np.geomspace(0.3e-9, 60e-9, 300)):
    """Fit the oscillator's control input as a capacitance behind a resistor: c, tau and its DC current."""
    return measure.control_input_fit(time, voltage, current, step_at, span, quiet, taus)


# decks

def deck_head(folder, title):
    return (f"* {title}\n.include {melbench.header(folder)}\n.include {melbench.netlist(folder)}\n"
            f".include {melbench.kit_cells()}\n")


def buffered(name, source_node, node):
    """Return a kit clock buffer that gives a bench signal a real edge."""
    return f"X{name} {source_node} vss vss vdd vdd {node} sky130_fd_sc_hd__clkbuf_2\n"


def pwl(points):
    return "pwl(" + " ".join(f"{time:.10g} {value:.6g}" for time, value in points) + ")"


def pulse_points(pulses, high, edge=50e-12):
    """Return PWL points for a list of (start, width) high pulses."""
    points = [(0.0, 0.0)]
    for start, width in pulses:
        points += [(start, 0.0), (start + edge, high), (start + edge + width, high),
                   (start + 2 * edge + width, 0.0)]
    return points


def complement(points, high):
    return [(time, high - value) for time, value in points]


def bias_lines(vdd):
    """Return the bias cell, started through en by a kit buffer, with its tail output loaded."""
    text = f"Ven en_src 0 pwl(0 0 {EN_TIME:g} 0 {EN_TIME + 50e-12:g} {vdd})\n" + buffered("en", "en_src", "en")
    text += "Xbias en itail icp vdd vss bias\n"
    text += "Xtail itail itail vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=1\n"
    return text


def cp_deck(folder, sel):
    """Pump current at each vcp step: up pulse, dn pulse, hold with both asserted, idle."""
    vdd = melbench.corner()["vdd"]
    step = CP_STEP
    up_pulses, dn_pulses, hold_pulses, vcp_points = [], [], [], [(0.0, vcp_steps(vdd)[0])]
    for index, vcp in enumerate(vcp_steps(vdd)):
        base = CP_START + index * step
        vcp_points += [(base, vcp), (base + step - 20e-9, vcp)]
        up_pulses.append((base + CP_UP, 3e-9))
        dn_pulses.append((base + CP_DOWN, 3e-9))
        up_pulses.append((base + CP_BOTH, 3e-9))
        dn_pulses.append((base + CP_BOTH, 3e-9))
        up_pulses.append((base + CP_HOLD + 30e-9, 60e-9))
        dn_pulses.append((base + CP_HOLD + 30e-9, 60e-9))
        hold_pulses.append((base + CP_HOLD, 120e-9))
    up = pulse_points(up_pulses, vdd)
    dn = pulse_points(dn_pulses, vdd)
    hold = pulse_points(hold_pulses, vdd)
    stop = CP_START + len(vcp_steps(vdd)) * step
    text = deck_head(folder, f"pump currents, sel {sel}")
    text += f"Vdd vdd 0 {vdd}\nVss vss 0 0\n" + bias_lines(vdd)
    text += f"Vcp vcp 0 {pwl(vcp_points)}\n"
    for node, points in (("up", up), ("upb", complement(up, vdd)), ("dn", dn), ("dnb", complement(dn, vdd)),
                         ("hold", hold)):
        text += f"V{node} {node}_src 0 {pwl(points)}\n" + buffered(node, f"{node}_src", node)
    text += f"Vs0 sel0 0 {vdd * (sel & 1)}\nVs1 sel1 0 {vdd * (sel >> 1)}\n"
    text += "Xcp up upb dn dnb vcp hold sel0 sel1 icp vdd vss cp\n"
    text += f".tran 200p {stop:.6g}\n.control\noption method=trap\noption minbreak=1e-13\nrun\n"
    text += "set numdgt=15\nwrdata cp.dat i(Vcp) v(xcp.vdum) v(xcp.trim)\n.endc\n.end\n"
    return text


def cp_figures(table, vdd):
    step = CP_STEP
    time, current = table["time"], table["icp"]
    rows = []
    for index, vcp in enumerate(vcp_steps(vdd)):
        base = CP_START + index * step
        up = window_mean(time, current, base + CP_UP + 1.0e-9, base + CP_UP + 2.8e-9)
        down = -window_mean(time, current, base + CP_DOWN + 1.0e-9, base + CP_DOWN + 2.8e-9)
        both = window_mean(time, current, base + CP_BOTH + 1.0e-9, base + CP_BOTH + 2.8e-9)
        hold = window_mean(time, current, base + CP_HOLD + 40e-9, base + CP_HOLD + 80e-9)
        idle = window_mean(time, current, base + CP_UP - 100e-9, base + CP_UP - 10e-9)
        offset = window_mean(time, table["vdum"], base + CP_UP - 100e-9, base + CP_UP - 10e-9) - vcp
        rows.append(dict(vcp=vcp, up=up, down=down, mismatch=100.0 * both / (0.5 * (up + down)),
                         single=mismatch_pct(up, down), hold=hold, idle=idle, offset=offset))
    return rows


def servo_deck(folder):
    """One dn pulse into the filter at mid-rail, with the source and sink currents recorded."""
    vdd = melbench.corner()["vdd"]
    middle = vdd / 2
    dn = pulse_points([(SERVO_PULSE, SERVO_WIDTH)], vdd)
    stop = SERVO_PULSE + SERVO_AFTER + SERVO_SPAN
    text = deck_head(folder, "pump servo against one dn pulse")
    text += f"Vdd vdd 0 {vdd}\nVss vss 0 0\n" + bias_lines(vdd)
    for node, points in (("up", [(0.0, 0.0)]), ("upb", [(0.0, vdd)]), ("dn", dn), ("dnb", complement(dn, vdd)),
                         ("hold", [(0.0, 0.0)])):
        text += f"V{node} {node}_src 0 {pwl(points)}\n" + buffered(node, f"{node}_src", node)
    text += f"Vs0 sel0 0 0\nVs1 sel1 0 {vdd}\nVpark park 0 0\n"
    text += "Xcp up upb dn dnb vcp hold sel0 sel1 icp vdd vss cp\n"
    text += "Xlpf vcp vctrl park vdd vss lpf\n"
    text += f".ic v(vcp)={middle} v(xlpf.vc1)={middle} v(vctrl)={middle}\n"
    text += f".tran 100p {stop:.6g} 0 2n\n.control\noption method=trap\noption minbreak=1e-13\n"
    probes = " ".join(SOURCE_SWITCHES + SINK_SWITCHES)
    text += f"save v(vcp) {probes}\nrun\nset numdgt=15\nwrdata servo.dat v(vcp) {probes}\n.endc\n.end\n"
    return text


def servo_figures(table):
    """Return the start-up time, the idle mismatch and the largest shift of the source current."""
    time = table["time"]
    source = np.abs(table["source_a"]) + np.abs(table["source_b"])
    sink = np.abs(table["sink_a"]) + np.abs(table["sink_b"])
    before = window_mean(time, source, SERVO_PULSE - 2 * SERVO_SLICE, SERVO_PULSE - 1e-9)
    sink_before = window_mean(time, sink, SERVO_PULSE - 2 * SERVO_SLICE, SERVO_PULSE - 1e-9)
    shifts = []
    start = SERVO_PULSE + SERVO_AFTER
    while start + SERVO_SLICE <= SERVO_PULSE + SERVO_AFTER + SERVO_SPAN + 1e-15:
        shifts.append(window_mean(time, source, start, start + SERVO_SLICE) - before)
        start += SERVO_SLICE
    startup = settle_time(time[time < SERVO_PULSE], source[time < SERVO_PULSE], before, 0.005 * before,
                          start=EN_TIME)
    return dict(shift=100.0 * worst(shifts) / before, startup=startup, source=before,
                idle=100.0 * (before - sink_before) / (0.5 * (before + sink_before)))


def pfd_deck(folder, offset):
    """PFD from kit buffers into the pump (vcp held at mid-rail) and the window detector."""
    vdd = melbench.corner()["vdd"]
    period = 1 / FREF
    text = deck_head(folder, f"pfd and pump, offset {offset * 1e12:g} ps")
    text += f"Vdd vdd 0 {{vdd}}\nVss vss 0 0\nIref vdd icp 25u\nVcp vcp 0 {{vdd/2}}\n"
    text += f"Vref ref_src 0 pulse(0 {vdd} 2n 50p 50p {period / 2 - 50e-12:.6g} {period:.6g})\n"
    text += f"Vfb fb_src 0 pulse(0 {vdd} {2e-9 + offset:.6g} 50p 50p {period / 2 - 50e-12:.6g} {period:.6g})\n"
    text += buffered("ref", "ref_src", "ref") + buffered("fb", "fb_src", "fb")
    text += "Vhold hold 0 0\nVs0 sel0 0 0\nVs1 sel1 0 {vdd}\nVclr clr 0 0\n"
    text += "Xpfd ref fb up upb dn dnb vdd vss pfd\n"
    text += "Xcp up upb dn dnb vcp hold sel0 sel1 icp vdd vss cp\n"
    text += "Xwin up dn clr phase_wide vdd vss lock_win\n"
    stop = 2e-9 + 5 * period
    text += f".tran 2p {stop:.6g}\n.control\noption method=trap\noption minbreak=1e-13\nrun\n"
    text += ("wrdata pfd.dat i(Vcp) v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(xcp.gp_out) v(xcp.gn_out)\n"
             ".endc\n.end\n")
    return text


PFD_COLUMNS = ["icp", "ref", "fb", "up", "upb", "dn", "dnb", "gate_up", "gate_dn"]


def pfd_figures(table, offset, vdd):
    period = 1 / FREF
    start = 2e-9 + 3 * period - 1e-9
    stop = start + 2 * period
    charge = window_mean(table["time"], table["icp"], start, stop) * (stop - start) / 2
    figures = dict(charge=charge)
    if offset == 0:
        time, half = table["time"], vdd / 2
        figures["width_up"] = pulse_width(time, table["up"], half, after=start)
        figures["width_dn"] = pulse_width(time, table["dn"], half, after=start)
        up_rise = edge_after(time, table["up"], half, start)
        dn_rise = edge_after(time, table["dn"], half, start)
        upb_fall = edge_after(time, table["upb"], half, start, rising=False)
        dnb_fall = edge_after(time, table["dnb"], half, start, rising=False)
        up_fall = edge_after(time, table["up"], half, up_rise, rising=False)
        upb_rise = edge_after(time, table["upb"], half, upb_fall)
        dn_fall = edge_after(time, table["dn"], half, dn_rise, rising=False)
        dnb_rise = edge_after(time, table["dnb"], half, dnb_fall)
        figures["skew"] = dn_rise - up_rise
        figures["skew_fall"] = dn_fall - up_fall
        figures["align"] = worst([upb_fall - up_rise, upb_rise - up_fall, dnb_fall - dn_rise, dnb_rise - dn_fall])
        gate_up = edge_after(time, table["gate_up"], half, start, rising=False)
        gate_dn = edge_after(time, table["gate_dn"], half, start)
        figures["skew_switch"] = gate_dn - gate_up
        ref_edge = edge_after(time, table["ref"], half, start)
        figures["delay"] = up_rise - ref_edge
    return figures


WIN_EVENTS = [("up", 0.2e-9), ("up", 1.5e-9), ("dn", 0.2e-9), ("dn", 1.5e-9)]
WIN_SWEEP = [0.3e-9, 0.4e-9, 0.5e-9, 0.6e-9, 0.7e-9, 0.8e-9, 1.0e-9]


def win_schedule():
    """Return (line, width, start) for every test pulse, with a clear before each."""
    events = WIN_EVENTS + [("up", width) for width in WIN_SWEEP]
    return [(line, width, 20e-9 + index * 20e-9) for index, (line, width) in enumerate(events)]


def win_deck(folder):
    vdd = melbench.corner()["vdd"]
    schedule = win_schedule()
    up = pulse_points([(start, width) for line, width, start in schedule if line == "up"], vdd)
    dn = pulse_points([(start, width) for line, width, start in schedule if line == "dn"], vdd)
    clr = pulse_points([(start - 10e-9, 2e-9) for _, _, start in schedule], vdd)
    stop = schedule[-1][2] + 15e-9
    text = deck_head(folder, "phase window")
    text += "Vdd vdd 0 {vdd}\nVss vss 0 0\n"
    for node, points in (("up", up), ("dn", dn), ("clr", clr)):
        text += f"V{node} {node}_src 0 {pwl(points)}\n" + buffered(node, f"{node}_src", node)
    text += "Xwin up dn clr phase_wide vdd vss lock_win\n"
    text += f".tran 5p {stop:.6g}\n.control\noption method=trap\noption minbreak=1e-13\nrun\n"
    text += "wrdata win.dat v(phase_wide) v(up) v(dn) v(clr)\n.endc\n.end\n"
    return text


def win_figures(table, vdd):
    time, flag = table["time"], table["phase_wide"]
    results = []
    for line, width, start in win_schedule():
        before = window_mean(time, flag, start - 6e-9, start - 1e-9)
        after = window_mean(time, flag, start + width + 5e-9, start + width + 9e-9)
        if before > 0.1 * vdd:
            raise MeasureError(f"phase_wide not cleared before the {line} pulse at {start:g} s")
        results.append((line, width, after > 0.5 * vdd))
    return results


def lpf_settle_deck(folder):
    vdd = melbench.corner()["vdd"]
    text = deck_head(folder, "filter park settling")
    text += "Vdd vdd 0 {vdd}\nVss vss 0 0\n"
    text += f"Vpark park_src 0 pulse(0 {vdd} 10n 50p 50p 1 2)\n" + buffered("park", "park_src", "park")
    text += "Xlpf vcp vctrl park vdd vss lpf\n"
    text += ".ic v(vcp)=0 v(vctrl)=0 v(xlpf.vc1)=0\n"
    text += f".tran 100p 2.01u uic\n.control\noption method=trap\noption minbreak=1e-13\nrun\n"
    text += "wrdata settle.dat v(vctrl) v(vcp) v(xlpf.vc1)\n.endc\n.end\n"
    return text


def lpf_ac_deck(folder):
    text = deck_head(folder, "filter transimpedance and released divider current")
    text += "Vdd vdd 0 {vdd}\nVss vss 0 0\nVpark park 0 0\n"
    text += "Iin 0 vcp dc 0 ac 1\nRdc vcp hold_mid 1e12\nVmid hold_mid 0 {vdd/2}\n"
    text += "Xlpf vcp vctrl park vdd vss lpf\n"
    text += ".control\nop\nprint i(Vdd)\n"
    text += "ac dec 20 10k 100Meg\nwrdata ac.dat vr(vctrl) vi(vctrl) vr(vcp) vi(vcp)\n.endc\n.end\n"
    return text


# row bench: oscillator gain, then the detector, pump and filter around the oscillator model

ROW_N = 25
ROW_BAND = 8
ROW_SWING = 0.15
OSC_STEP = 6e-12

# Start the oscillator from its operating point, with en already high and a kick of about 0.1 pC on
# gp. Started through en it oscillated only after about 85 ns at ss and then crept for another
# 150 ns. From the operating point the frequency moves by less than 0.06 MHz in 10 ns after 60 ns,
# but the current into vctrl, which the control input fit takes as its DC level, decays from
# 0.5 uA with about 35 ns, so the step comes at 120 ns.
OSC_KICK = 1e-3
OSC_START = 120e-9
OSC_MEASURE = 5e-9
OSC_CYCLES = 12
OSC_QUIET = 10e-9
OSC_TRIES = 2

# The control input reaches the varactors through about 6 kohm and 1 pF and then settles with a
# tail of about 20 ns, so the high level is read 80 to 90 ns after the step. Read 10 to 20 ns after
# it, the gain came out 23 to 34% low at tt, ss and ff; read 60 to 70 ns after it, 1% low at ss.
OSC_DWELL = 90e-9

# The tank runs at 6 ps (over 50 points a cycle) only from a short lead before the two low-level
# windows to the step and before the high-level window, and at up to 100 ps elsewhere.
OSC_COARSE_STEP = 100e-12
OSC_FINE_LEAD = 2e-9
STEP_LIMIT = melbench.ROOT / "build/model/step_limit.osdi"

# Two windows before the vctrl step must agree within 1% of the step's frequency change, else the
# start window is made 1.5 times longer.
OSC_SETTLE = 0.01

ROW_FIRST_EDGE = 2e-9
ROW_FB_DELAY = 25e-12

# The reference comes from a 50 ohm source with 100 ps edges, as into the macro's ref_in
ROW_SOURCE_OHMS = 50
ROW_SOURCE_EDGE = 100e-12

# Release the pump before the first reference edge, so that the loop works from the first cycle
ROW_RELEASE = 1e-9

# Solve the loop's operating point with KLU, then with KLU stepping the sources in 100 fixed steps,
# then with the sparse solver. Every ff sample needs source stepping. The default adaptive stepping
# fails with KLU only for ff sample 7, and 100 fixed steps fail samples 1, 3, 4, 5 and 6 instead.
ROW_SOLVERS = (("KLU", "klu"), ("KLU with 100 source steps", "klu srcsteps=100"), ("sparse", ""))

ROW_OP_FAILED = "source stepping failed"
ROW_PROBES = ("v(refb)", "v(fb)", "v(vctrl)", "v(tune)")
ROW_COLUMNS = ["ref", "fb", "vctrl", "tune"]

# From its preset the loop moves the phase error by up to about 19 ps (ss sample 3). Where it moves
# by 15 ps or less, the last 8 of 20 reference edges read within about 0.4 ps of its lock point.
# The figures are read there, or over the last 8 of 40 or then 80 edges while the two halves of the
# window still differ by more than the former bound of 0.2 ps a cycle. The same run goes on, so
# the first edges are not simulated twice. A loop that locks 40 ps or more from its preset needs
# the 80.
ROW_CYCLES = 8
ROW_EDGES = (20, 40, 80)
ROW_DRIFT = 0.8e-12
ROW_QUIET = 6e-9
ROW_MAX_STEP = 500e-12

ROW_SHARPNESS = 80
ROW_GRID = (-90e-12, -60e-12, -30e-12, 30e-12, 60e-12)

# A locked cycle moves about 1 fC of net charge, so the Newton tolerance on vcp must stay well
# under that on C2. At the default reltol of 1e-3 (0.9 mV) the static error read 6 to 13 ps
# away from its converged value; 1e-4 reads within 0.3 ps of 3e-5.
ROW_RELTOL = 1e-4


def row_osc_deck(folder, vdd, step_limit, start=OSC_START):
    """Oscillator with bias and buffer, kicked from its operating point, at the gain points about mid-rail."""
    middle = vdd / 2
    low, high = middle - ROW_SWING, middle + ROW_SWING
    switch = start
    stop = switch + OSC_DWELL
    bits = [(ROW_BAND >> bit) & 1 for bit in range(4)]
    text = melbench.preamble(folder, f"oscillator gain, band {ROW_BAND}")
    text += f"Vdd vdd 0 {vdd}\nVss vss 0 0\n"
    text += f"Ven en_src 0 {vdd}\n" + buffered("en", "en_src", "en")
    text += "Xbias en itail icp vdd vss bias\n"
    text += "Xicp icp icp vss vss sky130_fd_pr__nfet_01v8 W=30 L=1 nf=1\n"
    text += f"Vc vctrl_src 0 pwl(0 {low} {switch:g} {low} {switch + 1e-9:g} {high})\n"
    text += "Rc vctrl_src vctrl 1k\nCc vctrl vss 2p\n"
    text += "".join(f"Vb{bit} b{bit}_src 0 {value * vdd:g}\nRb{bit} b{bit}_src b{bit} 1k\n"
                    for bit, value in enumerate(bits))
    text += "Vpin vctrl vctrl_pin 0\n"
    text += "Xv gp gn vctrl_pin b0 b1 b2 b3 itail vdd vss vco\n"
    text += "Xbuf gp gn clk_out clkd vdd vss cml2cmos\n"
    text += "Cout clk_out vss 150f\n"
    text += "Cdiv clkd vss 25f\n"
    text += f"Ikick vss gp pulse(0 {OSC_KICK:g} 0 10p 10p 80p 1)\n"

    # Take the smaller bound of two step limits, one fine over each window
    text += "Nstep_low vss step_low\nNstep_high vss step_high\n"
    text += (f".model step_low step_limit coarse={OSC_COARSE_STEP:g} fine={OSC_STEP:g}"
             f" fine_from={switch - 2 * OSC_MEASURE - OSC_FINE_LEAD:.6g} fine_to={switch:.6g}\n")
    text += (f".model step_high step_limit coarse={OSC_COARSE_STEP:g} fine={OSC_STEP:g}"
             f" fine_from={stop - OSC_MEASURE - OSC_FINE_LEAD:.6g} fine_to={stop:.6g}\n")
    text += f".option method=trap klu\n.tran {OSC_STEP:g} {stop:.6g} 0 {OSC_COARSE_STEP:g}\n"
    text += f".control\npre_osdi {step_limit}\nsave v(gp) v(gn) v(vctrl) i(Vpin)\nrun\n"
    text += "set numdgt=15\nwrdata osc.dat v(gp)-v(gn)\n"
    text += "wrdata pin.dat v(vctrl) i(Vpin)\n.endc\n.end\n"
    windows = [(switch - OSC_MEASURE, switch), (stop - OSC_MEASURE, stop)]
    return text, (low, high), windows


def row_osc_figures(table, levels, windows):
    """Return the two frequencies and the gain between them."""
    freqs = []
    for start, stop in windows:
        inside = (table["time"] >= start) & (table["time"] <= stop)
        freqs.append(frequency(table["time"][inside], table["vd"][inside], 0.0, minimum_cycles=OSC_CYCLES))
    gain = (freqs[1] - freqs[0]) / (levels[1] - levels[0])
    if gain <= 0:
        raise MeasureError(f"oscillator gain {gain / 1e6:.1f} MHz/V is not positive")
    return freqs, gain


def row_osc_creep(table, windows):
    """Return the low-level frequency change between the window before the first and the first."""
    start, stop = windows[0]
    before = (table["time"] >= 2 * start - stop) & (table["time"] <= start)
    inside = (table["time"] >= start) & (table["time"] <= stop)
    if np.count_nonzero(before) < 2:
        raise MeasureError("no record before the low-level window")
    early = frequency(table["time"][before], table["vd"][before], 0.0, minimum_cycles=OSC_CYCLES)
    late = frequency(table["time"][inside], table["vd"][inside], 0.0, minimum_cycles=OSC_CYCLES)
    return late - early


def row_osc(folder, vdd, step_limit):
    """Run the gain deck, lengthening the start window while the low-level frequency still creeps."""
    start = OSC_START
    for attempt in range(1, OSC_TRIES + 1):
        text, levels, windows = row_osc_deck(folder, vdd, step_limit, start)
        melbench.run(text, folder, "row-osc")
        table = melbench.read_table(folder / "osc.dat", ["vd"])
        freqs, gain = row_osc_figures(table, levels, windows)
        creep = row_osc_creep(table, windows)
        pin = melbench.read_table(folder / "pin.dat", ["vctrl", "current"])
        control = control_input_fit(pin["time"], pin["vctrl"], pin["current"], windows[0][1],
                                     OSC_DWELL - 1e-9, OSC_QUIET)
        print(f"low-level frequency moves {creep / 1e6:+.3f} MHz over the last {OSC_MEASURE * 1e9:g} ns "
              f"before the step", flush=True)
        if abs(creep) <= OSC_SETTLE * (freqs[1] - freqs[0]):
            return freqs, gain, creep, control
        if attempt < OSC_TRIES:
            start *= 1.5
            print(f"oscillator not settled, start window made {start * 1e9:.0f} ns", flush=True)
    raise MeasureError(f"oscillator frequency still creeps by {creep / 1e6:.3f} MHz {start * 1e9:.0f} ns after the start")


def row_window(edges):
    """Return the measurement window over the last reference edges of a run, and the run's stop time.

    The window opens and closes between edges, where the detector and pump are idle.
    """
    end = ROW_FIRST_EDGE + (edges - 1) / FREF + ROW_QUIET
    return (end - ROW_CYCLES / FREF, end), end + 0.5e-9


def row_loop_deck(folder, vdd, gain, control, osdi, stop, options=""):
    """PFD, pump, window and filter on transistors around the oscillator model, locked at mid-rail.

    refb and fb are driven and loaded as in melclk_analog.
    """
    middle = vdd / 2
    period = 1 / FREF
    text = deck_head(folder, "detector, pump and filter around the oscillator model")
    text += f"Vdd vdd 0 {vdd}\nVss vss 0 0\n"
    text += f"Ven en_src 0 {vdd}\n" + buffered("en", "en_src", "en")
    text += "Xbias en itail icp vdd vss bias\n"
    text += "Xtail itail itail vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=1\n"
    edge = ROW_SOURCE_EDGE
    text += (f"Vref ref_src 0 pulse(0 {vdd} {ROW_FIRST_EDGE - edge / 2:g} {edge:g} {edge:g} "
             f"{period / 2 - edge:.6g} {period:.6g})\nRref ref_src ref_in {ROW_SOURCE_OHMS}\n")
    # Start the feedback edge 25 ps late. Started aligned, the first cycles swung to about -15 ps and
    # the error was still moving 0.27 us later.
    text += "Noscillator tune div phase vss oscillator\n"
    text += (f".model oscillator vco f0={ROW_N * FREF:.9e} v0={middle:.6f} k1={gain:.6e} n={ROW_N}"
             f" phase0={-(ROW_FIRST_EDGE + ROW_FB_DELAY) * FREF:.6f} vhigh={vdd} sharpness={ROW_SHARPNESS}\n")
    text += melbench.detector_inputs(melbench.netlist(folder).read_text(), "div")

    # Add breakpoints just ahead of each reference edge, where the locked feedback edge falls.
    # The model's divider output is sampled only at time points, so a coarse step there would move
    # the buffered feedback edge by several picoseconds from one step limit to the next.
    corners = [ROW_FIRST_EDGE + cycle * period + offset
               for cycle in range(int(stop * FREF)) for offset in ROW_GRID]
    text += "Vgrid grid 0 pwl(" + " ".join(f"{moment:.6e} {index % 2}" for index, moment in enumerate(corners)) + ")\n"
    text += "Rgrid grid 0 1k\n"
    text += f"Vhold hold_src 0 pwl(0 {vdd} {ROW_RELEASE:g} {vdd} {ROW_RELEASE + 50e-12:g} 0)\n"
    text += buffered("hold", "hold_src", "hold")
    text += f"Vstatic low 0 0\nVhigh high 0 {vdd}\n"
    text += "Rclr low clr 1k\nRpark low park 1k\nRsel0 low sel0 1k\nRsel1 high sel1 1k\n"
    text += "Xpfd refb fb up upb dn dnb vdd vss pfd\n"
    text += "Xwin up dn clr phase_wide vdd vss lock_win\n"
    text += "Xcp up upb dn dnb vcp hold sel0 sel1 icp vdd vss cp\n"
    text += "Xlpf vcp vctrl park vdd vss lpf\n"

    # Load vctrl with the oscillator's control input as measured, and tune from its capacitor node
    capacitance, tau = control[:2]
    text += f"Rtune vctrl tune {tau / capacitance:.6g}\nCtune tune vss {capacitance:.6g}\n"
    text += f".ic v(vcp)={middle} v(xlpf.vc1)={middle} v(vctrl)={middle} v(tune)={middle}\n"
    # Leave bypass off here: it saves a tenth of the run but moves the reference tone on vctrl by about 2 dB
    text += f".option method=trap {options} reltol={ROW_RELTOL:g}\n.tran 10p {stop:g} 0 {ROW_MAX_STEP:g}\n"
    text += f".control\npre_osdi {osdi}\n.endc\n.end\n"
    return text


def row_loop(folder, vdd, gain, control, osdi):
    """Run the loop to its first window, and resume it to the next while the phase error still moves."""
    runs = [row_window(edges) for edges in ROW_EDGES]
    (window, stop), later = runs[0], runs[1:]

    # The deck's operating point is marginal, and ngspice goes on from an unsolved state instead of
    # the preset when it fails, so that run is ended and the next solver runs. A stop after the
    # operating point would find the failure as well, but moves the time steps of the whole run.
    for name, options in ROW_SOLVERS:
        session = melbench.Session(row_loop_deck(folder, vdd, gain, control, osdi, runs[-1][1], options),
                                   folder, "row-loop")
        # Keep only the probed vectors, a tenth faster than keeping every node
        session.save(ROW_PROBES)
        print(f"simulating the detector, pump and filter locked at N = {ROW_N} to {stop * 1e6:g} us", flush=True)
        if session.run_until(stop, first=True, give_up=ROW_OP_FAILED):
            break
        print(f"the loop's operating point failed with the {name} solver", flush=True)
    else:
        raise MeasureError("the loop's operating point failed with every solver")

    try:
        figures = row_loop_figures(session.table("loop.dat", ROW_PROBES, ROW_COLUMNS), vdd, gain, window)
        for window, stop in later:
            if abs(figures["drift"]) <= ROW_DRIFT:
                break
            print(f"phase error still moves by {figures['drift'] * 1e12:.2f} ps, so the run goes on to "
                  f"{stop * 1e6:g} us", flush=True)
            session.run_until(stop)
            figures = row_loop_figures(session.table("loop.dat", ROW_PROBES, ROW_COLUMNS), vdd, gain, window)
    finally:
        session.close()
    return figures


def row_loop_figures(table, vdd, gain, window):
    half = vdd / 2
    start, stop = window
    ref = crossings(table["time"], table["ref"], half)
    fb = crossings(table["time"], table["fb"], half)
    ref = ref[(ref >= start) & (ref <= stop)]
    fb = fb[(fb >= start - 0.5 / FREF) & (fb <= stop + 0.5 / FREF)]
    middle = 0.5 * (start + stop)
    error = static_error(ref, fb)
    drift = static_error(ref[ref >= middle], fb) - static_error(ref[ref < middle], fb)
    amplitude = tone_amplitude(table["time"], table["vctrl"], FREF, start, stop)
    tune = tone_amplitude(table["time"], table["tune"], FREF, start, stop)
    rise_ref = rise_time(table["time"], table["ref"], vdd, start, stop)
    rise_fb = rise_time(table["time"], table["fb"], vdd, start, stop)
    return dict(error=error, drift=drift, amplitude=amplitude, tune=tune, spur=spur_dbc(gain, tune, FREF),
                vctrl=window_mean(table["time"], table["vctrl"], start, stop), cycles=ref.size,
                rise_ref=rise_ref, rise_fb=rise_fb)


def row_main():
    """One mismatch sample of the ref_spur and static_phase_error rows."""
    corner = melbench.corner()
    vdd = corner["vdd"]
    print(f"pfdcp row bench at {corner['name']}, seed {os.environ.get('SIGNOFF_SEED', 'none')}", flush=True)
    osdi = melbench.ROOT / "build/model/vco.osdi"
    if not osdi.exists():
        raise melbench.BenchError("no build/model/vco.osdi: run make models")
    if not STEP_LIMIT.exists():
        raise melbench.BenchError("no build/model/step_limit.osdi: run make models")
    folder = melbench.work_dir("pump/row")

    print(f"simulating the oscillator at band {ROW_BAND} about mid-rail", flush=True)
    freqs, gain, creep, control = row_osc(folder, vdd, STEP_LIMIT)
    osc_cpu = melbench.children_cpu()
    print(f"osc_creep_mhz = {creep / 1e6:.3f}")
    print(f"osc_low_ghz = {freqs[0] / 1e9:.4f}")
    print(f"osc_high_ghz = {freqs[1] / 1e9:.4f}")
    print(f"kvco_mhz_v = {gain / 1e6:.1f}")
    print(f"control_cap_pf = {control[0] * 1e12:.3f}")
    print(f"control_tau_ns = {control[1] * 1e9:.2f}")
    print(f"control_leak_ua = {control[2] * 1e6:.3f}", flush=True)

    figures = row_loop(folder, vdd, gain, control, osdi)
    print(f"lock_cycles = {figures['cycles']}")
    print(f"vctrl_lock_v = {figures['vctrl']:.4f}")
    print(f"static_error_signed_ps = {figures['error'] * 1e12:.3f}")
    print(f"static_error_ps = {abs(figures['error']) * 1e12:.3f}")
    print(f"static_drift_ps = {figures['drift'] * 1e12:.3f}")
    print(f"refb_rise_ps = {figures['rise_ref'] * 1e12:.1f}")
    print(f"fb_rise_ps = {figures['rise_fb'] * 1e12:.1f}")
    print(f"edge_gap_ps = {abs(figures['rise_ref'] - figures['rise_fb']) * 1e12:.2f}")
    print(f"vctrl_ripple_uv = {figures['amplitude'] * 1e6:.3f}")
    print(f"tune_ripple_uv = {figures['tune'] * 1e6:.3f}")
    print("spur from the reference tone behind the control input and the measured gain, narrowband FM")
    print(f"spur_dbc = {figures['spur']:.2f}")
    print(f"cpu_osc_s = {osc_cpu:.1f}")
    print(f"cpu_loop_s = {melbench.children_cpu() - osc_cpu:.1f}")
    print(f"cpu_s = {melbench.children_cpu():.1f}")
    failures = []
    if abs(figures["drift"]) > ROW_DRIFT:
        failures.append(f"phase error still moves by {figures['drift'] * 1e12:.2f} ps across the window")
    for failure in failures:
        print(f"FAIL: {failure}")
    return 1 if failures else 0


# runs

def run_deck(job):
    name, text = job
    folder = melbench.work_dir("pump") / name
    folder.mkdir(parents=True, exist_ok=True)
    return name, folder, melbench.run(text(folder), folder, name)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parts", nargs="*", default=["cp", "servo", "pfd", "win", "lpf"])
    args = parser.parse_args()
    if args.parts == ["row"]:
        return row_main()
    vdd = melbench.corner()["vdd"]
    print(f"corner = {melbench.corner()['name']}")

    jobs = []
    if "cp" in args.parts:
        jobs += [(f"cp-sel{sel}", lambda folder, sel=sel: cp_deck(folder, sel)) for sel in range(4)]
    if "servo" in args.parts:
        jobs.append(("servo", servo_deck))
    if "pfd" in args.parts:
        jobs += [(f"pfd-{offset:+d}ps", lambda folder, offset=offset: pfd_deck(folder, offset * 1e-12))
                 for offset in OFFSETS_PS]
    if "win" in args.parts:
        jobs.append(("win", win_deck))
    if "lpf" in args.parts:
        jobs += [("lpf-settle", lpf_settle_deck), ("lpf-ac", lpf_ac_deck)]

    # run the decks one at a time
    folders = {}
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        for name, folder, _ in pool.map(run_deck, jobs):
            print(f"ran {name}", flush=True)
            folders[name] = folder

    failures = []
    if "cp" in args.parts:
        failures += report_cp(folders, vdd)
    if "servo" in args.parts:
        failures += report_servo(folders)
    if "pfd" in args.parts:
        failures += report_pfd(folders, vdd)
    if "win" in args.parts:
        failures += report_win(folders, vdd)
    if "lpf" in args.parts:
        failures += report_lpf(folders, vdd)
    for failure in failures:
        print(f"FAIL: {failure}")
    return 1 if failures else 0


def report_cp(folders, vdd):
    failures = []
    mismatches, singles, leaks, offsets = [], [], [], []
    for sel in range(4):
        table = melbench.read_table(folders[f"cp-sel{sel}"] / "cp.dat", ["icp", "vdum", "trim"])
        rows = cp_figures(table, vdd)
        nominal = PUMP_UNITS[sel] * 25e-6
        for row in rows:
            tag = f"sel{sel}_vcp{int(round(row['vcp'] * 1000)):04d}"
            print(f"icp_up_ua_{tag} = {row['up'] * 1e6:.2f}")
            print(f"icp_dn_ua_{tag} = {row['down'] * 1e6:.2f}")
            print(f"mismatch_pct_{tag} = {row['mismatch']:.3f}")
            print(f"mismatch_single_pct_{tag} = {row['single']:.3f}")
            print(f"leak_hold_na_{tag} = {row['hold'] * 1e9:.3f}")
            print(f"leak_idle_na_{tag} = {row['idle'] * 1e9:.3f}")
            mismatches.append(row["mismatch"])
            singles.append(row["single"])
            leaks += [row["hold"], row["idle"]]
            offsets.append(row["offset"])
        middle = rows[len(rows) // 2]
        print(f"icp_up_ua_sel{sel} = {middle['up'] * 1e6:.2f}")
        print(f"icp_dn_ua_sel{sel} = {middle['down'] * 1e6:.2f}")
        error = (0.5 * (middle["up"] + middle["down"]) - nominal) / nominal * 100
        print(f"icp_error_pct_sel{sel} = {error:.2f}")
    mismatch = worst(mismatches)
    leak = worst(leaks)
    print(f"mismatch_pct = {mismatch:.3f}")
    print(f"mismatch_single_pct = {worst(singles):.3f}")
    print(f"leak_na = {leak * 1e9:.3f}")
    print(f"dummy_offset_mv = {worst(offsets) * 1e3:.2f}")
    if abs(mismatch) > 2.0:
        failures.append(f"pump mismatch {mismatch:.2f}% over 2%")
    if abs(leak) > 10e-9:
        failures.append(f"pump leakage {leak * 1e9:.2f} nA over 10 nA")
    return failures


def report_servo(folders):
    table = melbench.read_table(folders["servo"] / "servo.dat",
                                ["vcp", "source_a", "source_b", "sink_a", "sink_b"])
    figures = servo_figures(table)
    print(f"servo_source_ua = {figures['source'] * 1e6:.3f}")
    print(f"servo_idle_mismatch_pct = {figures['idle']:.3f}")
    print(f"servo_startup_ns = {figures['startup'] * 1e9:.1f}")
    print(f"servo_shift_pct = {figures['shift']:.4f}")
    failures = []
    if abs(figures["shift"]) >= 0.5:
        failures.append(f"one dn pulse moves the up current by {figures['shift']:.3f}%")
    if figures["startup"] > 0.25e-6:
        failures.append(f"replica servo takes {figures['startup'] * 1e9:.0f} ns from en")
    return failures


def report_pfd(folders, vdd):
    failures = []
    charges = []
    for offset in OFFSETS_PS:
        table = melbench.read_table(folders[f"pfd-{offset:+d}ps"] / "pfd.dat", PFD_COLUMNS)
        figures = pfd_figures(table, offset * 1e-12, vdd)
        charges.append(figures["charge"])
        print(f"charge_fc_{'m' if offset < 0 else 'p'}{abs(offset)}ps = {figures['charge'] * 1e15:.3f}")
        if offset == 0:
            zero = figures
    current = 200e-6
    gain = np.polyfit(np.array(OFFSETS_PS) * 1e-12, charges, 1)[0]
    deadzone_ok = deadzone_free(np.array(OFFSETS_PS) * 1e-12, charges, current)
    reset_delay = 0.5 * (zero["width_up"] + zero["width_dn"])
    print(f"reset_delay_ps = {reset_delay * 1e12:.1f}")
    print(f"skew_ps = {zero['skew'] * 1e12:.2f}")
    print(f"skew_fall_ps = {zero['skew_fall'] * 1e12:.2f}")
    print(f"skew_switch_ps = {zero['skew_switch'] * 1e12:.2f}")
    print(f"align_ps = {zero['align'] * 1e12:.2f}")
    print(f"pfd_delay_ps = {zero['delay'] * 1e12:.1f}")
    print(f"transfer_gain_ua = {gain * 1e6:.1f}")
    print(f"charge_zero_fc = {zero['charge'] * 1e15:.3f}")
    print(f"static_offset_ps = {-zero['charge'] / gain * 1e12:.2f}")
    print(f"deadzone_ok = {int(deadzone_ok)}")
    if not 100e-12 <= reset_delay <= 200e-12:
        failures.append(f"reset delay {reset_delay * 1e12:.1f} ps outside 100 to 200 ps")
    if abs(zero["skew"]) > 10e-12:
        failures.append("up/dn skew over 10 ps")
    if not deadzone_ok:
        failures.append("transfer has a dead zone")
    return failures


def report_win(folders, vdd):
    table = melbench.read_table(folders["win"] / "win.dat", ["phase_wide", "up", "dn", "clr"])
    results = win_figures(table, vdd)
    flags = {(line, width): flag for line, width, flag in results}
    print(f"win_short_flag = {int(flags[('up', 0.2e-9)])}")
    print(f"win_long_flag = {int(flags[('up', 1.5e-9)])}")
    print(f"win_short_flag_dn = {int(flags[('dn', 0.2e-9)])}")
    print(f"win_long_flag_dn = {int(flags[('dn', 1.5e-9)])}")
    flagged = [width for line, width, flag in results if flag and width in WIN_SWEEP]
    passed = [width for line, width, flag in results if not flag and width in WIN_SWEEP]
    if flagged and passed and max(passed) < min(flagged):
        print(f"win_threshold_ns = {0.5 * (max(passed) + min(flagged)) * 1e9:.2f}")
    failures = []
    if flags[("up", 0.2e-9)] or flags[("dn", 0.2e-9)]:
        failures.append("phase window flags a 200 ps pulse")
    if not (flags[("up", 1.5e-9)] and flags[("dn", 1.5e-9)]):
        failures.append("phase window misses a 1.5 ns pulse")
    return failures


def report_lpf(folders, vdd):
    failures = []
    table = melbench.read_table(folders["lpf-settle"] / "settle.dat", ["vctrl", "vcp", "vc1"])
    final = table["vctrl"][-1]
    settle = settle_time(table["time"], table["vctrl"], final, SETTLE_TOLERANCE, start=10e-9)
    settle_c1 = settle_time(table["time"], table["vc1"], table["vc1"][-1], SETTLE_TOLERANCE, start=10e-9)
    print(f"park_settle_ns = {settle * 1e9:.1f}")
    print(f"park_settle_c1_ns = {settle_c1 * 1e9:.1f}")
    print(f"park_mid_error_mv = {(final - vdd / 2) * 1e3:.2f}")
    if settle > 0.5e-6:
        failures.append(f"park settling {settle * 1e9:.0f} ns over 500 ns")

    folder = folders["lpf-ac"]
    log = (folder / "lpf-ac.log").read_text()
    supply = [line for line in log.splitlines() if line.strip().lower().startswith("i(vdd)")]
    if not supply:
        raise melbench.BenchError("lpf-ac: supply current not printed")
    released = abs(float(supply[0].split("=")[1]))
    print(f"park_released_current_na = {released * 1e9:.3f}")
    data = np.loadtxt(folder / "ac.dat", ndmin=2)
    if data.shape[1] != 8:
        raise melbench.BenchError("lpf-ac: unexpected ac.dat layout")
    frequency = data[:, 0]
    z_vctrl = data[:, 1] + 1j * data[:, 3]
    z_vcp = data[:, 5] + 1j * data[:, 7]
    hand_vcp, hand_vctrl = filter_impedance(frequency, **FILTER)
    for point in (100e3, 1e6, 1.7e6, 10e6):
        index = int(np.argmin(abs(frequency - point)))
        tag = f"{point / 1e6:g}mhz".replace(".", "p")
        sim, hand = abs(z_vctrl[index]), abs(hand_vctrl[index])
        print(f"z_vctrl_kohm_{tag} = {sim / 1e3:.3f}")
        print(f"z_vctrl_hand_kohm_{tag} = {hand / 1e3:.3f}")
        print(f"z_vctrl_error_pct_{tag} = {(sim - hand) / hand * 100:.2f}")
        print(f"z_vctrl_phase_deg_{tag} = {np.degrees(np.angle(z_vctrl[index])):.1f}")
        print(f"z_vctrl_phase_hand_deg_{tag} = {np.degrees(np.angle(hand_vctrl[index])):.1f}")
    errors = np.abs(np.abs(z_vctrl) - np.abs(hand_vctrl)) / np.abs(hand_vctrl) * 100
    print(f"z_vctrl_worst_error_pct = {errors.max():.2f}")
    errors_vcp = np.abs(np.abs(z_vcp) - np.abs(hand_vcp)) / np.abs(hand_vcp) * 100
    print(f"z_vcp_worst_error_pct = {errors_vcp.max():.2f}")
    if released > 10e-9:
        failures.append(f"released park divider draws {released * 1e9:.1f} nA")
    return failures


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (melbench.BenchError, MeasureError) as error:
        print(f"FAIL: {error}")
        sys.exit(2)
