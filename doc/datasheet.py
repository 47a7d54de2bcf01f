#!/usr/bin/env python3
"""melclk datasheet generator"""
import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

CORNERS = ("tt", "ss", "ff")
UNITS = {"us": "µs", "deg": "°", "um2": "µm²"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class DatasheetError(RuntimeError):
    """An input that is missing, incomplete or cannot be read."""


# Source of each row, as the benches build them
EXTRACTED = "extracted bank, schematic cells"
# The clean-clone run whose model bench the phase noise plot was drawn from
PHASE_NOISE_RUN = "bb37652"
SOURCES = {
    "range_low": (EXTRACTED, "osc"),
    "range_high": (EXTRACTED, "osc"),
    "band_overlap": (EXTRACTED, "osc"),
    "band_overlap_tt": (EXTRACTED, "osc"),
    "common_mode": (EXTRACTED, "osc"),
    "lock_time": ("model, fitted to block runs on the extracted bank; eight oscillator phases at ss (N = 25) "
                  "and ff (N = 24)", "model"),
    "bandwidth": ("model, fitted to block runs on the extracted bank", "model"),
    "phase_margin": ("model, fitted to block runs on the extracted bank", "model"),
    "phase_margin_tt": ("model, fitted to block runs on the extracted bank", "model"),
    "jitter": ("estimate from simulated sensitivities and device noise, extracted bank", "model"),
    "jitter_stretch": ("estimate from simulated sensitivities and device noise, extracted bank", "model"),
    "ref_spur": (EXTRACTED + ", with a Verilog-A oscillator of the measured gain behind the measured "
                 "control input, refb and fb driven and loaded as in melclk_analog", "pfdcp"),
    "static_phase_error": (EXTRACTED + ", with a Verilog-A oscillator of the measured gain behind the "
                           "measured control input, refb and fb driven and loaded as in melclk_analog", "pfdcp"),
    "detector_edge_match": (EXTRACTED + ", refb and fb driven and loaded as in melclk_analog, the runs of "
                            "static_phase_error", "pfdcp"),
    "ripple_jitter": (EXTRACTED + ", open loop", "ripple"),
    "power": (EXTRACTED + ", ten-cycle run", "loop"),
    "lock_tt": ("settling run: behavioural oscillator and dividers fitted on the extracted bank, the last "
                "divider cell's output stage, the reference path and the rest schematic", "loop"),
    "lock": ("settling run: behavioural oscillator and dividers fitted on the extracted bank, the last "
             "divider cell's output stage, the reference path and the rest schematic", "loop"),
    "model_agreement": ("model against the ten-cycle run (" + EXTRACTED + ")", "loop"),
    "divider_count": (EXTRACTED + ", ten-cycle run", "loop"),
    "correction_sign": (EXTRACTED + ", ten-cycle run", "loop"),
    "logic_bench": ("RTL in Verilator around the logic bench's model", "logic"),
    "logic_reset": ("RTL in Icarus", "logic"),
    "logic_setup_slack": ("routed logic, OpenROAD flow", "flow"),
    "logic_hold_slack": ("routed logic, OpenROAD flow", "flow"),
    "logic_route": ("routed logic, OpenROAD flow", "flow"),
    "bank_dnl": ("extracted bank", "bank"),
}

# Netlist labels that values.csv may give each kind of source
NETLIST_LABELS = {"logic": {"configured"}, "flow": {"configured", "routed"}, "bank": {"layout"}}
CIRCUIT_LABELS = {"schematic", "extracted"}

# Ports of the IP
PORTS = [
    ("melclk_analog", "vdd, vss", "supply", "1.8 V ±5% and ground"),
    ("melclk_analog", "ref_in", "in", "125 MHz reference, through a buffer sized as the divider's output"),
    ("melclk_analog", "clk_out", "out", "3.0 or 3.125 GHz CMOS clock"),
    ("melclk_ctrl", "rst_n", "in", "asynchronous reset, active low, released through a synchroniser "
                                   "in each clock domain"),
    ("melclk_ctrl", "pclk", "in", "register clock, 20 to 300 MHz"),
    ("melclk_ctrl", "psel, penable, pwrite", "in", "APB3 control"),
    ("melclk_ctrl", "paddr[2:0]", "in", "register index"),
    ("melclk_ctrl", "pwdata[7:0]", "in", "write data"),
    ("melclk_ctrl", "prdata[7:0]", "out", "read data"),
    ("melclk_ctrl", "pready", "out", "always 1, so every access completes in its access phase"),
    ("melclk_ctrl", "pslverr", "out", "refused access (an index above 4, or a DIV write other than 24 or 25)"),
    ("melclk_ctrl", "lock", "out", "the loop is locked (clk_ctrl domain)"),
]

# Pins between melclk_ctrl and melclk_analog, connected by name
INTERNAL_PINS = [
    ("clk_ctrl", "analog to logic", "reference divided by two (62.5 MHz), the clock of the control logic"),
    ("fb_div2", "analog to logic", "feedback clock divided by two, counted by the band search"),
    ("phase_wide", "analog to logic", "set by an up or dn pulse longer than the lock window, held until win_clr"),
    ("b0 to b3", "logic to analog", "band code, 0 the lowest band"),
    ("p0 to p3", "logic to analog", "divider program, N = 16 + p (1000 for 24, 1001 for 25)"),
    ("hold", "logic to analog", "turns the pump off"),
    ("park", "logic to analog", "clamps the filter to mid-rail"),
    ("sel0, sel1", "logic to analog", "pump current, (7.72 + 0.5·sel0 + sel1) × 25 µA nominal"),
    ("en", "logic to analog", "enables the bias and so the oscillator"),
    ("win_clr", "logic to analog", "clears phase_wide"),
]

# Register fields, one row each
REGISTERS = [
    ("0x0", "CTRL", "0", "enable", "0", "read, write", "starts the sequencer; 0 stops the loop and holds it parked"),
    ("0x0", "CTRL", "1", "band_override", "0", "read, write",
     "locks in the BAND register's band with no search"),
    ("0x0", "CTRL", "2", "auto_recal", "1", "read, write",
     "on loss of lock, search again (1) or acquire again in the same band (0)"),
    ("0x0", "CTRL", "3", "restart", "0", "write, self-clearing", "starts calibration again"),
    ("0x1", "DIV", "4:0", "N", "24", "read, write",
     "24 or 25; any other value answers pslverr and changes nothing; a write starts calibration"),
    ("0x2", "BAND", "3:0", "band", "0", "write override band, read active band",
     "a change while band_override is set starts calibration"),
    ("0x3", "PUMP", "1:0", "icp_sel", "2", "read, write", "pump setting 0 to 3 (setting 2 is 218 µA nominal)"),
    ("0x4", "STATUS", "0", "lock", "0", "read", "the loop is locked"),
    ("0x4", "STATUS", "1", "loss_of_lock", "0", "read, write 1 to clear", "lock was lost since the last clear"),
    ("0x4", "STATUS", "2", "cal_done", "0", "read", "the band search has finished, or the override band is loaded"),
    ("0x4", "STATUS", "3", "cal_fail", "0", "read",
     "no band reaches the target, or acquisition timed out; the loop is parked"),
    ("0x4", "STATUS", "4", "ref_lost", "0", "read",
     "clk_ctrl has not moved for 32 pclk cycles (also before the first enable); clears when it runs again"),
    ("0x4", "STATUS", "5", "write_pending", "0", "read",
     "a written field has not yet been loaded into clk_ctrl and acknowledged back; keep pclk running until it "
     "reads 0"),
]

# Load of a written field into clk_ctrl, bounded in clk_ctrl and pclk cycles after the last write
PENDING_CTRL_CYCLES = 8
PENDING_PCLK_CYCLES = 7
CLK_CTRL_NS = 16.0
PCLK_MHZ = (20.0, 300.0)

# pclk of the logic bench's write_pending case
LOGIC_BENCH_PCLK_MHZ = 100.0

# Slips that the planted faults make
FAULTS = {
    "osc_varactor_coupling_swapped": "the oscillator core's S/D coupling capacitors drawn to swapped tank nodes",
    "model_filter_r1_half": "the filter's R1 drawn at half its length",
    "logic_lock_ignores_phase": "lock detection that ignores phase_wide",
    "bank_msb_unit_dummy": "one MSB unit of the bank marked a dummy in the layout script",
}

# Block budgets that the range-end account holds the oscillator to
FINE_RANGE_STEPS = 4.5
GAIN_SPREAD = 1.5
STARTUP_NS = 300.0

# Kit libraries of the logic flow's corners
FLOW_LIBRARIES = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
# The flow bench names the falling-edge counters' clock fb_div2_fall
FLOW_CLOCKS = {"clk_ctrl": "62.5 MHz", "pclk": "300 MHz", "fb_div2": "78.3 MHz",
               "fb_div2_fall": "78.3 MHz, falling edge"}

# Source and drain strip beside each gate, as the netlists' junction areas assume (um)
DIFFUSION = 0.29
MOS = re.compile(r"sky130_fd_pr__[np]fet_")
MIM_LOWER = "sky130_fd_pr__cap_mim_m3_1"
MIM_UPPER = "sky130_fd_pr__cap_mim_m3_2"
RESISTOR = re.compile(r"sky130_fd_pr__res_")


def fail(message):
    raise DatasheetError(message)


def need(path, what):
    """Return path when it exists, else fail naming what it should hold."""
    path = Path(path)
    if not path.exists():
        fail(f"{what} is missing: {path}")
    return path


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        fail(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        fail(f"{where}: '{text}' is not finite")
    return value


def unit_text(unit):
    return UNITS.get(unit, unit)


def read_values(path):
    """Return {row: [(where, text, value, unit, netlist)]} from a sign-off values.csv."""
    path = need(path, "the sign-off values (values.csv)")
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            fail(f"{path}: unexpected header {header}")
        for line, fields in enumerate(reader, start=2):
            if len(fields) != 5 or not fields[0] or not fields[1] or not fields[2].strip():
                fail(f"{path}:{line}: cannot read {','.join(fields)!r}")
            row, where, text, unit, netlist = fields
            value = number(text, f"{path}:{line}")
            rows.setdefault(row, []).append((where, text, value, unit, netlist))
    if not rows:
        fail(f"{path} holds no values")
    return rows


def read_rows(*configs):
    """Return every [[spec]] row of the configurations, in order, with whether it is the specification's."""
    rows = []
    for config, specification in configs:
        data = tomllib.loads(need(config, "a sign-off configuration").read_text())
        for spec in data.get("spec", []):
            rows.append(dict(spec, specification=specification))
    return rows


def read_pending(path):
    """Return {item: reason} from the pending list."""
    items = {}
    for line in need(path, "the pending list").read_text().splitlines():
        if line.strip():
            name, _, reason = line.strip().partition(" ")
            items[name] = reason.strip()
    return items


def read_figures(path, what):
    """Return {name: [values]} from the 'name = value' lines of a bench output."""
    path = need(path, what)
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match and match[1] != "corner":
            figures.setdefault(match[1], []).append(number(match[2], f"{path}: {line.strip()}"))
    return figures


def figure(figures, name, path):
    if name not in figures:
        fail(f"{path}: no line '{name} = ...'")
    return figures[name][-1]


def read_record(path):
    """Return the commit and the first line of a run record."""
    text = need(path, "the run record").read_text()
    first = text.splitlines()[0] if text else ""
    match = re.search(r"\bcommit ([0-9a-f]{7,40})\b", first)
    if not match:
        fail(f"{path}: its first line names no commit: {first!r}")
    return match[1], first


# Write-pending cases of the logic bench
PENDING_CASE = re.compile(r"^case (write_pending@\d+ at tt(?: from random state \d+)?): first write .*: write_pending "
                          r"read 1 after the writes and clears (\d+) ns after the DIV write, while \d+ clk_ctrl and "
                          r"\d+ pclk edges pass")
NO_REFERENCE = re.compile(r"^case (no_reference at tt(?: from random state \d+)?): STATUS (0x[0-9a-f]{2}) [0-9.]+ us "
                          r"after enable with no reference")
CASE_RESULT = re.compile(r"^case (.+): (\d+) failed of \d+ checks$")


def pending_bound(pclk_mhz):
    """Return the longest time (ns) from the last write until write_pending falls."""
    return PENDING_CTRL_CYCLES * CLK_CTRL_NS + PENDING_PCLK_CYCLES * 1e3 / pclk_mhz


def write_pending_record(path):
    """Return the shortest and longest clear time (ns) of the write_pending cases and STATUS with no reference."""
    path = need(path, "the logic bench record")
    cleared, failed, status = {}, {}, {}
    for line in path.read_text().splitlines():
        if match := PENDING_CASE.match(line):
            cleared[match[1]] = float(match[2])
        elif match := NO_REFERENCE.match(line):
            status[match[1]] = match[2]
        elif match := CASE_RESULT.match(line):
            failed[match[1]] = int(match[2])
        elif line.startswith(("case write_pending@", "case no_reference at tt")):
            fail(f"{path}: cannot read {line!r}")
    if not cleared:
        fail(f"{path}: no write_pending case that saw write_pending clear")
    if not status:
        fail(f"{path}: no no_reference case with its STATUS")
    for case in list(cleared) + list(status):
        if failed.get(case) != 0:
            fail(f"{path}: case {case} has no line '0 failed of ... checks'")
    bound = pending_bound(LOGIC_BENCH_PCLK_MHZ)
    if max(cleared.values()) > bound:
        fail(f"{path}: write_pending cleared {max(cleared.values()):g} ns after the write, beyond {bound:g} ns")
    if set(status.values()) != {"0x30"}:
        fail(f"{path}: STATUS with no reference reads {sorted(set(status.values()))}, not 0x30")
    return min(cleared.values()), max(cleared.values())


def shown(path):
    """Return a path as the document names it, relative to the project where it lies inside."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def recorded_in(path):
    """Return 'commit X', the commit that last changed a record, or say that it is not committed."""
    result = subprocess.run(["git", "-C", str(ROOT), "log", "-1", "--format=%h", "--", str(Path(path).resolve())],
                            capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"git cannot read the history of {path}: {result.stderr.strip()}")
    commit = result.stdout.strip()
    return f"commit {commit}" if commit else "a change not yet committed"


def git_commit(path):
    """Return the full commit that last changed a file, or None where git holds none."""
    result = subprocess.run(["git", "-C", str(ROOT), "log", "-1", "--format=%H", "--", str(Path(path).resolve())],
                            capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"git cannot read the history of {path}: {result.stderr.strip()}")
    return result.stdout.strip() or None


def changed_after(record, cells):
    """Return (cell, commit) for each cell schematic that was changed after the record was committed."""
    recorded = git_commit(record)
    if recorded is None:
        return []
    changed = []
    for cell in cells:
        commit = git_commit(ROOT / "xschem" / f"{cell}.sch")
        if commit is None:
            fail(f"git holds no history of xschem/{cell}.sch")
        ancestor = subprocess.run(["git", "-C", str(ROOT), "merge-base", "--is-ancestor", commit, recorded])
        if ancestor.returncode not in (0, 1):
            fail(f"git cannot compare {commit} with {recorded}")
        if ancestor.returncode == 1:
            changed.append((cell, commit[:7]))
    return changed


def format_number(value):
    return f"{value:.4g}"


# Rows at each corner
def corner_values(entries, corner):
    return [entry for entry in entries if entry[0].split()[0] == corner]


def judge(spec, entries):
    """Return (cell text, met) for one row's values at one corner."""
    values = [entry[2] for entry in entries]
    texts = {entry[2]: entry[1] for entry in entries}
    low, high = min(values), max(values)
    margins = []
    if "min" in spec:
        margins.append(low - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - high)
    margin = min(margins)
    if "min" in spec and "max" in spec:
        shown = texts[low] if low == high else f"{texts[low]} to {texts[high]}"
    else:
        shown = texts[low] if "min" in spec else texts[high]
    return f"{shown} ({format_number(margin)})", margin >= 0


def limit_text(spec):
    unit = unit_text(spec.get("unit", ""))
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def row_table(specs, values, pending, run_name):
    """Return the rows' table lines, the notes under it and whether every judged row is met."""
    lines = ["| Row | Limit | tt | ss | ff | Status | Source | Bench | Run |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    notes = []
    missed = []
    for spec in specs:
        name = spec["name"]
        if name not in SOURCES:
            fail(f"row {name} has no source in the datasheet script")
        source, bench = SOURCES[name]
        label = name if spec["specification"] else f"{name} (project row)"
        if spec.get("stretch"):
            label += " (stretch)"
        corners = spec.get("corners", list(CORNERS))
        entries = values.get(name)
        run = spec.get("run", run_name)
        if entries is None:
            item = f"melclk:spec:{name}"
            if item not in pending:
                fail(f"row {name} has no value in values.csv and is not open in the pending list")
            cells = ["not measured" if corner in corners else "" for corner in CORNERS]
            lines.append(f"| {label} | {limit_text(spec)} | " + " | ".join(cells)
                         + f" | open: {pending[item]} | {source} | `{bench}` | {run} |")
            continue
        for entry in entries:
            if entry[4] not in NETLIST_LABELS.get(bench, CIRCUIT_LABELS):
                fail(f"row {name} at {entry[0]}: netlist '{entry[4]}' does not fit its source ({source})")
        cells = []
        met = True
        for corner in CORNERS:
            at_corner = corner_values(entries, corner)
            if corner not in corners:
                if at_corner:
                    fail(f"row {name} has values at {corner}, where it is not judged")
                cells.append("not judged")
                continue
            if not at_corner:
                fail(f"row {name} has no value at {corner}")
            text, ok = judge(spec, at_corner)
            met = met and ok
            cells.append(text if ok else f"**{text}**")
        if len(corners) < len(CORNERS):
            reason = spec.get("reason", "its configuration says so")
            notes.append(f"{name} is judged at {', '.join(corners)} only, because {reason}.")
        status = "met" if met else ("not met (stretch, gates nothing)" if spec.get("stretch") else "**missed**")
        if not met and not spec.get("stretch"):
            missed.append(name)
        lines.append(f"| {label} | {limit_text(spec)} | " + " | ".join(cells)
                     + f" | {status} | {source} | `{bench}` | {run} |")
    return lines, notes, missed


# Band map
def band_map(path):
    """Return the levels (V) and {band: (f at each level in GHz)} of an osc bench output."""
    path = need(path, "the osc bench output")
    text = path.read_text()
    header = re.search(r"^osc bench at \S+: 16 bands, levels ([0-9., ]+) V$", text, re.M)
    if not header:
        fail(f"{path}: no line 'osc bench at ...: 16 bands, levels ... V'")
    levels = [number(part, str(path)) for part in header[1].split(",")]
    bands = {}
    for line in text.splitlines():
        if line.startswith("band ") and line.endswith("GHz") and ":" in line:
            head, _, tail = line.partition(":")
            parts = tail.split()[:-1]
            if len(parts) != len(levels):
                fail(f"{path}: cannot read {line!r}")
            bands[int(number(head.split()[1], str(path)))] = [number(part, f"{path}: {line}") for part in parts]
    if sorted(bands) != list(range(16)):
        fail(f"{path}: band lines for {sorted(bands)}, not 0 to 15")
    return levels, bands


# Loop dynamics from the model bench's printed parameters
LOCK_POINT = re.compile(r"^model: lock point N = (\d+), band (\d+), vctrl ([0-9.]+) V, gain ([0-9.]+) MHz/V$")
PUMP = re.compile(r"^model: pump setting (\d): up ([0-9.]+) uA, dn ([0-9.]+) uA$")
FILTER = re.compile(r"^model: filter r1 (\S+), c1 (\S+), c2 (\S+), r3 (\S+), c3 (\S+)$")
CONTROL = re.compile(r"^model: oscillator control input at band (\d+), ([0-9.]+) V: ([0-9.]+) pF behind "
                     r"([0-9.]+) ns, \S+ uA DC$")
POINT = re.compile(r"^model: N = (\d+), band (\d+), ([0-9.]+) MHz/V, setting (\d): ([0-9.]+) MHz, ([0-9.]+) deg$")


def model_parameters(path):
    """Return the lock points, pump settings, filter, control inputs and printed dynamics of a model run."""
    path = need(path, "the model bench output")
    points, pumps, controls, printed = [], {}, [], []
    elements = None
    for line in path.read_text().splitlines():
        if match := LOCK_POINT.match(line):
            points.append(dict(n=int(match[1]), band=int(match[2]), vctrl=float(match[3]),
                               gain=float(match[4]) * 1e6))
        elif match := PUMP.match(line):
            pumps[int(match[1])] = (float(match[2]) * 1e-6, float(match[3]) * 1e-6)
        elif match := FILTER.match(line):
            elements = dict(zip(("r1", "c1", "c2", "r3", "c3"), (number(part, str(path)) for part in match.groups())))
        elif match := CONTROL.match(line):
            controls.append((float(match[2]), float(match[3]) * 1e-12, float(match[4]) * 1e-9))
        elif match := POINT.match(line):
            printed.append(dict(n=int(match[1]), band=int(match[2]), setting=int(match[4]),
                                bandwidth=float(match[5]) * 1e6, margin=float(match[6])))
    for what, found in (("lock point", points), ("pump setting", pumps), ("control input", controls),
                        ("bandwidth line", printed)):
        if not found:
            fail(f"{path}: no {what} lines")
    if elements is None:
        fail(f"{path}: no filter line")
    if sorted(pumps) != [0, 1, 2, 3]:
        fail(f"{path}: pump settings {sorted(pumps)}, not 0 to 3")
    return points, pumps, elements, sorted(controls), printed


def closed_loop(values):
    """Return the unity-gain frequency, phase margin, -3 dB frequency and peaking (dB) of one lock point."""
    from scipy import optimize
    from model import linear, loop

    settings = loop.settings(values)
    response = linear.linear_response(values)

    def gain_db(logf):
        openloop = linear.open_loop(settings, np.exp(logf))
        return 20 * np.log10(np.abs(openloop / (1 + openloop)))

    grid = np.linspace(np.log(1e3), np.log(values["fref"] / 2), 4000)
    curve = gain_db(grid)
    top = int(np.argmax(curve))
    best = optimize.minimize_scalar(lambda logf: -gain_db(logf), bounds=(grid[max(top - 1, 0)], grid[top + 1]),
                                    method="bounded")
    peaking = max(float(-best.fun), 0.0)
    above = np.nonzero(curve[top:] < -10 * np.log10(2))[0]
    if not above.size:
        fail("the closed loop does not fall 3 dB below the reference's half frequency")
    cross = top + int(above[0])
    corner = float(np.exp(optimize.brentq(lambda logf: gain_db(logf) + 10 * np.log10(2), grid[cross - 1],
                                          grid[cross])))
    return response.bandwidth, response.phase_margin, corner, peaking


def loop_dynamics(path):
    """Return every lock point and setting with its recomputed open- and closed-loop figures."""
    points, pumps, elements, controls, printed = model_parameters(path)
    levels = [level for level, _, _ in controls]
    results = []
    for point in points:
        cap = float(np.interp(point["vctrl"], levels, [cap for _, cap, _ in controls]))
        tau = float(np.interp(point["vctrl"], levels, [tau for _, _, tau in controls]))
        for setting, (up, dn) in sorted(pumps.items()):
            values = dict(fref=125e6, n=point["n"], tuning=(point["gain"],), icp_up=up, icp_dn=dn, **elements,
                          control_cap=cap, control_tau=tau)
            unity, margin, corner, peaking = closed_loop(values)
            results.append(dict(point, setting=setting, unity=unity, margin=margin, corner=corner, peaking=peaking))

    # Check the recomputation against the bench's own figures
    if len(printed) != len(results):
        fail(f"{path}: {len(printed)} bandwidth lines for {len(results)} lock points and settings")
    for mine, theirs in zip(results, printed):
        same = (mine["n"], mine["band"], mine["setting"]) == (theirs["n"], theirs["band"], theirs["setting"])
        apart = abs(mine["unity"] / theirs["bandwidth"] - 1) > 0.01 or abs(mine["margin"] - theirs["margin"]) > 0.5
        if not same or apart:
            fail(f"{path}: N = {theirs['n']}, band {theirs['band']}, setting {theirs['setting']} recomputes to "
                 f"{mine['unity'] / 1e6:.3f} MHz, {mine['margin']:.1f} deg against the printed "
                 f"{theirs['bandwidth'] / 1e6:.3f} MHz, {theirs['margin']:.1f} deg")
    return results


# Range ends of make crossings
END = re.compile(r"^(\w+_(?:cold|hot)_[lh]v) \((.+)\)$")


def range_ends(runs):
    """Return each range end of runs/crossings-ranges.txt with its figures and misses."""
    path = need(runs / "crossings-ranges.txt", "the range-end summary")
    ends = {}
    current = None
    for line in path.read_text().splitlines():
        if match := END.match(line):
            current = ends.setdefault(match[1], dict(conditions=match[2], lines={}))
        elif current is not None and line.startswith("  ") and ":" in line:
            current["lines"][line.split()[0].rstrip(":")] = line.strip()
    if len(ends) != 8:
        fail(f"{path}: {len(ends)} range ends, not 8")
    for end, entry in ends.items():
        lines = entry["lines"]
        for block in ("osc", "divider", "model"):
            if block not in lines:
                fail(f"{path}: {end} has no {block} line")
        osc = read_figures(runs / f"crossings-osc-{end}.txt", f"the osc record of {end}")
        record = runs / f"crossings-osc-{end}.txt"
        entry["osc"] = {name: figure(osc, name, record) for name in
                        ("fmin_ghz", "fmax_ghz", "band_overlap", "fine_steps", "kvco_ratio", "startup_low_ns",
                         "startup_high_ns")}
        divider = re.findall(r"(fmax_n2[45]_ghz) ([0-9.]+) GHz (pass|miss|fail) \(([-+0-9.]+)%\)", lines["divider"])
        if len(divider) != 2:
            fail(f"{path}: cannot read the divider line of {end}: {lines['divider']!r}")
        entry["divider"] = divider
        model = re.search(r"over (\d+) lock points and settings: bandwidth lowest ([0-9.]+) MHz (\w+), highest "
                          r"([0-9.]+) MHz (\w+), phase margin lowest ([0-9.]+) deg (\w+)", lines["model"])
        if not model:
            fail(f"{path}: cannot read the model line of {end}: {lines['model']!r}")
        entry["model"] = model.groups()
        misses = []
        figures = entry["osc"]
        if figures["fine_steps"] < FINE_RANGE_STEPS:
            misses.append(f"fine range {figures['fine_steps']:.2f} band steps (budget {FINE_RANGE_STEPS:g})")
        if figures["kvco_ratio"] > GAIN_SPREAD:
            misses.append(f"gain spread {figures['kvco_ratio']:.3f}:1 (budget {GAIN_SPREAD:g}:1)")
        for band, name in ((0, "startup_low_ns"), (15, "startup_high_ns")):
            if figures[name] > STARTUP_NS:
                misses.append(f"start-up of band {band} {figures[name]:.1f} ns (budget {STARTUP_NS / 1e3:g} µs)")
        misses += [f"divider {name} {value} GHz ({margin}%)" for name, value, verdict, margin in divider
                   if verdict != "pass"]
        if {model[3], model[5], model[7]} != {"pass"}:
            misses.append(f"model bandwidth {model[2]} to {model[4]} MHz, margin {model[6]} deg")
        entry["misses"] = misses
    return ends


def passive_misses(runs):
    """Return (block figure, crossing, text) for every miss in the table of runs/crossings-summary.txt."""
    path = need(runs / "crossings-summary.txt", "the crossings summary")
    header = None
    misses = []
    for line in path.read_text().splitlines():
        if not line.startswith("|") or line.startswith("| ---"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if header is None:
            header = cells
            continue
        if len(cells) != len(header):
            fail(f"{path}: cannot read {line!r}")
        misses += [(cells[0], header[index], cell) for index, cell in enumerate(cells) if cell.startswith("miss")]
    if header is None:
        fail(f"{path}: no table")
    return misses


# Block benches run by hand outside CI, with the cell schematics that each simulates
BLOCK_CELLS = {
    "bias": ("bias",),
    "buffer": ("cml2cmos",),
    "lockwin": ("lock_win",),
    "pfdcp-block": ("cp", "lpf", "bias"),
    "divider": ("div23_tspc", "div23", "div2_tspc", "cml2cmos"),
    "osc": ("vco_core", "vco_bank", "bias", "cml2cmos"),
}

# Crossings of make crossings-passives, where the bias and buffer benches ran
PASSIVE_CROSSINGS = ("ss_cold_hv", "ff_hot_lv", "ss_rc_low", "ff_rc_high")
SWING = re.compile(r"^(?:small|nominal|large) swing ([0-9.]+) V(?: at [0-9.]+ V)?: duty ([0-9.]+),")
WINDOW_FLAGS = {"win_short_flag": 0, "win_long_flag": 1, "win_short_flag_dn": 0, "win_long_flag_dn": 1}


def block_record(runs, bench, corner):
    """Return the path and figures of one block bench record."""
    path = Path(runs) / f"{bench}-{corner}.txt"
    figures = read_figures(path, f"the {bench} bench record at {corner}")
    first = (path.read_text().splitlines() or [""])[0]
    if not re.search(rf"\b{corner}\b", first):
        fail(f"{path}: its first line does not name {corner}: {first!r}")
    return path, figures


def record_text(runs, bench, corners, netlist="schematic"):
    """Return how the source column names a bench's records, their commits and the cells changed since."""
    paths = [Path(runs) / f"{bench}-{corner}.txt" for corner in corners]
    named = shown(paths[0])
    if len(paths) > 3:
        named = named.replace(f"-{corners[0]}.txt", "-<end>.txt")
    elif len(paths) > 1:
        named = named.replace(f"-{corners[0]}.txt", "-{" + ",".join(corners) + "}.txt")
    groups = {}
    for corner, path in zip(corners, paths):
        text = need(path, f"the {bench} bench record at {corner}").read_text()
        match = re.search(r"\bcommit ([0-9a-f]{7,40})\b", text.splitlines()[0] if text else "")
        when = (f"run of commit {match[1]}, " if match else "") + "recorded in " + recorded_in(path)
        changes = changed_after(path, BLOCK_CELLS[bench.removeprefix("crossings-")])
        if changes:
            when += ", before " + " and ".join(f"{cell} changed in {commit}" for cell, commit in changes)
        groups.setdefault(when, []).append(corner)
    parts = [when if len(groups) == 1 else f"{', '.join(at)} {when}" for when, at in groups.items()]
    return f"{netlist}, block bench outside CI, `{named}`, " + "; ".join(parts)


def bias_figures(runs):
    """Return Icp·R1 at each corner of the bias records (V)."""
    records = {corner: block_record(runs, "bias", corner) for corner in CORNERS}
    return {corner: figure(printed, "icp_r1_v", path) for corner, (path, printed) in records.items()}


def buffer_figures(runs):
    """Return the buffer's worse rise and fall supply sensitivity (ps/V) and duty range at each corner."""
    figures = {}
    for corner in CORNERS:
        path, printed = block_record(runs, "buffer", corner)
        duties = {}
        for line in path.read_text().splitlines():
            if match := SWING.match(line):
                duties.setdefault(float(match[1]), []).append(number(match[2], f"{path}: {line}"))
        if not {0.5, 2.4} <= set(duties):
            fail(f"{path}: no duty line at 0.5 V and at 2.4 V of input (found {sorted(duties)})")
        every = [duty for values in duties.values() for duty in values]
        figures[corner] = dict(rise=figure(printed, "delay_sens_ps_v", path),
                               fall=figure(printed, "delay_sens_fall_ps_v", path),
                               duty=(min(every), max(every)), swings=(min(duties), max(duties)))
    return figures


def lock_window_figures(runs):
    """Return the lock window threshold (ns) at each corner, checking that short pulses pass and long ones flag."""
    figures = {}
    for corner in CORNERS:
        path, printed = block_record(runs, "lockwin", corner)
        for name, expected in WINDOW_FLAGS.items():
            if figure(printed, name, path) != expected:
                fail(f"{path}: {name} is {figure(printed, name, path):g}, not {expected}")
        figures[corner] = figure(printed, "win_threshold_ns", path)
    return figures


def pump_figures(runs):
    """Return the pump's match, servo shift and servo settling at each corner of the pfdcp block records."""
    names = {"match": "mismatch_pct", "shift": "servo_shift_pct", "settle": "servo_startup_ns"}
    figures = {}
    for corner in CORNERS:
        path, printed = block_record(runs, "pfdcp-block", corner)
        figures[corner] = {key: figure(printed, name, path) for key, name in names.items()}
    return figures


def crossing_conditions(runs, end):
    """Return the process, temperature, supply and passives of a crossing, from its osc record's first line."""
    path = Path(runs) / f"crossings-osc-{end}.txt"
    first = (need(path, f"the osc record of {end}").read_text().splitlines() or [""])[0]
    match = re.search(rf"\(crossing {end}: ([^)]+?), coil [0-9.]+\)", first)
    if not match:
        fail(f"{path}: its first line gives no conditions: {first!r}")
    process, supply, temperature, *passives = match[1].split(", ")
    return ", ".join([process, temperature, supply] + passives)


def block_powers(runs, ends):
    """Return {block: {corner or end: mW}} from the block records that print a power figure."""
    names = {"bias": "power_mw", "buffer": "buf_power_mw", "divider": "div_power_mw", "osc": "power_mw"}
    corners = {"bias": CORNERS, "buffer": CORNERS, "divider": ("tt", "ss")}
    powers = {}
    for block, name in names.items():
        entry = powers.setdefault(block, {})
        for corner in corners.get(block, ()):
            path, printed = block_record(runs, block, corner)
            entry[corner] = figure(printed, name, path)
        for end in PASSIVE_CROSSINGS if block in ("bias", "buffer") else ends:
            path = Path(runs) / f"crossings-{block}-{end}.txt"
            entry[end] = figure(read_figures(path, f"the {block} record at {end}"), name, path)
    return powers


def control_inputs(path):
    """Return (band, vctrl in V, capacitance in pF, time constant in ns) of each control input line of a model run."""
    path = need(path, "the model bench output")
    points = [(int(match[1]), float(match[2]), float(match[3]), float(match[4]))
              for match in map(CONTROL.match, path.read_text().splitlines()) if match]
    if len(points) != 2:
        fail(f"{path}: {len(points)} oscillator control input lines, not 2")
    return sorted(points, key=lambda point: point[1])


PUSH_ROW = re.compile(r"^U4: .*?\s([-+][0-9.]+)\s+([-+][0-9.]+)\s+([-+][0-9.]+)\s+([-+][0-9.]+)\s")
PUSH_SS = re.compile(r"^\s+at ss, band (\d+)\s+([-+][0-9.]+)\s+([-+][0-9.]+)\s+([-+][0-9.]+)\s+([-+][0-9.]+)\s*$")
PUSH_FF = re.compile(r"^U4 at ff, band (\d+) \(\S+\): core ([-+][0-9.]+), bank ([-+][0-9.]+), bias ([-+][0-9.]+), "
                     r"sum ([-+][0-9.]+) MHz/V\.$")
PUSH_TT = re.compile(r"Band (\d+) at mid-rail at tt, band \d+ at ss\.")


def pushing_figures(runs):
    """Return {corner: (band, core, bank, bias, sum)} in MHz/V for the kept attempt of the pushing record."""
    path = need(Path(runs) / "pushing-attempts.txt", "the supply pushing record")
    lines = path.read_text().splitlines()
    if not any(line.startswith("U4 landed in xschem/vco_core.sch") for line in lines):
        fail(f"{path}: no line saying that attempt U4 landed")
    figures = {}
    for index, line in enumerate(lines):
        if match := PUSH_ROW.match(line):
            band = next((found for found in map(PUSH_TT.search, lines[:index]) if found), None)
            if band is None:
                fail(f"{path}: no line naming the band at tt")
            figures["tt"] = (int(band[1]),) + tuple(float(part) for part in match.groups())
            follow = next((found for found in map(PUSH_SS.match, lines[index + 1:index + 8]) if found), None)
            if follow is None:
                fail(f"{path}: no 'at ss, band' row under attempt U4")
            figures["ss"] = (int(follow[1]),) + tuple(float(part) for part in follow.groups()[1:])
        elif match := PUSH_FF.match(line):
            figures["ff"] = (int(match[1]),) + tuple(float(part) for part in match.groups()[1:])
    if sorted(figures) != sorted(CORNERS):
        fail(f"{path}: pushing of attempt U4 at {sorted(figures)}, not at tt, ss and ff")
    return {corner: figures[corner] for corner in CORNERS}


# Area
def spice_lines(path):
    """Return the lines of a SPICE file with continuations joined."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parameters(tokens):
    return {key.lower(): value for key, _, value in (token.partition("=") for token in tokens if "=" in token)}


def device_area(path):
    """Return the device areas (um2) of a leaf cell netlist: active, resistor, lower and upper MIM."""
    areas = dict(active=0.0, resistor=0.0, lower=0.0, upper=0.0)
    found = False
    for line in spice_lines(need(path, "a leaf cell netlist")):
        if not line[:1] in "Xx":
            continue
        tokens = line.split()
        model = next((token for token in tokens if token.startswith("sky130_fd_pr__")), None)
        if model is None:
            fail(f"{path}: {tokens[0]} is not a kit device")
        values = parameters(tokens)
        try:
            width, length = float(values["w"]), float(values["l"])
            count = float(values.get("m", 1)) * float(values.get("mult", 1)) * float(values.get("mf", 1))
            fingers = float(values.get("nf", 1))
        except (KeyError, ValueError):
            fail(f"{path}: cannot read the size of {tokens[0]}")
        if MOS.match(model):
            area = width / fingers * (fingers * length + (fingers + 1) * DIFFUSION)
            kind = "active"
        elif model == MIM_LOWER:
            area, kind = width * length, "lower"
        elif model == MIM_UPPER:
            area, kind = width * length, "upper"
        elif RESISTOR.match(model):
            area, kind = width * length, "resistor"
        else:
            fail(f"{path}: no area rule for {model}")
        areas[kind] += area * count
        found = True
    if not found:
        fail(f"{path}: no kit device")
    return areas


def cell_area(areas):
    # The upper MIM is placed on the lower one, as the filter's schematic draws C1
    return areas["active"] + areas["resistor"] + max(areas["lower"], areas["upper"])


def instances(path):
    """Return [(instance, subcircuit)] of the first subcircuit in a SPICE file."""
    found = []
    for line in spice_lines(need(path, "a netlist of the levels above the cells")):
        tokens = line.split()
        if tokens and tokens[0][:1] in "Xx":
            names = [token for token in tokens[1:] if "=" not in token]
            found.append((tokens[0], names[-1]))
    return found


def kit_cell_area(lef, name):
    text = need(lef, "the kit's standard cell LEF").read_text()
    match = re.search(rf"^MACRO {re.escape(name)}\s*$.*?^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", text, re.M | re.S)
    if not match:
        fail(f"{lef}: no SIZE for {name}")
    return float(match[1]) * float(match[2])


def flow_figures(path):
    """Return the routed control logic's areas, cell counts and each clock's worst slack at each corner
    from the flow bench's output."""
    figures = read_figures(path, "the flow bench output")
    slack = {}
    for corner in FLOW_LIBRARIES:
        for clock in FLOW_CLOCKS:
            for check in ("setup", "hold"):
                slack[corner, clock, check] = figure(figures, f"{corner}_{clock}_{check}_ns", path)
    return SimpleNamespace(area=figure(figures, "area_um2", path), cell_area=figure(figures, "cell_area_um2", path),
                           cells=int(figure(figures, "cells", path)), taps=int(figure(figures, "tap_cells", path)),
                           slack=slack, route=int(figure(figures, "route_violations", path)),
                           run_time=figure(figures, "cpu_s", path) if "cpu_s" in figures else None)


def read_faults(path):
    """Return the verdict and (fault, status, text) of each planted fault in a sign-off report."""
    report = json.loads(need(path, "the sign-off report").read_text())
    try:
        items = report["checks"]["faults"]["items"]
        verdict = report["verdict"]
    except (KeyError, TypeError):
        fail(f"{path}: no verdict or faults check")
    faults = []
    for item in items:
        if item.get("name") not in FAULTS:
            fail(f"{path}: fault {item.get('name')} has no description in the datasheet script")
        faults.append((item["name"], item.get("status", ""), item.get("text", "")))
    if not faults:
        fail(f"{path}: the faults check lists no fault")
    return verdict, faults


def bank_figures(source, run_name):
    """Return the bank's drawn area, its bank_dnl values and the run that made them.

    source is the bank sign-off folder of the same run (report.json, spec/values.csv) or a run record
    that holds the folder's figures line and a line per corner.
    """
    source = need(source, "the bank sign-off output")
    if source.is_dir():
        report = json.loads(need(source / "report.json", "the bank sign-off report").read_text())
        area = report.get("figures", {}).get("vco_bank.area_um2")
        if area is None:
            fail(f"{source}/report.json: no figure vco_bank.area_um2")
        values = read_values(source / "spec/values.csv").get("bank_dnl")
        if not values:
            fail(f"{source}/spec/values.csv: no bank_dnl row")
        return float(area), values, f"`signoff/bank.toml` in the {run_name}"
    text = source.read_text()
    match = re.search(r"vco_bank\.area_um2 = ([0-9.]+)", text)
    if not match:
        fail(f"{source}: no 'vco_bank.area_um2 = ...'")
    values = []
    for corner in CORNERS:
        found = re.search(rf"^bank {corner} \(extracted\):.*dnl_lsb = ([0-9.]+);", text, re.M)
        if not found:
            fail(f"{source}: no bank_dnl line at {corner}")
        values.append((corner, found[1], number(found[1], str(source)), "LSB", "extracted"))
    run = re.search(r"clean clone of (\w+)", text.splitlines()[0])
    return float(match[1]), values, f"`{shown(source)}`" + (
        f", run of {run[1]}" if run else "")


BLOCK_NAMES = {
    "div2_tspc@xrefdiv": "reference divider", "refbuf": "reference buffer", "bias": "bias", "vco_core": "oscillator core", "cml2cmos": "buffer",
    "div23_tspc": "divider, first 2/3 cell", "div23": "divider, 2/3 cells", "div2_tspc@xdiv": "divider, last /2",
    "pfd": "detector", "lock_win": "lock window", "cp": "pump", "lpf": "filter",
}


def areas(netlists, lef, bank_area, flow):
    """Return the area table's rows (block, cells, area in um2, source) and the bank schematic's estimate."""
    analog = instances(ROOT / "spice/melclk_analog.spice")
    children = {"vco": instances(ROOT / "spice/vco.spice"), "divider": instances(ROOT / "spice/divider.spice")}
    estimate = "device area estimate, schematic"
    blocks = {}

    def add(block, cell, area, source):
        entry = blocks.setdefault(block, dict(cells={}, area=0.0, source=source))
        entry["cells"][cell] = entry["cells"].get(cell, 0) + 1
        entry["area"] += area

    # Walk the top level and the two levels below it
    for instance, cell in analog:
        parts = children.get(cell, [(instance, cell)])
        for _, part in parts:
            if part == "coil":
                continue
            if part.startswith("sky130_fd_sc_hd__"):
                add("reference buffer", part, kit_cell_area(lef, part), "kit cell, LEF size")
            elif part == "vco_bank":
                add("band bank", part, bank_area[0], f"drawn, bank sign-off ({bank_area[1]})")
            else:
                name = BLOCK_NAMES.get(f"{part}@{instance}", BLOCK_NAMES.get(part))
                if name is None:
                    fail(f"no block name for {part} in {instance}")
                add(name, part, cell_area(device_area(Path(netlists) / f"{part}.spice")), estimate)
    rows = [(block, ", ".join(f"{count} × {cell}" if count > 1 else cell for cell, count in entry["cells"].items()),
             entry["area"], entry["source"]) for block, entry in blocks.items()]
    rows.append(("control logic", f"{flow.cells} standard cells ({flow.taps} of them taps), "
                 f"{flow.cell_area:.1f} µm² of cells", flow.area, flow.source))
    return rows, cell_area(device_area(Path(netlists) / "vco_bank.spice"))


# Document
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def gather(args):
    """Return every figure that the document needs, read from the run, the records and the netlists."""
    run = Path(args.run)
    spec = need(run / "spec", "the sign-off spec folder")
    runs = Path(args.runs)
    if args.record:
        commit, first = read_record(args.record)
        if args.commit and not commit.startswith(args.commit) and not args.commit.startswith(commit):
            fail(f"--commit {args.commit} differs from the record's commit {commit}")
        run_text = f"the sign-off run of commit {commit} (`{shown(args.record)}`: {first})"
    elif args.commit:
        commit = args.commit
        run_text = f"the sign-off run of commit {commit} in `{shown(run)}`, which has no run record"
    else:
        fail("give the run's commit (--commit) or its run record (--record)")
    run_name = f"run of {commit}"

    # Rows and their values
    print(f"datasheet: reading {spec / 'values.csv'}", flush=True)
    values = read_values(spec / "values.csv")
    specs = read_rows((ROOT / "signoff/melclk.limits.toml", True), (ROOT / "signoff/melclk.toml", False))
    known = {entry["name"] for entry in specs}
    strays = sorted(set(values) - known)
    if strays:
        fail(f"values.csv holds rows that no configuration defines: {strays}")
    bank_area, bank_values, bank_source = bank_figures(args.bank, run_name)
    bank_specs = read_rows((ROOT / "signoff/bank.limits.toml", False))
    for entry in bank_specs:
        entry["run"] = bank_source
    values["bank_dnl"] = bank_values
    pending = read_pending(ROOT / "signoff/pending")
    verdict, faults = read_faults(run / "report.json")
    faults = [("melclk",) + fault for fault in faults]
    bank_verdict = None
    if Path(args.bank).is_dir():
        bank_verdict, bank_faults = read_faults(Path(args.bank) / "report.json")
        faults += [("bank",) + fault for fault in bank_faults]
    rows, notes, missed = row_table(specs + bank_specs, values, pending, run_name)

    # Bench outputs
    print("datasheet: reading the osc, model and loop bench outputs", flush=True)
    maps, osc = {}, {}
    for corner in CORNERS:
        log = spec / "osc" / corner / "command.log"
        maps[corner] = band_map(log)
        figures = read_figures(log, f"the osc bench output at {corner}")
        osc[corner] = {name: figure(figures, name, log) for name in
                       ("band_step_mhz", "fine_steps", "reach_down_steps", "reach_up_steps", "kvco_mhz_v",
                        "kvco_ratio", "startup_low_ns", "startup_high_ns", "swing_min_v", "power_mw")}
    loop_log = spec / "loop" / "tt" / "command.log"
    total_power = figure(read_figures(loop_log, "the loop bench output at tt"), "power_mw", loop_log)
    residual = {}
    for corner in CORNERS:
        log = spec / "loop" / corner / "command.log"
        residual[corner] = figure(read_figures(log, f"the loop bench output at {corner}"), "residual_error_ps", log)
    print("datasheet: recomputing the loop's closed-loop response with model/linear.py", flush=True)
    dynamics = {corner: loop_dynamics(spec / "model" / corner / "command.log") for corner in CORNERS}

    print("datasheet: reading the logic bench record", flush=True)
    pending_clear = write_pending_record(runs / "logic.txt")

    print("datasheet: reading the range-end records and the netlists", flush=True)
    ends = range_ends(runs)
    passives = passive_misses(runs)

    print("datasheet: reading the block bench records", flush=True)
    power_ends = list(ends) + [crossing for crossing in PASSIVE_CROSSINGS if crossing not in ends]
    blocks = SimpleNamespace(bias=bias_figures(runs), buffer=buffer_figures(runs), window=lock_window_figures(runs),
                             pump=pump_figures(runs), pushing=pushing_figures(runs),
                             control={corner: control_inputs(spec / "model" / corner / "command.log")
                                      for corner in CORNERS},
                             powers=block_powers(runs, power_ends), power_ends=power_ends,
                             conditions={end: ends[end]["conditions"].split(", res")[0] if end in ends
                                         else crossing_conditions(runs, end) for end in power_ends})
    if args.flow_stand_in:
        flow = flow_figures(args.flow_stand_in)
        flow.source = f"**STAND-IN: made-up test log `{args.flow_stand_in}`, not a flow run**"
    else:
        flow = flow_figures(spec / "flow" / "tt" / "command.log")
        flow.source = f"routed, OpenROAD flow, {run_name}"
    area_rows, schematic_bank = areas(args.netlists, args.lef, (bank_area, bank_source), flow)
    return SimpleNamespace(args=args, run_text=run_text, run_name=run_name, values=values, rows=rows, notes=notes,
                           missed=missed, bank_source=bank_source, bank_area=bank_area, residual=residual,
                           dynamics=dynamics, maps=maps, osc=osc, ends=ends, passives=passives, runs=runs,
                           schematic_bank=schematic_bank, area_rows=area_rows, total_power=total_power,
                           verdict=verdict, bank_verdict=bank_verdict, faults=faults, pending_clear=pending_clear,
                           blocks=blocks, flow=flow)


def opening_section(data):
    args, run_text = data.args, data.run_text
    yield "# melclk datasheet"
    yield (f"This file is generated by `doc/datasheet.py` (`make datasheet`) from {run_text}. "
           "To change it, change the script or its inputs and generate it again.")
    if args.flow_stand_in:
        yield (f"**Development build: the control logic's area and cell count come from a made-up test log "
               f"(`{args.flow_stand_in}`), not from a flow run. This is not a release datasheet.**")
    yield ("melclk is an integer-N charge-pump PLL for SKY130 that makes 3.000 or 3.125 GHz from a 125 MHz "
           "reference (N = 24 or 25). It runs from 1.8 V ±5% over -40 to 125 °C. The oscillator is a differential "
           "CMOS Colpitts with a 4-bit band bank of MIM capacitors and an nfet varactor, and the coil (a pi model "
           "with a Q of 10) stays outside the block. A CML-to-CMOS buffer drives clk_out and a divider chain of "
           "TSPC 2/3 cells. A tri-state detector drives a replica-biased pump into a third-order passive filter. "
           "The control logic (melclk_ctrl, SystemVerilog) runs on the reference divided by two, searches the band "
           "by counting the feedback clock, detects lock and loss of lock, and holds a small APB register block.")


def ports_section(data):
    yield "## Ports"
    yield ("You connect the ports below. melclk_ctrl and melclk_analog connect to each other by name through the "
           "pins in the second table.")
    yield table(["Block", "Port", "Direction", "Function"], PORTS)
    yield table(["Pin", "Direction", "Function"], INTERNAL_PINS)


def registers_section(data):
    yield "## Registers"
    yield ("The register port is APB3 on pclk with an 8-bit data bus and the register index in paddr[2:0], so a "
           f"status read completes without a reference. pclk must run between {PCLK_MHZ[0]:g} and "
           f"{PCLK_MHZ[1]:g} MHz. The block decodes each transfer and takes its read data in the setup phase, and "
           "it never inserts wait states. Unlisted bits read 0.")
    yield table(["Address", "Register", "Bits", "Field", "Reset", "Access", "Function"], REGISTERS)
    yield ("Written fields cross into clk_ctrl by a request and acknowledge handshake: pclk sends a snapshot of "
           "every field and holds it until clk_ctrl acknowledges, and a write that arrives meanwhile goes with the "
           "next transfer, so writes close together neither cancel nor mix. Every DIV write and every change of N "
           "starts calibration, also with auto_recal cleared, and a restart that arrives during a search starts it "
           "again.")
    fastest, slowest = data.pending_clear
    yield (f"The write_pending bit reads 1 in every read after a write and falls within {PENDING_CTRL_CYCLES} "
           f"clk_ctrl and {PENDING_PCLK_CYCLES} pclk cycles of the last write, however many writes came before "
           f"it. That is {pending_bound(PCLK_MHZ[0]):.0f} ns at {PCLK_MHZ[0]:g} MHz pclk and "
           f"{pending_bound(PCLK_MHZ[1]):.0f} ns at {PCLK_MHZ[1]:g} MHz. In the logic bench it fell {fastest:g} to "
           f"{slowest:g} ns after the DIV write at {LOGIC_BENCH_PCLK_MHZ:g} MHz pclk (`runs/logic.txt`, recorded "
           f"in {recorded_in(data.runs / 'logic.txt')}, RTL in Verilator). The load needs edges of both clocks, so "
           "write_pending stays set while pclk or the reference is stopped.")


def bring_up_section(data):
    values = data.values
    yield "## Bringing it up"
    lock_worst = max(entry[2] for entry in values["lock_time"])
    steps = [
        "Hold rst_n low until vdd is up and pclk runs, then release it. Reset is asynchronous, and its release is "
        "synchronised in each clock domain. The register block leaves reset two pclk edges after rst_n rises, so "
        "the setup phase of the first transfer must be sampled at the third pclk edge or later. After reset en is "
        "low and the loop is held and parked. STATUS reads ref_lost until ref_in runs.",
        "Write PUMP if you want a pump setting other than 2, and DIV with 24 (3.000 GHz) or 25 (3.125 GHz).",
        "Write CTRL with enable set (0x05 keeps auto_recal). The sequencer waits 1 µs for the bias and the "
        "oscillator, runs the band search with vctrl parked at mid-rail, then acquires and confirms lock. Lock "
        "needs the running count error within ±1 and no phase_wide for 256 reference cycles. Poll STATUS until "
        f"lock and cal_done read 1. In the model, lock came at most {lock_worst:g} µs after the enable write at "
        "every corner (lock_time row).",
        "Keep pclk running after your last write until write_pending reads 0. Without a reference it stays set "
        "until ref_in runs, so poll it together with ref_lost. With no reference, STATUS reads 0x30 (ref_lost and "
        "write_pending) after the enable write.",
        "If cal_fail reads 1, no band reached the target or the acquisition timed out, and the loop is parked. "
        "Write CTRL with restart set to try again.",
        "To skip the search, write BAND with the band, then CTRL with band_override and enable set. The loop "
        "acquires in that band, and cal_done is set at once. A change of the override band starts acquisition "
        "again.",
    ]
    yield "\n".join(f"{index}. {step}" for index, step in enumerate(steps, start=1))
    yield ("If the reference stops at lock, the detector holds dn, so vctrl falls below the pump window within "
           "about 20 ns and clk_out slows by about 5%. A watchdog on fb_div2 drops lock, sets loss_of_lock and "
           "parks the loop after 32 fb_div2 cycles without clk_ctrl, about 0.55 µs after the reference stops. From "
           "then on clk_out runs at the band's mid-rail frequency, and the search runs again when the reference "
           "returns (logic bench, `runs/logic.txt`, model).")


def results_section(data):
    run_text, bank_source, residual = data.run_text, data.bank_source, data.residual
    rows, notes, missed = data.rows, data.notes, data.missed
    yield "## Results at each corner"
    corners = tomllib.loads((ROOT / "signoff/melclk.limits.toml").read_text())["corner"]
    described = ", ".join(f"{entry['name']} ({entry['process']}, {entry['vdd']:g} V, {entry['temp']:g} °C"
                          + (f", resistors and capacitors {entry['res']}" if "res" in entry else "") + ")"
                          for entry in corners)
    yield (f"The corners are {described}. Every figure in the table comes from {run_text}, except the "
           f"bank_dnl row, which comes from {bank_source}. Each cell gives the worst value at that corner over "
           "every lock point, setting, start or mismatch sample that the bench reports, with the margin to the "
           "limit in brackets in the row's unit (the bandwidth row gives its range and the smaller margin of its "
           "two ends). A figure in bold misses its limit.")
    yield (f"\"{EXTRACTED}\" means that the band bank is simulated from its Magic extraction and every other cell "
           "from its xschem schematic with junction areas and estimated wire loads. The sign-off tool's own table "
           "labels these rows \"schematic\", because it names the netlist of the cells. \"Model\" means the "
           "behavioural loop in ngspice fitted to block runs at that corner.")
    yield "\n".join(rows)
    yield "\n".join([f"- {note}" for note in notes] + ([f"- Missed: {', '.join(missed)}."] if missed else []))
    spread = {corner: f"{value:g}" for corner, value in residual.items()}
    yield (f"The `loop` bench's figures move between machines. In this run its residual_error_ps reads "
           f"{spread['tt']}, {spread['ss']} and {spread['ff']} ps at tt, ss and ff. The same cells and bench code "
           "gave 16.05 ps at tt in the recorded run of b0b6892 (`runs/ci-b0b6892.txt`) and 21.29 ps on another "
           "machine, repeated exactly there, because rounding differences between hosts are amplified by the "
           "adaptive time step (design review, TR-16). Expect the lock figures to move by about 5 ps between "
           "machines.")


def faults_section(data):
    yield "## Planted faults"
    opening = (f"`signoff run signoff/melclk.toml` ended SIGNOFF {data.verdict} in the {data.run_name}"
               + (", with the open rows of the results table." if data.verdict != "PASS" else "."))
    if data.bank_verdict:
        opening += f" `signoff run signoff/bank.toml` ended SIGNOFF {data.bank_verdict}."
    yield (opening + " The faults check of each configuration applies each planted fault, a slip that a designer "
           "could make, to a copy of the project and runs the bench or check that should catch it:")
    yield table(["Fault", "Configuration", "Slip", "Result"],
                [(f"`{name}`", f"`signoff/{config}.toml`", FAULTS[name], f"{status}, {text}")
                 for config, name, status, text in data.faults])


def loop_bandwidth_section(data):
    dynamics = data.dynamics
    yield "## Loop bandwidth"
    yield ("The bandwidth row uses the open loop's unity-gain frequency. Beside it the table gives the closed "
           "loop's -3 dB frequency and its jitter-transfer peaking, the largest gain from reference phase to output "
           "phase. `doc/datasheet.py` computes all three with the project's linear loop model (`model/linear.py`) "
           "from the parameters that the `model` bench printed in this run at each lock point and pump setting (the "
           "gain, the pump's up and dn currents, the filter and the oscillator's control input), and it checks that "
           "the unity-gain frequency and phase margin agree with the bench's own figures within 1% and 0.5°. "
           "Source: model.")
    def span(key, scale, digits):
        return (f"{min(entry[key] for entry in results) / scale:.{digits}f} to "
                f"{max(entry[key] for entry in results) / scale:.{digits}f}")

    dyn_rows = []
    for corner in CORNERS:
        results = dynamics[corner]
        for label, entry in (("lowest bandwidth", min(results, key=lambda result: result["unity"])),
                             ("highest bandwidth", max(results, key=lambda result: result["unity"])),
                             ("highest peaking", max(results, key=lambda result: result["peaking"]))):
            dyn_rows.append((corner, label, f"N = {entry['n']}, band {entry['band']}, setting {entry['setting']}, "
                             f"{entry['gain'] / 1e6:.1f} MHz/V", f"{entry['unity'] / 1e6:.3f}",
                             f"{entry['margin']:.1f}", f"{entry['corner'] / 1e6:.3f}", f"{entry['peaking']:.2f}"))
        dyn_rows.append((corner, f"all {len(results)}", "every lock point and setting", span("unity", 1e6, 3),
                         span("margin", 1, 1), span("corner", 1e6, 3), span("peaking", 1, 2)))
    yield table(["Corner", "Point", "Lock point", "Unity gain (MHz)", "Phase margin (°)", "-3 dB (MHz)",
                  "Peaking (dB)"], dyn_rows)


def band_map_section(data):
    maps, osc, run_name = data.maps, data.osc, data.run_name
    yield "## Band map"
    yield (f"The `osc` bench measures every band at the bottom, middle and top of the pump window ({EXTRACTED}, "
           f"{run_name}). The same maps are recorded as `runs/osc-*.txt`.")
    header = ["Band"] + [f"{corner} at {level:g} V (GHz)" for corner in CORNERS for level in maps[corner][0]]
    band_rows = [[str(band)] + [f"{value:.4f}" for corner in CORNERS for value in maps[corner][1][band]]
                 for band in range(16)]
    yield table(header, band_rows)
    osc_rows = [
        ("Band step at mid-rail (MHz)", "band_step_mhz", "{:.1f}"),
        ("Fine range (band steps)", "fine_steps", "{:.2f}"),
        ("Reach below mid-rail (band steps)", "reach_down_steps", "{:.2f}"),
        ("Reach above mid-rail (band steps)", "reach_up_steps", "{:.2f}"),
        ("Gain at mid-rail (MHz/V)", "kvco_mhz_v", "{:.1f}"),
        ("Gain spread over the middle 75% of the window", "kvco_ratio", "{:.3f}:1"),
        ("Start-up of band 0 (ns)", "startup_low_ns", "{:.1f}"),
        ("Start-up of band 15 (ns)", "startup_high_ns", "{:.1f}"),
        ("Smallest swing (V)", "swing_min_v", "{:.3f}"),
    ]
    yield table(["Figure"] + list(CORNERS), [[label] + [pattern.format(osc[corner][key]) for corner in CORNERS]
                                              for label, key, pattern in osc_rows])


def block_figures_section(data):
    blocks, runs, run_name = data.blocks, data.runs, data.run_name
    yield "## Block figures"
    yield ("Most of the figures below come from block benches that were run by hand outside CI, each on its cell's "
           "xschem schematic. The source of each row names its records and the commit that last changed them. "
           "Where a cell's schematic changed after that commit, the source names the change, and the figure belongs "
           "to the cell as it was before. The oscillator's control input comes from the `model` bench of this run.")
    bias, buffer, pump, window = blocks.bias, blocks.buffer, blocks.pump, blocks.window
    swings = buffer["tt"]["swings"]
    rows = [
        ["Icp·R1, against tt at ss and ff", f"{bias['tt']:.4f} V"]
        + [f"{(bias[corner] / bias['tt'] - 1) * 100:+.1f}%" for corner in CORNERS[1:]]
        + [record_text(runs, "bias", CORNERS)],
        ["Buffer delay supply sensitivity, rise and fall, the worse of 0.5 V and 1.4 V of input (ps/V)"]
        + [f"{buffer[corner]['rise']:.1f}, {buffer[corner]['fall']:.1f}" for corner in CORNERS]
        + [record_text(runs, "buffer", CORNERS)],
        [f"Buffer duty over {swings[0]:g} to {swings[1]:g} V of input and the supply 50 mV either side"]
        + [f"{buffer[corner]['duty'][0]:.3f} to {buffer[corner]['duty'][1]:.3f}" for corner in CORNERS]
        + [record_text(runs, "buffer", CORNERS)],
        ["Pump up and dn match with both on, worst over 0.3 V to vdd - 0.3 V and the four settings (%)"]
        + [f"{pump[corner]['match']:.2f}" for corner in CORNERS] + [record_text(runs, "pfdcp-block", CORNERS)],
        ["Pump up current moved by one 0.5 ns dn pulse, largest over the 2 µs after it (%)"]
        + [f"{pump[corner]['shift']:.4f}" for corner in CORNERS] + [record_text(runs, "pfdcp-block", CORNERS)],
        ["Replica servo settled within 0.5% after en (ns)"]
        + [f"{pump[corner]['settle']:.1f}" for corner in CORNERS] + [record_text(runs, "pfdcp-block", CORNERS)],
        ["Lock window threshold, with 0.2 ns pulses ignored and 1.5 ns pulses flagged on up and dn (ns)"]
        + [f"{window[corner]:.2f}" for corner in CORNERS] + [record_text(runs, "lockwin", CORNERS)],
        ["Oscillator control input seen from vctrl, at the two levels that the `model` bench measures"]
        + [", ".join(f"{cap:.3f} pF behind {tau:.2f} ns at {level:.3f} V" for _, level, cap, tau in
                     blocks.control[corner]) + f" (band {blocks.control[corner][0][0]})" for corner in CORNERS]
        + [f"{EXTRACTED}, `model` bench, {run_name}"],
        ["Supply pushing at mid-rail, core, bank and bias together (MHz/V)"]
        + [f"{blocks.pushing[corner][4]:+.1f} (band {blocks.pushing[corner][0]})" for corner in CORNERS]
        + [f"schematic, hand runs outside CI, `{shown(runs / 'pushing-attempts.txt')}` (attempt U4, the one kept), "
           f"recorded in {recorded_in(runs / 'pushing-attempts.txt')}, on the cells before the bank was drawn and "
           "re-placed; not run again"],
    ]
    yield table(["Figure"] + list(CORNERS) + ["Source"], rows)
    shares = [f"{core:+.1f}, {bank:+.1f} and {bias:+.1f} MHz/V at {corner}"
              for corner, (_, core, bank, bias, _) in blocks.pushing.items()]
    yield f"The pushing splits into core, bank and bias as {', '.join(shares[:-1])}, and {shares[-1]}."


def range_ends_section(data):
    ends, passives, runs = data.ends, data.passives, data.runs
    yield "## Range ends"
    yield ("`make crossings` runs the `osc`, `divider` and `model` benches once at the eight ends of the temperature "
           "and supply ranges at ss and ff, each with the passives of its process corner, outside CI "
           f"(`runs/crossings-ranges.txt` and the records `runs/crossings-<block>-<end>.txt`, recorded in "
           f"{recorded_in(runs / 'crossings-ranges.txt')}, osc and divider {EXTRACTED}, model fitted to them). "
           "The oscillator is held to the block budgets of at least "
           f"{FINE_RANGE_STEPS:g} band steps of fine range, a gain spread within {GAIN_SPREAD:g}:1 and start-up "
           f"within {STARTUP_NS / 1e3:g} µs; the divider's first cell must divide right at 1.05 times the "
           "oscillator's top in both moduli. Its sweep ends at 1.5 times the top, so a margin of "
           f"+{(1.5 / 1.05 - 1) * 100:.1f}% means that the cell passed the whole sweep.")
    end_rows = []
    for end, entry in ends.items():
        figures = entry["osc"]
        model = entry["model"]
        divider = ", ".join(f"{margin}%" for _, _, _, margin in entry["divider"])
        end_rows.append((f"{end} ({entry['conditions'].split(', res')[0]})",
                         f"{figures['fmin_ghz']:.4f} to {figures['fmax_ghz']:.4f}", f"{figures['band_overlap']:.3f}",
                         f"{figures['fine_steps']:.2f}", f"{figures['kvco_ratio']:.3f}:1",
                         f"{figures['startup_low_ns']:.1f}, {figures['startup_high_ns']:.1f}", divider,
                         f"{model[1]} to {model[3]}, {model[5]}°",
                         "; ".join(entry["misses"]) if entry["misses"] else "none"))
    yield table(["End", "Range (GHz)", "Overlap", "Fine range (steps)", "Gain spread", "Start-up band 0, 15 (ns)",
                  "Divider margin by 24, 25", "Bandwidth (MHz), margin", "Misses"], end_rows)
    yield "The misses stand as `corner_crossings` and `gain_flatness` in the pending list."
    yield ("`make crossings-passives` runs every block bench at the crossings whose passives sit at the other end "
           "from the process corner. Its last round (`runs/crossings-summary.txt`, "
           f"recorded in {recorded_in(runs / 'crossings-summary.txt')}) ran on cells before this "
           "release's divider cell, with the bank's schematic, and was not run again. It missed:")
    yield "\n".join(f"- {block} at {crossing}: {text}" for block, crossing, text in passives)


def logic_timing_section(data):
    flow = data.flow
    yield "## Control logic timing"
    yield (f"The `flow` bench runs melclk_ctrl through the kit's stock OpenROAD flow on sky130hd and times the routed "
           f"block one corner at a time. The slow corner is the kit's {FLOW_LIBRARIES['slow']} library and the fast "
           f"corner {FLOW_LIBRARIES['fast']}, because the kit has no library at the specification's slow corner "
           "(1.71 V, 125 °C), and a 5% derate applies at both. Every clock is declared at its fastest, and the "
           "clocks are asynchronous to each other, with each crossing bounded to one period of the receiving clock. "
           f"The routed block has {flow.route} routing, DRC and antenna violations ({flow.source}).")
    rows = []
    for clock, rate in FLOW_CLOCKS.items():
        rows.append((f"{clock} ({rate})",) + tuple(f"{flow.slack[corner, clock, check]:+.3f}"
                                                   for corner in FLOW_LIBRARIES for check in ("setup", "hold")))
    yield table(["Clock", "Slow setup (ns)", "Slow hold (ns)", "Fast setup (ns)", "Fast hold (ns)"], rows)


def area_section(data):
    bank_area, schematic_bank, area_rows = data.bank_area, data.schematic_bank, data.area_rows
    yield "## Area"
    yield ("The band bank is drawn, and its area comes from its sign-off. The control logic's area and cell count "
           "come from the OpenROAD flow. Every other block is not drawn yet, so its area is an estimate from the "
           "device sizes of its schematic: each transistor's gates with a "
           f"{DIFFUSION} µm source or drain strip between and beside them (as the netlists' junction areas assume), "
           "each resistor's body, and each MIM capacitor's plate, with a cap_mim_m3_2 unit counted only where it "
           "is not placed on a cap_mim_m3_1 unit. Spacing, wells, guard rings and wiring are not counted, so the "
           f"drawn blocks will be larger. For comparison, the same estimate gives {schematic_bank:.1f} µm² for the "
           f"band bank's schematic against its drawn {bank_area:.1f} µm². The coil is outside the block and not "
           "counted.")
    yield table(["Block", "Cell", "Area (µm²)", "Source"],
                 [(block, cell, f"{value:.1f}", source) for block, cell, value, source in area_rows])
    yield (f"The blocks add up to {sum(row[2] for row in area_rows):.1f} µm². Because the estimates leave out "
           "spacing and wiring, the drawn IP will take more.")


def power_section(data):
    osc, run_name, total_power = data.osc, data.run_name, data.total_power
    yield "## Power"
    yield (f"The benches of this run print the oscillator's core and bias power at each corner (`osc` bench, "
           f"{EXTRACTED}) and the supply power of the whole IP in lock at N = 25 at tt (`loop` bench, ten-cycle "
           "run). No bench of the run prints the power of the other blocks on their own.")
    powers, runs = data.blocks.powers, data.runs
    yield table(["Figure"] + list(CORNERS) + ["Source"],
                 [["Oscillator core and bias, largest over every band and level (mW)"]
                  + [f"{osc[corner]['power_mw']:.2f}" for corner in CORNERS]
                  + [f"{EXTRACTED}, `osc` bench, {run_name}"],
                  ["Whole IP in lock, N = 25 (mW)", f"{total_power:.2f}", "", "",
                   f"{SOURCES['power'][0]}, `loop` bench, {run_name}"]])
    yield ("The block benches that were run by hand outside CI print the power of the bias, the buffer and the "
           "divider on their own, at the corners and at the range ends that their records hold.")
    yield table(["Block"] + list(CORNERS) + ["Source"], [
        ["Bias cell (mW)"] + [f"{powers['bias'][corner]:.3f}" for corner in CORNERS]
        + [record_text(runs, "bias", CORNERS)],
        ["Buffer at 1.4 V of input and 3.125 GHz (mW)"] + [f"{powers['buffer'][corner]:.2f}" for corner in CORNERS]
        + [record_text(runs, "buffer", CORNERS)],
        ["Divider chain dividing 3.000 GHz by 24 (mW)"]
        + [f"{powers['divider'][corner]:.2f}" if corner in powers["divider"] else "no record" for corner in CORNERS]
        + [record_text(runs, "divider", [corner for corner in CORNERS if corner in powers["divider"]])],
    ])
    ends, conditions = data.blocks.power_ends, data.blocks.conditions
    others = [end for end in ends if end not in data.ends]
    yield ("The crossing records of the same benches hold these powers at the eight range ends and at "
           f"{' and '.join(others)}, where the passives sit at the other end from the process corner. The bias and "
           "buffer benches ran only at four of them.")
    yield table(["End", "Oscillator core and bias (mW)", "Bias cell (mW)", "Buffer (mW)", "Divider chain (mW)"],
                [[f"{end} ({conditions[end]})"]
                 + [f"{powers[block][end]:.2f}" if end in powers[block] else "no record"
                    for block in ("osc", "bias", "buffer", "divider")] for end in ends])
    yield "\n".join([
        "- Oscillator core and bias: " + record_text(
            runs, "crossings-osc", ends, f"{EXTRACTED} at the range ends, the bank's schematic at "
            f"{' and '.join(others)}") + ".",
        "- Bias cell: " + record_text(runs, "crossings-bias", PASSIVE_CROSSINGS) + ".",
        "- Buffer: " + record_text(runs, "crossings-buffer", PASSIVE_CROSSINGS) + ".",
        "- Divider chain: " + record_text(runs, "crossings-divider", ends) + ".",
    ])
    yield ("No record gives the power of the pump, the detector, the lock window, the filter, the reference divider, "
           "the reference buffer or the control logic on its own.")


def plots_section(data):
    runs = data.runs
    yield "## Plots"
    yield "![Tuning curves of the 16 bands at tt](plots/tuning.png)"
    yield (f"The tuning curves are drawn by `make plots` from `runs/osc-tt.txt` (recorded in "
           f"{recorded_in(runs / 'osc-tt.txt')}, {EXTRACTED}), and the plot was last drawn in "
           f"{recorded_in(ROOT / 'doc/plots/tuning.png')}.")
    yield "![Band bank layout, drawn by layout/vco_bank.tcl](plots/bank_layout.png)"
    yield (f"The bank layout plot is drawn by `make plots` from `build/layout/vco_bank.gds`, and it was last drawn in "
           f"{recorded_in(ROOT / 'doc/plots/bank_layout.png')}.")
    yield ("![Phase error of the whole transistor loop at tt and the behavioural model around the 0.5 ns step]"
           "(plots/lock.png)")
    forms = (runs / "loop-forms-tt.txt").read_text()
    residuals = []
    for form in ("whole", "settling"):
        found = re.findall(rf"^{form}_residual_error_ps = (\S+)$", forms, re.M)
        if len(found) != 1:
            fail(f"runs/loop-forms-tt.txt: {len(found)} '{form}_residual_error_ps' lines, need exactly one")
        residuals.append(number(found[0], "runs/loop-forms-tt.txt"))
    yield (f"The lock plot is the whole transistor loop of `make loop-forms` at tt (`runs/loop-forms-tt.txt`, recorded "
           f"in {recorded_in(runs / 'loop-forms-tt.txt')}, {EXTRACTED}, against the model), drawn in "
           f"{recorded_in(ROOT / 'doc/plots/lock.png')}. Over the last 20 cycles its largest phase error is "
           f"{residuals[0]:.2f} ps, against {residuals[1]:.2f} ps for the settling run of the same record.")
    yield ("![Phase noise by source at tt, an estimate from simulated sensitivities and device noise]"
           "(plots/phase_noise.png)")
    yield (f"The phase noise plot comes from the `model` bench at tt of the clean-clone run of {PHASE_NOISE_RUN} "
           f"({EXTRACTED}, an estimate). Drawn from it, the file is the same byte for byte as the one last committed in "
           f"{recorded_in(ROOT / 'doc/plots/phase_noise.png')}.")


def write(args):
    data = gather(args)
    blocks = []
    for section in (opening_section, ports_section, registers_section, bring_up_section,
                    results_section, logic_timing_section, faults_section, loop_bandwidth_section,
                    band_map_section, block_figures_section, range_ends_section,
                    area_section, power_section, plots_section):
        blocks += section(data)
    output = Path(args.output)
    output.write_text("\n\n".join(blocks) + "\n")
    print(f"datasheet: wrote {output} ({len(blocks)} blocks)", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Generate doc/datasheet.md from a sign-off run.")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build/signoff/melclk"),
                        help="the melclk sign-off output folder")
    parser.add_argument("--record", help="the run record (runs/ci-COMMIT.txt), which names the commit")
    parser.add_argument("--commit", help="the run's commit, where there is no record")
    parser.add_argument("--bank", default=str(ROOT / "build/signoff/bank"),
                        help="the bank sign-off output folder, or a record holding its figures")
    parser.add_argument("--runs", default=str(ROOT / "runs"), help="the recorded runs")
    parser.add_argument("--netlists", default=str(ROOT / "build/xschem"), help="the leaf cell netlists")
    parser.add_argument("--lef", default=str(Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                                             / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"))
    parser.add_argument("--output", default=str(ROOT / "doc/datasheet.md"))
    parser.add_argument("--flow-stand-in", help="development only: read the control logic's area from this "
                                                "made-up log instead of the run's flow bench, and say so")
    args = parser.parse_args(argv)
    try:
        write(args)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
