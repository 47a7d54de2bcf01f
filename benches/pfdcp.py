"""Detector, pump, window and filter benches."""
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import melbench  # noqa: E402
from measure import MeasureError, crossings  # noqa: E402

PARALLEL = 2
FREF = 125e6
VCP_STEPS = (0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5)
OFFSETS_PS = (-200, -100, -50, -20, -10, -5, -2, 0, 2, 5, 10, 20, 50, 100, 200)
FILTER = dict(r1=11e3, c1=45e-12, c2=1.1e-12, r3=5e3, c3=1e-12)
SETTLE_TOLERANCE = 5e-3

# pump bench schedule within each vcp step, spaced for the dummy node to recover
CP_STEP = 1.6e-6
CP_UP = 0.40e-6
CP_DOWN = 0.70e-6
CP_BOTH = 1.00e-6
CP_HOLD = 1.30e-6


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


# decks

def deck_head(folder, title):
    return (f"* {title}\n.include {melbench.header(folder)}\n.include {melbench.netlist(folder)}\n"
            f".include {melbench.STDCELLS}\n")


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


def cp_deck(folder, sel):
    """Pump current at each vcp step: up pulse, dn pulse, hold with both asserted, idle."""
    vdd = melbench.corner()["vdd"]
    step = CP_STEP
    up_pulses, dn_pulses, hold_pulses, vcp_points = [], [], [], []
    for index, vcp in enumerate(VCP_STEPS):
        base = index * step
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
    stop = len(VCP_STEPS) * step
    text = deck_head(folder, f"pump currents, sel {sel}")
    text += f"Vdd vdd 0 {{vdd}}\nVss vss 0 0\nIref vdd icp 25u\n"
    text += f"Vcp vcp 0 {pwl(vcp_points)}\n"
    for node, points in (("up", up), ("upb", complement(up, vdd)), ("dn", dn), ("dnb", complement(dn, vdd)),
                         ("hold", hold)):
        text += f"V{node} {node}_src 0 {pwl(points)}\n" + buffered(node, f"{node}_src", node)
    text += f"Vs0 sel0 0 {vdd * (sel & 1)}\nVs1 sel1 0 {vdd * (sel >> 1)}\n"
    text += "Xcp up upb dn dnb vcp hold sel0 sel1 icp vdd vss cp\n"
    text += f".tran 200p {stop}\n.control\noption method=trap\noption minbreak=1e-13\nrun\n"
    text += "wrdata cp.dat i(Vcp) v(xcp.vdum) v(xcp.trim)\n.endc\n.end\n"
    return text


def cp_figures(table, sel):
    step = CP_STEP
    time, current = table["time"], table["icp"]
    rows = []
    for index, vcp in enumerate(VCP_STEPS):
        base = index * step
        up = window_mean(time, current, base + CP_UP + 1.0e-9, base + CP_UP + 2.8e-9)
        down = -window_mean(time, current, base + CP_DOWN + 1.0e-9, base + CP_DOWN + 2.8e-9)
        both = window_mean(time, current, base + CP_BOTH + 1.0e-9, base + CP_BOTH + 2.8e-9)
        hold = window_mean(time, current, base + CP_HOLD + 40e-9, base + CP_HOLD + 80e-9)
        idle = window_mean(time, current, base + CP_UP - 100e-9, base + CP_UP - 10e-9)
        offset = window_mean(time, table["vdum"], base + CP_UP - 100e-9, base + CP_UP - 10e-9) - vcp
        rows.append(dict(vcp=vcp, up=up, down=down, mismatch=100.0 * both / (0.5 * (up + down)),
                         single=mismatch_pct(up, down), hold=hold, idle=idle, offset=offset))
    return rows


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


# runs

def run_deck(job):
    name, text = job
    folder = melbench.work_dir(f"pfdcp-{name}")
    return name, folder, melbench.run(text(folder), folder, name)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parts", nargs="*", default=["cp", "pfd", "win", "lpf"])
    args = parser.parse_args()
    vdd = melbench.corner()["vdd"]
    print(f"corner = {melbench.corner()['name']}")

    jobs = []
    if "cp" in args.parts:
        jobs += [(f"cp-sel{sel}", lambda folder, sel=sel: cp_deck(folder, sel)) for sel in range(4)]
    if "pfd" in args.parts:
        jobs += [(f"pfd-{offset:+d}ps", lambda folder, offset=offset: pfd_deck(folder, offset * 1e-12))
                 for offset in OFFSETS_PS]
    if "win" in args.parts:
        jobs.append(("win", win_deck))
    if "lpf" in args.parts:
        jobs += [("lpf-settle", lpf_settle_deck), ("lpf-ac", lpf_ac_deck)]

    # run the decks, two at a time
    folders = {}
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        for name, folder, _ in pool.map(run_deck, jobs):
            print(f"ran {name}", flush=True)
            folders[name] = folder

    failures = []
    if "cp" in args.parts:
        failures += report_cp(folders)
    if "pfd" in args.parts:
        failures += report_pfd(folders, vdd)
    if "win" in args.parts:
        failures += report_win(folders, vdd)
    if "lpf" in args.parts:
        failures += report_lpf(folders, vdd)
    for failure in failures:
        print(f"FAIL: {failure}")
    return 1 if failures else 0


def report_cp(folders):
    failures = []
    mismatches, singles, leaks, offsets = [], [], [], []
    for sel in range(4):
        table = melbench.read_table(folders[f"cp-sel{sel}"] / "cp.dat", ["icp", "vdum", "trim"])
        rows = cp_figures(table, sel)
        nominal = (6 + sel) * 25e-6
        for row in rows:
            tag = f"sel{sel}_vcp{int(round(row['vcp'] * 10)):02d}"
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
        middle = rows[VCP_STEPS.index(0.9)]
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
