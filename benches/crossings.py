#!/usr/bin/env python3
"""Block benches at the corner crossings."""
import argparse
import os
import queue
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import melbench  # noqa: E402

# Process corners at the ends of the temperature and supply ranges, each with its own passives
SS_PASSIVES = dict(res="high", cap="high", coil_scale=1.03)
FF_PASSIVES = dict(res="low", cap="low", coil_scale=0.97)
RANGE_ENDS = {
    f"{process}_{heat}_{level}": dict(process=process, vdd=vdd, temp=temp,
                                      **(SS_PASSIVES if process == "ss" else FF_PASSIVES))
    for process in ("ss", "ff")
    for heat, temp in (("cold", -40), ("hot", 125))
    for level, vdd in (("lv", 1.71), ("hv", 1.89))
}

# Passives at the other end from the process corner
PASSIVE_ENDS = {
    "ss_rc_low": dict(process="ss", vdd=1.71, temp=125, res="low", cap="low", coil_scale=0.97),
    "ff_rc_high": dict(process="ff", vdd=1.89, temp=-40, res="high", cap="high", coil_scale=1.03),
}

CROSSINGS = {**RANGE_ENDS, **PASSIVE_ENDS}

# The detector holds no kit resistor or capacitor, so at the passive crossings its transistors see
# the ss or ff corner, and its offset sweep is left out there
PASSIVE_CROSSINGS = ("ss_rc_low", "ff_rc_high")
DETECTOR_PART = "pfd"

BLOCKS = {
    "bias": ["benches/bias.py"],
    "buffer": ["benches/buffer.py"],
    "divider": ["benches/divider.py"],
    "pfdcp": ["benches/pfdcp.py", "cp", "servo", "pfd", "win", "lpf"],
    "osc": ["benches/osc.py"],
    "model": ["benches/model.py"],
}

# Sets of runs that --set picks
SETS = {
    "ranges": (("osc", "divider", "model"), tuple(RANGE_ENDS)),
    "passives": (tuple(BLOCKS), tuple(PASSIVE_ENDS)),
}

# Limits that the summary holds the figures against
DIVIDER_HEADROOM = 1.05
BANDWIDTH_MHZ = (1.0, 3.0)
PHASE_MARGIN_DEG = 55.0

TOP_VARIABLE = "MELCLK_OSC_TOP_GHZ"
SWING_VARIABLE = "MELCLK_TANK_SWING_V"
LEVEL_VARIABLE = "MELCLK_TANK_LEVEL_V"
SUMMARY = "crossings-ranges.txt"
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
END_LINE = re.compile(r"^(\w+) at (\w+): exit (-?\d+), (\d+) CPU s")
VERDICT_LINE = re.compile(r"^(PASS|FAIL): 5% rule at ")
SWEPT_TOP_LINE = re.compile(r"^oscillator top (\S+) GHz at ")
STOP_LINE = re.compile(r"^(FAIL|divider bench stopped): ")
CELL_STAMP = re.compile(r"(\w+) (\d\d-\d\d \d\d:\d\d)(?=,|$)")


class RecordError(melbench.BenchError):
    """A record that is missing, or holds a figure that cannot be read."""


def header_text(name):
    """Return the model header of one crossing, built as melbench.header builds a corner's."""
    if name not in CROSSINGS:
        raise melbench.BenchError(f"unknown crossing {name!r}")
    return melbench.header_text(name, CROSSINGS[name])


def environment(name, folder, header):
    """Return the variables through which melbench.corner() and the benches see the crossing."""
    values = CROSSINGS[name]
    variables = dict(os.environ)
    variables.pop("SIGNOFF_NETLIST", None)
    for variable in (TOP_VARIABLE, SWING_VARIABLE, LEVEL_VARIABLE):
        variables.pop(variable, None)
    variables.update(SIGNOFF_CORNER=name, SIGNOFF_PROCESS=values["process"], SIGNOFF_VDD=str(values["vdd"]),
                     SIGNOFF_TEMP=str(values["temp"]), SIGNOFF_COIL_SCALE=str(values["coil_scale"]),
                     SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(folder), PYTHONUNBUFFERED="1",
                     OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    return variables


def cell_dates():
    """Return one line with the time of every leaf netlist that the benches read, drawn cells extracted."""
    sources = melbench.leaf_sources()
    stamps = [f"{path.stem} {time.strftime('%m-%d %H:%M', time.localtime(path.stat().st_mtime))}"
              for path in sources]
    return "cells: " + ", ".join(stamps)


def bench_arguments(block, name):
    """Return the bench script and its arguments for one block at one crossing."""
    if block not in BLOCKS or name not in CROSSINGS:
        raise melbench.BenchError(f"no bench for {block!r} at {name!r}")
    arguments = list(BLOCKS[block])
    if block == "pfdcp" and name in PASSIVE_CROSSINGS:
        arguments.remove(DETECTOR_PART)
    return arguments


def record_path(records, block, name):
    return Path(records) / f"crossings-{block}-{name}.txt"


def figures(text):
    """Return {key: [values]} of every 'key = value' line, failing on a value that is not a number."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise RecordError(f"line {number}: {match.group(1)} is {match.group(2)!r}, not a number") from None
        found.setdefault(match.group(1), []).append(value)
    return found


def single(found, key):
    """Return the one value of a figure, None where the run did not print it."""
    values = found.get(key)
    if not values:
        return None
    if len(values) > 1:
        raise RecordError(f"{key} printed {len(values)} times")
    return values[0]


def run_status(text):
    """Return the exit status and CPU seconds from a record's closing line, or None if it has none."""
    for line in reversed(text.splitlines()):
        match = END_LINE.match(line)
        if match:
            return int(match.group(3)), int(match.group(4))
    return None


def osc_top(text, name):
    """Return the oscillator's top frequency in GHz from an osc record at one crossing."""
    try:
        rows = melbench.range_high_rows(text, name)
    except melbench.BenchError as error:
        raise RecordError(str(error)) from None
    printed = single(figures(text), "fmax_ghz")
    if len(rows) > 1:
        raise RecordError(f"{len(rows)} range_high rows")
    if rows and printed is not None and abs(rows[0] - printed) > 5e-4:
        raise RecordError(f"range_high row {rows[0]} GHz and fmax_ghz {printed} GHz differ")
    top = rows[0] if rows else printed
    if top is None:
        raise RecordError("no range_high row and no fmax_ghz figure")
    if not 0.5 < top < 20:
        raise RecordError(f"oscillator top {top} GHz is not a plausible frequency")
    return top


def clean_osc_record(records, name):
    """Return the text of the osc record at one crossing, failing unless the run ended cleanly."""
    path = record_path(records, "osc", name)
    if not path.exists():
        raise RecordError(f"no osc record {path}")
    text = path.read_text()
    status = run_status(text)
    if status is None or status[0] != 0:
        raise RecordError(f"{path.name}: the osc run did not end cleanly")
    return text


def read_osc_top(records, name):
    """Return the oscillator top at one crossing from its record under records."""
    text = clean_osc_record(records, name)
    try:
        return osc_top(text, name)
    except RecordError as error:
        raise RecordError(f"{record_path(records, 'osc', name).name}: {error}") from None


def read_osc_drive(records, name):
    """Return the swing and common mode in V at the oscillator's top from the osc record at one crossing."""
    text = clean_osc_record(records, name)
    try:
        return melbench.tank_drive(text)
    except melbench.BenchError as error:
        raise RecordError(f"{record_path(records, 'osc', name).name}: {error}") from None


class Run:
    """One block bench at one crossing, run in its own folder and kept as a record."""

    def __init__(self, block, name, records, after=None):
        self.block, self.name, self.records, self.after = block, name, Path(records), after
        self.folder = melbench.ROOT / "build/runs/crossings" / f"{block}-{name}"
        self.record = record_path(records, block, name)
        self.status = None
        self.note = ""
        self.cpu = 0.0
        self.wall = 0.0

    def label(self):
        return f"{self.block} at {self.name}"

    def refuse(self, note):
        """Keep a record that says why the bench was not started, in place of any older one."""
        self.note, self.status = note, 2
        self.record.parent.mkdir(parents=True, exist_ok=True)
        self.record.write_text(f"{self.label()}: {note}\n{self.label()}: exit {self.status}, 0 CPU s\n")
        return self.status

    def execute(self):
        """Run the bench to its end and write its record; return the exit status."""
        self.folder.mkdir(parents=True, exist_ok=True)
        header = self.folder / "header.spice"
        header.write_text(header_text(self.name))
        arguments = bench_arguments(self.block, self.name)
        variables = environment(self.name, self.folder, header)
        values = CROSSINGS[self.name]
        lines = [f"$ {' '.join(arguments)}   (crossing {self.name}: {values['process']}, {values['vdd']} V, "
                 f"{values['temp']} C, res {values['res']}, cap {values['cap']}, coil {values['coil_scale']})",
                 cell_dates()]

        # Hand the divider the oscillator's top and the tank's drive there at the same crossing
        if self.block == "divider":
            try:
                top = read_osc_top(self.records, self.name)
                swing, level = read_osc_drive(self.records, self.name)
            except RecordError as error:
                return self.refuse(f"not run: {error}")
            source = f"{self.record.parent.name}/{record_path(self.records, 'osc', self.name).name}"
            variables[TOP_VARIABLE] = f"{top:.4f}"
            variables[SWING_VARIABLE] = f"{swing:.3f}"
            variables[LEVEL_VARIABLE] = f"{level:.3f}"
            lines.append(f"{TOP_VARIABLE}={top:.4f} (range_high from {source})")
            lines.append(f"{SWING_VARIABLE}={swing:.3f} {LEVEL_VARIABLE}={level:.3f} (top_swing_v and "
                         f"top_common_v from {source})")

        self.record.parent.mkdir(parents=True, exist_ok=True)
        started = time.time()
        with self.record.open("w") as output:
            output.write("\n".join(lines) + "\n")
            output.flush()
            process = subprocess.Popen([sys.executable] + arguments, cwd=melbench.ROOT, env=variables,
                                       stdout=output, stderr=subprocess.STDOUT, text=True)

            # Wait on this child alone, so that its CPU time is its own under -j
            _, code, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(code)
            self.status = process.returncode
            self.cpu = usage.ru_utime + usage.ru_stime
            self.wall = time.time() - started
            load = ", ".join(f"{value:.2f}" for value in os.getloadavg())
            output.write(f"{self.label()}: exit {self.status}, {self.cpu:.0f} CPU s, {self.wall / 60:.1f} min wall, "
                         f"load {load}, run folder {self.folder.relative_to(melbench.ROOT)}\n")
        return self.status


def failure_line(record):
    """Return the last FAIL line that a bench printed into its record, in parentheses, or nothing."""
    path = Path(record)
    if not path.exists():
        return ""
    lines = [line for line in path.read_text().splitlines() if line.startswith("FAIL: ")]
    return f" ({lines[-1]})" if lines else ""


def shorten(path):
    path = Path(path).resolve()
    return path.relative_to(melbench.ROOT) if path.is_relative_to(melbench.ROOT) else path


def plan(blocks, names, records):
    """Return the runs in starting order, each divider waiting for the osc run at its crossing."""
    order = ["osc"] + [block for block in BLOCKS if block != "osc"]
    runs, osc_runs = [], {}
    for block in order:
        if block not in blocks:
            continue
        for name in names:
            run = Run(block, name, records, after=osc_runs.get(name) if block == "divider" else None)
            if block == "osc":
                osc_runs[name] = run
            runs.append(run)
    return runs


def execute_all(runs, jobs):
    """Run up to jobs runs at once, printing each start and end; return the runs that failed."""
    waiting = list(runs)
    running = set()
    finished = queue.Queue()
    done = 0

    def work(run):
        try:
            run.execute()
        except Exception as error:  # noqa: BLE001
            run.note = f"runner error: {error}"
            run.status = 3
        finished.put(run)

    while waiting or running:
        # Start every run whose osc run has ended, up to the job count
        for run in list(waiting):
            if len(running) >= jobs:
                break
            if run.after is not None and run.after.status is None:
                continue
            waiting.remove(run)
            if run.after is not None and run.after.status != 0:
                run.refuse(f"not run: osc at {run.name} failed")
                done += 1
                print(f"skip {run.label()}: {run.note} ({done} of {len(runs)} done)", flush=True)
                continue
            running.add(run)
            print(f"start {run.label()}, record {shorten(run.record)} ({len(running)} running, "
                  f"{len(waiting)} waiting)", flush=True)
            threading.Thread(target=work, args=(run,), daemon=True).start()
        if not running:
            continue

        run = finished.get()
        running.discard(run)
        done += 1
        outcome = run.note or f"exit {run.status}, {run.cpu / 60:.1f} CPU min, {run.wall / 60:.1f} min wall"
        print(f"end {run.label()}: {outcome} ({done} of {len(runs)} done)", flush=True)
    return [run for run in runs if run.status != 0]


def judge(value, low=None, high=None):
    if value is None:
        return "missing"
    inside = (low is None or value >= low) and (high is None or value <= high)
    return "pass" if inside else "miss"


def read_record(records, block, name):
    """Return (text, status line) of a record, or (None, reason) when it cannot be used."""
    path = record_path(records, block, name)
    if not path.exists():
        return None, "not run"
    text = path.read_text()
    status = run_status(text)
    if status is None:
        return None, "run did not finish"
    if status[0] != 0:
        return None, f"run stopped (exit {status[0]})"
    return text, None


def show(value, form):
    return "missing" if value is None else format(value, form)


def osc_summary(records, name):
    text, reason = read_record(records, "osc", name)
    if text is None:
        return dict(top=None), f"osc {reason}"
    found = figures(text)
    numbers = dict(top=osc_top(text, name), low=single(found, "fmin_ghz"), overlap=single(found, "band_overlap"),
                   fine=single(found, "fine_steps"))
    return numbers, (f"osc: range_high {numbers['top']:.4f} GHz, range_low {show(numbers['low'], '.4f')} GHz, "
                     f"band overlap {show(numbers['overlap'], '.3f')}, fine range {show(numbers['fine'], '.2f')} steps")


def swept_top(text):
    """Return the oscillator top in GHz that a divider record swept, from the record's own lines.

    The runner's variable line, the bench's opening line and its top_ghz figure must agree where
    they are printed, and at least one must be.
    """
    stated = re.findall(rf"(?m)^{TOP_VARIABLE}=(\S+) ", text)
    stated += [match.group(1) for match in map(SWEPT_TOP_LINE.match, text.splitlines()) if match]
    try:
        tops = [float(value) for value in stated]
    except ValueError:
        raise RecordError(f"oscillator top stated as {', '.join(stated)}, not a number") from None
    tops += figures(text).get("top_ghz", [])
    if not tops:
        raise RecordError("no oscillator top stated")
    if max(tops) - min(tops) > 5e-4:
        raise RecordError(f"oscillator tops {', '.join(f'{top:g}' for top in tops)} GHz disagree")
    return tops[-1]


def divider_moduli(found, target):
    """Return the summary of each modulus against target and whether all of them pass.

    A modulus with a first failure and no highest pass failed at the sweep start, so its highest
    pass lies below that point. A modulus with neither figure fails the record.
    """
    parts, passed = [], True
    for n in (24, 25):
        value = single(found, f"fmax_n{n}_ghz")
        failure = single(found, f"fail_n{n}_ghz")
        below = single(found, f"fmax_n{n}_below_ghz")
        if value is not None:
            if below is not None:
                raise RecordError(f"fmax_n{n}_ghz and fmax_n{n}_below_ghz both printed")
            verdict = judge(value, low=target)
            parts.append(f"fmax_n{n}_ghz {value:.4g} GHz {verdict} ({(value / target - 1) * 100:+.1f}%)")
            passed = passed and verdict == "pass"
            continue
        passed = False
        start = below if below is not None else failure
        if start is None:
            raise RecordError(f"fmax_n{n}_ghz missing, and no fail_n{n}_ghz")
        if failure is not None and failure != start:
            raise RecordError(f"fmax_n{n}_below_ghz {below:g} and fail_n{n}_ghz {failure:g} differ")
        parts.append(f"fmax_n{n}_ghz none, fails at the sweep start {start:g} GHz, miss "
                     f"(below {(start / target - 1) * 100:+.1f}%)")
    misses = single(found, "nominal_misses")
    if misses:
        parts.append(f"{misses:g} runs at the target frequencies divide wrong, miss")
        passed = False
    return parts, passed


def divider_summary(records, name, osc_text=None):
    """Return the summary of the divider record at one end, held against the top that it swept."""
    path = record_path(records, "divider", name)
    if not path.exists():
        return "divider not run"
    text = path.read_text()
    status = run_status(text)
    if status is None:
        return "divider run did not finish"
    refused = re.search(rf"(?m)^divider at {name}: (not run: .*)$", text)
    if refused:
        return f"divider {refused.group(1)}"
    verdicts = [match.group(1) for match in map(VERDICT_LINE.match, text.splitlines()) if match]
    if not verdicts:
        if status[0] != 0:
            stops = [line for line in text.splitlines() if STOP_LINE.match(line)]
            return f"divider run stopped (exit {status[0]})" + (f": {stops[-1]}" if stops else "")
        return "divider record damaged: no 5% rule verdict"
    try:
        if len(verdicts) > 1:
            raise RecordError(f"{len(verdicts)} verdict lines")
        if verdicts[0] == "PASS" and status[0] != 0:
            raise RecordError(f"PASS verdict and exit {status[0]}")
        top = swept_top(text)
        found = figures(text)
        target = round(DIVIDER_HEADROOM * top, 4)
        parts, passed = divider_moduli(found, target)
        if passed != (verdicts[0] == "PASS"):
            raise RecordError(f"the record's verdict {verdicts[0]} disagrees with its figures")
    except RecordError as error:
        return f"divider record damaged: {error}"
    swing, level = single(found, "drive_swing_v"), single(found, "drive_level_v")
    drive = ("drive not stated" if swing is None or level is None
             else f"drive swing {swing:.3f} V at {level:.3f} V common mode")
    line = f"divider against {target:.4f} GHz (1.05 x the top it swept, {top:.4f} GHz; {drive}): " + ", ".join(parts)
    if osc_text is not None:
        try:
            now = osc_top(osc_text, name)
        except RecordError:
            now = None
        if now is not None and abs(now - top) > 5e-4:
            line += f"; the osc record gives range_high {now:.4f} GHz"
    return line


def cell_stamps(text):
    """Return {cell: time} of a record's cells line, or None where it has none."""
    for line in text.splitlines():
        if line.startswith("cells: "):
            return dict(CELL_STAMP.findall(line[len("cells: "):]))
    return None


def cells_note(osc_text, divider_text):
    """Return a line that says where the osc and divider records were made on different cells, or None.

    A record without a cells line gives None, and the end's cells line says so.
    """
    if osc_text is None or divider_text is None:
        return None
    osc_cells, divider_cells = cell_stamps(osc_text), cell_stamps(divider_text)
    if osc_cells is None or divider_cells is None:
        return None
    differ = sorted(cell for cell in osc_cells.keys() | divider_cells.keys()
                    if osc_cells.get(cell) != divider_cells.get(cell))
    if not differ:
        return None
    named = "every cell" if len(differ) == len(osc_cells.keys() | divider_cells.keys()) else ", ".join(differ)
    return (f"osc and divider records made on different cells: {named} (newest osc "
            f"{max(osc_cells.values(), default='none')}, divider {max(divider_cells.values(), default='none')})")


def model_summary(records, name):
    text, reason = read_record(records, "model", name)
    if text is None:
        return f"model {reason}"
    found = figures(text)
    bandwidths = found.get("bandwidth_mhz", [])
    margins = found.get("phase_margin_deg", [])
    if not bandwidths or not margins:
        return "model: bandwidth_mhz or phase_margin_deg missing"
    if len(bandwidths) != len(margins):
        raise RecordError(f"{len(bandwidths)} bandwidth_mhz figures against {len(margins)} phase_margin_deg")
    low, high, margin = min(bandwidths), max(bandwidths), min(margins)
    return (f"model over {len(bandwidths)} lock points and settings: bandwidth lowest {low:.3f} MHz "
            f"{judge(low, low=BANDWIDTH_MHZ[0])}, highest {high:.3f} MHz {judge(high, high=BANDWIDTH_MHZ[1])}, "
            f"phase margin lowest {margin:.1f} deg {judge(margin, low=PHASE_MARGIN_DEG)}")


def cells_stamp(text):
    """Return the time of the newest leaf netlist named in a record's cells line, or None."""
    for line in text.splitlines():
        if line.startswith("cells: "):
            stamps = re.findall(r" (\d\d-\d\d \d\d:\d\d)(?:,|$)", line)
            return max(stamps) if stamps else None
    return None


def summary_text(records, names=tuple(RANGE_ENDS)):
    """Return the summary of the osc, divider and model records at the range ends."""
    lines = [f"Generated by benches/crossings.py from the records {Path(records).name}/crossings-<block>-<end>.txt.",
             f"Limits: divider fmax_n24_ghz and fmax_n25_ghz at least {DIVIDER_HEADROOM} x the oscillator top "
             f"that the divider record swept; "
             f"model bandwidth {BANDWIDTH_MHZ[0]} to {BANDWIDTH_MHZ[1]} MHz, phase margin at least "
             f"{PHASE_MARGIN_DEG:g} deg.",
             "Each end names the newest leaf netlist time of each record's cells line.", ""]
    for name in names:
        values = CROSSINGS[name]
        lines.append(f"{name} ({values['process']}, {values['temp']} C, {values['vdd']} V, res and cap "
                     f"{values['res']}, coil {values['coil_scale']})")
        blocks, texts = [], {}
        for block in ("osc", "divider", "model"):
            path = record_path(records, block, name)
            if path.exists():
                texts[block] = path.read_text()
                blocks.append(f"{block} {cells_stamp(texts[block]) or 'no cells line'}")
        entries = []
        for block, summary in (("osc", lambda: osc_summary(records, name)[1]),
                               ("divider", lambda: divider_summary(records, name, texts.get("osc"))),
                               ("model", lambda: model_summary(records, name))):
            try:
                entries.append(summary())
            except RecordError as error:
                entries.append(f"{block} record not readable: {error}")
        note = cells_note(texts.get("osc"), texts.get("divider"))
        entries += [note] if note else []
        lines += [f"  {entry}" for entry in entries]
        if blocks:
            lines.append("  cells: " + ", ".join(blocks))
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--set", choices=list(SETS), default="ranges",
                        help="ranges: osc, divider and model at the eight range ends (default); "
                             "passives: every block at the two passive crossings")
    parser.add_argument("--block", action="append", choices=list(BLOCKS), help="block to run (default: the set's)")
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS),
                        help="crossing (default: the set's)")
    parser.add_argument("--summary", action="store_true",
                        help=f"only rewrite {SUMMARY} from the records of the range ends")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="runs at once (default 4)")
    parser.add_argument("--records", default=str(melbench.ROOT / "runs"),
                        help="folder of the records and the summary (default runs)")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("-j needs at least 1")
    blocks = args.block or list(SETS[args.set][0])
    names = args.crossing or list(SETS[args.set][1])
    records = Path(args.records)
    records.mkdir(parents=True, exist_ok=True)

    # Rewrite the summary alone from the records
    if args.summary:
        text = summary_text(records)
        (records / SUMMARY).write_text(text)
        print(text, flush=True)
        return 0

    # Run every bench to the end, then report the ones that failed
    runs = plan(blocks, names, records)
    print(f"crossings: {len(runs)} runs, {args.jobs} at once, records under {shorten(records)}", flush=True)
    failed = execute_all(runs, args.jobs)

    # Summarise the range ends
    if any(name in RANGE_ENDS for name in names):
        text = summary_text(records)
        (records / SUMMARY).write_text(text)
        print(text, flush=True)
    for run in failed:
        print(f"FAIL: {run.label()}: {run.note or f'exit {run.status}'}{failure_line(run.record)}, "
              f"record {shorten(run.record)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
